# Attempt 5: rx_peak with half-size switches

## What was changed

A design point along the trade-off between the efficiency peak over rx and rx,opt. From the first revision 2
cell (PMOS switch 18 um, low-Vt NMOS 5.3 um, PMOS-gate driver 7/4 um), the switches and the PMOS-gate driver
were halved: PMOS 9 um, NMOS 2.65 um, driver 3.5/2 um. Smaller switches raise wc r_on C, which moves rx,opt
down towards the swept range and the fixed power's share up. The circuit was not installed.

## Run

`signoff sim signoff/coilpa.toml rxsweep top --corner tt` and `signoff sim signoff/coilpa.toml top --corner
ss_hot` in a scratch copy of the tree, schematic, the phase generator of the first revision 2 pass.

## Figures (schematic)

| Figure | Half switches | Limit |
|---|---|---|
| rx,opt at tt (rxsweep) | 84.9 ohm (A = 81.0, B = 15.6 ohm) | |
| efficiency over rx at tt | 9.6% at 8 ohm rising to 22.0% at 49 ohm | |
| peak_error_pct (rx_peak) | 42.3%, a bound: the peak is at the 49 ohm end | at most 30% |
| efficiency_full at tt, rx = 36 ohm | 20.9% (11.91 dBm, 74.3 mW) | at least 20% |
| efficiency_full at ss_hot, rx = 36 ohm | 16.1% (9.38 dBm, 53.8 mW) | at least 20% |

## Cause

Halving the switches brought rx,opt from about 127 to 85 ohm, but the efficiency still rises over the whole
sweep, and efficiency at ss_hot falls by about 4 points, below the binding 20%. The half-circuit predicts the
same: the peak sits at sqrt(p/(1+p)) of rx,opt only when the fixed power is near the array's available power,
which costs more efficiency than the product's binding row allows.
