coilpa enable walk: the enables of cells 0, 8, 16 and 24 toggle every two lo periods, each time 10 ps later

* package and bond wire
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg vdd_bond 0.2
lpkg vdd_bond vdd 1n

* damped on-chip decoupling, as in the whole circuit
xdec_bare vdd 0 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xdec_damp vdd dec_mid sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
xrdamp dec_mid 0 sky130_fd_pr__res_generic_po w=48.2 l=2

* lo, 600 mV pp from 50 ohm, 41 ps 10-90% edges
* it starts at its mean, on a rising edge, so that the operating point leaves no step on the input coupling
* and the self bias does not slew for about ten periods
vlo lo_src 0 pwl(0 0 25.625p 0.3 179.295p 0.3 230.545p -0.3 384.215p -0.3 409.836p 0) r=0
rlo lo_src lo_in 50

* lo buffer and phase generator
xlo lo_in clk clk_b vdd 0 lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd 0 phase_gen

* phase-line wire as in the whole circuit
Cwire_ph_a ph_a 0 50f
Cwire_ph_a_n ph_a_n 0 50f
Cwire_ph_b ph_b 0 50f
Cwire_ph_b_n ph_b_n 0 50f

* walking enables of cells 0, 8, 16 and 24, 100 ps 10-90% edges
* 11 toggles each from 10 periods on, 2 periods and 10 ps apart, each cell 100 ps after the one before,
* so the four walks together cover one whole period
ven_walk0 en_walk0 0 pwl(0 0
+ 4198.360p 0 4323.360p {vdd}
+ 5028.032p {vdd} 5153.032p 0
+ 5857.704p 0 5982.704p {vdd}
+ 6687.376p {vdd} 6812.376p 0
+ 7517.048p 0 7642.048p {vdd}
+ 8346.720p {vdd} 8471.720p 0
+ 9176.392p 0 9301.392p {vdd}
+ 10006.064p {vdd} 10131.064p 0
+ 10835.736p 0 10960.736p {vdd}
+ 11665.408p {vdd} 11790.408p 0
+ 12495.080p 0 12620.080p {vdd}
+ )
ren_p0 en_walk0 en_p0 1k

ven_walk8 en_walk8 0 pwl(0 0
+ 4298.360p 0 4423.360p {vdd}
+ 5128.032p {vdd} 5253.032p 0
+ 5957.704p 0 6082.704p {vdd}
+ 6787.376p {vdd} 6912.376p 0
+ 7617.048p 0 7742.048p {vdd}
+ 8446.720p {vdd} 8571.720p 0
+ 9276.392p 0 9401.392p {vdd}
+ 10106.064p {vdd} 10231.064p 0
+ 10935.736p 0 11060.736p {vdd}
+ 11765.408p {vdd} 11890.408p 0
+ 12595.080p 0 12720.080p {vdd}
+ )
ren_p8 en_walk8 en_p8 1k

ven_walk16 en_walk16 0 pwl(0 0
+ 4398.360p 0 4523.360p {vdd}
+ 5228.032p {vdd} 5353.032p 0
+ 6057.704p 0 6182.704p {vdd}
+ 6887.376p {vdd} 7012.376p 0
+ 7717.048p 0 7842.048p {vdd}
+ 8546.720p {vdd} 8671.720p 0
+ 9376.392p 0 9501.392p {vdd}
+ 10206.064p {vdd} 10331.064p 0
+ 11035.736p 0 11160.736p {vdd}
+ 11865.408p {vdd} 11990.408p 0
+ 12695.080p 0 12820.080p {vdd}
+ )
ren_p16 en_walk16 en_p16 1k

ven_walk24 en_walk24 0 pwl(0 0
+ 4498.360p 0 4623.360p {vdd}
+ 5328.032p {vdd} 5453.032p 0
+ 6157.704p 0 6282.704p {vdd}
+ 6987.376p {vdd} 7112.376p 0
+ 7817.048p 0 7942.048p {vdd}
+ 8646.720p {vdd} 8771.720p 0
+ 9476.392p 0 9601.392p {vdd}
+ 10306.064p {vdd} 10431.064p 0
+ 11135.736p 0 11260.736p {vdd}
+ 11965.408p {vdd} 12090.408p 0
+ 12795.080p 0 12920.080p {vdd}
+ )
ren_p24 en_walk24 en_p24 1k

* every other cell idle
ven_idle en_idle 0 0

