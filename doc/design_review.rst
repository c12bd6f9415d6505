Design review
=============

The plan was reviewed before circuit design against the specification, the locked limits and the half-circuit
method of "Design optimization guidelines for a class of RF switched-capacitor power amplifiers" (Sections 2
to 4). Each finding below is a case that was worked through and shown to fail, with the change made to the
plan and the test or run that now covers it. Severity is serious where a binding row would be missed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - A 50% bottom-plate square wave gives HD3 near -22 dBc, worst at ff_cold with low capacitors, against
       -25 dBc. Lowering rx makes it worse, L1 and L2 are fixed by equations (1) and (3), stronger switches
       break the 90 mW row, and dead time cannot shape the edge because a floating plate follows its top node.
     - serious
     - Reduced-duty drive. Each side's plates are high for about 0.36 T, set by the loop delay of the phase
       generator, and each NMOS is keyed to the fall of its own side's phase. The first-order HD3 is then
       near -30 dBc.
     - Superseded by finding 13: the trap of revision 2 sets HD3. top bench, hd3_full at every corner.
   * - 2
     - The power budget left out the phase lines with their drivers (about 10 mW rather than 6) and the
       switch-node parasitics (2.5 to 4 mW), which puts supply power at tt at 89 to 94 mW against 90 mW.
     - serious
     - Every term is carried in the budget table and the budget script. The phase lines are kept short in
       the floorplan.
     - top bench, supply_power_full at tt. Budget script prints each term.
   * - 3
     - Standard-Vt switches whose on-resistance rises 1.7 to 1.8 times at ss_hot need 190 to 210 ohm at tt
       for 20% efficiency there, which costs 96 to 107 mW at tt. No switch size meets both rows.
     - serious
     - The two rows are judged together in the budget script. The switch target is an on-resistance ratio
       of at most 1.4 from tt to ss_hot, with low-Vt switches as the first lever, and rx is set by the
       90 mW row.
     - top bench, efficiency_full at ss_hot with supply_power_full at tt. Budget script at both corners.
   * - 4
     - With 50% drive the total-efficiency peak over rx lies about 40% below rx,opt. More fixed power moves
       it only to -31% at 39 mW, and costs efficiency.
     - serious
     - Reduced-duty drive, which brings the first-order peak to about 11% below rx,opt. The sweep reaches
       49 ohm and fails when the peak is at the end of its range.
     - Superseded by finding 19. rxsweep bench (rx_peak), with the parabola and end-of-range tests in
       tests/test_measure.py and tests/test_rxsweep.py.
   * - 5
     - A 45 to 55% duty criterion on the phase lines can't hold, because non-overlapping phases have a duty
       of 0.5 - t_nov/T, near 40% at the slow corners.
     - serious
     - The duty criterion applies to the LO buffer output. The phase lines need only toggle.
     - startup bench at every corner.
   * - 6
     - The NAND path has an even number of inversions and the NOR path an odd one, so the two gate edges
       differ by about one stage (64 to 180 ps over the corners). A 15 to 40 ps dead-time window is then out
       of reach, and at ff_cold both switches conduct.
     - serious
     - Dead time is made in the final drivers by break-before-make edges, each edge budgeted at 0 to 20 ps
       at ff_cold and ss_cold with mismatch.
     - cell bench (dead time at both edges, crowbar charge of cells 0 and 16 of each side) at every corner
       with 3 mismatch samples, and the circuit fault tests/faults/cell_skew_reversed.patch, which gives
       falling dead times of -48 to -60 ps on the cell bench and is caught by the top bench's supply power
       at tt (101.7 mW against 90 mW).
   * - 7
     - A taper of 4 passes 170 ps pulses poorly at ss_cold, where FO4 edges are about 135 ps (20-80%), so
       pulses arrive as runts.
     - serious
     - A taper of about 2.5 chosen from ss_cold delays. A 0.32 T pulse must reach the switch gates with
       edges under 60 ps.
     - cell bench at ss_cold (gate edges, row cell_gate_edge), top bench at ss_cold.
   * - 8
     - The 1 nH, 0.2 ohm package with undamped decoupling rings near 160 MHz with a damping ratio near 0.1.
       Over the FFT window of a 20-period run the supply current is 28% low to 12% high.
     - serious
     - Damped on-chip decoupling (100 pF bare, 400 pF behind 2 ohm, damping ratio 0.56 at 263 MHz), runs of
       30 periods, and the top bench rejects a run whose last two 4-period windows differ by more than 1% in
       supply current or 0.05 dB in output.
     - top bench steady-state check, tests/test_measure.py and tests/test_top_post.py.
   * - 9
     - CI time does not add up. 28 whole-circuit runs take about 84 CPU minutes, a serial sweep can take 25 to
       37 minutes, and the 1.5 us start-up run had no budget.
     - serious
     - Sweep points run at most four at a time, the start-up run is 1.2 us with its own budget, and each bench
       prints its time points and CPU time.
     - CPU time of each bench and the CI wall time in the README.
   * - 10
     - An enable that changes in the middle of a pulse turns the PMOS on while the idle NMOS is still on,
       giving 90 to 180 ps of crowbar current and a runt step.
     - moderate
     - Each cell registers its enable at the end of its own pulse (finding 17 replaced the latch).
     - codestep bench at tt and ss_cold, cellwalk bench at every corner.
   * - 11
     - The MIM corners were taken as plus and minus 11.5%, but both the area and the edge terms move, which
       gives +14% and -13% for a 100 fF unit.
     - moderate
     - The budget script takes both kit terms at each cap corner.
     - tests/test_budget.py, budget script at the cap corners.
   * - 12
     - Efficiency at code 16 is about 12% in the first-order model, against the 15% stretch row.
     - moderate
     - The expected miss is stated in the budget.
     - top bench prints efficiency_half_pct against the stretch row.

