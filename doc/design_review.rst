.. ------------------------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ------------------------------------------------------------------------------

==============================
valley-tick design review
==============================

1 Findings on the plan
======================

The plan was reviewed by hand calculation before design work, against the
specification and its locked limits. Every finding below was accepted. The table
gives the failing case, its severity, the fix in the design, and the test or run
that covers it. "Not built yet" means the covering part does not exist, and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A detector that never drives UP and DN together lets pump injection and
       charge sharing (0.4 to 2 fC a pulse) make a step at zero phase, so the
       incremental gain misses the 15 % row by up to 77 %.
     - high
     - Matched both-on time of about 0.35 ns on UP and DN in ``pfdcp``; blind zone
       budgeted as reset path plus that time.
     - The ``pfdcp`` bench samples 10 ps steps across ±0.5 ns as well as 41
       points over ±5 ns, at three control voltages, for
       ``pfdcp.gain_dev_pct``.
   * - DR-2
     - A narrow div_out pulse lets the first stage of the precharged detector miss
       edges, and the loop runs to the rail.
     - high
     - div_out high for 40 to 60 % of its period at every modulus (duty stage in
       ``circuits/divider.spice``); the model's detector is a state machine.
     - ``divider`` bench prints the duty range of div_out; the transistor loop in
       the ``loop`` bench at every corner; the model's detector state machine in
       the ``model`` bench's cold starts. The blind-zone bench is not built yet.
   * - DR-3
     - Moduli 5 to 20 change the number of active 2/3 cells; a cell switched in
       from free-running lands its pulse a cycle early or late.
     - high
     - p and the range bits taken at the end of each output cycle, a switched-in
       cell reset, p clamped to 5 to 20 in the modulator.
     - ``divider`` bench (``divider.count_errors``) on a recorded modulator
       sequence crossing 7/8 and 15/16 at 1.2 times the corner's top frequency;
       the ``loop`` bench runs at N = 8.3. A cycle of modulus 5 at that clock is
       shorter than 4 ns, so no sampling point can take a word that arrives
       4 ns after div_out. There the bench shortens the word's delay to the
       cycle less one clock period and 0.3 ns, and prints how many words it
       shortened (``delay_clamped``).
   * - DR-4
     - Trim on the averaged early flag with the modulator running cannot resolve
       one trim step.
     - high
     - TRIM runs with the modulator off at the nearest integer modulus, with the
       both-on time stretched to about 2 ns by ``cal``.
     - TRIM in ``rtl/vt_seq.sv``, 64 cycles a bit (design failure 21). The
       ``logic`` bench's trim cases with the UP current 15 % off, its
       trim-out-of-range case, and ``model.lock_time_us`` at every corner.
   * - DR-5
     - BAND counting against Nint instead of N, and a binary search, can end a
       whole band step from the target.
     - high
     - Compare with 64·N/Nint, take the nearest band, bands about equal in ratio
       with at least 12 % overlap at every corner.
     - ``vco`` bench (``vco.overlap_pct``) at every corner; band search in
       ``rtl/vt_seq.sv``, run by the ``logic`` bench's cold starts at Nint 8, 12
       and 15 and by ``model.lock_time_us`` at every corner.
   * - DR-6
     - A lock detector on 32-cycle counts declares lock with vctrl pinned at the
       rail and the frequency 1.25 % short.
     - high
     - Free-running counters crossing in Gray code, lock on their difference,
       failure flags on end codes.
     - ``rtl/vt_lock.sv``; the ``logic`` bench's loss-of-lock, band-out-of-reach
       and trim-out-of-range cases; the fault ``fault_lock_count_window``.
   * - DR-7
     - Retarget settling judged on the per-period frequency can never pass,
       because the modulator alone moves it by 0.2 to 0.44 %.
     - high
     - Sliding average over 32 reference periods.
     - ``model.dvfs_settle_us`` from the sliding mean in ``model/scenario.cpp``,
       with known-answer checks in ``model/test_model.cpp``.
   * - DR-8
     - Ramping F alone cannot cross an integer, and an unsynchronised word can be
       captured half-changed.
     - high
     - Toggle handshake with the word held, whole Nint.F word ramped in the
       div_out domain, BAND rerun beyond 4 %.
     - ``rtl/vt_ramp.sv``; the ``logic`` bench's +4 % retarget across an
       integer and its chained retargets; the ``model`` bench's retarget rows.
   * - DR-9
     - With a self-biased reference the loop gain and the modulator term of the
       jitter grow at 125 °C beyond the budget.
     - medium
     - iref of the form V/R with R2's resistor type in ``bias``; icp set from a
       Kvco count; jitter budget lines for folding and gain.
     - ``bias`` is built and characterised by ``benches/blocks.py``; icp chosen
       from the Kvco count in ``rtl/vt_seq.sv``; ``model.jitter_ps`` at every
       corner, which is still over its row (``signoff/pending``).
   * - DR-10
     - A band plan derived from an extracted ring that is never drawn fails the
       range at the slow corner.
     - medium
     - Bands sized on the wire-loaded schematic that sign-off simulates.
     - ``vco`` bench at every corner.
   * - DR-11
     - The plan took 120 minutes as the CI budget, against the 30 aimed at.
     - low
     - Transistor loop deck at most 20 minutes a corner, three corners side by
       side.
     - The ``loop`` bench prints simulated microseconds per CPU minute; CI time
       is recorded in the README's run notes. The whole transistor deck at
       tt_27C_1v80 now takes 11 to 12 minutes, after trtol was restored under
       the XSPICE devices and the run cut to 100 reference cycles (design
       failure 20). The whole deck now runs at every corner (RV-1 and RV-6).

