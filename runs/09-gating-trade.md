# Attempt 9: between the tt supply power and the slow-corner pulse

An attempt at efficiency_full at ss_hot and ss_cold and step_linear, under supply_power_full at tt, after
runs/08. Its last point is installed.

## Run

Scratch copies of the cell bench with array_side extracted (its netlist edited for the driver widths),
nominal devices, 20 LO periods at a 2 ps step, rx = 32 ohm unless given. Supply power is the mean of the
supply source over the last 4 periods, and output power the fundamental of the differential output into
100 ohm over the same periods. At tt the first cut of revision 2 gave 88.7 mW and 13.07 dBm this way, against
88.46 mW and 13.07 dBm from the top bench, so the scratch runs stand in for the top bench's code 32 to within
about 0.3 mW.

## Figures (scratch cell-bench runs, array extracted, nominal devices)

| Point | What changed from revision 2 as first built | tt supply | tt pulse | ss_hot eff. | ss_cold eff. |
|---|---|---|---|---|---|
| runs/08 | gating pull-up 10/3.6/3.2 um, drivers 2.8/1.5, line stage 26/86 | 100.1 mW | 0.48 T | (top: 20.4%) | (top: 23.0%) |
| F1 | XMNN 1.15/0.3, drivers 2.8/1.5, phase stretch XMN1 0.55 um | 95.1 mW | 0.47 T | 7.9% | 12.8% |
| F2 | gating pull-up 8/3.0/2.4 um, XMNN 1.1/0.3, drivers 2.8/1.5 | 94.7 mW | 0.44 T | 18.9% | 20.8% |
| F2, rx = 24 ohm | as F2 | 91.5 mW | | 16.8% | |
| F6 | F2 with the PMOS-gate driver 4.4/2.5 um | 93.8 mW | | 19.5% | 21.8% |
| F3 | gating pull-up 8/2.8/2.0 um, XMNN 1.05/0.3, drivers 2.4/1.4 | 93.3 mW | | 18.8% | 20.4% |
| G2, rx = 28 ohm | runs/08 with a weaker phase stretch (XMN1 1.0 um) and driver 4.4/2.5 | 92.4 mW | 0.42 T | 3.5% | 16.0% |
| H2 (installed) | XMPN 2.0, XMNN 1.1/0.3, NMOS-gate driver PMOS 2.6 um | 88.6 mW | 0.40 T | 14.4% | 14.5% |

F1 and G2 lose the phases at ss_hot (0.24 to 0.28 T pulses): the phase generator's stretch cannot be moved
either way without losing a slow corner.

## Outcome

Every point that widens the slow-corner pulse widens the tt pulse with it and costs 3 to 12 mW at tt; none
reaches 90 mW with ss_hot at 20%. H2 keeps the tt pulse of the first build (88.6 mW) and fixes only the dead
times and gate edges at the slow corners (nominal: rising 8.2 to 13.2 ps, falling 4.5 to 12.9 ps over the four
corners). efficiency_full at ss_hot and ss_cold stays open; its best figure meeting every other row is the
installed design's, from the whole run named in signoff/pending.
