# Attempt 2: phase generator with a shorter phase

## What was changed

The phase width at tt is 0.46 to 0.50 T, set by the first driver stage of the phase generator, which stretches
each phase by about one gate delay. Three changes were tried in scratch decks, each with the LO buffer, the
package, the decoupling and loaded phase lines, over 8 LO periods after 12 ns.

1. An RC-dominated loop delay (4.4 kohm into 9 fF) with small NANDs. The loop took about 150 ps and a_n fell
   for only 80 ps, so ph_a stuck low at tt.
2. A five-stage ph path and a four-stage ph_n path with a cross-coupled keeper (a further variant, "s1"). The
   phases were 0.43 / 0.46 T at tt, 0.40 / 0.38 T at ss_hot, 0.42 / 0.46 T at ff_cold, and at ss_cold ph_a_n
   never fell below 1.27 V.
3. The first-cut generator with less stretch in its first driver stage (PMOS 8 um reduced to 7, 6, 5 and 4 um,
   NMOS 1.8 um raised to 2.2 to 3 um). The ph_n low time at tt went from 0.46 / 0.52 T to 0.44 / 0.50, 0.38 /
   0.44, 0.31 / 0.38 and 0.17 / 0.26 T, but with any of these the phases at ss_hot and ss_cold no longer
   reached the rails, or stopped.

## Figures (schematic, scratch steady-state decks)

| Variant | tt ph_a_n / ph_b_n low time (T) | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| first cut (installed) | 0.462 / 0.522 | 0.439 / 0.384, 0.16 to 1.55 V | 0.500 / 0.569, ph_b_n peaks at 1.37 V | 0.490 / 0.517 |
| PMOS 7 um | 0.443 / 0.503 | 0.369 / 0.307, 0.27 to 1.59 V | 0.364 / 0.509 | 0.478 / 0.508 |
| PMOS 6 um, NMOS 2.2 um | 0.378 / 0.437 | no full swing | no full swing | 0.443 / 0.469 |
| PMOS 5 um, NMOS 2.5 um | 0.311 / 0.376 | stopped | stopped | 0.403 / 0.439 |

## Result

No variant keeps the phases alive at the slow corners with a shorter phase at tt. The loop of the NAND pair and
the delay stage is too slow at ss_hot and ss_cold for a 57 ps gap, and the stretch stage that rescues those
corners widens the tt phase to about 0.46 T. The first cut stays installed, hd3_full stays unmet (best
-21.75 dBc at tt), and the phase generator needs a faster loop core before the width can be set.