2 Findings of the second review
===============================

A second reading of the plan found the cases below. The table gives the same
columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Chained retargets of under 4 % each walk more than 4 % from the ratio at
       which BAND last ran, and the loop restarts BAND under running cores while
       the target is still inside the band.
     - high
     - Each write is compared with the present ratio, and BAND reruns only when
       the target lies outside the range that the chosen band guarantees.
     - ``rtl/vt_seq.sv`` compares each write with the band's measured range less
       5 % at each end. The ``logic`` bench's two chained 3 % retargets and the
       ``model`` bench's back-to-back writes.
   * - SR-2
     - A filter recomputed at each corner hides the loop-gain spread of the one
       drawn filter, so jitter, lock and spur rows read too well.
     - high
     - One set of drawn filter dimensions. At each corner the model takes R and
       C from simulation of that ``lpf`` netlist with the corner's res and cap
       settings.
     - The ``model`` bench fits R and C of the one ``lpf`` netlist at each corner
       (``tools/loopfit.py``, with known-answer tests) and runs the model on
       them.
   * - SR-3
     - Bands are held while locked, so a warm-up from −40 to 125 °C must fit in
       the few percent of control range left, and no bench tests it.
     - high
     - A drift target for the ring, and a bench that picks the band at one
       temperature and supply extreme and checks vctrl at the other, with a 4 %
       retarget.
     - The case holds. The ``vco`` bench at the tt process and 1.8 V, run
       once outside CI at −40 and 125 °C, puts band 2 at 513 to 699 MHz cold
       and 862 to 1083 MHz hot, because the threshold voltage of the V-to-I
       input falls with temperature. A band chosen cold for 600 MHz cannot
       hold the target hot. The ``vco`` bench now runs both temperature ends
       at every corner and prints ``vco.hold_pct``. A compensated V-to-I is not
       in the IP yet (RV-2, design failure 26).
   * - SR-4
     - BAND has no second preset voltage to measure Kvco, a two-count difference
       errs by 23 %, and four linear icp codes leave gaps wider than ±20 %.
     - medium
     - A preset select with voltages near both window ends, 128-cycle counts,
       and a third icp bit.
     - ``bias`` gives vlo and vhi, ``lpf`` presets by psel[1:0], ``pfdcp`` takes
       icp[2:0], and BAND takes 128-cycle counts at vlo and vhi. The
       ``logic`` bench's cold starts check the loop gain that icp sets.
   * - SR-5
     - A ratio write during TRIM starts the modulator and randomises the trim
       bits.
     - high
     - A new write is held pending and applied only in LOCKED with no ramp
       running.
     - The ``logic`` bench's write-during-TRIM case; a write is held while
       STATUS[11] is set.
   * - SR-6
     - A gain-flatness mean taken over unevenly spaced samples is weighted
       towards zero phase, so a 19 % deviation there reads as 14 %.
     - medium
     - The mean is the charge difference between +5 and −5 ns over 10 ns, and
       every incremental gain is compared with it.
     - ``tests/test_qphi.py`` with a two-level curve (gain 1.22 inside ±0.5 ns,
       1.00 outside).

