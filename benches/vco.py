#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py : tuning curves of every band, and their temperature hold
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import tuning  # noqa: E402

BANDS = 16
EDGE = 100e-12
CYCLES = 6
HOLD_TEMPS = (-40.0, 125.0)
REFERENCE_MHZ = 50.0
OPERATING_MHZ = 415.0

# The tuning amplifier starts with vx parked at vdd, and at the slow corner and
# 125 C the ring still drifts 70 ns after en at vctrl = 0.40 V, so the first
# window waits for 120 ns. Each control level has its own oscillator, because
# a large step of vctrl takes tens of ns to settle in the same way.
START = 120e-9
GROUP = 8

# Band centres at vmid, typical and 1.8 V, roughly, scaled by process and
# supply. Windows are sized for a band 0.7x as fast, and the time step gives 50
# steps a cycle to one 1.25x as fast, the top of the control window.
TOP_GUESS = 1100e6
STEP_GUESS = 1.07
PROCESS_SPEED = {"ss": 0.68, "tt": 1.0, "ff": 1.16}
SLOW = 0.7
FAST = 1.25
SPEED = 1.0

# The divider runs at a fixed modulus of 8, as it does through BAND.
MODULUS = 8
DIVIDER_PIN_LOAD = 20e-15


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("missing environment: " + " ".join(missing))
    header, netlist, folder = (os.environ[name] for name in names)
    divider = os.path.join(ROOT, "circuits", "divider.spice")
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in (header, netlist, divider, cells):
        if not os.path.isfile(path):
            raise RuntimeError(f"no such file: {path}")
    text = open(header).read()
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
        if not found:
            raise RuntimeError("no vdd in SIGNOFF_VDD or the header")
        vdd = found.group(1)
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        found = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
        if not found:
            raise RuntimeError("no temperature in SIGNOFF_TEMP or the header")
        temp = found.group(1)
    os.makedirs(folder, exist_ok=True)
    return header, netlist, divider, cells, folder, float(vdd), float(temp)


def temperature_name(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def guess(band):
    return TOP_GUESS * SPEED * STEP_GUESS ** -band


def schedule(bands):
    """Time step, stop time, windows and band-code PWL points for one group.

    The group shares one transient, so the bias starts once, and the time step
    suits the fastest band of the group.
    """
    step = 1.0 / (50 * FAST * guess(min(bands)))
    codes = {bit: [(0.0, (bands[0] >> bit) & 1)] for bit in range(4)}
    windows = {}
    now = START
    for order, band in enumerate(bands):
        slow_period = 1.0 / (SLOW * guess(band))
        if order:
            for bit in range(4):
                old, new = (bands[order - 1] >> bit) & 1, (band >> bit) & 1
                if old != new:
                    codes[bit] += [(now, old), (now + EDGE, new)]
        settle = 1e-9 + slow_period
        windows[band] = (now + settle, now + settle + CYCLES * slow_period)
        now = windows[band][1]
    return step, now, windows, codes


def deck(header, netlist, divider, cells, folder, vdd, temp, levels):
    """One oscillator for each control level, stepped through every band."""
    lines = [
        f"* vco bench at {temp:g} C",
        f".include {header}",
        f".include {netlist}",
        f".include {divider}",
        f".include {cells}",
        "",
        "* supply, enable, band code and divider modulus",
        "vsupply    vdd     0     {vdd}",
        "venable    en_src  0     pwl(0 0 0.2n 0 0.3n {vdd})",
        "renable    en_src  en    1k",
    ]
    for bit in range(4):
        lines += [f"vband{bit}     b{bit}_src  0     pwl(0 0 1 0)", f"rband{bit}     b{bit}_src  band{bit}  1k"]
    for bit in range(5):
        level = "{vdd}" if (MODULUS >> bit) & 1 else "0"
        lines += [f"vp{bit}        p{bit}_src  0     {level}", f"rp{bit}        p{bit}_src  p{bit}    1k"]
    for index, level in enumerate(levels):
        lines += [
            "",
            f"* oscillator at vctrl = {level:.4f} V through the filter's output resistance, loaded as in the loop",
            f"vcontrol{index}  vc{index}_src  0  {level:.4f}",
            f"rcontrol{index}  vc{index}_src  vctrl{index}  10k",
            f"xvco{index}      vctrl{index} band3 band2 band1 band0 en out{index} vdd 0 vco",
            f"xoutbuf{index}   out{index} clk_out{index} vdd 0 outbuf",
            f"xroot{index}     clk_out{index} 0 0 vdd vdd root{index} sky130_fd_sc_hd__clkbuf_16",
            f"croute{index}    clk_out{index} 0 150f",
            f"croot{index}     root{index} 0 50f",
            f"xdivider{index}  out{index} p4 p3 p2 p1 p0 div_out{index} vdd 0 divider",
            f"cdetector{index} div_out{index} 0 {DIVIDER_PIN_LOAD:.3g}",
        ]
    lines += [
        "",
        ".option method=trap klu bypass=1 reltol=2e-3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=false",
        f"option temp={temp:g}",
    ]
    plan = {}
    for group in range(0, BANDS, GROUP):
        bands = list(range(group, group + GROUP))
        step, stop, windows, codes = schedule(bands)
        for band in bands:
            plan[band] = (group, windows[band])
        for bit in range(4):
            pwl = " ".join(f"{time:.6g} {level * vdd:g}" for time, level in codes[bit])
            lines.append(f"alter @vband{bit}[pwl] = [ {pwl} ]")
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        for index in range(len(levels)):
            lines.append(f"wrdata {wave_path(folder, temp, group, index)} v(clk_out{index})")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def wave_path(folder, temp, group, index):
    return os.path.join(folder, f"bands{group:02d}_{temperature_name(temp)}_{index}.txt")


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

def measure(folder, vdd, temp, levels, plan):
    rows = []
    waves = {}
    for band in range(BANDS):
        group, (start, stop) = plan[band]
        for index, vctrl in enumerate(levels):
            if (group, index) not in waves:
                waves[group, index] = tuning.read_wrdata(wave_path(folder, temp, group, index))
            times, values = waves[group, index]
            if times[-1] < stop * 0.999:
                raise RuntimeError(f"band {band} at {temp:g} C: run ended at {times[-1]:.4g} s")
            try:
                hertz = tuning.frequency(times, values, vdd / 2, start, stop)
            except tuning.MeasurementError as error:
                raise RuntimeError(f"band {band} at {temp:g} C, vctrl {vctrl:.3f} V: {error}") from None
            rows.append((band, vctrl, hertz / 1e6))
    return rows


def simulate(header, netlist, divider, cells, folder, vdd, temp, levels):
    text, plan = deck(header, netlist, divider, cells, folder, vdd, temp, levels)
    for group in range(0, BANDS, GROUP):
        for index in range(len(levels)):
            stale = wave_path(folder, temp, group, index)
            if os.path.exists(stale):
                os.remove(stale)
    name = f"vco_bench_{temperature_name(temp)}"
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} at {temp:g} C")
    fatal = re.search(r"^.*(error|singular|timestep too small).*$", result.stdout + result.stderr, re.M | re.I)
    if fatal:
        raise RuntimeError(f"ngspice at {temp:g} C: " + fatal.group(0).strip())
    return measure(folder, vdd, temp, levels, plan)


