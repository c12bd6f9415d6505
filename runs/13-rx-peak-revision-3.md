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

The point was set in a scratch copy of the work tree (circuits/array_side.spice, layout/array_side.py, rx and
cunit in circuits/coilpa.spice, benches/cell.sp and benches/cellwalk.sp), `make layout` drew the array, and
`signoff sim signoff/coilpa.toml rxsweep --corner tt` and `signoff sim signoff/coilpa.toml top --corner ss_hot`
were run there with the array extracted.

Neither gave a figure. The rxsweep bench stopped with its steady-state check (supply current moved 89.5% between
the last two 4-period windows). In its rx = 8 and 28 ohm transients the supply current settles at 4.1 mA and the
differential output stays below 1 mV from the 21st period on, so no cell switched. The top run at ss_hot drew 5.0
to 5.2 mA with under 0.5 mV of output at code 32 from 9.0 to 12.3 ns, and was stopped there. The phase generator
in that tree still drives the pulse lines (ph_a, ph_b) with its minimum-size bench output, which cannot switch 32
NAND inputs and the line wire, so the whole circuit cannot show this point yet.

## Status

rx_peak stays open. The transistor runs of this point must be repeated once the phase generator drives both
lines of each side. The point is installed only if efficiency_full at ss_hot and supply_power_full at tt still
hold there.
