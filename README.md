# coilpa

coilpa is a differential switched-capacitor RF power amplifier (SCPA) for the Bluetooth LE transmitter of a
wireless microcontroller, on SKY130 1.8 V devices. It is specified for at least +8 dBm at 2.44 GHz into a 100 ohm
differential antenna port at every corner of a 1.62 to 1.98 V supply and -40 to 125 C, and a 0 to 32 amplitude
code sets the output power. What was measured is in the results table below, with the run that made it.

A self-biased inverter buffer squares the LO, and a cross-coupled NAND pair splits it into two phases half a
period apart, one for each side. Each side has two lines from the phase generator: a pulse line, high during the
side's phase, into one NAND input a cell, and a register line, its complement one stage later, into the enable
registers. Each side has 32 unit cells. A cell captures its enable in a static master-slave register at the end of
its own pulse, gates the pulse line with NAND(ph, en_q), and takes it through two inverters skewed for
break-before-make to the final drivers of a CMOS inverter switch on the bottom plate of a 51.2 fF MIM capacitor.
The top plates of a side meet at one node, which a shunt coil L1 tunes at the carrier. A series branch of L2 in
parallel with a trap capacitor C3, resonant at the third harmonic, and a shunt Cm transform the load to the
termination rx of 40 ohm. A disabled cell holds its plate at ground, so its capacitor stays in the array and the
tank stays tuned at every code. The design method is that of "Design optimization guidelines for a class of RF
switched-capacitor power amplifiers" (Sections 2 and 3).

```
 lo_in ─ lo_buffer ─ clk, clk_b ─ phase_gen ─ ph_a, ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
 50 ohm source                             └─ ph_b, ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
                                                                  ↑ en[31:0]                     output_network ─ rf_p, rf_n
                                                                          L1 to vss; L2 ∥ C3 in series; Cm to vss
```

<!-- results begin -->

## Results

Written by `python3 -m coilpa.results` from the last whole `signoff run` of each configuration. E marks a figure simulated with array_side extracted from its layout in the same run (the other blocks are schematics), S one simulated on schematics alone, M a figure of the real-number model (M/E: the model against the transistors with the array extracted), RTL one of the decoder's Icarus bench and flow one of the OpenROAD flow. A blank cell is a run that gave no figure (see signoff/pending), a dash a corner that the row does not name, and a range the spread over mismatch samples or periods.

`signoff run signoff/coilpa.toml`, verdict OPEN:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_typical | ≥ 5 and ≤ 7 | dB | 5.612 E | – | – | – |
| function | ≥ 5 and ≤ 7 | dB | 5.612 E | 4.764 E | 4.633 E | 5.786 E |
| pout_full | ≥ 8 | dBm | 12.84 E | 9.361 E | 9 E | 13.95 E |
| hd3_full | ≤ -25 | dBc | -53.34 E | -40.83 E | -36.6 E | -36 E |
| efficiency_full | ≥ 20 | % | 21.77 E | 14.4 E | 14.69 E | 22.33 E |
| supply_power_full | ≤ 90 | mW | 88.43 E | – | – | – |
| rx_peak | ≤ 30 | % | 54.79 E | – | – | – |
| dnl | ≤ 0.5 | LSB | 0.1009 to 0.1301 M | 0.1993 to 0.2936 M | 0.2805 to 0.3751 M | 0.05607 to 0.06024 M |
| inl | ≤ 1 | LSB | 0.6853 to 0.8816 M | 1.331 to 1.914 M | 1.86 to 2.56 M | 0.4021 to 0.4401 M |
| model_agreement | ≤ 0.5 | dB | 0.02621 M/E | 0.4561 M/E | 0.2009 M/E | 0.04519 M/E |
| startup | ≤ 1000 | ns | 153 E | 183.3 E | 187 E | 131.2 E |
| decoder_bench | ≤ 0 | codes | 0 RTL | – | – | – |
| decoder_reset | ≤ 0 | outputs | 0 RTL | – | – | – |
| flow_routing | ≤ 0 | violations | 0 flow | – | – | – |
| flow_setup_slow | ≥ 0 | ns | 47.49 flow | – | – | – |
| flow_hold_slow | ≥ 0 | ns | 0.2849 flow | – | – | – |
| flow_setup_fast | ≥ 0 | ns | 49.04 flow | – | – | – |
| flow_hold_fast | ≥ 0 | ns | 0.1548 flow | – | – | – |
| pout_stretch (stretch) | ≥ 10 | dBm | 12.84 E | 9.361 E | 9 E | 13.95 E |
| efficiency_half_stretch (stretch) | ≥ 15 | % | 10.52 E | 7.808 E | 8.126 E | 10.7 E |
| cell_walk_pulse | ≥ 0.4 | T | 0.3975 E | 0.1965 E | 0 E | 0.407 E |
| cell_walk_crowbar | ≤ 5 | fC | 0.9044 E | 0.8704 E | 0.01177 E | 1.746 E |
| codestep_pulse | ≥ 0.4 | T | 0.3457 E | – | 0.1461 E | – |
| codestep_crowbar | ≤ 5 | fC | 1.282 E | – | 0.0293 E | – |
| codestep_settle | ≤ 12 | periods | 5 E | – | 7 E | – |
| cell_dead_time_rise | ≥ 0 and ≤ 20 | ps |  |  |  |  |
| cell_dead_time_fall | ≥ 0 and ≤ 20 | ps |  |  |  |  |
| cell_phase_width | ≥ 0.42 and ≤ 0.56 | T |  |  |  |  |
| cell_line_swing | ≥ 0.9 | vdd |  |  |  |  |
| cell_crowbar | ≤ 5 | fC |  |  |  |  |
| cell_gate_edge | ≤ 100 | ps |  |  |  |  |
| unit_cap_mismatch (stretch) | ≤ 1 | % | 0.07334 to 0.09625 S | – | – | – |
| step_linear | ≥ 5.8 and ≤ 6.2 | dB | 5.612 E | 4.764 E | 4.633 E | 5.786 E |

