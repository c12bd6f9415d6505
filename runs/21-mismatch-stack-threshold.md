# Attempt 21: a standard-vt device in the driver's first-stage stack

The third attempt at pout_full_mismatch, hd3_full_mismatch and efficiency_full_mismatch at ss_hot and ss_cold,
from the circuits of attempt 19. Installed: every sample of the three rows meets its limit.

## What was changed

- Phase generator: the always-on device of the first-stage stack (XMN1B) is a standard-vt nmos of 4.08 um in
  place of a low-vt one. Its threshold rises at cold, so the end of each pulse is delayed more at ss_cold,
  where the weak pmos switch needs a longer on-time, than at ss_hot, where the nmos switch needs the rest of
  the period (attempt 20 found the best on-time about 0.47 to 0.50 T at ss_hot and 0.52 to 0.56 T at
  ss_cold).
- cell_gating: the gp_pre pull-up XMPP at 1.1 um, as in attempt 20.

## Runs

First scratch copies of the top bench at code 32 (28 periods, FFT of the last 8, array extracted), then the
whole `signoff run signoff/coilpa.toml` of the changed circuits. The figures below are from that whole run
(top bench, transistors, array extracted, 32 periods); those before are from the top bench of revision 3's
whole sign-off run and, for the mismatch samples, from `signoff sim` of the new rows on revision 3.

## Figures

| Corner | pout | HD3 | efficiency | Before (revision 3) |
|---|---|---|---|---|
| tt | 12.68 dBm | -43.0 dBc | 22.30%, 83.16 mW | 12.70 dBm, 22.16%, 84.11 mW |
| ss_hot | 11.07 dBm | -33.4 dBc | 20.36% | 11.13 dBm, 20.34% |
| ss_cold | 10.97 dBm | -33.6 dBc | 21.08% | 11.32 dBm, 22.11% |
| ff_cold | 13.21 dBm | -29.6 dBc | 21.42% | 13.20 dBm, 21.30% |
| ss_hot, samples 1 to 3 | 11.01 to 11.06 dBm | -33.6 to -33.4 dBc | 20.14 to 20.33% | sample 3: 17.64%; sample 2 rejected as unsettled |
| ss_cold, samples 1 to 3 | 10.76 to 10.94 dBm | -33.9 to -33.8 dBc | 20.31 to 20.97% | sample 2: 5.23 dBm, 11.1%; samples 1 and 3 rejected as unsettled |

The cell bench of the same run gave pulse lines of 0.46 to 0.52 T at ss_cold and 0.47 to 0.52 T at ss_hot
over its three samples, against 0.44 to 0.60 T before, and every switch gate within 1.7% of its rails.

The same run also showed two rows that had held before and now missed: the first pulse after a code step at
ss_cold was 0.395 T (codestep_pulse, at least 0.4 T), and the enable walk at ss_hot and ss_cold counted only
6 whole pulses of cell 24 where it needs 8. Both come from the registered enable changing after the next pulse
has started at the slow corners; the fix, a faster enable register, is in the design notes ("First pulse after
a code step, and pulses lost in the enable walk").
