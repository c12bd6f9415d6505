# decided network with the trap and a made-up switch of drop 150 I + 3e4 I^2 (V, A) on both sides

[design]
N = 32
f = 2.44e9
RL = 100.0
Q1 = 10.0
Q2 = 10.0
rx = 36.0
cunit_design = 64e-15
trap = true

[drive]
pmos_width = 18.0
nmos_width = 5.3
reference_width = 14.8
edge = 116e-12
reference_edge = 116e-12
edge_exponent = 0.6
edge_loss_db = 0.6
slow_edge_ratio = 1.37
slow_edge_limit = 100e-12

[corner.tt]
vdd = 1.8
cunit = 64e-15
cap = "nom"
d = 0.5
driver_energy = 108.5e-15
lo_current = 4.72e-3
switch_cap = 8e-15
switch_drop = [
    0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35,
    0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8,
    0.85, 0.9, 0.95, 1, 1.05, 1.1, 1.15, 1.2, 1.25,
    1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6,
]
pmos_currents = [
    0.000000e+00, 1.299556e-04, 3.136572e-04, 5.956959e-04, 8.541020e-04, 1.093976e-03, 1.318813e-03, 1.531129e-03, 1.732808e-03,
    1.925306e-03, 2.109772e-03, 2.287136e-03, 2.458158e-03, 2.623475e-03, 2.783622e-03, 2.939056e-03, 3.090170e-03, 3.237305e-03,
    3.380760e-03, 3.520797e-03, 3.657651e-03, 3.791529e-03, 3.922616e-03, 4.051081e-03, 4.177075e-03, 4.300735e-03, 4.422187e-03,
    4.541543e-03, 4.658911e-03, 4.774384e-03, 4.888053e-03, 5.000000e-03, 5.110300e-03, 5.219024e-03,
]
nmos_current = [
    0.000000e+00, 1.299556e-04, 3.136572e-04, 5.956959e-04, 8.541020e-04, 1.093976e-03, 1.318813e-03, 1.531129e-03, 1.732808e-03,
    1.925306e-03, 2.109772e-03, 2.287136e-03, 2.458158e-03, 2.623475e-03, 2.783622e-03, 2.939056e-03, 3.090170e-03, 3.237305e-03,
    3.380760e-03, 3.520797e-03, 3.657651e-03, 3.791529e-03, 3.922616e-03, 4.051081e-03, 4.177075e-03, 4.300735e-03, 4.422187e-03,
    4.541543e-03, 4.658911e-03, 4.774384e-03, 4.888053e-03, 5.000000e-03, 5.110300e-03, 5.219024e-03,
]

[corner.ss_hot]
vdd = 1.62
cunit = 73.78e-15
cap = "high"
d = 0.5
driver_energy = 95.9e-15
lo_current = 3.76e-3
switch_cap = 8e-15
switch_drop = [
    0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35,
    0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8,
    0.85, 0.9, 0.95, 1, 1.05, 1.1, 1.15, 1.2, 1.25,
    1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6,
]
pmos_current = [
    0.000000e+00, 1.299556e-04, 3.136572e-04, 5.956959e-04, 8.541020e-04, 1.093976e-03, 1.318813e-03, 1.531129e-03, 1.732808e-03,
    1.925306e-03, 2.109772e-03, 2.287136e-03, 2.458158e-03, 2.623475e-03, 2.783622e-03, 2.939056e-03, 3.090170e-03, 3.237305e-03,
    3.380760e-03, 3.520797e-03, 3.657651e-03, 3.791529e-03, 3.922616e-03, 4.051081e-03, 4.177075e-03, 4.300735e-03, 4.422187e-03,
    4.541543e-03, 4.658911e-03, 4.774384e-03, 4.888053e-03, 5.000000e-03, 5.110300e-03, 5.219024e-03,
]
nmos_current = [
    0.000000e+00, 1.299556e-04, 3.136572e-04, 5.956959e-04, 8.541020e-04, 1.093976e-03, 1.318813e-03, 1.531129e-03, 1.732808e-03,
    1.925306e-03, 2.109772e-03, 2.287136e-03, 2.458158e-03, 2.623475e-03, 2.783622e-03, 2.939056e-03, 3.090170e-03, 3.237305e-03,
    3.380760e-03, 3.520797e-03, 3.657651e-03, 3.791529e-03, 3.922616e-03, 4.051081e-03, 4.177075e-03, 4.300735e-03, 4.422187e-03,
    4.541543e-03, 4.658911e-03, 4.774384e-03, 4.888053e-03, 5.000000e-03, 5.110300e-03, 5.219024e-03,
]
