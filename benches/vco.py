#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py : tuning curves of every band at clk_out
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import tuning  # noqa: E402

BANDS = 16
POINTS = 5
EDGE = 100e-12
START = 10e-9
CYCLES = 5

# Band centres at typical, roughly. Windows are sized for a band 0.65x as fast
# and the time step for one 1.45x as fast, which covers every corner.
TOP_GUESS = 900e6
STEP_GUESS = 1.073
SLOW = 0.65
FAST = 1.45

# Temperature ends of the hold figure. Their windows are sized for a band 0.3x
# as fast, since at ss, 1.71 V and -40 C band 0 at 0.40 V runs at under half
# its typical rate.
ENDS = (-40, 125)
SLOW_ENDS = 0.3


def setting(header, variable, statement):
    """A corner value from its environment variable, else from the header."""
    value = os.environ.get(variable)
    if value is None:
        found = re.search(rf"^\s*{statement}\s*([0-9.eE+-]+)", open(header).read(), re.M | re.I)
        if not found:
            raise RuntimeError(f"no value in {variable} or the header")
        value = found.group(1)
    return float(value)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("missing environment: " + " ".join(missing))
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RuntimeError(f"no such file: {path}")
    vdd = setting(header, "SIGNOFF_VDD", r"\.param\s+vdd\s*=")
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(cells):
        raise RuntimeError(f"no such file: {cells}")
    os.makedirs(folder, exist_ok=True)
    return header, netlist, cells, folder, float(vdd)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def schedule(band, voltages, slow=SLOW):
    """Time step, stop time and measurement windows for one band."""
    guess = TOP_GUESS / STEP_GUESS ** band
    slow_period = 1.0 / (slow * guess)
    step = 1.0 / (50 * FAST * guess)
    settle = 1e-9 + 1.5 * slow_period
    length = settle + CYCLES * slow_period
    windows, points = [], [(0.0, voltages[0])]
    begin = START + slow_period
    for index, vctrl in enumerate(voltages):
        if index:
            points += [(begin, voltages[index - 1]), (begin + EDGE, vctrl)]
        windows.append((begin + settle, begin + length))
        begin += length
    return step, begin, windows, points


def trace_name(tag, band):
    return f"band{band:02d}{'_' + tag if tag else ''}.txt"


def sweeps_for(corner_temp):
    """The corner's own sweep, then each temperature end that differs from it."""
    sweeps = [("", None, SLOW)]
    for temp in ENDS:
        if corner_temp is None or abs(temp - corner_temp) > 0.5:
            sweeps.append((f"t{temp:+d}C".replace("+", "p").replace("-", "n"), temp, SLOW_ENDS))
    return sweeps