`signoff run signoff/array_side.toml`, verdict PASS:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| array_unit_cap | ≥ 0.8 and ≤ 1.2 |  | 1.067 E | 1.047 E | – | 1.081 E |

CPU seconds of each bench in the coilpa run, summed over its mismatch samples (the top bench runs two whole-circuit transients):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| agree | 248 | 245 | 255 | 278 |
| amam | 352 | 341 | 347 | 362 |
| cell | 336 | 296 | 309 | 355 |
| cellwalk | 182 | 169 | 182 | 200 |
| codestep | 234 |  | 245 |  |
| decoder | 0 |  |  |  |
| flow | 167 |  |  |  |
| rxsweep | 734 |  |  |  |
| startup | 168 | 166 | 142 | 196 |
| top | 366 | 349 | 335 | 396 |

<!-- results end -->
The runs above are the whole `signoff run` of each configuration that `bash .ci/run` made on a clean clone of
this revision, before the tables were rewritten from it, with nothing beside it and an
empty HOME (coilpa verdict OPEN, array_side PASS; 23 minutes 49 seconds of wall time in all on 8 cores: coilpa
spec stage 17.8 minutes and fault stage 5.7 minutes, with the unit tests beside the sign-off). Every transistor
figure of the coilpa run is simulated with array_side extracted from its layout in the same run (E); the other
blocks are schematics with junction areas and the floorplan's wire estimates. The model's figures (M) use
parameters from block runs of the same run at the same corner, and for amam at the same mismatch sample. The
cell bench measures cells 0 and 16 of each side in 3 samples a corner. Its rows are blank above because three of
their twelve runs gave no figure: ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell
0 of the positive side), where a switch-gate edge does not pass both 10% and 90% of vdd within its period. Over
the runs that gave figures (ss_cold is sample 1 alone):

| Cell row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cell_dead_time_rise, ps | 5.1 to 12.9 E | 4.9 to 16.0 E | 5.1 to 22.7 E | 5.3 to 10.3 E |
| cell_dead_time_fall, ps | 4.3 to 9.2 E | 11.2 to 24.0 E | 5.8 to 20.7 E | 2.4 to 6.0 E |
| cell_phase_width, T | 0.471 to 0.511 E | 0.453 to 0.514 E | 0.505 to 0.578 E | 0.470 to 0.508 E |
| cell_line_swing, of vdd | 1.010 E | 0.944 E | 0.911 E | 1.031 E |
| cell_crowbar, fC | 1.40 to 1.46 E | 0.59 to 1.23 E | 0.22 E | 2.47 to 2.91 E |
| cell_gate_edge, ps | 66.6 E | 81.7 E | 85.5 E | 55.2 E |

The model agrees with the transistors within 0.03 dB at tt and 0.46 dB at worst (ss_hot, code 32), and its
AM-AM meets the DNL row at every corner (at most 0.38 LSB). Its INL, 1.3 to 2.6 LSB at the slow corners, shows the
same compression as step_linear: the switch pulse there is shortened by the gating NOR's series pull-up
(0.35 T at ss_cold against 0.40 T at tt: nominal devices, scratch cell-bench runs with the array extracted,
runs/08-gating-pull-up.md). A faster pull-up meets efficiency_full and function at every corner but takes 98 to
102 mW at tt against the 90 mW row (top bench, array extracted, runs/08-gating-pull-up.md); the points between
(scratch cell-bench runs, extracted, runs/09-gating-trade.md) cost 3 to 12 mW at tt. The wider NOR pull-up
alone brings the INL to 0.54 to 1.28 LSB at the slow corners (model, mismatch samples 1 and 2, scratch amam
runs, runs/10-nor-pull-up-inl.md), for 97.3 mW at tt (scratch top run, array extracted, same attempt).

