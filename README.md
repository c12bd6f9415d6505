# coilpa

coilpa is a differential switched-capacitor RF power amplifier (SCPA) for the Bluetooth LE transmitter of a
wireless microcontroller, on SKY130 1.8 V devices. It is specified for at least +8 dBm at 2.44 GHz into a 100 ohm
differential antenna port at every corner of a 1.62 to 1.98 V supply and -40 to 125 C, and a 0 to 32 amplitude
code sets the output power. What was measured is in the results table below, with the run that made it.

A self-biased inverter buffer squares the LO: two AC-coupled, self-biased inverter stages, so that each sits at
its own trip point, and a squaring inverter into two inverter chains for clk and clk_b. A cross-coupled NAND pair
splits it into two phases half a period apart, one for each side. Each phase reaches its lines through a first
stage whose stacked pull-down repeats the NAND's fall, so that the pulse keeps about half a period. Each side has
two lines from the phase generator: a pulse line, high during the side's phase, into one NAND input a cell, and a
register line, its complement one stage later, into the enable registers. Each side has 32 unit cells. A cell
captures its enable in a static master-slave register at the end of its own pulse, gates the pulse line with
NAND(ph, en_q), and takes it through two inverters skewed for break-before-make to the final drivers of a CMOS
inverter switch on the bottom plate of a 51.2 fF MIM capacitor. The top plates of a side meet at one node, with a
shunt coil L1 to ground of 1.7 times the value that tunes the array's 32 units at the carrier, the best efficiency
in a sweep of L1 on the whole circuit. A series branch of L2 in parallel with a trap capacitor C3, resonant at the
third harmonic, and a shunt Cm transform the load to the termination rx of 44 ohm. A disabled cell holds its plate
at ground, so its capacitor stays in the array and the tank sees the same capacitance at every code. The design
method is that of "Design optimization guidelines for a class of RF switched-capacitor power amplifiers" (Sections
2 and 3).

```
 lo_in ─ lo_buffer ─ clk, clk_b ─ phase_gen ─ ph_a, ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
 50 ohm source                             └─ ph_b, ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
                                                                  ↑ en[31:0]                     output_network ─ rf_p, rf_n
                                                                          L1 to vss; L2 ∥ C3 in series; Cm to vss
```

<!-- results begin -->

## Results

Written by `python3 -m coilpa.results` from the last whole `signoff run` of each configuration. E marks a figure simulated with array_side extracted from its layout in the same run (the other blocks are schematics), S one simulated on schematics alone, M a figure of the real-number model (M/E: the model against the transistors with the array extracted), RTL one of the decoder's Icarus bench and flow one of the OpenROAD flow. A blank cell is a run that gave no figure (see signoff/pending), a dash a corner that the row does not name, and a range the spread over mismatch samples, periods or the crossings that a row names (its `at` points).