3 Findings of the review of the first loop
==========================================

The first loop locked on transistors at the typical corner. Its netlists,
benches and run records were then read against the plan, and the cases below
were found. The table gives the same columns. Figures are from the schematic
unless the row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - At the slow and fast corners the loop bench replaced the detector, pump
       and filter by stand-ins with typical values, so no corner figure came
       from that run.
     - high
     - The whole transistor deck runs at every corner. Only the oscillator and
       the divider may be behavioural in a settling run, and none is.
     - ``loop`` bench at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89
       (``loop.locked``), every block transistors.
   * - RV-2
     - One band runs 513 to 699 MHz at −40 °C and 862 to 1083 MHz at 125 °C at
       the tt process and 1.8 V, so a band chosen cold cannot hold hot.
     - high
     - A V-to-I and floor current compensated in temperature. Three designs
       were tried (design failure 26). The amplifier-forced ring on poly
       resistors holds at tt but not at ss, and loses the range at ff, so
       the first ring stays.
     - ``vco`` bench, ``vco.hold_pct`` at every corner, on the pending list.
   * - RV-3
     - A band spanning 27 % leaves too little room for drift and a 4 %
       retarget from a channel midway between band centres, so BAND restarts.
     - high
     - Each band spans at least 30 % between VDD/4 and 3·VDD/4 at both
       temperature ends.
     - ``vco.hold_pct``; the ``model`` bench's retargets from channels midway
       between band centres (``model.dvfs_lock_drops``, on the pending list).
   * - RV-4
     - The sequencer left BIAS after 1 µs without waiting for the ratio, so a
       first write could lock at the reset ratio first.
     - medium
     - RESET is left only when software sets CTRL.enable after writing RATIO.
     - The ``logic`` bench's cold starts, timed from the enable write, and
       ``model.lock_time_us``.
   * - RV-5
     - The steered pump's switch nodes lag cpout near the window ends, so the
       gain deviation reads 21 to 32 %.
     - medium
     - Switch nodes held at cpout's level.
     - The drawn block's shared dummy node is held at cpout by a buffer
       (RV-12). ``pfdcp.gain_dev_pct`` reads 9.5 % at ss on its schematic and
       28.6 % extracted, where the charge rises near zero phase (design
       failure 44), on the pending list.
   * - RV-6
     - The typical transistor deck took 59 minutes against 30 a corner.
     - medium
     - trtol restored under the XSPICE devices, bypass, and runs no longer
       than the lock definition needs.
     - ``loop.sim_us_per_cpu_min`` at every corner; CI's time in the README's
       run notes.
   * - RV-7
     - With icp steps 1.4 times apart and one count in 36, Icp·Kvco/N lands
       within ±29 %, not ±20 %.
     - low
     - Aim at ±30 %. iref, vlo and vhi scale with VDD, so the supply cancels.
       icp[2:0] gives 11.6 to 40.0 µA in steps of at most 1.33 times.
     - ``benches/pfdcp_qphi.py --codes`` at every corner; the ``logic``
       bench's cold starts check the loop gain that icp sets.
   * - RV-8
     - A modulus-5 cycle at the divider bench's 1.2 times clock is shorter than
       the 4 ns that p may take.
     - low
     - Kept. The bench shortens such a word's delay and counts it.
     - ``divider.delay_clamped``, and the output delay on p in
       ``flow/constraints.sdc``. In the ``flow`` bench p settles 3.50 ns after
       div_out at the clk_div_i pin at the slow corner and 1.23 ns at the fast
       one, clock tree included.
   * - RV-9
     - The vco bench and the loop's band pre-run loaded the ring with kit
       buffers, and the loop's ring ran 0.5 % slower than the fitted curve.
     - low
     - Every bench that characterises the ring loads it with the divider level
       and outbuf with its clock-tree root.
     - The ``loop`` bench's band run (settled vctrl within 2.6 mV of its
       preset at every corner) and the ``model`` bench. The ``vco``, ``duty``
       and ``model`` benches and the loop's loaded band pre-run load the ring
       with the divider level's input stage (its first two cells, the gates on
       clk and clk's wire, ``benches/divider_input.spice``) and outbuf into a
       clkbuf_16 and 150 fF; the model bench keeps the whole divider in the
       runs that time div_out. The ``vco`` bench runs band 8 at VDD/2 under
       the whole divider and under the input stage at every corner and fails
       above 0.1 %: −0.006, +0.001 and −0.004 % at tt, ss and ff
       (clean-clone check of 48fe392, design failure 76).

