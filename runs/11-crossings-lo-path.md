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

## Open

The LO path misses its 8 mW target at tt at full code (8.41 mW in the block run, 8.39 mW with whole gating
cells) and meets it only with idle cells (8.00 mW in the start-up bench). Shrinking the drivers costs the slow
corners their swing first, so the remaining 0.4 mW is more likely to be found in the LO buffer or the lines'
loads than in the drivers.
