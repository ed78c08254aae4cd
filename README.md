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
built around it. The detector and pump (`circuits/pfdcp.spice`) is drawn in
Magic by `layout/pfdcp.tcl` and signed off alone by `signoff run
signoff/pfdcp.toml`: zero DRC errors, an LVS match and the blind zone met on
the extracted netlist at every corner. `signoff/valley_tick.toml` gives it its
layout, so every bench, the model's block measurements and the transistor
loops simulate the netlist that signoff extracts from `build/gds/pfdcp.gds`.
The table below gives each figure with its run. Schematic figures come from
the transistor netlists, with estimated wire loads in the blocks that are not
drawn; extracted figures come from the drawn block's extracted netlist inside
such a run. Model figures come from the loop model of `model/`, whose block
parameters the `model` bench measures on the same corner's netlists. The
limits are the specification's.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit | Source and run |
|---|---|---|---|---|---|
| Lowest output frequency (MHz) | 268.4 | 232.8 | 350.9 | ≤ 400 | schematic, `vco` bench |
| Highest output frequency (MHz) | 956.9 | 860.2 | 1184.8 | ≥ 800 | schematic, `vco` bench |
| Least overlap of adjacent bands (%) | 17.9 | 13.7 | 19.2 | ≥ 5 | schematic, `vco` bench |
| Temperature hold (%) | not printed | not printed | not printed | ≥ 0 | pending, see section 4 |
| Miscounted divider cycles | 0 | 0 | 0 | 0 | schematic, `divider` bench |
| div_out high time (%) | 50.8 to 54.8 | 50.8 to 55.3 | 50.9 to 55.1 | 40 to 60 | schematic, `divider` bench |
| Closed loop locked, every block transistors | 1 | 1 | 1 | 1 | schematic with pfdcp extracted, `loop` bench, whole deck of 130 cycles |
| Start of the settled windows, 4 ns start error (µs) | 0.08 | 0.70 | 0.04 | | schematic with pfdcp extracted, `loop` bench |
| Model against transistors, phase step (%) | 9.7 | 20.3 | 30.1 | ≤ 20 | `loop` bench, its transistor run and the model |
| Integrated jitter, 10 kHz to 25 MHz, estimate (ps) | 126.6 | 114.2 | 131.8 | ≤ 45 | model, `model` bench |
| Cold-start lock, worst channel (µs) | 31.6 | 31.6 | 31.6 | ≤ 40 | model, `model` bench |
| Retarget settling (µs) | 30.5 | 30.8 | 22.6 | ≤ 10 | model, `model` bench |
| Lock drops in retargets | 4 | 4 | 2 | 0 | model, `model` bench |
| Shortest half-period in retargets (%) | 87.7 | 83.6 | 81.2 | ≥ 90 | model, `model` bench |
| Worst fractional spur, upper bound (dBc) | −44.2 | −44.2 | −43.7 | ≤ −35, stretch | model, `model` bench |
| Detector and pump gain deviation after trim (%) |  | 28.6 |  | ≤ 15 | extracted, `pfdcp` bench |
| Blind zone (ns) |  | 0.475 |  | ≤ 1 | extracted, `pfdcp` bench |
| Static phase error after trim, 30 seeds (ps) | 139 to 279 on 29 seeds; 1 seed ends TRIM at code 0 |  |  | ≤ 60 | extracted, `pfdcp` bench |
| Drawn pfdcp blind zone (ns) | 0.400 | 0.475 | 0.300 | ≤ 1 | extracted, `signoff/pfdcp.toml` |
| Drawn pfdcp DRC errors, LVS, area | 0, match, 25,153 µm² |  |  | 0, match | `signoff/pfdcp.toml` |
| Logic cases, failed cases | 16, 0 |  |  | ≥ 6, 0 | model and Verilated RTL, `logic` bench, one run |
| Outputs unknown after reset | 0 |  |  | 0 | Icarus, `logic` bench, one run |

