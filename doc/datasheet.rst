.. ------------------------------------------------------------------------------
.. datasheet.rst : valley-tick fractional-N ring PLL datasheet
.. ------------------------------------------------------------------------------

==========================================
valley-tick fractional-N ring PLL, SKY130
==========================================

1 Design
========

valley-tick is a fractional-N charge-pump PLL that clocks the cores of a
many-core accelerator. It multiplies a 50 MHz reference to any frequency from
400 to 800 MHz at 1.8 V ±5 % and −40 to 125 °C, in steps of 47.7 Hz.

The oscillator is a three-stage current-starved ring whose range is split into
16 switched-capacitor bands. Most of its current is fixed: vdd/4 forced onto a
pair of poly resistors, whose coefficient lowers it by about 10 % from −40 to
125 °C, and filtered at 23 kHz so that the reference's noise stays off the
ring. A self-timed precharge and bypass bring the filter to its final value
after enable. A smaller tuning current, from an amplifier that forces
vctrl − vlo across a resistor of the loop filter's R2 type, sets each band's
span of about 44 to 60 % between vdd/4 and 3·vdd/4 (schematic, draft runs
with an inv_4 load outside CI) and keeps a standing current at vdd/4. The feedback divider is an extended-range chain of
four TSPC 2/3 cells, stepped between moduli 5 and 20 by a third-order MASH
1-1-1 modulator around an integer part of 8 to 16. The detector is the
precharged, glitch-free phase-frequency detector with reduced dead and blind
zones of M. Esmaeilzadeh, "Time-Mode Circuit Techniques for High-Performance
Readout Interfaces", doctoral thesis, Polytechnique Montréal, 2023, chapter 4.
It drives a charge pump with an UP current trim into a third-order passive
filter with a 1 MHz loop bandwidth. The detector and pump form one block, drawn
in Magic from the kit's device generators. The controller ``vt_ctrl`` starts
the loop, searches the band, sets the pump current and trim, runs the
modulator, watches lock and holds the registers. Only the divided output,
near 50 MHz, reaches the synthesised logic.

The block diagram below shows the signal path.

.. code-block:: text

    ref_in ─▶ refbuf ─ref─▶┌────────┐ cpout ┌─────┐ vctrl ┌─────┐ vco_out ┌────────┐
                           │ pfdcp  │──────▶│ lpf │──────▶│ vco │──┬─────▶│ outbuf │─▶ clk_out
                ┌───fb────▶│ PFD+CP │       └─────┘       └─────┘  │      └────────┘
                │          └────────┘          ▲ vmid              ▼
                │               ▲ iref      ┌──────┐         ┌──────────────┐
                │               └───────────│ bias │  p[4:0] │ divider      │
                │   ┌────────────┐          └──────┘  ┌─────▶│ 4 × TSPC 2/3 │
                │   │ MASH 1-1-1 │────────────────────┘      └──────────────┘
                │   └────────────┘                                  │
                │         ▲                                         │
                └─────────┴─────────────── div_out ◀────────────────┘

A cold start begins when software writes the ratio and sets the enable bit.
The sequencer then enables the bias and the oscillator, chooses the band from
frequency counts with the filter preset to the middle of its window, measures
the oscillator gain at both ends of the window to set the pump current, closes
the loop at the nearest integer modulus, trims the UP current on the
detector's arbiter flag, and ramps the modulus word to the fractional ratio.
Lock is declared on phase, from counts of reference and divider edges, once
their difference has held for eight 32-cycle windows. A later ratio write
within the chosen band's measured range, less 8 % at each end for drift,
retargets the loop by a ramp of the modulus word, with no relock.

2 Ports
=======

