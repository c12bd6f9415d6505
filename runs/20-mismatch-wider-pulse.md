# Attempt 20: wider pulse lines at every corner

An attempt at the same rows as attempt 19, from its circuits, to win back the ss_cold efficiency by a longer
pmos-gate on-time. Not installed: ss_hot efficiency fell well below 20%.

## What was changed

The two devices of the phase generator's first-stage stack went from 4.08 um to 3.0 um (and to 2.4 um in a
second variant), which delays the end of each pulse at every corner, and XMPP of the gp_pre inverter from
1.05 to 1.1 um.

## Runs

Scratch copies of the top bench at code 32 as in attempt 19, nominal devices, array extracted.

## Figures

| Stack | Corner | pulse line a / b | pmos gate low, cell 0 | pout | efficiency |
|---|---|---|---|---|---|
| 3.0 um | tt | 0.552 / 0.543 T | 0.557 / 0.548 T | 12.70 dBm | 22.11% |
| | ss_hot | 0.552 / 0.569 T | 0.562 / 0.586 T | 10.48 dBm | 17.94% |
| | ss_cold | 0.536 / 0.550 T | 0.550 / 0.570 T | 11.38 dBm | 22.53% |
| | ff_cold | 0.536 / 0.524 T | 0.535 / 0.523 T | 13.24 dBm | 21.51% |
| 2.4 um | ss_hot | 0.61 / 0.63 T | 0.65 / 0.67 T | 4.84 dBm | 6.24% |
| | ss_cold | 0.56 to 0.60 T | 0.60 to 0.65 T | 8.49 dBm | 13.94% |

The best on-time differs between the slow corners: about 0.47 to 0.50 T at ss_hot, where the nmos switch needs
the rest of the period, and 0.52 to 0.56 T at ss_cold, where the pmos switch is weakest. A width set by one
device type cannot give both.
