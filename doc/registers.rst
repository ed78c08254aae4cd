.. ------------------------------------------------------------------------------
.. registers.rst : controller ports, registers and sequencer
.. ------------------------------------------------------------------------------

=============================
valley-tick controller
=============================

1 Design
========

The controller ``vt_ctrl`` runs in two clock domains. The reference domain is
clocked by the 50 MHz reference, which is also the APB clock, and holds the
register block, the sequencer, the band and trim searches and the lock
detector. The divider domain is clocked by ``div_out`` and holds the modulus
word, its ramp and the MASH 1-1-1 modulator (``mash111``), whose timing is given
in section 9. The reset asserts
asynchronously and is released through a two-stage synchroniser in each domain.
The arbiter flag ``early`` passes through a two-stage synchroniser into the
reference domain.

Two signals cross between the domains. A free-running count of ``div_out``
edges crosses to the reference domain in Gray code, where it serves both the
band counts and the lock detector. A modulus command (the word, and whether it
ramps) crosses the other way by a toggle handshake, and the reference domain
holds the word until the divider domain has acknowledged it. The divider
domain acknowledges a command as it takes it, and a new command ends a ramp
that is still running.

Every analog control is a flip-flop output of the reference domain. ``p`` is a
flip-flop output of the divider domain with an asynchronous reset, so it is
known while the oscillator is stopped.

2 Ports
=======

The ports of ``vt_ctrl`` are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 10 60

   * - Port
     - Dir
     - Width
     - Domain
     - Function
   * - ``clk_ref_i``
     - in
     - 1
     -
     - 50 MHz reference and APB clock
   * - ``rst_ni``
     - in
     - 1
     - async
     - Reset, active low
   * - ``psel_i``, ``penable_i``, ``pwrite_i``
     - in
     - 1
     - ref
     - APB3 control
   * - ``paddr_i``
     - in
     - 8
     - ref
     - APB3 byte address
   * - ``pwdata_i``, ``prdata_o``
     - in, out
     - 32
     - ref
     - APB3 data
   * - ``pready_o``, ``pslverr_o``
     - out
     - 1
     - ref
     - APB3 response, no wait states
   * - ``clk_div_i``
     - in
     - 1
     -
     - ``div_out``, clock of the divider domain
   * - ``p_o``
     - out
     - 5
     - div
     - Modulus word to the divider, 5 to 20
   * - ``early_i``
     - in
     - 1
     - async
     - Arbiter flag of ``pfdcp``, high when UP started before DN in the last
       comparison (section 6)
   * - ``en_o``
     - out
     - 1
     - ref
     - Bias and oscillator enable
   * - ``band_o``
     - out
     - 4
     - ref
     - Oscillator band, code 0 fastest
   * - ``preset_o``, ``preset_sel_o``
     - out
     - 1, 2
     - ref
     - Filter preset and its level (00 vmid, 01 vlo, 10 vhi)
   * - ``trim_o``
     - out
     - 4
     - ref
     - UP current trim, a higher code gives more UP current
   * - ``icp_o``
     - out
     - 3
     - ref
     - Pump current code
   * - ``cal_o``
     - out
     - 1
     - ref
     - Long both-on time, high during the first trim bit only
   * - ``pump_en_o``
     - out
     - 1
     - ref
     - Pump enable
   * - ``locked_o``
     - out
     - 1
     - ref
     - High in LOCKED once lock is declared
   * - ``fail_o``
     - out
     - 1
     - ref
     - Calibration failed, the loop is open

3 Registers
===========

3.1 Map
-------

The registers are 32 bits wide at the byte addresses below. Unlisted bits read
as zero and are ignored on write, and unmapped addresses read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - RW
     - [0] enable (reset 0), [1] relock (reset 1)
   * - 0x04
     - RATIO
     - RW
     - [19:0] frac F, [24:20] nint (reset 12, F 0)
   * - 0x08
     - STATUS
     - RO, [5] W1C
     - [2:0] state, [4] locked, [5] lost, [6] fail, [10:8] fail cause,
       [11] write pending, [12] ramp busy
   * - 0x0C
     - CODES
     - RO
     - [3:0] band, [7:4] trim, [10:8] icp
   * - 0x10
     - COUNTS
     - RO
     - [15:0] 128-cycle count at vlo, [31:16] count at vhi