* positive side
ren_p1 en_idle en_p1 1k
ren_p2 en_idle en_p2 1k
ren_p3 en_idle en_p3 1k
ren_p4 en_idle en_p4 1k
ren_p5 en_idle en_p5 1k
ren_p6 en_idle en_p6 1k
ren_p7 en_idle en_p7 1k
ren_p9 en_idle en_p9 1k
ren_p10 en_idle en_p10 1k
ren_p11 en_idle en_p11 1k
ren_p12 en_idle en_p12 1k
ren_p13 en_idle en_p13 1k
ren_p14 en_idle en_p14 1k
ren_p15 en_idle en_p15 1k
ren_p17 en_idle en_p17 1k
ren_p18 en_idle en_p18 1k
ren_p19 en_idle en_p19 1k
ren_p20 en_idle en_p20 1k
ren_p21 en_idle en_p21 1k
ren_p22 en_idle en_p22 1k
ren_p23 en_idle en_p23 1k
ren_p25 en_idle en_p25 1k
ren_p26 en_idle en_p26 1k
ren_p27 en_idle en_p27 1k
ren_p28 en_idle en_p28 1k
ren_p29 en_idle en_p29 1k
ren_p30 en_idle en_p30 1k
ren_p31 en_idle en_p31 1k
xgate_p0 ph_a ph_a_n en_p0 gp_p0 gn_p0 vdd 0 cell_gating
xgate_p1 ph_a ph_a_n en_p1 gp_p1 gn_p1 vdd 0 cell_gating
xgate_p2 ph_a ph_a_n en_p2 gp_p2 gn_p2 vdd 0 cell_gating
xgate_p3 ph_a ph_a_n en_p3 gp_p3 gn_p3 vdd 0 cell_gating
xgate_p4 ph_a ph_a_n en_p4 gp_p4 gn_p4 vdd 0 cell_gating
xgate_p5 ph_a ph_a_n en_p5 gp_p5 gn_p5 vdd 0 cell_gating
xgate_p6 ph_a ph_a_n en_p6 gp_p6 gn_p6 vdd 0 cell_gating
xgate_p7 ph_a ph_a_n en_p7 gp_p7 gn_p7 vdd 0 cell_gating
xgate_p8 ph_a ph_a_n en_p8 gp_p8 gn_p8 vdd 0 cell_gating
xgate_p9 ph_a ph_a_n en_p9 gp_p9 gn_p9 vdd 0 cell_gating
xgate_p10 ph_a ph_a_n en_p10 gp_p10 gn_p10 vdd 0 cell_gating
xgate_p11 ph_a ph_a_n en_p11 gp_p11 gn_p11 vdd 0 cell_gating
xgate_p12 ph_a ph_a_n en_p12 gp_p12 gn_p12 vdd 0 cell_gating
xgate_p13 ph_a ph_a_n en_p13 gp_p13 gn_p13 vdd 0 cell_gating
xgate_p14 ph_a ph_a_n en_p14 gp_p14 gn_p14 vdd 0 cell_gating
xgate_p15 ph_a ph_a_n en_p15 gp_p15 gn_p15 vdd 0 cell_gating
xgate_p16 ph_a ph_a_n en_p16 gp_p16 gn_p16 vdd 0 cell_gating
xgate_p17 ph_a ph_a_n en_p17 gp_p17 gn_p17 vdd 0 cell_gating
xgate_p18 ph_a ph_a_n en_p18 gp_p18 gn_p18 vdd 0 cell_gating
xgate_p19 ph_a ph_a_n en_p19 gp_p19 gn_p19 vdd 0 cell_gating
xgate_p20 ph_a ph_a_n en_p20 gp_p20 gn_p20 vdd 0 cell_gating
xgate_p21 ph_a ph_a_n en_p21 gp_p21 gn_p21 vdd 0 cell_gating
xgate_p22 ph_a ph_a_n en_p22 gp_p22 gn_p22 vdd 0 cell_gating
xgate_p23 ph_a ph_a_n en_p23 gp_p23 gn_p23 vdd 0 cell_gating
xgate_p24 ph_a ph_a_n en_p24 gp_p24 gn_p24 vdd 0 cell_gating
xgate_p25 ph_a ph_a_n en_p25 gp_p25 gn_p25 vdd 0 cell_gating
xgate_p26 ph_a ph_a_n en_p26 gp_p26 gn_p26 vdd 0 cell_gating
xgate_p27 ph_a ph_a_n en_p27 gp_p27 gn_p27 vdd 0 cell_gating
xgate_p28 ph_a ph_a_n en_p28 gp_p28 gn_p28 vdd 0 cell_gating
xgate_p29 ph_a ph_a_n en_p29 gp_p29 gn_p29 vdd 0 cell_gating
xgate_p30 ph_a ph_a_n en_p30 gp_p30 gn_p30 vdd 0 cell_gating
xgate_p31 ph_a ph_a_n en_p31 gp_p31 gn_p31 vdd 0 cell_gating
xarray_p gp_p0 gp_p1 gp_p2 gp_p3 gp_p4 gp_p5 gp_p6 gp_p7 gp_p8 gp_p9 gp_p10 gp_p11 gp_p12 gp_p13 gp_p14 gp_p15 gp_p16 gp_p17 gp_p18 gp_p19 gp_p20 gp_p21 gp_p22 gp_p23 gp_p24 gp_p25 gp_p26 gp_p27 gp_p28 gp_p29 gp_p30 gp_p31 gn_p0 gn_p1 gn_p2 gn_p3 gn_p4 gn_p5 gn_p6 gn_p7 gn_p8 gn_p9 gn_p10 gn_p11 gn_p12 gn_p13 gn_p14 gn_p15 gn_p16 gn_p17 gn_p18 gn_p19 gn_p20 gn_p21 gn_p22 gn_p23 gn_p24 gn_p25 gn_p26 gn_p27 gn_p28 gn_p29 gn_p30 gn_p31 top_p vdd 0 array_side

