* two cells of an extracted array, cut down to its capacitances
.subckt array_side gp_pre0 gp_pre1 gn_pre0 gn_pre1 top vdd vss
X0 top xcell0_plate sky130_fd_pr__cap_mim_m3_1 l=5.51 w=5.51
X1 top xcell1_plate sky130_fd_pr__cap_mim_m3_1 l=5.51 w=5.51
Cw0 top vss 2e-15
Cw1 top xcell0_plate 3.6e-15
Cw2 xcell1_gp top 0.5f
Cw3 vdd top 1.5e-18
Cw4 xcell0_plate vss 2.4e-15
.ends array_side
