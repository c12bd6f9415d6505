# Attempt 24: the power stage scaled as a whole, and lighter final drivers

An attempt at efficiency_full_crossings. Scaling unit C, switches and drivers together by s at a fixed rx
raises the output by about s squared and the stage's losses by s, so the LO path and gating take a smaller
share. Lighter final drivers were tried the other way, for less drive power. Not installed: neither reaches
20% at the worst crossing within 90 mW at tt.

## What was changed

- Scale 1.1: unit C 56.3 fF, pmos switch 12.67 um, nmos switches 2 x 2.24 um, final drivers 4.62/2.64 and
  2.46/1.32 um.
- Unit C 61.4 fF with switches and final drivers at 0.9 times.
- Final drivers at 0.75 times (3.15/1.8 and 1.68/0.9 um) with the gp_pre inverter at 1.0/1.0 um.

## Runs

Scratch copies of the top bench at code 32 with the schematic array (28 periods, FFT of the last 8), revision
3's circuits otherwise, nominal devices. The schematic array reads about 6 mW lower at tt than the extracted
one.

## Figures

| Point | tt: pout, efficiency, supply | ff, 1.62 V, 125 C: pout, efficiency |
|---|---|---|
| as built (schematic array) | 12.47 dBm, 22.62%, 78.1 mW | 10.43 dBm, 18.15% |
| scale 1.1 | 13.08 dBm, 23.95%, 84.8 mW | 11.06 dBm, 19.31% |
| unit C 1.2, switches 0.9 | 12.80 dBm, 23.20%, 82.2 mW | 10.82 dBm, 18.88% |
| final drivers 0.75 | 12.41 dBm, 22.94%, 75.9 mW | 10.39 dBm, 18.25% |

Lighter drivers save supply power but slow the switch gates, and the output falls with it. Scale 1.1 would
take about 91 mW at tt once extracted.
