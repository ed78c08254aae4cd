.. ------------------------------------------------------------------------------
.. noise.rst : device noise sources of the jitter estimate
.. ------------------------------------------------------------------------------

=============================
valley-tick noise sources
=============================

The random part of the jitter estimate starts from three device noise sources:
the free-running phase noise of the oscillator, the output current noise of the
charge pump and the phase noise of the reference buffer. ``benches/noise.py``
measures them at one corner on the netlist that sign-off gives it, and the loop
model shapes them by the loop's transfer functions. The oscillator is always
simulated with ``bias`` driving its vlo port, so the reference tap's noise
reaches the fixed reference and the tuning amplifier as it does in the loop.
The thermal noise of the poly resistors in the oscillator and in ``bias`` is
added by the bench from each resistor's operating point. The filter's resistor noise is computed by the
model from the measured R, and the modulator's quantization comes from the
model's own time-domain run.

ngspice has no periodic noise analysis and its devices are silent in transient.
Every figure here is therefore an estimate from simulated sensitivities and
from ``.noise`` at bias points, and is never the jitter of a transient run.

1 Sources
=========

The bench returns one JSON object a corner, described field by field in the
module's docstring. The table below lists the sources and the form in which
the model takes them. Spectra are one-sided.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Source
     - Form
     - Fields
   * - Oscillator
     - S\ :sub:`φ`\ (f) = a2/f² + a3·(f/1 MHz)\ :sup:`s`/f³ in rad²/Hz, for each
       (band, vctrl) asked for
     - ``vco[].a2``, ``a3``, ``a3_slope``, ``f0_hz``, ``kvco_hz_v``; each
       source apart in ``parts``, with ``l_1mhz_dbc``
   * - Charge pump
     - S\ :sub:`i`\ (f) = white + flicker·(f/1 MHz)\ :sup:`s`/f in A²/Hz while UP
       and DN are steered to cpout, and the share of the reference period they are
       steered there
     - ``pump.white_a2_hz``, ``flicker_a2_hz_at_1hz``, ``flicker_slope``,
       ``duty``; the resistors' part in ``resistor_white_a2_hz``
   * - Reference buffer
     - white S\ :sub:`φ` of the ref rising edge in rad²/Hz
     - ``ref.white_rad2_hz``

The flicker coefficients are read at 1 MHz, near the loop bandwidth where the
oscillator's noise matters most, and the slope s between 100 kHz and 10 MHz.
The kit's NMOS flicker falls as about f\ :sup:`−0.84`, so s is near 0.15 where
NMOS devices dominate and near 0 for PMOS. Noise of the fixed reference passes
its filter (below 50 kHz) on the way to the ring, so that part's s is well
below zero.

The oscillator must meet a free-running L(1 MHz) of at most −93 dBc/Hz at
400 MHz and −87 dBc/Hz at 800 MHz at tt. Both figures lie on one line rising
20 dB a decade with the carrier, and the bench prints that line's value at each
point's own carrier beside the measured total.

2 Oscillator
============

2.1 Phase sensitivity
---------------------

The ring runs free at the asked band and vctrl, loaded as the loop loads it:
the divider level of ``circuits/divider.spice`` with p at the nearest integer
ratio, ``outbuf``, and a kit clkbuf_16 with 150 fF of wire on clk_out. A short
pre-run at about 50 steps a cycle gives the free-running frequency, the gain
from vctrl ± 20 mV and the gains of the four bias nodes (section 2.4). Each
ring, the twin included, has its own ``bias`` block on vlo with iref into a
0 V source. en is high from the operating point on, and an initial condition
on the ring nodes starts the ring. An en edge inside the run is avoided because
the filtered fixed bias would then settle for microseconds, which the frequency
and the kicks would read as drift.

Twenty triangular charge kicks of 1 fC, 1 % of a period wide, are then
injected into ring1 in one transient with trap and 200 steps a cycle. They lie
two cycles apart at phases spread over the cycle, taken in an order that jumps
about half a cycle each time. Each kick shifts every later edge of the three
ring nodes by a step, and the steps give the phase sensitivity h(x) = dφ/dq in
rad/C at the kick phases x, where x = 0 is the rising edge of ring1 at vdd/2
and h is positive where added charge advances the edges. Edges within one
cycle after a kick are left out, since the disturbance there is still 1 to
3 % of the step.

