coilpa datasheet
================

coilpa is a differential switched-capacitor RF power amplifier for the Bluetooth LE transmitter of a wireless
microcontroller, on SKY130 1.8 V devices. It delivers at least +8 dBm at 2.44 GHz into a 100 ohm differential
antenna port, and a 6-bit amplitude code, registered on a 16 MHz amplitude clock, sets the output power in 32
equal capacitor steps.

Description
-----------

A self-biased inverter buffer squares the LO: two AC-coupled, self-biased inverter stages and a squaring
inverter into two inverter chains for clk and clk_b. A cross-coupled NAND pair splits it into two phases half a
period apart, one for each side of the differential array. Each phase reaches its lines through a first stage
whose stacked pull-down repeats the NAND's fall, so that the pulse keeps about half a period. Each side has a
pulse line, high during its phase, and a register line, its complement one stage later. Each side has 32 unit
cells. A cell captures its enable in a static master-slave register at the end of its own pulse, gates the pulse
line with a NAND, and drives a CMOS inverter switch on the bottom plate of a 51.2 fF MIM capacitor through two
inverters skewed for break-before-make and a final driver. The top plates of a side meet at one node, with a
shunt coil L1 to ground of 1.7 times the value that tunes the array's 32 units at the carrier. A series branch
of L2 in parallel with a trap capacitor C3, resonant at the third harmonic, and a shunt Cm transform the load to
the termination rx of 42 ohm. A disabled cell holds its plate at ground, so the tank sees the same capacitance
at every code and the output amplitude follows the number of enabled cells. The decoder turns the binary code
into the 32 enables, one per cell pair, each from its own flip-flop.

The design method is that of "Design optimization guidelines for a class of RF switched-capacitor power
amplifiers" (Sections 2 and 3).

