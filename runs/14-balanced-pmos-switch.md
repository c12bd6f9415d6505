# Attempt 14: PMOS switch balanced to the NMOS

An attempt at step_linear and inl at ss_cold, where the code step compresses because the PMOS switch's
large-signal on-resistance is well above the NMOS's. Not installed: it misses supply_power_full and
efficiency_full at tt.

## What was changed

The PMOS switch went from 11.52 um to 23.04 um (four 5.76 um fingers) with its gate driver from 4.2/2.4 um to
8.4/4.8 um, and the gating inverters were sized for the larger driver. Everything else was revision 3's first
cut (s = 0.80, unit C 51.2 fF, two 2.04 um low-Vt NMOS fingers, rx = 40 ohm).

## Runs

- Block runs of both arrays at code 32 with the output network, schematic, nominal devices, for r_p/r_n
  (integral of v*i over integral of i^2 of each switch over a period).
- `signoff sim signoff/coilpa.toml top --corner tt`, array extracted.
- For comparison, the same top run with the PMOS at 11.52 and at 16.0 um and their drivers scaled, on the same
  chain (scratch copies of the tree).

## Figures

| PMOS switch | r_p/r_n tt / ss_cold | pout at tt | efficiency at tt | supply at tt | step at tt |
|---|---|---|---|---|---|
| 23.04 um | 0.97 to 1.06 / 0.87 to 0.94 | 12.58 dBm | 17.6% | 103.0 mW | 6.05 dB |
| 16.0 um | | 12.04 dBm | 16.8% | 94.9 mW | 5.89 dB |
| 11.52 um | 1.68 / 1.98 | 11.72 dBm | 16.9% | 87.9 mW | 5.74 dB |

The gating cells took 20.2 mW and the arrays 74.2 mW at 23.04 um. The two smaller switches ran on gating
inverters sized for the larger driver, so their dead times were off and their efficiency is low; the supply
power shows the trade. Revision 3 keeps 11.52 um, where the tuned chain gives 84.1 mW and 22.2% at tt and a
step of 5.58 dB at ss_cold (whole `signoff run`).