The divider slows the ring through a load that settles over hundreds of
cycles, about −0.03 ps a cycle at 790 MHz, so the ring's own period is not
constant. By default the edge times of each node are fitted from three cycles
before the first kick as an offset plus a cubic in the cycle count plus the
sum of the steps. With ``--twin``, an identical unkicked ring with its own
divider and loads runs in the same transient and the steps are read from the
edge-time difference, which cancels the drift exactly at twice the cost.

2.2 Noise at the cycle's bias points
------------------------------------

The ring node voltages are read at 64 equal phases of the last cycle before
the first kick. For each phase a ``.noise`` run holds ring2 and ring3 at their
voltages and ring1 through a 10 Ω sense resistor, which opens the ring and
holds stage 1 at that point of the cycle. nfix, pfix, ntune and ptune are held
for AC by 1 µF, so that the bias noise stays out of this part. The noise
current into ring1 is the sense voltage over 10 Ω. Only generators inside the
oscillator that are not ``Xfix_`` or ``Xtune_`` devices are counted, since
those reach the ring through the bias nodes and are counted in section 2.4.
The sense resistor's own noise is left out as well. The bench fails when the
starving devices (``Xstarve_``) or the stage switches (``Xpswitch``,
``Xnswitch``) give no generator in this run.
Each generator's white part and each flicker generator are kept apart. The
run is repeated at 100 kHz, 1 MHz and 10 MHz.

2.3 Combination
---------------

The stages are alike, so the node's figures are multiplied by three. With
S\ :sub:`w`\ (x) the white current PSD into the node and F\ :sub:`g`\ (x) the
flicker PSD times frequency of generator g, both at phase x,

* a2 = 3 · mean\ :sub:`x`\ [h(x)² S\ :sub:`w`\ (x)] / (4π²),
* a3 = 3 · Σ\ :sub:`g` (mean\ :sub:`x`\ [h(x) √F\ :sub:`g`\ (x)])² / (4π²).

The white noise enters through the rms of the sensitivity weighted by the noise
at each point. Each flicker generator is one source whose level follows its
bias, so it enters through the mean of its effective sensitivity; the NMOS and
PMOS generators are separate sources and do not cancel each other. h is
interpolated linearly between the kick phases onto the 64 points.

2.4 Bias nodes
--------------

Each stage is starved by a fixed pair, whose gates are nfix (NMOS) and pfix
(PMOS), in parallel with a tuning pair on ntune and ptune. nfix and pfix come
from the fixed reference through an RC filter below 50 kHz, and ntune and
ptune from the amplifier that forces vctrl − vlo across a resistor. A
generator moves the frequency only through the voltages it puts on these four
nodes, and their gains differ by more than an order of magnitude, so each
generator is weighted by where it moves them and never by the gain from vctrl.

The pre-run holds vctrl at its point for eight more segments and injects 4 µA
out of and then into each node in turn. The mean node voltages over whole
cycles and the frequency of each segment are fitted together with the segment
before the vctrl steps as the base frequency plus each node's gain
K\ :sub:`k` in Hz/V times its voltage. A joint fit is needed because a
current into ntune moves ptune through its mirror, and because the filtered
nodes integrate the injected current and stay displaced after their own
segments. The bench fails when an injection moves its own node by less than
1 mV or more than 60 mV, and when the moves are so alike that the Hadamard
ratio of the scaled move matrix falls below 0.01.

A ``.noise`` run at the vctrl bias point then takes as its output
Σ\ :sub:`k` K\ :sub:`k`·v(node\ :sub:`k`), built from four voltage-controlled
sources that load nothing. Each generator's output is then its frequency noise
S\ :sub:`f` in Hz²/Hz, its white part is its a2 and its flicker part times
frequency at 1 MHz is its a3, since S\ :sub:`φ` = S\ :sub:`f`/f². The node
gains are checked twice against the measured K\ :sub:`vco`: through the node
voltages of the pre-run's vctrl steps, and through the ``.noise`` run's own
gain from vctrl. The bench fails when either differs by more than 10 %.

