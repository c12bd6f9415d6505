# LO path of revision 3 at the corners and crossings

Each side of the phase generator drives two lines from the node after its stretch stage (x1), outside the loop
of the NAND pair. A shared inverter (x2) follows x1 and feeds the pulse-line driver and the register line's
own pre-driver, so the pulse line (ph_a, ph_b) is two stages after x1 and the register line (ph_a_n, ph_b_n)
three. The NAND pair is unchanged. Every figure below is from the schematic.

| Stage | Node | NMOS (um) | PMOS (um) | Load |
|---|---|---|---|---|
| stretch | x1 | 0.8 | 3 | x2, 9 um |
| shared | x2 | 2.5 | 6.5 | pulse-line driver and x3, 42.5 um |
| pulse-line driver | ph | 8 | 26 | 32 NAND inputs (1.2 um NMOS and 1.2 um PMOS each) and 50 fF of wire |
| register pre-driver | x3 | 2.5 | 6 | register-line driver, 31 um |
| register-line driver | ph_n | 9 | 22 | 32 register clocks (2.5 um of gate each) and 50 fF of wire |

The stretch stage's NMOS went from 0.72 to 0.8 um to shorten the pulse at the slow corners, where the skewed
pulse-line driver widens it. The pulse-line driver is skewed toward its PMOS, because the pulse line's high
level at ss_hot and ss_cold was the first level to fall below 90% of vdd. The register line's end-of-pulse
edge (x3 falling, ph_n rising) has the wider devices, so that its low time stays within 0.06 T of the pulse's
high time at both slow corners. A narrower x3 pull-up (5 um, with an 8 um driver NMOS) left ph_b_n at 0.18
of vdd at ss_hot, and a wider one (6.5 um, with a 10 um driver NMOS) took 0.05 mW more at tt.

## Corners

Start-up bench (benches/startup.sp) at each corner, `signoff sim`, with one whole gating cell a line and the
other 31 lumped at their idle bias.

| Corner | Start-up | Phase a / b | Line low / high level | Register lead | LO path |
|---|---|---|---|---|---|
| tt | 157.47 ns | 0.502 / 0.514 T | 0.28 / 99.29% of vdd | 60.4 ps | 8.00 mW |
| ss_hot | 192.31 ns | 0.520 / 0.482 T | 3.26 / 97.67% | 68.6 ps | 6.16 mW |
| ss_cold | 190.68 ns | 0.502 / 0.500 T | 0.82 / 95.60% | 82.7 ps | 5.78 mW |
| ff_cold | 134.09 ns | 0.481 / 0.504 T | 0.08 / 99.37% | 51.7 ps | 9.88 mW |

The phase is the pulse line's high time, the levels are the worst of all four lines at the middle of each
interval, and the register lead is the shortest delay from a falling edge of the pulse line to the rising edge
of its register line, both at half supply. Revision 2 took 11.12 mW in the same bench at tt.

A steady-supply block run loads each line with the NAND inputs or register clocks of 32 cells at full code,
lumped eight to a tap at four taps along a line of 30 ohm segments and 50 fF of wire, and reads the lines at
the driver and at the far tap. It draws more than the start-up bench, because an enabled cell's NAND input
carries its Miller charge.

| Corner | Pulse high time, far end | Line low / high level | Register lead | LO path | Line charge, pulse / register |
|---|---|---|---|---|---|
| tt | 0.518 / 0.531 T | 3.3 / 97.6% | 52.4 ps | 8.41 mW | 271 / 248 fC |
| ss_hot | 0.537 to 0.544 / 0.494 to 0.502 T | 6.6 / 91.4% | 65.3 ps | 6.25 mW | 213 / 206 fC |
| ss_cold | 0.519 to 0.525 T on both sides | 2.9 / 92.8% | 78.5 ps | 5.84 mW | 210 / 200 fC |
| ff_cold | 0.492 / 0.513 T | 1.2 / 98.3% | 45.1 ps | 10.53 mW | 311 / 278 fC |

At tt the LO buffer takes 1.10 mW of the 8.41 mW. Each side takes about 3.7 mW: 1.37 mW in the pulse-line
driver (1.19 mW of it charging the line), 1.27 mW in the register-line driver (1.09 mW the line), 0.45 mW in
x2, 0.34 mW in x3, 0.12 mW in x1 and 0.16 mW in the NAND. The four lines alone take 4.55 mW, so the 8 mW
target leaves 2.35 mW for every driver stage and the NAND pair, against 2.76 mW here. The slow corners set the
driver widths: with the pulse-line driver at 7.5 / 24 um the LO path took 8.33 mW at tt and the pulse line's
far end reached only 90.0% of vdd at ss_hot with the gating cells themselves as its load.

