.subckt lo_buffer lo_in clk clk_b vdd vss

* input coupling and self bias
XCC lo_in bias sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                        ; 200 fF, about ten times the bias inverter input
XRB bias x1 vss sky130_fd_pr__res_high_po w=0.35 l=7.5                                          ; about 7 kohm, bias corner at 110 MHz; 20 kohm let the clk duty settle over 20 periods at ss_hot
* low-vt devices in both gain stages. With standard devices both sit near threshold at the trip point at
* ss_cold (2 uA against 60 uA at tt), and the stage had too little gain to square the lo inside the whole circuit.
XMN1 x1 bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 30 uA at the ss_cold trip point
XMP1 x1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; low-vt pmos minimum length, trip near mid supply

* squaring
* the pull-up is split between a low-vt and a standard pmos. The low-vt part alone gave a slow x2 rise and
* 55% clk duty at ss_hot, and a standard part alone gave 53% at ss_cold. The split holds 49 to 51%.
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; 1.5 times XMN1
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98   ; duty trim, low-vt share
XMP2B x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38      ; duty trim, fast x2 rise at ss_hot
XMN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; complement of x2 for the clk chain
XMP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clk_b chain from x2
XMNA1 a1 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; fanout 2 into the output stage
XMPA1 a1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNA2 clk_b a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; drives one nand input of phase_gen
XMPA2 clk_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clk chain from x3, a copy of the clk_b chain
XMNB1 b1 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 b1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNB2 clk b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 clk b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled pairs between the chains
* the clk chain starts one inverter later, and these pull its edges onto those of clk_b.
XMNM1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98     ; a third of the stage they pull
XMPM1 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.507 as=0.507 pd=4.08 ps=4.08
XMNM2 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPM2 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.507 as=0.507 pd=4.08 ps=4.08
XMNX1 clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; a third of the output stage
XMPX1 clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.507 as=0.507 pd=4.08 ps=4.08
XMNX2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPX2 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.507 as=0.507 pd=4.08 ps=4.08
.ends lo_buffer
