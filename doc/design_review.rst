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
     - ``benches/pfdcp_qphi.py`` samples 10 ps steps across ±0.5 ns as well as
       41 points over ±5 ns. The sign-off bench for ``pfdcp.gain_dev_pct`` is
       not built yet.
   * - DR-2
     - A narrow div_out pulse lets the first stage of the precharged detector miss
       edges, and the loop runs to the rail.
     - high
     - div_out high for 40 to 60 % of its period at every modulus (duty stage in
       ``circuits/divider.spice``); the model's detector is a state machine.
     - ``divider`` bench prints the duty range of div_out; the transistor loop in
       the ``loop`` bench. The blind-zone bench and the cold-start model cases
       are not built yet.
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
     - ``cal`` is built in ``pfdcp``. The TRIM logic and its model cases are not
       built yet.
   * - DR-5
     - BAND counting against Nint instead of N, and a binary search, can end a
       whole band step from the target.
     - high
     - Compare with 64·N/Nint, take the nearest band, bands about equal in ratio
       with at least 12 % overlap at every corner.
     - ``vco`` bench (``vco.overlap_pct``) at every corner. The band search and
       its model cases are not built yet.
   * - DR-6
     - A lock detector on 32-cycle counts declares lock with vctrl pinned at the
       rail and the frequency 1.25 % short.
     - high
     - Free-running counters crossing in Gray code, lock on their difference,
       failure flags on end codes.
     - Not built yet (logic bench, calibration-failure case).
   * - DR-7
     - Retarget settling judged on the per-period frequency can never pass,
       because the modulator alone moves it by 0.2 to 0.44 %.
     - high
     - Sliding average over 32 reference periods.
     - Not built yet (model settling measurement and its known-answer test).
   * - DR-8
     - Ramping F alone cannot cross an integer, and an unsynchronised word can be
       captured half-changed.
     - high
     - Toggle handshake with the word held, whole Nint.F word ramped in the
       div_out domain, BAND rerun beyond 4 %.
     - Not built yet (model and logic-bench cases).
   * - DR-9
     - With a self-biased reference the loop gain and the modulator term of the
       jitter grow at 125 °C beyond the budget.
     - medium
     - iref of the form V/R with R2's resistor type in ``bias``; icp set from a
       Kvco count; jitter budget lines for folding and gain.
     - ``bias`` is built and characterised by ``benches/blocks.py``. The jitter
       estimate at every corner is not built yet.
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
       failure 20). The slow and fast corners still run the settling loop on
       stand-ins.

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
     - Not built yet (logic). Chained same-direction retargets join the model's
       retarget cases.
   * - SR-2
     - A filter recomputed at each corner hides the loop-gain spread of the one
       drawn filter, so jitter, lock and spur rows read too well.
     - high
     - One set of drawn filter dimensions. At each corner the model takes R and
       C from simulation of that ``lpf`` netlist with the corner's res and cap
       settings.
     - ``benches/blocks.py`` measures R2 and C2 of the drawn ``lpf`` at each
       corner. The model is not built yet.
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
       hold the target hot. The drift target, a compensated V-to-I and the
       drift bench are not built yet.
   * - SR-4
     - BAND has no second preset voltage to measure Kvco, a two-count difference
       errs by 23 %, and four linear icp codes leave gaps wider than ±20 %.
     - medium
     - A preset select with voltages near both window ends, 128-cycle counts,
       and a third icp bit.
     - Not built yet (bias, lpf, pfdcp ports and the logic).
   * - SR-5
     - A ratio write during TRIM starts the modulator and randomises the trim
       bits.
     - high
     - A new write is held pending and applied only in LOCKED with no ramp
       running.
     - Not built yet (logic-bench cases writing in each start-up state and
       during a ramp).
   * - SR-6
     - A gain-flatness mean taken over unevenly spaced samples is weighted
       towards zero phase, so a 19 % deviation there reads as 14 %.
     - medium
     - The mean is the charge difference between +5 and −5 ns over 10 ns, and
       every incremental gain is compared with it.
     - ``tests/test_qphi.py`` with a two-level curve (gain 1.22 inside ±0.5 ns,
       1.00 outside).
