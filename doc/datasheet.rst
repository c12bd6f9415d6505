coilpa datasheet
================

coilpa is a differential switched-capacitor RF power amplifier for the Bluetooth LE transmitter of a wireless
microcontroller, on SKY130 1.8 V devices. In simulation (transistors, array extracted, LO as below) it delivers
at least +8 dBm at 2.44 GHz into a 100 ohm differential antenna port at six corners with nominal devices (the
four below and slow devices at 1.62 V with the low resistor and capacitor corner at -40 and 125 C), at the
eight crossings of 1.62 and 1.98 V with -40 and 125 C for typical and fast devices, and in three mismatch
samples at ss_hot, ss_cold and the two low-passive corners, with at least 20% efficiency at full code in
every one of these runs. Slow devices at 1.98 V and the top bench with mismatch at tt and ff_cold were not
run. A 6-bit amplitude code, registered on a 16 MHz amplitude
clock, sets the output power in 32 equal capacitor steps.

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
the termination rx of 44 ohm. A disabled cell holds its plate at ground, so the tank sees the same capacitance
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
     - 2.44 GHz from a 50 ohm source, AC coupled and self-biased on chip; characterized as a trapezoid with
       41 ps edges, and a sine of the same level shown to work at the six corners (see LO level)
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
matching resistor and capacitor corner, and ss at 1.62 V with the low resistor and capacitor corner at 125 C
(ss_hot_lowrc) and -40 C (ss_cold_lowrc). rx is 44 ohm.

Figures
-------

