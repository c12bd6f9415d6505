# Attempt 32: a unit capacitor between the old and attempt 31's

The third attempt at efficiency_full at ss devices, 1.62 V and 125 C with the kit's low resistor and capacitor
corner (ss_hot_lowrc). Attempt 31's 61.4 fF unit met the row but turned the enable walk at ss_cold into a
partial pulse. This attempt takes half that step in capacitance, to see whether the walk holds there. Not
installed.

## What was changed

On attempt 29's circuit (51.2 fF unit, L1 at 1.7 times equation (1), rx 42 ohm): the unit drawn at 5.16 um
square (56.4 fF at the typical corner) by layout/array_side.py, with circuits/array_side.spice, the cell and
walk benches and coilpa's cunit at the same value, and L1 at 1.95 times equation (1) for it (4.59 nH, about
the coil of the old unit scaled by the same 4% as attempt 31's coil).

## Runs

Each in its own copy of the project, array extracted from the redrawn layout in the same run:

- `signoff sim signoff/coilpa.toml top --corner ss_hot_lowrc --samples 0 --at vdd=1.62 --at temp=125`
- `signoff sim signoff/coilpa.toml cellwalk --corner ss_cold --samples 0`, and the same at ss_hot
- the same two walk runs on attempt 29's circuit, as the reference

## Figures

| Circuit | top at ss_hot_lowrc | cellwalk at ss_cold | cellwalk at ss_hot |
|---|---|---|---|
| attempt 29 (51.2 fF, L1 1.7 times) | 20.0% (runs/29) | 0.270 T, crowbar 0.33 fC | 0.455 T, crowbar 0.82 fC |
| this attempt (56.4 fF, L1 1.95 times) | 10.87 dBm, -29.7 dBc, 21.25%, step 5.97 dB | 0 T (a partial pulse), crowbar 0.33 fC | 0.455 T, crowbar 0.76 fC |

Failed: the row is met at ss_hot_lowrc, but cell_walk_pulse, open in signoff/pending, falls at ss_cold from
0.270 T to a partial pulse, more than a tenth of its figure, as with attempt 31. A unit above 51.2 fF is
therefore left out while the registered enable can change inside a pulse at ss_cold (cell_hold_margin).
