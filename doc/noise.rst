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
model shapes them by the loop's transfer functions. The filter's resistor noise
is computed by the model from the measured R, and the modulator's quantization
comes from the model's own time-domain run.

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
     - ``vco[].a2``, ``a3``, ``a3_slope``, ``f0_hz``, ``kvco_hz_v``; ring and
       V-to-I parts apart
   * - Charge pump
     - S\ :sub:`i`\ (f) = white + flicker·(f/1 MHz)\ :sup:`s`/f in A²/Hz while UP
       and DN are steered to cpout, and the share of the reference period they are
       steered there
     - ``pump.white_a2_hz``, ``flicker_a2_hz_at_1hz``, ``flicker_slope``,
       ``duty``
   * - Reference buffer
     - white S\ :sub:`φ` of the ref rising edge in rad²/Hz
     - ``ref.white_rad2_hz``

The flicker coefficients are read at 1 MHz, near the loop bandwidth where the
oscillator's noise matters most, and the slope s between 100 kHz and 10 MHz.
The kit's NMOS flicker falls as about f\ :sup:`−0.84`, so s is near 0.15 where
NMOS devices dominate and near 0 for PMOS.

2 Oscillator
============

2.1 Phase sensitivity
---------------------

The ring runs free at the asked band and vctrl, loaded as the loop loads it:
the divider level of ``circuits/divider.spice`` with p at the nearest integer
ratio, ``outbuf``, and a kit clkbuf_16 with 150 fF of wire on clk_out. A short
pre-run at about 50 steps a cycle gives the free-running frequency and the gain
from vctrl ± 20 mV.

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
holds stage 1 at that point of the cycle. nbias and pbias are held for AC by
1 µF, so that the bias mirrors' noise stays out of this part. The noise
current into ring1 is the sense voltage over 10 Ω, and only generators inside
the oscillator are counted, so the sense resistor's own noise is left out.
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

2.4 V-to-I and bias mirrors
---------------------------

The V-to-I, its floor resistor and the nbias and pbias mirrors feed every stage
at once. A ``.noise`` run with pbias as output and the vctrl source as input
refers their noise to vctrl as S\ :sub:`v`\ (f), white plus flicker, which the
measured gain K\ :sub:`vco` turns into a2 = K²·white and a3 = K²·flicker. The
pbias mirror's own noise moves only the PMOS starving devices and is counted
at the full gain, which overstates it.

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
* The V-to-I part holds only below the ring frequency, and counts the pbias
  mirror at the full gain. The filter's noise on vctrl is the model's.
* The drift fit leaves an error in h that the twin runs in section 6 bound.
* The pump estimate counts its shared reference twice and holds only while the
  switches are fully on; the noise of the edges of the switch drives is not
  counted.
* The reference buffer's estimate integrates its noise at the switching point,
  where both stages have their highest gain, and so bounds it from above.
* Every figure is from the schematic with estimated wire loads. Nothing is
  drawn or extracted.

6 Results
=========

The figures below come from two runs of the bench on the schematic with
estimated wire loads, outside CI, each as ``signoff sim`` of the configuration
that ``make noise`` writes: POINTS "11:0.945 1:0.900" at tt_27C_1v80 and
POINTS "9:0.947 0:0.946" at ss_125C_1v71, with the drift fit, on revision
0dba1ac of ``benches/noise.py``. The bands and control voltages are those that
put the ring at 415 and 790 MHz, from the band pre-run of ``benches/loop.py``
at each corner. Nothing here comes from the model, and no figure is a jitter.

6.1 Oscillator
--------------