`signoff run signoff/coilpa.toml`, verdict OPEN:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc | ss_cold_lowrc |
|---|---|---|---|---|---|---|---|---|
| function_typical | ≥ 5 and ≤ 7 | dB | 5.898 E | – | – | – | – | – |
| function | ≥ 5 and ≤ 7 | dB | 5.898 E | 6.022 E | 5.886 E | 5.877 E | 5.947 E | 5.827 E |
| pout_full | ≥ 8 | dBm | 12.69 E | 11.17 E | 11.26 E | 13.49 E | 10.65 E | 10.81 E |
| hd3_full | ≤ -25 | dBc | -40.12 E | -30.48 E | -30.89 E | -27.22 E | -27.48 E | -27.71 E |
| efficiency_full | ≥ 20 | % | 24.13 E | 22.5 E | 24.06 E | 23.99 E | 20.32 E | 22.01 E |
| supply_power_full | ≤ 90 | mW | 77.05 E | – | – | – | – | – |
| rx_peak | ≤ 30 | % | 63.39 E | – | – | – | – | – |
| dnl | ≤ 0.5 | LSB | 0.0416 to 0.04598 M | 0.04291 to 0.05572 M | 0.09005 to 0.1079 M | 0.03535 to 0.03794 M | – | – |
| inl | ≤ 1 | LSB | 0.2243 to 0.2481 M | 0.1506 to 0.2175 M | 0.4555 to 0.5748 M | 0.2336 to 0.2487 M | – | – |
| model_agreement | ≤ 0.5 | dB | 0.02771 M/E | 0.07819 M/E | 0.06233 M/E | 0.01784 M/E | 0.03529 M/E | 0.05223 M/E |
| startup | ≤ 1000 | ns | 157.9 E | 183.8 E | 187.5 E | 137.4 E | 184.6 E | 189.1 E |
| decoder_bench | ≤ 0 | codes | 0 RTL | – | – | – | – | – |
| decoder_reset | ≤ 0 | outputs | 0 RTL | – | – | – | – | – |
| flow_routing | ≤ 0 | violations | 0 flow | – | – | – | – | – |
| flow_setup_slow | ≥ 0 | ns | 47.49 flow | – | – | – | – | – |
| flow_hold_slow | ≥ 0 | ns | 0.2849 flow | – | – | – | – | – |
| flow_setup_fast | ≥ 0 | ns | 49.04 flow | – | – | – | – | – |
| flow_hold_fast | ≥ 0 | ns | 0.1548 flow | – | – | – | – | – |
| pout_stretch (stretch) | ≥ 10 | dBm | 12.69 E | 11.17 E | 11.26 E | 13.49 E | 10.65 E | 10.81 E |
| efficiency_half_stretch (stretch) | ≥ 15 | % | 10.55 E | 9.307 E | 10.37 E | 10.67 E | 8.733 E | 9.776 E |
| cell_walk_pulse | ≥ 0.4 | T | 0.4966 E | 0.387 E | 0.4572 E | 0.4884 E | 0.4429 E | 0.3616 E |
| cell_walk_crowbar | ≤ 5 | fC | 1.149 E | 0.8008 E | 0.3545 E | 1.358 E | 1.1 E | 0.3765 E |
| codestep_pulse | ≥ 0.4 | T | 0.4946 E | – | 0.447 E | – | – | – |
| codestep_crowbar | ≤ 5 | fC | 1.677 E | – | 0.3085 E | – | – | – |
| codestep_settle | ≤ 12 | periods | 3 E | – | 6 E | – | – | – |
| cell_dead_time_rise | ≥ 0 and ≤ 20 | ps | -1.575 to 8.437 E | -3.665 to 12.36 E | -15.05 to 6.404 E | 6.165 to 12.8 E | – | – |
| cell_dead_time_fall | ≥ 0 and ≤ 20 | ps | -2.941 to 5.499 E | 2.416 to 15.11 E | 0.8355 to 12.61 E | -2.815 to 2.661 E | – | – |
| cell_on_time | ≥ 0.45 and ≤ 0.55 | T | 0.4996 to 0.5306 E | 0.4504 to 0.503 E | 0.4633 to 0.5137 E | 0.4942 to 0.5207 E | – | – |
| cell_gate_swing | ≤ 0.05 | vdd | -0.01767 to -0.01632 E | -0.01682 to -0.01441 E | -0.02653 to -0.0194 E | -0.01649 to -0.01582 E | – | – |
| cell_hold_margin | ≥ 20 | ps | 124.9 to 127.7 E | -199 to -189.4 E | -172.8 to -164.4 E | 89.57 to 91.74 E | – | – |
| cell_phase_width | ≥ 0.45 and ≤ 0.56 | T | 0.5097 to 0.5245 E | 0.4672 to 0.5064 E | 0.4664 to 0.5066 E | 0.5023 to 0.517 E | – | – |
| cell_line_swing | ≥ 0.9 | vdd | 1.013 E | 0.7814 to 0.8291 E | 0.912 to 0.9175 E | 1.03 E | – | – |
| cell_crowbar | ≤ 5 | fC | 0.6969 to 0.8441 E | 1.619 to 2.192 E | 0.3265 to 0.6996 E | 1.424 to 1.719 E | – | – |
| cell_gate_edge | ≤ 100 | ps | 67.47 to 68.01 E | 88.74 to 90.72 E | 87.8 to 90.63 E | 53.95 to 54.29 E | – | – |
| unit_cap_mismatch (stretch) | ≤ 1 | % | 0.08203 to 0.1077 S | – | – | – | – | – |
| pout_full_mismatch | ≥ 8 | dBm | – | 11.06 to 11.14 E | 11.07 to 11.17 E | – | 10.59 to 10.63 E | 10.68 to 10.73 E |
| hd3_full_mismatch | ≤ -25 | dBc | – | -31.12 to -30.62 E | -31.86 to -31.26 E | – | -27.88 to -27.56 E | -28.46 to -28.15 E |
| efficiency_full_mismatch | ≥ 20 | % | – | 22.1 to 22.4 E | 23.26 to 23.67 E | – | 20.08 to 20.24 E | 21.46 to 21.67 E |
| pout_full_crossings | ≥ 8 | dBm | 11.29 to 13.82 E | – | – | 11.14 to 13.49 E | – | – |
| hd3_full_crossings | ≤ -25 | dBc | -40.4 to -40.27 E | – | – | -27.47 to -27.22 E | – | – |
| efficiency_full_crossings | ≥ 20 | % | 21.96 to 25.54 E | – | – | 20.71 to 23.99 E | – | – |
| step_linear | ≥ 5.8 and ≤ 6.2 | dB | 5.898 E | 6.022 E | 5.886 E | 5.877 E | 5.947 E | 5.827 E |

