Design notes
============

Each entry is a design failure met while building coilpa, with its cause and the fix. Attempts at a missed row
are files in runs/, each with a line here.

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

Whole-circuit run time
   The first whole-circuit run at tt (1,200 transistors, 30 LO periods, 1 ps maximum step, SPARSE solver) had
   not finished its first code after five CPU minutes. Three periods took 66 s with SPARSE and 37 s with KLU at
   a 1 ps step, and ten periods took 76 s with KLU at a 2 ps step. The benches now use KLU and a 2 ps maximum
   step.
