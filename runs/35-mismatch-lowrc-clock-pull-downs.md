# Attempt 35: wider pull-downs at the ends of the pulses

The second attempt at efficiency_full_mismatch at ss_hot_lowrc, from the shares of attempt 34. Not installed:
sample 2 at ss_hot_lowrc stayed below 20%.

## What was changed

The falls of clk and clk_b end the two pulses, and the pull-downs that make them held the largest shares.

- A: XMNA2 and XMNB2 from 2 to 4 um, and XMP4 from 5 to 4.5 um, which balances the two pulse lines again at
  the six corners (within 0.009 T in the block deck, against 0.018 T before).
- B: A with XMNA1 and XMNB1 from 1.2 to 1.8 um and XMP4 at 4.7 um.
- C: A with the pulse line's pull-down (XMN3 of the phase generator's driver) 1.3 times wider, so that the
  line's fall is sharper; and C with its pull-up 1.15 times wider as well.

## Runs

The block deck of attempt 34 at the six corners (nominal) and for the shares at the two low-passive corners,
then the sign-off run's top decks at ss_hot_lowrc (nominal and samples 1 to 3), and for A at ss_cold_lowrc,
array extracted.

## Figures

| Variant | sigma of ph_a - ph_b, block, ss_hot_lowrc / ss_cold_lowrc | LO buffer, block, ss_hot_lowrc | top, ss_hot_lowrc: nominal; samples 1 to 3 |
|---|---|---|---|
| before | 0.0243 / 0.0233 T | 1.34 mW | 20.38%; 20.33%, 19.61%, 20.03% |
| A | 0.0215 / 0.0225 T | 1.39 mW | 20.35%; 20.28%, 19.80%, 20.17% |
| B | 0.0182 / 0.0197 T | 1.42 mW | 20.38%; 20.32%, 19.96%, 20.24% |
| C | | | 18.20%, pulse lines 0.439 T; with the wider pull-up 19.78% |

A also raised the worst sample at ss_cold_lowrc from 20.80% to 21.28%. B came within 0.04 points in sample 2.
C shortens every pulse at ss_hot_lowrc, where efficiency falls by about 3 points for 0.05 T, so the line
drivers stay as they are.