def deck(header, netlist, cells, folder, vdd, voltages, sweeps):
    lines = [
        "* vco bench",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "* supply, enable and band code",
        "vsupply    vdd     0     {vdd}",
        "venable    en_src  0     pwl(0 0 0.2n 0 0.3n {vdd})",
        "renable    en_src  en    1k",
    ]
    for bit in range(4):
        lines += [f"vband{bit}     b{bit}_src  0     0", f"rband{bit}     b{bit}_src  band{bit}  1k"]
    lines += [
        "",
        "* control voltage through a resistor, stepped across the window",
        "vcontrol   vc_src  0     0",
        "rcontrol   vc_src  vctrl 10k",
        "",
        "* device under test and its loads",
        "xvco       vctrl band3 band2 band1 band0 en out vdd 0 vco",
        "xoutbuf    out clk_out vdd 0 outbuf",
        "xroot      clk_out 0 0 vdd vdd root sky130_fd_sc_hd__clkbuf_16",
        "croute     clk_out 0 150f",
        "croot      root    0 50f",
        "* The divider is not in this netlist, so a kit clkbuf_2 stands in for its clock input.",
        "xdivider   out 0 0 vdd vdd divider_in sky130_fd_sc_hd__clkbuf_2",
        "",
        ".option method=trap klu bypass=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=false",
    ]
    plan = {}
    for tag, temp, slow in sweeps:
        if temp is not None:
            lines.append(f"option temp={temp}")
        for band in range(BANDS):
            step, stop, windows, points = schedule(band, voltages, slow)
            plan[tag, band] = windows
            pwl = " ".join(f"{time:.4g} {value:.4f}" for time, value in points)
            path = os.path.join(folder, trace_name(tag, band))
            for bit in range(4):
                lines.append(f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}")
            lines += [
                f"alter @vcontrol[pwl] = [ {pwl} ]",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                f"wrdata {path} v(clk_out)",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

def measure(folder, plan, tag, voltages, vdd):
    rows = []
    for band in range(BANDS):
        times, values = tuning.read_wrdata(os.path.join(folder, trace_name(tag, band)))
        for vctrl, (start, stop) in zip(voltages, plan[tag, band]):
            if times[-1] < stop * 0.999:
                raise RuntimeError(f"band {band}{' ' + tag if tag else ''}: run ended at {times[-1]:.4g} s")
            try:
                hertz = tuning.frequency(times, values, vdd / 2, start, stop)
            except tuning.MeasurementError as error:
                raise RuntimeError(f"band {band}{' ' + tag if tag else ''}, vctrl {vctrl:.3f} V: "
                                   f"{error}") from None
            rows.append((band, vctrl, hertz / 1e6))
    return rows


def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    header, netlist, cells, folder, vdd = environment()
    corner_temp = setting(header, "SIGNOFF_TEMP", r"\.temp\s")
    voltages = list(np.linspace(0.40, vdd - 0.40, POINTS))
    sweeps = sweeps_for(corner_temp)
    text, plan = deck(header, netlist, cells, folder, vdd, voltages, sweeps)
    for tag, _, _ in sweeps:
        for band in range(BANDS):
            stale = os.path.join(folder, trace_name(tag, band))
            if os.path.exists(stale):
                os.remove(stale)
    path = os.path.join(folder, "vco_bench.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "vco_bench.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    fatal = re.search(r"^.*(error|singular|timestep too small).*$", result.stdout + result.stderr, re.M | re.I)
    if fatal:
        raise RuntimeError("ngspice: " + fatal.group(0).strip())

    # range and bands at the corner
    rows = measure(folder, plan, "", voltages, vdd)
    tuning.write_table(os.path.join(folder, "tuning.csv"), rows)
    figures = tuning.summary(rows)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct"):
        print(f"{name} = {figures[name]:.2f}")

    # temperature hold, the corner's process and supply at both ends
    tables = {}
    for tag, temp, _ in sweeps:
        tables[corner_temp if temp is None else temp] = rows if temp is None else \
            measure(folder, plan, tag, voltages, vdd)
    for temp in ENDS:
        match = [key for key in tables if abs(key - temp) <= 0.5]
        if not match:
            raise RuntimeError(f"no tuning table at {temp} C")
        tables[temp] = tables[match[0]]
        if temp != corner_temp:
            tuning.write_table(os.path.join(folder, f"tuning_{temp:+d}C.csv"), tables[temp])
    cold, hot = tables[ENDS[0]], tables[ENDS[1]]
    low, high = voltages[0], voltages[-1]
    figure, worst = tuning.hold(cold, hot, vdd / 2, low, high)
    retarget, where = tuning.retarget_hold(cold, hot, vdd / 2, low, high)
    for direction, (margin, target, band) in worst.items():
        print(f"# hold {direction.replace('_', ' ')}: least {margin:.2f} % at {target} MHz, band {band}")
    print(f"# retarget hold: least {where[0]:.2f} % from {where[1]} MHz times {where[3]}, band {where[2]}, "
          f"{where[4].replace('_', ' ')}")
    print(f"# hold window {low:.2f} to {high:.2f} V, band chosen at vdd/2, targets 400 to 800 MHz "
          f"every 5 MHz, ring loaded by outbuf and a kit clkbuf_2")
    print(f"hold_pct = {figure:.2f}")
    print(f"hold_retarget_pct = {retarget:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
