# coilpa

coilpa is a differential switched-capacitor RF power amplifier (SCPA) for the Bluetooth LE transmitter of a
wireless microcontroller, on SKY130 1.8 V devices. It delivers +8 dBm or more at 2.44 GHz into a 100 ohm
differential antenna port from a 1.62 to 1.98 V supply, and a 0 to 32 amplitude code sets the output power.
The LO is squared by a self-biased inverter buffer and split into two non-overlapping phases of about 0.36 T,
one for each side. Each side has 32 unit cells, each a CMOS inverter switch driving the bottom plate of a
100 fF MIM capacitor. The top plates of a side meet at one node, which a shunt coil L1 tunes at the carrier,
and an L2-Cm section transforms the load to the termination rx. A disabled cell holds its plate at ground, so
its capacitor stays in the array and the tank stays tuned at every code. The design method is that of "Design
optimization guidelines for a class of RF switched-capacitor power amplifiers" (Sections 2 and 3).

```
 lo_in ─ lo_buffer ─ clk, clk_b ─ phase_gen ─ ph_a, ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
 50 ohm source                             └─ ph_b, ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
                                                                   ↑ en[31:0]                         output_network ─ rf_p, rf_n
                                                                                       L1 to vss, L2 series, Cm to vss
```

<!-- results begin -->
<!-- results end -->

## Commands

On a fresh machine of the project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | Runs the whole circuit at the typical corner (`signoff sim signoff/coilpa.toml top --corner tt`) and prints its figures. |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in signoff/, then prints the open items in signoff/pending. |

`bash .ci/run` installs what the tests use and calls `make test`. `make budget` prints the power budget from
the block runs in budget/coilpa.toml, and `make results` rewrites the results table above from the last
`signoff run`.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: runs every bench at every corner of signoff/coilpa.toml and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 (with KLU) | Every circuit simulation. |
| SKY130 (sky130A under PDK_ROOT) | Device models of the combined library: 1.8 V MOSFETs, cap_mim_m3_1, poly resistors. |
| Python 3.11 with numpy and pytest | Measurement code (FFT, efficiency, steady state, parabola peak, dead time, start-up), the budget script and the command benches. |
| GNU make | The two commands above. |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and coilpa.spice, which connects them. |
| benches/ | Plain ngspice decks of the benches. |
| coilpa/ | Measurement, budget and command-bench code in Python. |
| signoff/ | The sign-off configuration, the locked limits and the open items. |
| tests/ | Unit tests, with their inputs in tests/cases/. |
| budget/ | The budget input from block runs. |
| runs/ | One file for each recorded attempt at a missed row. |
| doc/ | Design review and design notes. |
