Design review
=============

The plan of weatherband was reviewed twice before design work, by reading the requirements and the plan and
working concrete cases through them. Nothing was simulated in either review. The table keeps each case that
held for the plan, with its fix and the bench or run that covers it. Bench names are those of
``signoff/weatherband.toml`` and of the ``review`` make target.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ARM has no fixed phase to the carrier. At 250 MHz with ARM rising 1 ns into a 2 ns high phase, a
       level-sensitive first detector fires at the ARM edge and ramps for 3 ns (code 614, not 819). About
       half of all frames are hit.
     - serious
     - ARM is retimed to SQ inside edge_core, so the first detector's enable rises only while SQ is low.
     - core_linearity (2 ARM phases at each of 8 periods, 4 before the CPU cut of case 14), arm_sweep (5 ps steps over one 2 GHz period at
       tt and ss_cold), transfer (carrier phase stepped against the frame)
   * - 2
     - The first narrowed pulse ends after EDGE1 rises, so at ss_cold with a 150 ps pulse the second
       detector fires on the first edge and every carrier gives the same small code.
     - serious
     - The second detector is enabled by EDGE1 delayed through cells that track the delay line, with 30 ps
       of margin on both sides at 2 GHz.
     - core_timing at every corner (rows second_enable_early, second_enable_late, pulse_width);
       transfer at 0.5 ns
   * - 3
     - A bit 9 trial takes TOP to -0.24 V at 0.5 ns and ff_hot. A thin-oxide reset switch then leaks 10 to
       100 nA and bends the low end of the transfer.
     - serious
     - Thick-oxide sg13_hv_nmos reset switch, budgeted at 0.1 nA with TOP at -0.3 V, ff, 85 C. In this
       kit the thick-oxide switch alone still conducts 68 nA there (1u/0.45u, gate at VSSA), because its
       gate sits 0.3 V above its source. Case 11 below replaces this fix by a search that keeps TOP at
       or above VSSA.
     - transfer prints min_top_mv; droop prints neg_trial_charge_ac (row droop_negative_trial)
   * - 4
     - A 1.5 nA leakage budget droops 1.29 mV on the 0.466 pF array at ff_hot, over the 1.2 mV row.
     - serious
     - 0.9 nA in all at ff, 85 C, 0.3 nA each for the reset switch, the switch pair, and the comparator gate
       with the DAC.
     - droop at every corner at 85 C
   * - 5
     - A self-biased inverter at ss_cold sits below threshold, so the limiter loses most of its gain at
       2 GHz and row 3 fails at 100 mV peak.
     - serious
     - The stage current of the limiter is set from the IBLIM branch of the mirror.
     - amplitude at every corner, power at tt, the limiter's 2 GHz bench at ss_cold
   * - 6
     - Whole-circuit benches at 10 CPU minutes a frame take about 40 minutes on 8 cores.
     - serious
     - Frames end 10 ns after their last decision, and the carrier runs from 100 ns before ARM until ARM
       falls, except where case 3 of the second review keeps it on.
     - CPU time of each bench and the CI wall time in the README
   * - 7
     - VALID rises by count 28 cycles after release, so a wake time taken on VALID cannot fail.
     - serious
     - wake_ns is taken to the first VALID code within 2 LSB of the settled code, and the bench fails if
       none arrives.
     - wakeup at every corner. The settled code is the run's last valid code, and the bench fails
       when no valid code comes within 2 LSB of it (scripts/measure.py wake and its tests). No
       planted fault slows the mirror's start, so no run shows that wakeup would catch a slow
       start. Both planted circuit faults fail powerdown.
   * - 8
     - A unit of 10.4 um2 leaves out the edge term of cap_cmim and makes the LSB 3 % long.
     - minor
     - Unit of 3.17 um square, 15.6 fF with the edge term.
     - transfer prints lsb_ps at every corner
   * - 9
     - The ss_cold stack of TOP, switch pair and mirror adds to exactly 1.08 V.
     - minor
     - TOP is budgeted at 0.45 V at ss_cold, where the 4 ns hold is 0.40 V.
     - core_linearity at ss_cold and ff_hot
   * - 10
     - The pull-up to VREF has 0.6 V of gate drive and must settle a rejected bit 9 within 0.1 LSB in
       12.5 ns.
     - minor
     - Pull-ups in wells tied to VREF, sized at ss_cold with mismatch.
     - dac_settle at every corner (row dac_settling)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A retimer of two SQ-clocked latches is one flip-flop. ARM rising as the first latch closes leaves
       about 150 ps to resolve at 2 GHz, so about 3e-4 of frames get a late first edge and a short ramp
       with VALID high.
     - serious
     - Two more SQ-clocked flip-flops ahead of the retimer. Both edges still arrive within 24 ns of ARM at
       250 MHz.
     - arm_sweep, core_linearity
   * - 2
     - With no carrier the limiter rests at its switching point, and its own noise times 38 dB gives about
       12 mV rms on SQ, which the edge core turns into random edges and a valid random code.
     - serious
     - The gate that drives SQ has hysteresis around its resting level. The limiter's .noise run gave
       28 to 37 mV rms at the last stage, about three times the case's estimate, so the hysteresis was
       made about 0.2 V each way instead of 0.1 V.
     - no_carrier (row no_carrier_edges), with seeded noise at RFIN, counts SQ edges at every corner
   * - 3
     - The sweeps stopped the carrier when ARM fell, which hides coupling from SQ onto the held node during
       the search.
     - serious
     - amplitude keeps the carrier on through the hold and the search in all three frames, transfer in its
       4 ns frame, and transfer steps its phase against the frame.
     - transfer, amplitude
   * - 4
     - Start minus end can pass when the held voltage rises, or when two leakages cancel at mid-range.
     - serious
     - droop_mv is the largest absolute change over 400 ns of holds from 0.5 ns and 4 ns periods.
     - droop
   * - 5
     - The active-power figure leaves out the controller, which runs as RTL and draws no current in the
       whole-circuit runs.
     - serious
     - active_mw is to add the routed controller's typical power to the simulated analog and boundary
       power. The flow of the controller is not built yet, so the power bench prints the analog and
       boundary parts only and the row stays on the pending list.
     - power