.. code-block:: text

   code[5:0], clk_amp, rst_n ─ decoder ─ en[31:0] ─────────────┐
                                                               ↓
   lo_in ─ lo_buffer ─ phase_gen ─ ph_a, ph_a_n ─ 32 × cell_gating ─ array_side (+) ─ top_p ─┐
                                 └ ph_b, ph_b_n ─ 32 × cell_gating ─ array_side (−) ─ top_n ─┤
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
     - 2.44 GHz trapezoid with 41 ps edges from a 50 ohm source, AC coupled and self-biased on chip; a sine of
       the same level fails at ss_cold (see LO level)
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
matching resistor and capacitor corner. rx is 42 ohm.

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

   "function_typical", "≥ 5 and ≤ 7", "dB", "5.831 E", "–", "–", "–"
   "function", "≥ 5 and ≤ 7", "dB", "5.831 E", "5.881 E", "5.577 E", "5.822 E"
   "pout_full", "≥ 8", "dBm", "12.7 E", "11.13 E", "11.32 E", "13.2 E"
   "hd3_full", "≤ -25", "dBc", "-43.02 E", "-32.96 E", "-35.83 E", "-29.67 E"
   "efficiency_full", "≥ 20", "%", "22.16 E", "20.34 E", "22.11 E", "21.3 E"
   "supply_power_full", "≤ 90", "mW", "84.11 E", "–", "–", "–"
   "rx_peak", "≤ 30", "%", "63.39 E", "–", "–", "–"
   "dnl", "≤ 0.5", "LSB", "0.04791 to 0.05241 E, 5 of 5 runs", "0.06138 to 0.1431 E, 5 of 5 runs", "0.1195 to 0.151 E, 4 of 5 runs", "0.04278 to 0.04474 E, 5 of 5 runs"
   "inl", "≤ 1", "LSB", "0.3129 to 0.3461 E, 5 of 5 runs", "0.2941 to 0.9082 E, 5 of 5 runs", "0.7124 to 0.9694 E, 4 of 5 runs", "0.3194 to 0.3284 E, 5 of 5 runs"
   "model_agreement", "≤ 0.5", "dB", "0.03775 M/E", "0.08289 M/E", "0.2369 M/E", "0.01993 M/E"
   "startup", "≤ 1000", "ns", "155 E", "184.9 E", "191.9 E", "134.9 E"
   "decoder_bench", "≤ 0", "codes", "0 RTL", "–", "–", "–"
   "decoder_reset", "≤ 0", "outputs", "0 RTL", "–", "–", "–"
   "flow_routing", "≤ 0", "violations", "0 flow", "–", "–", "–"
   "flow_setup_slow", "≥ 0", "ns", "47.49 flow", "–", "–", "–"
   "flow_hold_slow", "≥ 0", "ns", "0.2849 flow", "–", "–", "–"
   "flow_setup_fast", "≥ 0", "ns", "49.04 flow", "–", "–", "–"
   "flow_hold_fast", "≥ 0", "ns", "0.1548 flow", "–", "–", "–"
   "pout_stretch (stretch)", "≥ 10", "dBm", "12.7 E", "11.13 E", "11.32 E", "13.2 E"
   "efficiency_half_stretch (stretch)", "≥ 15", "%", "10.48 E", "9.225 E", "10.91 E", "10.03 E"
   "cell_walk_pulse", "≥ 0.4", "T", "0.5089 E", "0 E", "0.3465 E", "0.4926 E"
   "cell_walk_crowbar", "≤ 5", "fC", "1.277 E", "0.9954 E", "0.05875 E", "1.872 E"
   "codestep_pulse", "≥ 0.4", "T", "0.5088 E", "–", "0.4062 E", "–"
   "codestep_crowbar", "≤ 5", "fC", "2.323 E", "–", "0.04301 E", "–"
   "codestep_settle", "≤ 12", "periods", "4 E", "–", "11 E", "–"
   "cell_dead_time_rise", "≥ 0 and ≤ 20", "ps", "6.981 to 11.57 E, 3 of 3 runs", "7.792 to 18.17 E, 3 of 3 runs", "7.214 to 16.08 E, 2 of 3 runs", "4.944 to 8.235 E, 3 of 3 runs"
   "cell_dead_time_fall", "≥ 0 and ≤ 20", "ps", "-0.8633 to 3.873 E, 3 of 3 runs", "3.775 to 9.818 E, 3 of 3 runs", "7.381 to 8.827 E, 2 of 3 runs", "-0.1922 to 2.857 E, 3 of 3 runs"
   "cell_on_time", "≥ 0.45 and ≤ 0.55", "T", "0.5287 to 0.5579 E, 3 of 3 runs", "0.477 to 0.6843 E, 3 of 3 runs", "0.5843 to 0.5884 E, 2 of 3 runs", "0.5128 to 0.5262 E, 3 of 3 runs"
   "cell_gate_swing", "≤ 0.05", "vdd", "-0.01697 to -0.01615 E, 3 of 3 runs", "-0.01854 to 0.198 E, 3 of 3 runs", "-0.02208 to 0.01561 E, 2 of 3 runs", "-0.01455 to -0.01403 E, 3 of 3 runs"
   "cell_hold_margin", "≥ 20", "ps", "145.5 to 148.8 E, 3 of 3 runs", "-203.4 to -192.8 E, 3 of 3 runs", "-193.6 to -179.2 E, 2 of 3 runs", "106.2 to 111.6 E, 3 of 3 runs"
   "cell_phase_width", "≥ 0.45 and ≤ 0.56", "T", "0.5297 to 0.5526 E, 3 of 3 runs", "0.5074 to 0.5987 E, 3 of 3 runs", "0.5195 to 0.5255 E, 2 of 3 runs", "0.511 to 0.5223 E, 3 of 3 runs"
   "cell_line_swing", "≥ 0.9", "vdd", "1.014 to 1.015 E, 3 of 3 runs", "0.8166 to 0.8944 E, 3 of 3 runs", "0.9226 to 0.9265 E, 2 of 3 runs", "1.027 to 1.029 E, 3 of 3 runs"
   "cell_crowbar", "≤ 5", "fC", "1.528 to 1.811 E, 3 of 3 runs", "1.341 to 2.778 E, 3 of 3 runs", "0.09126 to 0.2297 E, 2 of 3 runs", "3.66 to 4.036 E, 3 of 3 runs"
   "cell_gate_edge", "≤ 100", "ps", "64.62 to 65.55 E, 3 of 3 runs", "82.25 to 204.9 E, 3 of 3 runs", "82.93 to 83.32 E, 2 of 3 runs", "52.88 to 53.31 E, 3 of 3 runs"
   "unit_cap_mismatch (stretch)", "≤ 1", "%", "0.08203 to 0.1077 S", "–", "–", "–"
   "step_linear", "≥ 5.8 and ≤ 6.2", "dB", "5.831 E", "5.881 E", "5.577 E", "5.822 E"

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
   lo_in is AC coupled through 200 fF into a self-biased inverter, so no bias is applied from outside. The
   figures need the drive of every bench: a 600 mV peak-to-peak trapezoid with 41 ps edges (10 to 90%) from
   50 ohm. No other level or edge was characterized. A 600 mV peak-to-peak sine from 50 ohm fails at ss_cold,
   with 10.35 dBm and 18.9% efficiency at code 32 against the 20% of the specification (transistors, array
   extracted, nominal devices: the top bench's ss_cold deck of the whole sign-off run with its LO source made
   a sine). The sine was not run at the other corners.

