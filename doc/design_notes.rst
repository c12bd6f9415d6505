Design notes
============

Each entry is a design failure met while building coilpa, with its cause and the fix. Attempts at a missed row
are files in runs/, each with a line here.

LO buffer and phase generator
-----------------------------

No phases, or one side latched off
   The first phase generators gave no pulses or held one side off. The kit's PMOS gives about 0.18 mA/um
   against 0.48 mA/um for the NMOS, so the loop delay came to 100 to 130 ps. Larger NANDs, a smaller RC and one
   shared first driver stage brought the loop back near 57 ps at tt.

Drivers shrank the phases
   With a fan-out of 4 to 5 and a p/n ratio of 2, a_n came out at 0.33 T and ph_a at 0.20 T. The drivers now
   have a p/n ratio of 2.5 and a taper near 3.

LO buffer stuck at ss_cold
   A pass gate that stood in for one inversion in the clk_b path does not conduct at mid-rail at 1.62 V. Two
   inverter chains with weak cross-coupled pairs replaced it.

Duty drift from supply bounce
   The clk duty moved between 43% and 53% once the phase generator was attached, because the 1 nH bond wire
   with no on-chip decoupling let the supply bounce by tenths of a volt at each line edge. The start-up bench
   now carries the damped decoupling of the whole circuit.

Phases lost at the slow corners
   The loop is 1.5 to 2 times slower at ss_hot and ss_cold, and pulses died there. Low-Vt NMOS in the NAND
   stack, a small PMOS on the delayed input and a stretching first driver stage restored them.

ph_n late against ph
   The ph_n path has one stage more and lagged by 35 to 45 ps at tt. A cross-coupled pair between the
   predrivers brought it to about 16 ps at tt, with 41 to 68 ps left on one edge at the slow corners.

Start-up measurement misread an edge at ff_cold
   A phase-line edge fell on the clk rising edge, so alternate cycles counted two edges and then none. Toggling
   is now judged with quarter-period margins and an edge-spacing check, with a test for each case.

Start-up run time at ff_cold
   The ff_cold start-up run took 203 CPU seconds at a 10 ps maximum step, over its 180 s budget. A 15 ps step
   brings every corner to 112 to 168 s.

Revision 2 phase generator
   Dummy line loads hid the real load. The first cut's loss of ph_n swing at ss_hot came from 0.57 pF of plain
   capacitors on each line; into real gating cells and 50 fF of wire the same driver reached both rails. The
   NAND pair lost its RC delay, and its outputs now drive the lines through a four-stage chain outside the loop.

Stretch stage tuning
   The first-cut stretch stage (0.5/2 um) behind a 1.5 um clock PMOS gave 0.51 to 0.57 T, because a slow a_n
   rise drove a stage with a high trip point. A 0.8/1.6 um stage gave 0.37 T at ss_hot, because slow taper
   edges shrank the pulse. A 3 um clock PMOS, a 0.75/3 um stage and a faster taper give 0.46 to 0.53 T.

Enable registers doubled the line load
   The enable register added clock gates on ph_n and the larger drivers widened the gating NOR, so each cell
   loads ph_n with 9.6 um of gate against 4.35 um before. ss_cold lost swing (0.90 of vdd), and the LO path
   rose to 11.45 mW at tt against its 8.5 mW budget. The final line stage became 24/80 um, with the PMOS more
   than three times the NMOS so that the end of the phase keeps up at ss_cold.

LO buffer duty trim withdrawn
   Each side's phase width follows the clk duty. A 7 um XMP2 balanced the sides with the earlier driver, but
   with the resized driver it gave 0.577 T on one side at ss with low passives and every cell enabled. The
   original 7.5 um gives 0.533 T there. The duty moves with the poly resistor corner; the cause is the entry
   "Clk duty lost at the low resistor corner" below.

LO buffer lost pulses at ss_cold in the whole circuit
   The standard-Vt self-biased stage sits near threshold at its trip point at ss_cold (2 uA against 59 uA at
   tt), so x1 swung only 0.25 to 1.3 V, and with the supply wander of code 32 x2 stayed high for whole periods.
   Both gain stages now use low-Vt devices, and clk runs every period at 49.3% in the whole circuit at ss_cold.
   A squaring pull-up split into 2.7 um low-Vt and 2.4 um standard PMOS holds the duty at 49.1 to 50.9% over
   temperature, because the two thresholds move differently.

Input coupling started off its mean
   The LO source of the benches started at 0 V, its low level, so the operating point put the coupling
   capacitor 0.3 V off its mean and the self bias slewed back over about ten periods with a 5 ns time
   constant. The slow corners then started late and the top bench rejected them as unsettled. The source now
   starts at its mean on a rising edge.

Line driver power
   With no gating load the LO path still took 7.0 mW of its 11.45 mW at tt, mostly the last two driver stages'
   own capacitance. They were cut to 8.5/23.5 and 20/66 um. A deeper cut to 7/19 and 16/54 um saved 1.4 mW more,
   but brought the line at ss_cold with every cell enabled to 0.548 T and 0.915 of vdd, too close to the limits.

Clk duty lost at the low resistor corner (runs/27 to runs/29)
   The corners paired slow devices with the high resistor and capacitor corner only. At ss, 1.62 V and -40 C
   with the low one the whole circuit gave 4.18 dBm and 8.6% at full code (top bench, array extracted): clk was
   high for 0.444 T and the pulse lines for 0.407 and 0.556 T (LO-path block run), and cells of both sides
   swallowed pulses. Each gain stage is self-biased through a res_high_po resistor that also loads its output;
   at the low corner (277 against 370 ohm a square) the gain fell and x2 swung only 0.29 to 1.34 V, and the
   squaring stage, whose trip point sits 122 mV below the second stage's at ss and -40 C, turned the smaller
   swing into a duty error. Both resistors are now twice as long (about 14 and 22 kohm), which holds the gain
   near its limit at either corner (clk within 0.003 T of each other at ss_cold and ss_cold_lowrc). The higher
   gain at ss_cold then moved the phase lines apart (0.499 and 0.466 T) and the cell rows' mismatch samples
   there out of their limits, because the clk_b chain's extra standard-Vt inverter is slowest at ss and
   -40 C; its pull-up is now one low-Vt PMOS (5/0.35 um), which gives 0.477 and 0.489 T at ss_cold. A split
   pull-up with one device more balanced the lines as well, but in its mismatch samples the register of cell
   31 took no enable at ss_hot. Either change gives every later device a new mismatch draw, since the kit's
   models take their values from one sequence in netlist order. Rows of the whole circuit at ss devices with
   the low resistor and capacitor corner (corners ss_hot_lowrc and ss_cold_lowrc) keep the case.