Review after the first landing
------------------------------

The first whole circuit and its runs were read again, and the change of plan that followed was worked
through by reading the specification, the plan and the first-cut circuits. Cases 11, 13 and 14 come from
runs of the landed circuits, the others from working the case by hand. The change keeps TOP at or above
VSSA through the search, so the bootstrapped reset switch tried for case 3 is dropped. Except for case 14,
the fixes below were not in the circuits when the review was made. The last column says where each one
now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The thick-oxide reset switch still conducts with TOP at -0.3 V. One 25 ns bit 9 trial at 85 C
       moved -578 aC at tt and -2620 aC at ff_hot. A gate that follows TOP left 17.5 aC through the
       forward-biased source junction, so no switch on TOP meets 2.5 aC while TOP goes below VSSA.
     - serious
     - Bit 9's plate sits at VSSA through reset and ramp, bit 9 is decided on the held voltage against INN
       raised to VREF/2, and a rejected bit 9 lifts TOP by VREF/2. TOP then never goes below VSSA.
     - droop_negative_trial (bench trial_dip) at 85 C on every corner, on the edge that now takes TOP
       lowest; transfer at every corner. Built: B idles with bit 9 set and INN steps to VREF/2.
   * - 12
     - With the threshold at INN, every code moves by 512 (C_TOP - C_INN) / C_INN. INN lacks about 18 fF of
       wire load and M2's terminal, about 21 LSB, which no block bench that the model reads can see.
     - serious
     - INN copies TOP's whole load (M2 dummy, wire, later the extracted route), opens from the same reset
       node, and steps its half array on its own edge after TOP's switch is open. The model reads the
       decision point of bit 9, bisected on the real array, TOP's load, INN and the comparator.
     - agreement, and the decision-point bench at every corner and sample. INN's copy is built (a second
       cap_dac, XMRN and XM2N in edge_core, the wire estimate), and the bench decision prints the
       decision point over five samples. The extracted route and agreement are not built yet.
   * - 13
     - At ss, 1.08 V, 85 C the pulse narrower gives no pulse when SQ comes through a kit NAND gate with
       edges of about 150 ps (17 mV peak), while the timing bench, whose SQ comes through an inverter,
       measures 110 ps. droop therefore has no 0.5 ns hold at ss_cold.
     - serious
     - The narrower is made independent of the slope of SQ, core_timing takes SQ from the limiter, and its
       rows run at -40 C and 85 C on every corner.
     - second_enable_early, second_enable_late and pulse_width at both temperatures; droop at 85 C on
       every corner; one 2.0 GHz conversion at ss, 1.08 V, 85 C. Not mended yet, droop is pending.
   * - 14
     - CI took 2419 s on a clean clone against 1800 s, before any layout, model or flow. Four whole-circuit
       benches took 11 to 19 CPU minutes a corner with the carrier running through every search and a
       50 ps step limit.
     - serious
     - The carrier stops when ARM falls except in amplitude and one transfer frame, quiet stretches are not
       forced into 50 ps steps, and no whole-circuit bench takes more than about 10 CPU minutes a corner.
       Done: every amplitude burst ends as ARM falls (transfer's 4 ns frame keeps its carrier), the
       frames run at a 100 ps step limit and power at 200 ps with their figures compared in the macro
       notes, droop's pulse source stops behind its gate, trial_dip steps up to 100 ps between its edges,
       and decision gallops toward the trip instead of halving its whole window. The frames run at
       loose tolerances where only the carrier runs and after the gate closes, and decision, trial_dip
       and core_timing tighten only before what they measure. The clean-clone CI run of 0c66a09 took
       758 s and 94.1 CPU minutes, no whole-circuit bench over 5.7 CPU minutes a corner. Its unchanged
       benches ran 2.42 times faster than in the run of 4d0a455, and at that speed the run would have
       taken about 228 CPU minutes, over the budget of 150.
     - CI wall time and each bench's CPU at each corner in the README.
   * - 15
     - The comparator's margin at a 0.3 V common mode was measured only from 1 kohm sources, which bleed
       away the common-mode kick that floating TOP and INN keep, and its bench reported a missing decision
       as 11.9 ns.
     - minor
     - The decision time is measured with INP on the real array and INN on its own network, and a missing
       decision fails the bench.
     - comparator_decision at every corner and comparator_decision_hot at ss, 1.08 V, 85 C, five
       samples each (bench decision).
   * - 16
     - On the edge where a rejected bit 9 returns to VREF and bit 8 is tried, bit 8's pull-down is faster
       than bit 9's pull-up, so TOP dips to about -0.13 V at ss_cold with an empty hold.
     - minor
     - The dip is budgeted as charge through the real drivers at 85 C, and bit 8's pull-down may wait for
       bit 9's return where the charge needs it.
     - droop_negative_trial on exactly this edge. With both edges at once TOP fell to -0.23 V at ff_hot
       and 85 C, so bit 8 now passes two kit delay cells (0.7 ns at ff_hot) and waits on every edge.
   * - 17
     - The controller clears B to 0 in three places, and the planted reset fault deletes one of those lines,
       so the new idle value breaks both the search and the fault.
     - minor
     - B idles with bit 9 set in all three places, and the fault patch is made again on the new code.
     - reset and its fault (made again on the new code); transfer.

Review of the search as built
-----------------------------

The search that keeps TOP at or above VSSA was built as cases 11 to 17 ask, and the change was reviewed
by reading the specification, the plan and the new circuits and controller, without simulation. Cases 18
to 21 come from that review. Cases 22 to 25 were met in the runs that built and checked the change, and
are kept here with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - INN's step and the gate of the reset switches come from RST_A by two paths. With one delay cell
       (about 0.36 ns at ff_hot) against the NOR and inverter that drive about 30 um of gate on rn, the
       step may start while XMRN still conducts, and part of INN's step is lost as an offset of every
       code that no row flags.
     - minor
     - The step passes two delay cells, and the margin is printed.
     - transfer prints step_after_reset_ps, the time from rsw falling to INN's bit 9 plate leaving VSSA.
   * - 19
     - The comment on bit 8's delay said that TOP stays above VSSA, while the runs show about -50 mV for
       0.1 ns at ff_hot and -0.15 V for a few ns at ss_cold on that edge.
     - minor
     - The comment now says that the dip stays short enough for the charge budget. The figure of bit 9's
       rise is given once, in the cap_dac notes.
     - droop_negative_trial at 85 C on every corner.
   * - 20
     - The plan lists no INN port on the edge core and describes INN's reference as half of its units
       stepping from VSSA, while the netlist holds bits 8 to 0 of the copy at VREF throughout. With the
       netlist's version a drift of VREF between reset and a decision acts as a plain change of the
       reference, and with the plan's it would add an offset of (C_array - C9) times the drift.
     - minor
     - The netlist's version is kept, and the plan is to be brought in line with it.
     - none needed.
   * - 21
     - A rejected bit 8 now returns through two delay cells, and no bench measured its settling at
       ss_cold, where the 12.5 ns of a trial must bring it within 0.1 LSB of VREF.
     - minor
     - dac_settle also rejects bit 8 through the real delay cells, and its figure is the worse of the two
       plates.
     - dac_settling with five samples at every corner.
   * - 22
     - With bit 9 idling set, a rejected bit 9 returns on the edge that sets bit 8. Bit 8's pull-down
       outran bit 9's pull-up, and with an empty hold TOP fell to -0.23 V at ff_hot and 85 C. The edge
       moved hundreds of aC, and one delay cell on bit 8 still left 2.3 aC against 2.5 aC.
     - serious
     - Bit 8 passes two kit delay cells (0.7 ns at ff_hot).
     - droop_negative_trial (bench trial_dip): -0.52, 0.26 and 0.10 aC at ff_hot, ss_cold and tt at 85 C.
   * - 23
     - The decision bench clocked the comparator during its two ramps. At ss the first clock edge fell
       inside the 4 ns ramp, and its kickback added 33 mV to the hold that gives code_long.
     - minor
     - The comparator clock stays low in the ramps, as in the macro.
     - code_long_inside.
   * - 24
     - The amplitude benches set the source to the row's peak values, and the 50 ohm termination halved
       them at RFIN, so the row from 100 to 600 mV was judged from 50 to 300 mV.
     - serious
     - The sources are twice the peak at RFIN, in amplitude, amplitude_low and core_timing.
     - amplitude and amplitude_low at every corner.
   * - 25
     - With the edge core extracted, the narrowed pulse was 158 to 171 ps at ss_cold, because its RC
       node carries 5 fF of wire. A 6.4 um rppd brought it inside 150 ps, but the second detector then
       missed a 104 ps pulse at ss, 1.08 V, 85 C in one sample.
     - serious
     - Not mended. A 2 um detector and then a 2 um XIP each made the pulse at ss and 85 C a runt, so
       the narrower keeps its first sizes and pulse_width stays pending with its figure after three
       recorded attempts (edge_core notes). Both enable margins hold in every sample.
     - pulse_width, second_enable_early and second_enable_late at -40 and 85 C with five samples, on
       the extracted core.
   * - 26
     - With the edge core from its layout, the 0.06 mV decision of the bench decision does not come at
       ss_cold, at ss, 1.08 V, 85 C and at ss, 1.08 V, -40 C with passives bcs, while the schematic core
       meets it there (7.0 to 7.9 ns). The bench finds the trip point on decisions 13 ns after both
       plates step and then tests one direction with TOP stepping 27 ns later, so any drift of TOP in
       an empty hold (M2 on, mid and its reset NMOS on TOP) moves the trip between the two runs.
     - serious
     - Mended in the bench. Scratch runs found two errors larger than the test: a lone plate step on one
       input moved the other by about 65 uV through the comparator, and with M2 on TOP leaked by more
       than 3.6 mV in 27 ns at ff_hot. decision now holds a 2.4 ns period with M2 off, sets TOP through
       an ideal 20 fF coupling after the hold, and makes the trip search's one decision at the time of
       the tests' second decision (comparator notes).
     - comparator_decision, comparator_decision_corners and comparator_decision_hot in CI; decision at
       the five crossings (doc/review_runs.md).
   * - 27
     - With the edge core from its layout, TOP steps by about 0.9 mV at ff_hot when ARM falls during a
       hold, because M1 turning off lifts mid and TOP couples to mid through 1.55 fF of wire in XM2.
       INN's copy of M2 has VSSA in that place, so the step is an offset between TOP and INN. The
       extracted droop reads 0.61 to 0.95 mV against 0.08 to 0.12 mV on the schematic.
     - minor
     - Mended under case 29 below, where M1 now stays on through the hold.
     - droop at 85 C on every corner.

Review of the drawn core
------------------------

The landing with the edge core and the ramp mirror drawn (commit 81d0c15) was run on a fresh clone, and
its netlists and benches were read again. The edge core's linearity and droop benches were run at two
crossings that CI leaves out. Case 28 was measured there, and its two parts are kept as 28a and 28b.
Cases 29 to 32 were found by reading. The causes and the runs of each fix are in the edge core, ramp
mirror, noise and macro notes, and the crossing runs in ``doc/review_runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28a
     - core_linearity on the extracted core at ss, 1.08 V, -40 C with passives bcs read 2.53 mV against
       1.2 mV. The 0.5 ns hold lay 4.1 mV above the line through the 1 to 4 ns holds, so at 2.0 GHz the
       gate stayed open about 35 ps longer than at the other periods.
     - serious
     - The narrower was sound at 2.0 GHz. The second detector's output ran beside its internal node x
       with 2.36 fF between them, a Miller capacitor across the output inverter, so out2 crept up after
       the pulse and M2's gate rose 40 ps later at 2.0 GHz than at 1.0 GHz. The detector cell's output
       now runs below the pins (0.74 fF).
     - core_linearity at the corners of CI and at the five crossings (review configuration).
   * - 28b
     - core_linearity at ff, 1.08 V, 85 C with passives bcs read 1.30 mV. The 4 ns hold lay 1.3 mV below
       the line and the 2.5 and 3 ns holds 0.7 mV above it.
     - serious
     - The mirror stayed saturated. M2, with its gate at VSSA, leaves saturation once TOP passes its
       threshold (about 0.4 V there), so mid and IRAMP then rise with TOP, and the current that charges
       their 90 fF never reaches TOP. No size moves that knee above the highest hold. M2 and its INN copy
       are 4 um instead of 10 um, which softens the knee so the fit absorbs it, and the dump switches
       3 um instead of 4 um, so the dump level still matches IRAMP at the start of a ramp. The mirror's
       output keeps less headroom at ss, 1.08 V, -40 C as a result (about 0.09 V across the cascodes,
       the ramp slope 1.8 % lower at the top of the 4 ns ramp), which that crossing's linearity run
       includes.
     - core_linearity at the corners of CI and at the five crossings; mirror_output at its corners and
       crossings.
   * - 29
     - The step of about 0.9 mV on TOP when ARM falls during a hold (case 27) follows the held voltage
       only through the whole circuit, and takes most of droop's margin at ff_hot.
     - minor
     - mid is kept still. M1 now stays on from the second edge until reset (its gate is
       NAND(out1, ARM or g2)), so mid stays tied to IRAMP at the dump level when ARM falls. ARM low
       still turns M1 off in a frame with no second edge. The narrower M2 also cut TOP's coupling to mid
       from 1.55 to 1.00 fF.
     - droop at 85 C on every corner, the extracted core within 0.3 mV of the schematic: 0.156, 0.109
       and 0.232 mV against 0.017, 0.019 and 0.046 mV at tt, ss_cold and ff_hot (CI run of 9abc7bb and
       ``signoff sim --schematic`` of the same circuits).
   * - 30
     - trial_dip built its own copies of bit 8's delay cells, INN's step cells and the array drivers, so
       droop_negative_trial would pass with bit 8's delay cells gone from the top level.
     - minor
     - trial_dip drives the controller-side ports of weatherband_analog itself. The kit buffers and
       delay cells of the top level are one subcircuit, weatherband_boundary, which dac_settle
       instantiates instead of its own copy of bit 8's delay cells.
     - droop_negative_trial. A scratch run of trial_dip at ff_hot with bit 8's two delay cells replaced
       by one buffer in weatherband_analog took TOP to -229 mV and read 21.6 aC, a miss (9.0 aC with
       the final deck and edge core).
   * - 31
     - The transfer read-back accepted codes 0 and 1023, so a clipped 4 ns code at a corner where only
       lsb_ps is judged would pass.
     - minor
     - A code at either end of the range fails the bench.
     - tests of scripts/measure.py on a clipped 4 ns code and a clipped 0.5 ns code.
   * - 32
     - Case 7 cited a planted fault that slows the mirror's start, which does not exist. The noise bench
       held INN at 0 V, where INN sits near 0.27 V, and stopped on a negative capacitance of TOP with
       the edge core from its layout.
     - minor
     - Case 7 now says what covers it and what does not. The noise bench takes the bench current's AC
       drive off before its AC runs, uses the core's own copy of TOP's load on INN, and freezes and times
       both comparators at INN's level, which it derives from the array's charge and INN's capacitance.
     - noise at every corner on the extracted core (a stretch row, still unmet).

Review of the repairs
---------------------

The repairs of cases 28a to 32 change the plan in one place: ARM low forces M1 off only in a frame
without a second edge, and M1 otherwise stays on until RST or PD. That change, the narrower M2, the
detector routing and the boundary subcircuit were reviewed by reading the specification, the plan, the
circuits, the controller and the change, without simulation. The review worked a frame without a
second edge, a carrier whose second edge comes after ARM falls, reset and power-down in mid-hold, the
search with M1 on, the charge at M2's turn-off and INN's copy, and found them sound. Its two findings
were in the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The placement table of the edge core notes put XIA3 and XNA in the second-edge group and left out
       XIE3, and called the switch pair symmetric although M1 and M2 now differ in width.
     - minor
     - The table and the text follow layout/edge_core.py.
     - none needed.
   * - 34
     - The port table of the edge core and the plan still say that ARM low opens M1.
     - minor
     - The port table says that ARM low opens M1 unless the second edge has come. The plan is a shared
       document outside the project and keeps the old sentence, with core_linearity's four ARM phases,
       until it is brought in line.
     - none needed.


Review of the crossings repairs, before the model
-------------------------------------------------

The landing that mended the crossings (02c6fd9) was run on a fresh clone, the plan of the model, the
controller and the circuits as built were read again, and the search was read on the waveforms of
transfer's 0.5 and 1 ns frames at tt, with TOP, INN and CLKC saved. Case 35 was measured on those
waveforms. Cases 36 to 40 were worked by reading, and case 40 was then run with core_timing at 2.5 and
3.0 GHz. Cases 39 and 40 belong to the controller's flow and the datasheet, which come after the model.
Case 41 was found in the runs that brought decision's arithmetic to transfer's codes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - decision converted its holds with INN's level (266.0 mV at tt) as bit 9's weight on TOP. TOP and
       INN both sit 5.2 mV below VSSA when the reset switches open, so INN's step is 271.2 mV and w9 on
       TOP 271.1 to 271.4 mV. A 0.5 ns hold of 47.84 mV converts to 99 on transistors and to 90.6 by
       that arithmetic. At ff_hot decision printed 89.6 and 897.6 where transfer reads 101 and 886, and
       a model built on it would miss agreement by up to 11 LSB.
     - serious
     - decision now shares its circuit (benches/search.inc), its trip search (benches/trip_search.inc)
       and its holds (benches/holds.inc) with the model's benches. The holds read TOP's rise from its
       level after reset, w9 as TOP's step when a rejected bit 9 returns after the 0.5 ns hold, and INN's
       level above TOP's start, and the codes are 512 (rise - (inn_step - w9) - offset) / w9.
     - decision prints top_start_mv, w9_mv, inn_step_mv, offset_mv and both codes; agreement at every
       corner. The comparison with transfer's codes is in the model notes.
   * - 36
     - A model whose held voltage is I (T + t_off) / C is linear by construction, so its INL is the
       array's whatever the core does, and no fault that bends the ramp moves it. With the noise
       estimate added to each of 2048 conversions, its largest draw fails the row whatever the circuit
       does.
     - serious
     - The model interpolates TOP's rise in a table of 8 periods measured at the same corner and sample
       on the extracted core with the mirror, the array, INN's copy and the comparator. model_inl and
       agreement judge the noise-free code, and the noise estimate is applied only in the model's own
       seeded mode.
     - model_inl with the table replaced by its best-fit line (model notes); the planted fault of the
       switch pair (M1 and M2 drawn at 1 um) on row model_inl_typical.
   * - 37
     - decision's trip search takes 1.6 to 2.7 CPU minutes a run. In each of model_inl's 24 runs it
       would cost about 55 CPU minutes, and a fault aimed at model_inl as much again.
     - serious
     - model_inl takes the table, w9, INN's level and the charges from one deck a run with no trip
       search, and leaves the comparator's offset at 0, which moves every code alike and no INL. Only
       agreement runs the trip search. The fault is aimed at one nominal run at tt.
     - CPU of each new bench at each corner in the README.
   * - 38
     - mirror_output sweeps IRAMP up to 0.6 V, while in the core IRAMP sits at 0.62 to 0.81 V. At ss,
       1.08 V, -40 C with bcs passives the current fell from 58.8 to 58.3 uA over a 4 ns ramp, so a ramp
       current taken from mirror_output is 2 to 3 % high there.
     - minor
     - The model takes the ramp from the core's own held voltages, and no ramp current enters it.
     - agreement at every corner.
   * - 39
     - The delay cells of STEP and bit 8 and the boundary buffers existed only in the SPICE top level.
       The controller's RTL has no STEP, so the flow would neither place nor time them, and no report
       covered the RST to STEP and B8 delays on which INN's step and trial_dip depend.
     - minor
     - The flowed block, rtl/weatherband_logic.sv, is the controller with the twenty cells of
       weatherband_boundary instantiated by name and kept through synthesis and routing.
     - flow prints rst_to_step_slow_ns, rst_to_step_fast_ns, b8_delay_slow_ns and b8_delay_fast_ns,
       and the datasheet gives them beside the transistor benches' delays.
   * - 40
     - The second enable's late margin is 91.5 ps at 2.0 GHz at ss and 85 C, and a shorter period
       takes it away one for one, so above about 2.45 GHz a frame can read two periods with VALID high.
       The plan promises VALID low only for a missing or slow carrier.
     - minor
     - The datasheet states the highest carrier that converts to its own period at every corner and
       what the macro returns above it.
     - convert_2ghz of the review configuration at 2.5 and 3.0 GHz at ss_cold and ff_hot
       (doc/review_runs.md).
   * - 41
     - At ss_cold STEP falls 83 ps before TOP's reset switch is open in the whole circuit, although its
       two delay cells are meant to put it well after, and INN dips to -30 mV while the switch gate
       passes from 0.65 to 0.25 V. INN's settled level then moves by 0.1 to 0.2 mV (about 0.3 LSB of
       offset) with the carrier's activity around reset. Found while comparing decision's codes with
       transfer's (model notes).
     - minor
     - Not mended. It moves every code of a frame alike by a fraction of an LSB, inside the untrimmed
       offset. A third delay cell would change the flowed block and every whole-circuit bench.
     - transfer and agreement at ss_cold see it as part of the offset.
   * - 42
     - Capacitance at IBIAS slows the mirror's start. With 1.5 pF at tt the first code within 2 LSB
       came 1158 ns after release.
     - minor
     - Datasheet and README require a source adding no capacitance.
     - wakeup, ideal source only.
