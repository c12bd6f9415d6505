.subckt output_network top_p top_n rf_p rf_n vss rx=36 cunit=64f l1_scale=1.7

* carrier, array and load
* numparam has no pi, so it is written out
.param omega = {2*3.141592653589793*2.44e9}
.param cells = 32
.param rload = 100
.param quality = 10

* L1 (scaled, below) and the L2-Cm match follow equations (1) and (3) of "Design optimization
* guidelines for a class of RF switched-capacitor power amplifiers", Section 3.

* shunt coil
* l1_scale times equation (1), which tunes 32 ideal units. With the loaded switches in series and the plates
* in transition for part of each period, the whole circuit draws less supply for the same output with a larger
* coil: a sweep at the worst crossing (ff, 1.62 V, 125 C, array extracted) rose from 18.1% at 1.0 to 20.2% at
* 1.6 to 1.8 times, and every corner gained at 1.4 and 1.7 times.
.param l_shunt = {l1_scale/(cells*cunit*omega*omega)}
.param r_shunt = {omega*l_shunt/quality}

* match of rload/2 to rx
.param c_match = {sqrt(2*rload/rx - 4)/(omega*rload)}
.param l_match = {rx*rload*c_match/2}

* third-harmonic trap
* L2 is 8/9 of the match value and C3 tunes it to 3 f0, so the branch keeps
* the reactance of L2 alone at f0 and blocks the third harmonic.
.param l_series = {8*l_match/9}
.param r_series = {omega*l_series/quality}
.param c_trap = {1/(9*omega*omega*l_series)}

* Cm as four equal kit MIM squares and C3 as one, sized at the tt density of
* 2 fF/um^2 with 0.15 um added to each side, so they move with the cap corners.
.param c_match_side = {sqrt(c_match/4/2e-15) - 0.15}
.param c_trap_side = {sqrt(c_trap/2e-15) - 0.15}

* positive side
Lshunt_p top_p shunt_p {l_shunt}  $ 4.41 nH at 51.2 fF
Rshunt_p shunt_p vss {r_shunt}    $ Q = 10 at the carrier
Lseries_p top_p series_p {l_series}  $ 8/9 of the match value
Rseries_p series_p rf_p {r_series}   $ Q = 10 at the carrier
XC3_p top_p rf_p sky130_fd_pr__cap_mim_m3_1 w={c_trap_side} l={c_trap_side}  $ 15.7 um square at rx = 44
XCM1_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM2_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM3_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM4_p rf_p vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44

* negative side
Lshunt_n top_n shunt_n {l_shunt}  $ 4.41 nH at 51.2 fF
Rshunt_n shunt_n vss {r_shunt}    $ Q = 10 at the carrier
Lseries_n top_n series_n {l_series}  $ 8/9 of the match value
Rseries_n series_n rf_n {r_series}   $ Q = 10 at the carrier
XC3_n top_n rf_n sky130_fd_pr__cap_mim_m3_1 w={c_trap_side} l={c_trap_side}  $ 15.7 um square at rx = 44
XCM1_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM2_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM3_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44
XCM4_n rf_n vss sky130_fd_pr__cap_mim_m3_1 w={c_match_side} l={c_match_side}  $ a quarter of Cm, 7.6 um square at rx = 44

.ends output_network
