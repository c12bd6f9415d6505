# Attempt 34: the clk and clk_b chains at twice their width

The first attempt at efficiency_full_mismatch at ss_hot_lowrc and ss_cold_lowrc, where the row's three
fixed-seed samples were first run. Not installed: sample 2 at ss_hot_lowrc fell further, because the wider
chains cost more supply than their better matching saved.

## Where the spread came from

On the circuit of attempt 33, the sign-off run's top bench at ss_hot_lowrc gives 20.38% with nominal devices
and 20.33%, 19.61% and 20.03% in samples 1 to 3; at ss_cold_lowrc 21.98%, 21.68%, 21.63% and 20.80%. In
sample 2 at ss_hot_lowrc the pulse lines are high for 0.539 and 0.451 T (0.492 and 0.496 T nominal). Of that
difference, the fall of clk came 7.8 ps late, the nand pair added 0.014 T and the line drivers the rest,
where the short line no longer reaches its full high level.

A block deck made the split by device: the LO buffer and the phase generator flattened, each of their 54
transistors with a voltage source in series with its gate, the two sides' 32 gating cells folded into one
cell a side at m = 32 with the final drivers as loads, package and decoupling as in coilpa, 32 LO periods with
the last 8 measured (schematic). Each gate source in turn at +20 mV, scaled by the device's own threshold
spread (5 to 7 mV um over the root of its area, read from a fixed-seed run of single devices), gives each
device's share of the spread of the difference between the two pulse lines. 24 fixed-seed mismatch runs of
the same deck check the sum.

| | ss_hot_lowrc | ss_cold_lowrc |
|---|---|---|
| sigma of ph_a - ph_b, summed shares | 0.0243 T | 0.0233 T |
| of it, the LO buffer | 0.0232 T | 0.0213 T |
| sigma of ph_a - ph_b, 24 mismatch runs | 0.0287 T | 0.0285 T |

The largest shares were the pull-downs of clk and clk_b (2 um, about 0.010 T each), the second gain stage's
nmos (0.008 T), the inverters of a1 and b1 (0.005 to 0.007 T each) and the squaring stage (0.004 to 0.007 T).

## What was changed

Every device of the clk and clk_b chains and of the two cross-coupled pairs at twice its width (lengths kept).

## Runs

The block deck above, and the sign-off run's top decks at ss_hot_lowrc (nominal and samples 1 to 3, the same
draws) with the changed LO buffer, array extracted.

## Figures

| | Before | This attempt |
|---|---|---|
| sigma of ph_a - ph_b, block, ss_hot_lowrc / ss_cold_lowrc | 0.0243 / 0.0233 T | 0.0182 / 0.0181 T |
| LO buffer supply, block, ss_hot_lowrc | 1.34 mW | 2.00 mW |
| top, ss_hot_lowrc, nominal | 20.38% | 20.13% |
| top, ss_hot_lowrc, samples 1 to 3 | 20.33%, 19.61%, 20.03% | 20.06%, 19.51%, 20.08% |

The nominal pulse lines also moved apart (0.501 and 0.485 T), which ate part of the better matching in
sample 2 (0.534 and 0.454 T). Each mW at ss_hot_lowrc costs about 0.35 points of efficiency there, so the
chains can only grow where a device's share of the spread is large for its load.
