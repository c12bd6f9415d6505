# Attempt 29: one low-Vt pull-up at the head of the clk_b chain

The third attempt at the full-code rows at ss_cold_lowrc. It keeps attempt 27's resistors and moves the clk_b
balance at ss_cold as attempt 28 did, with no device more. The low-Vt model takes a different number of
mismatch values from the kit's random sequence than the standard-Vt one (two-device deck: the device after it
draws another value), so here too every later device of a mismatch sample draws anew. Installed.

## What was changed

On top of attempt 27, XMP4 from a standard-Vt PMOS of 5 um at l = 0.15 um to a low-Vt PMOS of 5 um at
l = 0.35 um, the kit's shortest for that device.

## Runs

- LO-path block run of attempt 27 (lo_buffer and phase_gen, one gating cell a side with idle lumps, 100 periods).
- Cell bench at ss_cold and ss_hot with its 3 mismatch samples (`signoff sim signoff/coilpa.toml cell --corner C`).
- Top bench at ss_hot_lowrc and ss_cold_lowrc, nominal devices.

## Figures

Block run, clk and the pulse lines a and b:

| Corner | clk | a | b |
|---|---|---|---|
| tt | 0.505 T | 0.499 T | 0.507 T |
| ss_hot | 0.520 T | 0.486 T | 0.483 T |
| ss_cold | 0.494 T | 0.477 T | 0.489 T |
| ff_cold | 0.503 T | 0.494 T | 0.502 T |
| ss_hot_lowrc | 0.518 T | 0.485 T | 0.484 T |
| ss_cold_lowrc | 0.492 T | 0.473 T | 0.492 T |

Before the change (circuit of the last whole sign-off run) the same run gave 0.444, 0.407 and 0.556 T at
ss_cold_lowrc and 0.496, 0.481 and 0.485 T at ss_cold.

Cell bench, 3 samples: at ss_cold cell_on_time 0.457 to 0.523 T, cell_phase_width 0.471 to 0.510 T,
cell_dead_time_rise -14.5 to 6.6 ps, cell_dead_time_fall 0.7 to 12.8 ps, cell_line_swing 0.916 to 0.922,
cell_hold_margin -206.9 to -165.3 ps; at ss_hot cell_on_time 0.464 to 0.511 T, cell_phase_width 0.472 to
0.513 T, cell_dead_time_rise -2.7 to 12.5 ps, cell_dead_time_fall 2.4 to 15.2 ps, cell_line_swing 0.793 to
0.837, cell_hold_margin -202.3 to 156.2 ps.

Top bench: ss_cold_lowrc 10.70 dBm, 21.53%, -29.4 dBc, step 5.81 dB; ss_hot_lowrc 10.58 dBm, 20.01%.
