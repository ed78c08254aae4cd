<!-- ------------------------------------------------------------------------------
README.md : valley-tick fractional-N ring PLL on SKY130
------------------------------------------------------------------------------- -->

# valley-tick

valley-tick is a fractional-N charge-pump PLL on SKY130 that clocks the cores of
a many-core accelerator. It multiplies a 50 MHz reference to any frequency from
400 to 800 MHz at 1.8 V ±5 % and −40 to 125 °C. The oscillator is a three-stage
current-starved ring with sixteen switched-capacitor bands. The feedback divider
is an extended-range chain of four TSPC 2/3 cells, stepped between moduli 5 and
20 by a third-order MASH 1-1-1 modulator. The detector is a precharged,
glitch-free phase-frequency detector with reduced dead and blind zones, after
M. Esmaeilzadeh, "Time-Mode Circuit Techniques for High-Performance Readout
Interfaces", doctoral thesis, Polytechnique Montréal, 2023, chapter 4, sections
4.3.2 and 4.3.3. It drives a plain charge pump with an UP current trim into a
third-order passive filter with a 1 MHz loop bandwidth. The controller
`vt_ctrl` starts the loop, searches the band, sets the pump current and trim,
runs the modulator, watches lock and holds the registers (`doc/registers.rst`).

```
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
```

## 1 Status

The whole loop runs on transistors at every corner, with the detector and pump
simulated from its extracted layout, and the controller and the loop model are
built around it. It closes at two ratios: N = 8.3 (415 MHz, words crossing
7/8) at every corner, and N = 15 + 838861/2^20 (790 MHz, words crossing 15/16
with four cells active) at ss_125C_1v71 in CI and at tt and ff with `make
loop790`. The detector and pump (`circuits/pfdcp.spice`) is drawn in Magic by
`layout/pfdcp.tcl` and signed off alone by `signoff run signoff/pfdcp.toml`:
zero DRC errors, an LVS match and the blind zone met on the extracted netlist
at every corner. `signoff/valley_tick.toml` gives it its layout, so every
bench, the model's block measurements and the transistor loops simulate the
netlist that signoff extracts from `build/gds/pfdcp.gds`. The controller goes
through the kit's stock OpenROAD flow and meets timing at the slow and fast
corners with no routing violation.

The detector's arbiter flag `early`, on which TRIM decides every bit, compares
x1b and x2b, the nodes that start UP and DN, through requests held about half
a nanosecond past the reset and a latch that a grant sets only while both
requests are up (design failure 78). The `early` bench (`benches/pfdcp.py
--early`) drives ref through refbuf and fb from a copy of the divider's
output stage and reads the signed lead at the pins from which the flag turns
each way; the loop model takes the same two leads, and keeps its flag between
them. In the clean-clone check of 1192a6e the flag turned between 35 and 50 ps
of fb lead at tt, 50 and 70 ps at ss and 20 and 35 ps at ff (extracted), with
no decision kept beyond one step of the trials, and every cold start of the
model locked.

The oscillator has been rebuilt for noise and temperature (`circuits/vco.spice`,
design failures 69 to 73). Most of its current now comes from a fixed V/R
bias, filtered at 23 kHz and brought to its final value after enable by a
self-timed precharge and bypass, and a smaller tuning current from an
amplifier that forces vctrl − vlo across a resistor of R2's type; vlo is a new
port. In the clean-clone check of e272a3b (section 4) the vco bench, with the
ring loaded by the divider level's input stage and outbuf into the clock-tree
root, read the hold of every target 13.9, 4.8 and 11.8 % at tt, ss and ff
(temperature_hold met at every corner), bands spanning at least 44.6 %
between vdd/4 and 3·vdd/4 at both temperature ends, f(125 °C)/f(−40 °C) from
0.995 to 1.047 at tt, 1.087 to 1.106 at ss and 0.862 to 0.962 at ff (the 0.92
to 1.08 aimed at is missed at ss and ff), and a tuning pole of at least
70.5 MHz (schematic). The transistor loop locked at every corner, and the
model bench met every dvfs row at every corner. In the check of 1192a6e the
jitter estimate (56.6 to 61.6 ps) and the model's agreement with the
transistor loop at 415 MHz (25.90 to 28.01 %) are still missed and stand in
`signoff/pending`.