`signoff run signoff/array_side.toml`, verdict PASS:

| Row | Limit | Unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| array_unit_cap | ≥ 0.8 and ≤ 1.2 |  | 1.071 E | 1.049 E | 1.087 E |

CPU seconds of each bench in the coilpa run, summed over its mismatch samples (the top bench runs two whole-circuit transients):

| Bench | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc | ss_cold_lowrc |
|---|---|---|---|---|---|---|
| agree | 250 | 230 | 240 | 266 | 231 | 237 |
| amam | 220 | 198 | 211 | 227 |  |  |
| cell | 373 | 302 | 338 | 356 |  |  |
| cellwalk | 182 | 179 | 184 | 200 | 178 | 175 |
| codestep | 216 |  | 207 |  |  |  |
| decoder | 0 |  |  |  |  |  |
| flow | 94 |  |  |  |  |  |
| rxsweep | 705 |  |  |  |  |  |
| startup | 145 | 130 | 132 | 195 | 128 | 128 |
| top | 336 | 1127 | 1197 | 364 | 1183 | 1245 |

<!-- results end -->
The runs above are the whole `signoff run` of each configuration that `bash .ci/run` made on a clean clone of
this revision's design, with nothing beside it and an empty HOME (coilpa verdict OPEN, array_side PASS; 47
minutes of wall time in all on 8 cores: coilpa spec stage 33.9 minutes and fault stage 12.6 minutes, with the
532 unit tests beside the sign-off). Every transistor figure of the
coilpa run is simulated with array_side extracted from its layout in the same run (E); the other blocks are
schematics with junction areas and the floorplan's wire estimates. The model's figures (M) use parameters from
block runs of the same run at the same corner, and for amam at the same mismatch sample.

Every binding row of the top bench (pout_full, hd3_full, efficiency_full, supply_power_full) is met where it was
run: at the six corners with nominal devices (the lock's four, and ss at 1.62 V with the kit's low resistor and
capacitor corner at 125 C and -40 C), at the eight crossings of 1.62 and 1.98 V with -40 and 125 C for tt and ff
devices with their passives, and in three mismatch samples at ss_hot, ss_cold and the two low-passive corners.
Slow devices at 1.98 V, and the top bench with mismatch at tt and ff_cold, were not run. Over those runs the
output is 10.59 dBm or more, HD3 -27.22 dBc or lower (ff_cold), and efficiency 20.08% (ss_hot_lowrc, mismatch
sample 2) to 25.54%. At tt the supply is 77.1 mW: 1.89 mW for the LO buffer, 10.11 mW for the phase generator
and its four lines, 14.42 mW for the 64 gating cells and 50.63 mW for both arrays with their final drivers, of
which 18.6 mW reach the load. The code step from 16 to 32 is 5.83 to 6.02 dB at the six corners. rx_peak is missed
(63.4%, a bound).

