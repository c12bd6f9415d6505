# Attempt 27: LO gain-stage resistors at twice their length

The first attempt at the full-code rows at ss devices, 1.62 V and -40 C with the kit's low resistor and
capacitor corner (the ss_cold_lowrc corner of signoff/coilpa.toml), where the whole circuit gave 4.18 dBm and
8.63% (top bench, `signoff sim signoff/coilpa.toml top --corner ss_cold_lowrc`, array extracted). Not installed.

## What was measured first

- An LO-path block run (lo_buffer and phase_gen with one gating cell a side and the idle lumps of the start-up
  bench, steady supply through the package, 100 LO periods, duty read over the last 16): at ss_cold clk is high
  for 0.496 T and the pulse lines for 0.481 and 0.485 T, with x2 swinging 0.12 to 1.48 V; at ss_cold_lowrc clk
  falls to 0.444 T and the lines to 0.407 and 0.556 T, with x2 swinging only 0.29 to 1.34 V.
- The DC trip points of the gate-drain tied stages at ss and -40 C: 0.813 V for the second gain stage, 0.691 V
  for the squaring stage (0.844 and 0.786 V at ss_hot, 0.881 and 0.812 V at tt). With a full x2 swing that
  offset costs little; with the low resistor corner's lower stage gain it moves the clk duty.
- res_high_po is 277, 325 and 370 ohm a square at the low, typical and high corners, so the low corner takes
  each feedback resistor to 0.75 of the high corner's value.

## What was changed

XRB from l = 7.5 to 15 um and XR2 from 12 to 24 um (about 14 and 22 kohm). A sweep of both lengths in the
block run (1.3, 1.5 and 2 times) gave clk 0.491, 0.501 and 0.508 T at ss_cold_lowrc; at 2 times ss_cold and
ss_cold_lowrc agree within 0.003 T.

## Runs

Top bench at the six corners with this change (`signoff sim ... top --corner C --samples 0` with each corner's
own supply and temperature), cell bench at ss_cold and ss_hot with its 3 mismatch samples.

## Figures

| Corner | pout | efficiency | HD3 | step |
|---|---|---|---|---|
| tt | 12.62 dBm | 23.77% | -41.9 dBc | 5.91 dB |
| ss_hot | 11.10 dBm | 22.11% | -32.1 dBc | 6.03 dB |
| ss_cold | 11.09 dBm | 23.24% | -32.7 dBc | 5.83 dB |
| ff_cold | 13.40 dBm | 23.62% | -28.9 dBc | 5.88 dB |
| ss_hot_lowrc | 10.58 dBm | 20.00% | -29.2 dBc | 5.95 dB |
| ss_cold_lowrc | 10.71 dBm | 21.53% | -29.4 dBc | 5.82 dB |

The full-code rows hold at ss_cold_lowrc, but the higher gain moved the balance of the two phase lines at
ss_cold (block run 0.499 and 0.466 T against 0.481 and 0.485 T before), and the cell bench's mismatch samples
missed rows that hold now: at ss_cold cell_on_time 0.414 to 0.586 T, cell_phase_width from 0.437 T,
cell_line_swing from 0.876 and cell_gate_swing up to 0.068; at ss_hot cell_on_time from 0.441 T.