Changes after the review
------------------------

The cell gating was changed once block runs existed. The architecture named NAND(ph, en) for the PMOS path and
NOR(ph_n, en_b) for the NMOS path, with one more inversion on one path than the other (finding 6). Both pre
signals now come from NOR(ph_n, en_b) gates, one stage from ph_n, and break-before-make is set by the skew of
those two gates and of the final drivers, which compare like devices at each edge. The change removes the
parity offset of finding 6 at its source and halved the driver and gating energy of a cell (196 fJ to 108 fJ a
cycle at tt, schematic, unit-cell scratch runs with ideal phases). The ph line then loads nothing in the cells
until the enable latch, which opens while ph is low, is built. The unit-cell bench covers the change at every
corner. It has not had an independent review.

Second round: revision 2
------------------------

Two cases came from a second reading of revision 1 with no simulation, and the revision that answers them was
reviewed by reading and first-order arithmetic against the first cut's measured figures. Findings 1 to 4 are
superseded by the third-harmonic trap and the near-square drive of revision 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 13
     - The reduced-duty width window could not be held. At ss_hot a 0.32 T phase drops efficiency from about
       20.7% to 18%, at ff_cold a 0.40 T phase gives HD3 near -24 dBc, and passing both needs the loop delay
       held within 1.33 to 1 while the MIM alone moves by 1.31.
     - serious
     - HD3 moves to the L2 parallel C3 trap in the output network, so the phase width no longer sets it. The
       budget script computes each corner with that corner's own phase width.
     - top bench, hd3_full and efficiency_full at every corner. Budget script, per corner with its own phase
       width (``make budget``).
   * - 14
     - pout_full must hold on the extracted array, but the top bench simulated the schematic array, so a
       layout that lost a corner below 8 dBm would still read as met.
     - serious
     - array_side gets its layout key in signoff/coilpa.toml, so every whole-circuit bench simulates the array
       extracted in the same run. pout_full stays in signoff/pending until then.
     - top bench pout_full at every corner on the extracted array, and extracted against schematic output power
       in the README.
   * - 15
     - Twice the switch with 60 ps gate edges costs about 40 mW of drive, which breaks the 90 mW row at tt and
       leaves ss_hot efficiency near 21 to 24%.
     - serious
     - Switch width and gate-edge rate are chosen together from the measured drive energy, and the two rows
       with almost no margin (supply_power_full at tt and efficiency_full at ss_hot) are judged together.
     - cell bench drive energy in the budget input, supply_power_full at tt, efficiency_full at ss_hot.
   * - 16
     - Without a stretching stage the NAND gap at ss_hot gives a 0.36 T phase, where ss_hot efficiency falls
       to 18 to 20%.
     - serious
     - Line phases of 0.42 to 0.56 T, the stretch allowed, the NAND outputs buffered so that the line load sits
       outside the loop, and line drivers that reach both rails at ss_hot.
     - cell bench rows cell_phase_width and cell_line_swing at every corner, and the crossing runs.
   * - 17
     - An enable latch transparent between pulses closes on the edge that starts the pulse. An enable that
       arrives 20 ps before that edge at ss_cold turns the NMOS on under a still-on PMOS behind a 50 ps runt.
     - serious
     - A master-slave enable register in each cell, clocked on ph_n rising at the end of its own pulse.
     - cellwalk bench (enable edge walked across one period in 10 ps steps: shortest plate pulse and crowbar
       charge) and codestep bench at tt and ss_cold.
   * - 18
     - The enable registers take the whole circuit to about 1,700 transistors, and 32 whole-circuit runs then
       pass the 30-minute aim of CI.
     - moderate
     - Fewer periods where the steady-state check passes, codestep at two corners, a short cell bench.
     - CPU seconds of every bench and the CI wall time in the README, with the run that made them.
   * - 19
     - With rx,opt near 110 ohm the efficiency rises over the whole sweep, so the rx sweep, which failed a peak
       at the end of its range, never printed a figure.
     - moderate
     - At the end of the range the bench prints the error there as a bound that fails the row, and says so.
     - tests/test_rxsweep.py, a steadily rising sweep.

