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
 ref_in ─▶ refbuf ─ref─▶┌───────┐ cpout ┌─────┐ vctrl ┌─────┐ vco ┌────────┐
                        │ pfdcp │──────▶│ lpf │──────▶│ vco │──┬─▶│ outbuf │─▶ clk_out
                  ┌─fb─▶│PFD+CP │       └─────┘       └─────┘  │  └────────┘
                  │     └───────┘          ▲ preset      ▲ band │
                  │       ▲ trim,icp,cal   │             │      ▼
                  │       │        ┌───────┴──┐          │ ┌──────────────┐
                  │     bias       │ MASH     │──p[4:0]──┼▶│ divider      │
                  │                │ 1-1-1    │          │ │ 4 × TSPC 2/3 │
                  │                └──────────┘          │ └──────────────┘
                  └──────────────── div_out ◀──────────────────┘
```

## 1 Status

The whole loop runs on first-cut transistors at the typical corner. The table
below gives each figure with the run that made it. Every figure is from the
schematic with estimated wire loads; nothing is drawn or extracted yet, and no
figure comes from a model. The limits are the specification's.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency (MHz) | 281.2 | 245.9 | 363.5 | ≤ 400 | `vco` bench |
| Highest output frequency (MHz) | 996.5 | 901.4 | 1230.0 | ≥ 800 | `vco` bench |
| Least overlap of adjacent bands (%) | 17.5 | 13.4 | 19.2 | ≥ 5 | `vco` bench |
| Miscounted divider cycles | 0 | 0 | 0 | 0 | `divider` bench, 83 cycles at 1.2 × the top frequency |
| div_out high time (%) | 50.8 to 54.8 | 50.8 to 55.3 | 50.9 to 55.1 | 40 to 60 | `divider` bench |
| Closed loop locked, all transistors | LOOPTT | not run | not run | 1 | `loop` bench, whole transistor deck |
| Settling run locked, stand-ins | | 1 (0.52 µs) | FFSTANDIN | | `loop` bench, settling run on stand-ins |

The rows still open, with their reasons, are listed in `signoff/pending`; CI
prints that list. The detector-and-pump, duty-cycle, power, model and logic rows
have no sign-off bench yet.

## 2 Use

Two commands do all the set-up, from a clone with the tools below on the PATH:

| Command | What it does |
|---|---|
| `make loop` | Main job. Runs the closed loop with every analog block as transistors and the modulator acting, at the typical corner, and prints its lock figures. |
| `make test` | Installs the Python packages, runs the unit tests, then `signoff run signoff/valley_tick.toml` whole. |

`make vco` and `make divider` run one bench at one corner (`CORNER=ss_125C_1v71`
selects another). The tools the project needs are ngspice 45 with XSPICE and
its Icarus co-simulation library, Icarus Verilog, Verilator, Python 3 with
NumPy and pytest, the sky130A kit under `PDK_ROOT`, and the sign-off command
`signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block; `divider.spice` and `pll_core.spice` are parent levels |
| `circuits/standin/` | Behavioural stand-ins of the blocks, fitted to their benches, for corner runs of the loop; not part of the IP |
| `rtl/` | SystemVerilog logic: the MASH 1-1-1 modulator and its co-simulation wrapper |
| `benches/` | Sign-off benches (`vco.py`, `divider.py`, `loop.py`) and characterisation benches |
| `tools/` | Measurements and generators used by the benches, each with tests |
| `tests/` | Unit tests; `tests/cases/` holds the inputs they use |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and the record of design failures |

## 4 Run notes

RUNNOTES
