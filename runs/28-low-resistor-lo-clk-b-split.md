# Attempt 28: the clk_b chain's first pull-up split into standard and low-Vt parts

A follow-up to attempt 27 on the rows at ss_cold_lowrc. With the higher gain, clk_b's high time at ss_cold
fell behind clk's (block run 0.467 against 0.509 T) while the other corners stayed within 0.024 T, because the
clk_b chain has one standard-Vt inverter more than the clk chain, and its PMOS is weakest at ss and -40 C. Not
installed.

## What was changed

On top of attempt 27, XMP4 (the rise of x4) from one standard-Vt PMOS of 5 um to a standard-Vt 3 um device
beside a new low-Vt 2.5 um device at l = 0.35 um.

## Runs

LO-path block run of attempt 27 at tt, ss_hot, ss_cold, ff_cold and the low resistor corners; cell bench at
ss_cold and ss_hot with its 3 mismatch samples.

## Figures

Block run, pulse lines a and b: ss_cold 0.483 and 0.482 T, ss_hot 0.477 and 0.493 T, tt 0.496 and 0.509 T,
ff_cold 0.493 and 0.502 T, ss_cold_lowrc 0.480 and 0.485 T.

Cell bench: at ss_cold cell_on_time 0.456 to 0.556 T and cell_dead_time_fall from -1.6 ps, both beyond rows that
hold now; at ss_hot sample 2 the register of cell 31 took no enable change, so the run gave no figure. The
added device draws its own mismatch ahead of every later device, so each sample of the whole circuit became a
new draw, and these samples found weaker ones.
