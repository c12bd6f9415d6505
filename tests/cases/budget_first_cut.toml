# first-cut figures of the architecture; SI units throughout
# driver energy and LO current scale with vdd^2 and vdd from their tt values
# r_on at ss_cold and ff_cold is an estimate until the array runs exist

[design]
N = 32
f = 2.44e9
RL = 100.0
Q1 = 10.0
Q2 = 10.0
rx = 22.0
cunit_design = 100e-15

[corner.tt]
vdd = 1.8
r_on_n = 250.0
r_on_p = 250.0
cunit = 100e-15
cap = "nom"
d = 0.36
driver_energy = 96.06e-15
lo_current = 5.556e-3
switch_cap = 5e-15

[corner.ss_hot]
vdd = 1.62
r_on_n = 350.0
r_on_p = 350.0
cunit = 114.5e-15
cap = "high"
d = 0.36
driver_energy = 77.80e-15
lo_current = 5.000e-3
switch_cap = 5e-15

[corner.ss_cold]
vdd = 1.62
r_on_n = 275.0
r_on_p = 275.0
cunit = 114.5e-15
cap = "high"
d = 0.36
driver_energy = 77.80e-15
lo_current = 5.000e-3
switch_cap = 5e-15

[corner.ff_cold]
vdd = 1.98
r_on_n = 175.0
r_on_p = 175.0
cunit = 86.6e-15
cap = "low"
d = 0.36
driver_energy = 116.23e-15
lo_current = 6.111e-3
switch_cap = 5e-15
