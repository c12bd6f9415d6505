coilpa array_side: effective unit capacitance at the top plate, every plate held at vss

* package and bond wire
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg vdd_bond 0.2
lpkg vdd_bond vdd 1n

* damped on-chip decoupling, as in the whole circuit
xdec_bare vdd 0 sky130_fd_pr__cap_mim_m3_1 w=223.46 l=223.46
xdec_damp vdd dec_mid sky130_fd_pr__cap_mim_m3_1 w=447.06 l=447.06
xrdamp dec_mid 0 sky130_fd_pr__res_generic_po w=48.2 l=2

* driver inputs low through 1 kohm: pmos switches off, nmos switches on
rhold hold 0 1k

* test signal from 50 ohm, current sensed into the top plate
vtest src 0 dc 0 ac 1
rsrc src top_in 50
vsense top_in top 0

* array with the pins in port order: gp_pre0..31, gn_pre0..31, top, vdd, vss
xarr hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ top vdd 0 array_side

.control
save v(top) i(vsense)
ac lin 1 2.44g 2.44g
let zin = v(top) / i(vsense)
let ctotal = -1 / (2 * pi * 2.44e9 * imag(zin))
let cunit_ff = real(ctotal) / 32 * 1e15
let rseries_ohm = real(zin)
echo "cunit_ff = $&cunit_ff"
echo "rseries_ohm = $&rseries_ohm"
.endc

.end