The analog top level ``pll_core`` (``circuits/pll_core.spice``) has the ports
below. The logic ports are listed in the controller's document
(``doc/registers.rst``, section 2).

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Port
     - Dir
     - Function
   * - ``ref_in``
     - in
     - 50 MHz reference, driven through 50 Ω with edges of about 200 ps
   * - ``clk_out``
     - out
     - Output clock, 400 to 800 MHz, into the clock-tree root (a clkbuf_16
       input and 150 fF of wire)
   * - ``div_out``
     - out
     - Divided clock near 50 MHz, clock of the controller's divider domain
   * - ``p4`` to ``p0``
     - in
     - Modulus word, 5 to 20, from the controller
   * - ``band3`` to ``band0``
     - in
     - Oscillator band, code 0 fastest
   * - ``trim3`` to ``trim0``, ``icp2`` to ``icp0``
     - in
     - UP current trim and pump current code
   * - ``cal``, ``pump_en``
     - in
     - Long both-on time during the first trim bit, and pump enable
   * - ``preset``, ``psel1``, ``psel0``
     - in
     - Filter preset and its level (vmid, vlo or vhi)
   * - ``en``
     - in
     - Bias and oscillator enable
   * - ``early``
     - out
     - Arbiter flag of the detector, high when UP started before DN in the
       last comparison; the leads at the pins that turn it are given in the
       controller's document (``doc/registers.rst``, section 6)
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5 % and ground

3 Registers
===========

The register block is APB3 on the reference clock, with no wait states. The
registers are listed in the table below, and their fields, reset values and use
in ``doc/registers.rst``, section 3.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 66

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CTRL
     - RW
     - Enable, and restart at BAND on a loss of lock
   * - 0x04
     - RATIO
     - RW
     - Integer part (8 to 16) and 20-bit fraction of N
   * - 0x08
     - STATUS
     - RO, W1C
     - Sequencer state, locked, lost, failed with its cause, write pending,
       ramp busy
   * - 0x0C
     - CODES
     - RO
     - Band, trim and pump current chosen
   * - 0x10
     - COUNTS
     - RO
     - 128-cycle counts at both ends of the control window

4 Operating conditions
======================

The IP is specified over the conditions below. The three corners are those at
which every row of section 5 is judged.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Junction temperature
     - −40 to 125 °C
   * - Reference
     - 50 MHz
   * - Output
     - 400 to 800 MHz, N = Nint + F/2^20, Nint 8 to 16
   * - Loop bandwidth
     - 1 MHz
   * - Corners (process, supply, temperature, passives)
     - tt_27C_1v80 (tt, 1.80 V, 27 °C), ss_125C_1v71 (ss, 1.71 V, 125 °C,
       resistors and capacitors high), ff_n40C_1v89 (ff, 1.89 V, −40 °C,
       resistors and capacitors low)

5 Performance
=============

Every row of the specification is listed below at every corner at which it is
judged, with its limit, its source and the bench that prints it. A source of
schematic means the transistor netlists with estimated wire loads, extracted
means the drawn detector and pump's extracted netlist, and model means the
event-driven loop model with block parameters measured at the same corner.
Rows measured under mismatch give the range over the seeds at the typical
corner, or at the corner the row names. Status pending means the row is on
the project's list of open items (``signoff/pending``), which gives its
reason and best figure, and which CI prints. The spur row is a stretch row,
printed and gating nothing. The jitter row is an estimate from simulated
sensitivities and device noise, since ngspice has no periodic noise analysis
and its transient runs are noiseless. The blind-zone figure is the largest
gap between a closing edge and the next opening edge that the detector missed
with fb's period 1 % and 10 % longer and shorter than the reference's,
searched by bisection from 2 ns. A slower approach of the edges can miss
larger gaps, so the figure holds for those approaches only.

.. include:: datasheet_rows.rst

The figures come from one check of ``.ci/run`` on a clean clone of 1192a6e,
outside the project's CI. The ``early`` rows hold the signed leads at the
pins from which the detector's arbiter flag turns each way, with ref through
``refbuf`` and fb from the divider's output stage; the controller's document
(``doc/registers.rst``, section 6) describes the flag.

The logic's timing rows are judged on the routed design at the slow and fast
standard-cell libraries with a 5 % derate, once, and appear under the typical
corner.

6 Power
=======

