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

* lo running from t = 0, 600 mV pp from 50 ohm, 41 ps 10-90% edges
vlo lo_src 0 pulse(0 0.6 0 51.25p 51.25p 153.67p 409.836p)
rlo lo_src lo_in 50

xbuffer lo_in clk clk_b vdd 0 lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd 0 phase_gen

* phase lines: wire on all four, and the 32 cell_gating inputs (5.4 ff each) on ph_a_n and ph_b_n
cwire_a ph_a 0 0.2p
cwire_a_n ph_a_n 0 0.2p
cgate_a_n ph_a_n 0 0.17p
cwire_b ph_b 0 0.2p
cwire_b_n ph_b_n 0 0.2p
cgate_b_n ph_b_n 0 0.17p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n) i(vsup)

* a 15 ps maximum step keeps the 1.2 us run inside its CPU budget
tran 20p 1.2u 0 15p
let steps = length(time)
echo "steps = $&steps"
rusage time

* supply current of the settled last 100 ns
meas tran supply_avg avg i(vsup) from=1.1u to=1.2u
let supply_ma = -1000 * supply_avg
echo "supply_ma = $&supply_ma"

* written on the 20 ps grid for coilpa.startup
linearize v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n)
wrdata startup.txt v(vdd) v(clk) v(ph_a) v(ph_a_n) v(ph_b) v(ph_b_n)
.endc
.end