The datasheet, `doc/datasheet.rst`, lists every row of the specification at
every corner with its figure, limit, source and run, and the block powers,
the logic's implementation and the plots. Its table of rows is generated by
`tools/datasheet.py` (`make datasheet`) from sign-off runs. The table below
gives the main figures. Schematic figures come from the transistor netlists,
with estimated wire loads in the blocks that are not drawn; extracted figures
come from the drawn block's extracted netlist inside such a run. Model figures
come from the loop model of `model/`, whose block parameters the `model` bench
measures on the same corner's netlists. The limits are the specification's.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit | Source and bench |
|---|---|---|---|---|---|
| Lowest output frequency (MHz) | 250.4 | 188.6 | 332.3 | ≤ 400 | schematic, `vco` |
| Highest output frequency (MHz) | 1216.3 | 928.9 | 1690.7 | ≥ 800 | schematic, `vco` |
| Least overlap of adjacent bands (%) | 36.4 | 34.3 | 40.7 | ≥ 5 | schematic, `vco` |
| Temperature hold (%) | 13.9 | 4.8 | 11.8 | ≥ 0 | schematic, `vco`, sweeps at −40 and 125 °C |
| Miscounted divider cycles | 0 | 0 | 0 | 0 | schematic, `divider` |
| div_out high time (%) | 51.1 to 56.4 | 50.9 to 56.1 | 51.3 to 79.9 | 40 to 60, planned | schematic, `divider`, at 1.2 times the corner's top rate |
| Detector and pump gain deviation after trim (%) |  | 36.1 |  | ≤ 15 | extracted, `pfdcp` |
| Blind zone, largest missed gap at fb period offsets of ±1 % and ±10 % (ns) |  | 0.475 |  | ≤ 1 | extracted, `pfdcp`; a slower approach of the edges can miss larger gaps |
| Static phase error after trim, 30 seeds (ps) | 128.6 to 268.7; seeds 20 and 25 end TRIM at code 0 (269, 260) |  |  | ≤ 60 | extracted, `pfdcp` |
| clk_out duty cycle at 800 MHz, 30 seeds (%) |  | 47.6 to 52.5 |  | 46 to 54 | schematic, `duty` |
| Analog supply power at 800 MHz (mW) | 3.21 |  |  | ≤ 20 | schematic, pfdcp extracted, `power` |
| Closed loop locked at 415 MHz, every block transistors | 1 | 1 | 1 | 1 | schematic, pfdcp extracted, `loop`, 100 cycles |
| Closed loop locked at 790 MHz |  | 1 |  | 1 | schematic, pfdcp extracted, `loop790`, 100 cycles |
| Settling on 8-cycle means, 415 / 790 MHz (µs) | 0.22 / | 0.32 / 0.50 | 1.82 / |  | schematic, pfdcp extracted, `loop`, `loop790` |
| Model against transistors, phase step, 415 MHz (%) | 28.01 | 25.90 | 27.76 | ≤ 20 | `loop`, its transistor run and the model |
| Model against transistors, phase step, 790 MHz (%) |  | 14.12 |  | ≤ 20 | `loop790`, its transistor run and the model |
| Integrated jitter, 10 kHz to 25 MHz, estimate (ps) | 56.6 | 61.6 | 59.1 | ≤ 45 | model, `model` |
| Cold-start lock, worst channel (µs) | 33.5 | 33.5 | 34.2 | ≤ 40 | model, `model` |
| Ref lead from which early turns high, signed (ps) | −35.2 | −50.1 | −20.1 | −100 to 100 | extracted, `early`, ref through refbuf and fb from the divider's output stage |
| Fb lead from which early turns low, signed (ps) | 50.2 | 70.2 | 35.3 | −100 to 100 | extracted, `early` |
| Retarget settling (µs) | 5.96 | 6.12 | 5.30 | ≤ 10 | model, `model` |
| Lock drops in retargets | 0 | 0 | 0 | 0 | model, `model` |
| Shortest half-period in retargets (%) | 99.5 | 99.6 | 99.1 | ≥ 90 | model, `model` |
| Worst fractional spur (dBc) | −44.9 | −49.1 | −40.9 | ≤ −35, stretch | model, `model` |
| Logic cases, failed cases; unknown outputs after reset | 18, 0 (5 listed misses); 0 |  |  | ≥ 6, 0; 0 | Verilated RTL and model, Icarus, `logic` |
| Logic routing violations; setup and hold slack (ns) | 0; +0.441, +0.146 |  |  | 0; ≥ 0, ≥ 0 | routed logic, slow and fast libraries, `flow` |
| Drawn pfdcp blind zone, largest missed gap at fb period offsets of ±1 % and ±10 % (ns) | 0.400 | 0.475 | 0.300 | ≤ 1 | extracted, `signoff/pfdcp.toml`; a slower approach of the edges can miss larger gaps |
| Drawn pfdcp DRC errors, LVS, area | 0, match, 25,830 µm² |  |  | 0, match | `signoff/pfdcp.toml` |

