.subckt phase_gen clk clk_b ph_a ph_a_n ph_b ph_b_n vdd vss

* cross-coupled nand pair
Xnand_a clk b_n a_n vdd vss phase_gen_nand
Xnand_b clk_b a_n b_n vdd vss phase_gen_nand

* line drivers, outside the loop
Xdrive_a a_n ph_a ph_a_n vdd vss phase_gen_driver
Xdrive_b b_n ph_b ph_b_n vdd vss phase_gen_driver
.ends phase_gen

.subckt phase_gen_nand clk late y vdd vss
* the other side's output sits at the top of the stack and starts each phase
XMN1 y late mid vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58     ; low vt, sets the gap between the phases
XMN2 mid clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP1 y late vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         ; acts only out of step, small to unload the loop
XMP2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              ; ends each phase on the clock edge
.ends phase_gen_nand

.subckt phase_gen_driver in ph ph_n vdd vss

* first stage, stretches the phase
* its weak nmos delays the end of each phase by more than its pmos delays the start. The stretch grows
* at the slow corners, where the gap of the nand pair grows too.
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02       ; weak, slow end of phase
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              ; light load on the nand output

* ph_n taper
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58          ; taper about 3
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
XMN4 ph_n x3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58            ; 32 gating inputs and 50 ff of wire
XMP4 ph_n x3 vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.58 ps=132.58      ; over 3 times the nmos, so the rise that ends a phase keeps up at ss_cold

* ph, benches only
XMN5 ph x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum size
XMP5 ph x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_gen_driver