The figures are from `signoff sim` runs of the `loop`, `pfdcp`, `logic` and
`model` benches and from `signoff run signoff/pfdcp.toml` at 020b99a, and of
the `vco` and `divider` benches at bd73085 (neither block changed since), all
outside CI on the design that CI runs. CI prints every row of this revision.
On its schematic the drawn block reads a gain deviation of 9.5 % and a static
error of 48.8 ps at ss_125C_1v71 (one nominal `signoff sim --schematic` run
on the circuit of cdc60bc, with the earlier trim order of bits 3 and 2 at cal
high, before the TRIM change of design failure 43 and the driver change of
design failure 44); its extraction loses both rows (design failures 43 to 45). The first-cut detector that the loop ran
before read 50.6 % and 790 to 888 ps (CI run on 40dc835).

The loop bench runs at N = 8 + 314573/2^20 (8.3, 415 MHz), a ratio whose
modulus words cross the 7/8 boundary (words 6 to 11). It starts 4 ns out of
phase with the filter preset near lock, and the modulator acts throughout.
These runs have no device noise, so they say nothing of random jitter. The
jitter row is an estimate: the modulator's quantization and its folding come
from the model's own time-domain run, and the device noise from the sources
that `benches/noise.py` measures by impulse sensitivity and `.noise` at bias
points (`doc/noise.rst`). `doc/plots/phase_noise.png` shows the phase noise by
source at tt_27C_1v80, `doc/plots/lock_transient.png` the lock of the
transistor loop, and `doc/plots/tuning.png` the bands at each corner.

The rows still open, with their reasons and best figures, are listed in
`signoff/pending`, which CI prints. The duty-cycle and power rows have no
sign-off bench yet, and the logic has not been through the flow.
`doc/plots/pfdcp_layout.png` shows the drawn detector and pump.

## 2 Use

Two commands do all the set-up, from a clone with the tools below on the PATH:

| Command | What it does |
|---|---|
| `make loop` | Main job. Runs the closed loop with every analog block as transistors and the modulator acting, at the typical corner, prints its lock figures, and compares the loop model with it. It builds the GDS of the drawn detector first and simulates its extracted netlist. It took about 11 minutes on one core at 020b99a. |
| `make test` | Installs the Python packages, builds the loop model, runs the unit tests, builds the GDS, then `signoff run` whole on `signoff/pfdcp.toml` and on `signoff/valley_tick.toml`. |

Other targets are listed in the table below. `CORNER=ss_125C_1v71` selects
another corner where a target runs at one.

| Target | What it does |
|---|---|
| `make vco`, `make divider`, `make pfdcp` | One bench at one corner |
| `make gds` | Builds `build/gds/pfdcp.gds` from `layout/pfdcp.tcl` in Magic, in seconds |
| `make layout-plot` | Redraws `doc/plots/pfdcp_layout.png` from that GDS |
| `make model` | Builds the loop model `build/model/model` around the Verilated `vt_ctrl` |
| `make params` | Writes `model/params/tt_27C_1v80.json`, the typical parameters that the `logic` bench reads, from the `model` bench's own block runs |
| `make noise` | Runs the noise-source bench at one corner outside CI (`POINTS` lists BAND:VCTRL operating points) |
| `make logic-lint`, `make logic-synth` | Verilator lint of the RTL, and its read and synthesis in Yosys through read_slang |
| `make plots` | Redraws `doc/plots` from the last sign-off run |

The tools the project needs are ngspice 45 with XSPICE and its Icarus
co-simulation library, Icarus Verilog, Verilator, g++, Python 3 with NumPy and
pytest, Magic, Netgen and KLayout, the sky130A kit under `PDK_ROOT`, and the
sign-off command `signoff`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that every failing item is on the list in `signoff/pending`.

## 3 Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `divider.spice` and `pll_core.spice` are parent levels |
| `layout/` | The Magic script of the drawn detector and pump |
| `circuits/standin/` | Behavioural stand-ins of the blocks for `benches/loop.py --standin`, not part of the IP and used by no sign-off run |
| `rtl/` | SystemVerilog: the controller `vt_ctrl` and its parts, the MASH 1-1-1 modulator, and the co-simulation wrappers of the benches |
| `model/` | C++17 event-driven loop model around the Verilated controller, its checks, the logic bench's cases, and the generated typical parameters |
| `benches/` | Sign-off benches (`vco.py`, `divider.py`, `pfdcp.py`, `loop.py`, `model.py`, `logic.py`) and characterisation benches (`pfdcp_qphi.py`, `blocks.py`, `noise.py`) |
| `tools/` | Measurements used by the benches, each with tests, and the generators of test inputs and plots |
| `tests/` | Unit tests; `tests/cases/` holds the inputs they use and `tests/faults/` the planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Controller registers, loop model, noise sources, design review, the record of design failures, and plots |