3.2 Use
-------

The ratio is N = nint + F/2^20. Software writes RATIO and then sets
CTRL.enable, and the sequencer takes the ratio at that moment, so the first
lock is at the wanted ratio. A RATIO write with nint outside 8 to 16 is refused
with ``pslverr`` and leaves the register unchanged. Clearing CTRL.enable returns
the sequencer to RESET from any state, which is also the only way out of
FAILED.

A RATIO write after enable is a retarget. It sets STATUS.pending and is applied
once the sequencer is in LOCKED with lock declared and no ramp running, so a
write never starts the modulator during calibration. STATUS.lost is set by a
loss of lock and stays set until a one is written to it.

4 Sequencer
===========

4.1 States
----------

The sequencer runs the states below. Each state has a cycle limit in reference
cycles, and a state that reaches its limit, or finds that calibration cannot
succeed, goes to FAILED with the cause of section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 6 10 54 30

   * - Code
     - State
     - Action
     - Duration and limit
   * - 0
     - RESET
     - Oscillator off, preset to vmid, pump off, band 8, trim 8, icp 2
     - Until CTRL.enable
   * - 1
     - BIAS
     - Bias and oscillator on, divider at Nint with the modulator off
     - 50 cycles (1 µs), then the divider must have acknowledged
   * - 2
     - BAND
     - Band search at vmid, counts at vlo and vhi, pump code (section 5)
     - About 843 cycles (16.9 µs), limit 900
   * - 3
     - ACQUIRE
     - Preset off, pump on, divider at the integer modulus M, modulator off
     - Limit 250 cycles (5 µs)
   * - 4
     - TRIM
     - Successive approximation of trim on ``early``, bit 3 with cal high
       and bits 2, 1 and 0 with cal low (section 6)
     - 320 cycles (6.4 µs), limit 350 (7 µs)
   * - 5
     - RAMP
     - cal low, modulator on, the word ramps from M to N over 130 ``div_out``
       cycles (section 9)
     - About 141 cycles, limit 160
   * - 6
     - LOCKED
     - Lock watch, retargets
     - First lock within 352 cycles (7.0 µs)
   * - 7
     - FAILED
     - Preset to vmid, pump off, cal low, divider at Nint, codes held
     - Until CTRL.enable is cleared

A cold start takes about 1676 reference cycles (33.5 µs) from the enable
write to lock, when ACQUIRE hands over after its first two windows and lock is
declared after the first eight. The logic bench's three cold starts read
33.52 µs each at tt_27C_1v80 (model, at d36fd05).

After a loss of lock in LOCKED the sequencer restarts at BAND when CTRL.relock
is set. With relock clear it stays in LOCKED and declares lock again once the
phase holds.

4.2 Failure causes
------------------

STATUS.fail and ``fail_o`` are set with one of the causes below, and are cleared
when the sequencer leaves RESET.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Cause
     - Name
     - Condition
   * - 1
     - CLOCK
     - The divider did not acknowledge its first command within BIAS
   * - 2
     - BAND
     - The target lies outside the chosen band's range between its vlo and vhi
       counts (section 5), or no integer modulus next to N lies inside it
   * - 3
     - GAIN
     - The count at vhi is not above the count at vlo. It is tested before
       BAND, since equal counts give a range that holds no integer modulus
   * - 4
     - ACQUIRE
     - The phase did not hold for two windows within the ACQUIRE limit
   * - 5
     - TRIM
     - The trim search ended at code 0 or 15
   * - 6
     - LOCK
     - No lock was declared within the LOCKED limit
   * - 7
     - TIMEOUT
     - BAND, TRIM or RAMP reached its cycle limit

5 Band search and pump code
===========================

During BAND the filter is preset to vmid, the pump is off and the divider runs
at Nint with the modulator off. Each count waits 4 cycles after a band change
and then counts ``div_out`` edges over 64 reference cycles, against a target of
64·N/Nint. Four counts make a binary search for the slowest band that is still
at or above the target, and two more count that band and the next slower one.
The band whose count lies nearest the target over all six counts is taken.

