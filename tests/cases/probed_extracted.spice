* array_side, extracted by Magic
.subckt array_side gp_pre0 gp_pre1 gn_pre0 gn_pre1 top vdd vss
X0 xcell1_plate xcell1_gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7425 pd=4.83 as=1.305 ps=9.58 w=4.5 l=0.15
X1 top xcell0_plate sky130_fd_pr__cap_mim_m3_1 l=5.51 w=5.51
X2 vdd gp_pre0 xcell0_gp vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 vdd xcell0_gp xcell0_plate vdd sky130_fd_pr__pfet_01v8 ad=1.305 pd=9.58 as=0.7425 ps=4.83 w=4.5 l=0.15
X4 xcell0_plate xcell0_gp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7425 pd=4.83 as=1.305 ps=9.58 w=4.5 l=0.15
X5 vss xcell0_gn xcell0_plate vss sky130_fd_pr__nfet_01v8_lvt ad=0.7685 pd=5.88 as=0.43725 ps=2.98 w=2.65 l=0.15
X6 xcell0_plate xcell0_gn vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.43725 pd=2.98 as=0.7685 ps=5.88 w=2.65 l=0.15
X7 top xcell1_plate sky130_fd_pr__cap_mim_m3_1 l=5.51 w=5.51
C0 top vss 28.1f
.ends
