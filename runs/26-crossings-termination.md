# Attempt 26: termination back up to 42 ohm with the larger coil

A follow-up to attempt 25 on efficiency_full_crossings. Attempt 25 left 0.18 point at the worst crossing, and
the faster enable register that the enable walk needed (see the design notes, "First pulse after a code step
at ss_cold") loads the register lines with 1.4 um more gate a cell and took 0.14 point of it. rx had been held
at 40 ohm for HD3 at ff_cold (design review, finding 23); the larger coil moved HD3 at ff_cold from -29.6 to
-30.3 dBc, which leaves room for a higher rx. Installed.

## What was changed

rx from 40 to 42 ohm, with Cm, L2 and C3 recomputed by output_network (0.569 pF, 1.06 nH, 0.445 pF), on the
circuits of attempt 25 with the faster enable register.

## Runs

Scratch copies of the top bench of attempt 21's whole sign-off run with the present cells and output network
(code 32 then 16, 32 periods each, FFT of the last 8, array extracted, nominal devices).

## Figures

| Point | rx 40 ohm | rx 42 ohm |
|---|---|---|
| ff, 1.62 V, 125 C | 10.98 dBm, -30.3 dBc, 20.04% | 11.06 dBm, -29.0 dBc, 20.43% |
| ff, 1.62 V, -40 C | 11.13 dBm, -30.1 dBc, 22.10% (old register) | 11.24 dBm, -28.9 dBc, 22.45% |
| ff_cold | 13.30 dBm, -30.3 dBc, 23.33% (old register) | 13.40 dBm, -28.9 dBc, 23.60% |
| tt | 12.54 dBm, 23.31%, 77.0 mW | 12.62 dBm, 23.76%, 76.9 mW |
