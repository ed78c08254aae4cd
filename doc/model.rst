.. ------------------------------------------------------------------------------
.. model.rst : loop model and its bench
.. ------------------------------------------------------------------------------

=============================
valley-tick loop model
=============================

1 Design
========

The loop model is an event-driven C++17 simulator (``model/``) built around
the Verilated controller ``vt_ctrl``. Its events are the reference edges, the
``div_out`` edges and the transitions of the detector. A ``div_out`` edge is
due when the oscillator phase crosses the end of the divider cycle, and it is
placed after the divider's measured delay. Between events the filter, the
ring's own tuning node and the oscillator phase are advanced exactly: the pump
current is constant over the interval, the network is linear, and the state is
carried by a matrix exponential. The ring follows vctrl through a first-order
pole, so its frequency is that of the tuning node and not of vctrl itself,
scaled after en by the settling curve of the fixed bias. The
oscillator's gain is taken afresh at the tuning node at least once a
nanosecond, so the curved tuning characteristic is followed piecewise. The
phase feeds nothing back, so the exponential of the rest is kept between
edges and only the phase row is scaled at each step.

Every parameter comes from simulation of the corner's own netlist by the model
bench (``benches/model.py``). No value of the blocks is typed into the model.

2 Blocks
========

The block models and the runs that measure them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Model
     - Measured by
   * - lpf
     - C1 at cpout, R2 in series with C2, R3 to vctrl, C3 at vctrl with the
       oscillator input; preset switches of resistance Rs from cpout and the
       zero node to the selected level
     - AC admittances into cpout (vctrl held), into vctrl (cpout held, VCO
       input attached) and into cpout with preset high; bias levels from an
       operating point of ``bias``
   * - pfdcp
     - Three-state detector: an edge opens its output, the second output
       starts the reset, both drop after the both-on time. An edge that
       arrives while both are on is lost. ``early`` turns high when ref led
       by at least the measured ref lead, low when fb led by at least the
       measured fb lead, and keeps its last value between them. UP and DN
       currents by ``icp`` code, UP scaled by the trim ratio, both scaled by
       the cpout compliance. The both-on time and the fixed charge follow
       ``cal`` at the second edge
     - Charge per cycle at five phase errors for icp codes 0, 1, 2, 4 and 7
       (other codes by superposition of the bits), trim codes 0, 8 and 15
       (codes between interpolated), cal high at trims 4 and 12, and cpout at
       the window ends; iref from a ``bias`` instance each. The leads that
       turn ``early`` over, from the trials of section 2.4
   * - vco
     - Output frequency of every band on a monotone cubic through five control
       levels, with the band's local slope imposed at VDD/2; a first-order
       pole between vctrl and the frequency; a scale of 1 + e(t − t_en) from
       the fixed bias's settling after en
     - One ring steps through the bands at each level, loading its own
       divider, ``outbuf``, ``clkbuf_16`` and 150 fF, in fast and slow halves
       (section 2.1); the pole from vctrl steps in the loop's band (section
       2.2); the settling curve from en rising in the same band (section 2.3)
   * - divider
     - A word loaded at ``div_out`` edge k sets the cycle from edge k+2 to
       edge k+3; delay from the clk fall to ``div_out`` by active cell count
     - The dividers of the band run, at moduli 6, 12 and 18

The pump's curves come from instances whose cpout is held by a source at its
level. The same transient runs two more instances at icp 2, trim 8 and cal
low, each with cpout loaded by an ``lpf`` instance through a 0 V source that
reads the charge. The filter's vctrl is loaded by a stopped ring (en low), and
its preset holds vmid until 6 ns before the measured cycle, which is one cycle
at +4 ns on one instance and at −4 ns on the other. The bench prints the
model's charge at ±4 ns from the held fit beside the loaded charge, and their
ratio. Where either ratio is off by more than 2 %, the UP and DN currents of
every code are scaled so that the model's two charges equal the loaded ones
(two linear equations in the two scales), and the bench prints the scales.
The pumps run four to a deck under a 50 ps step cap and reltol 1e-4, and the
loaded pair in a deck of its own that ends after its measured cycle. One deck
of all thirteen pumps took 784 s of ngspice at tt_27C_1v80 where four decks
took 472 s (design failure 57).

