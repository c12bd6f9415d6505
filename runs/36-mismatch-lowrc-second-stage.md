# Attempt 36: wider clk pull-downs and second LO stage

The third attempt at efficiency_full_mismatch at ss_hot_lowrc, from variant B of attempt 35. Installed: it meets
the row in every sample. The earlier pulse edges cost the first pulse after a code step at ss_hot and
ss_cold_lowrc, which codestep_pulse does not judge, and move the enable walk's miss between slow corners.

## What was changed

In the LO buffer: XMNA2 and XMNB2 from 2 to 4 um, XMNA1 and XMNB1 from 1.2 to 1.8 um, the second gain stage
at 1.5 times its width (XMN2 3 um, XMP2 7.95 um) with its coupling capacitor at 1.5 times its area (7.35 um
square), and XMP4 from 5 to 4.2 um, which balances the pulse lines within 0.010 T at the six corners (block
deck of attempt 34).

## Runs

The block deck of attempt 34 at the six corners and for the shares; the sign-off run's top decks at
ss_hot_lowrc and ss_cold_lowrc (nominal and samples 1 to 3); then in a copy of the project, array extracted:
`signoff sim signoff/coilpa.toml top` at ss_hot and ss_cold with 3 samples, at tt and ff_cold, and at the
eight crossings; `cellwalk` at the six corners; `cell` with 3 samples at the lock's four corners; `codestep` at
tt, ss_hot, ss_cold, ss_hot_lowrc and ss_cold_lowrc; `startup` at the six corners.

## Figures

Top-bench figures are from the whole `signoff run` that `bash .ci/run` made on a clean clone of the installed
circuit (array extracted, the rows' own samples); the scratch copies of the sign-off decks had given 20.36%,
and 20.28%, 20.11% and 20.19%, at ss_hot_lowrc. The walk, cell and code-step figures are from `signoff sim` in
the copy of the project, and the whole run repeats those of its benches that it runs.

| | Before | This attempt |
|---|---|---|
| sigma of ph_a - ph_b, block, ss_hot_lowrc / ss_cold_lowrc | 0.0243 / 0.0233 T | 0.0172 / 0.0190 T |
| LO buffer supply, block, ss_hot_lowrc | 1.34 mW | 1.46 mW |
| top, ss_hot_lowrc: nominal; samples 1 to 3 | 20.38%; 20.33%, 19.61%, 20.03% | 20.32%; 20.24%, 20.08%, 20.15% |
| top, ss_cold_lowrc: nominal; samples 1 to 3 | 21.98%; 21.68%, 21.63%, 20.80% | 22.01%; 21.67%, 21.46%, 21.50% |
| top, ss_hot / ss_cold, samples 1 to 3 | 21.56 to 23.76% | 22.10 to 22.40% / 23.26 to 23.67% |
| top, tt / ff_cold / worst crossing | 24.18% / 24.04% / 20.78% | 24.13% / 23.99% / 20.71% |
| codestep_pulse, worst | 0.442 T (ss_cold) | 0.390 T at ss_hot, a partial pulse (0 T) at ss_cold_lowrc |
| cell_walk_pulse | 0.271 T at ss_cold, met elsewhere | 0.457 T at ss_cold; 0.387 T at ss_hot and 0.362 T at ss_cold_lowrc |
| cell_hold_margin, ss_hot | -202.3 to 156.2 ps | -199.0 to -189.4 ps |
| startup | 137 to 191 ns | 137 to 189 ns |

The faster chains move every pulse edge 15 to 30 ps earlier against the LO. At the slow corners the
registered enable already changes close to the start of the next pulse (cell_hold_margin, open), so the
earlier pulse lets a code step's new enable arrive inside it. codestep_pulse, judged at tt and ss_cold, is
still met there (0.495 and 0.447 T); at ss_hot it is 0.390 T and at ss_cold_lowrc a partial pulse, where the
circuit of attempt 33 gave 0.441 and 0.436 T (codestep bench at the six corners). The rows that the change
moves were weighed by the specification: efficiency of at least 20% at every corner is one of its rows,
while the first pulse after a code step and the enable walk are the project's own checks of a register
whose hold margin is already open at the slow corners. The walk's row figure improves (0.271 to 0.362 T),
and the open cell rows move by under a tenth of their figures (rising dead time -14.68 to -15.05 ps, line
swing 0.793 to 0.781, hold margin -206.9 to -199.0 ps, falling dead time -2.97 to -2.94 ps); taken corner by
corner, the walk at ss_hot and ss_cold_lowrc and the rising dead time at ss_hot (-2.93 to -3.67 ps) move by
more. Attempt 37 tried to keep the old phase and lost more than it kept.
