coilpa unit cell: one enabled cell with its real drivers, phase lines and tank

* package and bond wire
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg vdd_bond 0.2
lpkg vdd_bond vdd 1n

* damped on-chip decoupling, as in the whole circuit
xdec_bare vdd 0 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xdec_damp vdd dec_mid sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
xrdamp dec_mid 0 sky130_fd_pr__res_generic_po w=48.2 l=2

* lo, 600 mV pp from 50 ohm, 41 ps 10-90% edges
vlo lo_src 0 pulse(0 0.6 0 51.25p 51.25p 153.67p 409.836p)
rlo lo_src lo_in 50

* lo buffer and phase generator
xlo lo_in clk clk_b vdd 0 lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd 0 phase_gen

* phase lines, wire along 32 cells
Cwire_ph_a ph_a 0 200f
Cwire_ph_a_n ph_a_n 0 200f
Cwire_ph_b ph_b 0 200f
Cwire_ph_b_n ph_b_n 0 200f

* gating inputs of the other cells, about 5.4 fF each on ph_n and none on ph
Cgates_ph_a_n ph_a_n 0 167f
Cgates_ph_b_n ph_b_n 0 173f

* enabled cell 0
ven en_src 0 {vdd}
ren en_src en 1k
xgate ph_a ph_a_n en gp_pre0 gn_pre0 vdd 0 cell_gating

* positive side, cells 1 to 31 idle with both driver inputs low
xarr gp_pre0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 gn_pre0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 top_p vdd 0 array_side

* negative side, every cell idle, so its plates sit at vss: 32 units and the bus wire
xside_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
Cwire_top_n top_n 0 50f

* tank, match and load
xout top_p top_n rf_p rf_n 0 output_network rx=22 cunit=100f
rload rf_p rf_n 100

.control
set wr_singlescale
set wr_vecnames
save v(ph_a_n) v(xarr.xcell0.gp) v(xarr.xcell0.gn) v(vdd) @m.xarr.xcell0.xmps.msky130_fd_pr__pfet_01v8[id] @m.xarr.xcell0.xmns.msky130_fd_pr__nfet_01v8_lvt[id]

* 12 lo periods, the last 4 measured
tran 1p 4.918032n 0 0.5p
* the cell's pulse is the low time of ph_a_n, written as its complement
let ph = v(vdd) - v(ph_a_n)
let gp = v(xarr.xcell0.gp)
let gn = v(xarr.xcell0.gn)
let vdd_cell = v(vdd)
let i_pmos = @m.xarr.xcell0.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos = @m.xarr.xcell0.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata cell.txt ph gp gn vdd_cell i_pmos i_nmos
let steps = length(time)
echo "steps = $&steps"
rusage time
.endc
.end
