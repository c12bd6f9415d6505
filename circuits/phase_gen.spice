.subckt phase_gen clk clk_b ph_a ph_a_n ph_b ph_b_n vdd vss

* cross-coupled nand pair
Xnand_a clk b_n a_n vdd vss phase_gen_nand
Xnand_b clk_b a_n b_n vdd vss phase_gen_nand

* line drivers, outside the loop
Xdrive_a a_n ph_a ph_a_n vdd vss phase_gen_driver
Xdrive_b b_n ph_b ph_b_n vdd vss phase_gen_driver
.ends phase_gen

.subckt phase_gen_nand clk late y vdd vss
* each phase starts one nand fall after the other side's output rises; the driver's first stage gives that gap back
XMN1 y late mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; low vt, short gap
XMN2 mid clk vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; wide for matching of the gap
XMP1 y late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; acts only out of step, holds y while the late input rises
XMP2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58          ; ends each phase on the clock edge, fast into the driver
.ends phase_gen_nand

.subckt phase_gen_driver in ph ph_n vdd vss

* first stage
* its pull-down is a two-device stack like the nand's, so the end of each pulse is delayed by about one nand
* fall, the gap that the nand pair takes from its start. XMN1B is standard vt: its higher threshold at cold
* lengthens the pulse at ss_cold, where the switches gain from a longer pmos on-time, and less at ss_hot.
XMN1 x1 in s1 vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=0.15 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
XMN1B s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=0.15 ad=1.1832 as=1.1832 pd=8.74 ps=8.74     ; always on, stands in for the nand's clock device
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=7.45 l=0.15 ad=2.1605 as=2.1605 pd=15.48 ps=15.48    ; fast start of each pulse

* shared stage, feeds both lines
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58       ; 1.5 times the nmos, its slower rise lengthens the pulse at cold

* pulse line, 32 nand inputs and 50 ff of wire
XMN3 ph x2 vss vss sky130_fd_pr__nfet_01v8 w=7.72 l=0.15 ad=2.2388 as=2.2388 pd=16.02 ps=16.02     ; ends the pulse, close ahead of the register edge
XMP3 ph x2 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58           ; starts the pulse, full high level at both slow corners

* register line, one stage later than the pulse line
* its rise, the register clock, must come after the pulse line's fall at every cell. x3 falls through a wide
* nmos and ph_n rises through a wide pmos, so that edge trails the pulse line by tens of picoseconds only.
XMN4 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58             ; fast fall, starts the clock edge
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.44 l=0.15 ad=2.4476 as=2.4476 pd=17.46 ps=17.46       ; full low level of ph_n at ss_hot
XMN5 ph_n x3 vss vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.15 ad=3.451 as=3.451 pd=24.38 ps=24.38       ; 32 register clocks of 5.58 um and 50 ff of wire
XMP5 ph_n x3 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58           ; register clock edge
.ends phase_gen_driver
