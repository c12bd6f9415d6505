coilpa datasheet
================

coilpa is a differential switched-capacitor RF power amplifier for the Bluetooth LE transmitter of a wireless
microcontroller, on SKY130 1.8 V devices. It delivers at least +8 dBm at 2.44 GHz into a 100 ohm differential
antenna port, and a 6-bit amplitude code, registered on a 16 MHz amplitude clock, sets the output power in 32
equal capacitor steps.

Description
-----------

A self-biased inverter buffer squares the LO, and a cross-coupled NAND pair splits it into two phases half a
period apart, one for each side of the differential array. Each side has 32 unit cells. A cell registers its
enable at the end of its own pulse, gates the phase with two NOR gates skewed for break-before-make, and drives
a CMOS inverter switch on the bottom plate of a 64 fF MIM capacitor. The top plates of a side meet at one node,
which a shunt coil L1 tunes at the carrier. A series branch of L2 in parallel with a trap capacitor C3, resonant
at the third harmonic, and a shunt Cm transform the load to the termination rx. A disabled cell holds its plate
at ground, so the tank stays tuned at every code and the output amplitude follows the number of enabled cells.
The decoder turns the binary code into the 32 enables, one per cell pair, each from its own flip-flop.

The design method is that of "Design optimization guidelines for a class of RF switched-capacitor power
amplifiers" (Sections 2 and 3).

.. code-block:: text

   code[5:0], clk_amp, rst_n ─ decoder ─ en[31:0] ─────────────┐
                                                               ↓
   lo_in ─ lo_buffer ─ phase_gen ─ ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
                                 └ ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
                                                                         output_network ─ rf_p, rf_n
                                                   L1 to vss; L2 ∥ C3 in series; Cm to vss

Pins
----

Limits are those that the benches apply or that the specification sets. A dash is a value that was not
characterized.

.. list-table::
   :header-rows: 1
   :widths: 12 12 9 14 14 14 25

   * - Pin
     - Type
     - Direction
     - Minimum
     - Typical
     - Maximum
     - Notes
   * - vdd
     - supply
     - input
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - one supply for the LO path, cells and arrays
   * - vss
     - ground
     - input
     - –
     - 0 V
     - –
     - substrate and return
   * - lo_in
     - analog
     - input
     - –
     - 600 mV pp
     - –
     - 2.44 GHz, AC coupled and self-biased on chip, from a 50 ohm source
   * - rf_p, rf_n
     - analog
     - output
     - –
     - 100 ohm
     - –
     - differential load between the two pins
   * - code[5:0]
     - digital
     - input
     - 0
     - –
     - 63
     - synchronous to clk_amp; codes 33 to 63 act as 32
   * - clk_amp
     - digital
     - input
     - –
     - 16 MHz
     - –
     - amplitude clock, rising edge
   * - rst_n
     - digital
     - input
     - –
     - –
     - –
     - active low, asserts asynchronously, released in step with clk_amp

Decoder
-------

rtl/decoder.sv is the amplitude decoder, synthesised with the kit's sky130_fd_sc_hd cells. Both registers
reset asynchronously on rst_n low.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Register
     - Width
     - Contents
   * - code_q
     - 6
     - the code, taken on each rising edge of clk_amp
   * - en
     - 32
     - the thermometer of code_q: en[k] is 1 when code_q is above k, so codes 33 to 63 enable all 32 cells

Each enable leaves its own flip-flop through one buffer, with no gate after it, because a cell samples its
enable at the end of its own LO pulse, at any moment against clk_amp. The enables therefore change only on
clk_amp edges, two edges after the code.

Through the stock OpenROAD flow for sky130hd with a 62.5 ns clock, the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries and a 5% derate, the decoder takes 195 cells, well taps included, on a
3,416 um² core. It routes with no violation, with setup slack of 47.5 and 49.0 ns and hold slack of 0.28
and 0.15 ns at the slow and fast corners (flow bench of the whole sign-off run).

Default conditions
------------------

Unless a figure says otherwise it is taken with vdd = 1.8 V at 27 C (corner tt), the LO as a 600 mV
peak-to-peak trapezoid at 2.44 GHz with 41 ps edges from 50 ohm, the supply fed through 0.2 ohm and 1 nH of
package, a 100 ohm differential load, and the enables held static. The other corners are ss at 1.62 V and
125 C (ss_hot), ss at 1.62 V and -40 C (ss_cold), and ff at 1.98 V and -40 C (ff_cold), each with the kit's
matching resistor and capacitor corner. rx is 32 ohm.

Figures
-------