Cell gating and switch array
----------------------------

Plain inverter final stages overlapped
   With plain inverters as final stages, the PMOS path has one stage more, and the falling plate edge overlapped
   by 41 ps at tt. A NOR2 interlock in each array cell then switched both gates from the same gp_pre edge.
   Superseded: the interlock left the array cell when both pre signals moved to NOR(ph_n, en_b) gates, and
   break-before-make is now set by the skew of those gates and of the final drivers.

Interlock and gating pull-ups too weak (superseded with the interlock)
   A 1.2 um series pull-up in the interlock left the NMOS gate short of vdd, and a 0.84 um one in the gating NOR
   left gn_pre a runt at ss_cold. They became 4 um and 1.3 um. At 2.0 um gn_pre rose before gp_pre and the
   ss_hot rising-edge dead time reached 29 ps.

Crowbar current read as zero
   ngspice's drain current of the PMOS is positive for current from vdd into the plate, and the first bench had
   the sign the other way, so the crowbar charge read 0 fC. The bench now takes the PMOS current with its sign.

Dead time at the threshold voltages
   Measured at the devices' threshold voltages (0.60 V and 0.86 V at ss_cold, 0.40 V and 0.56 V at ff_cold), the
   0 to 20 ps window needed gate edges near 25 ps at ss_cold. The bench reads dead time at half-supply crossings,
   and the crowbar charge measures any overlap of the two switches directly.

Lean gating lost swing at ss_cold
   In the second pass of the cell, gp_pre reached only 1.08 V of 1.62 V at ss_cold and the switch gates never
   crossed half supply, because the gating NOR's series enable PMOS (2 um) and ph_n PMOS (1.2 um) were too weak
   for a 0.36 T pulse. The two NORs of a cell now share one 8 um enable pull-up, whose gate is static.

Pulse narrowed to 0.27 T
   A 1.2 um pull-down against a 2.4 um pull-up in the PMOS-gate driver made the gate fall much slower than it
   rose. The driver was rebalanced to 2.0 / 1.3 um, and the NOR pull-down sets the other edge.

Dead time spread over corners
   The falling-edge dead time spread by about 18 ps over the corners (21 to 24 ps at ss_hot, below zero at
   ff_cold), because the gn_pre delay came from a minimum-width pull-down racing a wider device. Like devices of
   similar width (0.55 and 0.8 um) now set both paths, with the skew from load and the final drivers, and the
   spread is about 7 ps.

Switch-gate edges slower than planned
   The lean drivers have a taper near 5, and the slowest switch-gate edge is 116 ps at tt and 159 ps at ss_cold
   against the 60 ps aimed at. Energy was kept instead: 108 fJ a cycle for each enabled cell at tt against 196 fJ.

Unit-cell bench timed against the wrong phase line
   After the gating moved to ph_n, the unit-cell bench still took its periods from ph_a, which the cells no
   longer use. It now takes them from the complement of ph_a_n. At ss_hot and ss_cold ph_a_n still stays high
   through the 12 periods of the bench, because the first-cut phase generator does not start there within the
   run, so those corners give no figure.

Subcircuit multiplier did not reach the kit devices
   A gating instance with m=31, meant to load a phase line like 31 cells, drove like one cell. The kit's device
   subcircuits take their own mult, and ngspice does not pass an instance's m into them (an instance with m=4
   gave the current of m=1). The cell bench places every gating cell as its own instance, and the start-up
   bench lumps the other 31 by bias into kit devices of the summed widths.

Low-Vt NMOS fingers below 2 um
   A low-Vt NMOS switch of 1.65 or 1.8 um fingers aborted with "Pclm is not positive" (one of the model's
   bins). Fingers of 2.0 to 2.65 um pass at tt, ss and ff, so the 5.3 um switch has two 2.65 um fingers.

Code step short from the phase generator
   With the first-cut phase generator the step from code 16 to 32 was 5.0 dB at tt, with phases of 0.31 to
   0.41 T. With clean 0.51 T lines the same array gave 5.92 dB.

Compression at ss_hot
   The active switches act as 430 to 630 ohm in the large-signal sense (with the plate transitions), against
   about 210 ohm for an idle NMOS, so code 16 is strong against code 32 and the step was 5.73 dB at ss_hot in
   block runs with clean lines. Faster PMOS-gate edges moved it to 5.86 dB at one sizing.

Larger gate drivers moved the dead times the wrong way
   A 7/4.5 um PMOS-gate driver loaded the gating NOR and delayed gp_pre, so the rising dead time at ss_cold grew
   from 23 to 30 ps and the falling one at ff_cold went below zero.

Falling dead time overshot at ss_hot
   NOR pull-downs of 0.5 um (NMOS path) and 2.2 um (PMOS path) gave 39.8 ps at ss_hot and 12.6 ps at ff_cold.
   0.6 and 1.8 um, with a 1.7 um pull-up on the NMOS path, give 18.0 and 2.7 ps.

Cell bench too short for the new phase generator
   At tt the new phase grows from 0.20 to 0.45 T over the first 12 periods, so the cell bench runs 16 periods
   and measures the last 4, and the enable walk starts at 10 periods.

Supply power over its limit with the first revision 2 cell
   With 18 um PMOS and 5.3 um NMOS switches, the whole circuit drew 97.5 mW at tt (schematic, top bench), of
   which 12.5 mW went to gating and registers and 71.6 mW to the arrays with their drivers. Switches of 14.4 and
   5.1 um, drivers and NOR gates scaled by about 0.75, bring it to 87.6 mW at 23.9% (tt) and about 23.4% at
   ss_hot in block runs. Raising rx is no lever here: rx,opt is near 120 ohm, so output and supply both rise
   with rx (rx = 44 ohm gave 99.2 mW).

