# Attempt 22: larger unit capacitor for the hot, low-supply crossings

An attempt at efficiency_full_crossings, which misses at ff with 1.62 V and 125 C (18.06%), ff with 1.98 V and
125 C (18.65%), tt with 1.62 V and 125 C (19.76%) and ff with 1.62 V and -40 C (19.87%). Output power rises
with the square of the array capacitance while the drive chain's power does not move, so a larger unit C is
the direct lever. Not installed: the gain at the worst crossing is under a point, and the tt supply nears
90 mW long before the crossing reaches 20%.

## What was changed

The unit capacitor went from 51.2 fF (4.91 um square) to 56.3 fF (5.157 um) and to 61.4 fF (5.394 um), with
L1, Cm, L2 and C3 recomputed from the unit by output_network. Switches and drivers unchanged.

## Runs

- The 56.3 fF array drawn by layout/array_side.py and extracted (`signoff sim signoff/array_side.toml unitcap
  --corner tt`, which gave an effective unit of 60.2 fF), then scratch copies of the top bench at code 32
  (28 periods, FFT of the last 8) at tt, ss_hot and the worst crossing, revision 3's circuits otherwise.
- Both sizes with the schematic array in the same scratch deck, against the schematic array at 51.2 fF.

## Figures

| Unit C | Array | tt: pout, efficiency, supply | ss_hot efficiency | ff, 1.62 V, 125 C: pout, efficiency |
|---|---|---|---|---|
| 51.2 fF | extracted | 12.71 dBm, 22.16%, 84.1 mW | 20.31% | 10.80 dBm, 18.07% |
| 56.3 fF | extracted | 13.05 dBm, 23.00%, 87.8 mW | 20.55% | 11.16 dBm, 18.80% |
| 51.2 fF | schematic | 12.47 dBm, 22.62%, 78.1 mW | | 10.43 dBm, 18.15% |
| 56.3 fF | schematic | 12.85 dBm, 23.52%, 82.0 mW | | 10.83 dBm, 18.98% |
| 61.4 fF | schematic | 13.14 dBm, 24.04%, 85.6 mW | | 11.13 dBm, 19.49% |

The extracted array adds about 6 mW at tt against the schematic, so 61.4 fF would take about 91.6 mW at tt
against the 90 mW of supply_power_full, for 19.5% at the crossing.
