# Attempt 19: balanced LO path and cell chain under mismatch

An attempt at pout_full_mismatch, hd3_full_mismatch and efficiency_full_mismatch at ss_hot and ss_cold, where
revision 3 lost one side's switching in mismatch samples. Not installed: the nominal ss_cold efficiency fell to
19.6% because the pmos-gate on-time came out short at the slow corners.

## Where the spread came from

Block runs of the LO buffer, the phase generator and 64 whole gating cells with the final drivers and switch
gates as loads, ideal supply, 16 mismatch seeds at ss_hot and at ss_cold (schematic). Each stage's share is the
spread of the change in pulse width across it.

| Node | sigma at ss_hot | sigma at ss_cold | Nominal ss_hot / ss_cold |
|---|---|---|---|
| clk high time | 0.012 T | 0.013 T | 0.497 / 0.496 T |
| pulse line ph high time | 0.04 to 0.05 T | 0.04 T | 0.517 / 0.541 T |
| pmos gate (cell 0) low time | 0.06 to 0.08 T | 0.08 to 0.09 T | 0.506 / 0.616 T |

The stretch stage, the shared stage and the line driver each added 0.009 to 0.018 T, and the gp_pre inverter
up to 0.05 T at ss_cold, where its input was a slow, nearly runt nand edge. Every one of those stages cancels
a slow edge against a fast one, so a few millivolts of threshold offset became tens of picoseconds.

## What was changed

- LO buffer: the second gain stage ac coupled and self biased (72 fF, about 11 kohm), a large squaring
  inverter with a low-vt nmos, one extra inversion in the clk_b chain, and the cross-coupled pairs between the
  chains at twice the minimum length.
- Phase generator: nand pair with 4 um low-vt stacks and a 7 um clock pmos; the weak stretch stage replaced by
  a first stage whose pull-down is a stack of two 4.08 um low-vt nmos like the nand's, so that the end of the
  pulse is delayed by one nand fall at every corner; wider shared stage and register-line stages.
- cell_gating: low-vt nmos for the nand's ph input and for both inverter pull-downs, gp_pre inverter
  1.05/0.9 um, gn_pre inverter 0.7/0.44 um, so the nand carries 3.09 um of gate against 4.4 um.

## Runs

The block runs above on the changed circuits, and scratch copies of the top bench at code 32 (28 LO periods,
FFT of the last 8, array extracted, the same models and netlists as `signoff run`). The scratch decks draw the
mismatch in their own device order, so their seeds are not the sign-off run's samples.

## Figures

| | Before | This attempt |
|---|---|---|
| clk sigma, block, ss_hot / ss_cold | 0.012 / 0.013 T | 0.0105 / 0.0095 T |
| ph sigma, block, ss_hot / ss_cold | 0.04 to 0.05 T | 0.017 to 0.019 / 0.016 to 0.020 T |
| chain offset sigma, block, ss_hot / ss_cold | 0.025 / 0.042 T | 0.016 / 0.022 T |
| top, tt | 12.71 dBm, 22.16%, 84.1 mW | 12.67 dBm, 22.29%, 82.9 mW |
| top, ss_hot | 11.12 dBm, 20.31% | 10.99 dBm, 20.17% |
| top, ss_cold | 11.18 dBm, 21.19% | 10.54 dBm, 19.61% (pmos gate low 0.45 T) |
| top, ss_hot, seeds 1 to 3 | 10.83 to 10.96 dBm, 19.23 to 19.69% | 10.96 to 10.99 dBm, 20.05 to 20.14% |
| top, ss_cold, seeds 1 to 3 | 7.68 to 11.40 dBm, 11.94 to 22.48%; seed 2 loses the positive side | not run |

No seed that was run lost a side, and every switch gate reached its rails. The ss_cold efficiency fell below 20% because
both sides' pmos-gate on-time dropped to 0.45 T, where the weak pmos switch no longer lifts its plate fully.