With 32 whole cell_gating instances a line in place of the lumps, the block run gave 8.39 mW at tt and 90.8%
of vdd as the worst high level at ss_hot, with a register lead of at least 51.2 ps at tt and 64.0 ps at
ss_hot.

The weakest level is the pulse line of the negative side at ss_hot, whose phase is 0.04 T shorter than the
positive side's there. The lead of the register line is at least 45 ps at every corner, and at least 51.7 ps
in the start-up bench at ff_cold.

## Crossings

Start-up bench at each crossing of the specification's ranges, with the model includes written by hand.

| Crossing | Start-up | Phase a / b | Line low / high level | Register lead | LO path |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap high (ss_cold) | 190.68 ns | 0.503 / 0.500 T | 0.82 / 95.57% of vdd | 82.7 ps | 5.78 mW |
| ff, 1.62 V, 125 C, nominal passives | 159.50 ns | 0.517 / 0.516 T | 0.76 / 99.29% | 59.6 ps | 6.75 mW |
| ff, 1.62 V, 125 C, res and cap high | 160.32 ns | 0.517 / 0.516 T | 0.76 / 99.29% | 59.6 ps | 6.75 mW |
| ss, 1.62 V, -40 C, res and cap low | 190.27 ns | 0.505 / 0.497 T | 0.84 / 95.40% | 82.7 ps | 5.78 mW |
| ss, 1.62 V, 125 C, res and cap low | 189.85 ns | 0.520 / 0.483 T | 3.21 / 97.65% | 68.8 ps | 6.17 mW |
| ff, 1.98 V, -40 C, res and cap high | 134.91 ns | 0.479 / 0.504 T | 0.07 / 99.35% | 52.0 ps | 9.87 mW |

The limits are 1000 ns for start-up, 0.45 to 0.56 T for the pulse line and at least 90% of vdd for the swing
of every line. No crossing stopped the block or missed a row.

## Lines with whole gating cells

The gating cell now carries 2.4 um of gate a cell on the pulse line and 2.96 um on the register line. With
every cell of both sides enabled, the present sizes miss the line targets at the slow corners. Two sources
of figures are used here. The block run is the LO buffer and phase generator with 32 whole cell_gating
instances a line, 50 fF of wire a line and the cell bench's supply network, on the schematic and read over
the last 6 of 26 LO periods. The cell bench (`signoff sim`, cell) adds the extracted array and 3 mismatch
samples.

| Run | Corner | Pulse high time | Register line swing | Pulse edges, rise / fall | Register lag | LO path |
|---|---|---|---|---|---|---|
| block | tt | 0.524 / 0.535 T | 1.01 of vdd | 87 / 84 ps | 54.5 ps | 8.76 mW |
| block | ss_cold | 0.524 / 0.521 T | 0.905 | 116 / 98 ps | 80.0 ps | 6.00 mW |
| cell bench | ss_cold | 0.494 to 0.546 T | 0.890 to 0.942 | 116 to 120 / 95 to 102 ps | 78 to 83 ps | |

The register lag is the time from the pulse line's fall to the register line's rise, both at half supply.
The cell bench stopped in every ss_cold sample, because a switch gate of cell 16 never crossed half supply.
The targets of this pass are a pulse high time of 0.47 to 0.51 T, 10-90% pulse edges of at most 60 ps at
ss_cold, a swing of at least 0.93 of vdd on both lines, a register lag of 0 to 35 ps and at most 9 mW at tt.

### Sizes tried

Two sets of sizes were taken to the cell bench. Neither was kept, and circuits/phase_gen.spice still holds
the sizes in the first table.

| Stage | Set A, NMOS / PMOS (um) | Set B, NMOS / PMOS (um) |
|---|---|---|
| stretch (x1) | 1.1 / 3 | 1.0 / 3 |
| shared (x2) | 4.5 / 10 | 3 / 7 |
| pulse-line driver | 11 / 46 | 10 / 42 |
| register pre-driver (x3) | 5 / 11 | 4 / 9 |
| register-line driver | 12 / 24 | 11 / 24 |