The charge at zero phase is fitted as (I_up − I_dn)·t + q over the trim codes,
once with cal low (trims 0, 8 and 15) and once with cal high (trims 4 and 12).
The slope t is the both-on time and the intercept q the fixed charge of
injection, sharing and skew, so neither needs a probe inside ``pfdcp``. The
detector adds q as a current of q/t over the overlap, so every cycle at zero
phase carries the measured charge of its own cal state, and TRIM sees the
balance of cal high in its first bit and that of lock in its last three.
The fixed charge is taken at icp 2 and vmid and is held for every code and
level. At tt_27C_1v80 the extracted detector gives 0.231 fC with cal low and
6.096 fC with cal high (``make params`` at c4d5122, the model bench's block
runs).

2.1 Band table
--------------

Each band is measured at the five control levels 0.40 V, VDD/4, VDD/2,
3·VDD/4 and VDD − 0.40 V, and at VDD/2 ± 25 mV for its local slope. The model
joins the five points with a monotone cubic after Fritsch and Carlson, whose
slope at VDD/2 is the measured one. The slopes at the other points are
weighted harmonic means of the neighbouring secants, and every slope is kept
inside the box 0 ≤ m/d ≤ 3 of each segment it ends, so the curve never falls
where the points rise. Beyond the window the curve goes on straight with its
end slope. Straight lines through three points had read 0.73 of the ring's
gain at the ff preset (the plan's review, RV-32).

The rings run without device bypass. Each run is one ring stepping through
eight band codes, loaded as in the loop, as listed in the table below. The step
cap gives the fastest band of each run 50 steps a cycle, from the VDD/2 run of
the same bands. A run whose measured fastest band gets fewer fails the bench,
as does a slope slot with fewer than 20 whole cycles.

.. list-table::
   :header-rows: 1
   :widths: 16 24 16 24 20

   * - Run
     - vctrl
     - Bands
     - Slot
     - Step cap from
   * - Levels
     - Each of the five, two runs
     - 0–7, 8–15
     - 13 to 26 ns, 3 ns settling
     - 1.6 GHz for bands 0–7 at VDD/2; else VDD/2 frequency, ×1.3 above VDD/2
   * - Slope
     - VDD/2 − 25 mV, VDD/2 + 25 mV
     - 0–7, 8–15
     - 3 ns and 22 cycles
     - VDD/2 frequency ×1.05
   * - Step
     - VDD/2 ∓ 15 mV, stepped twice
     - Nearest 415 MHz
     - Three lines of 40 cycles, 100 ns settling
     - 100 steps a cycle
   * - Settling
     - VDD/2
     - Nearest 415 MHz
     - 40 ns windows to 1.5 µs after en
     - 20 steps a cycle of the settled ring, ×1.25

The loader refuses a table that is not on the five levels, a band that falls by
more than 0.05 % between two points or does not rise from VDD/4 to VDD/2 and
from VDD/2 to 3·VDD/4, a missing slope or pole, and a curve whose gain at VDD/2
differs by more than 2 % from the measured slope. The last happens where no
monotone cubic through the points can hold the slope. The loader's checks of
the settling curve are given in section 2.3. ``make model-check``
runs these checks on a curved table with a known slope and on garbled tables.

2.2 Tuning pole
---------------

The ring follows vctrl through its tuning path. The bench steps vctrl of the
band nearest 415 MHz at VDD/2 from VDD/2 − 15 mV to VDD/2 + 15 mV and back,
with the ring loaded as in the loop and vctrl driven by a source. A line of
phase against time is fitted over 40 cycles before each step and over 40
cycles from 100 ns after it. A first-order lag of time constant τ leaves the
later line behind the earlier one, carried on at the new rate, by K·Δv·τ
cycles, so τ is that lasting deficit over the change of frequency
(``loopfit.tuning_lag``). The pole is 1/(2πτ), with τ the mean of the two
steps, and is written as ``vco.pole_hz``. The bench fails when either τ is not
positive or the 100 ns of settling is under 6τ, and the loader accepts a pole
from 1 MHz to 100 GHz. The step also gives the band's slope over 30 mV, which
the bench prints beside that of the slope run. The jitter estimate carries the
same pole in the loop's transfer functions.

The figures at tt_27C_1v80 from the ``make params`` run at c4d5122 (schematic,
detector extracted) are given in the table below. The local slopes at VDD/2
stand 0.98 to 1.00 of the secant from VDD/4 to 3·VDD/4 of the same band. On
the first ring, without device bypass the bands at VDD/2 read 0.15 to 0.35 %
slower than with it (``make params`` at c2d45f8).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - tt_27C_1v80
   * - Local slope at VDD/2, band 0 to band 15 (MHz/V)
     - 482.1 to 200.3
   * - Slope of band 12, slope run and step run (MHz/V)
     - 233.7, 238.1
   * - Tuning time constant, step up and down (ns)
     - 1.67, 0.80
   * - Tuning pole (MHz)
     - 128.8
   * - Pump charge at −4 and +4 ns, model held and loaded (fC)
     - −76.10 and −69.49, 74.75 and 68.49
   * - Loaded over held, scales taken (UP, DN)
     - 0.913 and 0.916; 0.916, 0.914

2.3 Fixed-bias settling
-----------------------

The ring takes most of its current from the fixed reference, which is
RC-filtered below 50 kHz. After en a self-timed precharge and then a bypass
of the filter resistors bring the filter to its final value, and the bypass
ends 0.4 to 1.1 µs after en over the corners. The model multiplies
the oscillator's frequency by 1 + e(t − t_en), where t_en is the last rise of
en from the controller. The error e is held at its first point from en to
that point, is linear between points, and is 0 after the last point and
while en is low. A loop built with en already high, as in the fixed-code and
agreement runs, starts settled, like the transistor decks that begin from a
pre-run. The points of the curve are events of the loop, so each step lies on
one straight segment, and the phase takes the segment's slope as a quadratic
term. The curve then gives the phase exactly at a fixed vctrl.

The bench measures e in the band of the tuning lag at VDD/2, with the ring
loaded as in the band runs and its vlo from a ``bias`` instance. One deck
holds three transient runs, each from its own operating point, and runs in
the oscillator's pool beside the band runs:

1. A probe with en high times 20 cycles of the ring, and the step cap is set
   to 1/20 of that period over 1.25, since the precharge can run the ring up
   to 15 % fast.
2. The ring with en high under that cap gives f_final over 20 to 140 ns. Its
   filtered nodes start at their final values, and ``.ic`` on the three ring
   stages starts it.
3. En rises from low 5 ns into the run, and f is taken from the rising edges
   at VDD/2 over 40 ns centred on each time of the curve.

The second and third runs share one cap because the ring's frequency depends
on it. The bench fails where the fastest frequency of the curve gets fewer
than 20 steps a cycle.

The curve is written as ``vco.settle_s`` and ``vco.settle_error`` and printed
on a comment line with the tuning pole. The loader refuses the curve when a
time is not positive or does not rise, an error is not finite or not above
−1, the two lists differ in length, or it holds more than 20 points. A file
without the two keys reads as a ring settled from en, as do the files written
before the curve.

The committed oscillator's curve has no recorded run yet. A run on an earlier
draft of the oscillator, whose timer released the bypass before pfix had
charged, read −28 % at 5 µs at tt (design failure 71); the precharge and the
second timer mend that, and the band, slope and step runs now start the ring
from its operating point with en high (design failure 72).

2.4 Arbiter flag
----------------

The leads that turn ``early`` over are measured on the drawn detector as in
the loop, by the trials of the ``early`` bench (``benches/pfdcp_early.py``).
ref comes through ``refbuf`` from 50 Ω with 200 ps edges, fb from a copy of
the divider's output stage into a ``clkbuf_2`` input and 20 fF, early loads an
``inv_1`` and 5 fF, and cpout is held at VDD/2 with trim 8, icp 2 and cal low.
Each trial presets the flag with the other input 1 ns ahead for two cycles,
holds its lead for two cycles and reads early 1 ns before the next reference
edge. The leads are set at the pins after a short run that times each input
from its source to its pin, and are read back from the pins. They are signed,
negative where the other input led, from −150 to +800 ps on each side.

The figure of a side is the smallest lead from which every larger lead of
that side turned the flag. They are written as ``pump.early_lead_ref`` and
``pump.early_lead_fb``. A flag that keeps its last decision gives two figures
whose sum is its width, and an offset gives figures of opposite sign. The
loader refuses a file without them and figures whose sum is negative. The
runs that compare the model with the transistor loop hold their codes and run
no TRIM, so their block runs skip the trials and take the flag as ideal.

3 Programming interface
=======================

``model/loop.hpp`` declares ``vt::Loop``, which owns the analog model and a
controller. ``vt::make_vt_ctrl()`` gives the Verilated ``vt_ctrl``. Verilator
acts on an asynchronous reset only at its falling edge, so the controller runs
both clocks for three cycles and then asserts its reset, and every flip-flop
starts from its reset value. ``vt::FixedCodes`` holds codes by hand and runs a
C++ copy of ``mash111`` with its pipeline, so that p follows the unpipelined
modulator four ``div_out`` cycles later. ``make model-check`` checks the copy
against the Verilated RTL, with the modulator stopped and restarted within the
run. The members used by a testbench are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Member
     - Function
   * - ``run_until(t)``
     - Advances the loop to time t (s)
   * - ``apb_write(addr, data)``, ``apb_read(addr, &err)``
     - One APB3 transfer on the reference clock; the write returns pslverr
   * - ``phase_error()``, ``vctrl()``, ``frequency()``
     - Last fb minus ref edge time, control voltage, output frequency
   * - ``edges()``, ``clear_edges()``
     - Reference and ``div_out`` edge times, phase at each reference edge
   * - ``codes()``, ``peak_frequency()``
     - Controller outputs, highest output frequency since the last clear

``make model`` builds ``build/model/model`` and ``build/model/libvtmodel.a``.

4 Figures
=========

The model bench prints the figures below at each corner, over the channels
Nint 8, 12 and 15 with fractions 0.0123, 0.5123 and 0.9877.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Run
   * - ``model.lock_time_us``
     - Cold start from the enable write to LOCKED, worst channel. A start that
       never locks prints the 100 us limit
   * - ``model.jitter_ps``
     - Output phase at the reference falling edges, after every pump pulse,
       over 102.4 us after lock, 10 kHz to 25 MHz, plus the device noise of ``benches/noise.py`` at the slowest
       channel's operating point (VCO, pump, R2 and R3, reference), each shaped
       by the loop's transfer functions. An estimate
   * - ``model.dvfs_settle_us``, ``dvfs_lock_drops``, ``dvfs_pulse_pct``
     - Retargets of 4 % up and down inside 8 to 16, single and chained 0.6 us
       apart, from every channel
   * - ``model.spur_dbc``
     - Largest sideband bin above 10 kHz over channels whose first spur
       falls inside the loop bandwidth (section 5)

The phase noise of the worst channel by source is written as
``phase_noise.csv`` in the run folder; ``tools/plot_phase_noise.py`` draws it.

5 Fractional spurs
==================

``model.spur_dbc`` is taken over channels whose first fractional spur falls
between 10 kHz and the 1 MHz loop bandwidth. The first spur lies at the
fraction's distance from the nearer integer, times the reference frequency.
The bench runs sixteen channels of its own and reuses the records of the six
grid channels that qualify, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 40 24 20

   * - Nint
     - F, and 2^20 − F below the integer
     - First spur (kHz)
     - Record (cycles)
   * - 8, 11
     - 2048, 5120, 10240, 18432
     - 97.7, 244.1, 488.3, 878.9
     - 16384
   * - 8, 12, 15
     - 12897 (0.0123), and 1035679 (0.9877)
     - 615.0
     - 5120, the grid's

At Nint 8 the modulus words (5 to 12) cross the boundary between moduli 7 and
8, where the divider adds a cell. At Nint 11 they stay within 8 to 15, one cell
count.

Each spur channel is a cold start in the model's record mode. The record begins
256 reference cycles after LOCKED, the bench drops a further 1024 cycles, and
the next 16384 cycles (327.68 µs) are analysed, which gives bins of 3.05 kHz.

The first accumulator starts from an odd seed (RV-36), so the modulator's
sequence repeats only after 2,097,152 cycles at F = 18432 (1,024 without the
seed, ``tests/tb_mash.sv``) and a record holds no whole period. Each line then spreads over the
window's main lobe of ±2 bins. The grid records hold 5120 cycles from 256
cycles after LOCKED (9.77 kHz bins). A record that puts the channel's first
spur under 8 bins from zero fails the bench.

The output phase is sampled at the reference falling edges, its mean and
linear drift are removed, and it is weighted by a periodic Hann window. The
spectrum is scaled for tones: a tone of peak phase deviation A rad on a bin
reads 20·log10(A/2) dBc in each sideband, and up to 1.4 dB less halfway
between bins. Every bin from 10 kHz to 25 MHz is searched. The model
has no device noise, so the spectrum holds only the modulator's lines and what
the loop's nonlinearity makes of them.

The largest bin of a channel is a tone when it stands 15 dB over the median of
the 25 bins on each side, its own main lobe of ±2 bins left out. The figure is
the largest bin over all channels even where a smaller bin is the only tone,
because a bin of unresolved lines can hold a spur as large as itself. When the
largest bin is no tone, it is printed as an upper bound. A channel that does
not lock leaves the figure unprinted, which fails the row. The row is a stretch
row and gates nothing.

The bench prints the worst bin, its offset and its kind for every channel,
names the worst channel, and writes that channel's spectrum as
``spur_spectrum.csv`` in the run folder, from which ``tools/plot_spur.py``
draws ``doc/plots/spur.png`` (``make plots``). The sixteen runs add 27 to 31
CPU seconds to the bench at each corner.

The worst bin of each spur channel at tt_27C_1v80, from the ``signoff sim``
run of the model bench at 6989423, is given in the table below. Every worst
bin of a spur channel is a tone at the channel's first spur, and that of every
grid channel a bound.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Channel
     - Nint 8, dBc at kHz
     - Nint 11, dBc at kHz
   * - F = 2048
     - −50.34 at 97.7
     - −49.20 at 634.8 (bound)
   * - F = 2^20 − 2048
     - −49.93 at 97.7
     - −49.17 at 97.7
   * - F = 5120
     - −48.70 at 244.1
     - −47.36 at 244.1
   * - F = 2^20 − 5120
     - −50.01 at 244.1
     - −49.38 at 244.1
   * - F = 10240
     - −46.47 at 488.3
     - −45.18 at 488.3
   * - F = 2^20 − 10240
     - −47.20 at 488.3
     - −46.18 at 488.3
   * - F = 18432
     - −47.14 at 878.9
     - −46.29 at 878.9
   * - F = 2^20 − 18432
     - −47.73 at 878.9
     - −46.73 at 878.9

On the grid channels the largest bin reads −47.45 to −46.06 dBc, each a bound.
The figure at tt is −45.18 dBc, a tone at 488.3 kHz in the channel
N = 11 + 10240/2^20, whose spectrum ``doc/plots/spur.png`` shows, drawn from
the same run. The figure at each corner, from the model bench's runs at
6989423, is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 15

   * - Corner
     - Figure (dBc)
     - Channel
     - Offset (kHz)
   * - tt_27C_1v80
     - −45.18
     - N = 11 + 10240/2^20
     - 488.3
   * - ss_125C_1v71
     - −44.55
     - N = 8 + 1038336/2^20
     - 488.3
   * - ff_n40C_1v89
     - −41.08
     - N = 8 + 1030144/2^20
     - 878.9

Before the seed, the same channels read −38.85, −40.36 and −37.29 dBc at tt,
ss and ff (runs at 39630cb), with the worst lines between 2.8 and 5.5 MHz,
idle tones of a modulator that repeated every 1024 cycles. With the seed the
worst lines lie at the first fractional spur, inside the loop bandwidth.

6 Agreement with the transistor loop
====================================

After its transistor run, ``benches/loop.py`` calls
``model_agreement.step_error``. The model is built from the corner's block runs
and started as the transistor run was: the same band, preset, icp, trim and
ratio, fb lagging by 4 ns at the first compared edge, and the modulus words
read from the transistor run at each ``div_out`` edge. ``loop.step_error_pct``
is the largest difference of the 8-cycle averaged phase error over 96 cycles,
over the start error. The bench prints the phase error of the first 16 cycles
of both side by side, and the 8-cycle means.

The figures replayed on transistor records after this change are given in the
table below (design failures 58 and 59). No ss_125C_1v71 record was replayed.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Corner
     - loop.step_error_pct
     - Record and parameters
   * - tt_27C_1v80
     - 20.91
     - ``loop`` run of dcfac04, ``make params`` at c2d45f8
   * - ff_n40C_1v89
     - not judged
     - ``loop`` run of dcfac04; the loader refuses the table of c2d45f8

7 Run time
==========

The ngspice time of the block runs at tt_27C_1v80 is given in the table below,
from the ``signoff sim`` run of the model bench at 6989423, on the 8-core host
of the README's run notes with other benches running beside it. The bench took
1898 s of ngspice CPU, 54 s of the model (31 s of them the spur channels) and
253 s of the noise bench, 29.0 minutes wall and 2206 CPU s in all.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Runs
     - Count
     - ngspice CPU (s)
   * - Pump decks, held and loaded
     - 4
     - 567
   * - Table levels
     - 20
     - 565
   * - Slopes at VDD/2
     - 8
     - 599
   * - Vctrl steps
     - 1
     - 166
   * - Bias and filter
     - 2
     - 1
