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
placed after the divider's measured delay. Between events the filter and the
oscillator phase are advanced exactly: the pump current is constant over the
interval, the network is linear, and the state is carried by a matrix
exponential. The oscillator's gain is taken afresh at least once a nanosecond,
so a curved tuning characteristic is followed piecewise.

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
       arrives while both are on is lost. ``early`` records which input came
       first. UP and DN currents by ``icp`` code, UP scaled by the trim ratio,
       both scaled by the cpout compliance. The both-on time and the fixed
       charge follow ``cal`` at the second edge
     - Charge per cycle at five phase errors for icp codes 0, 1, 2, 4 and 7
       (other codes by superposition of the bits), trim codes 0, 8 and 15
       (codes between interpolated), cal high at trims 4 and 12, and cpout at
       the window ends; iref from a ``bias`` instance each
   * - vco
     - Output frequency of every band, linear between three control levels
     - One transient per corner: a ring per control level steps through the
       sixteen bands, each ring loading its own divider, ``outbuf``,
       ``clkbuf_16`` and 150 fF
   * - divider
     - A word loaded at ``div_out`` edge k sets the cycle from edge k+2 to
       edge k+3; delay from the clk fall to ``div_out`` by active cell count
     - The dividers of the band run, at moduli 6, 12 and 18

The charge at zero phase is fitted as (I_up − I_dn)·t + q over the trim codes,
once with cal low (trims 0, 8 and 15) and once with cal high (trims 4 and 12).
The slope t is the both-on time and the intercept q the fixed charge of
injection, sharing and skew, so neither needs a probe inside ``pfdcp``. The
detector adds q as a current of q/t over the overlap, so every cycle at zero
phase carries the measured charge of its own cal state, and TRIM sees the
balance of cal high in its first bit and that of lock in its last three.
The fixed charge is taken at icp 2 and vmid and is held for every code and
level. At tt_27C_1v80 the extracted detector gives 0.157 fC with cal low and
6.104 fC with cal high (``make params``, the model bench's block runs).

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
     - Largest tone of the output phase spectrum above 10 kHz that stands
       15 dB over its neighbours, as a sideband; with no such tone the largest
       bin, an upper bound

The phase noise of the worst channel by source is written as
``phase_noise.csv`` in the run folder; ``tools/plot_phase_noise.py`` draws it.

5 Agreement with the transistor loop
====================================

After its transistor run, ``benches/loop.py`` calls
``model_agreement.step_error``. The model is built from the corner's block runs
and started as the transistor run was: the same band, preset, icp, trim and
ratio, fb lagging by 4 ns at the first compared edge, and the modulus words
read from the transistor run at each ``div_out`` edge. ``loop.step_error_pct``
is the largest difference of the 8-cycle averaged phase error over 96 cycles,
over the start error.
