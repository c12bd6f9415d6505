# Attempt 25: a larger shunt coil

The fourth attempt at efficiency_full_crossings, which missed at ff with 1.62 V and 125 C (18.08%), ff with
1.98 V and 125 C (18.65%), tt with 1.62 V and 125 C (19.81%) and ff with 1.62 V and -40 C (19.59%) in the whole
sign-off run of attempt 21. Installed.

Attempts 22 to 24 moved the unit capacitor, rx with the trap, and the whole stage, each against the 90 mW of
supply_power_full at tt or the HD3 of the fast corners. L1 was the one element of the tank left at its
textbook value: equation (1) tunes 32 ideal units, but each unit sits behind a loaded switch and its plate is
in transition for part of every period. A design note of revision 1 had found that a coil tuned to a larger
capacitance lowered efficiency at every corner, which points the other way.

## What was changed

L1 = l1_scale times equation (1), with l1_scale swept from 1.0 to 1.8 (2.60 to 4.67 nH, Q = 10 at each value).
Nothing else.

## Runs

Scratch copies of the top bench of attempt 21's whole sign-off run, with only the shunt coil changed (code 32,
32 periods, FFT of the last 8, array extracted, nominal devices); at 1.7 the four corners also ran code 16.

## Figures

| l1_scale | ff, 1.62 V, 125 C | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1.0 | 10.78 dBm, 18.08% | 12.68 dBm, 22.30%, 83.2 mW | 20.36% | 21.08% | 21.42%, -29.6 dBc |
| 1.06 | 10.86 dBm, 18.56% | 22.69%, 82.4 mW | | | |
| 1.12 | 10.93 dBm, 18.95% | 22.99%, 81.6 mW | | | |
| 1.25 | 11.00 dBm, 19.54% | | 21.37% | | 22.91%, -30.1 dBc |
| 1.4 | 11.03 dBm, 19.93% | 12.68 dBm, 23.56%, 78.7 mW | 21.59% | 22.87% | 23.24%, -30.2 dBc |
| 1.6 | 11.00 dBm, 20.15% | | | | |
| 1.7 | 10.98 dBm, 20.18% | 12.54 dBm, 23.49%, 76.4 mW, step 5.93 dB | 11.01 dBm, 21.64%, step 6.03 dB | 11.05 dBm, 23.10%, step 5.85 dB | 13.30 dBm, 23.33%, -30.3 dBc, step 5.89 dB |
| 1.8 | 10.95 dBm, 20.17% | | | | |

At 1.7 the other crossings gave ff 1.62 V -40 C 22.10%, ff 1.98 V -40 C 23.33%, ff 1.98 V 125 C 20.39%, tt 1.62 V
-40 C 23.54%, tt 1.98 V -40 C 24.90%, tt 1.62 V 125 C 21.31% and tt 1.98 V 125 C 21.77%, with HD3 at -30.1 dBc or
lower. The step from code 16 to 32 came into 5.8 to 6.2 dB at every corner. The peak is broad between 1.6 and
1.8, and 1.7 is installed.
