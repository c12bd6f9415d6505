# Attempt 23: higher termination with the trap moved toward low capacitors

An attempt at efficiency_full_crossings. Output power rises with rx at a fixed array current, so rx is the
other direct lever; HD3 at the fast, low-capacitor crossings bounds it, because the trap C3 there sits above
3 f0. Not installed: HD3 falls to the limit at one corner or the other.

## What was changed

rx from 40 to 44 ohm (Cm, L2 and C3 recomputed by output_network), first with the trap as designed, then with
C3 made 7% larger than the value that tunes L2 to 3 f0, so that the trap is nearer 3 f0 with low capacitors.

## Runs

Scratch copies of the top bench at code 32 with the schematic array (28 periods, FFT of the last 8), revision
3's circuits otherwise, nominal devices.

## Figures

| Point | Corner | pout | HD3 | efficiency |
|---|---|---|---|---|
| rx 40 ohm | tt | 12.47 dBm | -42.1 dBc | 22.62% |
| | ff, 1.62 V, 125 C | 10.43 dBm | -28.4 dBc | 18.15% |
| rx 44 ohm | tt | 12.63 dBm | -39.1 dBc | 23.34% |
| | ff, 1.62 V, 125 C | 10.58 dBm | -25.4 dBc | 18.65% |
| rx 44 ohm, C3 +7% | ss_hot | 11.28 dBm | -25.6 dBc | 21.89% |
| | ff_cold | 12.94 dBm | -31.8 dBc | 21.93% |
| | ff, 1.62 V, -40 C | 10.81 dBm | -31.0 dBc | 20.63% |
| | ff, 1.62 V, 125 C | 10.59 dBm | -31.6 dBc | 18.62% |

Either way one corner is within 0.6 dB of the -25 dBc of hd3_full, and the worst crossing gains half a point.
