.. ------------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ------------------------------------------------------------------------------

===========================
valley-tick design failures
===========================

Each entry records a block or loop that did not work as first sized, what caused
it and what was changed. Figures are from schematic runs at the corner named.

1 Loop filter preset too slow
=============================

The first ``lpf`` preset took 1.9 µs at tt_27C_1v80 and 2.9 µs at ss_125C_1v71 to
bring cpout from 1.5 V to within 20 mV of vmid. The switch was a ``nfet_01v8`` of
4 µm, which has little overdrive with vmid near 0.85 V and its source lifted
above the body. It is now an LVT device of 10 µm, and a second switch presets
the R2 and C2 node directly, so C2 no longer charges through R2. The preset now
settles in 1.4 µs at the slow corner.

2 Bias pass device in triode
============================

The first ``bias`` cut ran its pass NMOS with 0.17 V across it, because the PMOS
mirror diode (w 8 µm, l 1 µm) needed 1.19 V of gate drive at 10 µA. The mirror
was widened to 16 µm and the pass device made LVT.

3 Band steps split over corners
===============================

The first ``vco`` set its two low band bits by switching mirror current and its
two high bits by capacitors. The bands then split over corners, with no overlap
at ss_125C_1v71 and bands out of order at ff_n40C_1v89, because the frequency
follows the starving current more or less strongly with the corner while the MIM
capacitors move the other way. Every band is now set by switched MIM
capacitors, and the low-bit capacitors are extended while band3 is set, so the
steps stay near equal in ratio.

4 Ring collapse at heavy starving
=================================

Bands made by large current steps let the ring fall to a partial swing that the
output inverter could not restore. The ring is now starved lightly and its range
is set by capacitors.

5 Gate capacitors as band capacitors
====================================

NMOS gate capacitors barely moved the frequency and cost power, because their
gate-to-body depletion capacitance loads the node even when the switch is off.
The bands use MIM capacitors, with a fixed MIM on each ring node.

6 Model bin fault on wide devices
=================================

The kit's model check failed (negative u0) for some wide ``nfet_01v8`` sizes at
0.15 µm length, depending on width, finger count and junction areas (for example
w 6 µm with 3 or 4 fingers, and w 6 µm with 2 fingers at ff_n40C_1v89). The
output driver is now w 5 µm with 2 fingers, and every device of the ``vco`` was
checked with an operating point at all three corners.

7 Output duty of the ring tap
=============================

The first ``vco`` output had a duty cycle of 54.7 % at tt_27C_1v80, because the
ring waveform is not symmetric about the tap's threshold. The tap inverter's
P to N ratio was set to 3.

8 Pump switched at the mirror sources
=====================================

The first ``pfdcp`` pump switched its currents at the mirror sources. The large
source nodes of the 2 µm devices fed a tail of charge into cpout that depended
on the pulse width. The pump now steers its currents between cpout and dummy
branches.

9 Net charge at zero phase
==========================

The steered pump first netted −3.4 fC at zero phase (170 ps of static error),
because the UP and DN switches had opposite make and break order and unequal
driver chains. Both sides now use transmission gates with identical
two-inverter drivers, and an LVT PMOS dummy load sits near mid-window.

10 DN current low with a separate cascode bias
==============================================

With a separately biased cascode the DN current was 5 % low, because the bottom
device ran at another Vds than the reference diode. Every leg and the reference
now use self-cascode pairs. A shared short-channel top cascode, tried to cut the
switched-node capacitance, mismatched UP and DN by about 20 % at 1.4 V and was
taken out again.

11 Blind zone of the first detector
===================================

The first detector had a blind zone of 0.8 to 1.0 ns at tt_27C_1v80 and up to
1.0 ns at ss_125C_1v71. The delayed reset signals released about 170 ps late,
because the cal load capacitor was always connected, and node A re-precharged
slowly, so a new edge was reset again. The cal capacitor is now switched in only
with cal, the delayed result signals are cleared directly by x1 and x2, and the
reset stacks and precharge devices are wider.

12 Charge of a 10 ps step read wrong
====================================

The charge of a 10 ps phase step read about 15 % off and a 2 µs run broke the
parser, because of the default reltol and the six digits that wrdata prints. The
characterisation bench sets reltol to 1e-5 and numdgt to 12.

13 Divider duty stage reset by the count compare
================================================

A duty stage built as a latch reset directly by the count compare gave 53 to
64 % high time on div_out, because the compare path (cell clock to output plus
three gate levels) takes about 0.5 ns. The set pulse is now delayed and the
reset for even moduli is gated by a delayed clock, which gives 51 to 56 % at
tt_27C_1v80 over moduli 5 to 16.

14 Divider duty stage gated by clock edges
==========================================

A duty stage that gated every reset with clock edges after a delayed clock
failed first for even and then for odd moduli, because the arrival of the count
match varies by up to 0.6 ns with the ripple depth of the target state. The
stage went back to the asynchronous latch with matched delays.

15 Count errors from the divider bench's player
===============================================

The first divider bench run gave six miscounted cycles at tt_27C_1v80. The
fault was in the bench: the sense bridge ahead of the Verilog player had two
thresholds, so a time point between them made div_out go from 0 to x to 1, the
player stepped twice on one edge and skipped a word. The bridge now has one
threshold at vdd/2, the player and the measurement share one start time, and the
bench fails unless every player step matches a div_out rise. p also arrived
1.25 ns later than programmed, because of the co-simulation's default output
delay of 1 ns. That delay is now 1 ps, the buffer path is calibrated at each
corner, and the arrival is checked at the divider's pins.

16 Modulator image not found at a corner folder
===============================================

The modulator did not act in the first loop runs at ss_125C_1v71, and ngspice
reported mismatched co-simulator port counts of 2/0 and 5/0. ngspice folds the
netlist to lower case, so the absolute path of the compiled Icarus image in the
d_cosim model lost the capitals of the corner folder's name and could not be
opened. The image is now named relative to the run folder, where ngspice runs,
and the loop bench refuses a run whose modulus words do not move.

17 Cycle slip at the start of the loop run
==========================================

The first closed-loop runs slipped a cycle at the start, and vctrl fell although
fb lagged. The three-state detector keeps the edge order that it saw while the
pump was still off, so a 4 ns lag was read as a 16 ns lead. The loop bench now
gives the reference a short notch before the compared cycle, so that the
detector sees two ref edges in a row and enters the loop in its ref-first state
whatever order it saw at start-up.

18 One Icarus co-simulation a process
=====================================

A second Icarus co-simulation in the same ngspice process (a divider stand-in
written in Verilog) stopped ngspice with "VVP simulation has already run". The
modulator holds the only Icarus instance, so the divider stand-in is built from
XSPICE gates and flip-flops.

19 Double count behind an analog-to-digital bridge
==================================================

A Verilog counter behind an adc_bridge counted two edges a clock, because the
bridge outputs an unknown level between in_low and in_high, and a rising edge
fires on both 0 to x and x to 1. Every adc_bridge in the project sets in_low
equal to in_high.

20 Transistor loop deck over its time budget
============================================

The whole transistor loop at tt_27C_1v80 took 59 minutes in CI and 33 minutes
in a run outside CI, against 20. ngspice lowers trtol from 7 to 1 as soon as a
circuit holds XSPICE devices, here the modulator's co-simulation and bridges.
The truncation error limit, not the limit of 50 steps a cycle, then set the
step, with twice the time points and a quarter of them rejected. A trtol given
in ``.option`` is overridden too, which is why a trial of trtol=14 read no
change. The loop deck now sets ``xtrtol=7``, which ngspice honours, and
``bypass=1``, and runs 100 reference cycles after the compared edge instead of
130. Over a 600 ns slice of the closed loop the time points fell from about
51,000 to 24,000 a microsecond, and the whole deck now simulates about 0.2 µs a
CPU minute.

The settings were checked on short decks before the whole run. Over 100 ns of
the ring at the preset, its edges lie within 46 ps of a run at half the step,
as they do with the old settings (47 ps). Over the first 90 reference cycles of
the closed loop, the phase error of each cycle moved by at most 40 ps (14 ps
rms) against the old settings, and the lock figures did not change.

21 Trim decision in the loop's ringing
======================================

The first TRIM tested each bit for 32 cycles and counted ``early`` over the
last 16 of them. In the logic bench, with the UP current 15 % weak, it ended two
codes from the code that balances UP and DN on the loop model's nominal test
parameters. Counting over the last 24 cycles mended that run, but the same
case on the typical parameters then ended two codes off. After each trial code the
loop rings with a period of about 40 to 60 reference cycles, and the last
cycles of a 32-cycle bit fell in the half of the ring where the feedback edge
came first. Each bit now lasts 64 cycles and counts ``early`` over its last 32,
and TRIM takes 5.1 µs of its 7 µs limit. Both runs then end within one code.