Low-Vt NMOS switch of 3 to 5 um aborts at ff_cold
   Switch totals of 3.97 to 4.5 um fall in a bin of nfet_01v8_lvt whose Pclm is negative at ff_cold. The switch
   is 5.1 um.

Fall dead time collapsed when the drivers shrank
   Scaling the drivers and NOR gates by 0.75 with XMNN left at 0.6 um brought the falling dead time from 18 to
   1.2 ps at ss_hot and to -1.0 ps at tt, because the skew comes from XMNN against the gn_pre load, which
   shrank. A narrow XMNN (0.5 um) then spread the skew from 3.0 ps at ff_cold to 16.6 ps at ss_hot. A long
   XMNN (0.96/0.3 um) holds the spread, and XMPN grew to 1.6 um so that its load does not cut the rising dead
   time.

Stronger gp_pre pull-down cost output
   Widening XMNP (2.0 to 2.4 um) to open the fall dead time shortened the PMOS on-time, and ss_hot output fell by
   0.85 dB. The NMOS path is delayed instead.

Extracted array slower and lossier at the slow corners
   With array_side extracted, the top bench at ss_hot gave 9.76 dBm and 15.5% against 10.60 dBm and 18.7% on the
   schematic array (rx = 32 ohm), and the cell bench's switch-gate edges passed 100 ps there, with falling dead
   times of 22 to 40 ps. The drawn gate and plate wiring loads the drivers beyond the schematic's estimate. At
   ss_cold four of five cell-bench samples find no whole gate edge inside a period. The wiring was not the
   cause: the extracted gate nets carry only 1.4 to 2.4 fF. See the next entry.

Switch pulse shortened by the gating pull-up (runs/08-gating-pull-up.md, runs/09-gating-trade.md, runs/10-nor-pull-up-inl.md)
   The switch turns on through the series PMOS pull-up of the gating NOR and off through its single NMOS
   pull-down, so every switch pulse is shorter than its phase by the difference of the two delays: 33 ps at tt
   and 69 ps at ss_cold (scratch cell-bench runs, array extracted). A 0.50 T phase left 0.26 to 0.38 T of PMOS
   gate low time at ss_cold over mismatch samples 1 to 3, and in samples 2 and 3 the PMOS gate stopped 0.14 to
   0.33 V above ground. Widening the pull-up restored
   0.45 to 0.51 T at every corner and 20.4 to 21.4% efficiency at ss_hot, but the wider tt pulse and the
   heavier gating took 98 to 102 mW at tt against the 90 mW row. Not fixed: the installed cell keeps the first
   pull-up, and efficiency_full stays open at the slow corners. The same short pulse bows the model's AM-AM
   curve at the slow corners (INL 1.3 to 2.6 LSB); the wider NOR pull-up alone brought it to 0.54 to 1.28 LSB
   in mismatch samples 1 and 2 of ss_hot and ss_cold, for 97.3 mW at tt (scratch amam and top runs, array
   extracted), so inl stays open too. Revision 3 replaced the NOR with NAND(ph, en_q) and two skewed inverters.

Dead times and gate edge at the slow corners
   With XMNN 0.96 um (L = 0.3 um) and a 1.8 um NMOS-gate pull-up, the extracted array gave falling dead times of
   22 to 40 ps at ss_hot and gate edges of 102 to 105 ps at ss_cold. XMNN 1.1 um shortens the falling skew, the
   2.6 um pull-up (XMPG) the NMOS-gate rise, and XMPN 2.0 um keeps gn_pre ahead of gp_pre against the larger
   driver: nominal rising dead times of 8.2 to 13.2 ps and falling 4.5 to 12.9 ps over the four corners at 88.6 mW
   at tt (scratch cell-bench runs, array extracted, runs/09-gating-trade.md).

Start-up ringing read as a broken phase line
   At ss_hot the supply and the LO buffer's clk still ring from start-up after 16 periods in some mismatch
   samples: the phase period moves by up to 5% from one cycle to the next, and settles after 13 to 15 periods in
   a 30-period run. A measured period fixed at one LO period then missed a gate edge that sits near its start.
   The cell bench now runs 20 periods and measures the last 4, each from a quarter period before one phase rise
   to a quarter period before the next, and takes each gate edge around its own half-supply crossing.

Tank retuned to the extracted unit made it worse
   The extracted array's effective unit is about 68 fF against the 64 fF design. Tuning L1 to 68 fF lowered
   efficiency at every corner (ss_hot 15.4% against 16.7% at rx = 40 ohm), so L1 stays at the 64 fF design.

Supply power with the extracted array
   At rx = 36 ohm the extracted array drew 91.2 mW at tt, over the 90 mW limit, where the schematic array had
   drawn 86.9 mW. Output and supply both fall with rx here, about 1 mW an ohm, so the termination is 32 ohm
   (88.5 mW, 13.07 dBm at tt).

Plate pulse measure reads the switch drop
   The code-step and enable-walk benches time a plate pulse at half supply. A loaded switch drops part of the
   supply while it carries the tank current, so at ss_cold the plates of steadily enabled cells spend only 0.17
   to 0.24 T above half supply with the extracted array, and the measure cannot tell a runt from that drop. The
   rows built on it stay open.