The filter is then preset to vlo and to vhi in turn, and after 70 cycles each
preset level is held for a count over 128 cycles (COUNTS). These two counts
give the band's range and the oscillator gain. Each end of the range is formed
from the count c as (2·c + 1)·Nint in 1/256 of the ratio, which takes the count
at the middle of its unit instead of truncating it. Note that a count window
opens at any phase of ``div_out``, so a count reads the true count rounded
either down or up, and an end of the range can then lie from 0.5 count below
to 1.5 counts above the true end (−0.4 to +1.2 % of a count of 128). The pump
code is chosen so that
Icp·Kvco/N comes nearest its nominal value, taking Icp(code) as
11.4 + 4.08·code µA and a nominal count difference of 38 at N = Nint (the
parameter ``KvcoCountNominal``). Since iref, vlo and vhi all scale with the
supply, the supply cancels in this choice.

Each count is judged in the cycle it ends, by the sign of its difference from a
threshold that was added to its origin beforehand. A band is fast from
ceil(T/(64·Nint)) counts on, where T is the ratio in units of 2^-12. A serial
divider finds this threshold during the first count. After the fifth count it
also finds the range of counts whose error, the magnitude of 64·Nint·count − T,
would beat the best so far, which decides the sixth. The error of every count is
formed after the count by a serial multiplier, one addition a cycle. The ranges,
the Kvco product, the gain target, the pump code trials and the retarget window
follow the vhi count in the same way, which takes about 27 cycles.

ACQUIRE and TRIM run at the integer modulus M nearest N whose frequency lies
inside the measured range, or at the other neighbour of N if the nearer one
lies outside. The ratio is compared with the range truncated to 1/256.

6 Trim
======

TRIM tests the four trim bits from the highest, and keeps a bit when ``early``
was high in at least 16 of the 32 cycles counted, since the reference edge
coming first means that UP is too weak. Bit 3 is tested with cal high, where
the overlap of UP and DN is about 2 ns and a code moves the lock point about
seven times as far as in lock. cal then drops, and bits 2, 1 and 0 are tested
at the overlap of lock (about 0.35 ns), where the pump's fixed charge weighs
as it does in lock. On the drawn detector the balance at cal low lies up to
four codes from the balance at cal high (design failure 43), which the last
three bits reach.

The cycles of each bit are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 18 42

   * - Bit
     - cal
     - Settle (cycles)
     - Count (cycles)
     - Parameter
   * - 3
     - high
     - 32
     - 32
     - ``TrimBitCycles``, ``TrimSettleCycles``
   * - 2
     - low
     - 96
     - 32
     - ``TrimCalDropCycles`` added, because dropping cal moves the lock point
   * - 1, 0
     - low
     - 32
     - 32
     - ``TrimBitCycles``, ``TrimSettleCycles``

After each trial code the loop rings with a period of about 40 to 60 reference
cycles, and a decision taken within 32 cycles of the change can fall in the
half of the ring where the sign of the phase is reversed, hence the settling
time of each bit.

The flag ``early`` comes from an arbiter in ``pfdcp`` that compares x1b and
x2b, the nodes that start UP and DN, so TRIM balances the pump's own pulses.
Each request is held about half a nanosecond past the reset, and the flag's
latch is set only while both requests are up, so that the loser's grant at
the end of a comparison cannot undo the decision. Driven as in the loop, with
ref through ``refbuf`` and fb from the divider's output stage, the flag turns
at the pins at the leads given in the table below (``early`` bench, extracted,
clean-clone check of 1192a6e, signed with the other input ahead negative,
each trial preset by the other input 1 ns ahead). The flag keeps no decision
beyond one 15 to 20 ps step of the trials. Its turning point lies at an fb
lead of 20 to 70 ps, because fb's slower edge and the fb side's longer wires
delay x2b, and the pump's pulses start with the same skew.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Lead at the pins (ps)
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Ref lead from which early turns high
     - −35.2
     - −50.1
     - −20.1
   * - Fb lead from which early turns low
     - 50.2
     - 70.2
     - 35.3
   * - Ref lead of zero pump charge, trim 8, cpout at vdd/2
     - −24.6
     - −35.0
     - 21.8

The search truncates, so it ends on the code just below balance. At cal low a
code moves the lock point by about 8.75 ps, which bounds the static phase error
that the code leaves. The trim code is held from RAMP on.

