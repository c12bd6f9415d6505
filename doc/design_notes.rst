Design notes
============

Each entry is a design failure met while building coilpa, with its cause and the fix. Attempts at a missed row
are files in runs/, each with a line here.

LO buffer and phase generator
-----------------------------

No phases, or one side latched off
   The first phase generators gave no pulses or held one side off. The kit's PMOS gives about 0.18 mA/um
   against 0.48 mA/um for the NMOS, so the loop delay came to 100 to 130 ps. Larger NANDs, a smaller RC and one
   shared first driver stage brought the loop back near 57 ps at tt.

Drivers shrank the phases
   With a fan-out of 4 to 5 and a p/n ratio of 2, a_n came out at 0.33 T and ph_a at 0.20 T. The drivers now
   have a p/n ratio of 2.5 and a taper near 3.

LO buffer stuck at ss_cold
   A pass gate that stood in for one inversion in the clk_b path does not conduct at mid-rail at 1.62 V. Two
   inverter chains with weak cross-coupled pairs replaced it.

Duty drift from supply bounce
   The clk duty moved between 43% and 53% once the phase generator was attached, because the 1 nH bond wire
   with no on-chip decoupling let the supply bounce by tenths of a volt at each line edge. The start-up bench
   now carries the damped decoupling of the whole circuit.

Phases lost at the slow corners
   The loop is 1.5 to 2 times slower at ss_hot and ss_cold, and pulses died there. Low-Vt NMOS in the NAND
   stack, a small PMOS on the delayed input and a stretching first driver stage restored them.

ph_n late against ph
   The ph_n path has one stage more and lagged by 35 to 45 ps at tt. A cross-coupled pair between the
   predrivers brought it to about 16 ps at tt, with 41 to 68 ps left on one edge at the slow corners.

Start-up measurement misread an edge at ff_cold
   A phase-line edge fell on the clk rising edge, so alternate cycles counted two edges and then none. Toggling
   is now judged with quarter-period margins and an edge-spacing check, with a test for each case.

Start-up run time at ff_cold
   The ff_cold start-up run took 203 CPU seconds at a 10 ps maximum step, over its 180 s budget. A 15 ps step
   brings every corner to 112 to 168 s.

Cell gating and switch array
----------------------------

Plain inverter final stages overlapped
   With plain inverters as final stages, the PMOS path has one stage more, and the falling plate edge overlapped
   by 41 ps at tt. A NOR2 interlock in each array cell now switches both gates from the same gp_pre edge.

Interlock and gating pull-ups too weak
   A 1.2 um series pull-up in the interlock left the NMOS gate short of vdd, and a 0.84 um one in the gating NOR
   left gn_pre a runt at ss_cold. They became 4 um and 1.3 um. At 2.0 um gn_pre rose before gp_pre and the
   ss_hot rising-edge dead time reached 29 ps.

Crowbar current read as zero
   ngspice's drain current of the PMOS is positive for current from vdd into the plate, and the first bench had
   the sign the other way, so the crowbar charge read 0 fC. The bench now takes the PMOS current with its sign.

Dead time at the threshold voltages
   Measured at the devices' threshold voltages (0.60 V and 0.86 V at ss_cold, 0.40 V and 0.56 V at ff_cold), the
   0 to 20 ps window needed gate edges near 25 ps at ss_cold. The bench reads dead time at half-supply crossings,
   and the crowbar charge measures any overlap of the two switches directly.

Output network and budget
-------------------------

Undefined pi in the output network
   The parameter expressions of output_network failed with "Undefined parameter [pi]". ngspice's numparam has no
   pi, so the constant is written out in full.

Budget tests that could not fail
   Comparisons of farads and henries passed whatever the value, because pytest's approx keeps an absolute
   tolerance of 1e-12 even with a relative one. A planted slip (Cm not moving with the cap corner) went through.
   Those comparisons now set abs=0.

Harmonic convergence test at full code
   The test that the harmonic sum converges passed after 20 harmonics, because with every cell active the top
   node follows the pulse and little current flows at high harmonics. The slow tail appears only with idle cells
   sharing charge, so the test runs at code 16.

Whole circuit
-------------

First cut over the power limit, with a near-square phase
   The first whole-circuit run at tt gave 103 mW, 17.6% and -20.3 dBc (runs/01-first-cut.md). The phase
   generator's first stage stretched each phase by a gate delay, so at tt the phases were 0.46 to 0.50 T, and
   the drivers, gating and LO path took about 22 mW more than their budget.

Whole-circuit run time
   The first whole-circuit run at tt (1,200 transistors, 30 LO periods, 1 ps maximum step, SPARSE solver) had
   not finished its first code after five CPU minutes. Three periods took 66 s with SPARSE and 37 s with KLU at
   a 1 ps step, and ten periods took 76 s with KLU at a 2 ps step. The benches now use KLU and a 2 ps maximum
   step.