22 Preset switches at the crossings
===================================

The first three-way preset passed vmid through an LVT NMOS of 10 µm and vhi
through a PMOS of 10 µm at minimum length, with every PMOS gate held at vhi
when off. At ss, 1.71 V and −40 °C the preset from the top of the window to
vmid took 1.68 µs and the preset to vhi 1.38 µs, because both switches had
under 0.3 V of overdrive near the end of the swing. At ff, 1.71 V and 125 °C
the vhi PMOS leaked at 0 V gate drive, so vctrl rose by 25 mV within 2 µs of
releasing a preset to vlo, and the filter's admittance no longer fitted its
network within 2 %. An LVT PMOS in its place left the fit 320 % off at
tt_27C_1v80. vmid and vhi now pass transmission gates (vmid an LVT
NMOS of 20 µm and a PMOS of 20 µm at 0.25 µm, vhi a PMOS of 30 µm at 0.25 µm
and an LVT NMOS of 10 µm). Every preset settles within 1.29 µs at the slow and
cold crossing, and the step at release is at most 1.7 mV at the fast and hot
one.

23 Filter fit weighted by its smallest part
===========================================

The lpf network fit of ``benches/blocks.py`` scaled each real and imaginary
row of its least-squares problem by that row's own norm. The real part of the
C2 branch is small over most of the sweep, so its rows dominated. Once the
preset switches added about 8 fF of junction to cpout, the fit moved R2 from
19.9 to 20.4 kΩ with a misfit of 1.7 %, where a direct search found 19.9 kΩ
within 0.05 %. Both rows of a frequency are now scaled by the admittance at
that frequency, and the fit returns 19.9 kΩ within 0.003 %.

24 Loop start placed on a different divider start-up
====================================================

The loop bench places the reference from the div_out edges of a pre-run with
the pump off, and expects the main run to repeat them until the pump starts.
At ff_n40C_1v89 the first div_out cycle of the main run was 38.6 ns long where
the pre-run's was 29 ns, so the compared edge lagged by 13.7 ns instead of
4 ns and the run slipped twice. The divider's cells come up with the ring in a
state that the time steps decide, and the pre-run's reference edge at 11 ns
fell inside that start-up while the main run's did not. Both runs now hold ref
low for the first 80 ns, and the bench fails when the main run's div_out edge
is not where the pre-run put it.

25 Modulator left unknown by a late ring
========================================

The modulator's reset synchroniser is clocked by div_out, so the reset reaches
its accumulators only through div_out edges. With the amplifier-forced ring at
ss_125C_1v71, div_out first rose at 23 ns, after the reset was released at
20 ns. The accumulators stayed unknown, the co-simulation wrapper held p at
Nint, and the loop ran as an integer-N loop until the modulus check of the
bench stopped it. The loop bench now releases the reset at 80 ns.

26 Oscillator drift over temperature
====================================

At the tt process and 1.8 V one band of the first ``vco`` ran 513 to 699 MHz at
−40 °C and 862 to 1083 MHz at 125 °C, so a band chosen cold could not hold its
target hot. The tuning current came from an LVT NMOS with source degeneration,
whose threshold falls by about 1 mV/K, and the floor from a resistor to the
mirror diode, whose current rose with the falling diode voltage and the
negative coefficient of the xhigh_po resistor. The cold top of 774 MHz also
missed the 800 MHz of the range row at tt, 1.8 V and −40 °C.

Both currents are now amplifier-forced V/R forms that carry no threshold. One
amplifier forces vdd/2 onto the floor resistor. A second, with an NMOS and a
PMOS input pair sharing one load so that it follows vctrl from vdd/4 to 3vdd/4
at 1.71 V, forces vctrl onto the tuning resistor. The ring itself still runs
faster hot on a fixed current. Bias diodes of 0.5 µm against starving devices
of 0.3 µm made the mirror ratio rise with temperature, and matching their
lengths cut that drift from about 25 to 12 % at tt. The rest is offset by the
+0.9e-3/K of plain poly resistors, which lowers both currents by 14 % from
−40 to 125 °C.

Two trials were dropped on the way. P- and n-diffusion resistors, whose
coefficient is larger, stopped every transient with "timestep too small" in
their junction diodes, and LVT PMOS switches in the ring (0.35 µm, the shortest
the kit allows) turned the drift the other way with 8 % between the fastest and
the slowest band.

On the schematic at tt and 1.8 V a ``vco`` bench that loads the ring with the
divider level and runs both temperature ends read f(125 °C)/f(−40 °C)
of 0.999 to 1.032 over every band at vdd/4, vdd/2 and 3vdd/4, band spans of 34
to 39 %, and a temperature hold of 13.1 %. At ss_125C_1v71 it read 1.051 to
1.106 and a hold of −1.1 %, because band 0 tops out at 791 MHz at −40 °C and
1.71 V. A run of bands 8 to 15 at ff and 1.89 V read 0.927 to 0.947. The
ring's own drift still varies with process and supply by about 15 %, which the
resistors cannot follow, so the hold stays open.

The compensated ring is not in ``circuits/vco.spice`` yet, which keeps the
first ring. At ff_n40C_1v89 the compensated ring's lowest band reads 421 MHz at
0.40 V, so the range row that the first ring meets there would fail, and the
closed loop at that corner settled with vctrl at 0.376 V, below the control
window, and did not lock. Its netlist and that bench are commit 33c44aa of
the project's history. The bench's measurement windows were sized for the
compensated ring, and on the first ring, which runs at about 230 MHz in band 1
at −40 °C and vdd/4 at the slow process, it found too few cycles and stopped,
so ``benches/vco.py`` keeps its first form too, and ``tools/tuning.py`` holds
the hold measurement for the next bench. The next attempt must widen the slow
bands at the fast corner and follow the ring's own drift with process and
supply.

27 Loop devices in a failing model bin
======================================

The first cut of the new detector used NMOS loop devices of 6 µm at 0.15 µm.
That width falls in the kit's bin for 5 to 7 µm, whose parameters are invalid
at ff and −40 °C (a negative Pclm), and the operating point failed there with
NaN. The NMOS loop devices are now 4 and 8 µm, in 2 µm fingers, outside that
bin.

28 Unmatched pulse ends
=======================

With the first sizes of the new detector the leading side's UP or DN ended 5
to 8 ps after the closing side's, because x2, x2b and the delay node of the
closing side had not reached their rails when the reset came, and the slow
rise of the delay cell turned the shortfall into time. The gain near zero
phase read 14.8 % above the mean at ss_125C_1v71 (schematic, trim 8). The
evaluate stacks and x pull-ups are now 8 µm, the result inverters 4 µm and the
delay cell's pull-down 4 µm with a smaller gate load. About 1 ps remains, and
the deviation near zero reads 10.3 % at trim 8 and 11.6 % at the code that the
trim search reaches.

Ending UP and DN from one delayed copy of the reset was tried as well. The
closing side then had too short a window to discharge its delay node, the ends
differed by about 20 ps, and that form was dropped.

29 Switch driver edges
======================

With up_b taken from up through one inverter, the switch charge left cpout in
different shares at turn-on and turn-off, and the UP and DN sides added their
errors instead of cancelling them. Each switch pair is now driven by a pass
gate and an inverter against two inverters, so its two gate edges cross
together.

30 Dummy-node buffer
====================

A single folded stage held the dummy node 10 to 15 mV from cpout at VDD/4. An
output stage with Miller compensation then gave about 40 MHz with 4.4 dB of
peaking. The buffer now has a 0.8 pF MIM Miller capacitor and a 120 µA output
stage, which give 1 to 3 mV of offset over the window and 26 to 63 MHz of
bandwidth over VDD/4 to 3·VDD/4 and the three corners (schematic). The 50 MHz
of the plan is still missed at VDD/4 at every corner and at 3·VDD/4 at
ss_125C_1v71.

31 UP current at the slow and cold crossing
===========================================

At ss, 1.71 V and −40 °C the UP current at trim 8 reads 15.5 µA against 19.4
µA of DN (schematic), about 20 % low, and the characterisation bench at trim 8
reads a gain deviation of 17.9 % there. The likely cause is the headroom of
the UP sources when cold. TRIM would have to absorb the whole offset at the end
of its ±20 % range. The case stays open.

32 Trim trial read from the first cycle
=======================================

The sign-off bench first judged each trim trial from the first cycle after the
operating point. With cal high that cycle carries about 0.27 fC of start-up
charge at tt_27C_1v80, so trial 8 read −0.03 fC where the settled pump gives
+0.24 fC, and the bit went the wrong way. Each trial now runs a cycle at +50 ps
first and reads the zero-phase cycle second.

