#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py : closed-loop lock bench of pll_core
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lockcheck     # noqa: E402
import spicewatch    # noqa: E402
import mash_cosim    # noqa: E402
import model_agreement  # noqa: E402
import modulus       # noqa: E402

CELL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

F_REF        = 50e6
START_ERROR  = 4e-9                    # fb lags ref at the first compared edge
# The run ends once the model comparison has its 96 cycles and the lock check
# its last two 32-cycle windows after settling, since the deck sets CI's time.
RUN_TIME     = 2.0e-6                  # from the first compared edge, 100 cycles
SETUP_TIME   = 150e-9                  # bias and oscillator start, pump off
REF_HOLD     = 80e-9                   # ref held low while the divider starts
# operating-point aids tried in turn: none, then 1 Tohm from every node to
# ground (about 1 ms with a node's few fF), which gives the divider's floating
# nodes a DC path (design failure 66), then 10 Gohm (10 us on 1 fF, 0.2 nA at
# vdd), the first that converged for the rebuilt oscillator's loop at
# ff_n40C_1v89 (design failure 75), then the same with gmin at 1e-11 S, the
# first that converged there with the drawn arbiter's flag latch (design
# failure 78)
OP_AIDS      = ("", "rshunt=1e12", "rshunt=1e10", "rshunt=1e10 gmin=1e-11")
PROBE_TIME   = 1e-9                    # probe run that checks the start
PRESET_HELD  = 1e-3                    # vctrl at the start within this of the preset
# First band slot of the band pre-runs, after the tuning amplifier settles.
# They start from an operating point with en high, where the fixed bias holds
# its final value, with 1 Tohm from every node to ground (design failure 75).
BAND_START   = 80e-9
MASH_RELEASE = 80e-9                   # modulator reset held until div_out runs
STEPS_CYCLE  = 50
WINDOW_LOW   = 0.40                    # pump compliance from either rail
BAND_SPLIT   = 0.15                    # band pre-run at vmid -/+ this
SWEEP_F_MAX  = 1.5e9                   # step limit of the every-band sweep

# wall-second guards, ten times the slowest run met on a slow host
BAND_GUARD   = 4000
PRERUN_GUARD = 6000
LOOP_GUARD   = 36000

# ratios by output frequency in MHz: Nint and the 20-bit fraction
RATIOS = {
    415: (8, 314573),                  # N = 8.3000, words cross 7/8
    790: (15, 838861),                 # N = 15.8000, words cross 15/16
}

CODES = {"trim": 8, "psel": 0, "cal": 0, "preset": 0}

# icp as BAND sets it: the pump current of each code in units of IcpSlope
# (rtl/vt_seq.sv) and the loop gain Icp Kvco/N that the codes hold, 19.5 uA
# at 16.5 MHz/V
ICP_OFFSET   = 179
ICP_SLOPE    = 64
ICP_NOMINAL  = ICP_OFFSET + 2 * ICP_SLOPE
GAIN_NOMINAL = 16.5e6

# fixed oscillator bias: the current that benches read, and the drift allowed
# over the compared cycles (RV-25)
FIXED_SENSE  = "@m.x1.xvco.xfix_sense.msky130_fd_pr__nfet_01v8[id]"
FIXED_DRIFT  = 0.05                    # %
FIXED_MEAN   = 100e-9                  # averaging window at each end

# ------------------------------------------------------------------------------
# Blocks and stand-ins
# ------------------------------------------------------------------------------

ANALOG = ("refbuf", "pfdcp", "lpf", "vco", "divider", "div23", "bias", "outbuf")

PORTS = {
    "vco":     "vctrl vlo band3 band2 band1 band0 en out vdd vss",
    "pfdcp":   "ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref cpout early vdd vss",
    "divider": "clk p4 p3 p2 p1 p0 div_out vdd vss",
    "lpf":     "cpout vctrl preset psel1 psel0 vlo vmid vhi vss",
}

# filter nodes that hold charge, for the preset .ic
LPF_NODES = ("x1.cpout", "x1.vctrl", "x1.xlpf.zero")

