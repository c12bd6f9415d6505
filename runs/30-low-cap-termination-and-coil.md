# Attempt 30: termination and shunt coil at the low capacitor corner

The first attempt at efficiency_full at ss devices, 1.62 V and 125 C with the kit's low resistor and
capacitor corner (the ss_hot_lowrc corner of signoff/coilpa.toml), where the whole circuit gave 10.51 dBm,
-29.6 dBc and 19.78% (top bench, `signoff sim signoff/coilpa.toml top --corner ss_hot_lowrc`, array extracted).
Not installed.

## What was measured first

Supply power at ss_hot_lowrc: 1.29 mW LO buffer, 7.22 mW phase generator and lines, 10.95 mW gating, 37.43 mW
arrays with their final drivers, 56.9 mW in all for 11.25 mW out. At ss_hot (high capacitor corner) the
same circuit gave 12.85 mW out of 58.1 mW. Which capacitors take the loss, on scratch copies of the top deck at
ss_hot_lowrc (code 32, circuit of attempt 27, 10.58 dBm and 20.00% as it stands):

| Change in the scratch deck | pout | efficiency |
|---|---|---|
| Cm and C3 drawn so that their low-corner values equal their design values | 10.46 dBm | 19.49% |
| the 32 unit capacitors drawn so that their low-corner value equals 51.2 fF (5.309 um square) | 11.00 dBm | 21.78% |

So the array's own capacitance sets the loss; the match capacitors at the low corner help.

## What was changed

rx from 42 to 43 and 44 ohm (Cm, L2 and C3 recomputed), and L1 at 2.0 times equation (1) in place of 1.7.

## Runs

Scratch copies of the top bench (code 32, 32 periods, FFT of the last 8, array extracted, nominal devices).

## Figures

| Point | pout | efficiency | HD3 |
|---|---|---|---|
| ss_hot_lowrc, present circuit, L1 2.0 times | 10.45 dBm | 19.85% | -29.6 dBc |
| ss_hot_lowrc, present circuit, rx 44 ohm | 10.59 dBm | 20.15% | -27.9 dBc |
| ss_hot_lowrc, attempt 27, rx 43 ohm | 10.62 dBm | 20.19% | -28.4 dBc |
| ss_hot_lowrc, attempt 27, rx 44 ohm | 10.65 dBm | 20.37% | -27.5 dBc |
| ff_cold, attempt 27, rx 44 ohm | 13.49 dBm | 24.07% | -27.2 dBc |
| tt, attempt 27, rx 44 ohm (76.8 mW) | 12.69 dBm | 24.20% | -40.2 dBc |

rx 44 ohm meets the row by 0.37 point and takes 1.7 dB of the third-harmonic margin at ff_cold; the coil alone
does not move it.