* negative side
ren_n0 en_idle en_n0 1k
ren_n1 en_idle en_n1 1k
ren_n2 en_idle en_n2 1k
ren_n3 en_idle en_n3 1k
ren_n4 en_idle en_n4 1k
ren_n5 en_idle en_n5 1k
ren_n6 en_idle en_n6 1k
ren_n7 en_idle en_n7 1k
ren_n8 en_idle en_n8 1k
ren_n9 en_idle en_n9 1k
ren_n10 en_idle en_n10 1k
ren_n11 en_idle en_n11 1k
ren_n12 en_idle en_n12 1k
ren_n13 en_idle en_n13 1k
ren_n14 en_idle en_n14 1k
ren_n15 en_idle en_n15 1k
ren_n16 en_idle en_n16 1k
ren_n17 en_idle en_n17 1k
ren_n18 en_idle en_n18 1k
ren_n19 en_idle en_n19 1k
ren_n20 en_idle en_n20 1k
ren_n21 en_idle en_n21 1k
ren_n22 en_idle en_n22 1k
ren_n23 en_idle en_n23 1k
ren_n24 en_idle en_n24 1k
ren_n25 en_idle en_n25 1k
ren_n26 en_idle en_n26 1k
ren_n27 en_idle en_n27 1k
ren_n28 en_idle en_n28 1k
ren_n29 en_idle en_n29 1k
ren_n30 en_idle en_n30 1k
ren_n31 en_idle en_n31 1k
xgate_n0 ph_b ph_b_n en_n0 gp_n0 gn_n0 vdd 0 cell_gating
xgate_n1 ph_b ph_b_n en_n1 gp_n1 gn_n1 vdd 0 cell_gating
xgate_n2 ph_b ph_b_n en_n2 gp_n2 gn_n2 vdd 0 cell_gating
xgate_n3 ph_b ph_b_n en_n3 gp_n3 gn_n3 vdd 0 cell_gating
xgate_n4 ph_b ph_b_n en_n4 gp_n4 gn_n4 vdd 0 cell_gating
xgate_n5 ph_b ph_b_n en_n5 gp_n5 gn_n5 vdd 0 cell_gating
xgate_n6 ph_b ph_b_n en_n6 gp_n6 gn_n6 vdd 0 cell_gating
xgate_n7 ph_b ph_b_n en_n7 gp_n7 gn_n7 vdd 0 cell_gating
xgate_n8 ph_b ph_b_n en_n8 gp_n8 gn_n8 vdd 0 cell_gating
xgate_n9 ph_b ph_b_n en_n9 gp_n9 gn_n9 vdd 0 cell_gating
xgate_n10 ph_b ph_b_n en_n10 gp_n10 gn_n10 vdd 0 cell_gating
xgate_n11 ph_b ph_b_n en_n11 gp_n11 gn_n11 vdd 0 cell_gating
xgate_n12 ph_b ph_b_n en_n12 gp_n12 gn_n12 vdd 0 cell_gating
xgate_n13 ph_b ph_b_n en_n13 gp_n13 gn_n13 vdd 0 cell_gating
xgate_n14 ph_b ph_b_n en_n14 gp_n14 gn_n14 vdd 0 cell_gating
xgate_n15 ph_b ph_b_n en_n15 gp_n15 gn_n15 vdd 0 cell_gating
xgate_n16 ph_b ph_b_n en_n16 gp_n16 gn_n16 vdd 0 cell_gating
xgate_n17 ph_b ph_b_n en_n17 gp_n17 gn_n17 vdd 0 cell_gating
xgate_n18 ph_b ph_b_n en_n18 gp_n18 gn_n18 vdd 0 cell_gating
xgate_n19 ph_b ph_b_n en_n19 gp_n19 gn_n19 vdd 0 cell_gating
xgate_n20 ph_b ph_b_n en_n20 gp_n20 gn_n20 vdd 0 cell_gating
xgate_n21 ph_b ph_b_n en_n21 gp_n21 gn_n21 vdd 0 cell_gating
xgate_n22 ph_b ph_b_n en_n22 gp_n22 gn_n22 vdd 0 cell_gating
xgate_n23 ph_b ph_b_n en_n23 gp_n23 gn_n23 vdd 0 cell_gating
xgate_n24 ph_b ph_b_n en_n24 gp_n24 gn_n24 vdd 0 cell_gating
xgate_n25 ph_b ph_b_n en_n25 gp_n25 gn_n25 vdd 0 cell_gating
xgate_n26 ph_b ph_b_n en_n26 gp_n26 gn_n26 vdd 0 cell_gating
xgate_n27 ph_b ph_b_n en_n27 gp_n27 gn_n27 vdd 0 cell_gating
xgate_n28 ph_b ph_b_n en_n28 gp_n28 gn_n28 vdd 0 cell_gating
xgate_n29 ph_b ph_b_n en_n29 gp_n29 gn_n29 vdd 0 cell_gating
xgate_n30 ph_b ph_b_n en_n30 gp_n30 gn_n30 vdd 0 cell_gating
xgate_n31 ph_b ph_b_n en_n31 gp_n31 gn_n31 vdd 0 cell_gating
xarray_n gp_n0 gp_n1 gp_n2 gp_n3 gp_n4 gp_n5 gp_n6 gp_n7 gp_n8 gp_n9 gp_n10 gp_n11 gp_n12 gp_n13 gp_n14 gp_n15 gp_n16 gp_n17 gp_n18 gp_n19 gp_n20 gp_n21 gp_n22 gp_n23 gp_n24 gp_n25 gp_n26 gp_n27 gp_n28 gp_n29 gp_n30 gp_n31 gn_n0 gn_n1 gn_n2 gn_n3 gn_n4 gn_n5 gn_n6 gn_n7 gn_n8 gn_n9 gn_n10 gn_n11 gn_n12 gn_n13 gn_n14 gn_n15 gn_n16 gn_n17 gn_n18 gn_n19 gn_n20 gn_n21 gn_n22 gn_n23 gn_n24 gn_n25 gn_n26 gn_n27 gn_n28 gn_n29 gn_n30 gn_n31 top_n vdd 0 array_side