Cases from the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both cases held for the plan as it stood. They are findings 13 and 14 above.

1. The allowed phase width missed efficiency at ss_hot and HD3 at ff_cold. Fixed for HD3: the trap sets it,
   and the top bench gives -35.7 to -53.3 dBc over the corners with each corner's own phase width (0.46 to
   0.55 T at the cells, extracted array, whole sign-off run). The budget script computes each corner with its
   own width. efficiency_full at ss_hot and ss_cold is still open and listed in signoff/pending (14.4% and
   14.7%, extracted): the phase lines hold their width, but the gating NOR's series pull-up shortens the
   switch pulse at the slow corners (0.35 T at ss_cold, nominal), and a pull-up fast enough to restore it
   meets 20% there only at 98 to 102 mW at tt, over the 90 mW row (runs/08-gating-pull-up.md,
   runs/09-gating-trade.md).
2. pout_full was judged on the schematic array. Fixed: array_side has its layout key in signoff/coilpa.toml,
   so top, rxsweep, codestep and the cell benches simulate the array extracted in the same run, on both sides,
   and pout_full holds at every corner on it (9.02 dBm at worst, ss_cold).

Changes in revision 2
~~~~~~~~~~~~~~~~~~~~~

The project's row cell_pulse_width (0.32 to 0.40 T at the switch gates) leaves with the reduced-duty drive. It
is replaced by cell_phase_width, the low time of the cell's phase line, 0.42 to 0.56 T, because a near-square
drive gives the largest fundamental for the supply power and the width no longer sets HD3. The line swing, the
two dead times, the crowbar charge and the shortest plate pulse under a walking enable edge are rows of the
project's own too, on the cell and cellwalk benches, at every corner; the cell bench measures cells 0 and 16 of
each side in 3 fixed-seed mismatch samples.

Third round: revision 3
-----------------------