4 Findings of the review of the corners, the model and the logic
================================================================

The whole loop, the controller and the loop model were read again with short
runs of single blocks. The table gives the same columns. Rows marked "not built
yet" stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-10
     - The both-on delay sat inside the re-arm loop, and 30 fF of wiring on
       each loop node gave a blind zone of 2.25 ns at ss.
     - high
     - The re-arm loop holds no delay. Matched cells after the loop delay only
       the falling edges of UP and DN. Loop devices are 4 to 8 µm.
     - ``pfdcp.blind_zone_ns`` on the extracted layout at every corner
       (``signoff/pfdcp.toml``): 0.400, 0.475 and 0.300 ns at tt, ss and ff.
       Loop nodes carry 5.9 to 16.9 fF and the delay-cell inputs 32 and
       39 fF against the 5 fF of the plan (``review_pfdcp_loop_wiring`` in ``signoff/pending``).
   * - RV-11
     - With the leading input already low at the closing edge, the faster
       side ended the slower side's reset and UP stayed on.
     - high
     - One C-element resets both first stages and releases only when both
       results are high again. It also holds off the precharge.
     - The ``pfdcp`` bench counts a closing edge that leaves the other pulse
       on past the overlap plus 0.5 ns as a miss, at fb high times of 40 and
       60 %, with known-answer tests in ``tests/test_qphi.py``.
   * - RV-12
     - The switch nodes rested near vmid and jumped to cpout, so the charge at
       zero phase was +17.1 and −11.7 fC at the window ends at ss.
     - high
     - One dummy node, shared by both switch pairs, is held at cpout by a
       two-stage buffer with 1.15 pF of MIM decoupling.
     - ``pfdcp.static_error_ps`` at cpout of VDD/4, VDD/2 and 3·VDD/4: 139 to
       279 ps on 29 of 30 seeds extracted, and 1 seed ends TRIM at code 0,
       on the pending list (design failures 43 and 45); 48.8 ps at ss on the
       schematic. The buffer reaches 26 to 36 MHz at VDD/4 against the 50 MHz of the plan
       (``review_pfdcp_buffer_bandwidth``).
   * - RV-13
     - TRIM nulled the mismatch at the 2 ns cal overlap, where the pump's fixed
       charge weighs about a fifth of what it does in lock.
     - medium
     - Bits 1 and 0 were decided with cal low; on the extracted block the two
       balances lie up to four codes apart at tt, so bits 2, 1 and 0 now are
       (design failure 43). The model carries the fitted fixed charge of each
       cal state.
     - The ``logic`` bench's trim cases, 16 of 16 with the extracted block's
       parameters, one of which ends a step higher for a balance 0.6 of a
       code higher; known-answer tests of the search in
       ``tests/test_qphi.py``. The fixed charge is 0.16 fC with cal low and
       6.1 fC with cal high at tt extracted (``review_pfdcp_fixed_charge``).
   * - RV-14
     - The modulator's three chained additions take about 20 ns at the slow
       library.
     - high
     - ``mash111`` adds each accumulator in two ten-bit halves on successive
       div_out edges, with the carries and Nint delayed, so p is the
       unpipelined sequence four cycles later, straight from a flip-flop. The
       ramp steps every second div_out cycle and its registers are timed as
       two-cycle paths. The adders are left to ABC (design failures 46, 47
       and 50).
     - ``tests/tb_mash.sv`` and the model's copy check the four-cycle delay.
       ``flow.setup_slack_ns`` reads +0.267 ns at the slow corner, on the
       modulator.
   * - RV-15
     - BAND's products and compares miss setup by 8.7 ns at the slow library.
     - medium
     - BAND judges each count as it ends against thresholds found beforehand
       by a serial divider, and forms every product by a serial shift and add,
       one addition a cycle, with no combinational multiplier. The lock
       detector registers the decoded count and the phase (design failure 48).
     - ``tests/test_band.py`` against the direct arithmetic, and the ``logic``
       bench's 16 cases with the same bands, trims, pump codes and windows.
       The reference domain's worst register path has 2.3 ns of setup slack at
       the slow corner in the ``flow`` bench.
   * - RV-16
     - Asynchronous clock groups leave the Gray count, the held word and the
       handshake unbounded.
     - medium
     - set_max_delay with latency ignored on each crossing (5 ns on the Gray
       count and the word, 10 ns on the acknowledge), set_false_path -hold on
       the same paths and no clock groups; rst_ni and early_i in the same
       form. The ramp takes the incoming word straight into its registers
       (design failure 50).
     - ``flow/constraints.sdc`` and the ``flow`` bench: 0 violations, and every
       crossing inside its bound at both corners, the worst with 1.16 ns to
       spare at the slow corner (ramp flag into the ramp word).
   * - RV-17
     - The model's crossing search kept the whole step when it converged from
       below, so some edges landed up to 1 ns late.
     - high
     - The converged estimate is the edge time.
     - ``make model-check`` checks edge times against a closed-form relaxing
       control voltage (0.97 ns off before the fix). The comparison of the
       modulator-only jitter with a linear loop is not built yet.
   * - RV-18
     - Device bypass in the model bench and the loop deck moved a ring by 3.4 %
       at ff.
     - high
     - No bypass in a measuring run unless the bench shows its figures
       unchanged without it.
     - No device bypass in the ``model`` bench, the loop's band pre-runs and
       decks, and the ``divider`` bench and its calibration. Without it the
       bands at VDD/2 read 0.15 to 0.35 % slower at tt, and the 250 ns loop
       pre-run took 5 % more CPU time. The loop decks and the divider deck
       add a 1 TΩ shunt on every node for the operating point at ff (design
       failure 66). ngspice 45 bypasses no device unless told to: the first
       deck of the ``duty`` bench's sample 1 at ss_125C_1v71 (the c8da363
       check's deck, rerun outside CI) read 772.392 MHz with no option and
       with ``bypass=0``, and 773.444 MHz with ``bypass=1``. The transient
       decks of the ``duty``, ``power``, ``vco``, ``pfdcp`` and ``model``
       benches now write ``bypass=0``, as the loop and divider decks did.
   * - RV-19
     - The noise bench weighted every bias generator by the full Kvco and left
       the poly resistors silent.
     - medium
     - Each generator weighted by its own node's gain, and 4kT/R added for
       each poly resistor.
     - ``benches/noise.py`` measures the frequency gain of nbias and pbias by
       current injection and adds 4kT/R for every poly resistor from its
       operating point (with the kit's combined models only the xhigh_po
       bodies were silent). ``tests/test_noise.py`` checks a plain resistor
       against 4kTR. The ring reads −80.7 dBc/Hz at 1 MHz at 414.6 MHz at tt
       (``make noise`` at e12c1dc, schematic).
   * - RV-20
     - The bias chain of the oscillator gives about −81 dBc/Hz at 1 MHz.
     - high
     - A fixed bias filtered below 50 kHz carries most of the ring current,
       with a smaller tuning part and mirrors of ten times the gate area.
     - Built with a fixed V/R bias filtered at 23 kHz and a tuning current
       from vctrl − vlo, at twice the first ring's gate area, since ten times
       lost the ring's swing (design failure 69, ``review_vco_gate_area``).
       The noise bench on a draft of it read −90.1 dBc/Hz at 479 MHz (ring
       −96.0, tuning −93.7, resistors −95.9, fixed −103.9; tt, outside CI).
       ``model.jitter_ps`` is on the pending list with no figure on the
       rebuilt oscillator yet.
   * - RV-21
     - Bands span about ±13 % and BAND's counts round down.
     - medium
     - Wider bands, counts rounded to nearest.
     - Counts are rounded (RV-35). The ``vco`` bench prints the least span
       between VDD/4 and 3·VDD/4 at each temperature end: 45.3 and 48.7 % at
       tt, 45.3 and 44.6 % at ss, 48.4 and 56.0 % at ff (clean-clone check of
       48fe392).
   * - RV-22
     - Lock could be declared with up to 1.6 % frequency error.
     - low
     - Eight 32-cycle windows before lock is declared.
     - ``LockHolds`` = 7, and the ``logic`` bench's case
       ``div_out_slow_1p25pct`` (RV-35).
   * - RV-23
     - A retarget guard of 5 % against a drift of 8 % can strand a write.
     - high
     - A guard of 8 %, bands of at least 40 %, and the hold of the targets
       ×0.96 and ×1.04.
     - The ``vco`` bench prints ``vco.hold_pct`` and, beside it,
       ``vco.hold_retarget_pct`` for the targets ×0.96 and ×1.04, from tuning
       sweeps at both temperature ends: 13.9 and 9.5 % at tt, 4.8 and 0.8 % at
       ss, 11.8 and 8.1 % at ff (clean-clone check of 48fe392). The guard of
       8 % is built (RV-35); the drift reads 0.995 to 1.047 at tt, 1.087 to
       1.106 at ss and 0.862 to 0.962 at ff (``review_band_drift``).
   * - RV-24
     - The model's band table has no point at VDD/4 or 3·VDD/4.
     - high
     - Five points a band, and a loader that rejects a falling band.
     - Built with the local slope of RV-32 and RV-42.
   * - RV-25
     - A fixed bias filtered below 50 kHz has no settling target after its
       bypass.
     - high
     - Within 0.1 % of final 1.0 µs after en and 80 ns after a band step,
       and loop decks started from a pre-run.
     - A self-timed precharge and bypass (design failure 71). The ``vco``
       bench prints the error 1.0, 1.1, 2.4 and 5 µs after en and 80 ns after
       a band step: 0.183, 0.076 and 0.796 % at 1.0 µs and 0.105, 0.047 and
       0.438 % after the step at tt, ss and ff (clean-clone check of 48fe392,
       ``review_vco_bias_settling``). The loop decks start
       from the operating point with en high, where the filtered nodes hold
       their final values, and fail above 0.05 % drift of the fixed current
       over the compared cycles; 0.036 % at tt (``signoff sim``, outside CI).
   * - RV-26
     - The tuning path's pole falls to about 8 MHz near vlo.
     - medium
     - A standing current of at least 15 % at VDD/4 and a pole of at least
       60 MHz.
     - The model carries the pole that the ``model`` bench fits (RV-45), and
       the ``vco`` bench prints the pole of ntune and ptune from an ac sweep
       at VDD/4, VDD/2 and 3·VDD/4: at least 121.6, 70.5 and 191.9 MHz at tt,
       ss and ff (ptune at VDD/4, clean-clone check of 48fe392). The standing current reads 12.4 to
       18.5 % of full scale over the corners and crossings
       (``review_vco_standing_current``).
   * - RV-27
     - The jitter budget scaled the modulator's share by 1.14 where a linear
       loop gives 1.33.
     - medium
     - 33 ps for the modulator, 39 ps in all. A fourth icp bit is the lever.
     - Not built yet. ``model.jitter_ps`` is on the pending list.

