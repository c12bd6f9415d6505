# Attempt 4: lean cell drivers and rx = 20 ohm

## What was changed

Both pre signals of a cell now come from NOR(ph_n, en_b) gates, one stage from ph_n, and the array cell has one
inverter for each switch gate, skewed for break-before-make. Driver and gating energy fell from 196 to 108 fJ a
cycle for each enabled cell at tt. The termination went from 22 to 20 ohm for the 90 mW row. The first-cut phase
generator stays (runs/02-phase-generator.md, runs/03-phase-width-loop.md).

## Run

`signoff run signoff/coilpa.toml`, whole, schematic, every corner, as made by `.ci/run` on a clean clone. The
top bench took 453, 445, 436 and 470 CPU seconds at tt, ss_hot, ss_cold and ff_cold, and the rx sweep 1,386
CPU seconds. The two whole runs made of this design gave the same figures.

## Figures (schematic)

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| function_typical, function (step_db) | 5.30 dB | rejected | rejected | 5.50 dB | 5 to 7 dB |
| pout_full | 12.36 dBm | rejected | rejected | 14.25 dBm | at least 8 dBm |
| hd3_full | -21.83 dBc | rejected | rejected | -20.18 dBc | at most -25 dBc |
| efficiency_full | 19.63% | rejected | rejected | 23.39% | at least 20% |
| supply_power_full | 87.77 mW | | | | at most 90 mW at tt |
| rx_peak (peak_error_pct) | 43.9% (rx,opt 50.9 ohm, peak 28.6 ohm) | | | | at most 30% |
| cell_pulse_width | 0.38 to 0.45 T | no periods | no periods | 0.48 to 0.50 T | 0.32 to 0.40 T |
| cell_dead_time_rise | 11.6 to 12.7 ps | no periods | no periods | 9.5 ps | 0 to 20 ps |
| cell_dead_time_fall | 5.6 to 6.5 ps | no periods | no periods | 1.5 ps | 0 to 20 ps |

At ss_hot and ss_cold the top bench rejected both runs because the supply current moved 4.4% and 4.7% between
the last two 4-period windows, and the cell bench found no whole period on the phase line: the first-cut phase
generator does not bring its lines to full swing at the slow corners.

## Cause

The phase generator sets both the miss of hd3_full (phases of 0.46 to 0.52 T) and the missing slow-corner
figures. The efficiency at tt is 0.4 points short, and the rx sweep peaks at 28.6 ohm, far below rx,opt, as a
near-square drive with about 35 mW of fixed power predicts.
