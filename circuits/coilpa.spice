.subckt coilpa lo_in en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 rf_p rf_n vdd vss rx=44 cunit=51.2f

* supply monitors
* zero-volt sources split the supply current by block for the power breakdown
vmon_lo vdd vdd_lo 0
vmon_phase vdd vdd_phase 0
vmon_gate vdd vdd_gate 0
vmon_array_p vdd vdd_array_p 0
vmon_array_n vdd vdd_array_n 0

* lo path
xlo lo_in clk clk_b vdd_lo vss lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd_phase vss phase_gen

* phase-line wire
* each of the four lines runs 400 um of metal 2 along one side's 32 gating cells (12 um pitch) at about
* 0.1 fF/um, plus 100 um from the phase generator
Cwire_ph_a ph_a vss 50f
Cwire_ph_a_n ph_a_n vss 50f
Cwire_ph_b ph_b vss 50f
Cwire_ph_b_n ph_b_n vss 50f

* positive side, ph_a
xgate_p0 ph_a ph_a_n en0 gp_p0 gn_p0 vdd_gate vss cell_gating
xgate_p1 ph_a ph_a_n en1 gp_p1 gn_p1 vdd_gate vss cell_gating
xgate_p2 ph_a ph_a_n en2 gp_p2 gn_p2 vdd_gate vss cell_gating
xgate_p3 ph_a ph_a_n en3 gp_p3 gn_p3 vdd_gate vss cell_gating
xgate_p4 ph_a ph_a_n en4 gp_p4 gn_p4 vdd_gate vss cell_gating
xgate_p5 ph_a ph_a_n en5 gp_p5 gn_p5 vdd_gate vss cell_gating
xgate_p6 ph_a ph_a_n en6 gp_p6 gn_p6 vdd_gate vss cell_gating
xgate_p7 ph_a ph_a_n en7 gp_p7 gn_p7 vdd_gate vss cell_gating
xgate_p8 ph_a ph_a_n en8 gp_p8 gn_p8 vdd_gate vss cell_gating
xgate_p9 ph_a ph_a_n en9 gp_p9 gn_p9 vdd_gate vss cell_gating
xgate_p10 ph_a ph_a_n en10 gp_p10 gn_p10 vdd_gate vss cell_gating
xgate_p11 ph_a ph_a_n en11 gp_p11 gn_p11 vdd_gate vss cell_gating
xgate_p12 ph_a ph_a_n en12 gp_p12 gn_p12 vdd_gate vss cell_gating
xgate_p13 ph_a ph_a_n en13 gp_p13 gn_p13 vdd_gate vss cell_gating
xgate_p14 ph_a ph_a_n en14 gp_p14 gn_p14 vdd_gate vss cell_gating
xgate_p15 ph_a ph_a_n en15 gp_p15 gn_p15 vdd_gate vss cell_gating
xgate_p16 ph_a ph_a_n en16 gp_p16 gn_p16 vdd_gate vss cell_gating
xgate_p17 ph_a ph_a_n en17 gp_p17 gn_p17 vdd_gate vss cell_gating
xgate_p18 ph_a ph_a_n en18 gp_p18 gn_p18 vdd_gate vss cell_gating
xgate_p19 ph_a ph_a_n en19 gp_p19 gn_p19 vdd_gate vss cell_gating
xgate_p20 ph_a ph_a_n en20 gp_p20 gn_p20 vdd_gate vss cell_gating
xgate_p21 ph_a ph_a_n en21 gp_p21 gn_p21 vdd_gate vss cell_gating
xgate_p22 ph_a ph_a_n en22 gp_p22 gn_p22 vdd_gate vss cell_gating
xgate_p23 ph_a ph_a_n en23 gp_p23 gn_p23 vdd_gate vss cell_gating
xgate_p24 ph_a ph_a_n en24 gp_p24 gn_p24 vdd_gate vss cell_gating
xgate_p25 ph_a ph_a_n en25 gp_p25 gn_p25 vdd_gate vss cell_gating
xgate_p26 ph_a ph_a_n en26 gp_p26 gn_p26 vdd_gate vss cell_gating
xgate_p27 ph_a ph_a_n en27 gp_p27 gn_p27 vdd_gate vss cell_gating
xgate_p28 ph_a ph_a_n en28 gp_p28 gn_p28 vdd_gate vss cell_gating
xgate_p29 ph_a ph_a_n en29 gp_p29 gn_p29 vdd_gate vss cell_gating
xgate_p30 ph_a ph_a_n en30 gp_p30 gn_p30 vdd_gate vss cell_gating
xgate_p31 ph_a ph_a_n en31 gp_p31 gn_p31 vdd_gate vss cell_gating
xarray_p gp_p0 gp_p1 gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12 gp_p13 gp_p14 gp_p15 gp_p16 gp_p17 gp_p18 gp_p19 gp_p20 gp_p21 gp_p22 gp_p23 gp_p24 gp_p25 gp_p26 gp_p27 gp_p28 gp_p29 gp_p30 gp_p31 gn_p0 gn_p1 gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12 gn_p13 gn_p14 gn_p15 gn_p16 gn_p17 gn_p18 gn_p19 gn_p20 gn_p21 gn_p22 gn_p23 gn_p24 gn_p25 gn_p26 gn_p27 gn_p28 gn_p29 gn_p30 gn_p31 top_p vdd_array_p vss array_side