Every figure in the table comes from one check of `.ci/run` on a clean clone
of 1192a6e, with an empty HOME, outside the project's CI (section 4). CI runs the
790 MHz loop at ss_125C_1v71 only. CI prints every row of this revision. On
its schematic the drawn block reads a gain deviation of 9.5 % and a static
error of 48.8 ps at ss_125C_1v71 (one nominal `signoff sim --schematic` run
on the circuit of cdc60bc, before the TRIM change of design failure 43 and
the driver change of design failure 44); its extraction loses both rows
(design failures 43 to 45).

The loop bench starts each ratio 4 ns out of phase with the filter preset near
lock, and the modulator acts throughout. It prints the error of the first 16
cycles of the transistors and of the model side by side, the 8-cycle means,
and a settling time from 8-cycle means. These runs have no device noise, so
they say nothing of random jitter. The jitter row is an estimate: the
modulator's quantization and its folding come from the model's own
time-domain run, and the device noise from the sources that
`benches/noise.py` measures by impulse sensitivity and `.noise` at bias points
(`doc/noise.rst`). The duty bench tunes the ring to 800 MHz through the filter
with the ring loaded by the divider level's input stage and outbuf, and outbuf by a
clkbuf_16 and 150 fF. The power bench runs the closed transistor loop at
N = 16 with each block on its own supply; the logic's 5.92 mW from the flow's
routed design is listed apart in the datasheet.

The rows still open, with their reasons and best figures, are listed in
`signoff/pending`, which CI prints. `doc/plots/pfdcp_layout.png` shows the
drawn detector and pump.

## 2 Use

Two commands do all the set-up, from a clone with the tools below on the PATH:

| Command | What it does |
|---|---|
| `make loop` | Main job. Runs the closed loop at 415 MHz with every analog block as transistors and the modulator acting, at the typical corner, prints its lock figures and the first 16 cycles, and compares the loop model with it. It builds the GDS of the drawn detector first and simulates its extracted netlist. In the CI check of 1ab48a3 it took 21 minutes wall beside the other runs, 862 CPU s of them the transistor deck (run notes). |
| `make test` | Installs the Python packages, builds the loop model, runs the unit tests, builds the GDS, then `signoff run` whole on `signoff/pfdcp.toml`, `signoff/loop790.toml` and `signoff/valley_tick.toml`, side by side. |

Other targets are listed in the table below. `CORNER=ss_125C_1v71` selects
another corner where a target runs at one.