The model agrees with the transistors within 0.08 dB (ss_hot). Its AM-AM meets the DNL row (at most 0.11 LSB)
and the INL row (at most 0.57 LSB, ss_cold) in all 20 runs.

The cell rows give a figure in all twelve runs (cells 0 and 16 of each side, 3 mismatch samples at each of the
lock's four corners). The pulse line is 0.466 to 0.525 T, the PMOS gate's time below half supply 0.450 to
0.531 T, and the crowbar charge at most 2.2 fC. Missed: both dead times by up to 15.1 ps (rising edge at
ss_cold sample 3) while the crowbar stays that small, the hold margin at ss_hot and ss_cold, and the line
swing at ss_hot (0.78 to 0.83 of vdd). At the slow corners the registered enable changes after the next pulse
has started (hold margin down to -199 ps), which also shortens a walked pulse to 0.387 T at ss_hot and
0.362 T at ss_cold_lowrc, and the first pulse after a code step at ss_hot and ss_cold_lowrc (a corner that the
codestep rows do not judge). All are open in signoff/pending, with the attempts in runs/.

The decoder meets its bench (410 checks, no failure) and its reset test (no unknown output), and routes in the
stock OpenROAD flow with no violation, with setup slack of 47.5 and 49.0 ns and hold slack of 0.28 and 0.15 ns at
the slow and fast libraries (flow bench of the run above).

| Planted fault | Patch | Caught by |
|---|---|---|
| reversed break-before-make skew in cell_gating | tests/faults/cell_skew_reversed.patch | aimed at cell_crowbar; not credited, because with the patch the cell bench finds no NMOS turn-off in 4 of 12 runs of the fault stage of the run above (signoff/pending); the other 8 read rising dead times of -22 to -142 ps and 72 to 221 fC a period |
| one unit capacitor drawn three units wide in array_side | tests/faults/unit_cap_wrong_size.patch | dnl, fault stage of the run above |
| off-by-one in the decoder's thermometer compare | tests/faults/decoder_off_by_one.patch | decoder_bench, fault stage of the run above |
| open bottom plate in the array's layout | tests/faults/layout_open_plate.patch | lvs of array_side, fault stage of the array_side run |

## Design values

| Quantity | Value | Source |
|---|---|---|
| Cells per side, unit capacitor | N = 32, C = 51.2 fF (cap_mim_m3_1, 4.91 um square) | design, revision 2 scaled by s = 0.80; the extracted array's effective unit is 54.4 fF at tt (rxsweep block runs, extracted) |
| Switches | PMOS pfet_01v8 11.52/0.15 um in four fingers, NMOS two single-finger nfet_01v8_lvt of 2.04/0.15 um | design; small-signal on-resistance 285.6 and 176.7 ohm at tt (rxsweep block runs, extracted) |
| Final drivers | PMOS gate 4.2/2.4 um, NMOS gate 2.24/1.2 um (P/N) | design |
| Large-signal on-resistance | PMOS 569 and NMOS 449 ohm at tt, at peaks of 1.20 and 1.18 mA | agree block runs of the whole sign-off run (integral of v i over integral of i squared, so the plate transitions are included) |
| Shunt coil | L1 = 4.41 nH, Q = 10 | 1.7 times equation (1) for 32 x 51.2 fF (2.60 nH), from a sweep of L1 on the whole circuit (runs/25) |
| Termination and match | rx = 44 ohm, Cm = 0.482 pF, L2 = 0.942 nH (8/9 of equation (3)), C3 = 0.502 pF | rx at most 44 ohm for HD3 at ff_cold (design review, finding 23), and at least 44 ohm for efficiency at ss_hot_lowrc (runs/33) |
| A, B, rx,opt at tt | 130.8, 11.8, 133.8 ohm | equations (4) and (10) from the block runs above with L1 of equation (1) at the measured unit, as the method takes it (the installed L1 is 1.7 times that), rxsweep bench of the whole sign-off run (extracted) |
| Pulse line at the cells | 0.471 to 0.526 T over the corners and mismatch samples | cell bench of the whole sign-off run (extracted) |
| Gating power | 14.42 mW for the 64 cells at full code at tt | top bench of the whole sign-off run, from the gating cells' supply monitor (extracted array) |
| Transistors | 33 a cell (26 in cell_gating, 7 in array_side), 2,112 in the 64 cells, and the LO path | circuits/ |

`make budget` prints the budget of the design (budget/coilpa.toml) by the half-circuit of "Design optimization
guidelines for a class of RF switched-capacitor power amplifiers", Section 3, with the trap, large-signal
switches and each corner's own PMOS-gate on-time, at codes 32 and 16, with every term of the supply power, the
rx,opt and efficiency-peak analysis and a search over N, unit C, switch size and rx. `make switch-tables`
remakes its switch tables from block runs of the switches (budget/switch.sp) at each corner.

## Benches

Every bench drives the LO as a 600 mV peak-to-peak trapezoid with 41 ps edges from 50 ohm, starting at its mean
on a rising edge, feeds the supply through 0.2 ohm and 1 nH, loads rf_p and rf_n with 100 ohm, and sets enables
through 1 kohm. The whole-circuit runs use KLU with a pivot threshold of 0.1, device bypass and a 4 ps
maximum step (8 ps in rxsweep, which reads efficiency alone; the comparisons are in doc/design_notes.rst,
"Benches and run time").

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| top | deck, FFT post script | the whole circuit at code 32, then code 16, 32 LO periods each, FFT of the last 8; a run whose last two 4-period windows differ by more than 1% in supply current or 0.05 dB in output is rejected with no figure | pout_dbm, hd3_dbc, efficiency_pct, supply_mw, step_db, efficiency_half_pct, and the supply power of each block from zero-volt monitors |
| rxsweep | command | array_side at 2.44 GHz for the switch on-resistance and unit capacitance, A, B and rx,opt from equations (4) and (10), then benches/rxsweep.sp at 8 rx values from 8 to 49 ohm, 24 LO periods each, one thread each, up to four side by side while cores are idle; the peak from a parabola, or the error at the end of the range as a bound | rx_opt_ohm, rx_peak_ohm, peak_error_pct |
| codestep | command (benches/codestep.sp) | the whole circuit stepping from code 16 to 32 and from 32 to 0 through the enable registers, 100 ps enable edges at an arbitrary LO phase, 45 periods | shortest_pulse_t (PMOS gate below half supply, a partial pulse as 0), plate_pulse_t (printed), crowbar_fc, settle_up_periods |
| startup | deck, post script | LO buffer and phase generator with their four lines loaded by gating cells, from a 200 ns supply ramp, 1.2 us | startup_ns, pulse-line widths, levels of all four lines, register_lead_ps, lo_path_mw |
| cell | command (benches/cell.sp) | both sides at full code with every gating cell, 25 periods: periods 16 to 20 measured in cells 0 and 16 of each side, then the enable of cell 31 of each side falls and rises once; 3 mismatch samples a corner | dead_rise_ps, dead_fall_ps, on_time_t, phase_width_t, line_swing, gate_rail_gap, crowbar_fc, gate_edge_ps, hold_margin_ps |
| cellwalk | command (benches/cellwalk.sp) | the enables of cells 0, 8, 16 and 24 of the positive side toggled 11 times each, every two LO periods, each cell 100 ps after the one before and each toggle 10 ps later, so that together they cover the LO period in 10 ps steps | shortest_pulse_t (PMOS gate below half supply, a partial pulse as 0), plate_pulse_t (printed), crowbar_fc |
| capmatch | deck | one side's 32 unit capacitors with the kit's mismatch, 5 samples | cap_sigma_pct |
| agree | command | block runs of the arrays, the gating and the LO path at the corner for the model's parameters (large-signal on-resistance at the peak current, unit and parasitic capacitances, plate pulse width, driver, gating and LO currents, capacitor mismatch; the switch runs replay the gating outputs of the pulse run as harmonic series), the model at codes 8, 16 and 32, then the whole circuit at those codes in one transient | error_db, each code's pout from the model and the transistors |
| amam | command | both arrays with the sample's mismatch, each unit's charge into its top node, then the model over all 33 codes, 5 samples a corner | dnl_lsb, inl_lsb against the endpoint line, on amplitude |
| decoder | command, no corners | the self-checking Icarus bench of rtl/decoder.sv against the model, and the reset test | failures, reset_unknowns |
| flow | command, no corners | rtl/decoder.sv through the stock OpenROAD flow for sky130hd, 62.5 ns clock, slow and fast Liberty, 5% derate | route_violations, setup and hold slack at each corner, cell_count, core_area_um2 |
| unitcap (array_side.toml) | deck, post script | the extracted array at 2.44 GHz with every plate held at vss | cunit_ratio |

The command benches of the cell and the code step run their decks through `python3 -m coilpa.probed`, which
names the switch currents from the array's netlist as simulated. The extracted array is flat, with its
devices renumbered and split into fingers, so a switch's current is the sum of the magnitudes of the fingers
on its plate (ngspice gives each finger's current in the direction it conducts, whichever terminal is named its
drain). The rows named cell_*, step_linear and codestep_* are the project's own. Dead times are read at
half-supply crossings of the switch gates, and the crowbar charge is the integral of the smaller of the two
switch current magnitudes in each period. A switch pulse is read on the PMOS gate, where the drive chain sets
it: its time below half supply, with a pulse whose gate never reaches 10% of vdd counted as 0. The plate's time
above half supply also holds the loaded switch's drop, so it is printed beside it and not judged. The hold
margin is the time from the pulse line's fall to the change of the registered enable, negative when the enable
changes while the pulse line is high.

## Commands

On a fresh machine of the project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | Draws array_side and runs the whole circuit at the typical corner (`signoff sim signoff/coilpa.toml top --corner tt`), printing its figures. |
| `make test` | Draws array_side, runs `signoff run` on every configuration in signoff/ with the unit tests beside it, prints the unit tests' log, then the open items in signoff/pending; it fails if either fails. |

`bash .ci/run` installs the system packages that the tests use and calls `make test`. make creates a virtual environment in build/venv with the pinned Python packages on its first run, and puts it first on PATH, so that the benches' python3 is the same interpreter. `make budget` prints the power budget, `make
switch-tables` remakes the budget's switch tables, and `make results` rewrites the results table above from
the last `signoff run` of each configuration, together with the datasheet's table of figures, and `make plots`
redraws the datasheet's plots from the same run.

## Tools

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: runs every bench at every corner and mismatch sample of each configuration, checks the drawn array (DRC, LVS, extraction), plants the faults, and judges each figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with KLU | Every circuit simulation. `.ci/run` checks that the ngspice on the machine has KLU. |
| SKY130 (sky130A under PDK_ROOT) | Device models of the combined library, the kit's DRC and LVS set-up for Magic and netgen. |
| KLayout's Python module | layout/array_side.py draws the array, and layout/picture.py renders doc/array_side.png. |
| Icarus Verilog 13 (iverilog, vvp) | The real-number model (model/), the decoder's bench and reset test. Debian's Icarus 12 can't compile the model. |
| OpenROAD-flow-scripts under FLOW_HOME, with Yosys, OpenROAD and KLayout | The decoder from RTL to a routed block on sky130hd (flow/). |
| Python 3.11 with numpy, pytest and klayout, in build/venv | Measurement code, the budget script, the command benches and the unit tests. |
| matplotlib | The datasheet's plots (`make plots`, which installs it into build/venv); not used by the tests. |
| GNU make | The commands above. |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit a block, and coilpa.spice, which connects them. |
| model/ | The real-number SystemVerilog model of the amplifier and its evaluation testbench. |
| rtl/ | The amplitude decoder. |
| tb/ | The decoder's self-checking bench and reset test. |
| flow/ | The decoder's configuration, constraints and scripts for the stock OpenROAD flow. |
| benches/ | Plain ngspice decks of the benches. |
| layout/ | The klayout.db script that draws array_side, and the script of its picture. |
| coilpa/ | Measurement, budget, probe and command-bench code in Python. |
| signoff/ | The two sign-off configurations, the locked limits and the open items. |
| tests/ | Unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/. |
| budget/ | The budget input and the switch deck behind its tables. |
| runs/ | One file for each recorded attempt at a missed row. |
| doc/ | Datasheet with its plots, design review, design notes and the picture of the array's layout. |