def main():
    global SPEED
    header, netlist, divider, cells, folder, vdd, corner_temp = environment()
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in PROCESS_SPEED:
        raise RuntimeError(f"no speed guess for process {process}")
    SPEED = PROCESS_SPEED[process] * vdd / 1.8
    low, mid, high = vdd / 4, vdd / 2, 3 * vdd / 4

    # The range rows need the pump window at the corner's own temperature, and
    # the hold needs vdd/4, vdd/2 and 3vdd/4 at both temperature ends.
    window = [low, mid, high]
    runs = []
    for temp in sorted({corner_temp, *HOLD_TEMPS}, key=lambda value: value != corner_temp):
        levels = {mid}
        if temp == corner_temp:
            levels |= {0.40, vdd - 0.40}
        if temp in HOLD_TEMPS:
            levels |= set(window)
        runs.append((temp, sorted(levels)))

    tables = {temp: simulate(header, netlist, divider, cells, folder, vdd, temp, levels) for temp, levels in runs}
    report(folder, vdd, corner_temp, tables)


def report(folder, vdd, corner_temp, tables):
    low, mid, high = vdd / 4, vdd / 2, 3 * vdd / 4
    window = [low, mid, high]
    tuning.write_table(os.path.join(folder, "tuning.csv"), tables[corner_temp])
    for temp in HOLD_TEMPS:
        tuning.write_table(os.path.join(folder, f"tuning_{temperature_name(temp)}.csv"), tables[temp])

    # range rows at the corner's own temperature
    figures = tuning.summary(tables[corner_temp])

    # hold between the temperature ends, over vdd/4 to 3vdd/4
    cold = [row for row in tables[HOLD_TEMPS[0]] if any(abs(row[1] - v) < 1e-6 for v in window)]
    hot = [row for row in tables[HOLD_TEMPS[1]] if any(abs(row[1] - v) < 1e-6 for v in window)]
    figures["hold_pct"], worst = tuning.hold(cold, hot, mid, low, high)
    for name, (margin, target, band) in worst.items():
        print(f"# hold {name}: {margin:.2f} % at {target} MHz in band {band}")

    curves = {temp: tuning.band_curves(rows) for temp, rows in (("cold", cold), ("hot", hot))}
    ratios = [hot_mhz / cold_mhz
              for band in curves["cold"]
              for (_, cold_mhz), (_, hot_mhz) in zip(curves["cold"][band], curves["hot"][band])]
    print(f"# f(125 C)/f(-40 C) at fixed vctrl and band: {min(ratios):.3f} to {max(ratios):.3f}")
    for name, points in curves.items():
        spans = [(band_points[-1][1] - band_points[0][1]) / band_points[1][1] * 100
                 for band_points in points.values()]
        print(f"# band span vdd/4 to 3vdd/4, {name}: {min(spans):.1f} to {max(spans):.1f} %")

    # gain of the band nearest the loop's operating point, at the corner's temperature
    own = tuning.band_curves(tables[corner_temp])
    band = min(own, key=lambda code: abs(tuning.frequency_at(own[code], mid) - OPERATING_MHZ))
    points = own[band]
    index = [abs(level - mid) < 1e-6 for level, _ in points].index(True)
    (first, f_first), (centre, f_centre), (last, f_last) = points[index - 1], points[index], points[index + 1]
    kvco = (f_last - f_first) / (last - first)
    ratio = OPERATING_MHZ / REFERENCE_MHZ
    print(f"# band {band} at vmid {f_centre:.1f} MHz: kvco {kvco:.1f} MHz/V from {first:.3f} to {last:.3f} V "
          f"({(f_centre - f_first) / (centre - first):.1f} below vmid, {(f_last - f_centre) / (last - centre):.1f} "
          f"above), kvco/N {kvco / ratio:.2f} MHz/V at N = {ratio:.2f}")

    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "hold_pct"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
