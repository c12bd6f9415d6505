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
cwire_a ph_a 0 5f
cwire_a_n ph_a_n 0 50f
cwire_b ph_b 0 5f
cwire_b_n ph_b_n 0 50f

* gating inputs of each side, idle
* one cell_gating a line is simulated whole, and the other 31 are lumped by bias into one device of each
* kind at 31 times the width that ph_n drives in a cell: the register clock pmos with source and drain at
* vdd (xmr2, xmr4), the nor pmos (xmpp, xmpn) and the nmos (xmr6, xmr9, xmnp) with theirs at ground.
* xmnn has twice the length of the others and gets a lump of its own. m on a subcircuit call does not
* reach the kit's devices, and 32 whole cells a line took about twenty times the CPU time. The lump must
* follow any change to the devices that cell_gating has on ph_n.
ren_a en_a 0 1k
ren_b en_b 0 1k
xgate_a ph_a ph_a_n en_a gp_a gn_a vdd 0 cell_gating
xgate_b ph_b ph_b_n en_b gp_b gn_b vdd 0 cell_gating
xidle_clock_a vdd ph_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66
xidle_nor_a 0 ph_a_n 0 vdd sky130_fd_pr__pfet_01v8 w=136.4 l=0.15 ad=39.556 as=39.556 pd=273.38 ps=273.38
xidle_n_a 0 ph_a_n 0 0 sky130_fd_pr__nfet_01v8 w=87.73 l=0.15 ad=25.4417 as=25.4417 pd=176.04 ps=176.04
xidle_nlong_a 0 ph_a_n 0 0 sky130_fd_pr__nfet_01v8 w=34.1 l=0.3 ad=9.889 as=9.889 pd=68.78 ps=68.78
xidle_clock_b vdd ph_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=26.04 l=0.15 ad=7.5516 as=7.5516 pd=52.66 ps=52.66
xidle_nor_b 0 ph_b_n 0 vdd sky130_fd_pr__pfet_01v8 w=136.4 l=0.15 ad=39.556 as=39.556 pd=273.38 ps=273.38
xidle_n_b 0 ph_b_n 0 0 sky130_fd_pr__nfet_01v8 w=87.73 l=0.15 ad=25.4417 as=25.4417 pd=176.04 ps=176.04
xidle_nlong_b 0 ph_b_n 0 0 sky130_fd_pr__nfet_01v8 w=34.1 l=0.3 ad=9.889 as=9.889 pd=68.78 ps=68.78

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
