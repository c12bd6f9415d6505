# Attempt 1: first-cut transistors

## What was built

Every block as first-cut transistors, connected in circuits/coilpa.spice with rx = 22 ohm and cunit = 100 fF.
The phase generator's first driver stage stretched each phase by about one gate delay, so at tt the phases
were 0.46 to 0.50 T wide instead of 0.36 T. Driver and gating energy was 195 fJ a cycle for each enabled cell,
and the LO buffer with the phase generator and its lines drew 17 mW.

## Run

`signoff sim signoff/coilpa.toml top --corner tt`, schematic, 13,090 time points, 536 CPU seconds.

## Figures (schematic, tt)

| Row | Figure | Limit | Status |
|---|---|---|---|
| function_typical (step_db) | 5.22 dB | 5 to 7 dB | met |
| pout_full | 12.58 dBm | at least 8 dBm | met |
| hd3_full | -20.31 dBc | at most -25 dBc | missed |
| efficiency_full | 17.55% | at least 20% | missed |
| supply_power_full | 103.3 mW | at most 90 mW | missed |
| efficiency_half_stretch | 9.03% | at least 15% (stretch) | missed |

## Cause

The near-square phase leaves the third harmonic of the plate waveform almost as large as a square wave's.
The supply power is 13 mW over the limit, of which the drivers and gating take about 15 mW more and the LO
path about 7 mW more than their budgets.