| Target | What it does |
|---|---|
| `make loop790` | The closed loop at N = 15 + 838861/2^20 (790 MHz) at one corner, with its model comparison; CI runs it at ss_125C_1v71 |
| `make vco`, `make divider`, `make pfdcp`, `make early` | One bench at one corner; `early` times the detector's arbiter flag |
| `make divider-loop-clocks` | The divider bench over moduli 5 to 20 at 400 and 800 MHz, the loop's own clocks, outside CI (`AT` passes signoff's `--at` settings, such as `AT="--at temp=125 --at vdd=1.71"`) |
| `make gds` | Builds `build/gds/pfdcp.gds` from `layout/pfdcp.tcl` in Magic, in seconds |
| `make layout-plot` | Redraws `doc/plots/pfdcp_layout.png` from that GDS |
| `make model` | Builds the loop model `build/model/model` around the Verilated `vt_ctrl` |
| `make params` | Writes `model/params/tt_27C_1v80.json`, the typical parameters that the `logic` bench reads, from the `model` bench's own block runs |
| `make noise` | Runs the noise-source bench at one corner outside CI (`POINTS` lists BAND:VCTRL operating points) |
| `make logic-lint`, `make logic-synth` | Verilator lint of the RTL, and its read and synthesis in Yosys through read_slang |
| `make flow` | Takes the controller through the stock OpenROAD flow on sky130hd into `build/flow` (29 CPU minutes in the check of the run notes) |
| `make plots`, `make datasheet` | Redraw `doc/plots` and the datasheet's table of rows from a sign-off run (`RUNS` names its `spec` folder, `RUN` the run in words) |