Set A in the block run, without mismatch (x3 at 5 / 9 um and a register-line NMOS of 10 um, which left the
short side's register line at 0.83 of vdd at ss_hot):

| Corner | Pulse high time | Pulse edges, rise / fall | Register lag | LO path |
|---|---|---|---|---|
| tt | 0.522 / 0.533 T | 58.5 / 70.9 ps | 35.3 ps | 10.02 mW |
| ss_hot | 0.520 / 0.456 T | 78.7 / 99.7 ps | 22.0 to 36.6 ps | 7.32 mW |
| ss_cold | 0.474 / 0.465 T | 77.7 / 83.4 ps | 48.5 to 50.4 ps | 6.94 mW |
| ff_cold | 0.515 / 0.537 T | 45.1 / 51.1 ps | 28.6 ps | 12.43 mW |

In the cell bench set A met every row at tt, with a pulse high time of 0.510 to 0.551 T, an on-time of
0.502 to 0.549 T, a register lag of 40 to 41 ps and a hold margin of 130.5 to 141.4 ps. At ss_hot one sample
lost a pulse on the positive side, and at ss_cold no sample settled: single pulses of the positive side fell
to 0.13 to 0.40 T. With 14.5 um of x2 on the stretch stage, x1 no longer rises through a short phase.

Set B keeps x2 at 10 um. In the cell bench at ss_cold its pulse edges were 86 to 95 ps and its register lag
62 to 69 ps, but the pulse line was high for 0.54 to 0.60 T and two of three samples stopped. At ss_hot the
positive side's pulse line was high for only 0.42 to 0.46 T, its register line swung 0.70 to 0.84 of vdd,
and the register of its toggled cell never changed its enable in any sample.

### Causes

- The sides' pulse widths part at the slow corners with mismatch. In the block run with mismatch (seed 1)
  clk was high for 0.480 T and clk_b for 0.519 T at ss_hot, and 0.482 and 0.510 T at ss_cold, against
  0.495 to 0.507 T at tt without mismatch. The NAND pair and the stretch stage turn that into 0.06 to 0.13 T
  between the sides (0.435 and 0.563 T for set B at ss_hot). The present sizes part the same way in that
  run, 0.485 and 0.579 T at ss_hot and 0.501 and 0.555 T at ss_cold. No single stretch then fits the
  0.04 T window at both slow corners.
- The stretch stage limits the drivers. Its input stays small to keep the NAND pair's loop light, so x2
  stays near 10 um, and a pulse-line driver much above 50 um is then driven too slowly to help.
- Drive costs about 20 uW a side at tt for each micrometre of pulse-line driver and its share of x2. Set A
  gave 78 to 84 ps edges at ss_cold for 10.0 mW at tt. Edges of 60 ps would need about twice its pulse-line
  driver and a further stage pair after the stretch stage, which is well above 9 mW.

### Start-up

The start-up bench's idle lumps follow the gating cell again: on the register line, 37.2 um of clock
inverter PMOS, 26.04 um of its NMOS, 15.5 um of the slave's NMOS pass device and 13.02 um of its feedback
PMOS, both pass devices with source and drain high, as in an idle cell.

| Corner | Start-up | Phase a / b | Line low / high level | Register lead | LO path |
|---|---|---|---|---|---|
| tt | 154.62 ns | 0.510 / 0.510 T | 0.17 / 98.83% of vdd | 66.8 ps | 8.34 mW |
| ss_hot | 183.31 ns | 0.503 / 0.502 T | 3.79 / 97.03% | 77.3 ps | 6.38 mW |
| ss_cold | 191.49 ns | 0.513 / 0.489 T | 0.64 / 91.43% | 91.3 ps | 5.93 mW |
| ff_cold | 134.10 ns | 0.484 / 0.501 T | 0.06 / 99.14% | 57.1 ps | 10.32 mW |

These are the present sizes in the start-up bench with the lumps above, which load the register line more
than the earlier lumps did (8.34 against 8.00 mW at tt).

## Open

The line targets of this pass are not met. They need a clk duty that holds within about 1% at the slow
corners with mismatch, or a stretch that does not amplify a duty error, and an extra stage pair between the
stretch stage and the pulse-line driver, whose power must be found elsewhere in the LO path.
At tt with every cell enabled the present sizes take 8.76 mW in the block run, so a stronger driver has
0.24 mW of room within 9 mW.
