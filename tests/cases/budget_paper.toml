# published case of Section 4: N = 64, C = 300 fF, 5.9 GHz, 1 V

[design]
N = 64
f = 5.9e9
RL = 100.0
Q1 = 10.0
Q2 = 10.0
rx = 10.1
cunit_design = 300e-15

[corner.tt]
vdd = 1.0
r_on_n = 7.75
r_on_p = 7.80
cunit = 300e-15
cap = "nom"
d = 0.5
driver_energy = 0.0
lo_current = 0.0
switch_cap = 0.0