The table below gives the oscillator's phase noise at each operating point.
L(1 MHz) is S\ :sub:`φ`\ (1 MHz)/2 in dB.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 10 10 10 10 10 10

   * - Corner
     - Band
     - vctrl (V)
     - f0 (MHz)
     - K\ :sub:`vco` (MHz/V)
     - a2 ring
     - a2 V-to-I
     - a3 ring
     - a3 V-to-I
     - L(1 MHz) (dBc/Hz)
   * - tt_27C_1v80
     - 11
     - 0.945
     - 414.6
     - 164
     - 240
     - 3468
     - 9.7e8
     - 2.69e10
     - −78.0
   * - tt_27C_1v80
     - 1
     - 0.900
     - 788.9
     - 288
     - 1092
     - 10826
     - 3.1e9
     - 8.28e10
     - −73.1
   * - ss_125C_1v71
     - 9
     - 0.947
     - 414.1
     - 140
     - 299
     - 4017
     - 6.3e8
     - 1.81e10
     - −79.4
   * - ss_125C_1v71
     - 0
     - 0.946
     - 790.2
     - 239
     - 1300
     - 11750
     - 1.9e9
     - 5.29e10
     - −74.7

a2 is in rad²·Hz and a3 in rad²·Hz² at 1 MHz, with a slope s of 0.16 in every
case. The V-to-I part is 90 to 94 % of a2 and 96 to 97 % of a3. Of its noise at
1 MHz, 93 % (tt, band 11) and 92 % (ss, band 0) comes from the flicker and
channel noise of two NMOS devices of the bias mirrors, the nbias diode and the
pbias mirror (w 5 µm, l 0.5 µm each). The pbias mirror is counted at the full
gain (section 2.4), so the V-to-I part may be up to about a third lower. A
single kit ``nfet_01v8`` of that size at 26 µA has a flicker corner near
15 MHz in ``.noise``.

Integrated by hand from 1 to 25 MHz, with no loop shaping and nothing below
1 MHz, the free-running noise of the table gives 52 and 49 ps rms at
tt_27C_1v80 and 46 and 41 ps at ss_125C_1v71, against the 15 ps that the
architecture budgets for the oscillator. These are not model figures, but they
show that the bias mirrors, not the ring, set the oscillator's share of the
jitter.

6.2 Pump and reference buffer
-----------------------------

The table below gives the pump and reference buffer figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
   * - Pump UP current at icp code 2 (µA)
     - 19.2
     - 15.6
   * - Pump white current noise, UP and DN on (A²/Hz)
     - 5.8e-23
     - 8.3e-23
   * - Pump flicker at 1 MHz times 1 MHz (A²)
     - 3.4e-17
     - 2.4e-17
   * - Pump flicker slope
     - 0.06
     - −0.02
   * - Both-on time (ps)
     - 319
     - 419
   * - Duty
     - 0.0159
     - 0.0210
   * - ref edge slope at vdd/2 (V/ns)
     - 12.9
     - 10.3
   * - ref edge rms timing error (fs)
     - 79
     - 111
   * - ref white phase noise (rad²/Hz)
     - 2.5e-17
     - 4.8e-17

6.3 Drift fit against the twin
------------------------------

The same operating points were run with the twin reference (revision e997ab6,
flicker read at 1 MHz only, otherwise the same method). The table below
compares the ring part. The V-to-I part does not depend on the kicks and is
equal in both runs.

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

6.4 Run time
------------

The drift-fit runs took 336 s of CPU at tt_27C_1v80 and 326 s at ss_125C_1v71
for both operating points, the pump and the reference buffer, of which 131 to
139 s was each operating point. The twin runs took 551 and 515 s. All four ran
two at a time on a shared 8-core machine with a load average near 10. A later
``make noise`` at tt_27C_1v80 on revision b8c6ed2, run alone, gave the same
figures in 290 s.

7 Running
=========

The model bench calls ``noise.measure(points)`` with the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in its environment. From a command bench
the same runs are made by

.. code-block:: console

   python3 benches/noise.py --point 11:0.945 --point 1:0.900 [--twin]

which prints the main figures as ``name = value`` and writes
``$SIGNOFF_DIR/noise/noise.json``.
