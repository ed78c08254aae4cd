#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : closed-loop lock bench of pll_core
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lockcheck     # noqa: E402
import mash_cosim    # noqa: E402

CELL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

F_REF        = 50e6
NINT         = 8
FRAC         = 314573                  # N = 8.3000, 415 MHz
RATIO        = NINT + FRAC / 2**20
F_TARGET     = RATIO * F_REF
START_ERROR  = 4e-9                    # fb lags ref at the first compared edge
RUN_TIME     = 7e-6                    # from the first compared edge
SETUP_TIME   = 250e-9                  # bias and oscillator start, pump off
STEPS_CYCLE  = 50
WINDOW_LOW   = 0.40                    # pump compliance from either rail
BAND_SPLIT   = 0.15                    # band pre-run at vmid -/+ this

CODES = {"trim": 8, "icp": 1, "cal": 0, "pump_en": 1, "preset": 0, "en": 1}

# ------------------------------------------------------------------------------
# Blocks and stand-ins
# ------------------------------------------------------------------------------

LEAF_CELLS = ("refbuf", "pfdcp", "lpf", "vco", "div23", "bias", "outbuf")
ANALOG     = ("refbuf", "pfdcp", "lpf", "vco", "divider", "bias", "outbuf")

PORTS = {
    "vco":     "vctrl band3 band2 band1 band0 en out vdd vss",
    "pfdcp":   "ref fb trim3 trim2 trim1 trim0 icp1 icp0 cal pump_en iref cpout early vdd vss",
    "divider": "clk p4 p3 p2 p1 p0 div_out vdd vss",
    "lpf":     "cpout vctrl preset vmid vss",
}

# filter nodes that hold charge, for the preset .ic
LPF_NODES = ("x1.cpout", "x1.vctrl", "x1.xlpf.zero")

# element letters that are not transistors, kit devices or wire loads
BEHAVIOURAL = re.compile(r"^\s*[abefghsw]", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------

def split_subckts(text):
    """Map of subckt name to its lines, and the lines outside any subckt."""
    blocks, outside, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            blocks[current] = [line]
        elif head == ".ends" and current is not None:
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            outside.append(line)
    return blocks, outside


def behavioural_lines(lines):
    return [line for line in lines if BEHAVIOURAL.match(line)]


def netlist_without(path, names, out_path):
    """Copy of the leaf netlist without the subckts that stand-ins replace."""
    text = pathlib.Path(path).read_text()
    blocks, outside = split_subckts(text)
    kept = list(outside)
    for name, lines in blocks.items():
        if name not in names:
            kept += lines
    pathlib.Path(out_path).write_text("\n".join(kept) + "\n")


def standin_adapters(standins, fit):
    """Subckts named as the real blocks that instance the stand-ins."""
    lines = []
    for name in standins:
        ports = PORTS[name]
        params = ""
        if name == "vco":
            params = f" fc={fit['fc']:.6g} kvco={fit['kvco']:.6g} vc={fit['vc']:.6g}"
        lines += [f".include {ROOT / 'circuits' / 'standin' / (name + '.spice')}",
                  f".subckt {name} {ports}",
                  f"xstandin {ports} {name}_standin{params}",
                  f".ends {name}", ""]
    return "\n".join(lines)


def check_transistors(netlist_paths):
    """True when every analog block in these files is transistor level."""
    blocks = {}
    for path in netlist_paths:
        found, _ = split_subckts(pathlib.Path(path).read_text())
        blocks.update(found)
    for name in ANALOG + ("div23",):
        if name not in blocks or behavioural_lines(blocks[name]):
            return False
    return True


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck_path, log_path, timeout):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck_path.name}: ngspice ran over {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path.write_text(done.stdout + done.stderr)

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    failed = re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*could not find)", done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {done.returncode}"
        raise BenchError(f"{deck_path.name}: ngspice failed ({reason}), see {log_path}")
    return cpu, time.time() - start


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data


def header_lines(env):
    return [f".include {env['header']}"]