The tools the project needs are ngspice 45 with XSPICE and its Icarus
co-simulation library, Icarus Verilog, Verilator, g++, Python 3 with NumPy and
pytest, Yosys with its built-in read_slang, OpenROAD and OpenROAD-flow-scripts
under `FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit under
`PDK_ROOT`, and the sign-off command `signoff`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failing item is on the list in `signoff/pending`.

## 3 Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `divider.spice` and `pll_core.spice` are parent levels |
| `layout/` | The Magic script of the drawn detector and pump |
| `flow/` | The controller's stock-flow script, settings and timing constraints |
| `circuits/standin/` | Behavioural stand-ins of the blocks for `benches/loop.py --standin`, not part of the IP and used by no sign-off run |
| `rtl/` | SystemVerilog: the controller `vt_ctrl` and its parts, the MASH 1-1-1 modulator, and the co-simulation wrappers of the benches |
| `model/` | C++17 event-driven loop model around the Verilated controller, its checks, the logic bench's cases, and the generated typical parameters |
| `benches/` | Sign-off benches (`vco.py`, `divider.py`, `pfdcp.py`, `duty.py`, `power.py`, `loop.py`, `model.py`, `logic.py`, `flow.py`), the early flag's trials (`pfdcp_early.py`, run by `pfdcp.py --early` and the model bench) and characterisation benches (`pfdcp_qphi.py`, `blocks.py`, `noise.py`) |
| `tools/` | Measurements used by the benches, each with tests, and the generators of test inputs and plots |
| `tests/` | Unit tests; `tests/cases/` holds the inputs they use and `tests/faults/` the planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet, controller registers, loop model, noise sources, design review, the record of design failures, and plots |

## 4 Run notes

The figures below were taken on an 8-core host (AMD EPYC, 24 GiB) where
ngspice runs four to five times slower than on the host of the earlier notes,
whose CI table gave the tt loop deck 163 CPU s: the same deck of b5ba1c7 took
649 CPU s here, and the present tt deck 722 CPU s in a `make loop` run at
86c0b9d with the machine otherwise nearly quiet. The same host's speed moves
from one hour to the next: a duty deck that took 117.8 CPU s in the check of
c8da363 took 39 s when rerun alone later. Every ngspice run is one thread.

One check of `.ci/run` on a clean clone of 1192a6e, with an empty HOME and
CI=true, outside the project's CI, took 92.2 minutes wall and 556.7 CPU
minutes and ended with exit 0: `signoff/valley_tick.toml` SIGNOFF OPEN (every
failing row on the pending list, 3 of 3 faults caught in 488 s),
`signoff/loop790.toml` SIGNOFF PASS and `signoff/pfdcp.toml` SIGNOFF PASS. A
`signoff sim` of the ff loop ran beside it for its first hour, so the host
was busier than in the checks below. Its ngspice CPU: the loop decks 1026,
944 and 1479 s at tt, ss and ff, the ff decks from the fourth operating-point
aid; the `early` bench 378, 373 and 410 s (about 31 minutes wall each); the
model bench 1390, 1257 and 1855 s, its early trials about 450 s of each.
Scaled by its own tt deck, CI's budget is 128 minutes wall and 577 CPU
minutes here, and the check is inside both; scaled by the first ring's quiet
deck of 722 s it is 90 minutes wall and 406 CPU minutes, and the check is 2 %
over the wall part and 37 % over the CPU part (``review_ci_cpu_time``). The
check of c4d5122 before it (104 minutes wall, exit 2) failed on three things
that 1192a6e mends (design failure 78): the ff loop's pre-run found no
operating point, the early bench read an fb lead of 100.1 ps at ss, the grid
point above the turning point, and the pump fault's model run stopped on the
early trials' pump-balance comment. The commits after 1192a6e change the
docs, the plots and the pending list's reasons only.

One check of `.ci/run` on a clean clone of e272a3b, with an empty HOME and
CI=true and the machine otherwise quiet, outside the project's CI, took 78.0
minutes wall and 452.3 CPU minutes and ended with exit 0:
`signoff/valley_tick.toml` SIGNOFF OPEN (every failing row on the pending
list, 3 of 3 faults caught in 503 s), `signoff/loop790.toml` SIGNOFF PASS and
`signoff/pfdcp.toml` SIGNOFF PASS. Its ngspice CPU: the loop decks 801, 740
and 1299 s at tt, ss and ff; the vco bench 1762 s at ff and 994 s at ss; the
model bench 1199, 1061 and 1724 s of ngspice at tt, ss and ff, with 526, 468
and 779 s of the noise bench inside it. The tt loop deck took 862 CPU s in
the check of 1ab48a3 on the first ring and 801 s here: scaled by that run's
deck, as the notes below scale theirs, CI's budget is 100 minutes wall and
450 CPU minutes here, and the check is inside the wall part and 0.5 % over
the CPU part; scaled by the first ring's quiet deck of 722 s it is 90 minutes wall
and 406 CPU minutes, and the check is inside the wall part and 11 % over the
CPU part (``review_ci_cpu_time``).

The check of c558491 before it (80.9 minutes wall, 494.7 CPU minutes, exit 0)
read the same rows but the loop's model agreement (27.80, 24.98 and 28.88 %
at 415 MHz, 10.82 % at 790 MHz), whose divider delays then came from the two
upper control levels. The check of 48fe392 (73.8 minutes wall, 451.2 CPU
minutes, exit 2) ended on the bench faults of design failure 77. The check of
35ce507 in the project's CI had not ended after its 120 minutes, because the
model bench's first oscillator run at ff_n40C_1v89 sat in ngspice's transient
op (design failure 75).

One check of `.ci/run` on a clean clone of 1ab48a3, with an empty HOME and
CI=true and the machine otherwise quiet, outside the project's CI, took 64.8
minutes wall and 422.6 CPU minutes, and ended with exit 0:
`signoff/valley_tick.toml` SIGNOFF OPEN (every failing row on the pending
list, 3 of 3 faults caught in 455 s), `signoff/loop790.toml` SIGNOFF PASS and
`signoff/pfdcp.toml` SIGNOFF PASS. The main configuration started its loop
runs 14.5 minutes after its first run, and its last run, the model bench at
ff_n40C_1v89, ended after 56 minutes; the faults followed. The tt loop deck
took 862 CPU s in this run. CI's budget is 20 minutes wall and 90 CPU minutes where that deck takes 160 CPU s; scaled by the run's
own deck, as the earlier notes' 163 s was, that is 108 minutes wall and 485
CPU minutes here, and the check is inside both. Scaled by the quiet deck of
722 s it is 90 minutes wall and 406 CPU minutes, and the check's CPU time is
4 % over it.

The check of c8da363 before it, on the same host, took 98.9 minutes wall and
601.9 CPU minutes (exit 2, `signoff/loop790.toml` failing only on a pending
row that was met). Since then every bench other than the loop decks runs at
niceness 10, so that a loop deck keeps its core once started, and the
`duty`, `power`, `vco` and `pfdcp` decks solve with KLU, which read their
figures as the default solver did in 4 to 25 % less CPU time; the model
bench's pump decks keep the default solver (design failure 68).

The model rows of this check are the first with the model, the logic and the
loop bench of this revision and before the oscillator is rebuilt. At tt, ss
and ff the jitter estimate reads 85.6, 83.1 and 94.0 ps, retarget settling
35.0, 35.1 and 31.2 µs, lock drops in retargets 6, 14 and 4, the shortest
half-period in retargets 87.0, 80.5 and 72.4 %, the cold start 33.5 µs at
each, and the worst spur, with the modulator's odd seed, −45.2, −44.6 and
−41.1 dBc (model, `model` bench). The check of c8da363 read the same.

| Item | Slowest wall, check of 1ab48a3 (min) | Slowest wall, check of c8da363 (min) | ngspice CPU in the check of 1ab48a3 |
|---|---|---|---|
| `loop`, 415 MHz, one corner | 38.5 | 59 | decks 862, 768 and 1356 s at tt, ss and ff; the comparison's block runs 710, 661 and 908 s beside them |
| `loop790`, ss_125C_1v71 | 28.7 | 76 | deck 1204 s; block runs 642 s beside it |
| `model`, one corner | 43.1 | 47 | 1287, 1161 and 1652 s at tt, ss and ff, the pump decks 410, 376 and 444 s of them; noise bench 149 to 265 s |
| `pfdcp`, nominal or one seed | 37.0 | 65 | nominal at ss 759 s; seeds 31 to 43 s |
| `vco`, one corner | 28.2 | 42 | |
| `divider`, one corner | 23.5 | 42 | 382 to 396 s |
| `power` | 33.6 | 51 | 1058 s |
| `duty`, one seed | 10.0 | 22 | 49 to 138 s a seed, one to three decks |
| `flow` | 29.1 | 38 | 1767 CPU s of the flow, two threads |
| `logic` | 0.4 | 2.3 | |
| `pfdcp` of `signoff/pfdcp.toml`, one corner | 13.4 | 29.5 | 135 to 199 s |

Each bench's time limit in `signoff/` is at least ten times its slowest run
in this table: `loop` and `loop790` 1000 minutes, `pfdcp` 700, `model` and
`power` 600, `vco` and `divider` 500, `flow` 450, `duty` 300 a seed, the
`pfdcp` bench of `signoff/pfdcp.toml` 300, and `logic` 30.

The faults run after the rows: `fault_pump_up_mirror` reruns the `model`
bench at tt_27C_1v80 on its own row `cold_start_typical`, and
`fault_divider_no_reset` the `divider` bench at tt_27C_1v80 on
`divider_count_typical`; both rows hold the locked rows' limits, which still
run at every corner. `fault_lock_count_window` reruns the `logic` bench.

The loop's settling figure is the start of the first 8-cycle window from
which every 8-cycle mean of the phase error stays within 0.5 ns. The eight
pump currents (icp[2:0]), measured outside CI with
`benches/pfdcp_qphi.py --codes` at tt_27C_1v80, are 11.6, 15.3, 19.5, 23.2,
28.7, 32.3, 36.4 and 40.0 µA, with adjacent codes at most 1.33 times apart. The
ss and ff tables differ by under 2 %. UP and DN draw on the same legs.

Other points that a reader of the figures should know:

- The oscillator is the first ring. An amplifier-forced ring on poly resistors,
  designed for the temperature hold, read a hold of 13.05 % at tt_27C_1v80 and
  −1.07 % at ss_125C_1v71 in runs outside CI, lost the range row at
  ff_n40C_1v89 (421 MHz at 0.40 V), and did not lock the loop there, so it is
  not in the IP (design failure 26). The vco bench sweeps every band at −40
  and 125 °C at the corner's process and supply as well, and prints the hold
  of the first ring, which runs about 60 % faster hot than cold (band 0 at
  vdd/2 at tt: 677 MHz at −40 °C and 1093 MHz at 125 °C). It still loads the
  ring with outbuf and a kit clkbuf_2 in place of the divider level. The
  loop's band run and the model bench load it as the loop does.
- The jitter estimate is dominated by the oscillator's own noise, most of it
  flicker of the nbias diode on the V-to-I path (`doc/noise.rst`, −80.7 dBc/Hz
  at 1 MHz at 414.6 MHz and tt, 82 % of it from that device, `make noise` at
  e12c1dc outside CI). At tt the worst channel (N = 15.5123) splits into
  oscillator 84.3 ps, modulator quantization and folding 13.8 ps, pump 3.2 ps,
  R2 1.4 ps and R3 2.4 ps (model bench at 6989423).
- The retarget rows miss because upward 4 % retargets from some channels leave
  the chosen band's measured range less the 8 % guard, so BAND runs again. The
  first ring's bands span about 26 %, where the guard needs 40 % (design
  failure 55).
- Runs outside CI at the crossings of the specification's ranges found the
  following. At ss, 1.71 V and −40 °C, the cold end of the vco bench's hold
  sweep at ss_125C_1v71, the first ring covers only 126.7 to 501.0 MHz; at ff,
  1.71 V and 125 °C the vco bench reads a lowest frequency of 467 MHz. The
  divider bench counts every cycle right at both crossings, after its time
  step was capped at 20 ps. At ff, 1.71 V and 125 °C div_out is high for up to
  79.6 % of a cycle at 1.69 GHz, which the loop never runs, and for 50.23 to
  52.91 % at the loop's own clocks (`make divider-loop-clocks` at 3f8c16e). The `pfdcp` bench
  on the extracted drawn block reads a gain deviation of 42.9 % after trim at
  ss, 1.71 V and −40 °C (`signoff sim --at temp=-40` at 020b99a); on the
  first cut pfdcp_qphi had read 25 to 31 % at three of four crossings. The bias taps and
  the filter presets work at every crossing (presets within 1.28 µs). Each
  case stands in `signoff/pending`.
- The `logic` bench runs the Verilated controller around the loop model with
  the typical parameters of `model/params/tt_27C_1v80.json`, which `make params`
  writes from the model bench's own block runs (run at c4d5122, with the
  rebuilt ring and the drawn arbiter's leads). Five of its TRIM cases stand as
  listed misses (design failure 78). The worst cold start locks 33.5 to
  34.2 µs after the enable write at the three corners in the model (check of
  1192a6e). TRIM takes 64 cycles a bit, because the loop rings for
  40 to 60 cycles after each trial code (design failure 21), and decides bit 3
  with cal high and bits 2, 1 and 0 with cal low (design failure 43).
- The faults `fault_divider_no_reset`, `fault_pump_up_mirror` and
  `fault_lock_count_window` are planted by the sign-off run in copies of the
  project. In the CI check of 1ab48a3 all three were caught, in 455 s. `fault_pump_up_mirror` shrinks the UP source
  in the schematic and in the layout alike and is built with `make gds`, so
  LVS still matches; `fault_pfdcp_layout_open` in `signoff/pfdcp.toml` drops
  one via2 on du and fails LVS.

In the check of 1ab48a3 the `pfdcp` bench took 759 CPU seconds of ngspice for
its nominal run at ss_125C_1v71 (trim search, static error, gain sweeps and
blind zone) and 31 to 43 s for each of its 30 mismatch samples at
tt_27C_1v80, on the extracted block, under KLU. It caps the time step at 1 ns in the sweeps and
static points and at 100 ps in the blind-zone runs, and prints the cap as
`pfdcp.max_step_ps`; the accuracy comes from a reltol of 1e-5. Against a run
at 5 ps and a reltol of 1e-6 the zero-phase charge agreed within 0.01 fC and
the 10 ps gain increments within about 2.5 %, and the blind zone did not move
at a 25 ps cap (first cut, 6a4ae9d). In the same check `signoff run signoff/pfdcp.toml` ran its
three blind-zone runs in 135 to 199 CPU seconds each.

ngspice gives NaN for the drain-current noise of an 8 µm single-finger
nfet_01v8 at zero drain-source voltage at ff_n40C_1v89, as in the evaluate
stacks and the pump_en devices of the delay cells when the noise bench holds
the detector in its UP or DN state. ngspice's own total leaves these
generators out. The noise bench leaves them out too, only where the same
device's drain and source resistance noise reaches cpout at under 1e-12 of
the total, and the model bench prints the generators it left out.

Design failures met so far, with their causes and fixes, are kept in
`doc/failures.rst`, and the review findings with the runs that cover them in
`doc/design_review.rst`. The plots in `doc/plots` are written by `make plots`
and `tools/plot_phase_noise.py` from the run folders of the benches.
