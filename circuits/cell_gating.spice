* gp_pre and gn_pre are both high during the pulse of an enabled cell and low
* otherwise, so an idle cell holds gp_pre and gn_pre low.

.subckt cell_gating ph ph_n en gp_pre gn_pre vdd vss

* enable inverter
XMPE en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static
XMNE en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

* nand(ph, en), ph next to the output
XMPNA nand ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMPNB nand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static
XMNNA nand ph nand_mid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNNB nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* pmos path taper, drives both final stages of the cell
* its p/n ratio is set so the gp_pre pulse keeps the width of ph
XMPT gp_pre nand vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNT gp_pre nand vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* nor(ph_n, en_b), ph_n next to the output
* the weak series pull-up makes gn_pre rise after gp_pre, and the pull-down makes it
* fall before gp_pre, so the nmos switch timing follows gp_pre in normal operation.
XMPRB nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPRA gn_pre ph_n nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNRA gn_pre ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNRB gn_pre en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static

.ends cell_gating