33 Pump settling from its operating point
=========================================

The pump reaches its periodic state slowly. At ss_125C_1v71 with cpout at
VDD − 0.40 V, on the first-cut schematic, the first cycle was 0.54 fC off and
the fourth still 0.016 fC. A gain sweep split into two transients read a 6.3 µA
increment at the joint, and static points read from the first two cycles gave
454 ps where the settled pump gives 671 ps. Each sweep is now one transient
after six settle cycles, and each static point takes one settle cycle.

34 Trim bits at the operating overlap
=====================================

With trim bits 1 and 0 first decided with cal low, the logic bench ended two
codes from balance with the UP current 15 % strong, on the typical parameters.
The loop model's divider crossing search kept its whole 1 ns step when Newton
converged from below, so about one div_out edge in 25 came 0.57 ns late,
against 8.75 ps a code at cal low. The converged estimate is now the edge time
(RV-17). The model had no fixed charge either, so TRIM saw the same balance at
both cal states. The model bench now fits the zero-phase charge of each cal
state, and bit 1 settles 64 cycles longer, because dropping cal moves the lock
point.

Driving each trial code and the code below it on alternate cycles, so that the
search ends on the nearest code, was tried in the logic as well. It toggles
every trim leg onto the shared UP mirror gate each reference cycle, which the
model cannot see, so it was dropped. The search truncates, and ends on the code
just below balance.

35 Wells of the first layout
============================

The first GDS of ``pfdcp`` matched in Magic's own extraction but not in the
sign-off extraction, where vss merged with the buffer nets. The script closed
the well of the last PMOS group a second time after the MIM capacitor, so one
n-well covered the buffer's NMOS half. One PMOS group of the DN stage had no
body tie, and the same build broke the latch-up distance rules at 117 places.
A well is now drawn only for a PMOS group, every group opens with a body tie,
and ties repeat every 12 µm.

36 Fingers off the grid
=======================

Buffer tails split into three fingers of 16/3 µm came out of the kit
generator 15 µm wide in all, and LVS read W = 15 against 16. A device is now
split into the fewest equal fingers whose width lies on the 5 nm grid.

37 Via and track spacing in the channel
=======================================

Moving the gate contacts below the row and the tracks to metal3 brought
several hundred DRC errors: metal2 enclosures at the body ties, metal2 spacing
between the source and drain via pads of one device, via2 spacing where two
landings of one net met on a track, and metal3 enclosures at track ends. The
via pads now run along the strip, landings closer than 0.45 µm share one via2
and a metal2 strap, tracks run 0.4 µm past their last landing, and nets on one
track keep 0.35 µm apart. A via stack under the MIM capacitor's top plate
failed the metal3 minimum area and was widened.

38 Wiring on the loop nodes
===========================

The first extraction put 8 to 25 fF on the detector's loop nodes against the
5 fF of the plan (a 8.7, x1 14.9, x1b 25.2 and rst 21.9 fF), on the netlist
before its sizes were fixed. Gate wires ran in metal3 over their own devices
and coupled each gate to its drain strip, the generator's metal1 on every
source and drain strip coupled strip to strip across the gate, and supply
drops crossed every signal track. Gates are now contacted below the row, no
wire runs over a device, strips stay in local interconnect with metal1 only at
their foot, and loop tracks run nearest the row. The extraction now reads a
5.4, b 4.5, pa and pb 1.6, ea1 and eb1 1.5, rp1 and rp2 1.2 and rn1 and rn2
0.9 fF. x1 (11.0), x2 (13.7), x1b (14.8), x2b (11.8), rst (16.4) and rstb
(6.3 fF) stay above the budget, because each has 11 or 12 terminals in a
one-row channel. The blind zone meets its row with them (section 1 of the
README).

39 Late end of UP and DN in the layout
======================================

With the delay cells 56 µm from the switch drivers, dl1 and dl2 carried 20 fF
against an estimate of 3 fF, and up, up_b, dn and dn_b 13 to 17 fF. UP and DN
then ended 0.84 to 0.87 ns after the closing edge at ss_125C_1v71, against the
0.85 ns that the overlap plus 0.5 ns allows, so the bench judged every gap a
miss and read a blind zone of 4.5 ns (extracted). Switches, drivers and delay
cells now stand as an UP half and a DN half, mirrored about the interdigitated
delay PMOS pair, with their nets on the first tracks. dl1 and dl2 carry 9 to
10 fF and the drive nets 6 to 8 fF.

40 Charge of the switch nodes in the layout
===========================================

At ss_125C_1v71 the extracted detector and pump trimmed to code 3 and left a
static phase error of 165.6 ps at VDD/4 and a gain deviation of 40.4 %, against
11.6 % on the schematic. At zero phase and trim 8 the extracted UP pulse
delivered 0.9 fC less than its current times its gate width and the DN pulse
1.1 fC more, so the balance with cal low lay about eight codes above the
balance with cal high, where the schematic puts them within one code. The row
is mirrored, and a netlist with the UP drive wiring copied onto the DN nets
still left four codes between them.

The cause is the capacitance of the switch nodes, which run on long tracks to
their sources (du 83 fF, of which 28 fF to cpout and 28 fF to vdum, and dd
38 fF). With their wiring taken out of the extracted netlist the two balances
lie 0.8 codes apart, and with half of it 5.5 codes apart. At VDD/4 the slow
ends of the drive edges add to it (up_b 60 ps behind up, against 10 ps on the
schematic). Device sizes changed on both sides alike did not bring the
balances closer than 7.5 codes. This is not mended. The sources must stand
beside their switches, or the steering must be made insensitive to the
capacitance of du and dd. The sources were then moved
(design failure 43).

41 Drawn detector in the loop bench
===================================

With the drawn detector extracted in every bench, the loop bench stopped at
every corner. At tt_27C_1v80 and ff_n40C_1v89 the transistor deck ran over its
1500 s limit, at 0.12 µs of simulated time a CPU minute at tt. The first cut
ran at 0.126 µs a CPU minute at tt in the next CI run, against 0.19 to 0.24 in
earlier ones, and its ff deck ran over the same limit there, so the machine's
speed on that day and the other benches sharing it set these two time-outs,
not the extracted block. The deck's guard is now 3000 s. At ss_125C_1v71
div_out in the main run drifted from the pre-run's edges from
87 ns on, by 120 ps at the compared edge, before the pump was turned on. The
two runs differ only in when ref starts to toggle, and with pump_en low the
detector still steers its switches, so the switch nodes share their charge
with cpout and move vctrl. The pump's switches must rest at the dummy node
while pump_en is low. Until that is drawn, the loop and the model run the
first-cut schematic, and the drawn block is signed off alone. The fix is design
failure 42.

42 Switches steered while the pump is off
=========================================

Design failure 41 found the drawn detector steering its switches while
pump_en was low, so the switch nodes shared their charge with cpout before the
loop was closed. The start of UP and DN now goes through a series NMOS on
pump_en (8 µm, twice the pull-down it feeds), and a minimum PMOS holds dl1 and
dl2 high while pump_en is low, so both switch pairs rest on the dummy node.
With the extracted block the loop bench then locked at every corner
(``signoff sim`` of the ``loop`` bench on the layout before the track change of
failure 43): 0 slips, step agreement 8.95, 17.87 and 29.5 % at tt, ss and ff.

43 Trim balances apart in the redrawn layout
============================================

The sources were moved beside their switches: du fell from 83 to 28 fF and dd
from 38 to 26 fF. At ss_125C_1v71 the extracted block still trimmed to code 3,
with the balance at cal high near code 2 and at cal low near code 6.4, and the
``pfdcp`` bench read 66.8 % gain deviation and 134 to 278 ps of static error
over the 30 seeds. With the model's parameters from that layout, the ``logic``
bench failed 6 of its 16 cases, all on trim: at tt the balance at cal low lay
6 to 9 codes above the one at cal high, out of reach of the last two bits.

Runs with the wiring of one group of nets removed from the extracted netlist
found no single group that closed the gap, except the nets of the delay cells
and switch drivers (dl, ds, u1, d1, upg, dng, up, up_b, dn, dn_b), without
whose wiring the two balances lay 0.7 codes apart. Their wiring had different
neighbours on the UP and DN sides: dl1 ran beside upg and u1, dl2 beside dn,
dng and d1. Each UP net now shares its track with its DN counterpart, mirrored
about the delay PMOS pair, so both sides see the same neighbours; x1b and x2b
run apart with the vdd track between them (they had 10.6 fF between them when
adjacent); the arbiter inputs moved below the supplies, and x2 away from x1.
The gap at ss fell to 1.4 codes, and at tt the fixed charge with cal low to
0.22 fC, but with cal high it stays 5.6 fC, so the balances still lie 2.8 to
3.9 codes apart at tt, and the ``logic`` bench failed 4 cases. Doubling the
switch drivers gave 7.8 fC with cal high and was taken back.

