coilpa lo_buffer and phase_gen start-up from a supply ramp

* package and bond wire, supply ramped from 0 to vdd in 200 ns
vsup vdd_pkg 0 pwl(0 0 200n {vdd})
rpkg vdd_pkg vdd_bond 0.2
lpkg vdd_bond vdd 1n

* on-chip decoupling, the damped network that the amplifier carries
* without it the 1 nH bond wire bounces the supply by tenths of a volt at each phase-line edge.
xdec_bare vdd 0 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xdec_damp vdd dec_mid sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
xrdamp dec_mid 0 sky130_fd_pr__res_generic_po w=48.2 l=2

* lo running from t = 0, 600 mV pp about ground from 50 ohm, 41 ps 10-90% edges
vlo lo_src 0 pwl(0 0 25.625p 0.3 179.295p 0.3 230.545p -0.3 384.215p -0.3 409.836p 0) r=0
rlo lo_src lo_in 50

* lo path on its own supply branch
vmon_lo vdd vdd_lo 0
xbuffer lo_in clk clk_b vdd_lo 0 lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd_lo 0 phase_gen

* phase-line wire
cwire_a ph_a 0 50f
cwire_a_n ph_a_n 0 50f
cwire_b ph_b 0 50f
cwire_b_n ph_b_n 0 50f

* gating cells of each side, idle
* one cell_gating a side is simulated whole, and the other 31 are lumped by bias into devices of 31 times
* the width that each line drives in a cell. On ph the nand's pmos and nmos both sit with source and drain
* at vdd, since an idle cell holds its nand output high. On ph_n the register's clock inverter and pass
* devices are split by the level of the nodes they join in an idle cell, whose master input is low
* and slave input high.
* m on a subcircuit call does not reach the kit's devices, and 32 whole cells a line took about twenty
* times the CPU time. The lump must follow any change to the devices that cell_gating has on ph or ph_n.
ren_a en_a 0 1k
ren_b en_b 0 1k
xgate_a ph_a ph_a_n en_a gp_a gn_a vdd 0 cell_gating
xgate_b ph_b ph_b_n en_b gp_b gn_b vdd 0 cell_gating
xidle_nand_n_a vdd ph_a vdd 0 sky130_fd_pr__nfet_01v8_lvt w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_nand_p_a vdd ph_a vdd vdd sky130_fd_pr__pfet_01v8 w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_clock_p_a vdd ph_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_clock_n_a 0 ph_a_n 0 0 sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66
xidle_pass_p_a vdd ph_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=0.15 ad=3.7758 as=3.7758 pd=26.62 ps=26.62
xidle_pass_n_a vdd ph_a_n vdd 0 sky130_fd_pr__nfet_01v8 w=21.7 l=0.15 ad=6.293 as=6.293 pd=43.98 ps=43.98
xidle_master_p_a 0 ph_a_n 0 vdd sky130_fd_pr__pfet_01v8 w=62 l=0.15 ad=17.98 as=17.98 pd=124.58 ps=124.58
xidle_master_n_a 0 ph_a_n 0 0 sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.776 as=3.776 pd=26.62 ps=26.62
xidle_nand_n_b vdd ph_b vdd 0 sky130_fd_pr__nfet_01v8_lvt w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_nand_p_b vdd ph_b vdd vdd sky130_fd_pr__pfet_01v8 w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_clock_p_b vdd ph_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=37.2 l=0.15 ad=10.788 as=10.788 pd=74.98 ps=74.98
xidle_clock_n_b 0 ph_b_n 0 0 sky130_fd_pr__nfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66
xidle_pass_p_b vdd ph_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.02 l=0.15 ad=3.7758 as=3.7758 pd=26.62 ps=26.62
xidle_pass_n_b vdd ph_b_n vdd 0 sky130_fd_pr__nfet_01v8 w=21.7 l=0.15 ad=6.293 as=6.293 pd=43.98 ps=43.98
xidle_master_p_b 0 ph_b_n 0 vdd sky130_fd_pr__pfet_01v8 w=62 l=0.15 ad=17.98 as=17.98 pd=124.58 ps=124.58
xidle_master_n_b 0 ph_b_n 0 0 sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.776 as=3.776 pd=26.62 ps=26.62

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n) i(vsup) i(vmon_lo)

* a 15 ps maximum step and the klu solver keep the 1.2 us run inside its CPU budget
option klu
* a looser pivot threshold: with the default, KLU stops at the first time step on some extracted arrays
option pivrel=0.1
option bypass=1
tran 20p 1.2u 0 15p
let steps = length(time)
echo "steps = $&steps"
rusage time

* supply current of the settled last 100 ns
meas tran supply_avg avg i(vsup) from=1.1u to=1.2u
let supply_ma = -1000 * supply_avg
echo "supply_ma = $&supply_ma"

* lo buffer, phase generator and the four lines
meas tran lo_path_avg avg i(vmon_lo) from=1.1u to=1.2u
meas tran vdd_avg avg v(vdd) from=1.1u to=1.2u
let lo_path_mw = 1000 * lo_path_avg * vdd_avg
echo "lo_path_mw = $&lo_path_mw"

* written on the 20 ps grid for coilpa.startup
linearize v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n)
wrdata startup.txt v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n)
.endc
.end
