# Attempt 8: switch pulse restored by a faster gating pull-up

An attempt at efficiency_full at ss_hot and ss_cold, step_linear, and the cell rows at the slow corners
(cell_dead_time_fall, cell_gate_edge). Not installed: it misses supply_power_full at tt, a row that the design
meets.

## Cause found first

Scratch cell-bench runs with array_side extracted (nominal devices, 20 LO periods) timed each node from the
phase line to the switch gates. The switch turns on through the series PMOS pull-up of the gating NOR
(XMPEN 6 um in series with XMPP 2.4 um, into the 8.25 um PMOS-gate driver), and turns off through its single
NMOS pull-down. At ss_cold the turn-on came 179 ps after the rise of the cell's phase and the turn-off 110 ps
after its fall, so a phase of 0.50 T left the PMOS gate low for only 0.35 T (0.32 T in mismatch sample 1,
where the gate did not reach 10% of vdd in some periods). At tt the loss was 33 ps (0.48 T phase, 0.40 T
pulse). The narrow pulse at the slow corners is what cut their output, efficiency and code step.

## What was changed

- cell_gating: XMPEN 6 to 10 um, XMPP 2.4 to 3.6 um, XMPN 1.6 to 3.2 um, XMNN 0.96 to 1.15 um (L = 0.3 um).
- array_side: NMOS-gate driver 1.8/1.3 to 2.8/1.5 um, drawn and extracted.
- phase_gen: final line stage 20/66 to 26/86 um and the stage before it 8.5/23.5 to 11/30.5 um, because the
  heavier gating inputs left the line swing at 0.89 of vdd at ss_hot.

## Runs

- `signoff sim signoff/coilpa.toml top` (all four corners, array extracted), rx = 32 ohm, with the first
  three changes; again with all four changes at rx = 38 ohm.
- `signoff sim signoff/coilpa.toml cell --corner ss_hot` (5 mismatch samples, extracted), first three changes.

## Figures (top bench, array extracted)

| Corner | pout, dBm | efficiency | supply, mW | step, dB |
|---|---|---|---|---|
| tt, rx = 32 | 13.60 | 23.35% | 98.0 | 5.80 |
| ss_hot, rx = 32 | 11.72 | 20.38% | 72.9 | 5.69 |
| ss_cold, rx = 32 | 12.17 | 22.96% | 71.7 | 5.56 |
| ff_cold, rx = 32 | 14.30 | 23.13% | 116.3 | 5.84 |
| tt, rx = 38 | 13.95 | 24.38% | 101.8 | 5.74 |
| ss_hot, rx = 38 | 12.06 | 21.35% | 75.2 | 5.67 |

The cell bench at ss_hot (first three changes, extracted, 5 samples) gave rising dead times of 3.9 to
19.0 ps, falling 9.9 to 16.7 ps, phases of 0.45 to 0.53 T, gate edges up to 87.6 ps and line swing 0.887 to
0.901 of vdd (before the line driver grew).

## Outcome

efficiency_full is met at every corner (best at ss_hot: 21.35%) and function at every corner, but
supply_power_full at tt rises from 88.5 to 98.0 mW (101.8 mW at rx = 38 ohm), against at most 90 mW. Of the
9.5 mW, about 3.6 mW are the heavier gating inputs and line drivers and the rest is the wider pulse's larger
output (+0.5 dB) at tt. The output and supply both rise with rx here, so rx cannot buy the power back. Runs/09
looks for a point between.
