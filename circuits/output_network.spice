.subckt output_network top_p top_n rf_p rf_n vss rx=22 cunit=100f

* carrier, array and load
* numparam has no pi, so it is written out
.param omega = {2*3.141592653589793*2.44e9}
.param cells = 32
.param rload = 100
.param quality = 10

* L1 and the L2-Cm match follow equations (1) and (3) of "Design optimization
* guidelines for a class of RF switched-capacitor power amplifiers", Section 3.

* shunt coil
.param l_shunt = {1/(cells*cunit*omega*omega)}
.param r_shunt = {omega*l_shunt/quality}

* match of rload/2 to rx
.param c_match = {sqrt(2*rload/rx - 4)/(omega*rload)}
.param l_series = {rx*rload*c_match/2}
.param r_series = {omega*l_series/quality}

* Cm as four equal kit MIM squares, sized at the tt density of 2 fF/um^2
* with 0.15 um added to each side, so they move with the cap corners.
.param c_match_unit = {c_match/4}
.param c_match_side = {sqrt(c_match_unit/2e-15) - 0.15}

* positive side
Lshunt_p top_p shunt_p {l_shunt}  $ tunes 32 unit capacitors at 2.44 GHz
Rshunt_p shunt_p vss {r_shunt}    $ Q = 10 at the carrier
Lseries_p top_p series_p {l_series}  $ L2 for the design rx
Rseries_p series_p rf_p {r_series}   $ Q = 10 at the carrier
XCM1_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM2_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM3_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM4_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22

* negative side
Lshunt_n top_n shunt_n {l_shunt}  $ tunes 32 unit capacitors at 2.44 GHz
Rshunt_n shunt_n vss {r_shunt}    $ Q = 10 at the carrier
Lseries_n top_n series_n {l_series}  $ L2 for the design rx
Rseries_n series_n rf_n {r_series}   $ Q = 10 at the carrier
XCM1_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM2_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM3_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22
XCM4_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 13.4 um square at rx = 22

.ends output_network
