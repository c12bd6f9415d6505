# Attempt 17: quiet supply for the LO buffer's gain stages

An attempt at the cell rows at ss_cold, where one mismatch sample of three gives no figure: its pulse width
moves from period to period (0.46 to 0.53 T) with 34 mV of supply ripple at the cells, against 6 to 11 mV in the
other samples. Not installed.

## What was changed

The PMOS sources of the LO buffer's self-biased stage and squaring stage were fed from vdd through a 200 ohm
kit poly resistor (res_generic_po 1 um by 4.15 um) with a 10 pF MIM capacitor to vss, a corner near 80 MHz,
below the 263 MHz supply resonance.

## Runs

`signoff sim signoff/coilpa.toml cell --corner ss_cold` (3 mismatch samples, array extracted) in a scratch copy
of the tree. A block run of the LO path alone at a steady supply with the same sample's mismatch showed no
wobble with either bias resistor, so the wobble needs the supply and the array's current.

## Figures

| Sample at ss_cold | As built | This attempt |
|---|---|---|
| 1 | no figure | on-time 0.542 to 0.646 T, hold margin -179.2 ps, line swing 0.918 |
| 2 | on-time 0.510 to 0.584 T, hold margin -193.6 ps | on-time 0.531 to 0.600 T, hold margin -176.6 ps |
| 3 | on-time 0.545 to 0.588 T, hold margin -179.2 ps | no figure: no NMOS turn-off in one period of cell p0 |

The added devices take their own mismatch draws, so each sample's draws on the LO path and lines change, and
the failing sample moved from 1 to 3. The filter does not remove the cause, which is the pulse width's
sensitivity to mismatch at the slow corners.