5 Findings of the review of the drawn detector, the flow and the oscillator plan
================================================================================

The drawn detector and pump, the logic with its flow and model, and the loop
with the oscillator plan were read again, with runs of the ``pfdcp`` bench on
the extracted and schematic netlists, the flow to clock-tree synthesis, and
ring sweeps at ff with and without device bypass. The table gives the same
columns. Rows marked "not built yet" stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-28
     - The pump's switch legs overshoot near zero phase on the extracted
       block: the switch nodes rest 138 mV above and 102 mV below cpout with
       30 fF each, and the UP leg gives 28 µA against 18.2 µA steady.
     - high
     - Legs that make before they break, switch nodes of at most 10 fF with
       the sources abutting the switches, R_on·C of at most 60 ps at ss.
     - Not built yet. ``pfdcp.gain_dev_pct`` extracted at ss is on the
       pending list.
   * - RV-29
     - TRIM tilts the UP current, so after trim the UP and DN gains stand 6 %
       apart extracted.
     - high
     - Fixed charge of at most 0.4 fC by design, and a trim that moves the
       end of the UP pulse in time.
     - Not built yet.
   * - RV-30
     - The static error at VDD/4 (170 ps at ss, no mismatch) comes from the
       switch legs, whose NMOS halves alone conduct there.
     - high
     - The RV-28 legs with each leg's charge flat from VDD/4 to 3·VDD/4,
       decoupled source-gate and mirror nodes, one delay ending both pulses.
     - Not built yet. ``pfdcp.static_error_ps`` is on the pending list.
   * - RV-31
     - The ``pfdcp`` bench holds cpout with a voltage source, and the charge
       near zero moves 2 to 4.6 % once the filter loads it.
     - medium
     - cpout loaded by the lpf subcircuit through a 0 V source.
     - The ``model`` bench loads two pumps with the lpf subcircuit through a 0 V
       source and compares their charge at ±4 ns with the held pumps; beyond
       2 % the model takes the loaded charge (UP and DN scaled by 0.915 and
       0.911 at tt). The ``pfdcp`` bench still holds cpout, which is not built
       yet.
   * - RV-32
     - The model joins three points a band with straight lines, and reads
       135 MHz/V at the ff preset where the ring runs at 182 to 187 MHz/V.
     - high
     - Five points a band and the local slope at the preset, joined by a
       monotone cubic; the loader rejects a falling band and a curve whose
       gain at the preset is more than 2 % from the measured slope.
     - The ``model`` bench's five levels and local slopes, and the loader's
       checks with their tests in ``make model-check`` (a curved table with
       a known slope, and garbled tables). ``loop.step_error_pct`` is on the
       pending list (design failures 58 and 63).
   * - RV-33
     - The loop bench closes one ratio, N = 8.3, and never the 15/16
       boundary or four active cells.
     - medium
     - A second whole transistor run at N = 15 + 838861/2^20.
     - The bench entry ``loop790`` in ``signoff/loop790.toml``, which runs
       beside the main configuration from the start, with the rows
       ``lock_790`` and ``agreement_790`` at ss_125C_1v71 in CI; tt and ff run
       as ``make loop790`` outside CI. At 6b008df (``signoff sim`` runs,
       schematic, detector extracted) tt locked with a settle time of 0.68 µs
       and a comparison of 16.29 %, and ff locked with 0.66 µs and 15.18 %,
       on 100 cycles each. Before the start check and the lag band of design
       failures 66 and 67, the ff run at 89416c9 had stopped at its start and
       the tt comparison had failed on its lag fit.
   * - RV-34
     - Settling judged on 32-cycle means reads 0 at every corner.
     - medium
     - The error of each of the first 16 cycles, and a settling time from
       8-cycle means.
     - ``tools/lockcheck.py`` prints the first 16 errors and ``loop.settle_us``
       from 8-cycle means; ``tests/test_lockcheck.py`` checks a decaying
       record whose settling time is exactly 22 cycles.
   * - RV-35
     - The retarget guard is 5.1 %, counts load unrounded and lock is declared
       after five windows.
     - high
     - Guard of 21/256, counts rounded to nearest, eight windows.
     - ``rtl/vt_seq.sv``, ``tests/test_band.py`` and the ``logic`` bench's cases
       ``div_out_slow_1p25pct`` and ``band_count_fraction_0p9``. The case
       ``retarget_plus4_cross_integer`` is a listed miss until the bands span
       40 % (design failure 55), and the half count that rounding adds is on
       the pending list (``review_band_count_rounding``).
   * - RV-36
     - The first accumulator starts at zero, so the sequence repeats every
       1024 cycles and leaves tones inside the loop bandwidth.
     - medium
     - An odd seed in the first accumulator when the modulator starts.
     - The first accumulator loads 1 at reset and whenever the modulator stops,
       in the RTL, the model and ``tools/mash_model.py``.
       ``tests/tb_mash.sv`` measures a period of 2,097,152 cycles at
       F = 18432 (1,024 without the seed); ``model.spur_dbc`` at every
       corner.
   * - RV-37
     - No test holds the ramp's two-cycle paths.
     - low
     - An assertion in the ramp testbench.
     - ``tests/tb_ramp.sv`` asserts both properties on every load (235 in
       its run); two broken copies of the ramp, kept out of the project,
       failed it.
   * - RV-38
     - The oscillator's noise and drift targets were unchecked, and the
       compensated ring of design failure 26 spread about 15 % over process.
     - high
     - Vgs/R part of the fixed current from a device of the ring's own
       flavour and length, its ratio set by sweeps at all three processes,
       LVT only in the band switches.
     - The sweep set the Vgs/R share to zero, since its coefficient was the
       same at all three processes while the ring's drift was not (design
       failure 70); LVT devices stand only in the band switches. The ``vco``
       bench prints the drift and the hold at every corner.
   * - RV-39
     - The divider's high time was judged at 1.73 GHz at ff, 1.71 V and
       125 °C, where the loop never runs it.
     - low
     - The datasheet names the commit its run measured, and the divider bench
       also prints the high time at the loop's own clock.
     - ``make divider-loop-clocks`` runs the divider bench over moduli 5 to 20
       at 400 and 800 MHz. At ff, 1.71 V and 125 °C the high time there is
       50.23 to 52.91 % (79.64 % at 1.69 GHz), run at 3f8c16e outside CI.
   * - RV-40
     - With a timing trim, TRIM's first bit at cal high is wrong and a sample
       can end 50 ps off with no failure flag.
     - high
     - Every bit decided with cal low, 64 cycles a bit.
     - Not built yet.
   * - RV-41
     - Sixteen steps of 10 ps reach −70 to +60 ps, short of the 55 to 65 ps
       needed at every corner.
     - high
     - A reach of at least ±75 ps in steps of 5 to 10 ps, so trim[4:0].
     - Not built yet.
   * - RV-42
     - A 0.05 V grid of the band table costs 14 to 41 CPU minutes more.
     - high
     - Five levels and the local slope at the preset over at least 20
       cycles with no bypass.
     - Five levels and the slope runs cost about 2,100 ngspice CPU seconds at
       tt on the slowest host met; the bench runs them three at a time.
   * - RV-43
     - With the current trim gone, nothing holds UP and DN within 3 %.
     - medium
     - UP and DN within 3 % at 3σ from VDD/4 to 3·VDD/4, printed under
       mismatch.
     - Not built yet.
   * - RV-44
     - The legs made before they broke only at the pulse start.
     - low
     - Make before break at both ends.
     - Not built yet.
   * - RV-45
     - With the right slope the ff agreement still reads 20.6 %, because the
       model's proportional response to the pump's kick is about 40 % too
       strong.
     - high
     - The model carries the tuning path's lag fitted from a vctrl step, and
       its pump charge at ±4 ns is checked against the filter-loaded pump.
     - The model's sixth state carries the pole fitted from vctrl steps
       (121.8 MHz at tt in the model bench at 6989423), the pump check of
       RV-31, and both loop runs print 16 cycles of transistors and model
       side by side. The comparison reads 22.25, 23.35 and 17.51 % at tt, ss
       and ff at 415 MHz and 11.80 % at ss at 790 MHz (design failure 67),
       16.29 and 15.18 % at tt and ff at 790 MHz outside CI (6b008df);
       ``loop.step_error_pct`` is on the pending list.

