.subckt phase_gen clk clk_b ph_a ph_a_n ph_b ph_b_n vdd vss

* cross-coupled nand pair
Xnand_a clk bd a_n vdd vss phase_gen_nand
Xnand_b clk_b ad b_n vdd vss phase_gen_nand

* loop delay
XRA a_n ad vss sky130_fd_pr__res_high_po w=0.35 l=1            ; about 1.9 kohm with the head
XCA ad vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1                  ; 2.6 fF, about 30 ps with the nand input
XRB b_n bd vss sky130_fd_pr__res_high_po w=0.35 l=1
XCB bd vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* line drivers
Xdrive_a a_n ph_a ph_a_n vdd vss phase_gen_driver
Xdrive_b b_n ph_b ph_b_n vdd vss phase_gen_driver
.ends phase_gen

.subckt phase_gen_nand clk late y vdd vss
* the delayed input sits at the top of the stack and switches last
XMN1 y late mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; low vt, fast fall from the slow rc edge at ss_cold
XMN2 mid clk vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 y late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; only used out of step, kept small to unload the rc node
XMP2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          ; ends each phase on the clock edge
.ends phase_gen_nand

.subckt phase_gen_driver in ph ph_n vdd vss

* shared first stage
* its strong pmos and weak nmos stretch the pulse by about one stage delay, which grows at the slow
* corners and offsets the slower loop there.
XMNS x1 in vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18        ; weak, slow end of pulse
XMPS x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; strong, fast start of pulse

* ph, two more stages
XMNA1 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58         ; taper about 3
XMPA1 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMNA2 ph x2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58         ; 0.3 pF line
XMPA2 ph x2 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58

* ph_n, three more stages at a lower taper so both lines switch together
XMNB1 y2 x1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58       ; taper about 2.4
XMPB1 y2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNB2 y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         ; taper about 2.4
XMPB2 y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNB3 ph_n y3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58       ; 0.3 pF line
XMPB3 ph_n y3 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58

* cross-coupled pair between the two predrivers
* the ph_n path has one stage more, and this pair pulls its edges onto those of ph.
XMNK1 y3 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; about a third of the predrivers
XMPK1 y3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNK2 x2 y3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK2 x2 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends phase_gen_driver
