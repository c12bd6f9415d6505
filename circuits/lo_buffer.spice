.subckt lo_buffer lo_in clk clk_b vdd vss

* input coupling and self bias
XCC lo_in bias sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                        ; 200 fF, about ten times the bias inverter input
* XRB and XR2 load each gain stage's output. They are long enough that even at the kit's low resistor corner
* the stage gain stays near its limit, so the x2 swing and the clk duty do not follow the resistor corner.
XRB bias x1 vss sky130_fd_pr__res_high_po w=0.35 l=15                                           ; about 14 kohm (12 to 16 over the corners), bias corner at 57 MHz
XMN1 x1 bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; low vt, gain at the ss_cold trip point
XMP1 x1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; low-vt pmos minimum length, trip near mid supply

* second gain stage
* it is ac coupled and self biased like the first, so its input sits at its own trip point and the threshold
* offset between the two stages does not move the clk duty. XMN2 and XMP2 are wider than the stage's gain
* needs, because their threshold offset against the squaring stage is a large term of the clk duty's mismatch.
XC2 x1 in2 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35                                             ; 108 fF, several times the stage input
XR2 in2 x2 vss sky130_fd_pr__res_high_po w=0.35 l=24                                            ; about 22 kohm
XMN2 x2 in2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; low vt
XMP2 x2 in2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.95 l=0.35 ad=2.3055 as=2.3055 pd=16.48 ps=16.48 ; balance of the two phase lines over the corners

* squaring
* XMN3 is low vt so that the trip point of x3 follows that of x2 over temperature. The stage is large because
* its threshold offset against the slow x2 edge is the largest mismatch term of the clk duty.
XMN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN4 x4 x3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58       ; extra inversion for the clk_b chain, fan-out one
XMP4 x4 x3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98    ; low vt: the rise of x4 sets clk_b against clk alike at ss_cold and ss_hot

* clk_b chain from x4
XMNA1 a1 x4 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18     ; wider than its speed needs, for matching
XMPA1 a1 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA2 clk_b a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; the fall of clk_b ends the b pulse
XMPA2 clk_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clk chain from x3
XMNB1 b1 x3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18     ; as XMNA1
XMPB1 b1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB2 clk b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; the fall of clk ends the a pulse
XMPB2 clk b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled pairs between the chains
* the clk_b chain starts one inverter later, and these pull its edges onto those of clk. They are weak and
* at twice the minimum length, because a stronger or shorter pair amplifies its own threshold mismatch into
* a difference between the phase lines.
XMNM1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM1 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMNM2 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM2 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMNX1 clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX1 clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNX2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX2 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends lo_buffer
