# Attempt 7: rx_peak with revision 2 as built

## What was built

Revision 2 as it stands: the L2 parallel C3 trap, switches of 14.4 um (PMOS) and 5.1 um (low-Vt NMOS) sized with
their drivers, 64 fF units, an enable register in every cell, the buffered phase generator, and array_side drawn
and extracted in the same run. The design termination is rx = 32 ohm, set by the 90 mW row.

## Run

The rxsweep bench of the whole `signoff run signoff/coilpa.toml`, tt, with the extracted array: block runs of
array_side for g and C, then the whole circuit at 8 rx values, 53,080 time points, 1,818 CPU seconds.

## Figures (extracted array)

| Figure | Value |
|---|---|
| switch on-resistance, NMOS and PMOS (small-signal block runs) | 140.8 and 225.9 ohm |
| unit capacitance | 67.8 fF |
| A, B, rx,opt | 105.5, 9.4, 108.4 ohm |
| efficiency at 8, 13, 18, 23, 28, 34, 41, 49 ohm | 10.4, 14.6, 17.7, 19.9, 21.5, 22.7, 23.7, 25.5% |
| peak_error_pct | 54.8%, a bound: the peak is at the 49 ohm end |
| efficiency_full at ss_hot (top bench, rx = 32 ohm) | 15.46% |

## Cause

rx,opt lies outside (0, RL/2), and the total efficiency rises over the whole sweep, as the architecture's
analysis of the efficiency peak predicts for this fixed power. The three design points on record (runs/04 first
cut, runs/05 half switches, this one) all leave the peak more than 30% from rx,opt.