TRIM now decides bit 3 with cal high and bits 2, 1 and 0 with cal low, so the
cal-low bits reach a balance up to seven codes from the one at cal high, and
the ``pfdcp`` bench's search follows it. All 16 ``logic`` cases pass with the
parameters of this layout. A balance at cal low on the other side of code 8
from the balance at cal high is still out of reach, and bounds the result to
code 7 or 8 (a known-answer test in ``tests/test_qphi.py``).

44 Gain peak near zero phase, extracted
=======================================

On the extracted block the charge rises up to 1.9 times faster than the mean
gain within about 150 ps of zero phase, where the schematic stays within 7 %
(``pfdcp`` bench, qphi_mid at ss_125C_1v71). The pfd_gain_flatness row reads
66.8 % on the layout of failure 43 and 74.1 % after its track change. The
loads of x1b and x2b, the delay cells' inputs, are the largest single cause:
without their wiring (31 and 37 fF) the deviation reads 32.8 %; without the
drive nets' wiring 31.0 %; without any wiring 9.3 %, as on the schematic. The
likely mechanism, not isolated by a run, is that the starts of UP and DN are
slow under these loads, so the two switch transitions overlap near zero
phase. The inverters that drive x1b and x2b were then doubled (8 and 4 µm), and
the delay cells' pull-downs with them (8 µm, and 16 µm on pump_en): the peak
fell to a broad rise of about 1.25 times the mean gain within 200 ps of zero,
and the row reads 28.6 % at ss_125C_1v71 (``signoff sim`` of the ``pfdcp``
bench at the commit that made the change). Tripling the inverters gave 27.4 %
in a run on the edited netlist, so the drivers are no longer the limit. The
loop bench's step agreement at ss_125C_1v71 moved from 34.0 to 20.3 % with
this change. The
rest is not mended; short wires to the delay cells, or cells next to the first
stages, are the next step.

45 Trim range under mismatch, extracted
=======================================

Over the 30 seeds at tt_27C_1v80 the extracted block's balance at cal low
spread from below code 0 to above code 8, and 4 seeds ended TRIM at code 0,
where the sequencer stops in FAILED; the other 26 left 112 to 310 ps of static
error, worst at VDD/4 in each. With the stronger x1b and x2b drivers of design
failure 44, 1 seed ended at code 0 and 29 left 139 to 279 ps. The cause is not
isolated by a run. The likely
one is the mismatch of the separate UP and DN delay cells, since about 9 ps
between the ends of UP and DN is one code at cal low. This is not mended; one
delay that ends both pulses would remove it.

46 Modulator stage of one 20-bit addition
=========================================

The first pipelined ``mash111`` added one whole 20-bit accumulator a stage, and
p followed the unpipelined form three ``div_out`` cycles later. Its adders
missed the 5.7 ns ``div_out`` period by 0.36 ns. That figure is from a synthesis
outside the project, before placement: Yosys with read_slang, ABC mapping to
sky130_fd_sc_hd at ss_100C_1v60 with ``vt_ramp`` and ``mash111`` kept as their
own modules, and OpenSTA with ideal clocks and a 5 % late derate. Each
accumulator now adds its low ten bits on one edge and its high ten bits, with
the low half's carry, on the next. The worst ``div_out`` setup slack then reads
+0.96 ns in the same synthesis, and p follows the unpipelined form four cycles
later.

47 Divider domain stretched by flat synthesis
=============================================

Synthesised flat, the modulator of design failure 46 read −3.4 ns in the same
timing, although one 20-bit adder alone maps to 4.4 ns. ABC's area recovery
lengthens every path of a module up to its longest one, and the reference
domain's sequencer, about 8 ns deep and well inside its 20 ns period, set that
length for the ``div_out`` adders too. With ``vt_ramp`` and ``mash111`` kept as
separate modules through synthesis, each is mapped against its own longest path
(design failure 46). Both modules now carry the keep_hierarchy attribute, so a
flat synthesis keeps them too. Extracting full adders into the kit's fa and ha
cells made a lone 20-bit adder 8.6 to 9.6 ns at the same library, and with it
even a ten-bit half of ``mash111``, synthesised alone, misses by 0.11 ns. That
is not mended in the RTL, and the adders must be left to ABC.

48 BAND counts moved by a later decision
========================================

In a first cut the band product of each count was formed after the count, and
the search acted two cycles later. Every later count of BAND then started later,
and a count of a free-running oscillator can move by one with the position of
its window. At N = 12.3 the search chose band 5 instead of 4, so the ``logic``
bench's chained_retargets_3pct started from 11.88 instead of 12.54 and
chained_retargets_3pct_from_channel reran BAND, both cases still passing.
BAND now acts in the cycle a count ends, as before, against thresholds found in
advance by a serial divider (``doc/registers.rst``, section 5). The model gives
the same counts, bands, trims and pump codes as the previous logic at N = 8.3,
12.3, 12.5 and 15.8, and the ``logic`` bench prints the same bands, trims, pump
codes and retarget windows.

49 Model controller never reset
===============================

The Verilated controller started from zero-initialised flip-flops. Verilator
acts on an asynchronous reset only at its falling edge, the model held rst_ni
low from the start, and the synchronised resets of both domains never fell.
The multiplexer that forced ``p_o`` to 12 during reset hid this until ``p_o``
came straight from its flip-flop: the model's divider then ran at modulus 5
for the first cycles of BIAS and the count at vlo moved by one (117 instead of
118 at N = 12.5). The model's controller now runs both clocks for three cycles
before it asserts the reset, so every flip-flop starts from its reset value, as
a reset does in silicon.


50 Logic through the stock flow, first pass
===========================================

The controller as it stands went through the stock flow on sky130hd
(``signoff sim`` of the ``flow`` bench at 03a8a36, in a clean clone) and was
timed on the routed layout with the flow's extracted parasitics and a 5 %
derate. Routing ends with no violation and hold is met at both corners, but
setup misses at the slow corner (ss_100C_1v60) in three places:

* the modulator's chained additions, from ``u_ramp.word_q`` to
  ``u_ramp.u_mash.p``, at −12.4 ns on the 5.7 ns div_out period (RV-14);
* BAND's products, from ``u_seq.count_lo_q`` to ``u_seq.best_gain_q``, at
  −8.4 ns on the 20 ns reference period (RV-15);
* the held word into the div_out domain, from ``u_seq.word_o`` to
  ``u_ramp.step_q``, at −5.6 ns against its 5 ns crossing bound.

The last was not in the review. The div_out domain subtracted its own word
from the incoming one before any flop, so the 26-bit subtraction lay inside the
crossing. The fast corner (ff_n40C_1v95) met every bound, with 0.20 ns of
setup slack left on the modulator.

The pipelined modulator and the threshold BAND of design failures 46 to 48 mend
the first two, and the ramp now takes the incoming word straight into its
registers, which mends the third. The ramp registers step every second div_out
cycle and are timed as two-cycle paths, and the adders are left to ABC
(``ADDER_MAP_FILE`` empty), as design failure 47 found. The same flow bench
(``signoff sim`` at the commit that carries this entry) then reads 0 violations,
+0.267 ns of setup slack at the slow corner on the modulator and +0.147 ns of
hold slack at the fast corner, and p settles 3.50 ns after div_out at the slow
corner.

The first run also spent about 4 CPU minutes in last-gasp setup repair after
global route, with some 1,100 moves on the modulator's path and no gain, so
last-gasp repair is skipped. At 40 % utilisation and a placement density of
0.60 the detailed router then took 17 CPU minutes clearing met1 shorts, and
the whole flow 26 to 29. At 30 % and 0.40 the flow takes 16.5 CPU minutes
(9.2 minutes on two threads) with the same timing.

51 Output duty skewed by corner
===============================

The first ``outbuf`` (three inverters, P/N 2.3 to 2.4, a 0.7 µm first NMOS, a
fan-out of three) put clk_out at 51.13 to 53.69 % at ss_125C_1v71 over the 30
seeds of the ``duty`` bench (mean 52.19 %, σ 0.75 %), and at 48.99 and 46.43 %
in the nominal runs at tt_27C_1v80 and ff_n40C_1v89. The duty_high row held by
0.3 %. The ring output itself reads 49.78, 51.42 and 53.11 % in the nominal
runs, and the chain inverts it, so the ring alone would give 50.22, 48.58 and
46.89 % at clk_out.