The supply power of each analog block at the typical corner, with the loop
locked at N = 16 and clk_out at 800.17 MHz, is given in the table below. It
comes from the ``power`` bench (schematic, pfdcp extracted), which runs the
closed transistor loop with each block on its own supply and averages 20
reference cycles, in the clean-clone check of 1192a6e. The clock-tree root that
outbuf drives (a clkbuf_16 and 150 fF) is not part of the IP and is listed
apart.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Power (mW)
     - Budget (mW)
   * - refbuf
     - 0.011
     - 0.2
   * - pfdcp, with its buffer
     - 0.542
     - 0.5
   * - vco, with its bias
     - 1.616
     - 3
   * - divider level
     - 0.342
     - 1.5
   * - bias
     - 0.125
     - 0.2
   * - outbuf
     - 0.573
     - 0.5
   * - Analog total (``power.total_mw``)
     - 3.209
     - 5.9
   * - Clock-tree root, apart
     - 0.240
     -

The logic's power comes from the stock flow's routed design (section 7) and is
5.92 mW at the typical standard-cell library, with both clocks at 50 MHz as in
lock and every data net toggling 0.1 times a cycle. The IP's total, analog and
logic, is 9.1 mW against the specification's 20 mW.

7 Logic implementation
======================

The controller is taken through the stock OpenROAD flow on sky130hd by
``flow/run.sh`` and timed on its routed layout, with the flow's extracted
parasitics, one corner at a time and a 5 % derate. The slow and fast corners
use the ss_100C_1v60 and ff_n40C_1v95 standard-cell libraries, the nearest
that the kit has to the IP's slow and fast corners. The results of the
``flow`` bench in the run named in section 5 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Quantity
     - Value
   * - Routing and antenna violations
     - 0
   * - Worst setup slack, slow corner (on the modulator)
     - +0.441 ns
   * - Worst hold slack, fast corner (reset release)
     - +0.146 ns
   * - p settles after the div_out rising edge, slow corner
     - 2.95 ns, against 4 ns
   * - Worst crossing against its bound, slow corner
     - 1.16 ns to spare
   * - Cells and cell area (taps, decaps and fillers excluded)
     - 7,026 cells, 69,241 µm²
   * - Power, typical library
     - 5.92 mW

The clocks are the reference (20 ns) and div_out at its fastest, 175 MHz
(5.7 ns), which it reaches only while the band is searched. The two domains
have no clock groups. Each crossing is bounded by a maximum delay with clock
latency ignored, 5 ns on the Gray count and the modulus word and 10 ns on the
acknowledge, and is exempt from hold. The ramp registers step every second
div_out cycle and are timed as two-cycle paths. One RC set of the flow's
extraction is used at both corners.

8 Plots
=======

The plots below are drawn from bench runs by ``make plots`` and ``make
layout-plot``, and each title names the run it comes from.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plot
     - Contents
   * - ``plots/tuning.png``
     - Tuning curves of every band at each corner's process and supply, at
       −40 and 125 °C, ``vco`` bench, schematic (clean-clone check of 1192a6e)
   * - ``plots/lock_transient.png``
     - Lock of the transistor loop from a 4 ns start error, ``loop`` bench
       (clean-clone check of 1192a6e)
   * - ``plots/phase_noise.png``
     - Output phase noise by source at tt_27C_1v80, model estimate
       (clean-clone check of 1192a6e)
   * - ``plots/spur.png``
     - Output spectrum of the worst fractional channel, model (clean-clone
       check of 1192a6e)
   * - ``plots/pfdcp_layout.png``
     - Layout of the detector and pump

.. image:: plots/tuning.png
.. image:: plots/lock_transient.png
.. image:: plots/phase_noise.png
.. image:: plots/spur.png
.. image:: plots/pfdcp_layout.png

9 Open items
============

Rows with a status of pending in section 5 are listed in ``signoff/pending``
with their reasons, best figures and recorded attempts. The oscillator's
drift over temperature is too large for a band chosen at one end to hold at
the other. The jitter, retarget and agreement rows miss at the present oscillator, whose
bias sets most of the jitter and whose bands are narrower than planned. The
detector's gain flatness and static phase error miss on its extracted layout.
The arbiter flag turns at an fb lead of 20 to 70 ps at the pins (extracted,
``early`` bench, check of 1192a6e), the detector's own front-end skew, where a trim code moves the phase by about
9 ps.
