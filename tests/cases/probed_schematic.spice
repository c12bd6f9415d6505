* array_side as drawn in the schematic, two cells
.subckt array_side_unit gp_pre gn_pre top vdd vss
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XMND gp gp_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4
XMNS plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 nf=2
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51
.ends array_side_unit
.subckt array_side gp_pre0 gp_pre1 gn_pre0 gn_pre1 top vdd vss
xcell0 gp_pre0 gn_pre0 top vdd vss array_side_unit
xcell1 gp_pre1 gn_pre1 top vdd vss
+ array_side_unit
.ends array_side
