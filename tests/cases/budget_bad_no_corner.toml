[design]
N = 64
f = 5.9e9
RL = 100.0
Q1 = 10.0
Q2 = 10.0
rx = 10.1
cunit_design = 300e-15