Note that bits 2, 1 and 0 can only move the code within the eight codes that
bit 3 has chosen. Where the balances at cal high and cal low lie on either
side of code 8, the result stays at code 7 or 8, as far from the balance as
the balance from code 8.

7 Lock detection
================

The lock detector compares free-running counts of reference edges and of
``div_out`` edges. Their difference is the phase in reference periods plus a
constant, and it is sampled at the end of every 32-cycle window. The first
sample after a restart becomes the anchor. Lock is declared when seven further
samples lie within ±1 of the anchor, eight windows in all, which takes at
least 224 cycles after the anchor (``LockHolds``). Once locked, a sample 2 or
more away from the anchor is a loss of lock. A frequency error shows as a
drift of the difference, so a slow slip is seen even where two 32-cycle counts
would agree. The anchor can read either neighbour of the phase, so five
windows would hold a drift of up to 1.6 % in frequency. With eight, a
``div_out`` 1.25 % slow (0.4 counts a window) is never declared locked.

ACQUIRE uses the same detector and hands over to TRIM after two held windows.

8 Retargets
===========

BAND leaves a retarget window, the band's range from its vlo and vhi counts
(section 5) narrowed by 21/256 (8.2 %) at each end, which covers the ring's
temperature drift of up to 8 % in either direction (``DriftMargin``). In 1/256
of the ratio the window runs from (2·c_lo + 1)·Nint·277/256 to
(2·c_hi + 1)·Nint·235/256, each truncated, and a written ratio truncated to
1/256 is inside when it lies within these ends, both included. Every retarget
is compared with that window. A target inside it is passed to the divider domain and the
whole word, integer and fraction together, ramps there in 64 equal steps, one
every second ``div_out`` cycle, with band, trim and icp held (section 9). The
integer part then changes by a carry of the ramped word and never by a step of
the modulator's mean. A target outside the window restarts the sequencer at BAND
with the new ratio. The reference domain takes the ramp as running (STATUS.ramp
busy) until 134 ``div_out`` edges have been counted from its acknowledgement,
which covers the 130 cycles of the ramp and the synchroniser delay. A write that
arrives while a ramp runs is held and compared with the same window once the
ramp has ended.

9 Modulator and ramp timing
===========================

``mash111`` adds each 20-bit accumulator in two ten-bit halves on successive
``div_out`` edges, and delays the carries and Nint so that they meet again at
the recombination. Its output is the sequence of the unpipelined MASH 1-1-1,
delayed by exactly four ``div_out`` cycles. While its last stage is off, p is
the Nint at its input without that delay, so the two differ only where Nint
changes while the modulator is off.

The first accumulator restarts from 1, an odd seed, whenever the modulator
stops, and so at every start. The seed leaves the mean ratio unchanged and
lengthens the sequence. From it the accumulators repeat after 2,097,152 cycles
at each word tried (F = 1, 18432, 314573, 524288 and 660603 in
``tools/mash_model.py``, and F = 18432 in an Icarus run of ``mash111``, at
271bbdb), against 1024 cycles at F = 18432 from a cleared accumulator, whose
short period leaves idle tones inside the loop bandwidth.
``vt_ramp`` retimes p through one flip-flop with an asynchronous reset, which
drives ``p_o`` with no logic after it.

A ramp command is taken on one edge. The step, (target − word)/64, is formed
two edges later, the word takes its first step two edges after that and then
one step every second edge, and the last of the 64 steps loads the target
itself. The delays in ``div_out`` cycles are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - From, to
     - div_out cycles
   * - Unpipelined modulator value, p of ``mash111``
     - 4
   * - p of ``mash111``, ``p_o``
     - 1
   * - Ramp command taken, step formed
     - 2
   * - Step formed, first word step
     - 2
   * - Ramp command taken, target word reached
     - 130

The ramp registers ``ramp_word_q``, ``ramp_step_q`` and ``ramp_target_q`` of
``vt_ramp`` load through the ramp's adders only on every second edge counted
from the command that last changed any of them, so the paths among them are
timed as multicycle paths of two ``div_out`` cycles. Every other path of the
divider domain is timed in one cycle.