The generators are summed by the device name prefixes that the table below
lists. The bench fails when a group has no member in the oscillator's netlist,
and when a group gives no noise in this run, so the groups cannot fall out of
step with the netlist unnoticed.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Part
     - Devices
     - Role
   * - ``ring``
     - stage devices, section 2.3
     - starving pairs (``Xstarve_``), switches, band capacitor switches and taps
   * - ``fixed``
     - ``Xfix_*``
     - fixed reference, its filter, bypass and timer
   * - ``tuning``
     - ``Xtune_*``
     - tuning amplifier, its V/R stage and the mirrors to ntune and ptune
   * - ``resistors``
     - every poly resistor of ``vco`` and ``bias``
     - thermal noise, section 2.5
   * - ``other``
     - every other device of ``vco`` and ``bias``
     - enable and band decode, and the ``bias`` devices that reach vlo

2.5 Resistor noise
------------------

The body of the kit's ``res_xhigh_po`` is a behavioural resistor whose value
depends on its own voltage, and ngspice gives it no noise. With the combined
models that sign-off loads, the bodies of ``res_high_po`` and
``res_generic_po`` are plain resistors and are noisy, as are the heads of all
three. The bench treats every instance of the three alike, in the oscillator,
in ``bias`` and in ``pfdcp``.

A copy of each block puts a 0 V source at the r0 end of every poly resistor and
an idle current source across it. At the bias point the voltage across the
resistor and the current through it give R = V/I. The current source, set to
1 A of AC in turn, gives the transfer H from the resistor to the run's output at
1 MHz. The resistor then adds 4kT/R·\|H\|², white, at the corner's temperature,
and ngspice's own generators inside that instance are left out so that nothing
is counted twice. A resistor that carries less than 1 nA at its bias point,
such as the fixed bias's filter resistors, has no useful V/I. Its resistance
is then taken from a unit AC voltage on its own sense source at 1 kHz, as the
AC voltage across it over the AC current through it, and the bench fails when
that ratio is missing or not a positive real number. A poly resistor in
``refbuf``, or one inside a subcircuit nested in a block, also fails the bench,
because no sense source can reach it from here.

The resistors of ``bias`` are counted in the oscillator's ``resistors`` part
as well as in the pump's noise. vlo is the tap of the 4 × 10 kΩ string, and it
sets the fixed reference and the zero of the tuning amplifier, so the string's
noise reaches the ring. The reference resistor of ``bias`` does not set vlo
and is counted for completeness.

3 Charge pump
=============

``pfdcp`` is biased as at lock: cpout held at vdd/2 through a 10 Ω sense
resistor, icp at code 2 (code 1 on the two-bit pump of earlier revisions), trim
at 8, cal low and pump_en high, with ``bias`` providing iref. Two ``.noise``
runs hold the detector with UP steered to cpout (ref high, fb low) and with DN
steered there (ref low, fb high). The current noise of the generators inside
``pfdcp`` and ``bias`` in the two runs is added, which counts the shared
reference mirror twice where it would partly cancel with both on.

The duty is the mean high time of the UP and DN switch drives over the
reference period, from a transient with ref and fb rising together through
200 Ω with 100 ps edges. The mean current noise over a reference cycle is the
duty times S\ :sub:`i`.

The five poly resistors of ``bias`` (the four 10 kΩ units of the window divider
and the 44.5 kΩ reference) add their 4kT/R through their transfer to cpout in
each state, as in section 2.5. ``pfdcp`` has none.

4 Reference buffer
==================

``refbuf`` is driven through 50 Ω with 200 ps edges and loaded with 20 fF and
four kit flip-flop clock pins. A DC sweep finds the input level that puts ref
at vdd/2, and ``.noise`` there gives the output voltage PSD of the generators
inside ``refbuf``. Only noise above 1/(2π t\ :sub:`e`\ ) is integrated, t\ :sub:`e`
being the 20-80 % rise time of ref, since slower noise cannot build up within
an edge. The rms timing error of a rising edge is that voltage over the edge
slope, and S\ :sub:`φ` = 2 (2π f\ :sub:`ref`\ )² σ\ :sub:`t`\ ² / f\ :sub:`ref`
for independent edges at 50 MHz.

5 Assumptions and limits
========================

* The noise at each bias point is that of a static operating point
  (quasi-static). The source nodes of the starving devices settle to their DC
  values in the held runs, while in the ring they move with the cycle.
* The three stages are taken as equal. ring3 carries the hold device and drives
  the output tap, which the estimate ignores.
* Noise of devices whose drains are not on a ring node (the tap inverters, the
  output inverter, the divider and ``outbuf``) is not counted.
