# coilpa

coilpa is a differential switched-capacitor RF power amplifier (SCPA) for the Bluetooth LE transmitter of a
wireless microcontroller, on SKY130 1.8 V devices. It is specified for at least +8 dBm at 2.44 GHz into a 100 ohm
differential antenna port at every corner of a 1.62 to 1.98 V supply and -40 to 125 C, and a 0 to 32 amplitude
code sets the output power. What was measured is in the results table below, with the run that made it.

A self-biased inverter buffer squares the LO, and a cross-coupled NAND pair splits it into two phases half a
period apart, one for each side, each driven onto its line by a buffer outside the pair's loop. Each side has 32
unit cells. A cell registers its enable at the end of its own pulse, gates the phase with two NOR gates skewed
for break-before-make, and drives a CMOS inverter switch on the bottom plate of a 64 fF MIM capacitor. The top
plates of a side meet at one node, which a shunt coil L1 tunes at the carrier. A series branch of L2 in
parallel with a trap capacitor C3, resonant at the third harmonic, and a shunt Cm transform the load to the
termination rx. A disabled cell holds its plate at ground, so its capacitor stays in the array and the tank
stays tuned at every code. The design method is that of "Design optimization guidelines for a class of RF
switched-capacitor power amplifiers" (Sections 2 and 3).

```
 lo_in ─ lo_buffer ─ clk, clk_b ─ phase_gen ─ ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
 50 ohm source                             └─ ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
                                                            ↑ en[31:0]                         output_network ─ rf_p, rf_n
                                                                          L1 to vss; L2 ∥ C3 in series; Cm to vss
```

<!-- results begin -->
## Results

From the last whole `signoff run signoff/coilpa.toml` (verdict OPEN), written by `python3 -m coilpa.results`. Every figure is from the schematic: transistors with junction areas and estimated wire loads, with no extracted layout yet. A blank cell is a run that gave no figure (see signoff/pending), and a dash a corner that the row does not name.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_typical | ≥ 5 and ≤ 7 | dB | 5.299 | – | – | – |
| function | ≥ 5 and ≤ 7 | dB | 5.299 |  |  | 5.501 |
| pout_full | ≥ 8 | dBm | 12.36 |  |  | 14.25 |
| hd3_full | ≤ -25 | dBc | -21.83 |  |  | -20.18 |
| efficiency_full | ≥ 20 | % | 19.63 |  |  | 23.39 |
| supply_power_full | ≤ 90 | mW | 87.77 | – | – | – |
| rx_peak | ≤ 30 | % | 43.9 | – | – | – |
| startup | ≤ 1000 | ns | 162 | 200.9 | 203.9 | 139.9 |
| pout_stretch (stretch) | ≥ 10 | dBm | 12.36 |  |  | 14.25 |
| efficiency_half_stretch (stretch) | ≥ 15 | % | 9.744 |  |  | 11.53 |
| cell_dead_time_rise | ≥ 0 and ≤ 20 | ps | 11.62 to 12.69 |  |  | 9.461 to 9.522 |
| cell_dead_time_fall | ≥ 0 and ≤ 20 | ps | 5.602 to 6.544 |  |  | 1.479 to 1.561 |
| cell_pulse_width | ≥ 0.32 and ≤ 0.4 | T | 0.3817 to 0.45 |  |  | 0.4825 to 0.4951 |

CPU seconds of each bench run in that sign-off run (the top bench runs two whole-circuit transients, so one 30-period transient takes about half its figure):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cell | 81 | 90 | 78 | 77 |
| rxsweep | 1386 |  |  |  |
| startup | 199 | 160 | 176 | 207 |
| top | 453 | 445 | 436 | 470 |
<!-- results end -->

That sign-off run is the one `.ci/run` made on a clean clone, which took 8 min 16 s of wall time on 8 cores
(60.0 CPU minutes) with the unit tests. Run side by side, the benches share the cores with the four runs that
the rx sweep starts, so a whole-circuit transient (1,022 transistors, about 6,500 time points) took 220 to 235
CPU seconds against the plan's 180, and the start-up runs up to 207 s against 180.

## Design values

| Quantity | Value | Source |
|---|---|---|
| Cells per side, unit capacitor | N = 32, C = 100 fF (cap_mim_m3_1, 6.92 um square) | design; the array's effective unit capacitance is 98.9 fF at tt |
| Switch on-resistance at tt | NMOS 149 ohm (nfet_01v8_lvt 4.8/0.15), PMOS 317 ohm (pfet_01v8 10/0.15), mean 233 ohm | schematic, array_side at 2.44 GHz with the switches held on (block decks of the rxsweep bench), tt |
| Mean on-resistance at ss_hot | 320 ohm, 1.37 times tt | the same block decks at ss_hot |
| Shunt coil | L1 = 1.33 nH, Q = 10 | equation (1) for 32 x 100 fF |
| A, B, rx,opt at tt | 47.1, 11.5, 50.9 ohm | equations (4) and (10) from the block runs above, rxsweep bench of the whole sign-off run |
| Termination | rx = 20 ohm, so Cm = 1.60 pF and L2 = 1.60 nH | chosen for the 90 mW row (doc/design_notes.rst) |
| Phase width | 0.46 to 0.52 T at tt, against the 0.36 T aimed at | schematic, steady-state scratch runs of the LO buffer and phase generator (runs/02-phase-generator.md) |
| Driver and gating energy | 108 fJ a cycle for each enabled cell at tt | schematic, unit-cell scratch runs with ideal phases |
| Transistors | 15 a cell, 62 in the LO buffer and phase generator, 1,022 in all | circuits/ |

`make budget` prints the budget of these values (budget/coilpa.toml) by the half-circuit of "Design optimization
guidelines for a class of RF switched-capacitor power amplifiers", Section 3, at each corner and at codes 32 and
16, with every term of the supply power.

## Benches

Every bench drives the LO as a 600 mV peak-to-peak trapezoid with 41 ps edges from 50 ohm, feeds the supply
through 0.2 ohm and 1 nH, loads rf_p and rf_n with 100 ohm, and sets enables as static levels through 1 kohm.
The whole-circuit runs use KLU and a 2 ps maximum step.

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| top | deck with an FFT post script | the whole circuit at code 32, then code 16, 30 LO periods each, FFT of the last 8; a run whose last two 4-period windows differ by more than 1% in supply current or 0.05 dB in output is rejected with no figure | pout_dbm, hd3_dbc, efficiency_pct, supply_mw, step_db, efficiency_half_pct |
| rxsweep | command | array_side at 2.44 GHz for the switch on-resistance and unit capacitance, A, B and rx,opt from equations (4) and (10), then the whole circuit at 8 rx values from 8 to 49 ohm, four at a time, one thread each; a parabola through the highest point and its neighbours | rx_opt_ohm, rx_peak_ohm, peak_error_pct |
| startup | deck with a post script | LO buffer and phase generator with loaded phase lines from a 200 ns supply ramp, 1.2 us | startup_ns |
| cell | deck with a post script | one enabled cell with its gating, the LO buffer, the phase generator and the tank, 12 periods | dead_rise_ps, dead_fall_ps, pulse_width_t, crowbar_fc |

The cell rows (cell_dead_time_rise, cell_dead_time_fall, cell_pulse_width) are the project's own, with the
limits of the architecture. Dead times are read at half-supply crossings of the switch gates, and the crowbar
charge is the integral of the smaller of the two switch currents.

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