The split by stage comes from the nominal final deck of each corner, rerun
outside ``signoff`` with every outbuf node saved (schematic). The table below
gives each stage's share of the clk_out duty, in percent, on the first design.

=====================  ============  ===========  ============
Stage                  ss_125C_1v71  tt_27C_1v80  ff_n40C_1v89
=====================  ============  ===========  ============
Ring output, inverted  50.22         48.58        46.89
First stage            +1.50         +0.34        −0.51
Second stage           −0.10         +0.55        +0.74
Driver                 +0.63         −0.48        −0.65
clk_out                52.25         48.99        46.47
=====================  ============  ===========  ============

Every inverter here has a higher threshold and a weaker pull-down, relative to
its pull-up, at ss and 125 °C than at ff and −40 °C (DC runs put the first
stage's threshold 37 mV above vdd/2 at ss and 55 mV below at ff). The first
stage sees the ring's 108 to 138 ps edges, so its skew is the largest, and it
adds to the ring's own skew over the corners. Only the middle stage enters with
the opposite sign. Its fall and rise delays at ss were 70.3 and 69.1 ps, at tt
50.9 and 57.9 ps, at ff 39.0 and 48.3 ps, too fast to offset the rest.

The first fix made the middle stage small (0.5 and 1.15 µm) against a driver
of 6 and 14 µm, so its slow edges carry a corner skew that cancels the others.
Probe runs at the nominal control levels read 49.5 to 50.0 % at all three
corners, but over the 30 seeds at ss clk_out spread from 48.08 to 53.53 % (mean
50.30 %, σ 1.30 %), because the mismatch of so small a stage acts on edges of
about 220 ps (20 to 80 %) at ss. The outbuf's own share had a σ of 1.39 %, the
ring output's 0.67 %. The middle stage was widened
to 0.6 and 1.4 µm (design failure 52).

52 Middle stage mismatch
========================

With a middle stage of 0.6 and 1.4 µm and a driver of 8 and 18 µm, the 30 seeds
at ss_125C_1v71 read 48.44 to 52.99 % (mean 50.22 %, σ 1.08 %), still wider
than the ±2.5 % aimed at, with seed 17 the highest as before. Probe runs over 12
seeds at fixed control showed that σ falls and the corner centring worsens as
the middle stage grows. The middle stage is now 0.7 and 1.6 µm, and the first
stage's P/N was lowered from 2.3 to 1.9 (0.8 and 1.5 µm, the same gate area)
so that its threshold lies about 20 mV above vdd/2 at ss instead of 37 mV. This
removes a fixed share at ss and some of the skew, so the wider middle stage
still centres the corners.

53 Transient operating point stalled at ff
==========================================

The duty bench holds the ring with en for the operating point, and ngspice
finds it only by its transient operating point at ff_n40C_1v89, even with the
first ``outbuf``. With the driver PMOS of 18 µm drawn as four fingers, the first
run of the bench at that corner (band 0, cpout 0.945 V) did not finish in five
minutes, where it normally takes 11 s, under the ``signoff`` settings. The same
deck finished under a plain ngspice start-up file, and the stall followed the
``ng_nomodcheck`` setting, so it is a numerical trap and not a fault of the
circuit. Two fingers of 9 µm ran every ff run in seconds. A trim of that
device to 17.5 µm, meant to lower the ss mean by about 0.3 %, stalled again at
the third run of the ff bench and was dropped.

The design kept reads 48.89 to 52.56 % over the 30 seeds at ss_125C_1v71 (mean
50.34 %, σ 0.82 %), with seed 17 just above the 52.5 % aimed at, and 49.34 and
47.82 % in the nominal runs at tt_27C_1v80 and ff_n40C_1v89. The ``loop``,
``model`` and ``power`` benches at ff_n40C_1v89 and the ``loop`` bench at
ss_125C_1v71 ran to the end on this design (one ``signoff sim`` run each), so
the stall has not been met outside the duty bench. A later change of size can
meet it again there.

The table below gives the stage shares of the design kept, in percent, from the
same probe runs as the table of design failure 51 (schematic).

=====================  ============  ===========  ============
Stage                  ss_125C_1v71  tt_27C_1v80  ff_n40C_1v89
=====================  ============  ===========  ============
Ring output, inverted  50.21         48.58        46.89
First stage            +0.55         −0.30        −0.85
Second stage           −0.34         +1.95        +3.28
Driver                 −0.22         −0.89        −1.41
clk_out                50.20         49.34        47.91
=====================  ============  ===========  ============

54 GAIN failure hidden by half-count ranges
===========================================

Once BAND formed each end of the band's range from 2·count + 1 half counts,
the testbench of the band search (``tests/tb_band.sv``) no longer reached the
GAIN failure. Equal counts at vlo and vhi now give a range of a single odd
number of half counts times Nint, which holds no whole multiple of 256, so no
integer modulus lies inside it and the BAND failure was raised first. The gain
test now comes before the range test, so a band without gain reads GAIN again,
and a table with every band too slow was added to the testbench's cases to
keep the BAND failure covered.

55 Retarget of 4 % outside the drift guard
==========================================

With the retarget guard at 21/256 (8.2 %), the logic bench's retarget from
12.9 to 13.416 (+4 %, across an integer) runs BAND again and does not settle
within 10 µs (logic bench, tt_27C_1v80, model, at d36fd05). There BAND takes
band 4 for 12.9 with a vhi count of 151, so the window ends at
(303·12·235/256)/256 = 13.035, below the target.
The first ring's bands span about ±13 % about their centres, where the 8 %
guard with a 4 % retarget from a channel 3.5 % off a centre needs a span of at
least 40 %. Nothing in the logic can recover it. The case stays in the logic
bench as a miss until the ring's bands span 40 %.

57 Pump decks of the model bench
================================

The model bench ran its eleven held pumps in one transient, and the two pumps
loaded by the filter were first added to the same deck. On the shared 8-core
host that deck took 784 s at tt_27C_1v80 (ngspice under reltol 1e-5 with KLU
and the step free to 1 ns), where the same pumps four to a deck took 472 s, so
the pumps now run four to a deck and the loaded pair in a deck that ends after
its cycle. Those settings had read the held charges within 0.1 % of the 50 ps
cap at reltol 1e-4 (two pumps over three cycles at tt_27C_1v80), but at
ff_n40C_1v89 the operating point of a deck of four failed with and without KLU
(gmin and source stepping both failed). At reltol 1e-4 it holds, so the decks
keep the earlier 50 ps cap and reltol 1e-4. All runs were made on the model
bench's own decks outside CI, on the schematic with the extracted detector.

58 Agreement at tt after the band table, pole and loaded pump
=============================================================

With the five-level table and its local slope, the tuning pole and the loaded
pump charge, ``loop.step_error_pct`` read 20.91 % at tt_27C_1v80, against 9.9 %
with straight lines through three points. The comparison was replayed from
Python on the transistor record of a ``loop`` run of the same design at
dcfac04 (its window means equal those of the CI run), with the parameters of
``make params`` at c2d45f8. Over the first four cycles the transistors' error
falls 0.69 to 0.73 ns a cycle and the model's 0.82 to 0.99 ns. Neither the
pole (131.7 MHz, 0.3 % of the figure when removed) nor an added 0.15 or 0.3 pF
at cpout (21.46 and 22.03 %) closes the gap. The ff record shows why: its
vctrl falls from 906.9 to 902.3 mV over the first 40 ns from the compared edge,
through two UP pulses of 4 and 3.3 ns, while its error falls about 0.7 ns a
cycle, so the transistor ring runs about 3.5 % above the target from the start
with vctrl near its preset. That offset comes from the loop deck's start, not
from the loop's response, and the review's RV-25 (the ring's filtered bias
still settling when the deck starts) is the likely cause. The loop deck has
to start the filtered node from a pre-run before the model can be judged
against it; that deck is not part of the model.

59 Band groups measured during the ring's start-up
==================================================

The band table was first measured in groups of four bands a run, each run
starting its ring 3.8 ns before the first slot. At ff_n40C_1v89 the loader
then refused the table, because bands 4, 8 and 12, the first band of their
runs, fall by more than 0.05 % from 0.40 V to VDD/4, and band 15 read
437.5 MHz at VDD/2 where the loop bench's loaded pre-run read 422.6 MHz (model
bench at c2d45f8, schematic with the extracted detector). The ring's filtered
bias is still settling in the first tens of nanoseconds (the plan's review,
RV-25), so every slot measured early in a run reads fast. A diagnostic replay
on that table with the three bottom points set level gave 102 % at ff, the
model's ring running about 3.5 % above the target at the preset. The fix is
a start-up before the first slot of each run that the fixed bias settles in:
the first slot of every band run now starts 8 ns later (``START_SETTLE``), and
the ff table measured so reads every band rising from 0.40 V to VDD − 0.40 V
and passes the loader (model bench at ff_n40C_1v89 outside CI, schematic with
the extracted detector).

