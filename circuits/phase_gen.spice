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

* stretch stage
* its weak nmos delays the end of each phase by more than its pmos delays the start. The stretch grows
* at the slow corners, where the gap of the nand pair grows too.
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18         ; weak, slow end of phase
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              ; light load on the nand output

* shared stage, feeds both lines
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58          ; 9 um on x1, the load the stretch was set with
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* pulse line, 32 nand inputs and 50 ff of wire
XMN3 ph x2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58          ; ends the pulse
XMP3 ph x2 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58         ; over 3 times the nmos, so the high level holds at both slow corners

* register line, one stage later than the pulse line
* its rise, the register clock, must come after the pulse line's fall at every cell. x3 falls through
* a wide nmos and ph_n rises through a wide pmos, so that edge stays quick and the low time of ph_n
* stays near the pulse's at both slow corners.
XMN4 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58          ; fast fall, starts the clock edge
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58          ; 5 um, with an 8 um XMN5, left ph_b_n at 0.18 of vdd at ss_hot
XMN5 ph_n x3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58          ; 32 register clocks of 4.2 um and 50 ff of wire
XMP5 ph_n x3 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58            ; register clock edge; 22 um left the line at 0.79 of vdd at ss_cold
.ends phase_gen_driver
