# revision 3 form, with made-up switches of drop r0 I + a I^2 (V, A): tt 150 and 3e4, ss_hot 200 and 4e4,
# ss_cold 180 and 5e4, ff_cold 120 and 2.5e4, the same on both sides

[design]
N = 32
f = 2.44e9
RL = 100.0
Q1 = 10.0
Q2 = 10.0
rx = 40.0
cunit_design = 51.2e-15
trap = true

[drive]
pmos_width = 11.52
nmos_width = 4.08
reference_width = 19.5
edge = 66.6e-12
reference_edge = 66.6e-12
edge_exponent = 0.6
edge_loss_db = 0.34
slow_edge_ratio = 1.28
slow_edge_limit = 100e-12

[stage]
driver_width = 10.04
gate_cap = 1.25e-15
gating_factor = 1.3
nmos_fingers = 2
failing_bin = [3.0, 5.0]
rx_max = 40.0

[corner.tt]
vdd = 1.8
cunit = 51.21e-15
cap = "nom"
d = 0.5
on_time = "0.48 T"
driver_energy = 88.0e-15
lo_current = 4.444e-3
switch_cap = 6.4e-15
switch_drop = [
    0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6,
]
pmos_current = [
    0.000000e+00, 5.956959e-04, 1.093976e-03, 1.531129e-03, 1.925306e-03, 2.287136e-03,
    2.623475e-03, 2.939056e-03, 3.237305e-03, 3.520797e-03, 3.791529e-03, 4.051081e-03,
    4.300735e-03, 4.541543e-03, 4.774384e-03, 5.000000e-03, 5.219024e-03,
]
nmos_current = [
    0.000000e+00, 5.956959e-04, 1.093976e-03, 1.531129e-03, 1.925306e-03, 2.287136e-03,
    2.623475e-03, 2.939056e-03, 3.237305e-03, 3.520797e-03, 3.791529e-03, 4.051081e-03,
    4.300735e-03, 4.541543e-03, 4.774384e-03, 5.000000e-03, 5.219024e-03,
]

[corner.ss_hot]
vdd = 1.62
cunit = 59.26e-15
cap = "high"
d = 0.5
on_time = 0.449
driver_energy = 77.8e-15
lo_current = 3.540e-3
switch_cap = 6.4e-15
switch_drop = [
    0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6,
]
pmos_current = [
    0.000000e+00, 4.580399e-04, 8.541020e-04, 1.208099e-03, 1.531129e-03, 1.830127e-03,
    2.109772e-03, 2.373397e-03, 2.623475e-03, 2.861903e-03, 3.090170e-03, 3.309475e-03,
    3.520797e-03, 3.724950e-03, 3.922616e-03, 4.114378e-03, 4.300735e-03,
]
nmos_current = [
    0.000000e+00, 4.580399e-04, 8.541020e-04, 1.208099e-03, 1.531129e-03, 1.830127e-03,
    2.109772e-03, 2.373397e-03, 2.623475e-03, 2.861903e-03, 3.090170e-03, 3.309475e-03,
    3.520797e-03, 3.724950e-03, 3.922616e-03, 4.114378e-03, 4.300735e-03,
]

[corner.ss_cold]
vdd = 1.62
cunit = 59.26e-15
cap = "high"
d = 0.5
on_time = 0.5
driver_energy = 71.5e-15
lo_current = 3.277e-3
switch_cap = 6.4e-15
switch_drop = [
    0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6,
]
pmos_current = [
    0.000000e+00, 4.891046e-04, 8.907248e-04, 1.239737e-03, 1.552611e-03, 1.838681e-03,
    2.103844e-03, 2.352108e-03, 2.586342e-03, 2.808687e-03, 3.020788e-03, 3.223943e-03,
    3.419195e-03, 3.607402e-03, 3.789275e-03, 3.965414e-03, 4.136329e-03,
]
nmos_current = [
    0.000000e+00, 4.891046e-04, 8.907248e-04, 1.239737e-03, 1.552611e-03, 1.838681e-03,
    2.103844e-03, 2.352108e-03, 2.586342e-03, 2.808687e-03, 3.020788e-03, 3.223943e-03,
    3.419195e-03, 3.607402e-03, 3.789275e-03, 3.965414e-03, 4.136329e-03,
]

[corner.ff_cold]
vdd = 1.98
cunit = 43.88e-15
cap = "low"
d = 0.5
on_time = 0.471
driver_energy = 98.5e-15
lo_current = 4.981e-3
switch_cap = 6.4e-15
switch_drop = [
    0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6,
]
pmos_current = [
    0.000000e+00, 7.240999e-04, 1.309447e-03, 1.814262e-03, 2.264762e-03, 2.675431e-03,
    3.055273e-03, 3.410336e-03, 3.744917e-03, 4.062198e-03, 4.364614e-03, 4.654077e-03,
    4.932121e-03, 5.200000e-03, 5.458753e-03, 5.709254e-03, 5.952245e-03,
]
nmos_current = [
    0.000000e+00, 7.240999e-04, 1.309447e-03, 1.814262e-03, 2.264762e-03, 2.675431e-03,
    3.055273e-03, 3.410336e-03, 3.744917e-03, 4.062198e-03, 4.364614e-03, 4.654077e-03,
    4.932121e-03, 5.200000e-03, 5.458753e-03, 5.709254e-03, 5.952245e-03,
]
