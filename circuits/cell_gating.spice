* gp_pre and gn_pre are both high during the pulse of an enabled cell and low
* otherwise, so an idle cell holds gp_pre and gn_pre low.

.subckt cell_gating ph ph_n en gp_pre gn_pre vdd vss

* enable inverter
XMPE en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static
XMNE en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

* two nor(ph_n, en_b) gates sharing the enable pull-up
* ph alone is left unused: both pre signals are one stage from ph_n, which keeps
* the chain at two inversions and leaves the ph line with no gating load.
XMPEN nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; static, wide so the stack is set by the ph_n device

* pmos path, balanced so the pulse keeps the width of ph_n
XMPP gp_pre ph_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; sets the pmos turn-on edge
XMNP gp_pre ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18   ; sets the pmos turn-off edge
XMNPE gp_pre en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

* nmos path, rises ahead of gp_pre and falls behind it
* break-before-make comes from this skew and the skew of the final drivers; both
* paths use like devices at each edge, so the dead time tracks over corners.
XMPN gn_pre ph_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   ; lighter load than gp_pre, so it leads
XMNN gn_pre ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   ; narrower than XMNP, so gn_pre falls behind gp_pre
XMNNE gn_pre en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

.ends cell_gating