## 4 Run notes

The table below comes from one run of `.ci/run` on a clean clone of 7983bae,
on an 8-core machine, with each bench run on one core. Other jobs shared the
machine during that run (load average 5 to 9), so its times are longer than
on a quiet machine. The run before it, on fd950c4 with the same benches and
the machine to itself, took 52.4 minutes in all, and its loop decks took 15.7,
14.2 and 18.6 CPU minutes at tt, ss and ff.

| Item | Figure |
|---|---|
| CI in all, `.ci/run` | 68.7 minutes, of which the sign-off run took 2847 s for the rows and 1208 s for the faults |
| `loop` transistor deck at tt, ss and ff (ngspice CPU) | 14.6, 12.8 and 21.1 minutes |
| Simulated µs per CPU minute, closed-loop run of 2.77 µs | 0.190, 0.215 and 0.131 |
| `loop` bench in all, with the model comparison (wall) | 32, 28 and 41 minutes, of which the comparison took 11, 10 and 12 |
| `model` bench at tt, ss and ff (wall) | 14.7, 14.4 and 16.5 minutes |
| `divider` bench (wall) | 6.6, 6.5 and 7.3 minutes |
| `vco` bench (wall) | 2.1, 1.7 and 2.3 minutes |
| `logic` bench | under a minute, one run |

Every corner now runs the whole transistor deck, with no stand-in, and each
deck stays within the 30 CPU minutes allowed a corner: 14 to 19 minutes on a
quiet machine and up to 21 with the machine shared. The loop bench at
ff_n40C_1v89 runs 27 to 41 minutes in all because the model comparison
re-measures the blocks, and the faults rerun the divider and model benches at
every corner, so CI takes longer than the 30 minutes aimed at. At the previous revision the deck
simulated 0.234 and 0.213 µs a CPU minute at tt in two CI runs (100 cycles).
Whole decks of the old pins at ss and ff, run outside CI with the stand-ins
removed, simulated 0.315 and 0.194 µs a CPU minute. The deck runs 130
reference cycles again, because at ss with 100 cycles the last two 32-cycle
windows moved by 0.351 ns against the 0.35 ns of the lock definition. The
settled vctrl lies within 1.3, 0.4 and 2.6 mV of its preset at tt, ss and ff,
against 12 mV before, now that the band is measured with the ring loaded as in
the loop.

The loop's settling figure is the start of the first 32-cycle window from
which every sliding window's mean phase error stays within 0.5 ns. Its last
two windows read −0.023 and 0.124 ns at tt, −0.182 and 0.035 ns at ss, and
0.053 and 0.177 ns at ff, with no slip in 130 cycles.

The eight pump currents (icp[2:0]), measured outside CI with
`benches/pfdcp_qphi.py --codes` at tt_27C_1v80, are 11.6, 15.3, 19.5, 23.2,
28.7, 32.3, 36.4 and 40.0 µA, with adjacent codes at most 1.33 times apart. The
ss and ff tables differ by under 2 %. UP and DN draw on the same legs.

Other points that a reader of the figures should know:

- The oscillator is the first ring. An amplifier-forced ring on poly resistors,
  designed for the temperature hold, read a hold of 13.05 % at tt_27C_1v80 and
  −1.07 % at ss_125C_1v71 in runs outside CI, lost the range row at
  ff_n40C_1v89 (421 MHz at 0.40 V), and did not lock the loop there, so it is
  not in the IP (design failure 26). The vco bench therefore still prints no
  hold figure, and still loads the ring with a kit clkbuf_2 in place of the
  divider level. The loop's band run and the model bench load it as the loop
  does.
- The jitter estimate is dominated by the oscillator's own noise, most of it
  flicker of the two bias-mirror NMOS devices on the V-to-I path (`doc/noise.rst`,
  −78 dBc/Hz at 1 MHz at 415 MHz and tt, noise-source bench outside CI). At tt
  the worst channel (N = 8.0123) splits into oscillator 121.8 ps, modulator
  quantization and folding 54.4 ps, pump 2.1 ps and filter 1.9 ps.