61 Bias mirror noise counted at the full oscillator gain
========================================================

The noise bench first referred every generator of the V-to-I and the bias
mirrors to vctrl through its gain to pbias, and turned it into phase noise with
the full K\ :sub:`vco`. A generator in the pbias mirror moves pbias alone, whose
gain at tt_27C_1v80 and band 11 is −587 MHz/V against 2959 MHz/V at nbias, so
its power was counted about 25 times too high, and the oscillator read
−78.0 dBc/Hz at 1 MHz at 415 MHz. The plan's review, RV-19, found it. The
bench now measures the frequency gain of nbias and of pbias in its pre-run and
takes K\ :sub:`n`·v(nbias) + K\ :sub:`p`·v(pbias) as the output of the
``.noise`` run, so each generator is weighted by where it moves the two nodes.
The same point reads −80.7 dBc/Hz (``make noise`` at e12c1dc, schematic).

62 Poly resistor bodies silent in .noise
========================================

The body of the kit's ``res_xhigh_po`` is a voltage-dependent behavioural
resistor, and ngspice gives it no noise, so the V-to-I's degeneration and floor
resistors added nothing to the oscillator's noise. Only their 110 Ω heads were
counted. The bench now reads each poly resistor's operating-point resistance
through a 0 V source, and adds 4kT/R at the corner's temperature through the
resistor's own AC transfer to the output, in place of ngspice's generators in
that instance. At tt_27C_1v80 the two resistors read 32.8 and 20.1 kΩ and add
−104.8 dBc/Hz at 1 MHz at 415 MHz (same run). In the pump's bias, whose
``res_high_po`` bodies are noisy in the combined models, the bench's sum equals
ngspice's own within 0.01 %.

63 Model agreement lost at 790 MHz
==================================

The loop bench at N = 15 + 838861/2^20 (``loop790``, ss_125C_1v71, schematic
with the extracted pfdcp, commit 0ba167a) locked on transistors, with a settle
time of 0.32 µs on 8-cycle means and a last window of 0.019 ns. Its comparison
with the model read 59.5 % against the 20 % of the agreement row. The
transistor error falls from 4 ns to −3 ns in eight cycles and stays within
0.5 ns on 8-cycle means after 16 cycles, while the model's 8-cycle means climb
to 2.4 ns around cycle 30 and take 90 cycles to come back.

The loop runs band 0 at that corner with a preset of 0.941 V, 86 mV above vmid.
The model's band table for the corner holds three points (0.40 V, vmid and
1.31 V), measured with device bypass on. It reads band 0 at 761.6 MHz at vmid,
against 770.1 MHz in the loop bench's loaded pre-run, and a line from vmid to
1.31 V gives 199 MHz/V against 230 MHz/V measured about vmid. The model's ring
therefore runs near 779 MHz at the preset instead of 790 MHz, and its loop must
move vctrl by about 56 mV, which is the slow hump. The 415 MHz run presets
within 50 mV of vmid, where the table is closest to the transistors.

The fix belongs to the model bench's band table, as the architecture's model
and verification sections ask (five points, the local slope at the preset and
no device bypass). The table is now built so, and CI prints agreement_790 at
ss_125C_1v71 from it.

At tt_27C_1v80 (same bench and commit) the loop also locked, with a settle
time of 0.68 µs, and the comparison read 25.9 %. There the preset lies at vmid
and the worst window is the first undershoot, −0.88 ns on transistors against
−1.92 ns in the model, so the model's loop rings harder than the transistors.

64 Comparison's block runs with too few divider edges
=====================================================

The loop bench's comparison first measured the held band alone in runs of one
slot of 11 to 19 ns after the start-up, so a run at divider modulus 6, 12 or
18 saw one ``div_out`` edge with a clear clk fall, where the divider delay
needs three. The block runs failed after the deck, and the check run of
``.ci/run`` at ac444df printed no ``loop.step_error_pct`` at any corner. The
delay levels' runs of a held band now last four divider periods at the band's
frequency from the loop's pre-run, taken at half, 0.85 and one times that
frequency at 0.40 V, VDD/2 and VDD − 0.40 V.

65 Band table levels on different divider moduli
================================================

At ff_n40C_1v89 the loader refused the table of the model bench, because
band 8 fell by 0.054 % from 3·VDD/4 to VDD − 0.40 V (739.42 to 739.02 MHz,
model bench at ac444df, schematic with the extracted detector). The ring is
nearly flat there, and the two levels ran with the divider at moduli 8 and
18. Rerun alone on the same deck, band 8 at 3·VDD/4 read 739.42 MHz at
modulus 8 and 736.03 MHz at modulus 18, so the divider's modulus moves the
ring by about 0.5 %, more than the rise between the two levels (739.02 MHz
at VDD − 0.40 V on modulus 18, +0.41 %). The close pairs of levels, 0.40 V
with VDD/4 and 3·VDD/4 with VDD − 0.40 V, now share their modulus (6 and 18),
and VDD/2 keeps 12, so the three moduli still give one delay for each count
of active cells. In the loop the modulus changes every cycle, so this
dependence is also a source of modulus-dependent phase steps that the model
does not carry.

66 Divider operating point at ff without device bypass
======================================================

With device bypass off (RV-18), the divider bench's deck at ff_n40C_1v89 found
no transient operating point: dynamic gmin, true gmin and source stepping all
failed at the analog-to-digital bridge on ``div_out`` (``signoff sim`` of the
divider bench at 6989423, schematic). The same deck found it with bypass on, and
with bypass off and ``rshunt=1e12``, with KLU or without. A 1 TΩ resistor from
every node to ground gives the TSPC cells' floating nodes a DC path, and with a
node's few femtofarads its time constant is about a millisecond, against the
bench's 0.74 µs. The
calibration deck, which measures the ring's top frequency, also runs with
bypass off; its period read 17.0256 and 17.0258 ns with bypass on and off.
The loop bench's pre-run at ff_n40C_1v89 failed its operating point the same
way (same commit). With the shunt the 415 MHz pre-run found it, but the
790 MHz pre-run at the same corner failed gmin and source stepping, and
ngspice's transient op then dropped the filter's ``.ic``: vctrl started at
0.450 V instead of the 0.897 V preset, and the bench stopped because no
``div_out`` edge fitted its start sequence (89416c9). The same deck without the
shunt held the preset. The shunt left the divider bench's TSPC cells in a
state that never toggled, so that bench now starts from every node at 0 V
instead (``uic``) and counts every cycle right at ff. The loop bench runs a
1 ns probe of each deck first, with no aid and then with the shunt, takes the
first whose start holds the preset within 1 mV with no transient op, and
checks the whole run's start again; ``tests/test_loop_start.py`` covers the
order and the refusals.

67 Agreement on the live comparison, and the lag in the 790 MHz band
====================================================================

With the held band measured beside the deck (design failure 64) and the close
pairs of table levels on one modulus (design failure 65), the loop bench's own
comparison read 22.25 % at tt_27C_1v80 and 23.35 % at ss_125C_1v71 in a
clean-clone check of ``.ci/run`` at c8da363, and 17.51 % at ff_n40C_1v89
(``signoff sim`` at 89416c9), against the row's 20 %. At 89416c9, whose decks
started with a 1 TΩ shunt on every node, tt read 19.86 %. At 790 MHz the same
check read 11.80 % at ss_125C_1v71, which meets the row. The worst window is the first: over the
first four cycles the model's error falls 0.83 to 1.0 ns a cycle at tt against
the transistors' 0.70 to 0.73, so its response to the pump's first kicks is
still about 35 % too strong, as RV-45 found at ff. The tuning pole (121.8 MHz
at tt) and the loaded pump charge do not close it. This is the third recorded
attempt after design failures 58 and 63, and the row stays on the pending list
with these figures.

The 790 MHz run at tt_27C_1v80 (89416c9) locked with a settle time of 0.32 µs,
but its comparison stopped: the vctrl steps that fit the tuning pole in its
band 1 gave time constants of 4.4 and −0.8 ns after the step up and down,
where a single pole needs both positive, and 80 cycles a line in place of 40
gave 3.8 and −0.7 ns. The ring at 790 MHz does not follow a single pole after
a downward step. The model bench fits its one pole in the band nearest
415 MHz, so the comparison now does the same at both ratios, and a comparison
that fails prints its reason and no figure while the lock figures stand.
With the lag measured in the band nearest 415 MHz (11 at tt, 15 at ff),
``make loop790`` at 6b008df read 16.29 % at tt_27C_1v80 (locked, settle
0.68 µs, deck 1447 CPU s) and 15.18 % at ff_n40C_1v89 (locked, settle 0.66 µs,
deck 1699 CPU s), both inside the row.