The decoder meets its bench (410 checks, no failure) and its reset test (no unknown output), and routes in the
stock OpenROAD flow with no violation, 195 cells on a 3,416 um² core, with setup slack of 47.5 and 49.0 ns and
hold slack of 0.28 and 0.15 ns at the slow and fast libraries (flow bench of the run above).

| Planted fault | Patch | Caught by |
|---|---|---|
| reversed break-before-make skew in cell_gating | tests/faults/cell_skew_reversed.patch | supply_power_full at tt (101.66 mW against 90 mW, fault stage of the run above); the cell bench gave falling dead times of -48 to -60 ps with it in earlier scratch runs |
| one unit capacitor drawn three units wide in array_side | tests/faults/unit_cap_wrong_size.patch | dnl (amam): 1.84 to 2.07 LSB against 0.5 LSB at every corner and sample, fault stage of the run above |
| off-by-one in the decoder's thermometer compare | tests/faults/decoder_off_by_one.patch | decoder_bench: 412 failures, fault stage of the run above |
| open bottom plate in the array's layout | tests/faults/layout_open_plate.patch | lvs of array_side, fault stage of the array_side run |

## Design values

| Quantity | Value | Source |
|---|---|---|
| Cells per side, unit capacitor | N = 32, C = 64 fF (cap_mim_m3_1, 5.51 um square) | design; the extracted array's effective unit is 67.8 fF at tt (rxsweep block runs, extracted) |
| Switches | PMOS pfet_01v8 14.4/0.15 um in four fingers, NMOS nfet_01v8_lvt 5.1/0.15 um in two | design; small-signal on-resistance 225.9 and 140.8 ohm at tt (rxsweep block runs, extracted) |
| Large-signal on-resistance | PMOS 429 and NMOS 351 ohm at tt, at peaks of 1.73 and 1.45 mA | schematic, block runs of both arrays with the output network and clean phase lines (integral of v i over integral of i squared, so the plate transitions are included) |
| Shunt coil | L1 = 2.08 nH, Q = 10 | equation (1) for 32 x 64 fF |
| Termination and match | rx = 32 ohm, Cm = 0.98 pF, L2 = 1.39 nH (8/9 of equation (3)), C3 = 0.34 pF | chosen for the 90 mW row with the extracted array |
| A, B, rx,opt at tt | 105.5, 9.4, 108.4 ohm | equations (4) and (10) from the block runs above, rxsweep bench of the whole sign-off run (extracted) |
| Phase width at the cells | 0.46 to 0.55 T over the corners and mismatch samples where the cell bench gave a figure | cell bench of the whole sign-off run (extracted) |
| Driver, gating and register energy | 166 fJ a cycle for each enabled cell at tt, before the NMOS-gate driver grew from 1.8 to 2.6 um | schematic, block runs with clean phase lines |
| Transistors | 22 a cell (16 in cell_gating, 6 in array_side), 1,408 in the 64 cells, and the LO path | circuits/ |

`make budget` prints the budget of the design (budget/coilpa.toml) by the half-circuit of "Design optimization
guidelines for a class of RF switched-capacitor power amplifiers", Section 3, with the trap, large-signal
switches and each corner's own phase width, at codes 32 and 16, with every term of the supply power, the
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
| top | deck, FFT post script | the whole circuit at code 32, then code 16, 30 LO periods each, FFT of the last 8; a run whose last two 4-period windows differ by more than 1% in supply current or 0.05 dB in output is rejected with no figure | pout_dbm, hd3_dbc, efficiency_pct, supply_mw, step_db, efficiency_half_pct, and the supply power of each block from zero-volt monitors |
| rxsweep | command | array_side at 2.44 GHz for the switch on-resistance and unit capacitance, A, B and rx,opt from equations (4) and (10), then benches/rxsweep.sp at 8 rx values from 8 to 49 ohm, 24 LO periods each, one thread each, up to four side by side while cores are idle; the peak from a parabola, or the error at the end of the range as a bound | rx_opt_ohm, rx_peak_ohm, peak_error_pct |
| codestep | command (benches/codestep.sp) | the whole circuit stepping from code 16 to 32 and from 32 to 0 through the enable registers, 100 ps enable edges at an arbitrary LO phase, 45 periods | shortest_pulse_t (PMOS gate below half supply, a partial pulse as 0), plate_pulse_t (printed), crowbar_fc, settle_up_periods |
| startup | deck, post script | LO buffer and phase generator with their four lines loaded by gating cells, from a 200 ns supply ramp, 1.2 us | startup_ns, pulse-line widths, levels of all four lines, register_lead_ps, lo_path_mw |
| cell | command (benches/cell.sp) | both sides at full code with every gating cell, 24 periods: periods 16 to 20 measured in cells 0 and 16 of each side, then the enable of cell 31 of each side falls and rises once; 3 mismatch samples a corner | dead_rise_ps, dead_fall_ps, on_time_t, phase_width_t, line_swing, gate_rail_gap, crowbar_fc, gate_edge_ps, hold_margin_ps |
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