* The bias node gains are static and hold only well below the ring frequency.
  They come from the mean node voltages, so the ripple that the stages couple
  onto the four nodes is averaged, not modelled. The filter's noise on vctrl
  is the model's.
* White noise outside the stages is read at 1 MHz and extended as 1/f² by the
  model. Noise of the fixed part falls faster above its 50 kHz filter, so the
  model overstates it above 1 MHz and understates it below. L(1 MHz) itself
  is exact to this method.
* The resistor noise is thermal only. Any flicker that ngspice gives a
  resistor's own generators is dropped with them, under 1e-6 of the pump's
  flicker at tt.
* The drift fit leaves an error in h that the twin runs in section 6 bound.
  A ring started from its operating point can still be settling over its
  first tens of cycles. Where the printed fit residual is not well below the
  kick steps (a few ps), the point is run again with ``--twin``.
* The pump estimate counts its shared reference twice and holds only while the
  switches are fully on; the noise of the edges of the switch drives is not
  counted.
* The reference buffer's estimate integrates its noise at the switching point,
  where both stages have their highest gain, and so bounds it from above.
* Every figure is from the schematic with estimated wire loads. Nothing is
  drawn or extracted.

6 Results
=========

The figures below come from the first ring (``circuits/vco.spice`` before the
rebuild, with nbias and pbias and a V-to-I tuning device), split by the device
groups of that bench. The rebuilt oscillator has not yet been run through the
bench in this tree. They are schematic estimates from ``.noise`` at bias points and
the impulse sensitivity, with estimated wire loads, and never the jitter of a
transient run. They come from two ``make noise`` runs outside CI, each
``signoff sim`` of the configuration it writes, with the drift fit: POINTS
"11:0.945 1:0.900" at tt_27C_1v80 on e12c1dc, and POINTS "9:0.947 0:0.946" at
ss_125C_1v71 on e4788b2, whose bench differs only in form. The bands and
control voltages are those that put the ring at 415 and 790 MHz in the band
pre-run of ``benches/loop.py``. Nothing here comes from the model except
section 6.4.

6.1 Oscillator
--------------

The node gains and the two checks of section 2.4 read as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 12 12 18 18

   * - Corner
     - Band
     - f0 (MHz)
     - K\ :sub:`n` (MHz/V)
     - K\ :sub:`p` (MHz/V)
     - K\ :sub:`vco` measured (MHz/V)
     - K\ :sub:`vco` from the node gains, pre-run / small-signal (MHz/V)
   * - tt_27C_1v80
     - 11
     - 414.6
     - 2959
     - −587
     - 164.1
     - 163.0 / 162.9
   * - tt_27C_1v80
     - 1
     - 788.9
     - 5186
     - −1026
     - 288.1
     - 284.5 / 284.7
   * - ss_125C_1v71
     - 9
     - 414.1
     - 2311
     - −544
     - 139.8
     - 138.8 / 138.9
   * - ss_125C_1v71
     - 0
     - 790.2
     - 3899
     - −915
     - 239.6
     - 233.2 / 234.3

The table below splits L(1 MHz) = S\ :sub:`φ`\ (1 MHz)/2 by source at each
point's own carrier at tt_27C_1v80, in dBc/Hz, with each source's share of the
total power.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Source
     - Band 11, 414.6 MHz
     - Share (%)
     - Band 1, 788.9 MHz
     - Share (%)
   * - Ring devices (``ring``)
     - −92.2
     - 7.1
     - −86.8
     - 8.0
   * - Tuning path (``tuning``)
     - −114.6
     - 0.04
     - −109.5
     - 0.04
   * - Bias, nbias mirror and diode (``bias_nbias``)
     - −81.4
     - 86.1
     - −76.5
     - 85.2
   * - Bias, pbias mirror and diode (``bias_pbias``)
     - −95.2
     - 3.5
     - −90.4
     - 3.5
   * - Bias, pref diode (``bias_pref``)
     - −96.2
     - 2.8
     - −91.3
     - 2.8
   * - Bias, floor switch (``bias_floor``)
     - −124.5
     - 0.00
     - −119.5
     - 0.00
   * - Bias, other devices (``bias_other``)
     - −154.9
     - 0.00
     - −149.8
     - 0.00
   * - Resistors, Xrdegen and Xrfloor (``resistors``)
     - −104.8
     - 0.39
     - −99.9
     - 0.39
   * - Total
     - −80.7
     - 100
     - −75.8
     - 100

