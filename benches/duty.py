#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# duty.py : clk_out duty cycle with the ring at 800 MHz
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dutycycle  # noqa: E402

CELL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TARGET       = 800e6
TOLERANCE    = 0.005       # share of the target
BAND_RATIO   = 1.073       # frequency ratio of adjacent bands, roughly
BAND_TRIALS  = 3
TUNE_STEPS   = 5
SLOPE_GUESS  = 0.30        # relative gain df/f per volt, first Newton step
WINDOW_EDGE  = 0.40        # V, pump compliance from either rail
SETTLE       = 16          # cycles left out after START
CYCLES       = 16          # a whole number of the input stage's 4-cycle pattern
START        = 10e-9       # left out after the ring starts from its operating point
STOP         = START + (SETTLE + CYCLES + 1) / (0.85 * TARGET)
STEP         = 10e-12      # 125 steps a cycle; at 25 ps the ring output read 1 % low
ROUTE        = 150e-15     # clock-tree wire at clk_out
# The decks solve with KLU: sample 1 at ss read the same frequency and duty
# as the default solver to 1e-8, in a fifth less time.


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIB
    env = {
        "header":  pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir":     pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "cells":   cells,
        "divider": ROOT / "circuits" / "divider.spice",
        "input":   ROOT / "benches" / "divider_input.spice",
    }
    for key in ("header", "netlist", "cells", "divider", "input"):
        if not env[key].is_file():
            raise BenchError(f"{key} file not found: {env[key]}")
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(env, band, tune, name):
    """Ring at one band and one filter input level, loaded as in the loop.

    The bench's source at cpout stands for the pump of a locked loop, so vctrl
    reaches the ring through the filter itself. The ring is held by en for the
    operating point, since at ff a running ring and the divider kept ngspice's
    operating point from converging. en rising kicks vctrl down by about 15 mV,
    and R3 with C3 restores it with a 21 ns time constant, so the first SETTLE
    cycles are left out.
    """
    lines = [f"* duty bench, band {band}, cpout {tune:.4f} V",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {env['cells']}",
             f".include {env['divider']}",
             f".include {env['input']}",
             "",
             "* supply and code levels",
             "vdd     vdd     0  {vdd}",
             "vhi     hi      0  {vdd}",
             "vlo     lo      0  0",
             "ven     en_src  0  {vdd}",
             "ren     en_src  en 1k",
             ""]

    lines.append("* band word")
    for bit in range(3, -1, -1):
        lines.append(f"rband{bit}  band{bit}  {'hi' if (band >> bit) & 1 else 'lo'}  1k")

    lines += ["",
              "* filter held at the level of a locked pump, preset off",
              f"vtune   cpout   0  {tune:.6f}",
              "xbias   en iref vlo vmid vhi vdd 0  bias",
              "xiref   iref iref 0 0  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "xlpf    cpout vctrl lo lo lo vlo vmid vhi 0  lpf",
              "",
              "* ring, the divider level's input stage and the output buffer into the",
              "* clock-tree root",
              "xvco    vctrl vlo band3 band2 band1 band0 en out vdd 0  vco",
              "* The ring starts from its operating point with en high, where the",
              "* filtered fixed bias already holds its final value.",
              ".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0",
              "xdiv    out vdd 0  divider_input",
              "xoutbuf out clk_out vdd 0  outbuf",
              "xroot   clk_out 0 0 vdd vdd root  sky130_fd_sc_hd__clkbuf_16",
              f"croute  clk_out 0  {ROUTE:.4g}",
              "croot   root    0  50f",
              "",
              # 1 Tohm from every node to ground: without it the operating
              # point of samples 5 and 9 at ss_125C_1v71 put the tuning
              # amplifier on its false point and the ring at 459 MHz where it
              # runs at 829 (design failures 73 and 75)
              ".option method=trap klu bypass=0 rshunt=1e12",
              ".save v(out) v(clk_out)",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {STOP:.4g} 0 {STEP:.4g}",
              f"wrdata {name}.txt v(out) v(clk_out)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, name, text):
    path = env["dir"] / f"{name}.spice"
    path.write_text(text)
    log = env["dir"] / f"{name}.log"
    wave = env["dir"] / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True,
                              text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    log.write_text(text)
    failed = re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*could not find)", text)
    if done.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wave, cpu


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class Ring:
    def __init__(self, env):
        self.env = env
        self.level = env["vdd"] / 2
        self.runs = []
        self.cpu = 0.0

    def run(self, band, tune):
        name = f"duty_{len(self.runs):02d}"
        wave, cpu = simulate(self.env, name, deck(self.env, band, tune, name))
        self.cpu += cpu
        time, traces = dutycycle.read_traces(wave, ["v(out)", "v(clk_out)"])
        reading = {
            "band":  band,
            "tune":  tune,
            "hertz": dutycycle.frequency(time, traces["v(clk_out)"], self.level, SETTLE, CYCLES),
            "duty":  dutycycle.duty_pct(time, traces["v(clk_out)"], self.level, SETTLE, CYCLES),
            "ring":  dutycycle.duty_pct(time, traces["v(out)"], self.level, SETTLE, CYCLES),
        }
        self.runs.append(reading)
        print(f"# run {name}: band {band}, cpout {tune:.4f} V, {reading['hertz'] / 1e6:.2f} MHz, "
              f"clk_out {reading['duty']:.2f} %, ring output {reading['ring']:.2f} %, "
              f"ngspice cpu {cpu:.1f} s")
        return reading

    def last(self, band, tune):
        return next(run for run in reversed(self.runs) if run["band"] == band and run["tune"] == tune)


def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    env = environment()
    vdd = env["vdd"]
    middle = vdd / 2
    ring = Ring(env)

    # band nearest the target at mid-window, as the band search takes it
    band, readings = dutycycle.nearest_band(lambda code: ring.run(code, middle)["hertz"],
                                            TARGET, 0, BAND_RATIO, BAND_TRIALS)
    print("# bands at vdd/2 (MHz): " + " ".join(
        f"{code}:{hertz / 1e6:.1f}" for code, hertz in sorted(readings.items())))

    # control level for the target inside that band
    tune, _, _ = dutycycle.tune(lambda value: ring.run(band, value)["hertz"], TARGET,
                                WINDOW_EDGE, vdd - WINDOW_EDGE, middle, readings[band],
                                SLOPE_GUESS * readings[band], TOLERANCE, TUNE_STEPS)
    final = ring.last(band, tune)

    print(f"# crossing level {ring.level:.4f} V (vdd/2), {CYCLES} cycles after {SETTLE}")
    print(f"# band {band}, cpout {tune:.4f} V through the filter, "
          f"{len(ring.runs)} runs, ngspice cpu {ring.cpu:.1f} s")
    print(f"clk_mhz = {final['hertz'] / 1e6:.3f}")
    print(f"ring_duty_pct = {final['ring']:.3f}")
    print(f"duty_pct = {final['duty']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dutycycle.MeasurementError, dutycycle.TuningError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