* tank, match and load
xout top_p top_n rf_p rf_n 0 output_network rx=44 cunit=51.2f
rload rf_p rf_n 100

.control
option klu
* a looser pivot threshold: with the default, KLU stops at the first time step on some extracted arrays
option pivrel=0.1
option bypass=1
set wr_singlescale
set wr_vecnames
save v(ph_a) v(vdd)
save v(xarray_p.xcell0.gp) v(xarray_p.xcell0.plate) @m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id] @m.xarray_p.xcell0.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xarray_p.xcell8.gp) v(xarray_p.xcell8.plate) @m.xarray_p.xcell8.xmps.msky130_fd_pr__pfet_01v8[id] @m.xarray_p.xcell8.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xarray_p.xcell16.gp) v(xarray_p.xcell16.plate) @m.xarray_p.xcell16.xmps.msky130_fd_pr__pfet_01v8[id] @m.xarray_p.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
save v(xarray_p.xcell24.gp) v(xarray_p.xcell24.plate) @m.xarray_p.xcell24.xmps.msky130_fd_pr__pfet_01v8[id] @m.xarray_p.xcell24.xmns.msky130_fd_pr__nfet_01v8_lvt[id]

* 34.2 lo periods
tran 2p 14.024588n 0 4p
let ph = v(ph_a)
let vdd_cell = v(vdd)
let gp_0 = v(xarray_p.xcell0.gp)
let plate_0 = v(xarray_p.xcell0.plate)
let i_pmos_0 = @m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos_0 = @m.xarray_p.xcell0.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_8 = v(xarray_p.xcell8.gp)
let plate_8 = v(xarray_p.xcell8.plate)
let i_pmos_8 = @m.xarray_p.xcell8.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos_8 = @m.xarray_p.xcell8.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_16 = v(xarray_p.xcell16.gp)
let plate_16 = v(xarray_p.xcell16.plate)
let i_pmos_16 = @m.xarray_p.xcell16.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos_16 = @m.xarray_p.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_24 = v(xarray_p.xcell24.gp)
let plate_24 = v(xarray_p.xcell24.plate)
let i_pmos_24 = @m.xarray_p.xcell24.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos_24 = @m.xarray_p.xcell24.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata walk.txt ph vdd_cell gp_0 plate_0 i_pmos_0 i_nmos_0 gp_8 plate_8 i_pmos_8 i_nmos_8 gp_16 plate_16 i_pmos_16 i_nmos_16 gp_24 plate_24 i_pmos_24 i_nmos_24
let steps = length(time)
echo "steps = $&steps"
rusage time
.endc
.end