The table is written by ``python3 -m coilpa.results`` from the last whole ``signoff run signoff/coilpa.toml``
(the run named in the README's results section). E marks a transistor figure simulated with array_side
extracted from its layout in the same run (the other blocks are schematics with junction areas and estimated
wire loads), S one on schematics alone, M a figure of the real-number model with its parameters from block
runs of that run, M/E the model against the transistors with the array extracted, RTL a figure of the
decoder's Icarus bench, and flow one of the OpenROAD flow. A range is the spread over mismatch samples or over
the crossings of supply and temperature that a row names, "N of 3 runs" the spread over the runs that gave a
figure where some gave none, and "open" a row with no figure in that run (see Known limits).

.. figures begin

.. csv-table:: Figures of the whole sign-off run (written by ``python3 -m coilpa.results``)
   :header: Row, Limit, Unit, tt, ss_hot, ss_cold, ff_cold, ss_hot_lowrc, ss_cold_lowrc

   "function_typical", "≥ 5 and ≤ 7", "dB", "5.898 E", "–", "–", "–", "–", "–"
   "function", "≥ 5 and ≤ 7", "dB", "5.898 E", "6.022 E", "5.886 E", "5.877 E", "5.947 E", "5.827 E"
   "pout_full", "≥ 8", "dBm", "12.69 E", "11.17 E", "11.26 E", "13.49 E", "10.65 E", "10.81 E"
   "hd3_full", "≤ -25", "dBc", "-40.12 E", "-30.48 E", "-30.89 E", "-27.22 E", "-27.48 E", "-27.71 E"
   "efficiency_full", "≥ 20", "%", "24.13 E", "22.5 E", "24.06 E", "23.99 E", "20.32 E", "22.01 E"
   "supply_power_full", "≤ 90", "mW", "77.05 E", "–", "–", "–", "–", "–"
   "rx_peak", "≤ 30", "%", "63.39 E", "–", "–", "–", "–", "–"
   "dnl", "≤ 0.5", "LSB", "0.0416 to 0.04598 M", "0.04291 to 0.05572 M", "0.09005 to 0.1079 M", "0.03535 to 0.03794 M", "–", "–"
   "inl", "≤ 1", "LSB", "0.2243 to 0.2481 M", "0.1506 to 0.2175 M", "0.4555 to 0.5748 M", "0.2336 to 0.2487 M", "–", "–"
   "model_agreement", "≤ 0.5", "dB", "0.02771 M/E", "0.07819 M/E", "0.06233 M/E", "0.01784 M/E", "0.03529 M/E", "0.05223 M/E"
   "startup", "≤ 1000", "ns", "157.9 E", "183.8 E", "187.5 E", "137.4 E", "184.6 E", "189.1 E"
   "decoder_bench", "≤ 0", "codes", "0 RTL", "–", "–", "–", "–", "–"
   "decoder_reset", "≤ 0", "outputs", "0 RTL", "–", "–", "–", "–", "–"
   "flow_routing", "≤ 0", "violations", "0 flow", "–", "–", "–", "–", "–"
   "flow_setup_slow", "≥ 0", "ns", "47.49 flow", "–", "–", "–", "–", "–"
   "flow_hold_slow", "≥ 0", "ns", "0.2849 flow", "–", "–", "–", "–", "–"
   "flow_setup_fast", "≥ 0", "ns", "49.04 flow", "–", "–", "–", "–", "–"
   "flow_hold_fast", "≥ 0", "ns", "0.1548 flow", "–", "–", "–", "–", "–"
   "pout_stretch (stretch)", "≥ 10", "dBm", "12.69 E", "11.17 E", "11.26 E", "13.49 E", "10.65 E", "10.81 E"
   "efficiency_half_stretch (stretch)", "≥ 15", "%", "10.55 E", "9.307 E", "10.37 E", "10.67 E", "8.733 E", "9.776 E"
   "cell_walk_pulse", "≥ 0.4", "T", "0.4966 E", "0.387 E", "0.4572 E", "0.4884 E", "0.4429 E", "0.3616 E"
   "cell_walk_crowbar", "≤ 5", "fC", "1.149 E", "0.8008 E", "0.3545 E", "1.358 E", "1.1 E", "0.3765 E"
   "codestep_pulse", "≥ 0.4", "T", "0.4946 E", "–", "0.447 E", "–", "–", "–"
   "codestep_crowbar", "≤ 5", "fC", "1.677 E", "–", "0.3085 E", "–", "–", "–"
   "codestep_settle", "≤ 12", "periods", "3 E", "–", "6 E", "–", "–", "–"
   "cell_dead_time_rise", "≥ 0 and ≤ 20", "ps", "-1.575 to 8.437 E", "-3.665 to 12.36 E", "-15.05 to 6.404 E", "6.165 to 12.8 E", "–", "–"
   "cell_dead_time_fall", "≥ 0 and ≤ 20", "ps", "-2.941 to 5.499 E", "2.416 to 15.11 E", "0.8355 to 12.61 E", "-2.815 to 2.661 E", "–", "–"
   "cell_on_time", "≥ 0.45 and ≤ 0.55", "T", "0.4996 to 0.5306 E", "0.4504 to 0.503 E", "0.4633 to 0.5137 E", "0.4942 to 0.5207 E", "–", "–"
   "cell_gate_swing", "≤ 0.05", "vdd", "-0.01767 to -0.01632 E", "-0.01682 to -0.01441 E", "-0.02653 to -0.0194 E", "-0.01649 to -0.01582 E", "–", "–"
   "cell_hold_margin", "≥ 20", "ps", "124.9 to 127.7 E", "-199 to -189.4 E", "-172.8 to -164.4 E", "89.57 to 91.74 E", "–", "–"
   "cell_phase_width", "≥ 0.45 and ≤ 0.56", "T", "0.5097 to 0.5245 E", "0.4672 to 0.5064 E", "0.4664 to 0.5066 E", "0.5023 to 0.517 E", "–", "–"
   "cell_line_swing", "≥ 0.9", "vdd", "1.013 E", "0.7814 to 0.8291 E", "0.912 to 0.9175 E", "1.03 E", "–", "–"
   "cell_crowbar", "≤ 5", "fC", "0.6969 to 0.8441 E", "1.619 to 2.192 E", "0.3265 to 0.6996 E", "1.424 to 1.719 E", "–", "–"
   "cell_gate_edge", "≤ 100", "ps", "67.47 to 68.01 E", "88.74 to 90.72 E", "87.8 to 90.63 E", "53.95 to 54.29 E", "–", "–"
   "unit_cap_mismatch (stretch)", "≤ 1", "%", "0.08203 to 0.1077 S", "–", "–", "–", "–", "–"
   "pout_full_mismatch", "≥ 8", "dBm", "–", "11.06 to 11.14 E", "11.07 to 11.17 E", "–", "10.59 to 10.63 E", "10.68 to 10.73 E"
   "hd3_full_mismatch", "≤ -25", "dBc", "–", "-31.12 to -30.62 E", "-31.86 to -31.26 E", "–", "-27.88 to -27.56 E", "-28.46 to -28.15 E"
   "efficiency_full_mismatch", "≥ 20", "%", "–", "22.1 to 22.4 E", "23.26 to 23.67 E", "–", "20.08 to 20.24 E", "21.46 to 21.67 E"
   "pout_full_crossings", "≥ 8", "dBm", "11.29 to 13.82 E", "–", "–", "11.14 to 13.49 E", "–", "–"
   "hd3_full_crossings", "≤ -25", "dBc", "-40.4 to -40.27 E", "–", "–", "-27.47 to -27.22 E", "–", "–"
   "efficiency_full_crossings", "≥ 20", "%", "21.96 to 25.54 E", "–", "–", "20.71 to 23.99 E", "–", "–"
   "step_linear", "≥ 5.8 and ≤ 6.2", "dB", "5.898 E", "6.022 E", "5.886 E", "5.877 E", "5.947 E", "5.827 E"

.. figures end

.. figure:: corners.png

   Output power, HD3 and efficiency at full code at the six corners with nominal devices (transistors, array
   extracted, top bench of the whole sign-off run); the crossings and mismatch samples are in the table
   above. The dashed lines are the specification's limits.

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
   figures are taken with the drive of every bench: a 600 mV peak-to-peak trapezoid with 41 ps edges (10 to
   90%) from 50 ohm. A 600 mV peak-to-peak sine from 50 ohm was also run at code 32 at the six corners with
   nominal devices and met pout_full, hd3_full and efficiency_full: 12.69 dBm and 24.1% at tt, 11.14 dBm and
   22.4% at ss_hot, 11.21 dBm and 23.9% at ss_cold, 13.49 dBm, -27.2 dBc and 24.0% at ff_cold, 10.64 dBm and
   20.3% at ss_hot_lowrc, 10.76 dBm and 21.8% at ss_cold_lowrc (transistors, array extracted: the top bench's
   decks of the whole sign-off run with the LO source made a sine, FFT of the last 7 of the 8 saved periods).
   No other level or edge, and no sine at the crossings or with mismatch, was run.

Code timing
   The decoder registers the code on the rising edge of clk_amp and then registers the thermometer, so the
   enables follow a code two clk_amp edges after it is applied. Each cell takes its new enable at the end of
   its own LO pulse, so that an enable change is meant to land between that cell's pulses. At ss_hot and
   ss_cold the registered enable still changes after the next pulse has started (hold margin of -199 to
   -164 ps, cell bench), so the first pulse after a change can be shortened or partial at the slow corners:
   0.447 T at ss_cold after a step from code 16 to 32 (codestep bench of the whole sign-off run), 0.390 T at
   ss_hot and a partial pulse at ss_cold_lowrc (the same bench run alone at those corners), and pulses of
   0.387 T at ss_hot and 0.362 T at ss_cold_lowrc in the enable walk. The output settles within 3 LO periods
   at tt and 6 at ss_cold after that step (codestep bench of the whole sign-off run, transistors, array
   extracted), inside one 62.5 ns clk_amp period.

Reset
   rst_n low clears every enable within one flip-flop delay and with no clock. All plates are then held at
   ground, as at code 0, while the LO keeps running. The decoder's reset test shows no
   unknown enable from reset assertion until after the first clk_amp edge that follows the release.

Start-up
   The LO buffer is the only self-biased block. From the start of a 200 ns supply ramp with the LO running,
   the buffer output is rail to rail with 45 to 55% duty and every phase line toggles after 137 to 189 ns
   over the six corners (startup bench of the whole sign-off run, transistors), against 1 µs in the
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
     - 63.4% at tt, a bound at the 49 ohm end of the sweep (E): rx,opt is near 134 ohm at s = 0.80, outside (0, RL/2); 51.4%, a bound, with the 61.4 fF unit of runs/31 (left out for the enable walk at ss_cold); best 36.3%, a bound, at a larger unit C with rx = 28 ohm (runs/13, E), which takes 106.9 mW at tt against the 90 mW row; 4 recorded attempts (runs/04, runs/05, runs/07, runs/13)
   * - cell_walk_pulse
     - met at tt (0.497 T), ss_cold (0.457 T), ff_cold (0.488 T) and ss_hot_lowrc (0.443 T); missed at ss_hot (0.387 T) and ss_cold_lowrc (0.362 T) against 0.4 T (E): the registered enable changes after the next pulse has started at the slow corners (see cell_hold_margin), and the walk's enable edges reach one cell inside that window; the better-matched LO buffer of runs/36 moves the pulse edges 15 to 30 ps earlier, which moved the miss from ss_cold (0.271 T before) to ss_hot (0.455 T before) and ss_cold_lowrc (0.443 T before); crowbar met everywhere (at most 1.36 fC); 2 recorded attempts (runs/15, runs/16)
   * - cell_hold_margin
     - met at tt (124.9 to 127.7 ps) and ff_cold (89.6 to 91.7 ps); missed at ss_hot (-199.0 to -189.4 ps) and ss_cold (-172.8 to -164.4 ps) against 20 ps (E): the register line rises after the pulse line falls and the register's delay adds to it, so the enable changes early in the next pulse; 2 recorded attempts (runs/15, runs/16)
   * - cell_dead_time_rise
     - met at ff_cold (6.2 to 12.8 ps); missed at tt (-1.6 to 8.4 ps), ss_hot (-3.7 to 12.4 ps) and ss_cold (-15.1 to 6.4 ps) against 0 to 20 ps (E), while the crowbar charge stays at most 2.2 fC; 2 recorded attempts at revision 2 (runs/08, runs/09)
   * - cell_dead_time_fall
     - met at ss_hot (2.4 to 15.1 ps) and ss_cold (0.8 to 12.6 ps); missed at tt (-2.9 to 5.5 ps) and ff_cold (-2.8 to 2.7 ps) against 0 to 20 ps (E), while the crowbar charge stays at most 2.2 fC; 2 recorded attempts at revision 2 (runs/08, runs/09)
   * - cell_line_swing
     - met at tt (1.01), ss_cold (0.912 to 0.918) and ff_cold (1.03); missed at ss_hot (0.781 to 0.829 of vdd) against 0.9 (E); 1 recorded attempt (runs/11 second pass)
   * - cell_skew_reversed
     - the fault is aimed at cell_crowbar; with the patch the cell bench finds no NMOS turn-off in a measured period in some runs (6 of 12 in the fault stage of the whole sign-off run: the three at ss_cold and the three at ss_hot), so the row gives no figure there and signoff cannot count a catch; in that stage the runs that gave figures (tt and ff_cold) read rising dead times of -22 to -68 ps and 72 to 125 fC a period, against 5 fC

.. pending end
