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
third-order passive filter with a 1 MHz loop bandwidth.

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

The whole loop runs on first-cut transistors at the typical corner. The table
below gives each figure from the benches of `signoff run
signoff/valley_tick.toml`, run by CI on this revision. Every figure is from the
schematic with estimated wire loads. Nothing is drawn or extracted yet, and no
figure comes from a model. The limits are the specification's.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency (MHz) | 268.5 | 232.8 | 350.9 | ≤ 400 | `vco` bench |
| Highest output frequency (MHz) | 956.9 | 860.2 | 1184.8 | ≥ 800 | `vco` bench |
| Least overlap of adjacent bands (%) | 17.9 | 13.7 | 19.2 | ≥ 5 | `vco` bench |
| Miscounted divider cycles | 0 | 0 | 0 | 0 | `divider` bench, 83 cycles at 1.2 × the corner's top frequency |
| div_out high time (%) | 50.8 to 54.8 | 50.8 to 55.3 | 50.9 to 55.1 | 40 to 60 | `divider` bench |
| Closed loop locked, every block transistors | 1 | not run | not run | 1 | `loop` bench, whole transistor deck |
| Settling run locked, on stand-ins | not run | 1 | 1 | | `loop` bench, stand-ins fitted to the corner's oscillator |
| Settling time from a 4 ns start error (µs) | 0.40 | 0.52 | 0.36 | | `loop` bench, same runs |

The loop runs at N = 8 + 314573/2^20 (8.3, 415 MHz), a ratio whose modulus
words cross the 7/8 boundary (words 6 to 11, mean 8.300 over the run). At
tt_27C_1v80 the band pre-run picks band 11, and the loop settles from a 4 ns
lag within 0.40 µs with no cycle slip. Its last two 32-cycle windows average a
phase error of −0.099 and 0.025 ns. That run has no device noise, so it says
nothing of random jitter. `doc/plots/lock_transient.png` shows vctrl and the
phase error of each cycle, and `doc/plots/tuning.png` the bands at each corner.

The rows still open, with their reasons, are listed in `signoff/pending`; CI
prints that list. The detector-and-pump, duty-cycle, power, model and logic rows
have no sign-off bench yet.

## 2 Use

Two commands do all the set-up, from a clone with the tools below on the PATH:

| Command | What it does |
|---|---|
| `make loop` | Main job. Runs the closed loop with every analog block as transistors and the modulator acting, at the typical corner, and prints its lock figures. It takes 11 to 12 minutes on one core. |
| `make test` | Installs the Python packages, runs the unit tests, then `signoff run signoff/valley_tick.toml` whole. |

`make vco` and `make divider` run one bench at one corner (`CORNER=ss_125C_1v71`
selects another). `make loop` at another corner runs the settling loop on
stand-ins. `make plots` redraws `doc/plots` from the last sign-off run. The
tools the project needs are ngspice 45 with XSPICE and its Icarus co-simulation
library, Icarus Verilog, Verilator, Python 3 with NumPy and pytest, the sky130A
kit under `PDK_ROOT`, and the sign-off command `signoff`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`, which CI prints.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `divider.spice` and `pll_core.spice` are parent levels |
| `circuits/standin/` | Behavioural stand-ins of the blocks for the settling runs at the slow and fast corners, not part of the IP; the oscillator's is fitted at each corner |
| `rtl/` | SystemVerilog logic: the MASH 1-1-1 modulator and its co-simulation wrapper |
| `benches/` | Sign-off benches (`vco.py`, `divider.py`, `loop.py`) and characterisation benches |
| `tools/` | Measurements used by the benches, each with tests, and the generators of test inputs and plots |
| `tests/` | Unit tests; `tests/cases/` holds the inputs they use |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, the record of design failures, and plots |

## 4 Run notes

The table below comes from two runs of `.ci/run` on clean clones of this
revision's code, on an 8-core machine with every bench of a corner on one core.

| Item | Figure |
|---|---|
| CI in all, `.ci/run` | 11.7 and 12.5 minutes, of which the sign-off run took 675 and 731 s |
| `loop` bench at tt_27C_1v80, whole transistor deck | 11.3 and 12.2 minutes (band pre-run 1.0, pump-off pre-run 0.9 to 1.0, closed loop 9.3 to 10.2) |
| Simulated microseconds per CPU minute, transistor deck | 0.234 and 0.213 (2.17 µs of simulated time in 555 and 607 CPU seconds) |
| `loop` bench at ss and ff, settling run on stand-ins | 2 and 3.5 minutes |
| `divider` bench | about 5 minutes a corner |
| `vco` bench | about 2 minutes a corner |

The transistor deck at tt_27C_1v80 now takes 11 to 12 minutes, within the 20
that the plan sets. Both runs gave the same lock figures. Before, it simulated
0.054 µs a CPU minute in the CI run of the previous revision (59 minutes, with
CI at 60), and 0.097 µs a CPU minute in a run of the same bench outside CI on
this machine (2.76 µs in 1,716 CPU seconds, 33 minutes in all). ngspice had
lowered trtol to 1 because of the modulator's XSPICE devices, which doubled the
time points. The deck now restores it with `xtrtol`, sets `bypass`, and runs 100
reference cycles instead of 130: the loop starts 4 ns out of phase with the
filter preset near lock, settles within 0.4 µs (20 cycles) and is judged on the
last 64 cycles. Short decks checked the settings before the whole run, and the
lock figures did not change (design failure 20 in `doc/failures.rst`).

Other points that a reader of the figures should know:

- The slow and fast corners run only the settling loop on stand-ins. Only the
  oscillator stand-in is fitted to the corner; the filter and pump stand-ins
  keep their typical values, and the ten transistor cycles started in lock that
  complete the corner check are not written yet.
- The `vco` bench loads the oscillator output with a kit clkbuf_2 in place of the
  divider's clock input, and the band pre-run of the `loop` bench with a kit
  inv_4 and 15 fF. The loop's filter preset absorbs the difference.
- The divider bench reaches moduli 5 to 10 and 14 to 17. Every modulus from 5 to
  20 was counted once outside CI at each corner, with no error.
- A run of the `vco` bench at the tt process and 1.8 V, outside CI, at −40 and
  125 °C (`signoff sim ... vco --corner tt_27C_1v80 --at temp=-40,125`) reads
  212 to 774 MHz cold and 355 to 1216 MHz hot, so the oscillator runs about
  60 % faster hot than cold in the same band. The band cannot absorb that drift
  yet (second-review case SR-3 in `doc/design_review.rst`), and the cold top of
  774 MHz misses the 800 MHz of the range row at that crossing, which
  `signoff/pending` lists.
- The detector-and-pump characterisation bench (`benches/pfdcp_qphi.py`, not a
  sign-off bench yet), run once outside CI on the schematic at tt_27C_1v80 and
  ss_125C_1v71, reads a gain deviation of 21 to 32 % near the window ends,
  against the 15 % row, because the steered pump's switch nodes need about
  0.3 ns to reach cpout there.

Design failures met so far, with their causes and fixes, are kept in
`doc/failures.rst`. The plots in `doc/plots` are written by `make plots` from
the run folders of the benches.
