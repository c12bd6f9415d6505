* gp low turns the pmos switch on, gn low turns the nmos switch off.

.subckt array_side_unit gp_pre gn_pre top vdd vss

* pmos switch gate driver
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; fast turn-off, so the pmos is off before the nmos turns on
XMND gp gp_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pmos turn-on edge, also sets the rising dead time

* nmos switch gate driver
XMPG gn gn_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58    ; nmos turn-on, against the miller charge of the falling plate
XMNG gn gn_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; turns the nmos off ahead of the pmos

* switches
* at tt and full code the pmos peaks at 2.1 mA and the nmos at 1.6 mA, and their large-signal
* on-resistance (integral of v*i over integral of i^2) is 366 and 343 ohm. That figure includes the
* plate transitions, so it is about twice the small-signal value.
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74        ; four 4.5 um fingers
XMNS plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 nf=2 ad=0.7685 as=1.537 pd=5.88 ps=11.76   ; low vt, two 2.65 um fingers (1.65 um fingers fail the model check)

* unit capacitor, 64 fF at 2 fF/um^2 with 0.15 um added to each side
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51

* plate strap from the switch drains up to metal 3, about 20 um at 0.15 fF/um
Cwire_plate plate vss 3f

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

* top-plate bus, 384 um of wide metal 4 over the 32 cells (12 um pitch) at about 0.2 fF/um
Cwire_top top vss 80f

.ends array_side