68 KLU and the loaded pump deck at ff
=====================================

The benches' decks were moved to ngspice's KLU solver to shorten CI. On the
decks of the clean-clone check of c8da363 (schematic, detector extracted),
rerun outside CI, KLU read the
``duty`` deck, the ``power`` bench and the ``vco`` bench as the default solver
did (frequency and duty within 1e-8, power 2.3832 mW both, band frequencies
within 0.02 %) and the ``pfdcp`` bench at ss_125C_1v71 within 0.06 ps of
static error and 0.27 points of gain deviation, and its samples 1 and 2 at
tt_27C_1v80 within 0.21 ps, in 4 to 25 % less CPU time.
The model bench's pump decks at ff_n40C_1v89 agreed within 0.2 % on the held
charges, but the deck that loads the pump with the filter read the UP charge
at +4 ns as 74.7 fC with KLU and 80.7 fC with the default solver, at reltol
1e-4 and 1e-5 alike; the DN charge at −4 ns moved 0.6 %. The cause was not
found; a state that the operating point leaves open in the detector or in the
stopped ring on vctrl would give two solvers two answers. The model bench's
pump decks keep the default solver, and the loop comparison with them, so
that the loaded charge stays the one that the recorded comparisons used.

69 Starving devices of ten times the first ring's area
======================================================

The rebuilt oscillator was first drawn with starving devices of about ten
times the first ring's gate area at L = 1 µm (NMOS 38 + 16 µm and PMOS
76 + 32 µm a stage, fixed and tuning parts) and switches of twice the first
ring's width. At tt, 1.8 V and 125 °C, band 8 settled into a small swing near
1.8 GHz around mid-rail (ring1 0.87 to 0.92 V) and out never toggled. Runs with
ideal bias currents showed the cause. The channel and junction charge of so
large a starving device on psource and nsource is as large as the charge that
swings the ring node. While a switch is off, its starving device runs on into
triode and charges that node toward the rail, and the charge is dumped on the
ring node when the switch closes. The starving devices then conduct almost all
the time, the frequency follows the switches more than the current (exponent
0.13 to 0.36 of the fixed current), and the bands span only 10 to 35 %
between VDD/4 and 3·VDD/4. Smaller switches removed the mid-rail mode but left
the spans narrow.

The ring now has twice the first ring's width, capacitance and current. Its
starving devices are 24 + 12 µm (NMOS) and 48 + 24 µm (PMOS) at L = 0.3 µm,
with even fingers and the drains inside, which halves the drain charge on
psource and nsource, and its mirrors share that length. Drawn with ideal
currents, that ring ran full swing at every process at both temperature ends
and both supply ends, with bands spanning 42 to 60 %. The gate area is twice
the first ring's, not ten times, so the ring devices' flicker falls by the
doubled ring, not by the larger area.

70 A Vgs/R share that does not follow process
=============================================

The fixed current was planned as V/R plus a Vgs/R part from a device of the
ring's own flavour and length, whose share would follow process. A Vgs/R loop
around an nfet_01v8 of 4/0.15 µm with res_high_po resistors, summed with vlo
forced onto a res_high_po resistor, gave f(125 °C)/f(−40 °C) of the current
of 0.926 with no Vgs/R part and 0.767 with half of it, at tt, ss and ff
alike within 0.01 (.op sweeps at each process and its supply). The ring with
ideal currents, for its part, ran 10 % faster hot at tt, 18 % at ss and 6 %
slower to 2 % faster at ff. No share of Vgs/R follows that spread, and the
loop needed 5 pF of compensation and a start-up kick. The fixed current is
now vlo forced onto res_high_po and res_generic_po in series, which lower it
by about 10 % from −40 to 125 °C, the middle of the three processes' needs.
The drift left at ss and ff is covered by the wider bands in the hold figure.

71 Fixed bias settling after en
===============================

The filtered fixed bias took 0.8 µs to reach 34 µA at tt with the 10 pF
capacitors charged by the reference current alone, so BAND would have counted
on a ring 0.1 to 8 % slow. Three faults followed in turn, each found with a
transient of the ring and its bias after en (draft decks, tt, ss and ff).

* Copies of the reference current that scaled the diodes up during a
  precharge loaded fix_gate with about 110 µm² of gate. The V/R loop then
  rang at fix_top, ±60 mV. The precharge current now comes from a resistor
  through a switch, and fix_gate carries only its four copies.
* A 2 µm NMOS bypass across the filter resistor conducts weakly at nfix,
  0.84 V, at ss, 1.71 V and −40 °C, and the current read −6.8 % of final at
  1 µs. The bypass switches are 24 µm with a half-size dummy each, and a
  second timer starts when the precharge ends, so the bypass holds for as long
  again.
* With 17 pF on each filtered node, the ring's switching moved the fixed
  current by 0.07 % over the 2 µs of the loop bench's comparison at tt (the
  current relaxes from its operating point to its value with the ring
  running), against the 0.05 % the loop decks allow. The capacitors are now
  about 34 pF and the filter resistors 200 kΩ, which halves that offset and
  keeps the corner at 23 kHz.

72 Benches that started the ring with en
========================================

The loop bench's band pre-run, the duty and power benches and the model
bench's oscillator runs raised en at 1 to 2 ns and read the ring from 40 ns
on, while the fixed bias still charged. At tt the band sweep read bands 2 to 5
at 436 to 443 MHz, band 8 was chosen at 334.6 MHz with 347 MHz/V, and the
loop's pre-run found no div_out edge that fitted its start sequence. The
benches that measure a frequency now start from the operating point with en
high, where the filtered nodes hold their final values, and start the ring by
initial conditions on its three nodes. The loop's band pre-runs are the
exception: in the clean-clone check of a0ed3de the operating point with en
high failed gmin and source stepping in the loaded pre-run at ff_n40C_1v89 and
fell back on a transient operating point that had not ended after 42 CPU
minutes, so those runs raise en and start their first band slot 1.3 µs
later, when the fixed bias is within about 0.2 % of final. The vco bench
prints the settling after en from its own run.

73 False operating points of the tuning amplifier
=================================================

At ss_125C_1v71 the loop bench's band sweep read band 10 at 511 MHz at
vmid + 0.15 V, where the same ring ran at 409 MHz in a deck that differed only
in the source of en. The transient's operating point had put the tuning
amplifier's PMOS pair tail at 8.5 V and its load at 6.4 V, a solution that no
circuit can reach. Its input pair had its bulk on the tail, which left the tail
node without a path that the solver could hold. The pairs of the tuning and
fixed amplifiers now have their bulk at vdd, which cost about 0.1 V of input
range and no dead zone in the window, and the sweep read 407 MHz. A plain
``.op`` of the oscillator at ss, 125 °C and vdd/4 still returns a point with
the tail far outside the rails, while the transient from the same netlist
runs at the expected rate, so an operating point of this amplifier is not to
be trusted without a transient behind it.

74 vco bench windows after a large control step
===============================================

The vco bench's control levels are 0.40 V, vdd/4, vdd/2, 3·vdd/4 and
vdd − 0.40 V, so vctrl steps by up to 0.45 V between two windows. At tt
(``signoff sim`` at 16c9fc7) band 0 at 0.9 V read 958.9 MHz in the first half
of its window and 1000.1 MHz in the second, and the bench stopped, because
the tuning amplifier was still slewing 3 ns after the step. Each window now
waits 60 ns for each volt of the step before it, on top of one and a half
periods. The same run read band 0 at vdd/2 at 993.4 MHz and band 15 at
357.9 MHz at tt from the bench's pre-run, which now sizes the windows and the
time step at each temperature; no whole run of the bench has ended since.

75 Transient operating points that never ended
==============================================