Revision 2 as built met every row at tt and ff_cold and lost efficiency, linearity and whole switch pulses at
ss_hot and ss_cold. Its cell and enable-walk waveforms with the array extracted, and a transistor trial of the
power stage scaled by s = 0.80 and 0.85, were read before revision 3 was planned. Revision 3 was then reviewed by
reading and first-order arithmetic against those figures. It replaces the gating NOR with NAND(ph, en_q) and
two skewed inverters, the dynamic enable register with a static master-slave register on a line of its own,
and scales the power stage as a whole.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 20
     - A gating budget of 8 mW at tt can't hold. The final drivers' inputs alone are 0.97 pF at s = 1, 7.7 mW,
       and a stage of fan-out 3 adds about 4 mW. With whole pulses at s = 1 the total is near 89.5 mW.
     - serious
     - Gating is budgeted at 1.3 times the final drivers' input charge and scales with s with the rest of the
       power stage.
     - supply_power_full at tt, with the top bench's supply monitors split by block; `make budget` prints the
       gating term and each other term.
   * - 21
     - A line of 0.42 to 0.56 T with a chain difference of ±20 ps gives a PMOS on-time of 0.37 to 0.61 T, and
       break-before-make takes both dead times from it. At 0.37 T, ss_hot falls to 19.7 to 20.5%.
     - serious
     - The PMOS gate's own time below half supply is held at 0.45 to 0.55 T, the chain difference at 0 to
       +20 ps and the pulse line at 0.45 to 0.56 T.
     - cell bench rows cell_on_time and cell_phase_width (3 mismatch samples, every corner);
       efficiency_full at ss_hot; the budget takes each corner's on-time.
   * - 22
     - Scaling every width puts the low-Vt NMOS switch into the 3 to 5 um bin that fails its parameter check
       at ff_cold. Keeping 5.1 um against a smaller PMOS raises r_p/r_n to about 1.3, which costs about
       0.14 dB of step at ss_cold, or 0.2 LSB of INL.
     - serious
     - The NMOS switch is two single-finger devices, as Magic extracts it, each outside the bin, and the
       budget search takes the legal finger widths as a hard limit.
     - every ff_cold row of the extracted array; tests/test_budget.py (a finger inside the bin is refused,
       one on either side accepted); step_linear and inl at ss_cold.
   * - 23
     - HD3 at ff_cold rises as rx nears RL/2, about 4 dB worse at 38 ohm than at 32 and 8 dB at 43, and whole
       pulses add up to 2.5 dB. The trial gave -27.0 dBc at 44 ohm and -29.6 dBc at 40.
     - serious
     - rx stays at or below 44 ohm, where the whole circuit with L1 at 1.7 times equation (1) gives
       -27.2 dBc at ff_cold (nominal devices; 42 ohm gave -28.9 dBc), and the budget prints HD3 at ff_cold
       with low capacitors for every point of its search.
     - hd3_full at ff_cold; tests/test_budget.py (HD3 at ff_cold rises at every step from 30 to 48 ohm).
   * - 24
     - A register line with its own first stage on the NAND pair slows the loop by 15 to 20 ps at ss_hot, and
       one that rises ahead of the stretched pulse line lets the registered enable change while the pulse is
       still high, a runt with crowbar once the lead passes the register's clock-to-output.
     - serious
     - Both lines of a side are driven from the node after the driver's first stage, the register line through
       one stage more than the pulse line.
     - cell bench row cell_hold_margin (at least 20 ps, cell 31 of each side with its enable toggled, 3
       samples, every corner); cellwalk and codestep pulse and crowbar rows.
   * - 25
     - Mismatch at the slow corners split the pulse lines to 0.40 and 0.60 T; one side stopped switching.
     - serious
     - Self-biased second LO stage; matched, stretch-free line drivers and gating.
     - pout, hd3 and efficiency_full_mismatch, 3 samples.
   * - 26
     - Heat and low supply with fast devices and low capacitors gave 18.1% at full code.
     - serious
     - L1 at 1.7 times equation (1), rx 44 ohm.
     - pout, hd3 and efficiency_full_crossings at tt and ff_cold.
   * - 27
     - Slow devices with low passives lost the LO gain: clk 0.44 T, 4.2 dBm.
     - serious
     - Longer self-bias resistors; low-Vt clk_b pull-up.
     - Corners ss_cold_lowrc and ss_hot_lowrc: every all-corner row.
   * - 28
     - Slow devices with low passives: 19.8% at full code, from the smaller array.
     - serious
     - rx 44 ohm. A larger unit (56.4 or 61.4 fF) met the row with more margin but put a partial pulse into
       the enable walk at ss_cold, and was left out.
     - efficiency_full at ss_hot_lowrc.
   * - 29
     - LO-path mismatch with slow devices and low passives: 19.6% at full code.
     - serious
     - Wider clk pull-downs and second LO stage; earlier edges cut code-step pulses at two slow corners.
     - pout, hd3 and efficiency_full_mismatch at both low-passive corners.

Changes in revision 3
~~~~~~~~~~~~~~~~~~~~~

The pulse and walk rows read the switch gates, where the drive chain sets the pulse. cell_walk_pulse and
codestep_pulse take the shortest time the PMOS gate spends below half supply in one pulse, and a pulse whose
gate never reaches 10% of vdd counts as 0. The plate's time above half supply is printed beside them and not
judged, because it also holds the drop of the loaded switch: at ss_cold in revision 2 it read 0.25 to 0.31 T in
steady periods with no runt at all. cell_phase_width reads the pulse line's high time, 0.45 to 0.56 T. Three
rows of the project's own join the cell bench: cell_on_time (0.45 to 0.55 T), cell_gate_swing (each switch gate
within 5% of each rail in every measured period, printed as the largest gap so that a miss is a number) and
cell_hold_margin. The planted cell fault, which reverses the skew of the two inverters, is aimed at
cell_crowbar. signoff credits the catch only when the row gives a figure in every run with the patch, and with
the skew reversed the cell bench finds no NMOS turn-off in some runs (signoff/pending).
