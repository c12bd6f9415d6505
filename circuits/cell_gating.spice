* gp_pre and gn_pre are both high during the pulse of an enabled cell and low
* otherwise, so an idle cell holds gp_pre and gn_pre low. The pulse is the low
* time of ph_n, and ph is left unconnected.

.subckt cell_gating ph ph_n en gp_pre gn_pre vdd vss

* enable register
* a true single-phase clock flop on ph_n rising, the end of the cell's own pulse.
* Its three inverting stages give en_b directly. en_b changes only while ph_n is
* high, where it cannot reach the nor outputs, and holds on its own gate charge
* while ph_n is low (at most 0.56 T).
XMR1 r1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
XMR2 x ph_n r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, light clock load
XMR3 x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum
XMR4 y ph_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; precharge, a whole pulse to do it
XMR5 y x r2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      ; stack discharges y well ahead of en_b
XMR6 r2 ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMR7 en_b y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; en_b carries the 6 um pull-up gate
XMR8 en_b y r3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; pull-down stack as wide as XMR7
XMR9 r3 ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* two nor(ph_n, en_b) gates sharing the enable pull-up
XMPEN nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; static, wide so the stack is set by the ph_n device

* pmos path
XMPP gp_pre ph_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   ; drives the 8.25 um gp driver
XMNP gp_pre ph_n vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28   ; gp_pre falls ahead of gn_pre
XMNPE gp_pre en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

* nmos path, rises ahead of gp_pre and falls behind it
* break-before-make comes from this skew. XMNN is long rather than narrow: a
* narrow pull-down let the falling-edge skew grow fivefold from ff_cold to ss_hot.
XMPN gn_pre ph_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 3.9 um load against 8.25 um, so gn_pre leads; 1.6 um gave -2.6 to 0.1 ps of rising dead time with a 2.4 um XMPG
XMNN gn_pre ph_n vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 ad=0.319 as=0.319 pd=2.78 ps=2.78   ; weaker than XMNP, so gn_pre falls behind gp_pre; 0.96 um gave 22 to 40 ps of falling dead time at ss_hot
XMNNE gn_pre en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

.ends cell_gating
