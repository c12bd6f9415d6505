# Attempt 13: rx_peak at revision 3

## What was changed

The point is the budget search's best with the rx_peak bound met, at N = 32 with rx at most 40 ohm and every
low-Vt NMOS finger outside the 3 to 5 um model bin. A larger unit capacitor brings rx,opt down, and the
switches grow back to revision 2's widths so that the PMOS carries its peak current at ss_cold. The circuit was
not installed.

| Part | Revision 3 (s = 0.80) | This point |
|---|---|---|
| Unit capacitor | 51.2 fF (4.91 um square) | 80 fF (6.17 um square) |
| PMOS switch | 11.52 um, four fingers | 14.4 um, four fingers |
| NMOS switch | two single-finger low-Vt devices of 2.04 um | two single-finger low-Vt devices of 2.55 um |
| PMOS-gate driver, P / N | 4.2 / 2.4 um | 5.25 / 3.0 um |
| NMOS-gate driver, P / N | 2.24 / 1.2 um | 2.8 / 1.5 um |
| rx | 40 ohm | 28 ohm |
| L1, L2, C3, Cm | 2.60 nH, 1.16 nH, 408 fF, 652 fF | 1.66 nH, 1.44 nH, 329 fF, 1.16 pF |

## Budget

`make budget` on budget/coilpa.toml with the switch tables of the revision 3 switches (schematic block runs),
each corner's PMOS-gate on-time from the architecture's NAND-chain trial and gating at 1.3 times the final
drivers' input charge.

| Figure | Revision 3 (s = 0.80) | This point | Limit |
|---|---|---|---|
| rx,opt at tt | 129.1 ohm | 68.7 ohm | |
| peak_error_pct over the rxsweep points | 62.0%, a bound | 28.6%, a bound | at most 30% |
| supply_power_full at tt | 64.0 mW | 88.1 mW | at most 90 mW |
| efficiency_full at ss_hot | 22.3% | 21.4% | at least 20% |
| HD3 at ff_cold, low capacitors | -28.8 dBc | -36.5 dBc | at most -25 dBc |

No other point of the search met the three bounds together. With the tables' PMOS at ss_cold, the smaller
switches at 72 and 80 fF ask for more current than the table reaches at a 1.6 V drop, so the search drops them.

The budget is optimistic at tt. At s = 0.80 and rx = 40 ohm it gives 64.0 mW, where the architecture's
transistor trial of the same stage (with the older NOR chain and lines) took 80.9 mW. The gating at 1.3 times
the drivers' input charge is 8.3 mW against 11.4 mW in the NAND-chain trial, and the arrays with their drivers
come to 47.7 mW against 57.1 mW. The point's 2.1% of supply margin is smaller than either gap, so it is likely
to exceed 90 mW on transistors.

## Runs

The point was set in a scratch copy of the work tree: circuits/array_side.spice and layout/array_side.py at the
sizes above, rx = 28 ohm and cunit = 80 fF in circuits/coilpa.spice, `make layout` to draw the array. The cell
chain and phase generator were those of the first revision 3 cut (the gating inverters sized for a larger
PMOS-gate driver, the first-cut lines, the 20 kohm LO-buffer bias). Runs, all with the array extracted:

- `signoff sim signoff/coilpa.toml rxsweep --corner tt`;
- `signoff sim signoff/coilpa.toml top --corner tt` and `--corner ss_hot`.

## Figures

| Figure | This point | Limit |
|---|---|---|
| small-signal r_on, NMOS / PMOS (rxsweep block runs) | 141.6 / 227.1 ohm | |
| unit capacitance at the top plate | 83.9 fF | |
| A, B, rx,opt at tt (equations (4) and (10)) | 73.8 ohm, 9.9 ohm, 76.9 ohm | |
| total efficiency at rx = 8, 13, 18, 23, 28, 34, 41, 49 ohm | 9.2, 12.7, 15.1, 16.9, 18.1, 19.3, 19.5, 19.8% | |
| rx_peak (peak_error_pct) | 36.3%, a bound: the peak is at the 49 ohm end | at most 30% |
| top at tt: pout, efficiency, supply | 13.00 dBm, 18.7%, 106.9 mW | 20%, 90 mW |
| top at ss_hot | no figure: the steady-state check rejected the run (supply current moved 5.5% between the last two 4-period windows, from the slow settling of the LO-buffer bias that the 7 kohm bias later removed) | |

The error falls from revision 2's 54.8% to 36.3% as rx,opt comes down from 108 to 77 ohm, but the efficiency
still rises to the end of the sweep. The point misses supply_power_full at tt by 17 mW and efficiency_full at tt,
so it was not installed. The budget's 88.1 mW for it was 18 mW low, the same kind of gap as at the design point
(the budget's gating and driver terms at 1.3 times the drivers' input charge against the first cut's measured
gating of 21.3 mW).

## Status

rx_peak stays open, with 4 recorded attempts (runs/04, runs/05, runs/07 and this one) and a best figure of
36.3% as a bound. Only the specification's owner can mark it out of reach.