The project's CI of 35ce507 did not finish within its 120 minutes. In the
clean-clone check of a0ed3de here, the model bench's first oscillator run at
ff_n40C_1v89 (bands 0 to 3 at vdd/2, the ring held by its ``.ic`` under the
whole divider) failed gmin and source stepping, fell back on ngspice's
transient operating point at 05:32 and had not left it at 06:45; the loop
bench's loaded band pre-run at the same corner did the same. A short deck of
that run's netlist showed the cause: a plain ``.op`` of it converges through
the transient op in seconds, and with the divider's input stage alone in
place of the whole divider gmin stepping converges, but with the ring's
``.ic`` held and the whole divider the transient op runs on without end. With
1 TΩ from every node to ground (``rshunt=1e12``, a time constant of about
1 ms on a node's 1 fF) source stepping converges, and the ring then ran at
the rate it ran under the input stage, within 0.01 %. The model bench's
oscillator runs and the noise bench's ring runs now carry that shunt, and the
loop bench's band pre-runs again start from an operating point with en high
under it. The loop decks try the plain start, then 1 TΩ, then 10 GΩ (10 µs
on 1 fF, 0.2 nA at vdd): at ff_n40C_1v89 the loop's pre-run fell back on the
transient op with the first two and converged by gmin stepping with the
third, its start holding the filter's preset of 0.669 V. Every such run
now stops as soon as its log shows the transient op (``tools/spicewatch.py``),
so that a start the bench could not use fails in seconds, not after the
bench's time limit.

76 Oscillator runs slowed by the whole divider
==============================================

With the rebuilt ring, one band of the vco bench took 43 CPU seconds at tt
under the whole divider and 21 s under the divider level's input stage (its
first two cells, the gates on clk and clk's wire), which moved the ring by
under 0.01 % at each of the five control levels of band 8. The divider made
the vco bench, the model bench's oscillator runs and the duty bench about
twice as slow as their rings alone, and with three temperature sweeps and the
5 µs settling run the vco bench would have taken about 50 CPU minutes at tt.
These benches now load the ring with the input stage
(``benches/divider_input.spice``); the model bench keeps the whole divider in
the runs that time div_out, and the vco bench checks the input stage against
the whole divider at band 8 and vdd/2 at every corner and fails above 0.1 %.
Its decks run side by side, each window waits 40 ns a volt of control step
(in a copy of the bench's band 8 deck at tt, outside CI, band 8 settled to
0.2 % within 11 ns of a 0.45 V step). In the
clean-clone check of c558491 the bench took 1753, 1204 and 1995 CPU seconds
of ngspice at tt, ss and ff.

77 The clean-clone check of 48fe392
===================================

The check of 48fe392 here (73.8 minutes wall, 451 CPU minutes, exit 2) ran
every bench to its end, none in a transient op, but five faults of the
benches stopped rows:

* The noise bench's pump deck wrote its prints and ngspice's notes into one
  log, and a note landed mid-line in ``pump1_bias_rh0 = …``, so the model
  bench at tt stopped and the pump fault's row had no figure. The noise and
  vco benches now keep stdout and stderr in files of their own and join them
  after the run; a unit test plants a note mid-print.
* The model bench's step cap for the two upper control levels assumed at most
  1.3 times the VDD/2 frequency; at ff band 12 ran 1.31 times as fast at
  vdd − 0.40 V. The margin is now 1.45.
* The divider delay at ss for loop790's comparison was 810 ps at a 1078 ps
  period at vdd − 0.40 V, just past the three quarters of a period within
  which the delay fit takes a div_out edge as started by the last clk fall.
  c558491 widened that to 0.85 of a period, which let an edge 0.15 period
  before the next fall count as unambiguous; that was reverted, and the
  model bench now times the divider at the three lowest control levels,
  where the ring is slower (1307 ps at vdd/2 in the same band), and runs the
  two upper levels under the divider's input stage.
* Duty samples 5 and 9 at ss stopped after 9 and 8 cycles: the Newton step's
  deck put the tuning amplifier on its false operating point (design failure
  73) and the ring at 459 MHz, where with 1 TΩ from every node to ground it ran
  at 829 MHz. The duty decks now carry that shunt.
* The vco bench read every oscillator row met at every corner: range 250.4 to
  1216.3, 188.6 to 928.9 and 332.3 to 1690.7 MHz, overlap 36.4, 34.3 and
  40.7 %, hold 13.9, 4.8 and 11.8 % at tt, ss and ff, with the divider's input
  stage within 0.01 % of the whole divider; its three corners took 1559, 1078
  and 1815 CPU seconds of ngspice on the loaded host.

78 The arbiter flag kept its last decision on the drawn detector
================================================================

On the extracted block, early did not follow the order of the edges: over a
band of leads it kept whatever it had decided last. The ``early`` bench
(``benches/pfdcp.py --early``, section 2.4 of the loop model's document)
drives ref through ``refbuf`` and fb from a copy of the divider's output
stage, presets the flag with the other input 1 ns ahead and reads it 1 ns
before the next reference edge. On the first cut at tt it read ref leads up
to 299 ps and fb leads up to 500 ps as the stale decision. The
mutual-exclusion pair held o1 low only from the leading side's x1e edge until
the reset, about 380 ps, and the set-reset latch behind it, of 0.42 µm devices
on about 15 fF of wire a node, did not flip within that pulse. TRIM runs in
lock, where a code moves the phase by about 9 ps, so every bit read the same
stale flag. With a hold of 336 ps for ref and 540 ps for fb, every one of the
model bench's nine cold starts at tt ended TRIM at code 0 or 15 and stopped in
FAILED, on the typical parameters committed before this change; with
symmetric holds of 100 ps all nine locked in 33.52 µs, with 150 ps none did
(model runs outside CI). No bench had timed early, since the ``pfdcp``
bench's trim search decides on the sign of the zero-charge phase.

Three arbiters were tried, each drawn and extracted at tt:

1. The pair on x1e and x2e, with a filter that passes a grant only once the
   pair has resolved, and a latch set by a grant only while the other request
   is up. The flag never turned to fb first: in a cycle where fb led, x1e,
   behind its 1 µm inverter and 20 fF of wire, rose to 1.1 V for about 100 ps.
2. The pair on ref and fb at the pins, through inverters of refbuf's
   threshold. No lead was kept stale, but the flag turned only from an fb
   lead between 50 and 100 ps. fb from the divider's output stage rises in
   190 ps (20 to 80 %) and ref in 73 ps (schematic, tt, outside CI), and each input inverter's delay
   follows its edge, so the fb path was 47 ps slower. TRIM would also have
   balanced the pump against an edge skew that the pump does not see.
3. Requests from x1b and x2b, which start UP and DN, each held up about half a
   ns after the reset by a long-channel pull-up, into the pair, filter and
   gated latch of the first attempt. With 1 µm devices the flag turned from an
   fb lead between 50 and 70 ps, 12 ps of it from the pair's unequal wires;
   with the requests and the pair at 2 µm it turned between 35 and 50 ps of fb
   lead at tt, and kept no lead stale beyond one step of the trial grid.

The third is drawn. In the clean-clone checks of c4d5122 and 1192a6e the flag turned
between 35 and 50 ps of fb lead at tt, 50 and 70 ps at ss and 20 and 35 ps at
ff. That offset is the detector's own front end: with fb 60 ps ahead at the
pins, x2 fell 39 ps and x2b 27 ps ahead of their ref-side twins, because fb's
slow edge and x2's longer wires delay the fb side, and UP and DN start with
the same skew. The model takes the two signed leads from the same trials.
The rows ``early_ref_lead`` and ``early_fb_lead`` hold each lead within
±100 ps at every corner; the check of c4d5122 read an fb lead of 100.1 ps at
ss, the grid point above 50 ps, so the grid gained 35 and 70 ps on both sides,
and that of 1192a6e read 70.2 ps. Every cold start of the model locked, in
33.52, 33.52 and 34.16 µs at tt, ss and ff (check of 1192a6e).

The change moved other figures. The arbiter's inverters on x1 and x2 are gone,
so x1 and x2 lost 1.0 and 1.7 fF of wire, and x1b and x2b gained 4.5 and
6.2 fF with the request cells. The blind zone read 0.400, 0.475 and 0.300 ns
at tt, ss and ff as before, but the gain deviation at ss rose from 28.6 to
36.1 % and two of the 30 seeds at tt, not one, ended TRIM at code 0. The
typical parameters were regenerated for the model's new keys, with the
rebuilt ring's bands, and on them five TRIM cases of the ``logic`` bench end
away from the zero-phase balance that they expect: three only with the
drawn arbiter's offset, two with the flag ideal as well. They stand as listed
misses, and the retarget case that the first ring's narrow bands failed now
passes. In the check of c4d5122 the loop's pre-run at ff_n40C_1v89 fell back on
ngspice's transient op with each of its three aids under signoff's ngspice
settings; alone with the same settings the deck converged with 10 GΩ from
every node and gmin at 1e-11 S, not with 1 GΩ or 100 MΩ, so the loop bench
tries that as a fourth aid; with it the ff loop locked in the check of
1192a6e. The pump-balance comment of the early trials
stopped the model bench under the pump fault, whose charge keeps one sign
near zero lead, and now says so instead.