6 Findings of this revision's own runs
======================================

The runs of this revision found the cases below. Each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - The oscillator's phase noise is set by flicker in the two bias-mirror
       NMOS devices of the V-to-I path (w 5 µm, l 0.5 µm), −78 dBc/Hz at 1 MHz
       at 415 MHz and tt, several times the 15 ps budget.
     - high
     - Not built yet. Larger-area or filtered bias mirrors in ``vco``.
     - ``benches/noise.py`` (``doc/noise.rst``) through ``model.jitter_ps``.
   * - TR-2
     - The modulator's quantization and its folding alone give 50 to 54 ps in
       the model, against 26 ps from linear theory and 32.5 ps budgeted. An
       ideal matched pump and a linear oscillator give the same, so the filter
       sets it.
     - high
     - Not built yet. The filter and loop bandwidth must be revisited.
     - ``model.jitter_ps`` at every corner.
   * - TR-3
     - With CTRL.relock clear, lock can be declared again while the 32-cycle
       phase mean still moves by 0.79 ns, because the count detector cannot
       see sub-nanosecond settling (model, nominal test parameters).
     - medium
     - Not built yet.
     - The ``logic`` bench's case ``slip_without_relock``.
   * - TR-4
     - The arbiter latch kept its last decision up to 299 ps of ref and
       500 ps of fb lead, so TRIM ended at code 0 or 15.
     - high
     - Requests from x1b and x2b held past the reset (design failure 78).
     - ``early_ref_lead``, ``early_fb_lead``, ``cold_start``
