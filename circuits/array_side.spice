* gp low turns the pmos switch on, gn low turns the nmos switch off.

.subckt array_side_unit gp_pre gn_pre top vdd vss

* pmos switch gate driver
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98         ; pmos turn-off, ahead of the nmos turn-on
XMND gp gp_pre vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38         ; pmos turn-on edge, also sets the rising dead time

* nmos switch gate driver
XMPG gn gn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06    ; nmos turn-on, against the miller charge of the falling plate
XMNG gn gn_pre vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       ; turns the nmos off ahead of the pmos

* switches
* the nmos is two single-finger devices because the extraction sees each finger alone, and a
* low-vt device of 3 to 5 um falls in a model bin that fails its parameter check at ff_cold.
* The pmos is held at 11.52 um, where its large-signal on-resistance is 1.7 to 2 times the nmos's.
* A 23 um pmos balanced them, but its drive took the supply at tt to 103 mW against 90.
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 ad=1.67 as=2.506 pd=12.68 ps=19.02   ; four 2.88 um fingers
XMNS1 plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66      ; low vt, one finger
XMNS2 plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66      ; low vt, one finger

* unit capacitor, 51.2 fF at 2 fF/um^2 with 0.15 um added to each side
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91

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

.ends array_side