# ------------------------------------------------------------------------------
# Band pre-run
# ------------------------------------------------------------------------------

def band_prerun(env, run_dir, netlist):
    """Open-loop frequency of every band at vmid -/+ BAND_SPLIT."""
    vdd = env["vdd"]
    vmid = 0.5 * vdd
    levels = (vmid - BAND_SPLIT, vmid + BAND_SPLIT)
    f_max = 1.5e9

    lines = [f"band pre-run of vco, {env['corner']}"] + header_lines(env) + [
        f".include {netlist}",
        f".include {env['cells']}",
        "",
        "vdd vdd 0 {vdd}",
        "ven enx 0 pwl(0 0 1n 0 1.2n {vdd})",
        "ren enx en 1k",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
    ]
    for index, level in enumerate(levels):
        lines.append(f"vc{index} vc{index} 0 {level:.4f}")

    outputs = []
    for band in range(16):
        bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
        for index in range(len(levels)):
            tag = f"{band}_{index}"
            pins = []
            for bit, value in zip((3, 2, 1, 0), bits):
                lines.append(f"rb{bit}_{tag} b{bit}_{tag} {'hi' if value else 'lo'} 1k")
                pins.append(f"b{bit}_{tag}")
            lines.append(f"xv_{tag} vc{index} {' '.join(pins)} en o_{tag} vdd 0 vco")
            lines.append(f"xl_{tag} o_{tag} 0 0 vdd vdd ol_{tag} sky130_fd_sc_hd__inv_4")
            lines.append(f"cw_o_{tag} o_{tag} 0 15f")
            outputs.append(f"v(o_{tag})")

    stop = 120e-9
    lines += [
        "",
        ".option method=trap",
        ".save " + " ".join(outputs),
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.4g} 0 {1 / (STEPS_CYCLE * f_max):.4g}",
        "wrdata bands.txt " + " ".join(outputs),
        ".endc",
        ".end",
    ]
    deck = run_dir / "loop_bands.spice"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, run_dir / "loop_bands.log", timeout=900)

    data = read_columns(run_dir / "bands.txt", len(outputs))
    freq = np.full((16, len(levels)), np.nan)
    for column in range(len(outputs)):
        edges = lockcheck.rising_edges(data[:, 2 * column], data[:, 2 * column + 1], 0.5 * vdd)
        edges = edges[edges > 40e-9]
        if edges.size >= 6:
            freq[column // len(levels), column % len(levels)] = \
                (edges.size - 1) / (edges[-1] - edges[0])
    return levels, freq


def choose_band(levels, freq, vdd):
    """Band nearest the target at vmid, its gain and the preset voltage."""
    centre = freq.mean(axis=1)
    if np.all(np.isnan(centre)):
        raise BenchError("no band oscillated in the pre-run")
    band = int(np.nanargmin(np.abs(centre - F_TARGET)))
    kvco = (freq[band, 1] - freq[band, 0]) / (levels[1] - levels[0])
    if not kvco > 0:
        raise BenchError(f"band {band}: frequency does not rise with vctrl")
    vmid = 0.5 * vdd
    preset = vmid + (F_TARGET - centre[band]) / kvco
    preset = min(max(preset, WINDOW_LOW), vdd - WINDOW_LOW)
    return {"band": band, "fc": float(centre[band]), "kvco": float(kvco),
            "vc": vmid, "preset": float(preset)}


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def loop_deck(env, run_dir, includes, mash_text, fit, ref_delay, pump_on, stop, title):
    vdd = env["vdd"]
    codes = dict(CODES)
    code_bits = {"band": (fit["band"], 4), "trim": (codes["trim"], 4), "icp": (codes["icp"], 2)}

    lines = [title] + header_lines(env) + [f".include {path}" for path in includes]
    lines += [mash_text, ""]

    lines += ["* supply and code levels",
              "vdd vdd 0 {vdd}",
              "vhi hi 0 {vdd}",
              "vlo lo 0 0", ""]

    lines += ["* reference, 200 ps edges through 50 Ohm",
              f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 200p 200p 9.8n 20n)",
              "rref ref_src ref_in 50", ""]

    lines += ["* static codes"]
    for name, (value, width) in code_bits.items():
        for bit in range(width - 1, -1, -1):
            level = "hi" if (value >> bit) & 1 else "lo"
            lines.append(f"r{name}{bit} {name}{bit} {level} 1k")
    lines += [f"rcal cal {'hi' if codes['cal'] else 'lo'} 1k",
              f"rpreset preset {'hi' if codes['preset'] else 'lo'} 1k", ""]

    lines += ["* enables and modulator reset",
              "ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})",
              "ren en_src en 1k"]
    if pump_on is None:
        lines.append("rpump pump_en lo 1k")
    else:
        lines += [f"vpump pump_src 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 200e-12:.6e} {{vdd}})",
                  "rpump pump_src pump_en 1k"]
    lines += ["vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})",
              "rrst rst_src rst_n 1k", ""]

    lines += ["* loop",
              "x1 ref_in clk_out div_out p4 p3 p2 p1 p0 band3 band2 band1 band0",
              "+ trim3 trim2 trim1 trim0 icp1 icp0 cal pump_en preset en early vdd 0 pll_core",
              "xmash div_out rst_n p4 p3 p2 p1 p0 vdd 0 mash_port", ""]

    lines += ["* clock tree root and synchroniser loads",
              "xroot clk_out 0 0 vdd vdd root_out sky130_fd_sc_hd__clkbuf_16",
              "cw_clk_out clk_out 0 150f",
              "xsync early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1",
              "cw_early early 0 5f", ""]

    lines += ["* filter preset near lock",
              ".ic " + " ".join(f"v({node})={fit['preset']:.4f}" for node in fit["lpf_nodes"]),
              ""]

    max_step = 1.0 / (STEPS_CYCLE * F_TARGET)
    lines += [".option method=trap",
              ".save v(x1.ref) v(div_out) v(x1.vctrl)",
              ".control",
              "set num_threads=1",
              f"tran 10p {stop:.6e} 0 {max_step:.4e}",
              "wrdata edges.txt v(x1.ref) v(div_out)",
              "wrdata vctrl.txt v(x1.vctrl)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def first_edges(env, run_dir):
    data = read_columns(run_dir / "edges.txt", 2)
    threshold = 0.5 * env["vdd"]
    ref = lockcheck.rising_edges(data[:, 0], data[:, 1], threshold)
    fb = lockcheck.rising_edges(data[:, 2], data[:, 3], threshold)
    return ref, fb


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    env = {
        "header":  pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir":     pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner":  os.environ["SIGNOFF_CORNER"],
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "cells":   pathlib.Path(pdk) / CELL_LIB,
    }
    for key in ("header", "netlist", "cells"):
        if not env[key].is_file():
            raise BenchError(f"{key} file not found: {env[key]}")
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def parse_standins(text):
    if text is None:
        return ()
    names = tuple(PORTS) if text == "all" else tuple(text.split(","))
    unknown = [name for name in names if name not in PORTS]
    if unknown:
        raise BenchError("no stand-in for " + ", ".join(unknown))
    for name in names:
        if not (ROOT / "circuits" / "standin" / f"{name}.spice").is_file():
            raise BenchError(f"stand-in file missing: circuits/standin/{name}.spice")
    return names


def main():
    parser = argparse.ArgumentParser(description="Closed-loop lock bench of pll_core.")
    parser.add_argument("--standin", nargs="?", const="all", default=None,
                        help="blocks run as behavioural stand-ins: all, or a list "
                             "of vco,pfdcp,divider,lpf")
    args = parser.parse_args()

    env = environment()
    standins = parse_standins(args.standin)
    run_dir = env["dir"]

    # leaf cells, less those replaced by stand-ins
    netlist = env["netlist"]
    if standins:
        netlist = run_dir / "loop_cells.spice"
        netlist_without(env["netlist"], set(standins), netlist)

    # band, gain and preset from the corner's own oscillator
    levels, freq = band_prerun(env, run_dir, env["netlist"])
    fit = choose_band(levels, freq, env["vdd"])
    fit["lpf_nodes"] = LPF_NODES if "lpf" not in standins else LPF_NODES[:2]
    print(f"# band {fit['band']}: {fit['fc'] / 1e6:.1f} MHz at vmid, "
          f"kvco {fit['kvco'] / 1e6:.1f} MHz/V, preset {fit['preset']:.3f} V")

    includes = [netlist, env["cells"]]
    if "divider" not in standins:
        includes.append(ROOT / "circuits" / "divider.spice")
    includes.append(ROOT / "circuits" / "pll_core.spice")
    adapters = standin_adapters(standins, fit)
    mash_text = mash_cosim.build(run_dir, NINT, FRAC, ROOT, include_cells=False)
    mash_text += "\n" + adapters

    # pre-run with the pump off, for the fb edge times and the refbuf delay
    title = f"loop pre-run, {env['corner']}"
    deck = run_dir / "loop_prerun.spice"
    deck.write_text(loop_deck(env, run_dir, includes, mash_text, fit, 1e-9, None,
                              SETUP_TIME + 60e-9, title))
    run_ngspice(deck, run_dir / "loop_prerun.log", timeout=1200)
    ref, fb = first_edges(env, run_dir)
    source = 1e-9 + 100e-12 + 20e-9 * np.arange(ref.size + 1)
    delays = ref - source[np.searchsorted(source, ref) - 1]
    if ref.size < 3 or fb.size < 3:
        raise BenchError("pre-run: ref or div_out does not toggle")
    refbuf_delay = float(np.median(delays[1:]))
    compared = float(fb[np.searchsorted(fb, SETUP_TIME)])

    # reference delayed so that fb lags by START_ERROR at the compared edge
    ref_edge = compared - START_ERROR
    ref_delay = (ref_edge - refbuf_delay - 100e-12) % 20e-9
    pump_on = ref_edge - 6e-9
    stop = ref_edge + RUN_TIME

    title = f"loop, {env['corner']}"
    deck = run_dir / "loop.spice"
    deck.write_text(loop_deck(env, run_dir, includes, mash_text, fit, ref_delay, pump_on,
                              stop, title))
    cpu, wall = run_ngspice(deck, run_dir / "loop.log", timeout=3600)

    # edge record from half a period before the compared ref edge
    ref, fb = first_edges(env, run_dir)
    begin = ref_edge - 10e-9
    ref, fb = ref[ref > begin], fb[fb > begin]
    if ref.size == 0 or abs(ref[0] - ref_edge) > 0.2e-9:
        raise BenchError("main run: the compared ref edge is not where it was placed")
    lockcheck.write_edges(run_dir / "loop_edges.csv", ref, fb,
                          header="generated by benches/loop.py, detector input edges")
    result = lockcheck.judge(*lockcheck.read_edges(run_dir / "loop_edges.csv"))

    first_error = fb[0] - ref[0]
    transistors = not standins and check_transistors([env["netlist"],
                                                      ROOT / "circuits" / "divider.spice"])
    print(f"# start phase error {first_error * 1e9:.2f} ns, {result['cycles']} cycles, "
          f"{result['slips']} slips, cpu {cpu:.0f} s, wall {wall:.0f} s")
    print("# window means (ns): "
          + " ".join(f"{value * 1e9:.3f}" for value in result["window_means_s"]))
    if transistors:
        print(f"locked_transistors = {result['locked']}")
    elif not standins:
        print("# locked_transistors not printed: a block in the netlist is behavioural")
    print(f"locked = {result['locked']}")
    if result["settle_s"] is None:
        print("# settle_us not printed: the phase error never stayed inside 0.5 ns")
    else:
        print(f"settle_us = {result['settle_s'] * 1e6:.3f}")
    print(f"phase_error_ns = {result['phase_error_s'] * 1e9:.4f}")
    print(f"sim_us_per_cpu_min = {(stop * 1e6) / (cpu / 60.0):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lockcheck.RecordError, mash_cosim.CompileError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