# element letters that are not transistors, kit devices or wire loads
BEHAVIOURAL = re.compile(r"^\s*[abefghsw]", re.IGNORECASE)


# CPU and wall seconds of each ngspice run of this bench, by deck name
RUN_TIMES = {}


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


def subckt_ports(lines):
    """Port names of a .subckt, continuation lines included."""
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.lstrip().startswith("+"):
            break
        words += line.lstrip()[1:].split()
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


def set_defaults(text, name, values):
    """Rewrite the default parameters on the .subckt line of one block."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    header = "\n".join(lines[start:end])
    for key, value in values.items():
        header, count = re.subn(rf"\b{key}\s*=\s*[^\s]+", f"{key}={value:.6g}", header)
        if count != 1:
            raise BenchError(f"stand-in {name} has no parameter {key}")
    return "\n".join(lines[:start] + [header] + lines[end:]) + "\n"


def standin_text(standins, fit, run_dir):
    """Stand-in definitions under the real block names, fitted where needed."""
    lines = []
    for name in standins:
        path = ROOT / "circuits" / "standin" / f"{name}.spice"
        text = path.read_text()
        blocks, _ = split_subckts(text)
        values = {}
        if name == "vco":
            values = {"fc": fit["fc"], "kvco": fit["kvco"], "vc": fit["vc"]}

        # same name as the block: copied with fitted defaults
        if name in blocks:
            copy = run_dir / f"standin_{name}.spice"
            copy.write_text(set_defaults(text, name, values) if values else text)
            lines.append(f".include {copy}")
            continue

        # own name: wrapped under the block's name, on the ports it has
        if f"{name}_standin" not in blocks:
            raise BenchError(f"{path} defines neither {name} nor {name}_standin")
        ports = subckt_ports(blocks[f"{name}_standin"])
        unknown = [port for port in ports if port not in PORTS[name].split()]
        if unknown:
            raise BenchError(f"{path}: ports {unknown} are not ports of {name}")
        params = "".join(f" {key}={value:.6g}" for key, value in values.items())
        lines += [f".include {path}",
                  f".subckt {name} {PORTS[name]}",
                  f"xstandin {' '.join(ports)} {name}_standin{params}",
                  f".ends {name}", ""]
    return "\n".join(lines)


def check_transistors(netlist_paths):
    """True when every analog block in these files is transistor level."""
    blocks = {}
    for path in netlist_paths:
        found, _ = split_subckts(pathlib.Path(path).read_text())
        blocks.update(found)
    for name in ANALOG:
        if name not in blocks or behavioural_lines(blocks[name]):
            return False
    return True


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck_path, log_path, timeout, refuse_transient_op=False):
    """Run one deck. The model comparison's block runs go on beside the loop
    deck, so each run's CPU time is read from its own process. With
    refuse_transient_op the run stops as soon as ngspice falls back on its
    transient op (tools/spicewatch.py)."""
    start = time.time()
    with open(log_path, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                       stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise BenchError(f"ngspice not found: {error}") from error
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        watch = spicewatch.TransientOpWatch(log_path, process)
        try:
            if refuse_transient_op:
                with watch:
                    _, status, usage = os.wait4(process.pid, 0)
            else:
                _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise BenchError(f"{deck_path.name}: ngspice ran over {timeout} s")
    if watch.refused.is_set():
        raise BenchError(f"{deck_path.name}: ngspice fell back on its transient op")

    cpu = usage.ru_utime + usage.ru_stime
    RUN_TIMES[deck_path.stem] = (cpu, time.time() - start)
    # A singular matrix met while stepping gmin or sources towards the operating
    # point is not a failure once the transient op has found it.
    text = log_path.read_text(errors="replace")
    text = re.sub(r"(?s)Note: Starting (dynamic|true) gmin stepping.*?"
                  r"Note: Transient op finished successfully", "", text)
    failed = re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*could not find)", text)
    if process.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {process.returncode}"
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

def band_prerun(env, run_dir, netlist, divider, bands, loaded, name, f_max=SWEEP_F_MAX):
    """Open-loop frequency of the given bands at vmid -/+ BAND_SPLIT.

    One oscillator per control level steps through the band codes in a single
    transient, which costs far less than one oscillator per band. A loaded ring
    drives what it drives in the loop: the divider level's input stage
    (benches/divider_input.spice, which the vco bench checks against the whole
    divider) and outbuf into the clock-tree root. The sweep of every band uses
    a kit inv_4 and 15 fF instead.
    """
    vdd = env["vdd"]
    vmid = 0.5 * vdd
    levels = (vmid - BAND_SPLIT, vmid + BAND_SPLIT)
    slot, settle = (45e-9, 15e-9) if loaded else (30e-9, 10e-9)
    start = BAND_START

    lines = [f"band pre-run of vco, {env['corner']}"] + header_lines(env) + [
        f".include {netlist}",
        f".include {divider}",
        f".include {ROOT / 'benches' / 'divider_input.spice'}",
        f".include {env['cells']}",
        "",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "xbias en iref bias_lo bias_mid bias_hi vdd 0 bias",
        "viref iref 0 0",
    ]

    # band code steps, one slot per code
    for bit in (3, 2, 1, 0):
        level = "{vdd}" if (bands[0] >> bit) & 1 else "0"
        points = [f"0 {level}"]
        for slot_index, band in enumerate(bands[1:], start=1):
            at = start + slot_index * slot
            points.append(f"{at:.4e} {level}")
            level = "{vdd}" if (band >> bit) & 1 else "0"
            points.append(f"{at + 100e-12:.4e} {level}")
        lines.append(f"vband{bit} band{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")

    outputs = []
    for index, level in enumerate(levels):
        lines += [f"vc{index} vc{index} 0 {level:.4f}",
                  f"xv{index} vc{index} bias_lo band3 band2 band1 band0 en o{index} vdd 0 vco",
                  f".ic v(xv{index}.ring1)=0 v(xv{index}.ring2)={{vdd}} v(xv{index}.ring3)=0"]
        if loaded:
            lines += [f"xd{index} o{index} vdd 0 divider_input",
                      f"xb{index} o{index} c{index} vdd 0 outbuf",
                      f"xr{index} c{index} 0 0 vdd vdd r{index} sky130_fd_sc_hd__clkbuf_16",
                      f"cw_c{index} c{index} 0 150f"]
        else:
            lines += [f"xl{index} o{index} 0 0 vdd vdd ol{index} sky130_fd_sc_hd__inv_4",
                      f"cw_o{index} o{index} 0 15f"]
        outputs.append(f"v(o{index})")

    stop = start + len(bands) * slot
    lines += [
        "",
        ".option method=trap klu bypass=0 rshunt=1e12",
        ".save " + " ".join(outputs),
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.4g} 0 {1 / (STEPS_CYCLE * f_max):.4g}",
        f"wrdata {name}.txt " + " ".join(outputs),
        ".endc",
        ".end",
    ]
    deck = run_dir / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, run_dir / f"{name}.log", timeout=BAND_GUARD, refuse_transient_op=True)

    data = read_columns(run_dir / f"{name}.txt", len(outputs))
    freq = np.full((16, len(levels)), np.nan)
    for index in range(len(levels)):
        edges = lockcheck.rising_edges(data[:, 2 * index], data[:, 2 * index + 1], 0.5 * vdd)
        for slot_index, band in enumerate(bands):
            begin = start + slot_index * slot + settle
            inside = edges[(edges > begin) & (edges < start + (slot_index + 1) * slot)]
            if inside.size >= 4:
                freq[band, index] = (inside.size - 1) / (inside[-1] - inside[0])
    return levels, freq


def choose_band(levels, freq, vdd, f_target):
    """Band nearest the target at vmid, its gain and the preset voltage."""
    centre = freq.mean(axis=1)
    if np.all(np.isnan(centre)):
        raise BenchError("no band oscillated in the pre-run")
    band = int(np.nanargmin(np.abs(centre - f_target)))
    kvco = (freq[band, 1] - freq[band, 0]) / (levels[1] - levels[0])
    if not kvco > 0:
        raise BenchError(f"band {band}: frequency does not rise with vctrl")
    vmid = 0.5 * vdd
    preset = vmid + (f_target - centre[band]) / kvco
    inside = WINDOW_LOW <= preset <= vdd - WINDOW_LOW
    preset = min(max(preset, WINDOW_LOW), vdd - WINDOW_LOW)
    return {"band": band, "fc": float(centre[band]), "kvco": float(kvco),
            "vc": vmid, "preset": float(preset), "inside": inside,
            "icp": icp_code(kvco, f_target / F_REF)}


def icp_code(kvco, ratio):
    """The icp code whose Icp Kvco/N lies nearest the nominal loop gain."""
    gain = kvco / ratio / GAIN_NOMINAL
    return min(range(8), key=lambda code: abs(math.log((ICP_OFFSET + ICP_SLOPE * code) * gain
                                                       / ICP_NOMINAL)))


def fixed_drift(run_dir, begin, end):
    """Drift of the fixed bias current over the compared cycles, in %."""
    data = read_columns(run_dir / "fixed.txt", 1)
    times, current = data[:, 0], data[:, 1]
    first = (times >= begin) & (times <= begin + FIXED_MEAN)
    last = (times >= end - FIXED_MEAN) & (times <= end)
    if first.sum() < 3 or last.sum() < 3:
        raise BenchError("fixed bias: too few samples at the ends of the compared cycles")
    start, finish = (float(np.trapezoid(current[mask], times[mask]) / np.ptp(times[mask]))
                     for mask in (first, last))
    if not start > 0:
        raise BenchError(f"fixed bias: sense current {start:.4g} A is not positive")
    return start, finish, abs(finish / start - 1) * 100.0


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def loop_deck(env, includes, mash_text, fit, ref, pump_on, stop, title, f_target, op_aid=""):
    code_bits = {"band": (fit["band"], 4), "trim": (CODES["trim"], 4), "icp": (fit["icp"], 3),
                 "psel": (CODES["psel"], 2)}

    lines = [title] + header_lines(env) + [f".include {path}" for path in includes]
    lines += [mash_text, ""]

    lines += ["* supply and code levels",
              "vdd vdd 0 {vdd}",
              "vhi hi 0 {vdd}",
              "vlo lo 0 0", ""]

    lines += ["* reference, 200 ps edges through 50 Ohm",
              f"vref ref_main 0 pulse(0 {{vdd}} {ref['delay']:.6e} 200p 200p 9.8n 20n)"]
    if ref.get("notch"):
        # A short low gap before the last fb edge ahead of the compared cycle
        # gives the detector two ref edges in a row, so it enters the loop in
        # its ref-first state whatever edge order it saw at start-up.
        low, high = ref["notch"]
        lines.append(f"vnotch ref_src ref_main pwl(0 0 {low:.6e} 0 {low + 200e-12:.6e} "
                     f"{{-vdd}} {high:.6e} {{-vdd}} {high + 200e-12:.6e} 0)")
    else:
        lines.append("vnotch ref_src ref_main 0")
    lines += ["rref ref_src ref_in 50", ""]

    lines += ["* static codes"]
    for name, (value, width) in code_bits.items():
        for bit in range(width - 1, -1, -1):
            level = "hi" if (value >> bit) & 1 else "lo"
            lines.append(f"r{name}{bit} {name}{bit} {level} 1k")
    lines += [f"rcal cal {'hi' if CODES['cal'] else 'lo'} 1k",
              f"rpreset preset {'hi' if CODES['preset'] else 'lo'} 1k", ""]

    lines += ["* enables and modulator reset",
              "ven en_src 0 {vdd}" if fit.get("fixed_check") else "ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})",
              "ren en_src en 1k"]
    if pump_on is None:
        lines.append("rpump pump_en lo 1k")
    else:
        lines += [f"vpump pump_src 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 200e-12:.6e} {{vdd}})",
                  "rpump pump_src pump_en 1k"]
    # The modulator's reset synchroniser is clocked by div_out, so its reset is
    # released only after the divider has run a few cycles. A ring that starts
    # late left the modulator unknown, and it held p at Nint for the whole run.
    lines += [f"vrst rst_src 0 pwl(0 0 {MASH_RELEASE:.4e} 0 {MASH_RELEASE + 200e-12:.4e} {{vdd}})",
              "rrst rst_src rst_n 1k", ""]

    lines += ["* loop",
              "x1 ref_in clk_out div_out p4 p3 p2 p1 p0 band3 band2 band1 band0",
              "+ trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en preset psel1 psel0 en early vdd 0",
              "+ pll_core",
              "xmash div_out rst_n p4 p3 p2 p1 p0 vdd 0 mash_port", ""]

    lines += ["* clock tree root and synchroniser loads",
              "xroot clk_out 0 0 vdd vdd root_out sky130_fd_sc_hd__clkbuf_16",
              "cw_clk_out clk_out 0 150f",
              "xsync early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1",
              "cw_early early 0 5f", ""]

    lines += ["* filter preset near lock",
              ".ic " + " ".join(f"v({node})={fit['preset']:.4f}" for node in fit["lpf_nodes"]),
              ""]
    saves = ""
    if fit.get("fixed_check"):
        # The deck starts from an operating point with en high, which holds the
        # oscillator's filtered bias at its final value, and the ring is
        # started by its initial condition.
        lines += ["* ring started from its operating point",
                  ".ic v(x1.xvco.ring1)=0 v(x1.xvco.ring2)={vdd} v(x1.xvco.ring3)=0", ""]
        saves = f" {FIXED_SENSE}"

    # ngspice drops trtol to 1 once XSPICE devices are present, which doubles
    # the time points under the same step limit, so xtrtol restores the
    # default. Device bypass stays off because it moves the ring's frequency.
    # op_aid is an option for the operating point (see OP_AIDS).
    max_step = 1.0 / (STEPS_CYCLE * f_target)
    lines += [f".option method=trap klu bypass=0 {op_aid}".rstrip(),
              ".save v(x1.ref) v(div_out) v(x1.vctrl) " + " ".join(f"v(p{bit})" for bit in range(4, -1, -1))
              + saves,
              ".control",
              "set num_threads=1",
              "set xtrtol=7",
              f"tran 10p {stop:.6e} 0 {max_step:.4e}",
              "wrdata edges.txt v(x1.ref) v(div_out)",
              "wrdata vctrl.txt v(x1.vctrl)",
              "wrdata moduli.txt " + " ".join(f"v(p{bit})" for bit in range(4, -1, -1)),
              *([f"wrdata fixed.txt {FIXED_SENSE}"] if saves else []),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_loop_deck(build, deck, log, timeout, preset):
    """Run a loop deck from an operating point that holds the filter's preset.

    build(op_aid, stop) gives the deck's text. Without device bypass the
    operating point through the divider and the modulator's bridges fails at
    some corners and ratios, or ngspice falls back on its transient op, which
    drops the preset's .ic (vctrl 0.450 V for 0.897 V, loop790 at
    ff_n40C_1v89). A probe of 1 ns tries each of OP_AIDS in turn; the first
    whose start holds the preset runs the whole deck, and it is checked again.
    """
    reasons = []
    for aid in OP_AIDS:
        name = aid or "no aid"
        for stop in (PROBE_TIME, None):
            deck.write_text(build(aid, stop))
            try:
                result = run_ngspice(deck, log, timeout, refuse_transient_op=True)
            except BenchError as error:
                reasons.append(f"{name}: {error}")
                break
            start = read_columns(deck.parent / "vctrl.txt", 1)[0, 1]
            if "Transient op started" in log.read_text(errors="replace") \
                    or abs(start - preset) > PRESET_HELD:
                reasons.append(f"{name}: the start holds vctrl at {start:.4f} V against the "
                               f"preset {preset:.4f} V")
                break
            if stop is None:
                print(f"# {deck.stem}: operating point with {name}")
                return result
    raise BenchError(f"{deck.name}: no operating point holds the preset: " + "; ".join(reasons))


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
    folder = ROOT / "circuits" / "standin"
    if text == "all":
        names = tuple(name for name in PORTS if (folder / f"{name}.spice").is_file())
    else:
        names = tuple(text.split(","))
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
                        help="blocks run as behavioural stand-ins: every one in "
                             "circuits/standin, or a list of vco,pfdcp,divider,lpf")
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="closed-loop time from the first compared edge")
    parser.add_argument("--ratio", type=int, choices=sorted(RATIOS), default=415,
                        help="output frequency in MHz, which sets Nint and the fraction")
    args = parser.parse_args()
    if args.run_us * 1e-6 < 1.6e-6:
        parser.error("--run-us must leave room to settle and hold 64 cycles")
    nint, frac = RATIOS[args.ratio]
    ratio = nint + frac / 2**20
    f_target = ratio * F_REF

    env = environment()
    standins = parse_standins(args.standin)
    run_dir = env["dir"]

    # leaf cells, less those replaced by stand-ins
    netlist = env["netlist"]
    if standins:
        netlist = run_dir / "loop_cells.spice"
        netlist_without(env["netlist"], set(standins), netlist)

    # band from a sweep of the corner's own oscillator, then the gain and the
    # preset from that band loaded as in the loop
    divider = ROOT / "circuits" / "divider.spice"
    print(f"# N = {nint} + {frac}/2^20 = {ratio:.4f}, {f_target / 1e6:.1f} MHz")
    levels, sweep = band_prerun(env, run_dir, env["netlist"], divider, list(range(16)), False,
                                "loop_bands")
    sweep_fit = choose_band(levels, sweep, env["vdd"], f_target)
    # the model bench measures the tuning lag in the band nearest 415 MHz
    centres = np.nanmean(sweep, axis=1)
    lag_band = int(np.nanargmin(np.abs(centres - model_agreement.model.F_LOOP)))
    lag_at = (lag_band, float(centres[lag_band]))
    print("# band sweep, inv_4 load (MHz at vmid -/+ 0.15 V): " + " ".join(
        f"{band}:{low / 1e6:.0f}/{high / 1e6:.0f}" for band, (low, high) in enumerate(sweep)))
    print(f"# band {sweep_fit['band']} on the sweep: {sweep_fit['fc'] / 1e6:.1f} MHz at vmid, "
          f"kvco {sweep_fit['kvco'] / 1e6:.1f} MHz/V, preset {sweep_fit['preset']:.3f} V")
    if np.nanmax(sweep[sweep_fit["band"]]) > SWEEP_F_MAX:
        raise BenchError(f"band {sweep_fit['band']} runs above the sweep's step limit "
                         f"of {SWEEP_F_MAX / 1e6:.0f} MHz")

    # The divider's input stage and outbuf slow the ring, so a band chosen near the top of
    # the range can need a preset beyond the pump window once loaded. The
    # neighbour on the needed side is then tried before the bench gives up.
    band = sweep_fit["band"]
    for attempt in range(2):
        levels, freq = band_prerun(env, run_dir, env["netlist"], divider, [band], True,
                                   f"loop_bands_loaded{'_' + str(band) if attempt else ''}",
                                   1.2 * np.nanmax(sweep[band]))
        fit = choose_band(levels, freq, env["vdd"], f_target)
        print(f"# band {fit['band']} loaded as in the loop: {freq[band, 0] / 1e6:.1f}/"
              f"{freq[band, 1] / 1e6:.1f} MHz at vmid -/+ 0.15 V, {fit['fc'] / 1e6:.1f} MHz "
              f"at vmid, kvco {fit['kvco'] / 1e6:.1f} MHz/V, preset {fit['preset']:.3f} V")
        if fit["inside"]:
            break
        centre = np.nanmean(sweep, axis=1)
        faster = fit["fc"] < f_target
        side = centre > centre[band] if faster else centre < centre[band]
        if attempt or not np.any(side):
            raise BenchError(f"no band reaches {f_target / 1e6:.1f} MHz inside the pump window")
        candidates = np.where(side, np.abs(centre - centre[band]), np.inf)
        band = int(np.argmin(candidates))
    fit["lpf_nodes"] = LPF_NODES if "lpf" not in standins else LPF_NODES[:2]
    print(f"# icp code {fit['icp']} for kvco {fit['kvco'] / 1e6:.1f} MHz/V at N = {ratio:.4f}")
    fit["fixed_check"] = "vco" not in standins

    includes = [netlist, env["cells"]]
    if "divider" not in standins:
        includes.append(ROOT / "circuits" / "divider.spice")
    includes.append(ROOT / "circuits" / "pll_core.spice")
    adapters = standin_text(standins, fit, run_dir)
    mash_text = mash_cosim.build(run_dir, nint, frac, ROOT, include_cells=False)
    mash_text += "\n" + adapters

    # pre-run with the pump off, for the fb edge times and the refbuf delay.
    # The divider's first cycles depend on how its cells come up with the ring,
    # and a ref edge during that start-up changes the time steps enough to
    # change them too. Both runs therefore hold ref low for REF_HOLD.
    title = f"loop pre-run, {env['corner']}"
    deck = run_dir / "loop_prerun.spice"
    run_loop_deck(lambda aid, end: loop_deck(env, includes, mash_text, fit,
                                             {"delay": REF_HOLD + 1e-9}, None,
                                             end or SETUP_TIME + 100e-9, title, f_target, aid),
                  deck, run_dir / "loop_prerun.log", PRERUN_GUARD, fit["preset"])
    ref, fb = first_edges(env, run_dir)
    if ref.size < 3 or fb.size < 3:
        raise BenchError("pre-run: ref or div_out does not toggle")
    source = REF_HOLD + 1e-9 + 100e-12 + 20e-9 * np.arange(ref.size + 1)
    delays = ref - source[np.searchsorted(source, ref) - 1]
    refbuf_delay = float(np.median(delays[1:]))
    if not 0 < refbuf_delay < 2e-9:
        raise BenchError(f"pre-run: refbuf delay {refbuf_delay * 1e9:.2f} ns is implausible")

    # compared fb edge: the first after set-up whose previous edge leaves room
    # for the notch between the previous ref edge and it
    candidates = [index for index in range(1, fb.size)
                  if fb[index] > SETUP_TIME
                  and 3e-9 <= fb[index - 1] - (fb[index] - START_ERROR - 20e-9) <= 9e-9]
    if not candidates:
        raise BenchError("pre-run: no div_out edge fits the start sequence")
    compared = float(fb[candidates[0]])
    previous = float(fb[candidates[0] - 1])

    # reference delayed so that fb lags by START_ERROR at the compared edge
    ref_edge = compared - START_ERROR
    shift = refbuf_delay + 100e-12
    source_prev = ref_edge - 20e-9 - shift
    ref_plan = {"delay": REF_HOLD + (ref_edge - shift - REF_HOLD) % 20e-9,
                "notch": (source_prev + 0.8e-9, previous - 1.2e-9 - shift)}
    pump_on = ref_edge - 5e-9
    stop = ref_edge + args.run_us * 1e-6

    title = f"loop, {env['corner']}"
    deck = run_dir / "loop.spice"
    # The model comparison's block runs need nothing from the deck, so they go
    # on beside it, which keeps them off the bench's longest path.
    side = ThreadPoolExecutor(1)
    measured = side.submit(model_agreement.measure_blocks, run_dir, fit["band"], fit["fc"],
                           lag_at)
    side.shutdown(wait=False)
    cpu, wall = run_loop_deck(lambda aid, end: loop_deck(env, includes, mash_text, fit, ref_plan,
                                                         pump_on, end or stop, title, f_target,
                                                         aid),
                              deck, run_dir / "loop.log", LOOP_GUARD, fit["preset"])

    # edge record from half a period before the compared ref edge
    ref, fb = first_edges(env, run_dir)
    if fb.size == 0 or np.min(np.abs(fb - compared)) > 0.1e-9:
        raise BenchError("main run: div_out left the pre-run's edge times before the "
                         "compared edge, so the start error is not the one placed")
    begin = ref_edge - 3e-9
    ref, fb = ref[ref > begin], fb[fb > begin]
    if ref.size == 0 or abs(ref[0] - ref_edge) > 0.2e-9:
        raise BenchError("main run: the compared ref edge is not where it was placed")
    lockcheck.write_edges(run_dir / "loop_edges.csv", ref, fb,
                          header="generated by benches/loop.py, detector input edges")
    result = lockcheck.judge(*lockcheck.read_edges(run_dir / "loop_edges.csv"))

    # the modulator must act: p read at each compared div_out edge
    moduli_data = read_columns(run_dir / "moduli.txt", 5)
    words = modulus.moduli_at(fb[:-1], moduli_data[:, 0], moduli_data[:, 1::2],
                              0.5 * env["vdd"])
    word_summary = modulus.summary(words)
    print(f"# moduli at div_out edges: mean {word_summary['mean']:.3f}, "
          f"{word_summary['low']} to {word_summary['high']}, "
          f"{word_summary['distinct']} distinct values")
    if word_summary["distinct"] < 3 or abs(word_summary["mean"] - ratio) > 0.1:
        raise BenchError(f"the modulator did not act as N = {ratio:.4f} asks")

    # settled control voltage against the preset that the band pre-run chose
    vctrl_data = read_columns(run_dir / "vctrl.txt", 1)
    tail = vctrl_data[:, 0] > stop - 32 * 20e-9
    times, levels = vctrl_data[tail, 0], vctrl_data[tail, 1]
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(times))
    vctrl_settled = float(area / (times[-1] - times[0]))
    print(f"# vctrl over the last 32 cycles {vctrl_settled:.4f} V, preset {fit['preset']:.4f} V")
    print(f"vctrl_offset_mv = {(vctrl_settled - fit['preset']) * 1e3:.2f}")

    first_error = fb[0] - ref[0]
    transistors = not standins and check_transistors([env["netlist"],
                                                      ROOT / "circuits" / "divider.spice"])
    print(f"# start phase error {first_error * 1e9:.2f} ns, {result['cycles']} cycles, "
          f"{result['slips']} slips, cpu {cpu:.0f} s, wall {wall:.0f} s")
    print("# window means (ns): "
          + " ".join(f"{value * 1e9:.3f}" for value in result["window_means_s"]))
    if transistors:
        print(f"locked_transistors = {result['locked']}")
        print(f"locked = {result['locked']}")
    elif not standins:
        print("# locked_transistors not printed: a block in the netlist is behavioural")
    else:
        # A settling run on stand-ins gives loop.locked only together with ten
        # reference cycles on transistors started in lock, which are not run yet.
        print("# locked not printed: settling run on stand-ins "
              + ",".join(standins) + ", no transistor cycles yet")
        print(f"standin_locked = {result['locked']}")
    print("# phase error of the first 16 cycles (ns): "
          + " ".join(f"{value * 1e9:.3f}" for value in result["first_errors_s"]))
    if result["settle_s"] is None:
        print("# settle_us not printed: the 8-cycle means never stayed inside 0.5 ns")
    else:
        print(f"settle_us = {result['settle_s'] * 1e6:.3f}")
    print(f"phase_error_ns = {result['phase_error_s'] * 1e9:.4f}")
    print(f"sim_us_per_cpu_min = {(stop * 1e6) / (cpu / 60.0):.3f}")
    print("# ngspice cpu/wall s: " + ", ".join(
        f"{name} {run_cpu:.0f}/{run_wall:.0f}" for name, (run_cpu, run_wall) in RUN_TIMES.items())
        + f"; all {sum(value[0] for value in RUN_TIMES.values()):.0f}"
        f"/{sum(value[1] for value in RUN_TIMES.values()):.0f}")

    # fixed bias over the compared cycles
    if fit.get("fixed_check"):
        start, finish, drift = fixed_drift(run_dir, ref_edge, stop)
        print(f"# fixed bias current {start * 1e6:.4f} uA at the compared edge, "
              f"{finish * 1e6:.4f} uA at the end, drift {drift:.4f} % (limit {FIXED_DRIFT} %)")
        if drift > FIXED_DRIFT:
            raise BenchError(f"the fixed bias drifted {drift:.4f} % over the compared cycles")

    # loop model against this run
    model_agreement.step_error(run_dir, nint, frac, fit["band"], fit["icp"], CODES["trim"],
                               fit["preset"], ref_edge, START_ERROR, measured)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lockcheck.RecordError, mash_cosim.CompileError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