- The retarget rows miss because upward 4 % retargets from some channels leave
  the chosen band's measured range less 5 %, so BAND runs again. The first
  ring's bands span less than the 30 % that the plan asks for between VDD/4
  and 3·VDD/4.
- Runs outside CI at the crossings of the specification's ranges found the
  following. The vco bench at ss, 1.71 V and −40 °C stops, because band 0 at
  0.40 V runs too slowly for its window; at ff, 1.71 V and 125 °C it reads a
  lowest frequency of 467 MHz. The divider bench counts every cycle right at
  both crossings, after its time step was capped at 20 ps, but at ff, 1.71 V
  and 125 °C div_out is high for up to 79.7 % of a cycle. The `pfdcp` bench
  on the extracted drawn block reads a gain deviation of 42.9 % after trim at
  ss, 1.71 V and −40 °C (`signoff sim --at temp=-40` at 020b99a); on the
  first cut pfdcp_qphi had read 25 to 31 % at three of four crossings. The bias taps and
  the filter presets work at every crossing (presets within 1.28 µs). Each
  case stands in `signoff/pending`.
- The `logic` bench runs the Verilated controller around the loop model with
  the typical parameters of `model/params/tt_27C_1v80.json`, which `make params`
  writes from the model bench's own block runs, now on the extracted
  detector. The worst cold start locks 31.6 µs after the enable write at tt
  and ss in the model. TRIM takes 64 cycles a bit, because the loop rings for
  40 to 60 cycles after each trial code (design failure 21), and decides bit 3
  with cal high and bits 2, 1 and 0 with cal low (design failure 43).
- The faults `fault_divider_no_reset`, `fault_pump_up_mirror` and
  `fault_lock_count_window` are planted by the sign-off run in copies of the
  project. In the CI run on 7983bae the first read 5, 5 and 7 miscounted
  cycles at tt, ss and ff, the second left TRIM at code 15
  with the failure flag set (cold start 100 µs at every corner), and the third
  failed 9 of 13 logic cases. `fault_pump_up_mirror` now shrinks the UP source
  in the schematic and in the layout alike and is built with `make gds`, so
  LVS still matches; `fault_pfdcp_layout_open` in `signoff/pfdcp.toml` drops
  one via2 on du and fails LVS.

The `pfdcp` bench took 205 CPU seconds of ngspice for its nominal run at
ss_125C_1v71 (trim search, static error, gain sweeps and blind zone) and 14 s
on average for each of its 30 mismatch samples at tt_27C_1v80, on the
extracted block at 020b99a. It caps the time step at 1 ns in the sweeps and
static points and at 100 ps in the blind-zone runs, and prints the cap as
`pfdcp.max_step_ps`; the accuracy comes from a reltol of 1e-5. Against a run
at 5 ps and a reltol of 1e-6 the zero-phase charge agreed within 0.01 fC and
the 10 ps gain increments within about 2.5 %, and the blind zone did not move
at a 25 ps cap (first cut, 6a4ae9d). `signoff run signoff/pfdcp.toml` ran its
three blind-zone runs in 34 to 57 CPU seconds each at bd73085.

The machine was quicker in these runs than in the CI runs above: the
transistor loop decks with the extracted detector ran at 0.53, 0.61 and 0.36
µs of simulated time a CPU minute at tt, ss and ff (462, 273 and 312 CPU
seconds for the main deck, at 020b99a), and the model bench took 257 to 301 s
wall at each corner. A whole `.ci/run` on a clean clone of e9dd36e, the design
before the driver change of design failure 44, with an empty HOME, took 24.2
minutes wall on 8 cores: `signoff/pfdcp.toml` ended SIGNOFF PASS, and
`signoff/valley_tick.toml` SIGNOFF OPEN with its rows in 968 s and its three
faults caught in 351 s. In the
CI run on 40dc835 the first cut's decks had run at 0.126 µs a CPU minute at
tt, and the ff deck ran over the 1500 s guard that the loop bench then had;
the guard is now 3000 s, the loop bench may take 90 minutes and the model
bench 45.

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