The next table gives the same split at ss_125C_1v71.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Source
     - Band 9, 414.1 MHz
     - Share (%)
     - Band 0, 790.2 MHz
     - Share (%)
   * - Ring devices (``ring``)
     - −93.3
     - 7.4
     - −87.9
     - 8.9
   * - Tuning path (``tuning``)
     - −113.3
     - 0.07
     - −108.8
     - 0.07
   * - Bias, nbias mirror and diode (``bias_nbias``)
     - −82.8
     - 83.8
     - −78.2
     - 82.4
   * - Bias, pbias mirror and diode (``bias_pbias``)
     - −95.6
     - 4.4
     - −91.1
     - 4.3
   * - Bias, pref diode (``bias_pref``)
     - −96.3
     - 3.8
     - −91.7
     - 3.7
   * - Bias, floor switch (``bias_floor``)
     - −122.0
     - 0.01
     - −117.5
     - 0.01
   * - Bias, other devices (``bias_other``)
     - −154.9
     - 0.00
     - −150.3
     - 0.00
   * - Resistors, Xrdegen and Xrfloor (``resistors``)
     - −104.2
     - 0.60
     - −99.7
     - 0.59
   * - Total
     - −82.0
     - 100
     - −77.4
     - 100

The nbias diode (Xndiode, w 5 µm, l 0.5 µm) alone gives 82 % of the total at
both points at tt and 77 to 79 % at ss, and its flicker sets the slope s of
0.16. The degeneration and
floor resistors read 32.8 and 20.1 kΩ at their operating points at tt (37.7 and
23.1 kΩ at ss), and add −110.0 and −106.3 dBc/Hz at band 11. The ring devices' part is unchanged from
the earlier method.

The same ``make noise`` run at the parent revision, dcfac04, with every
generator outside the stages referred to vctrl through pbias and the full
K\ :sub:`vco`, and no noise from the xhigh_po bodies, read −78.0 dBc/Hz at band
11 and −73.1 dBc/Hz at band 1. The pbias mirror was counted about 25 times too
high in power there (design failure 61). The architecture's budget is
−93 dBc/Hz at 400 MHz, so the bias chain, not the ring, still sets the
oscillator's share of the jitter. At ss_125C_1v71 the earlier method had read
−79.4 and −74.7 dBc/Hz (revision 0dba1ac).

6.2 Pump and reference buffer
-----------------------------

The table below gives the pump and reference buffer figures from the same runs,
on the extracted ``pfdcp`` that sign-off gives the bench.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
   * - Pump UP current at icp code 2 (µA)
     - 18.8
     - 15.4
   * - Pump white current noise, UP and DN on (A²/Hz)
     - 5.89e-23
     - 7.51e-23
   * - of which the five resistors of ``bias`` (A²/Hz)
     - 2.6e-24
     - 3.1e-24
   * - Pump flicker at 1 MHz times 1 MHz (A²)
     - 3.5e-17
     - 2.3e-17
   * - Pump flicker slope
     - −0.01
     - −0.10
   * - Both-on time (ps)
     - 444
     - 552
   * - Duty
     - 0.0222
     - 0.0276
   * - ref edge slope at vdd/2 (V/ns)
     - 12.9
     - 10.3
   * - ref edge rms timing error (fs)
     - 79
     - 111
   * - ref white phase noise (rad²/Hz)
     - 2.5e-17
     - 4.8e-17

The reference resistor (44.5 kΩ at tt, 52.0 kΩ at ss) gives 86 to 87 % of the
resistors' part. The
``res_high_po`` bodies of ``bias`` are noisy in ngspice with the combined
models, and the pump's white noise equals that of the run at dcfac04, which
summed ngspice's own generators, within 0.01 %. This checks the sense sources,
the transfers and 4kT/R on the kit's own resistors.

6.3 Drift fit against the twin
------------------------------

The operating points of the earlier runs at tt_27C_1v80 and ss_125C_1v71 were
also run with the twin reference (revision e997ab6, flicker read at 1 MHz only),
against the drift fit of revision 0dba1ac. The table below compares the ring
part, which the node weighting and the resistors leave unchanged. The parts
outside the stages do not depend on the kicks.