* negative side, ph_b
xgate_n0 ph_b ph_b_n en0 gp_n0 gn_n0 vdd_gate vss cell_gating
xgate_n1 ph_b ph_b_n en1 gp_n1 gn_n1 vdd_gate vss cell_gating
xgate_n2 ph_b ph_b_n en2 gp_n2 gn_n2 vdd_gate vss cell_gating
xgate_n3 ph_b ph_b_n en3 gp_n3 gn_n3 vdd_gate vss cell_gating
xgate_n4 ph_b ph_b_n en4 gp_n4 gn_n4 vdd_gate vss cell_gating
xgate_n5 ph_b ph_b_n en5 gp_n5 gn_n5 vdd_gate vss cell_gating
xgate_n6 ph_b ph_b_n en6 gp_n6 gn_n6 vdd_gate vss cell_gating
xgate_n7 ph_b ph_b_n en7 gp_n7 gn_n7 vdd_gate vss cell_gating
xgate_n8 ph_b ph_b_n en8 gp_n8 gn_n8 vdd_gate vss cell_gating
xgate_n9 ph_b ph_b_n en9 gp_n9 gn_n9 vdd_gate vss cell_gating
xgate_n10 ph_b ph_b_n en10 gp_n10 gn_n10 vdd_gate vss cell_gating
xgate_n11 ph_b ph_b_n en11 gp_n11 gn_n11 vdd_gate vss cell_gating
xgate_n12 ph_b ph_b_n en12 gp_n12 gn_n12 vdd_gate vss cell_gating
xgate_n13 ph_b ph_b_n en13 gp_n13 gn_n13 vdd_gate vss cell_gating
xgate_n14 ph_b ph_b_n en14 gp_n14 gn_n14 vdd_gate vss cell_gating
xgate_n15 ph_b ph_b_n en15 gp_n15 gn_n15 vdd_gate vss cell_gating
xgate_n16 ph_b ph_b_n en16 gp_n16 gn_n16 vdd_gate vss cell_gating
xgate_n17 ph_b ph_b_n en17 gp_n17 gn_n17 vdd_gate vss cell_gating
xgate_n18 ph_b ph_b_n en18 gp_n18 gn_n18 vdd_gate vss cell_gating
xgate_n19 ph_b ph_b_n en19 gp_n19 gn_n19 vdd_gate vss cell_gating
xgate_n20 ph_b ph_b_n en20 gp_n20 gn_n20 vdd_gate vss cell_gating
xgate_n21 ph_b ph_b_n en21 gp_n21 gn_n21 vdd_gate vss cell_gating
xgate_n22 ph_b ph_b_n en22 gp_n22 gn_n22 vdd_gate vss cell_gating
xgate_n23 ph_b ph_b_n en23 gp_n23 gn_n23 vdd_gate vss cell_gating
xgate_n24 ph_b ph_b_n en24 gp_n24 gn_n24 vdd_gate vss cell_gating
xgate_n25 ph_b ph_b_n en25 gp_n25 gn_n25 vdd_gate vss cell_gating
xgate_n26 ph_b ph_b_n en26 gp_n26 gn_n26 vdd_gate vss cell_gating
xgate_n27 ph_b ph_b_n en27 gp_n27 gn_n27 vdd_gate vss cell_gating
xgate_n28 ph_b ph_b_n en28 gp_n28 gn_n28 vdd_gate vss cell_gating
xgate_n29 ph_b ph_b_n en29 gp_n29 gn_n29 vdd_gate vss cell_gating
xgate_n30 ph_b ph_b_n en30 gp_n30 gn_n30 vdd_gate vss cell_gating
xgate_n31 ph_b ph_b_n en31 gp_n31 gn_n31 vdd_gate vss cell_gating
xarray_n gp_n0 gp_n1 gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12 gp_n13 gp_n14 gp_n15 gp_n16 gp_n17 gp_n18 gp_n19 gp_n20 gp_n21 gp_n22 gp_n23 gp_n24 gp_n25 gp_n26 gp_n27 gp_n28 gp_n29 gp_n30 gp_n31 gn_n0 gn_n1 gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12 gn_n13 gn_n14 gn_n15 gn_n16 gn_n17 gn_n18 gn_n19 gn_n20 gn_n21 gn_n22 gn_n23 gn_n24 gn_n25 gn_n26 gn_n27 gn_n28 gn_n29 gn_n30 gn_n31 top_n vdd_array_n vss array_side

* tank and match
* rx 44 ohm: at ss devices, 1.62 V and 125 C with the low capacitor corner the array's smaller units gave
* 20.0% at 42 ohm, on the limit; 44 ohm gives 20.4% there and leaves HD3 at ff_cold at -27.2 dBc against -25.
* A larger unit gave more margin, but moved the registered enable of a walked cell into a pulse at ss_cold.
xout top_p top_n rf_p rf_n vss output_network rx={rx} cunit={cunit}

* damped decoupling
* the package (1 nH, 0.2 ohm) against the bare 100 pF rings near 500 MHz with a damping ratio of 0.03.
* the 400 pF branch behind 2 ohm brings the supply pole pair to 263 MHz with a damping ratio of 0.56.
xdec_bare vdd vss sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46       ; 100 pF, holds the carrier ripple
xdec_damp vdd dec_mid sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06   ; 400 pF, four times the bare part
xrdamp dec_mid vss sky130_fd_pr__res_generic_po w=48.2 l=2           ; 2 ohm, near sqrt(L/C) of the bare part
Cwire_vdd vdd vss 2p                                                  ; supply grid over both arrays

.ends coilpa
