# Attempt 31: a larger unit capacitor behind the same shunt coil

The second attempt at efficiency_full at ss_hot_lowrc. Attempt 30 found the loss in the array's capacitance.
With L1 held in nanohenries, the output rises with the square of the array capacitance while the drive chain's
power does not move, and the low capacitor corner takes 13% off every unit. Attempt 22 (a larger unit with L1
recomputed from it) had raised the supply at tt by 3.7 mW for 5.1 fF; this attempt keeps the coil. Installed
at first, then left out as a failed attempt (see the end).

## What was changed

- Scratch: the 32 units resized in the extracted netlist of the top deck (attempt 27's circuit), L1 held at
  4.41 nH: 56.3 fF (5.157 um square) and 61.4 fF (5.394 um).
- Installed: the unit drawn at 5.39 um (61.4 fF at the typical corner, 52.8 fF at the low one) by
  layout/array_side.py, with circuits/array_side.spice, the cell, walk and capacitor-mismatch benches and the
  budget at the same unit, and L1 at 2.2 times equation (1) for it (4.76 nH). The first draw, at 5.394 um,
  put the capacitor edges off the 5 nm grid and failed DRC; 5.39 um passes DRC and LVS (`signoff run
  signoff/array_side.toml`, SIGNOFF PASS, effective unit 1.04 to 1.08 times the budget's at tt, ss_hot and
  ff_cold).

## Runs

- Scratch copies of the top bench, code 32, circuit of attempt 27, units resized in the extracted netlist.
- Top bench at the six corners (`signoff sim ... top --corner C --samples 0` at each corner's own supply and
  temperature), on attempt 29's LO buffer with the 5.394 um draw and L1 at 4.42 nH (2.04 times).
- Scratch copies of those six decks with L1 at 1.8, 2.2 and 2.3 times, codes 32 and 16.
- Cell bench at ss_cold and ss_hot, 3 mismatch samples, 5.394 um draw, L1 at 2.04 times.

## Figures

Scratch, units resized:

| Unit | ss_hot_lowrc | tt | ff_cold | ss_cold |
|---|---|---|---|---|
| 51.2 fF | 10.58 dBm, 20.00% | 12.62 dBm, 23.77%, 76.9 mW | 13.40 dBm, 23.62%, -28.9 dBc | 11.09 dBm, 23.24% |
| 56.3 fF | 10.86 dBm, 21.16% | 12.88 dBm, 24.97%, 77.8 mW | 13.79 dBm, 25.25%, -29.4 dBc | 11.23 dBm, 23.94% |
| 61.4 fF | 11.08 dBm, 22.10% | 13.08 dBm, 25.92%, 78.4 mW | 14.09 dBm, 26.59%, -29.8 dBc | |

Top bench, 61.4 fF drawn, L1 at 2.04 times:

| Corner | pout | efficiency | HD3 | step |
|---|---|---|---|---|
| tt | 13.09 dBm | 25.96% (78.5 mW) | -42.6 dBc | 5.93 dB |
| ss_hot | 11.38 dBm | 23.47% | -32.6 dBc | 6.11 dB |
| ss_cold | 11.40 dBm | 24.79% | -33.0 dBc | 5.95 dB |
| ff_cold | 14.11 dBm | 26.67% | -29.8 dBc | 5.87 dB |
| ss_hot_lowrc | 11.10 dBm | 22.18% | -30.1 dBc | 5.97 dB |
| ss_cold_lowrc | 11.18 dBm | 23.67% | -30.6 dBc | 5.80 dB (step_linear missed) |

The step from code 16 to 32 follows the coil: at ss_cold_lowrc 5.72, 5.80, 5.83 and 5.85 dB at 1.8, 2.04, 2.2
and 2.3 times, with rx 40 and 44 ohm no different (5.79 dB). At 2.2 times: ss_hot 6.13 dB, 23.39%; ff_cold
14.02 dBm, 26.47%, -29.8 dBc, 5.88 dB; tt 13.01 dBm, 25.77%, 77.7 mW, 5.95 dB; ss_hot_lowrc 11.06 dBm, 22.18%,
5.99 dB; ss_cold_lowrc 11.15 dBm, 23.74%, 5.83 dB. 2.2 times is installed.

Cell bench, 3 samples: at ss_cold cell_on_time 0.451 to 0.513 T, cell_dead_time_rise -13.7 to 7.7 ps,
cell_dead_time_fall 0.2 to 14.0 ps; at ss_hot cell_on_time 0.460 to 0.511 T, cell_dead_time_rise -2.2 to
10.1 ps, cell_line_swing 0.792 to 0.837 (0.797 to 0.826 in the last whole sign-off run), crowbar at most 2.0 fC.

Whole sign-off run of the installed design (`bash .ci/run` on a clean clone): efficiency_full 22.17% at
ss_hot_lowrc and 25.76% at tt (77.7 mW), every full-code row met at the six corners, the crossings and the
mismatch samples, step_linear 5.83 to 6.13 dB.

Found after that run: the enable walk at ss_cold (cell_walk_pulse, open in signoff/pending) gave 0.270 T with
attempt 29's LO buffer and the 51.2 fF unit, and a partial pulse (0 T) with this attempt's unit (cellwalk
bench, nominal devices, `signoff sim ... cellwalk --corner ss_cold --samples 0`); it was 0.412 T in the last
whole sign-off run before these changes.

## Outcome

Left out. The enable walk (cell_walk_pulse, a row open in signoff/pending) at ss_cold fell from 0.270 T on
attempt 29's circuit to a partial pulse (0 T) with this unit, a change of more than a tenth of the row's
figure, so the attempt counts as failed and the design went back to the 51.2 fF unit and L1 at 1.7 times
equation (1). Its best figure at ss_hot_lowrc stays on record: 22.17% (whole sign-off run above).