Cell bench run that did not finish
   At ff_cold, mismatch sample 1 of the cell bench failed its operating point (gmin and source stepping) and its
   transient ran past 20 minutes. The bench's time limit is now 10 minutes, so such a run fails sooner. The
   operating point of that sample converges with gmin at 1e-10 S (10 Gohm from each node to ground) in place
   of 1e-12 S, which moved no figure of tt sample 1 by more than 0.001 ps; the cell bench now sets it, and the
   sample gives dead times of 6.0 and 5.2 ps (scratch rerun of the whole run's deck).

Revision 3 drive chain
----------------------

Every figure here is from a scratch `signoff sim` run at one corner with array_side extracted, or from the
block run it names, all on schematics otherwise.

Balanced switches cost 13 mW at tt
   A 23.04 um PMOS switch with an 8.4/4.8 um driver held the large-signal r_p/r_n at 0.87 to 1.06 over the
   corners (block runs of the array at code 32), but the top bench at tt took 103.0 mW (gating 20.2 mW, arrays
   74.2 mW) for 12.58 dBm. The PMOS stays at 11.52 um with a 4.2/2.4 um driver, where r_p/r_n is 1.68 at tt and
   1.98 at ss_cold. The cost is the step at ss_cold (5.43 dB against 5.8 dB), which step_linear and inl carry.

Second local clock inverter in every register
   The first static register made ck_b and ck locally, and its clocks took 33 fJ a cycle in an idle cell
   (block run of one enabled and one idle cell on ideal lines at tt). The master now takes ph_n itself for its
   PMOS pass device and NMOS feedback device, which halves that to 17 fJ and cuts the gating from 18.6 to
   16.2 mW at tt. Efficiency at ss_hot went from 19.81% to 20.36%.

Gating inverters sized for a larger driver
   With the gp_pre and gn_pre inverters of the 8.4/4.8 um driver on the 4.2/2.4 um one, the rising dead time
   was -25 to -19 ps and the crowbar charge 10 to 13 fC a period at tt (3 mismatch samples). A 1.3/1.3 um
   gp_pre inverter and a weaker gn_pre pull-down brought them to 5.6 to 13.0 ps and 0.9 fC.

LO bias that settled over 20 periods
   With a 20 kohm self-bias resistor the clk duty at ss_hot drifted from 0.39 to 0.506 over 20 periods (LO
   path block run at a steady supply), the phase lines followed it, and the top bench rejected every ss_hot run
   (supply current moving 1 to 5.5% between its last two 4-period windows). At 7 kohm the duty settles within
   6 periods. At ss_cold the supply still moved 1.06% with 30 periods, so the top bench runs 32.

Register line short of its rail at ss_cold
   Putting the master's two devices on ph_n raised the line's load to 4.2 um a cell, and its 9/22 um driver
   then swung 0.79 of vdd at ss_cold. A 12/30 um driver with a 3.5/8.5 um stage before it gives 0.92.

NMOS gate low through the next pulse at ss_cold
   The gn_pre pull-down of 0.72 um at l = 0.25 um let gn rise so late at ss_cold that in one mismatch sample it
   stayed low into the next pulse, and the NMOS switch skipped whole periods. 0.84 um at l = 0.2 um fixes it, with
   falling dead times of -4.3 to 8.8 ps at ss_cold and -3.2 to 2.9 ps at ff_cold.

Hold margin read at a setup hazard
   The cell bench first toggled the hold cells' enables 20.3 periods in, which at ss_hot is 74 ps before the
   positive side's capturing edge, so the register was caught mid-capture and its output moved half a period
   late. Each side's enable now changes about half a period away from its own capturing edge at every corner.

Registered enable late at ss_cold (open)
   At ss_cold the register line rises 82 ps after the pulse line falls and the register takes 146 ps more, so
   the registered enable changes 0.07 T into the next pulse (hold margin of -179 to -194 ps, samples 2 and 3;
   -164 to -213 ps with the faster register of the mismatch work, signoff sim of the cell bench).
   A clocked-inverter slave cut the clock-to-output to 58 to 90 ps at tt but let a half-set master value through
   when the enable changed at the capturing edge, and was not kept. Larger line drivers did not shorten the lag
   without widening the pulse at the slow corners. The levers left are a register line driven one stage earlier,
   which trades the lag for a lead that the register's own delay has to cover at ff_cold, and a slave that is
   opened by the master's closing.

Pulse lines unequal with mismatch at the slow corners (runs/19, runs/20, runs/21)
   With device mismatch at ss_hot and ss_cold one side's pulse line came out near 0.40 T and the other's near
   0.60 T, and the cells of the wide side never ended their pulse or those of the narrow side never started it:
   the output fell to 5.2 dBm at 11.1% efficiency at ss_cold (top bench, mismatch sample 2). Block runs over 16
   seeds put the clk duty's spread at 0.012 T and the pulse line's at 0.04 to 0.05 T: the stretch stage, the
   shared stage, the line drivers and the cell's gp_pre inverter each cancelled a slow edge against a fast one,
   so a few millivolts of threshold offset became tens of picoseconds. The LO buffer's second stage is now AC
   coupled and self biased with a large squaring inverter, the stretch stage is replaced by a first stage whose
   stacked pull-down repeats the NAND's fall, and the cell's NAND input and inverter pull-downs are low-Vt and
   matched; the pulse line's spread fell to 0.016 to 0.020 T. A pulse of one length cannot suit both slow
   corners (about 0.47 to 0.50 T at ss_hot, 0.52 to 0.56 T at ss_cold), so the stack's always-on device is
   standard-Vt and delays the pulse end more at cold. Every mismatch sample at the slow corners now gives
   20.1 to 21.0% and 10.8 to 11.1 dBm (whole sign-off run of attempt 21), and 21.9 to 23.5% with the larger
   shunt coil below (whole sign-off run of this revision).

A sine LO lost a side at ss_cold
   Driven by a 600 mV peak-to-peak sine from 50 ohm in place of the trapezoid, revision 3 lost its positive
   side at ss_cold (5.09 dBm, 10.3%, nominal devices): the sine's slower edges moved the clk duty, and the
   pulse lines of that revision amplified it (previous entry). With the rebuilt LO path alone the same sine
   gave 10.35 dBm but 18.9%; the present circuit gives 20.3 to 24.1% at the six corners (copies of the top
   bench's decks of the whole sign-off run at code 32, array extracted).

First pulse after a code step, and pulses lost in the enable walk
   With the new pulse lines the first pulse of a newly enabled cell at ss_cold fell to 0.395 T, against 0.4 T
   for codestep_pulse, and the enable walk counted only 6 whole pulses of cell 24 at ss_hot and ss_cold, where
   it needs 8, so cell_walk_crowbar gave no figure there. The registered enable still changes after the next
   pulse has started at the slow corners, so that pulse lasts one period less the register line's lag and the
   register's delay, whatever the pulse line's width; a faster slave (pass device 0.7 um, enable pull-up
   2.5 um) gave 0.435 T. In the walk, a rising enable that reached the master 110 ps before the register edge
   at ss_hot was lost: m_in took 110 ps through the 0.84 um pmos pass device and m_out 95 ps more, so the
   master closed on the old value and the cell gave one pulse in place of two. A 2.0 um pass device and a
   2.0 um m_out pull-down give 8 or more whole pulses in every walked cell and a shortest pulse of 0.435 to
   0.508 T at the four corners (scratch copies of the walk bench, array extracted). A wider nmos pass device
   on the local clock lost more pulses, and a wider pull-down alone lost the same ones. The pass device adds
   1.16 um of register-line gate a cell, about 0.5 mW at tt, and the register line's high level at ss_cold
   fell to 0.89 of vdd against the 0.9 of cell_line_swing. A 31 um line pull-up (against 24.9 um) restored
   it but moved the capture so that the cell bench's hold cells at ss_hot took no enable change, and a
   1.5 um pass device lost a walk pulse at ss_cold again. A 26 um pull-up gives 0.907 to 0.914 at ss_cold
   and keeps every walk and cell run measured; the walk's shortest pulse at ss_hot is then 0.267 T, a
   partial pulse where the registered enable changes inside the pulse (signoff sim of each bench).

Benches and run time
--------------------

Whole run over the CI time
   The whole sign-off run took 52 minutes on 8 cores against an aim of 30. Almost every point of a
   whole-circuit transient was forced by the 2 ps step limit (221 points a period), and each point cost about
   70 ms of device evaluation. Device bypass and a 4 ps limit in top and rxsweep brought a 24-period top run
   at tt from 537 to 286 CPU seconds, and moved pout by 0.003 dB, efficiency by 0.01 points and supply power
   by 0.03 mW (scratch `signoff sim ... top --corner tt` runs, array extracted). 24 periods in place of 30
   met the steady-state check at tt, ss_hot and ff_cold but not at ss_cold, where the supply current still
   moved by 1.6% between the last two 4-period windows, so top kept 30 periods (rxsweep, run at tt alone, went
   to 24 later). The cell, code-step, walk and start-up benches kept their 2 ps limits at first, because dead
   times are read to tenths of a picosecond, and took bypass alone: it moved the cell's dead times at tt by at
   most 0.1 ps and the start-up time by 0.4 ns, for 13% and 42% less CPU time. With bypass the walk's shortest
   plate pulse at tt read 0.3996 T against 0.400 T without, because that figure is the steady pulse of a
   loaded switch, which sits at the 0.4 T limit.
   A walk that toggled the enable once a period in place of every two (54 periods in place of 94) gave
   0.372 T at ff_cold against 0.410 T (whole sign-off run), with each enabled period both the first and the
   last of its run. No code sequence of the decoder holds an enable for a single LO period, so the walk keeps
   two periods between toggles.

Crowbar charge read near zero on the extracted array
   The extracted array splits each switch into fingers, some drawn with the plate as drain and some as
   source. The probe added the fingers with a sign from that orientation, but ngspice gives a finger's [id]
   in the direction that it conducts, so the fingers cancelled: the summed PMOS current of cell 0 peaked at
   10 uA where the switch carries 1.5 mA (cell bench, tt sample 1, whole sign-off run), and the crowbar
   charges of the cell, walk and code-step benches read 1e-8 to 0.04 fC. The probe now sums the fingers'
   magnitudes, and the crowbar charge is taken from the smaller of the two magnitudes. The same benches now
   give 0.01 to 1.47 fC in the cell, 0.01 to 1.70 fC in the walk and 0.03 to 1.30 fC in the code step, all
   within the 5 fC rows (whole sign-off run of CI).

Whole run still over the CI time after the first cuts
   With bypass and the 4 ps limit in top and rxsweep, the whole run of CI still took 55.7 minutes (clean
   clone, spec stage 38 minutes, fault stage 15). The costs, in CPU seconds of that run: the cell bench 20 x
   about 200, the one-cell walk 4 x about 950, top 4 x about 570, amam 20 x about 180, whose block runs repeat
   agree's at every sample, rxsweep 1,540 and agree 4 x about 350. The fault stage is as long as the amam
   runs of the capacitor fault, which signoff runs two at a time. Each cut below was measured against the
   bench before it at the same corner (scratch `signoff sim` runs, array extracted, unless named otherwise).

   * The cell and code-step benches take a 4 ps step limit, as top does. Against 2 ps the cell's dead times
     moved by at most 0.1 ps, its phase width by 0.0005 T and its crowbar charge from 1.33 to 1.40 fC (tt
     samples 1 and 2); the code step's shortest pulse moved from 0.3461 to 0.3457 T and its crowbar charge
     from 1.30 to 1.28 fC (tt). The cell run fell from 183 to 121 CPU seconds, and the code step took 261
     against 477 in the whole run before.
   * The walk toggles four cells at once (Enable walk on four cells, below).
   * rxsweep runs 24 periods with an 8 ps limit, because it reads efficiency alone. Against 30 periods at 4 ps
     no efficiency moved by more than 0.09 points and the peak stayed at the 49 ohm end (tt), for 748 CPU
     seconds in place of about 1,070 at 24 periods and 4 ps.
   * agree's and amam's block runs take device bypass, and the pulse run an 8 ps limit: against 4 ps its pulse
     widths moved by at most 0.0006 T and agree's error at ss_hot by 0.001 dB, for 17 in place of 31 CPU
     seconds.
   * The switch and hold runs replay the gating outputs as harmonic series (Replayed gating outputs cut the
     step, below).
   * amam runs its step deck beside the block runs, and the runs of a command bench share the cores through a
     gate (Simulations crowded onto the cores, below).
   * The cell bench measures four cells a run in three samples (Cell bench on four cells, below).
   * The unit tests run beside the sign-off in `make test`.

   With every cut the whole run of CI took 26 minutes 11 seconds on a clean clone (spec stage 19.7 minutes,
   fault stage 6.1 minutes), and 23 minutes 49 seconds in the next clean-clone run of the same benches (17.8
   and 5.7 minutes), with the same figures and verdicts and every fault caught; the first shared the machine
   with a two-minute run of the unit tests beside it.

   Two cuts were tried and withdrawn. An 8 ps limit in top moved pout by at most 0.04 dB and efficiency by
   0.07 points, but HD3 by 1.0 dB at tt, 0.7 dB at ss_cold and 1.3 dB at ff_cold, the worst corner, where it
   read -37.3 against -36.0 dBc, in the direction that flatters the row; top keeps 4 ps. Code 16 run on from
   the end of the code-32 run, 18 periods after the step in place of 30 from the start, missed the
   steady-state check at tt: the supply current still moved by 2.05% between the last two 4-period windows.

Enable walk on four cells
   The walk toggles the enables of cells 0, 8, 16 and 24 of the positive side, spread over the common-centroid
   array, 11 times each, every two LO periods and 10 ps. Each cell runs 100 ps after the one before, so the
   four together pass the same LO phases in 10 ps steps as one cell's 41 toggles did, in 34.2 periods in place
   of 94.2, with a 4 ps step limit in place of 2 ps. At tt the run took 4,281 steps and 177 CPU seconds, and at
   ff_cold 4,286 steps and 200 seconds, where the one-cell walk took 952 and 980 seconds in the whole sign-off
   run. The shortest plate pulse reads 0.3975 T at tt (cell 24) and 0.407 T at ff_cold (cell 8), against
   0.3996 and 0.4101 T for the one-cell walk in the whole sign-off run, and the crowbar charge 0.90 and
   1.75 fC against 0.95 and 1.70 fC. The same deck with a 2 ps limit gave 0.3977 T at tt, so the step limit
   accounts for 0.0002 T. The shortest pulse at tt is the first one of cell 24, in the period where all four
   walked cells start together, and the other three read 0.3987 T in that period: four enables changing in
   one period load the phase line and the supply more than one did.

Replayed gating outputs cut the step
   The switch and hold block runs replayed the pulse run's gating outputs as pwl sources kept within 1% of
   vdd, about 20 corners a period on each of four sources. ngspice sets a breakpoint at every corner and cuts
   its step tenfold after each, so a 6-period switch run took 1,818 steps where the 4 ps limit allows 615, for
   28 CPU seconds. The outputs are now written as behavioural sources that sum as few harmonics as keep every
   sample within 0.1% of vdd (5 to 20 harmonics), and the run takes 623 steps and 13 seconds (tt). The model
   moved by 0.01 dB at tt and gained 0.04 dB at ss_hot, where agree's error went from 0.415 to 0.455 dB
   against the 0.5 dB row (agree bench with bypass, ss_hot). A series within 1% of vdd gave 0.452 dB, so the
   polyline's own error, which cut the corners of the gate edges, had lowered the model's drive; block runs
   at a 2 ps limit gave 0.481 dB. The model's agreement at ss_hot therefore stands within about 0.05 dB of its
   limit, and the numerical settings of the block runs move it by a few hundredths of a decibel.

Simulations crowded onto the cores
   signoff keeps every core busy with one run each, and rxsweep (four points side by side), agree (its
   whole-circuit run beside up to three block runs) and amam (three) started more simulations beside their
   own. In the first third of the whole run about 17 simulations shared the 8 cores, and each top run took
   550 to 620 CPU seconds against 364 on a lightly loaded machine (clean-clone run of CI, and a scratch run at
   tt). agree, amam and rxsweep now start every simulation through a gate (coilpa/cores.py): one runs at any time,
   and more only while fewer tasks are runnable than the machine has cores. Under the whole run their
   simulations follow one another; in the fault stage, where the capacitor fault's amam runs go two at a
   time, they go side by side.

Cell bench on four cells
   The cell bench measured cell 0 of the positive side in 5 samples a corner, although every cell's devices
   carry their own draw in a sample. It now measures cells 0 and 16 of each side in every run, in 3 samples, so
   a corner covers 12 cells' mismatch in 12 runs in place of 5 in 20. At tt sample 1 cell 0 of the positive
   side gives the figures of the one-cell bench to the last digit (2,327 steps), and the other cells widen them:
   the falling dead time reaches down to 4.26 ps (cell 16 of the positive side), the negative side's phase
   width 0.511 T, the crowbar charge 1.46 fC and the gate edge 66.6 ps (cell 16 of the negative side). At
   ss_hot sample 2 cell 0 of the negative side gives no figure: its PMOS gate is low for 0.27 T at half supply
   and reaches only 10.2% of vdd on one edge, against the 10% mark, where the positive side's cell 0 is low for
   0.32 to 0.34 T. The one-cell bench could not see this. A run takes 110 to 113 CPU seconds at tt (scratch runs
   on a lightly loaded machine). In the whole run of CI the four cells also show two misses that cell 0 alone
   did not: at ss_cold sample 1 the rising dead time of cell 16 of the positive side reaches 22.7 ps against
   20 ps, and the negative side's phase width 0.578 T against 0.56 T.

CI time of revision 3
   The whole CI on a clean clone took 30 minutes 33 seconds on 8 cores against revision 2's 22 to 24: the spec
   stage 16.3 minutes and the fault stage 13.9. The spec stage stayed near revision 2's although the cell has 33
   transistors against 22, the top bench 32 periods against 30 and the cell bench 25 against 20. The fault stage
   grew because the cell fault now reruns the cell bench at every corner and sample (12 runs) where it reran one
   top run at tt, beside the capacitor fault's 20 amam runs. Neither fault is credited while its row has a sample
   with no figure, so both stages run to the end.

CI time with the mismatch and crossing rows
   The three mismatch rows add six whole-circuit runs and the three crossing rows eight (a crossing at ff with
   1.98 V and -40 C is the ff_cold point again). The whole CI on a clean clone then took about 48 minutes on
   8 cores: the spec stage 32.4 minutes and the fault stage 13.2.

Layout of array_side
--------------------

Contacts at the end of a metal 1 strap
   A 4.5 um PMOS finger gave 64 met1.4 errors, because the mcon column spanned the whole diffusion and its last
   contact came within 0.005 um of the strap's end. The column now stops 0.1 um inside each end of the
   diffusion.

End units short of top-plate coupling
   With the metal 4 sheet ending at the outer capm edges, the end units had 5.01 fF from top to plate against
   5.31 fF for the inner ones. The sheet now runs half a pitch past the end columns (5.29 against 5.31 fF).

Output network and budget
-------------------------

Undefined pi in the output network
   The parameter expressions of output_network failed with "Undefined parameter [pi]". ngspice's numparam has no
   pi, so the constant is written out in full.

Budget tests that could not fail
   Comparisons of farads and henries passed whatever the value, because pytest's approx keeps an absolute
   tolerance of 1e-12 even with a relative one. A planted slip (Cm not moving with the cap corner) went through.
   Those comparisons now set abs=0.

Budget optimistic without the gate-edge loss
   With large-signal switches alone, the budget was 0.65 dB and 2.6 points optimistic against the measured first
   cut (13.01 dBm and 22.3% against 12.36 dBm and 19.63% at tt). The loss of slow switch-gate edges now applies
   in proportion to the edge time, and the budget gives 12.41 dBm, 19.4% and 89.8 mW for the first cut.

Budget run time from a threaded matrix product
   The peak-current waveform, computed with a numpy matrix product, ran on every core and took 12.8 CPU minutes.
   An element-wise sum over precomputed phases runs on one core in about 11 s.

First-cut PMOS past its table
   With the first cut's 10 um PMOS, the peak current at rx of 34 ohm and above exceeds what the switch carries
   at a 1.6 V drop (1.82 mA at tt). Such points are left out of the rx analysis, and saturated points are
   skipped in the budget's search.

Harmonic convergence test at full code
   The test that the harmonic sum converges passed after 20 harmonics, because with every cell active the top
   node follows the pulse and little current flows at high harmonics. The slow tail appears only with idle cells
   sharing charge, so the test runs at code 16.

Efficiency at the hot, low-supply crossings (runs/22 to runs/25)
   Efficiency at full code falls with heat, with low supply and with the low MIM corner, and the four corners
   never combined them: ff at 1.62 V and 125 C with low passives gave 18.1%, and three more crossings of tt and
   ff gave 18.7 to 19.8% (top bench, array extracted). A larger unit capacitor, a higher rx with the trap moved
   and the whole stage scaled by 1.1 each gained under 1.3 points, against the 90 mW of supply_power_full at tt
   or the HD3 of the fast corners. L1 of equation (1) tunes 32 ideal units, and with the loaded switches and
   the plate transitions the circuit drew less supply for the same output with a larger coil: at 1.7 times
   equation (1) the worst crossing gave 20.2% and tt 23.5% at 76.4 mW (scratch copies of the top bench). The
   faster enable register then took 0.14 point of that margin, and rx went from 40 to 42 ohm, where the larger
   coil leaves HD3 at ff_cold at -28.9 dBc: 20.4% at the worst crossing (signoff sim of the top bench).

Efficiency at the low capacitor corner with slow devices (runs/30 to runs/33)
   At ss, 1.62 V and 125 C with the low resistor and capacitor corner the whole circuit gave 19.8% at full code
   (20.0% once the LO buffer was mended). Scratch copies of the top deck placed the loss in the array: Cm and
   C3 drawn back to their design values at that corner gave 19.5%, the 32 units drawn back to 51.2 fF gave
   21.8%. The output rises with the square of the array capacitance behind a fixed shunt coil while the drive
   chain's power stays, so a larger unit was the first fix: 61.4 fF (5.39 um square) behind a 4.76 nH coil gave
   22.2% there and 25.8% at tt (whole sign-off run, array extracted). It was then taken out again. With it,
   and with a 56.4 fF unit as well, the enable walk at ss_cold gave a partial pulse (0 T) where the 51.2 fF
   unit gives 0.270 T (cellwalk bench, nominal devices): the registered enable already changes inside the next
   pulse there (cell_hold_margin), and the larger load moved one walked edge's change far enough into the
   pulse to cut it off. The installed fix is the termination: rx 44 ohm (Cm, L2 and C3 recomputed) gives
   20.38% at ss_hot_lowrc, 20.78% at the worst crossing (ff, 1.62 V, 125 C) and 24.2% at tt for 76.9 mW, and
   takes HD3 at ff_cold from -28.9 to -27.2 dBc against -25 dBc (top bench, array extracted, nominal devices).
   The walk and the cell bench's open rows move by under a tenth of their figures. The larger unit stays the
   lever with margin once the enable register changes between pulses at the slow corners.

Efficiency with LO-path mismatch at the low capacitor corner (runs/34 to runs/37)
   The mismatch rows, run at ss_hot_lowrc and ss_cold_lowrc with the same three seeds as at ss_hot and ss_cold,
   gave 19.61% in sample 2 at ss_hot_lowrc against 20.38% with nominal devices. Its pulse lines were high for
   0.539 and 0.451 T, and the loss grows with the square of that difference (about 100 points per T squared),
   so the 0.38 points of nominal margin cover only about 0.06 T. A block deck with a gate source on each of
   the LO path's 54 transistors put 0.023 of the 0.024 T spread of the difference in the LO buffer, most of
   it in the pull-downs of clk and clk_b, the a1 and b1 inverters and the second gain stage. Doubling the
   whole clk chains matched better but cost 0.65 mW, worth more than the matching at that corner. The fix
   widens only those devices: the clk and clk_b pull-downs to 4 um, those of a1 and b1 to 1.8 um and the
   second stage to 1.5 times its width with its coupling capacitor, with XMP4 at 4.2 um to balance the lines
   again. The spread falls to 0.017 T for 0.12 mW and every sample meets 20%. The faster chains move every
   pulse edge 15 to 30 ps earlier against the LO, and at the slow corners the registered enable already
   changes close to the next pulse (cell_hold_margin). The first pulse after a code step is now cut at ss_hot
   and ss_cold_lowrc, corners that codestep_pulse does not judge, and the enable walk's miss moves from
   ss_cold to ss_hot and ss_cold_lowrc (signoff/pending). A larger squaring stage that held the old phase
   missed the efficiency row again and left the farthest register without its enable at ss_hot. Both wait on
   the register's margin at the slow corners.

Whole circuit
-------------

First cut over the power limit, with a near-square phase
   The first whole-circuit run at tt gave 103 mW, 17.6% and -20.3 dBc (runs/01-first-cut.md). The phase
   generator's first stage stretched each phase by a gate delay, so at tt the phases were 0.46 to 0.50 T, and
   the drivers, gating and LO path took about 22 mW more than their budget.

Whole-circuit run time
   The first whole-circuit run at tt (1,200 transistors, 30 LO periods, 1 ps maximum step, SPARSE solver) had
   not finished its first code after five CPU minutes. Three periods took 66 s with SPARSE and 37 s with KLU at
   a 1 ps step, and ten periods took 76 s with KLU at a 2 ps step. The benches now use KLU and a 2 ps maximum
   step.

KLU stopped at the first time step
   With the array drawn again with a larger NMOS-gate driver, every whole-circuit run stopped at its first time step
   ("timestep too small" at 4e-17 s) at all corners, from an operating point with every node at a rail. The
   same deck ran with SPARSE, and with the earlier extraction. A pivot threshold of 0.1 (ngspice's pivrel) lets
   KLU through; on the cell bench at tt it changes no figure at 0.1 ps and cuts the run time by a fifth. The
   benches set it. A 2 ps step on the cell bench also gave the same dead times as 1 ps, to 0.1 ps.

Phase generator could not be shortened (runs/02-phase-generator.md)
   Shortening the tt phase by weakening the stretch stage, or by an RC-dominated loop, or by a second driver
   topology, lost the phases at ss_hot and ss_cold. The loop of the NAND pair and its delay stage is about
   60 ps at ss_hot with almost no RC, so the 57 ps gap leaves too short a pulse for the line drivers there. The
   first cut stays, with phases of 0.46 to 0.52 T at tt, and hd3_full stays unmet.

Removing the unused ph line loads moved the step below its limit
   Once the cells took both pre signals from ph_n, the ph lines loaded nothing. Taking their 0.2 pF wire loads
   out of the whole circuit lowered the supply power at tt from 90.1 to 85.5 mW, but the cross-coupled pair in
   the line drivers then moved the ph_n edges, and the code step fell from 5.21 to 4.98 dB, below the 5 dB
   of function_typical (scratch 20-period runs at tt). The loads stay until the phase generator is redone.

Code step short of 6 dB
   The step from code 16 to 32 is 5.2 to 5.3 dB at tt where the half-circuit gives 6.02 dB. The supply ripple
   is 2 to 4 mV and an ideal supply moves the step by only 0.04 dB, so droop is not the cause. Halving the NMOS
   switch (on-resistance near the PMOS's) moved the step only to 5.36 dB and cost 2.3 dB of output. The cause is
   still open; the slow switch-gate edges (116 ps at tt) are the next suspect.

Termination lowered to 20 ohm
   With the leaner cells, the whole circuit at rx = 22 ohm drew 90.1 mW at tt, 0.1 mW over the limit. At 21 ohm
   it drew 89.8 mW and at 20 ohm 89.4 mW, with efficiency 19.1% and 19.0% against 19.3% (scratch 20-period runs
   at tt). The design termination is now 20 ohm.

Width-control loop too slow to settle (runs/03-phase-width-loop.md)
   A charge pump on each ph_n line that trims the NAND pair's pull-down held the phases within 0.33 to 0.39 T
   at every corner, and HD3 at tt met -25 dBc. The loop had not settled after the 30 periods of the whole-circuit
   bench (0.136 dB between the last two windows), efficiency fell to 15.6% and the step to 5.09 dB, and the loop
   is feedback that the specification's start-up paragraph takes to be absent. The first-cut generator stays.
   Along the way, a two-inverter delay in the loop swallowed the pulse (the loop took about 150 ps), a pump of
   about 20 uA was swamped by charge shared from its switch nodes (0.22 T at ss_hot), and the foot device had
   to grow to 64 um before ss_hot reached 0.34 T.

Model and logic
---------------

Model read a carriage return as a letter
   The model's parameter reader took the carriage return at the end of a line as part of the next name, so
   r_on_p was read as an unknown name. Blanks now include tab, line feed and carriage return, and a garbled
   line is fatal.

AM-AM judged at typical parameters
   The first amam bench measured each unit capacitor at the corner and took every other model parameter at
   its typical design value. It gave INL of 0.42 LSB at ss_hot, where the transistors step by only 4.74 dB from
   code 16 to 32 (about 2.5 LSB at code 16), so a met row would have said nothing about the slow corners. The
   bench now makes agree's block runs at its own corner and sample, and only the capacitances come from its
   charge run. One run then takes 118 to 137 CPU seconds at tt in place of about 20.

Sample header already carries the mismatch
   agree switches the kit's mismatch on in its own capacitor run by rewriting MC_MM_SWITCH. In a mismatch
   sample of the amam bench the header has it on already, and the block runs stopped there. A header with
   the switch on is now kept as it is, with its fixed seed still required.

Planted capacitor too small to catch
   A unit capacitor drawn two units wide raised the step into code 17 by only 0.58 LSB of DNL, because the
   switch's series resistance limits the larger unit's charge. The planted fault draws it three units wide
   (about 197 fF against 67.7 fF), which gives 1.8 to 2.1 LSB at every corner and sample (fault stage of the
   whole sign-off run).

Model beyond Debian's Icarus
   Debian's Icarus 12 stops at the model's break statements. The machine's Icarus 13 compiles it, so
   .ci/run requires version 13 or newer.

Cell fault that the fault stage could not credit
   The reversed-skew fault was aimed at the falling dead time, which is still missed at ss_hot and ss_cold
   without it, so signoff could not count the catch, and the fault stage spent 20 cell-bench runs on it. The
   crowbar current of the 64 reversed cells takes the supply power at tt from 88.5 to 101.7 mW (top bench,
   array extracted, fault stage of the whole sign-off run), so the fault is now aimed at supply_power_full,
   one whole-circuit run at tt.