.. list-table::
   :header-rows: 1
   :widths: 24 10 18 18 15 15

   * - Corner, band
     - Kicks
     - Fit residual, drift / twin (ps)
     - h rms, drift / twin (rad/pC)
     - Ring a2 change (%)
     - Ring a3 change (%)
   * - tt_27C_1v80, 11
     - 20
     - 0.018 / 0.003
     - 8.25 / 8.34
     - −0.6
     - 0.0
   * - tt_27C_1v80, 1
     - 20
     - 0.088 / 0.014
     - 18.1 / 18.4
     - −1.2
     - −3.2
   * - ss_125C_1v71, 9
     - 20
     - 0.058 / 0.004
     - 8.91 / 8.96
     - −0.7
     - −0.7
   * - ss_125C_1v71, 0
     - 20
     - 0.190 / 0.014
     - 18.9 / 19.3
     - −0.5
     - −1.4

6.4 Jitter estimate
-------------------

The model bench measures one operating point, that of its slowest channel, and
scales it to the others by the square of the carrier. At tt_27C_1v80 this is
band 11 at 0.845 V, where the bench reads 398.4 MHz and −80.8 dBc/Hz at 1 MHz.
In one ``signoff sim`` run of the model bench at tt_27C_1v80 on e4788b2, the
worst channel (N = 8.0123) reads model.jitter_ps = 94.6 ps. The table below
splits it as the bench prints it. These are model figures built on schematic
block runs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part (ps rms)
     - CI run on b5ba1c7
     - e4788b2
   * - Oscillator
     - 124.2
     - 91.4
   * - Modulator quantization and folding
     - 24.3
     - 24.3
   * - Pump
     - 2.9
     - 2.9
   * - R2, R3
     - 1.2, 2.1
     - 1.2, 2.1
   * - Total, model.jitter_ps
     - 126.6
     - 94.6

6.5 Run time
------------

The ``make noise`` run at tt_27C_1v80 on e12c1dc took 650 s of ngspice CPU and
700 s wall for both points, the pump and the reference buffer, of which 258 and
242 s were the two points. The same run at dcfac04 took 545 s and 596 s wall on
the same host, so the node gains and the resistor probes add 105 s of CPU
(19 %), nearly all of it in the longer pre-run. The run at ss_125C_1v71 took
508 s of ngspice CPU and 540 s wall. Both ran alone on one core of a
shared 8-core machine with a load average near 8. The earlier figures of this
section, 290 s for a run at b8c6ed2, were from a faster host. In the model
bench run of section 6.4, which took 1907 s wall on the same host, the noise
sources of its one point took 368 s of CPU.

7 Running
=========

The model bench calls ``noise.measure(points)`` with the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in its environment and reads only the
totals (``f0_hz``, ``a2``, ``a3`` of the point nearest its carrier, and the
pump and ref entries). From a command bench the same runs are made by

.. code-block:: console

   python3 benches/noise.py --point 15:0.900 --point 2:0.900 [--twin]

which writes ``$SIGNOFF_DIR/noise/noise.json`` and prints, for each point,
the lines that the table below lists. A 400 MHz and an 800 MHz point in one
run check both figures of section 1. ``make noise CORNER=... POINTS="..."``
runs it at one corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Printed name (point band 15, vctrl 0.900 V)
     - Value
   * - ``band15_900mv_f0_mhz``
     - free-running carrier f0 in MHz
   * - ``band15_900mv_l1m_ring``, ``_fixed``, ``_tuning``, ``_resistors``,
       ``_other``
     - L(1 MHz) of each part of section 2.4 at f0, in dBc/Hz
   * - ``band15_900mv_l1m_total``
     - L(1 MHz) of the whole oscillator at f0, in dBc/Hz
   * - ``band15_900mv_l1m_limit``
     - −93 dBc/Hz + 20·log10(f0 / 400 MHz)
   * - ``band15_900mv_a2``, ``band15_900mv_a3``
     - the totals that the model reads

Comment lines beside them give the node gains and both K\ :sub:`vco` checks,
the kick reference with its fit residual and rms sensitivity, each resistor with its resistance and how it was found, and the loudest
devices outside the stages. The pump and reference figures follow as
``pump_white_a2_hz``, ``pump_resistor_white_a2_hz``, ``pump_flicker_a2``,
``pump_duty`` and ``ref_white_rad2_hz``.