The table is written by ``python3 -m coilpa.results`` from the last whole ``signoff run
signoff/coilpa.toml`` (the run named in the README's results section). E marks a transistor figure
simulated with array_side extracted from its layout in the same run (the other blocks are schematics with
junction areas and estimated wire loads), S one on schematics alone, M a figure of the real-number model
with its parameters from block runs of that run, M/E the model against the transistors with the array
extracted, RTL a figure of the decoder's Icarus bench, and flow one of the OpenROAD flow. A range is the
spread over mismatch samples, "N of 3 runs" the spread over the runs that gave a figure where some gave
none, and "open" a row with no figure in that run (see Known limits).

.. figures begin

.. csv-table:: Figures of the whole sign-off run (written by ``python3 -m coilpa.results``)
   :header: Row, Limit, Unit, tt, ss_hot, ss_cold, ff_cold

   "function_typical", "≥ 5 and ≤ 7", "dB", "5.612 E", "–", "–", "–"
   "function", "≥ 5 and ≤ 7", "dB", "5.612 E", "4.764 E", "4.633 E", "5.786 E"
   "pout_full", "≥ 8", "dBm", "12.84 E", "9.361 E", "9 E", "13.95 E"
   "hd3_full", "≤ -25", "dBc", "-53.34 E", "-40.83 E", "-36.6 E", "-36 E"
   "efficiency_full", "≥ 20", "%", "21.77 E", "14.4 E", "14.69 E", "22.33 E"
   "supply_power_full", "≤ 90", "mW", "88.43 E", "–", "–", "–"
   "rx_peak", "≤ 30", "%", "54.79 E", "–", "–", "–"
   "dnl", "≤ 0.5", "LSB", "0.1009 to 0.1301 M", "0.1993 to 0.2936 M", "0.2805 to 0.3751 M", "0.05607 to 0.06024 M"
   "inl", "≤ 1", "LSB", "0.6853 to 0.8816 M", "1.331 to 1.914 M", "1.86 to 2.56 M", "0.4021 to 0.4401 M"
   "model_agreement", "≤ 0.5", "dB", "0.02621 M/E", "0.4561 M/E", "0.2009 M/E", "0.04519 M/E"
   "startup", "≤ 1000", "ns", "153 E", "183.3 E", "187 E", "131.2 E"
   "decoder_bench", "≤ 0", "codes", "0 RTL", "–", "–", "–"
   "decoder_reset", "≤ 0", "outputs", "0 RTL", "–", "–", "–"
   "flow_routing", "≤ 0", "violations", "0 flow", "–", "–", "–"
   "flow_setup_slow", "≥ 0", "ns", "47.49 flow", "–", "–", "–"
   "flow_hold_slow", "≥ 0", "ns", "0.2849 flow", "–", "–", "–"
   "flow_setup_fast", "≥ 0", "ns", "49.04 flow", "–", "–", "–"
   "flow_hold_fast", "≥ 0", "ns", "0.1548 flow", "–", "–", "–"
   "pout_stretch (stretch)", "≥ 10", "dBm", "12.84 E", "9.361 E", "9 E", "13.95 E"
   "efficiency_half_stretch (stretch)", "≥ 15", "%", "10.52 E", "7.808 E", "8.126 E", "10.7 E"
   "cell_walk_pulse", "≥ 0.4", "T", "0.3975 E", "0.1965 E", "0 E", "0.407 E"
   "cell_walk_crowbar", "≤ 5", "fC", "0.9044 E", "0.8704 E", "0.01177 E", "1.746 E"
   "codestep_pulse", "≥ 0.4", "T", "0.3457 E", "–", "0.1461 E", "–"
   "codestep_crowbar", "≤ 5", "fC", "1.282 E", "–", "0.0293 E", "–"
   "codestep_settle", "≤ 12", "periods", "5 E", "–", "7 E", "–"
   "cell_dead_time_rise", "≥ 0 and ≤ 20", "ps", "11.62 to 12.92 E, 3 of 3 runs", "14.05 to 16.03 E, 2 of 3 runs", "22.67 E, 1 of 3 runs", "9.388 to 10.29 E, 3 of 3 runs"
   "cell_dead_time_fall", "≥ 0 and ≤ 20", "ps", "7.939 to 9.231 E, 3 of 3 runs", "17.53 to 23.98 E, 2 of 3 runs", "20.73 E, 1 of 3 runs", "5.015 to 5.991 E, 3 of 3 runs"
   "cell_phase_width", "≥ 0.42 and ≤ 0.56", "T", "0.4877 to 0.5114 E, 3 of 3 runs", "0.4636 to 0.5142 E, 2 of 3 runs", "0.5776 E, 1 of 3 runs", "0.4955 to 0.5081 E, 3 of 3 runs"
   "cell_line_swing", "≥ 0.9", "vdd", "1.01 to 1.014 E, 3 of 3 runs", "0.9437 to 0.9634 E, 2 of 3 runs", "0.9112 E, 1 of 3 runs", "1.031 E, 3 of 3 runs"
   "cell_crowbar", "≤ 5", "fC", "1.399 to 1.461 E, 3 of 3 runs", "0.5914 to 1.233 E, 2 of 3 runs", "0.2196 E, 1 of 3 runs", "2.467 to 2.909 E, 3 of 3 runs"
   "cell_gate_edge", "≤ 100", "ps", "65.07 to 66.6 E, 3 of 3 runs", "77.86 to 81.66 E, 2 of 3 runs", "85.46 E, 1 of 3 runs", "54.62 to 55.19 E, 3 of 3 runs"
   "unit_cap_mismatch (stretch)", "≤ 1", "%", "0.07334 to 0.09625 S", "–", "–", "–"
   "step_linear", "≥ 5.8 and ≤ 6.2", "dB", "5.612 E", "4.764 E", "4.633 E", "5.786 E"

.. figures end

.. figure:: corners.png

   Output power, HD3 and efficiency at full code over the corners (transistors, array extracted, top bench
   of the whole sign-off run). The dashed lines are the specification's limits.

.. figure:: amam.png

   Output amplitude against code with the endpoint line, and output power and efficiency against code
   (model, amam bench of the whole sign-off run, mismatch sample 1 of each corner).

.. figure:: rxsweep.png

   Total efficiency against rx at tt, full code, with the closed-form rx,opt (transistors, array extracted,
   rxsweep bench of the whole sign-off run).

Integration
-----------

Decoupling
   The amplifier carries its own damped decoupling, 100 pF bare and 400 pF behind 2 ohm, which brings the
   supply's resonance with a 1 nH, 0.2 ohm package to 263 MHz with a damping ratio of 0.56. Without the
   damped branch the package rings near 500 MHz with a damping ratio of 0.03. A package with more inductance
   needs the damping resistor recomputed near sqrt(L/C).

LO level
   lo_in is AC coupled through 200 fF into a self-biased inverter, so no bias is applied from outside. Every
   bench drives 600 mV peak to peak from 50 ohm, and no other level was simulated.

Code timing
   The decoder registers the code on the rising edge of clk_amp and then registers the thermometer, so the
   enables follow a code two clk_amp edges after it is applied. Each cell takes its new enable at the end of
   its own LO pulse, so that an enable change never lands inside that cell's pulse. The output settles
   within 5 LO periods at tt and 7 at ss_cold after a step from code 16 to 32 (codestep bench of the whole
   sign-off run, transistors, array extracted), far inside one 62.5 ns clk_amp period.

Reset
   rst_n low clears every enable within one flip-flop delay and with no clock. All plates are then held at
   ground, as at code 0, while the LO keeps running. The decoder's reset test shows no
   unknown enable from reset assertion until after the first clk_amp edge that follows the release.

Start-up
   The LO buffer is the only self-biased block. From the start of a 200 ns supply ramp with the LO running,
   the buffer output is rail to rail with 45 to 55% duty and every phase line toggles after 131 to 187 ns
   over the corners (startup bench of the whole sign-off run, transistors), against 1 µs in the
   specification. A code change before that time was not simulated.

Known limits
------------

The rows below are missed or have no figure in the whole sign-off run. signoff/pending holds each with its
best figure and the recorded attempts in runs/.

.. pending begin

.. list-table:: Open rows (from signoff/pending, written by ``python3 -m coilpa.results``)
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Best figure and attempts
   * - function
     - met at tt (5.61 dB, E) and ff_cold (5.79 dB, E); missed at ss_hot (4.76 dB, E) and ss_cold (4.63 dB, E) against 5 to 7 dB; runs/08 met it at every corner (5.56 to 5.84 dB, E) with a faster gating pull-up that took 98 mW at tt against the 90 mW row; the slow-corner switch pulse is shortened by the gating NOR's series pull-up; 4 recorded attempts (runs/01, runs/04, runs/08, runs/09)
   * - efficiency_full
     - met at tt (21.77%, E) and ff_cold (22.33%, E); missed at ss_hot (14.40%, E) and ss_cold (14.69%, E) against 20%; best at ss_hot 21.35% (runs/08, E), which misses supply_power_full at tt (101.8 mW); best meeting every other row 15.46% (runs/07, E); 6 recorded attempts (runs/01, runs/03, runs/04, runs/05, runs/08, runs/09)
   * - rx_peak
     - best 42.3%, a bound at the 49 ohm end of the sweep (runs/05, half switches, schematic); revision 2 as built gives 54.8%, a bound, because rx,opt lies near 108 ohm, outside (0, RL/2); the half-circuit finds no design with the peak within 30% of rx,opt and 20% at ss_hot; 3 recorded attempts (runs/04, runs/05, runs/07)
   * - step_linear
     - missed at every corner against 5.8 to 6.2 dB: tt 5.61, ss_hot 4.76, ss_cold 4.63, ff_cold 5.79 dB (E); best 5.80 dB at tt and 5.84 dB at ff_cold with the faster gating pull-up of runs/08 (E), which misses the 90 mW row; 3 recorded attempts (revision 2 as built, runs/08, runs/09)
   * - inl
     - met at tt (0.69 to 0.88 LSB, M) and ff_cold (0.40 to 0.44 LSB, M); missed at ss_hot (1.33 to 1.91 LSB, M) and ss_cold (1.86 to 2.56 LSB, M) against 1 LSB, worst at codes 18 and 19; the model, within 0.46 dB of the transistors at codes 8, 16 and 32 at ss_hot (agree), carries the same compression that step_linear misses (4.76 and 4.63 dB from code 16 to 32 at the slow corners, E); best 0.54 to 0.81 LSB at ss_hot and 0.89 to 1.28 LSB at ss_cold (M, samples 1 and 2) with the wider gating NOR pull-up of runs/10, which takes 97.3 mW at tt against the 90 mW row; 1 recorded attempt (runs/10), and 3 at step_linear (revision 2 as built, runs/08, runs/09) with the same lever
   * - cell_dead_time_rise
     - cells 0 and 16 of each side in 3 samples a corner: met at tt (5.1 to 12.9 ps), ss_hot (4.9 to 16.0 ps) and ff_cold (5.3 to 10.3 ps) (E); missed at ss_cold sample 1 (5.1 to 22.7 ps, worst in cell 16 of the positive side) against 0 to 20 ps; ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; 2 recorded attempts (runs/08, runs/09)
   * - cell_dead_time_fall
     - cells 0 and 16 of each side in 3 samples a corner: met at tt (4.3 to 9.2 ps) and ff_cold (2.4 to 6.0 ps) (E); missed at ss_hot (11.2 to 24.0 ps) and ss_cold sample 1 (5.8 to 20.7 ps) against 0 to 20 ps; ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; mismatch spreads the slow corners by about 10 ps; 2 recorded attempts (runs/08, runs/09)
   * - cell_phase_width
     - cells 0 and 16 of each side in 3 samples a corner: met at tt (0.471 to 0.511 T), ss_hot (0.453 to 0.514 T) and ff_cold (0.470 to 0.508 T) (E); missed at ss_cold sample 1 (0.505 to 0.578 T, widest on the negative side's line) against 0.42 to 0.56 T; ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; 2 recorded attempts (runs/08, runs/09)
   * - cell_line_swing
     - cells 0 and 16 of each side in 3 samples a corner: met in every run that gives a figure (at least 0.911 of vdd, ss_cold sample 1, E); ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; 2 recorded attempts (runs/08, runs/09)
   * - cell_crowbar
     - cells 0 and 16 of each side in 3 samples a corner: met in every run that gives a figure: at most 1.46 fC at tt, 1.23 fC at ss_hot, 0.22 fC at ss_cold and 2.91 fC at ff_cold (E); ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; 2 recorded attempts (runs/08, runs/09)
   * - cell_gate_edge
     - cells 0 and 16 of each side in 3 samples a corner: met in every run that gives a figure: at most 66.6 ps at tt, 81.7 ps at ss_hot, 85.5 ps at ss_cold and 55.2 ps at ff_cold (E); ss_hot sample 2 (cell 0 of the negative side) and ss_cold samples 2 and 3 (cell 0 of the positive side) give no figure, because a switch-gate edge there does not pass both 10% and 90% of vdd within its period; 2 recorded attempts (runs/08, runs/09)
   * - cell_walk_pulse
     - walking cells 0, 8, 16 and 24 at once: missed at tt (0.3975 T, cell 24, E), ss_hot (0.197 T, E) and ss_cold (0, a runt, E) against 0.4 T; met at ff_cold (0.407 T, E); the one-cell walk gave 0.3996 T at tt and 0.410 T at ff_cold; the walk's crowbar charge is met at every corner (at most 1.75 fC); the plate's time above half supply also reads the loaded switch's drop, which is largest at the slow corners, and at tt the steady pulse sits at the limit; 0 recorded attempts
   * - codestep_pulse
     - missed at tt (0.346 T, E) and ss_cold (0.148 T, E) against 0.4 T; the plates of steadily enabled cells also spend less than 0.4 T above half supply, because the loaded switch drops part of the supply while it carries the tank current, so this measure reads the switch's drop as well as any runt; crowbar charge and settling are met (at most 1.30 fC, 5 and 7 periods); 0 recorded attempts

.. pending end