Code timing
   The decoder registers the code on the rising edge of clk_amp and then registers the thermometer, so the
   enables follow a code two clk_amp edges after it is applied. Each cell takes its new enable at the end of
   its own LO pulse, so that an enable change is meant to land between that cell's pulses. At ss_hot and
   ss_cold the registered enable still changes after the next pulse has started (hold margin of -180 to
   -203 ps, cell bench), so the first pulse after a change can be partial there. The output settles within
   4 LO periods at tt and 11 at ss_cold after a step from code 16 to 32 (codestep bench of the whole sign-off
   run, transistors, array extracted), inside one 62.5 ns clk_amp period.

Reset
   rst_n low clears every enable within one flip-flop delay and with no clock. All plates are then held at
   ground, as at code 0, while the LO keeps running. The decoder's reset test shows no
   unknown enable from reset assertion until after the first clk_amp edge that follows the release.

Start-up
   The LO buffer is the only self-biased block. From the start of a 200 ns supply ramp with the LO running,
   the buffer output is rail to rail with 45 to 55% duty and every phase line toggles after 135 to 192 ns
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
   * - rx_peak
     - 63.4% at tt, a bound at the 49 ohm end of the sweep (E): rx,opt is near 134 ohm at s = 0.80, outside (0, RL/2); best 36.3%, a bound, at a larger unit C with rx = 28 ohm (runs/13, E), which takes 106.9 mW at tt against the 90 mW row; 4 recorded attempts (runs/04, runs/05, runs/07, runs/13)
   * - dnl
     - met in 19 of 20 runs, at most 0.151 LSB (ss_cold sample 5, M); ss_cold sample 2 gives no figure: in agree's pulse block run the positive side's register line reaches only 0.84 of vdd and gp_pre stays above 0.37 V, so the switch never turns on, the pulse line's width being too sensitive to mismatch at the slow corners; 0 recorded attempts
   * - inl
     - met in 19 of 20 runs against 1 LSB: tt 0.31 to 0.35, ss_hot 0.29 to 0.91, ss_cold 0.71 to 0.97 (samples 1, 3, 4, 5), ff_cold 0.32 to 0.33 LSB (M); ss_cold sample 2 gives no figure (as dnl); 1 recorded attempt at revision 2 (runs/10)
   * - step_linear
     - met at tt (5.83 dB), ss_hot (5.88 dB) and ff_cold (5.82 dB); missed at ss_cold (5.58 dB, E) against 5.8 to 6.2 dB: the 11.52 um PMOS switch has 1.98 times the NMOS's large-signal on-resistance there, and a balanced 23 um PMOS takes 103 mW at tt (runs/14); 4 recorded attempts (runs/08, runs/09, runs/10 at revision 2, runs/14)
   * - cell_walk_pulse
     - met at tt (0.509 T) and ff_cold (0.493 T); missed at ss_hot (0, a partial pulse) and ss_cold (0.347 T) against 0.4 T (E): the registered enable changes after the next pulse has started at the slow corners (see cell_hold_margin); crowbar met everywhere (at most 1.87 fC); 2 recorded attempts (runs/15, runs/16)
   * - cell_hold_margin
     - met at tt (145.5 to 148.8 ps) and ff_cold (106.2 to 111.6 ps); missed at ss_hot (-203.4 to -192.8 ps) and ss_cold (-193.6 and -179.2 ps, samples 2 and 3) against 20 ps (E): the register line rises 82 ps after the pulse line falls at ss_cold and the register takes 146 ps more, so the enable changes 0.07 T into the next pulse; ss_cold sample 1 gives no figure (see cell_phase_width); 2 recorded attempts (runs/15, runs/16)
   * - cell_dead_time_rise
     - met at tt (2.8 to 11.6 ps), ss_hot (0.7 to 18.2 ps) and ff_cold (2.1 to 8.2 ps); missed at ss_cold (-6.1 to 16.1 ps, samples 2 and 3) against 0 to 20 ps (E); ss_cold sample 1 gives no figure (see cell_phase_width); 2 recorded attempts at revision 2 (runs/08, runs/09)
   * - cell_dead_time_fall
     - missed at every corner against 0 to 20 ps, by at most 7.4 ps: tt -5.2 to 3.9, ss_hot -7.4 to 9.8, ss_cold -4.3 to 8.8 (samples 2 and 3), ff_cold -3.2 to 2.9 ps (E); the gn_pre pull-down that keeps the NMOS gate from missing whole periods at ss_cold put the falling edge below 0 ps, while the crowbar charge stays at most 4.0 fC; ss_cold sample 1 gives no figure; 2 recorded attempts at revision 2 (runs/08, runs/09)
   * - cell_on_time
     - met at ff_cold (0.497 to 0.526 T); missed at tt (0.512 to 0.558 T), ss_hot (0.369 to 0.684 T, sample 1) and ss_cold (0.510 to 0.588 T) against 0.45 to 0.55 T (E): the pulse line is 0.51 to 0.55 T at tt and splits by side with mismatch at the slow corners; ss_cold sample 1 gives no figure; 1 recorded attempt (runs/17)
   * - cell_gate_swing
     - met at tt, ss_cold (samples 2 and 3) and ff_cold (each gate within 2.2% of its rails); missed at ss_hot sample 1 (a gate 0.198 of vdd from its rail) against 0.05 (E), where the positive side's pulse line is 0.44 to 0.60 T and swings 0.82 of vdd; ss_cold sample 1 gives no figure; 1 recorded attempt (runs/17)
   * - cell_phase_width
     - met at tt (0.514 to 0.553 T), ss_cold (0.507 to 0.526 T) and ff_cold (0.496 to 0.522 T); missed at ss_hot sample 1 (0.437 to 0.599 T) against 0.45 to 0.56 T (E): with mismatch the LO buffer's clk duty splits to 0.48/0.52 at the slow corners and the NAND pair and stretch stage widen that to 0.05 to 0.13 T between the sides; ss_cold sample 1 gives no figure because its pulse width moves from period to period (0.46 to 0.53 T) with 34 mV of supply ripple; 2 recorded attempts (runs/11 second pass, runs/17)
   * - cell_line_swing
     - met at tt (1.01), ss_cold (0.92 to 0.93) and ff_cold (1.03); missed at ss_hot (0.82 to 0.89 of vdd) against 0.9 (E); ss_cold sample 1 gives no figure; 1 recorded attempt (runs/11 second pass)
   * - cell_crowbar
     - met in every run that gives a figure (at most 4.04 fC, ff_cold, E); ss_cold sample 1 gives no figure (see cell_phase_width); 1 recorded attempt (runs/17)
   * - cell_gate_edge
     - met at tt (65.6 ps), ss_cold (83.3 ps) and ff_cold (53.3 ps); missed at ss_hot sample 1 (a gate that does not pass 10% and 90% of vdd within half a period, printed as 204.9 ps) against 100 ps (E); ss_cold sample 1 gives no figure; 1 recorded attempt (runs/17)
   * - unit_cap_wrong_size
     - the fault is aimed at dnl, which has no figure at ss_cold sample 2 without the fault (see coilpa:spec:dnl), so signoff cannot credit the catch; in revision 2's whole sign-off run it gave 1.84 to 2.07 LSB against 0.5 LSB at every corner and sample
   * - cell_skew_reversed
     - the fault is aimed at cell_crowbar, which has no figure at ss_cold sample 1 without the fault (see coilpa:spec:cell_crowbar), so signoff cannot credit the catch; in schematic block runs the patch gave dead times of -79 / -130 ps and 325 fC a period at tt, and 271 fC at ff_cold, against 5 fC

.. pending end
