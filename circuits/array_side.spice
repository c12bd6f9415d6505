* gp low turns the pmos switch on, gn low turns the nmos switch off.

.subckt array_side_unit gp_pre gn_pre top vdd vss

* pmos switch gate driver
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; taper about 5 from the switch gate
XMND gp gp_pre vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; slower than XMNG, so the pmos turns on last

* nmos switch gate driver
XMPG gn gn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; weak, turns the nmos on after the pmos is off
XMNG gn gn_pre vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; turns the nmos off ahead of the pmos

* switches, r_on about 340 and 160 ohm at tt
* low-vt nmos, standard pmos: the low-vt pmos needs l=0.35 and is weaker and worse over corners
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNS plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76

* unit capacitor
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   ; 100 fF
Cwire_plate plate vss 5f   ; bottom-plate parasitic and strap

.ends array_side_unit

.subckt array_side gp_pre0 gp_pre1 gp_pre2 gp_pre3 gp_pre4 gp_pre5 gp_pre6 gp_pre7 gp_pre8 gp_pre9 gp_pre10 gp_pre11 gp_pre12 gp_pre13 gp_pre14 gp_pre15 gp_pre16 gp_pre17 gp_pre18 gp_pre19 gp_pre20 gp_pre21 gp_pre22 gp_pre23 gp_pre24 gp_pre25 gp_pre26 gp_pre27 gp_pre28 gp_pre29 gp_pre30 gp_pre31 gn_pre0 gn_pre1 gn_pre2 gn_pre3 gn_pre4 gn_pre5 gn_pre6 gn_pre7 gn_pre8 gn_pre9 gn_pre10 gn_pre11 gn_pre12 gn_pre13 gn_pre14 gn_pre15 gn_pre16 gn_pre17 gn_pre18 gn_pre19 gn_pre20 gn_pre21 gn_pre22 gn_pre23 gn_pre24 gn_pre25 gn_pre26 gn_pre27 gn_pre28 gn_pre29 gn_pre30 gn_pre31 top vdd vss

* cells
xcell0 gp_pre0 gn_pre0 top vdd vss array_side_unit
xcell1 gp_pre1 gn_pre1 top vdd vss array_side_unit
xcell2 gp_pre2 gn_pre2 top vdd vss array_side_unit
xcell3 gp_pre3 gn_pre3 top vdd vss array_side_unit
xcell4 gp_pre4 gn_pre4 top vdd vss array_side_unit
xcell5 gp_pre5 gn_pre5 top vdd vss array_side_unit
xcell6 gp_pre6 gn_pre6 top vdd vss array_side_unit
xcell7 gp_pre7 gn_pre7 top vdd vss array_side_unit
xcell8 gp_pre8 gn_pre8 top vdd vss array_side_unit
xcell9 gp_pre9 gn_pre9 top vdd vss array_side_unit
xcell10 gp_pre10 gn_pre10 top vdd vss array_side_unit
xcell11 gp_pre11 gn_pre11 top vdd vss array_side_unit
xcell12 gp_pre12 gn_pre12 top vdd vss array_side_unit
xcell13 gp_pre13 gn_pre13 top vdd vss array_side_unit
xcell14 gp_pre14 gn_pre14 top vdd vss array_side_unit
xcell15 gp_pre15 gn_pre15 top vdd vss array_side_unit
xcell16 gp_pre16 gn_pre16 top vdd vss array_side_unit
xcell17 gp_pre17 gn_pre17 top vdd vss array_side_unit
xcell18 gp_pre18 gn_pre18 top vdd vss array_side_unit
xcell19 gp_pre19 gn_pre19 top vdd vss array_side_unit
xcell20 gp_pre20 gn_pre20 top vdd vss array_side_unit
xcell21 gp_pre21 gn_pre21 top vdd vss array_side_unit
xcell22 gp_pre22 gn_pre22 top vdd vss array_side_unit
xcell23 gp_pre23 gn_pre23 top vdd vss array_side_unit
xcell24 gp_pre24 gn_pre24 top vdd vss array_side_unit
xcell25 gp_pre25 gn_pre25 top vdd vss array_side_unit
xcell26 gp_pre26 gn_pre26 top vdd vss array_side_unit
xcell27 gp_pre27 gn_pre27 top vdd vss array_side_unit
xcell28 gp_pre28 gn_pre28 top vdd vss array_side_unit
xcell29 gp_pre29 gn_pre29 top vdd vss array_side_unit
xcell30 gp_pre30 gn_pre30 top vdd vss array_side_unit
xcell31 gp_pre31 gn_pre31 top vdd vss array_side_unit

Cwire_top top vss 50f   ; top-plate bus over the 32 cells

.ends array_side
