* gp low turns the pmos switch on, gn low turns the nmos switch off.

.subckt array_side_unit gp_pre gn_pre top vdd vss

* pmos switch gate driver
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08   ; pmos turn-off, ahead of the nmos turn-on
XMND gp gp_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; pmos turn-on edge, also sets the rising dead time

* nmos switch gate driver
XMPG gn gn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; nmos turn-on, against the miller charge of the falling plate; 1.8 um gave 102 ps edges at ss_cold
XMNG gn gn_pre vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18   ; turns the nmos off ahead of the pmos

* switches
* at ss_hot and full code the pmos peaks at 1.22 mA and the nmos at 1.13 mA, and their large-signal
* on-resistance (integral of v*i over integral of i^2) is 523 and 413 ohm. That figure includes the
* plate transitions, so it is about twice the small-signal value. The nmos can't be narrower: a total
* of 3 to 5 um falls in a bin of the low-vt model that fails its parameter check at ff_cold.
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34          ; four 3.6 um fingers
XMNS plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.1 l=0.15 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36       ; low vt, two 2.55 um fingers, total kept out of 3 to 5 um

* unit capacitor, 64 fF at 2 fF/um^2 with 0.15 um added to each side
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51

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
