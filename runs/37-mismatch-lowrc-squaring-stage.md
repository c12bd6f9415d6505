# Attempt 37: attempt 36 with a larger squaring stage

The fourth attempt at efficiency_full_mismatch at ss_hot_lowrc. Attempt 36 met the row but moved every pulse
edge 15 to 30 ps earlier against the LO, which cut the first pulse after a code step at ss_hot and
ss_cold_lowrc. This attempt holds the phase with a larger squaring stage. Not installed: sample 2 at ss_hot_lowrc fell below 20% again, and the
register of cell 31 took no enable in two mismatch samples of the cell bench at ss_hot.

## What was changed

Attempt 36's LO buffer with the squaring stage at twice its width (XMN3 8 um, XMP3 24 um). Its load on x2 delays
the clk edges again: the pulse lines start within 10 ps of the installed circuit's at the six corners (block
deck of attempt 34).

## Runs

The block deck at the six corners and for the shares; the sign-off run's top decks at ss_hot_lowrc and
ss_cold_lowrc (nominal and samples 1 to 3), array extracted; in a copy of the project, `signoff sim
signoff/coilpa.toml codestep` and `cellwalk` at the six corners and `cell` with 3 samples at the lock's four
corners, array extracted.

## Figures

| | Circuit of attempt 33 | This attempt |
|---|---|---|
| sigma of ph_a - ph_b, block, ss_hot_lowrc / ss_cold_lowrc | 0.0243 / 0.0233 T | 0.0173 / 0.0192 T |
| LO buffer supply, top, ss_hot_lowrc | 1.34 mW | 1.61 mW |
| top, ss_hot_lowrc: nominal; samples 1 to 3 | 20.38%; 20.33%, 19.61%, 20.03% | 20.30%; 20.23%, 19.89%, 20.17% |
| top, ss_cold_lowrc: nominal; samples 1 to 3 | 21.98%; 21.68%, 21.63%, 20.80% | 21.72%; 21.14%, 21.78%, 20.91% |
| codestep_pulse, worst | 0.442 T (ss_cold) | 0.416 T (ss_hot) |
| cell_walk_pulse | 0.271 T at ss_cold, met elsewhere | 0.437 T (ss_cold), met at the six corners |
| cell bench at ss_hot | figures in all three samples | samples 1 and 2 give none: the register of cell 31 never takes its toggled enable |

The cell bench's failure is the register line's low swing at ss_hot (cell_line_swing, open): with the pulse
lines moved, one side's register line no longer clocks the register of its farthest cell. Every change to the
LO buffer that was tried moves the pulse edges, and each of the enable register's open margins (hold,
line swing) then decides a row at some slow corner. Attempt 36 is installed; once the register has margin
at the slow corners, this circuit's phase is no longer needed.
