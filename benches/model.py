#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py : block measurements and the loop model's figures
# ------------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loopfit       # noqa: E402
import pfdcp_early   # noqa: E402
import spicewatch    # noqa: E402
import qphi          # noqa: E402

CELL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL    = ROOT / "build" / "model" / "model"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF        = 50e6
REF_PERIOD   = 1 / F_REF
WINDOW       = 0.40              # pump compliance from either rail
SOURCE_OHMS  = 200               # code and clock sources
EDGE         = 100e-12

# filter AC sweep
AC_START, AC_STOP, AC_PER_DECADE = 1e3, 100e6, 10

# pump: phases of the charge sweep and the codes measured
PUMP_PHASES  = (-3e-9, -1e-9, 0.0, 1e-9, 3e-9)
PUMP_SETTLE  = 2
# reltol 1e-5 with the step free to 1 ns read the same charges within 0.1 %
# in a quarter less time, but its operating point fails at ff_n40C_1v89.
PUMP_STEP    = 50e-12
# The default solver, not KLU: at ff_n40C_1v89 KLU read the held charges
# within 0.2 %, but the loaded UP charge at +4 ns 7.4 % lower (design failure
# 68).
PUMP_OPTIONS = "method=trap reltol=1e-4 bypass=0"
PUMP_CHUNK   = 4                     # pumps a deck
PUMP_TRIMS   = (0, 15)
PUMP_ICPS    = (0, 1, 2, 4, 7)
PUMP_VLEVELS = ("low", "mid", "high")
TRIM_MID     = 8
ICP_NOMINAL  = 2
CAL_TRIMS    = (4, 12)

# pump into the filter: one cycle at +/-4 ns after the preset lets go
LOADED_PHASE     = 4e-9
LOADED_CYCLE     = PUMP_SETTLE + 1
LOADED_TOLERANCE = 0.02

# oscillator: five control levels, one slot a band
VCO_SLOTS    = (13e-9, 16e-9, 20e-9, 26e-9)   # bands 0-3, 4-7, 8-11, 12-15: slow bands get longer
VCO_SETTLE   = 3e-9
START_SETTLE = 8e-9                  # more for a run's first slot, after en
BAND_GROUPS  = tuple(tuple(range(first, first + 4)) for first in (0, 4, 8, 12))
# dividers as load: the delay levels run the whole divider at 6, 12 and 18,
# one delay per cell count, at the three lowest levels, where the divider's
# delay stays under three quarters of a ring period (at ss the delay is 810 ps
# and the ring's period 1078 ps at vdd - 0.40 V in loop790's band, design
# failure 77); the upper levels, which give no delay, run under the divider's
# input stage. The first-cut ring moved about 0.5 % with the modulus (band 8
# at 3 VDD/4 at ff: 739.4 MHz at 8, 736.0 at 18); the rebuilt ring moves under
# 0.01 % between the whole divider and its input stage (vco bench).
LEVEL_MODULI = (6, 12, 18, None, None)
DELAY_LEVELS = tuple(index for index, modulus in enumerate(LEVEL_MODULI) if modulus)
# a run with its band held measures one band, so its delay levels run long
# enough for LEAN_EDGES div_out periods at the band's frequency times the
# level's floor: about 0.6 of VDD/2's at 0.40 V, 0.9 of the hint at VDD/2
LEAN_EDGES   = 4
LEAN_FLOOR   = {0: 0.5, 1: 0.5, 2: 0.85}
LEVEL_MARGIN = 1.45                  # highest level over VDD/2, for the step cap; 1.31 at ff
VCO_FMAX     = 1.6e9
# Shunts from every node to ground, tried in turn: the operating point of the
# ring held by its .ic under the whole divider fell back on ngspice's
# transient op at ff_n40C_1v89 and ran for over an hour, and with 1 Tohm the
# run at 0.40 V still fell back (design failure 75)
RING_AIDS    = ("rshunt=1e12", "rshunt=1e10")
RING_OPTIONS = RING_AIDS[0]
STEPS_CYCLE  = 50
TREE_WIRE    = 150e-15

# local slope at VDD/2
SLOPE_SPLIT  = 25e-3
SLOPE_CYCLES = 20
SLOPE_MARGIN = 1.05

# tuning lag: vctrl steps in the band nearest the loop's output
F_LOOP       = 415e6
STEP_SIZE    = 30e-3
LAG_START    = 10e-9                 # ring start-up before the first line
LAG_CYCLES   = 40                    # cycles in each fitted line
STEP_SETTLE  = 100e-9
LAG_STEPS    = 50                    # steps a cycle, for the edge times

# fixed bias settling after en, same band and loads; the bypass ends 0.4 to
# 1.1 us after en, hence the dense times there. The model takes the error as 0
# after the last point.
SETTLE_TIMES  = (0.2e-6, 0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 0.9e-6, 1.0e-6, 1.1e-6,
                 1.3e-6, 1.5e-6)
SETTLE_WINDOW = 40e-9                # centred on each time
SETTLE_EN     = 5e-9                 # en rises here
SETTLE_STEPS  = 20                   # steps a cycle
FINAL_SPAN    = (20e-9, 140e-9)      # final frequency, after the ring's first cycles
PROBE_EDGES   = (5, 25)              # rising edges of the probe run that time the step cap
SETTLE_POINTS = 20                   # longest curve the model takes
SETTLE_MARGIN = 1.25                 # the precharge runs the ring up to 15 % fast

# model runs over the channel grid
NINTS        = (8, 12, 15)
FRACTIONS    = (0.0123, 0.5123, 0.9877)
LOCK_LIMIT   = 100e-6
RECORD_TIME  = 102.4e-6          # 10 kHz bins at the reference rate
JITTER_BAND  = (10e3, 25e6)
RETARGET     = 0.04
DVFS_GAP     = 30e-6
DVFS_CHAIN   = 0.6e-6            # back-to-back writes
DVFS_OBSERVE = 30e-6

# spur channels, first spurs from 98 to 879 kHz on both sides of Nint
LOOP_BANDWIDTH = 1e6
SPUR_NINTS     = (8, 11)         # words cross the 7/8 cell boundary at 8 only
SPUR_FRACS     = (2048, 5120, 10240, 18432)
SPUR_SETTLE    = 1024            # ref cycles dropped after the model's own 256
SPUR_CYCLES    = 16384           # 3.05 kHz bins


class BenchError(RuntimeError):
    pass


class TransientOpError(BenchError):
    pass


# ------------------------------------------------------------------------------
# Environment and ngspice
# ------------------------------------------------------------------------------

def environment(corner=None):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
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
        "temp":    float(os.environ.get("SIGNOFF_TEMP", "27")),
        "cells":   pathlib.Path(pdk) / CELL_LIB,
    }
    if corner and corner != env["corner"]:
        raise BenchError(f"corner {corner} asked, environment is {env['corner']}")
    for key in ("header", "netlist", "cells"):
        if not env[key].is_file():
            raise BenchError(f"{key} file not found: {env[key]}")
    env["dir"].mkdir(parents=True, exist_ok=True)
    env["ports"] = subckt_ports(env["netlist"].read_text())
    for block in ("pfdcp", "lpf", "vco", "bias", "outbuf", "div23"):
        if block not in env["ports"]:
            raise BenchError(f"netlist has no subckt {block}")
    return env


def subckt_ports(text):
    """Port lists of every .subckt, continuation lines included."""
    ports, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            ports[current] = []
            words = words[2:]
        elif current is not None and words[0] == "+":
            words = words[1:]
        elif current is not None and line.startswith("+"):
            words = [line[1:].split()[0]] + words[1:] if line[1:].split() else []
        else:
            current = None
            continue
        for word in words:
            if "=" in word or word.lower() == "params:":
                current = None
                break
            ports[current].append(word.lower())
    return ports


CPU = {"spice": 0.0}
RUN_CPU = {}
CPU_LOCK = threading.Lock()

# ngspice runs of the block measurements at once, one thread each
WORKERS = 3
# The transistor loop decks are the longest runs of a sign-off run, and every
# other simulation yields to them: this bench's decks, also those that the loop
# bench runs beside its deck for the comparison, run at this niceness.
NICE = 10


def run_ngspice(env, name, text, timeout=900, refuse_transient_op=False):
    """Run one deck, one thread. Decks run side by side, so each run's CPU time
    is read from its own process rather than from the bench's children. With
    refuse_transient_op the run stops as soon as ngspice falls back on its
    transient op (tools/spicewatch.py)."""
    deck = env["dir"] / f"{name}.spice"
    log = env["dir"] / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["nice", "-n", str(NICE), "ngspice", "-b", deck.name],
                                       cwd=env["dir"],
                                       stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise BenchError(f"ngspice not found: {error}") from error
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        watch = spicewatch.TransientOpWatch(log, process)
        try:
            if refuse_transient_op:
                with watch:
                    _, status, usage = os.wait4(process.pid, 0)
            else:
                _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    with CPU_LOCK:
        CPU["spice"] += used
        RUN_CPU[name] = used
    output = log.read_text(errors="replace")
    if expired.is_set():
        raise BenchError(f"{name}: ngspice ran over {timeout} s")
    if watch.refused.is_set():
        raise TransientOpError(f"{name}: ngspice fell back on its transient op, which drops the "
                               f"ring's .ic, see {log}")
    failed = re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*could not find)", output)
    if process.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {process.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    return output


def run_ring_deck(env, name, text, timeout):
    """A deck whose ring starts from its .ic, with each of RING_AIDS in turn
    until its operating point holds without the transient op."""
    reasons = []
    for aid in RING_AIDS:
        try:
            return run_ngspice(env, name, text.replace(RING_OPTIONS, aid), timeout,
                               refuse_transient_op=True)
        except TransientOpError as error:
            reasons.append(f"{aid}: {error}")
    raise BenchError(f"{name}: no operating point: " + "; ".join(reasons))


def printed(output, names, name="deck"):
    values = {}
    for key in names:
        match = re.search(rf"(?m)^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", output)
        if not match:
            raise BenchError(f"{name}: no value printed for {key}")
        values[key] = float(match.group(1))
    return values


def head(env, title, cells=False):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if cells:
        lines.append(f".include {env['cells']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bias levels
# ------------------------------------------------------------------------------

def bias_instance(env, name, iref, suffix):
    """Bias on its own ports; vlo and vhi only where the block has them."""
    ports = env["ports"]["bias"]
    nets = {"en": "vdd", "iref": iref, "vdd": "vdd", "vss": "0",
            "vlo": f"vlo_{suffix}", "vmid": f"vmid_{suffix}", "vhi": f"vhi_{suffix}"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"bias has unknown ports {unknown}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + " bias"


def measure_bias(env):
    ports = env["ports"]["bias"]
    text = head(env, f"model bench: bias levels, {env['corner']}") + "\n".join([
        "vdd vdd 0 {vdd}",
        bias_instance(env, "bias", "iref", "b"),
        "vsense iref load 0",
        "xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsense)",
        "echo iref = $&i(vsense)",
        "echo vmid = $&v(vmid_b)",
        "echo vlo = " + ("$&v(vlo_b)" if "vlo" in ports else "-1"),
        "echo vhi = " + ("$&v(vhi_b)" if "vhi" in ports else "-1"),
        ".endc",
        ".end",
    ]) + "\n"
    values = printed(run_ngspice(env, "bias_op", text), ("iref", "vmid", "vlo", "vhi"), "bias_op")
    if not 1e-6 < values["iref"] < 100e-6:
        raise BenchError(f"bias: iref {values['iref']:.3g} A, the block did not start")
    return values


# ------------------------------------------------------------------------------
# Filter: R and C from admittances
# ------------------------------------------------------------------------------

def lpf_instance(env, name, cpout, vctrl, preset, levels):
    ports = env["ports"]["lpf"]
    nets = {"cpout": cpout, "vctrl": vctrl, "preset": preset, "psel1": "0", "psel0": "0",
            "vlo": levels["vlo"], "vmid": levels["vmid"], "vhi": levels["vhi"], "vss": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"lpf has unknown ports {unknown}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + " lpf"


def vco_instance(env, name, vctrl, band, out, vlo, en="vdd"):
    nets = {"vctrl": vctrl, "vlo": vlo, "band3": f"{band}3", "band2": f"{band}2", "band1": f"{band}1",
            "band0": f"{band}0", "en": en, "out": out, "vdd": "vdd", "vss": "0"}
    ports = env["ports"]["vco"]
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"vco has unknown ports {unknown}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + " vco"


def measure_lpf(env, bias):
    """Admittances with each port held by a source in turn.

    y11: into cpout with vctrl held, preset low.  y33: into vctrl with cpout
    held, the VCO input on vctrl.  y11p: into cpout with preset high.
    """
    levels = {"vlo": "lev_lo", "vmid": "lev_mid", "vhi": "lev_hi"}
    vmid = bias["vmid"]
    lines = [
        "vdd vdd 0 {vdd}",
        f"vlev_mid lev_mid 0 {vmid:.6f}",
        f"vlev_lo lev_lo 0 {bias['vlo'] if bias['vlo'] > 0 else vmid:.6f}",
        f"vlev_hi lev_hi 0 {bias['vhi'] if bias['vhi'] > 0 else vmid:.6f}",
        "rpre_on pre_on vdd 1k",
        "rpre_off pre_off 0 1k",
        "* drive point at cpout",
        f"vc1 c1 0 dc {vmid:.6f} ac 1",
        f"vv1 v1 0 dc {vmid:.6f}",
        lpf_instance(env, "lpf1", "c1", "v1", "pre_off", levels),
        "* drive point at vctrl with the oscillator input",
        f"vc3 c3 0 dc {vmid:.6f}",
        f"vv3 v3 0 dc {vmid:.6f} ac 1",
        lpf_instance(env, "lpf3", "c3", "v3", "pre_off", levels),
        vco_instance(env, "vco3", "v3", "bandm", "osc3", "lev_lo"),
        *[f"rbandm{bit} bandm{bit} {'vdd' if bit == 3 else '0'} 1k" for bit in range(4)],
        "* preset on",
        f"vcp cp 0 dc {vmid:.6f} ac 1",
        f"vvp vp 0 dc {vmid:.6f}",
        lpf_instance(env, "lpfp", "cp", "vp", "pre_on", levels),
        ".control",
        "set num_threads=1",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lpf_ac.txt real(i(vc1)) imag(i(vc1)) real(i(vv3)) imag(i(vv3)) "
        "real(i(vcp)) imag(i(vcp))",
        ".endc",
        ".end",
    ]
    run_ngspice(env, "lpf_ac", head(env, f"model bench: lpf admittance, {env['corner']}")
                + "\n".join(lines) + "\n")
    data = loopfit.read_table(env["dir"] / "lpf_ac.txt")
    if data.shape[1] != 7:
        raise BenchError(f"lpf_ac.txt: {data.shape[1]} columns, expected 7")
    frequency = data[:, 0]
    # source currents flow out of the network, hence the sign
    y11 = -(data[:, 1] + 1j * data[:, 2])
    y33 = -(data[:, 3] + 1j * data[:, 4])
    y11p = -(data[:, 5] + 1j * data[:, 6])
    try:
        fit = loopfit.fit_filter(frequency, y11, y33, y11p)
    except ValueError as error:
        raise BenchError(f"lpf fit: {error}") from error
    fit.update({"vlo": bias["vlo"], "vmid": vmid, "vhi": bias["vhi"]})
    return fit


# ------------------------------------------------------------------------------
# Detector and pump: charge against phase for every code
# ------------------------------------------------------------------------------

def pump_cases(vdd):
    """(label, icp, trim, cal, vcp) of every pfdcp instance."""
    levels = {"low": WINDOW, "mid": vdd / 2, "high": vdd - WINDOW}
    cases = [(f"icp{icp}", icp, TRIM_MID, 0, levels["mid"]) for icp in PUMP_ICPS]
    cases += [(f"trim{trim}", ICP_NOMINAL, trim, 0, levels["mid"]) for trim in PUMP_TRIMS]
    cases += [(f"cal{trim}", ICP_NOMINAL, trim, 1, levels["mid"]) for trim in CAL_TRIMS]
    cases += [(f"v{name}", ICP_NOMINAL, TRIM_MID, 0, levels[name]) for name in ("low", "high")]
    return cases


def pfdcp_instance(env, label, icp, trim, cal):
    ports = env["ports"]["pfdcp"]
    nets = {"ref": f"ref_{label}", "fb": f"fb_{label}", "cal": "vdd" if cal else "0",
            "pump_en": "vdd", "iref": f"iref_{label}", "cpout": f"cp_{label}",
            "early": f"early_{label}", "vdd": "vdd", "vss": "0"}
    for bit in range(4):
        nets[f"trim{bit}"] = "vdd" if (trim >> bit) & 1 else "0"
    for bit in range(3):
        nets[f"icp{bit}"] = "vdd" if (icp >> bit) & 1 else "0"
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"pfdcp has unknown ports {unknown}")
    return f"xp_{label} " + " ".join(nets[port] for port in ports) + " pfdcp"


def pwl(rises, high, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + high - EDGE / 2, vdd), (rise + high + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def loaded_instance(env, label, vdd, release):
    """Filter after the pump's 0 V sense source, preset to vmid until release,
    with a stopped ring on vctrl as the filter's own load."""
    levels = {"vlo": f"vlo_{label}", "vmid": f"vmid_{label}", "vhi": f"vhi_{label}"}
    return [f"vsense_{label} cp_{label} cpl_{label} 0",
            f"vpre_{label} pre_src_{label} 0 pwl(0 {vdd:.4f} {release:.6e} {vdd:.4f} "
            f"{release + EDGE:.6e} 0)",
            f"rpre_{label} pre_src_{label} pre_{label} 1k",
            lpf_instance(env, f"f_{label}", f"cpl_{label}", f"vctrl_{label}", f"pre_{label}", levels),
            vco_instance(env, f"v_{label}", f"vctrl_{label}", f"lb_{label}", f"lo_{label}",
                         f"vlo_{label}", en="0"),
            *[f"rlb_{label}{bit} lb_{label}{bit} 0 1k" for bit in range(4)]]


def measure_pump(env):
    """Charge against phase of every code with cpout held at its level, and
    the charge at +/-LOADED_PHASE with cpout loaded by the filter instead."""
    vdd = env["vdd"]
    icp_bits = sum(1 for port in env["ports"]["pfdcp"] if re.fullmatch(r"icp\d", port))
    cases = [case for case in pump_cases(vdd) if case[1] < 2 ** icp_bits]

    schedule = np.concatenate([[PUMP_PHASES[0]] * PUMP_SETTLE, PUMP_PHASES])
    start = 25e-9
    ref_rises = start + REF_PERIOD * np.arange(schedule.size)
    fb_rises = ref_rises + schedule
    stop = ref_rises[-1] + REF_PERIOD / 2 + EDGE

    held = []
    for label, icp, trim, cal, vcp in cases:
        held.append(([f"rr_{label} ref_src ref_{label} {SOURCE_OHMS}",
                      f"rf_{label} fb_src fb_{label} {SOURCE_OHMS}",
                      bias_instance(env, f"b_{label}", f"iref_{label}", label),
                      pfdcp_instance(env, label, icp, trim, cal),
                      f"vcp_{label} cp_{label} 0 {vcp:.4f}",
                      f"ce_{label} early_{label} 0 5f"], f"i(vcp_{label})"))

    # loaded pumps: the settling cycles with the preset on, then one cycle
    # at +/-LOADED_PHASE into the released filter, and the run ends there
    loaded = []
    release = ref_rises[LOADED_CYCLE] - 6e-9
    loaded_stop = ref_rises[LOADED_CYCLE] + REF_PERIOD / 2 + EDGE
    for sign in (+1, -1):
        label = f"load{'lag' if sign > 0 else 'lead'}"
        phases = np.concatenate([schedule[:LOADED_CYCLE], [sign * LOADED_PHASE]])
        fb = pwl(ref_rises[:phases.size] + phases, 0.45 * REF_PERIOD, vdd, loaded_stop)
        loaded.append(([f"vfb_{label} fbs_{label} 0 pwl({fb})",
                        f"rr_{label} ref_src ref_{label} {SOURCE_OHMS}",
                        f"rf_{label} fbs_{label} fb_{label} {SOURCE_OHMS}",
                        bias_instance(env, f"b_{label}", f"iref_{label}", label),
                        pfdcp_instance(env, label, ICP_NOMINAL, TRIM_MID, 0),
                        f"ce_{label} early_{label} 0 5f",
                        *loaded_instance(env, label, vdd, release)], f"i(vsense_{label})"))

    # A few pumps a deck: one deck of every pump took half again as long per
    # pump and cycle as decks of two.
    decks = [held[first:first + PUMP_CHUNK] for first in range(0, len(held), PUMP_CHUNK)]
    decks = [(chunk, stop) for chunk in decks] + [(loaded, loaded_stop)]
    data = {}
    for index, (chunk, end) in enumerate(decks):
        reads = [read for _, read in chunk]
        lines = ["vdd vdd 0 {vdd}",
                 f"vref ref_src 0 pwl({pwl(ref_rises, REF_PERIOD / 2, vdd, end)})",
                 f"vfb fb_src 0 pwl({pwl(fb_rises, 0.45 * REF_PERIOD, vdd, end)})"]
        for instance, _ in chunk:
            lines += instance
        lines += [f".option {PUMP_OPTIONS}",
                  ".save " + " ".join(reads),
                  ".control",
                  "set num_threads=1",
                  "set numdgt=12",
                  f"tran {PUMP_STEP:.3e} {end:.6e} 0 {PUMP_STEP:.3e}",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  f"wrdata pump{index}.txt " + " ".join(reads),
                  ".endc",
                  ".end"]
        run_ngspice(env, f"pump{index}", head(env, f"model bench: pfdcp charge against phase, "
                                                   f"{env['corner']}") + "\n".join(lines) + "\n",
                    timeout=3000)
        try:
            table = qphi.read_wrdata(env["dir"] / f"pump{index}.txt", ["time"] + reads)
        except ValueError as error:
            raise BenchError(str(error)) from error
        bounds = np.concatenate([ref_rises - REF_PERIOD / 2, [ref_rises[-1] + REF_PERIOD / 2]])
        bounds = bounds[bounds <= end]
        for read in reads:
            data[read] = qphi.charge_between(table["time"], table[read], bounds)

    curves = {label: data[read][PUMP_SETTLE:] for (label, *_), (_, read) in zip(cases, held)}
    try:
        pump = loopfit.pump_parameters(np.array(PUMP_PHASES), curves, cases, vdd)
    except ValueError as error:
        raise BenchError(f"pump: {error}") from error
    pump["icp_bits"] = icp_bits
    pump["loaded"] = {sign: float(data[read][LOADED_CYCLE])
                      for sign, (_, read) in zip((+1, -1), loaded)}
    return pump, curves


def measure_arbiter(env):
    """Signed leads at the pins from which early turns over, driven as in the loop."""
    try:
        result, comments = pfdcp_early.run(
            env["header"], env["netlist"], env["dir"], env["vdd"],
            runner=lambda name, text: run_ngspice(env, name, text, timeout=3000))
    except pfdcp_early.ArbiterError as error:
        raise BenchError(f"early flag: {error}") from error
    leads = {}
    for side in ("ref", "fb"):
        figure, _, _ = result[side]
        if figure is None:
            raise BenchError(f"early flag: no {side} lead up to {max(pfdcp_early.LEADS)} ps turned it over")
        leads[side] = figure
    return leads, comments


def held_charge(pump, phase):
    """The model's charge of one cycle at icp ICP_NOMINAL, trim TRIM_MID, vmid."""
    up = pump["i_up"][ICP_NOMINAL] * pump["trim_ratio"][TRIM_MID]
    down = pump["i_dn"][ICP_NOMINAL]
    both = pump["both_on"]
    return up * (max(phase, 0) + both) - down * (max(-phase, 0) + both) + pump["fixed_charge"]


def loaded_check(pump):
    """Model charges at +/-LOADED_PHASE against the loaded pump.

    Beyond LOADED_TOLERANCE the UP and DN currents of every code are scaled
    so that the model's two charges equal the loaded ones. Returns the
    charges, their ratios and the scales (1 when kept).
    """
    model = {sign: held_charge(pump, sign * LOADED_PHASE) for sign in (+1, -1)}
    ratio = {sign: pump["loaded"][sign] / model[sign] for sign in (+1, -1)}
    result = {"model": model, "loaded": dict(pump["loaded"]), "ratio": ratio,
              "up_scale": 1.0, "dn_scale": 1.0}
    if max(abs(value - 1) for value in ratio.values()) <= LOADED_TOLERANCE:
        return result
    up = pump["i_up"][ICP_NOMINAL] * pump["trim_ratio"][TRIM_MID]
    down = pump["i_dn"][ICP_NOMINAL]
    both, fixed = pump["both_on"], pump["fixed_charge"]
    matrix = np.array([[up * (LOADED_PHASE + both), -down * both],
                       [up * both, -down * (LOADED_PHASE + both)]])
    target = np.array([pump["loaded"][+1] - fixed, pump["loaded"][-1] - fixed])
    up_scale, dn_scale = np.linalg.solve(matrix, target)
    if not (0.5 < up_scale < 2 and 0.5 < dn_scale < 2):
        raise BenchError(f"loaded pump: scales {up_scale:.3f} and {dn_scale:.3f} are implausible")
    pump["i_up"] = [value * up_scale for value in pump["i_up"]]
    pump["i_dn"] = [value * dn_scale for value in pump["i_dn"]]
    result.update({"up_scale": float(up_scale), "dn_scale": float(dn_scale)})
    return result


# ------------------------------------------------------------------------------
# Oscillator: every band against vctrl, loaded as in the loop
# ------------------------------------------------------------------------------

def vco_levels(vdd):
    return np.array([WINDOW, vdd / 4, vdd / 2, 3 * vdd / 4, vdd - WINDOW])


def ring_loads(modulus):
    """Divider at modulus, output buffer and clock-tree root on osc. Without a
    modulus the divider level's input stage stands for the divider: it loads
    osc as the whole divider does, in about half the ngspice time, but has no
    div_out (benches/divider_input.spice, which the vco bench checks)."""
    tree = ["xob osc tree vdd 0 outbuf",
            "xroot tree 0 0 vdd vdd root sky130_fd_sc_hd__clkbuf_16",
            f"cw tree 0 {TREE_WIRE:.3g}"]
    if modulus is None:
        return ["xdiv osc vdd 0 divider_input", *tree]
    return ["xdiv osc p4 p3 p2 p1 p0 div vdd 0 divider",
            "xdl div 0 0 vdd vdd dl sky130_fd_sc_hd__inv_1",
            "cdw div 0 10f",
            *tree,
            *[f"rp{bit} p{bit} {'vdd' if (modulus >> bit) & 1 else '0'} 1k" for bit in range(5)]]


def ring_includes():
    return (f".include {ROOT / 'circuits' / 'divider.spice'}\n"
            f".include {ROOT / 'benches' / 'divider_input.spice'}\n")


def band_run(env, name, vctrl, bands, slots, cap, modulus, title):
    """Frequency of each band in its slot, one ring stepping through the codes.

    The ring loads its divider, output buffer and clock-tree root as in the
    loop; with modulus None the divider's input stage stands for the divider
    and the record has no div_out column. vctrl is either a level or (times,
    levels) of a PWL. Returns the frequency and the whole cycles counted of
    each band, and the record.
    """
    vdd = env["vdd"]

    # The ring starts from its operating point with en high, where the fixed
    # bias holds its final value, and its first cycles still run fast, so the
    # first slot is longer and measured later.
    starts = 5e-9 + np.cumsum([0.0, slots[0] + START_SETTLE] + list(slots[1:]))
    stop = starts[-1]

    stimulus = ["vdd vdd 0 {vdd}",
                "ven en_src 0 {vdd}",
                f"ren en_src en {SOURCE_OHMS}"]
    for bit in (3, 2, 1, 0):
        value = "{vdd}" if (bands[0] >> bit) & 1 else "0"
        points = [f"0 {value}"]
        for index, band in enumerate(bands[1:], start=1):
            points.append(f"{starts[index]:.4e} {value}")
            value = "{vdd}" if (band >> bit) & 1 else "0"
            points.append(f"{starts[index] + 100e-12:.4e} {value}")
        stimulus += [f"vband{bit} band_src{bit} 0 pwl({' '.join(points)})",
                     f"rband{bit} band_src{bit} band{bit} 1k"]
    if isinstance(vctrl, tuple):
        source = "pwl(" + " ".join(f"{time:.6e} {level:.5f}" for time, level in zip(*vctrl)) + ")"
    else:
        source = f"{vctrl:.5f}"
    lines = stimulus + [
        f"vc vc 0 {source}",
        bias_instance(env, "bias", "iref", "b"),
        "viref iref 0 0",
        vco_instance(env, "vco", "vc", "band", "osc", "vlo_b", en="en"),
        *ring_loads(modulus),
        ".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0"]
    vectors = "v(osc)" if modulus is None else "v(osc) v(div)"
    lines += [f".option method=trap klu bypass=0 {RING_OPTIONS}",
              f".save {vectors}",
              ".control",
              "set num_threads=1",
              f"tran 10p {stop:.4g} 0 {cap:.4g}",
              "set wr_singlescale",
              f"wrdata {name}.txt {vectors}",
              ".endc",
              ".end"]
    text = head(env, f"model bench: {title}, {env['corner']}", cells=True)
    text += ring_includes()
    run_ring_deck(env, name, text + "\n".join(lines) + "\n", timeout=6000)

    data = loopfit.read_table(env["dir"] / f"{name}.txt")
    columns = 2 if modulus is None else 3
    if data.shape[1] != columns:
        raise BenchError(f"{name}.txt: {data.shape[1]} columns, expected {columns}")
    begins, ends = starts[:-1] + VCO_SETTLE, starts[1:]
    begins[0] += START_SETTLE
    try:
        freq = loopfit.slot_frequencies(data[:, 0], data[:, 1], 0.5 * vdd, begins, ends)
        cycles = loopfit.slot_cycles(data[:, 0], data[:, 1], 0.5 * vdd, begins, ends)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    # the step cap must give every band its 50 points a cycle
    if np.max(freq) * cap * STEPS_CYCLE > 1 + 1e-9:
        raise BenchError(f"{name}: {np.max(freq) / 1e6:.1f} MHz has fewer than {STEPS_CYCLE} "
                         f"steps a cycle under the {cap * 1e12:.1f} ps cap")
    return freq, cycles, data


def held_slot(slot, modulus, f_low):
    """Slot of a held band's delay run: LEAN_EDGES div_out periods at f_low."""
    if not (f_low > 0 and modulus >= 2):
        raise BenchError(f"held band: no slot at {f_low} Hz and modulus {modulus}")
    return max(slot, LEAN_EDGES * modulus / f_low)


def group_cap(frequencies, margin):
    return 1 / (STEPS_CYCLE * margin * max(frequencies))


def measure_vco(env, workers=WORKERS, only=None, f_hint=None, lag_at=None):
    """Band table, local slopes at VDD/2, tuning pole and divider delays.

    Each run is one ring stepping through a group of band codes, because rings
    that are not in step each force their own time points on the others. The
    bands run in groups of four, each under the step cap of its own fastest
    band, which the VDD/2 runs measure first. The dividers run at
    one modulus per active cell count at three of the levels, so their
    clk-to-div_out delays come from the same runs. With only, the band that a
    run holds is measured alone, and f_hint, its frequency near VDD/2, sets
    the length of the delay levels' runs. The tuning lag is measured in the
    band nearest F_LOOP, as the whole table's run does; lag_at gives that
    band and its frequency near VDD/2 where the table holds one band alone.
    """
    vdd = env["vdd"]
    levels = vco_levels(vdd)
    vmid = levels[2]
    freq = np.zeros((16, levels.size))
    kept = {}
    slots = [VCO_SLOTS[band // 4] for band in range(16)]
    groups = BAND_GROUPS if only is None else [(only,)]
    if only is not None and not (f_hint and f_hint > 0):
        raise BenchError("a run of one band needs its frequency near VDD/2")

    lock = threading.Lock()

    def level_run(index, group, cap):
        modulus = LEVEL_MODULI[index]
        group_slots = [slots[band] for band in group]
        if only is not None and index in DELAY_LEVELS:
            group_slots = [held_slot(group_slots[0], modulus, LEAN_FLOOR[index] * f_hint)]
        found, _, data = band_run(env, f"vco_level{index}_bands{group[0]}", float(levels[index]),
                                  group, group_slots, cap, modulus,
                                  f"oscillator bands {group[0]}-{group[-1]} at {levels[index]:.3f} V")
        delays = (loopfit.fall_delay_list(data[:, 0], data[:, 1], data[:, 2], 0.5 * vdd)
                  if index in DELAY_LEVELS else [])
        with lock:
            freq[list(group), index] = found
            if index in DELAY_LEVELS:
                kept.setdefault(modulus, []).extend(delays)

    # VDD/2 first: the fastest group under the fixed cap, then each group
    # under the cap of the slowest band before it, which no slower band passes
    level_run(2, groups[0], 1 / (STEPS_CYCLE * VCO_FMAX))
    for before, group in zip(groups, groups[1:]):
        level_run(2, group, group_cap([freq[before[-1], 2]], 1.0))

    # local slope at VDD/2 over SLOPE_CYCLES cycles or more at each side
    sides = {-1: np.zeros(16), +1: np.zeros(16)}

    def slope_run(sign, group, mid):
        group_slots = [VCO_SETTLE + (SLOPE_CYCLES + 1.5) / f for f in mid]
        name = f"vco_slope{'low' if sign < 0 else 'high'}_bands{group[0]}"
        values, cycles, _ = band_run(env, name, float(vmid + sign * SLOPE_SPLIT), group,
                                     group_slots, group_cap(mid, SLOPE_MARGIN), None,
                                     f"oscillator bands {group[0]}-{group[-1]} at VDD/2 "
                                     f"{'-' if sign < 0 else '+'} {SLOPE_SPLIT * 1e3:.0f} mV")
        if np.min(cycles) < SLOPE_CYCLES:
            raise BenchError(f"{name}: {np.min(cycles)} cycles in a slot, fewer than "
                             f"{SLOPE_CYCLES}")
        with lock:
            sides[sign][list(group)] = values

    # The other levels, each half under the cap its VDD/2 frequencies allow,
    # the slope runs and the step run depend on VDD/2 alone, so they run side
    # by side.
    mid = freq[:, 2].copy()
    lag_band = int(np.argmin(np.abs(mid - F_LOOP))) if lag_at is None else lag_at[0]
    with ThreadPoolExecutor(workers) as pool:
        # The settling run is the longest, so it starts first. A run with its
        # band held starts its model settled and has no use for it.
        settle_job = pool.submit(measure_settle, env, lag_band) if only is None else None
        jobs = [pool.submit(level_run, index, group,
                            group_cap(mid[list(group)], LEVEL_MARGIN if index > 2 else 1.0))
                for index in (0, 1, 3, 4) for group in groups]
        jobs += [pool.submit(slope_run, sign, group, mid[list(group)])
                 for sign in (-1, +1) for group in groups]
        if lag_at is None:
            lag_job = pool.submit(measure_lag, env, mid)
        else:
            lag_job = pool.submit(measure_lag, env, np.full(16, lag_at[1]), lag_at[0])
    for job in jobs:
        job.result()
    lag = lag_job.result()
    settle = settle_job.result() if settle_job else None
    slope = (sides[+1] - sides[-1]) / (2 * SLOPE_SPLIT)

    # A run with its band held needs that band alone. Every row then repeats
    # it, so that the table has the form the loader checks.
    if only is not None:
        freq[:] = freq[only]
        slope[:] = slope[only]

    # delays of every group of a level together, as one run of all bands gave
    group_delay = {}
    for modulus, delays in kept.items():
        try:
            group_delay[modulus] = loopfit.median_delay(delays)
        except ValueError as error:
            raise BenchError(f"divider delay at modulus {modulus}: {error}") from error

    vco = {"vctrl": [float(v) for v in levels], "freq": freq.tolist(),
           "slope_vctrl": float(vmid), "slope": [float(value) for value in slope],
           "pole_hz": lag["pole"]}
    if settle:
        vco.update({"settle_s": settle["times"], "settle_error": settle["errors"]})
    try:
        divider = {"delay": loopfit.delays_by_modulus(group_delay)}
    except ValueError as error:
        raise BenchError(f"divider delay: {error}") from error
    return vco, divider, lag, settle


def measure_lag(env, mid, band=None):
    """Tuning pole from vctrl steps of STEP_SIZE about VDD/2 in the loop's band.

    The ring of the band nearest the loop's output at VDD/2 runs loaded as in
    the loop, with vctrl stepped up and back down. The pole follows from the
    lasting phase deficit after each step (loopfit.tuning_lag).
    """
    vdd = env["vdd"]
    vmid = 0.5 * vdd
    if band is None:
        band = int(np.argmin(np.abs(mid - F_LOOP)))
    period = 1 / mid[band]
    low, high = vmid - STEP_SIZE / 2, vmid + STEP_SIZE / 2
    first = 5e-9 + LAG_START
    up = first + LAG_CYCLES * period
    down = up + STEP_SETTLE + LAG_CYCLES * period
    end = down + STEP_SETTLE + LAG_CYCLES * period
    ramp = 50e-12
    times = [0, up - ramp / 2, up + ramp / 2, down - ramp / 2, down + ramp / 2, end]
    values = [low, low, high, high, low, low]
    cap = 1 / (LAG_STEPS * 1.05 * mid[band])
    _, _, data = band_run(env, "vco_step", (times, values), [band], [end - 5e-9], cap, None,
                          f"oscillator band {band}, vctrl steps of {STEP_SIZE * 1e3:.0f} mV")
    try:
        edges = loopfit.rising_edges(data[:, 0], data[:, 1], 0.5 * vdd)
        edges = edges[edges > first]
        taus, rates, residual = loopfit.tuning_lag(edges, [up, down], STEP_SETTLE, end)
    except ValueError as error:
        raise BenchError(f"tuning lag: {error}") from error
    tau = float(np.mean(taus))
    if not (np.all(taus > 0) and STEP_SETTLE >= 6 * np.max(taus)):
        raise BenchError(f"tuning lag: time constants {taus * 1e9} ns after the steps, each "
                         f"positive and under {STEP_SETTLE / 6 * 1e9:.1f} ns expected")
    return {"band": band, "taus": taus.tolist(), "tau": tau, "pole": 1 / (2 * np.pi * tau),
            "step_slope": float((rates[1] - rates[0]) / STEP_SIZE), "residual": residual}


def settle_errors(time, value, threshold, t_en, final, times=SETTLE_TIMES, width=SETTLE_WINDOW):
    """f/final - 1 over a window of width centred on each time after t_en."""
    if not (np.isfinite(final) and final > 0):
        raise ValueError(f"final frequency {final} is not a frequency")
    centres = t_en + np.asarray(times, dtype=float)
    if np.any(np.diff(centres) <= width) or centres[0] - width / 2 < t_en:
        raise ValueError("settling windows overlap or begin before en")
    if time[-1] < centres[-1] + width / 2:
        raise ValueError(f"record ends at {time[-1] * 1e6:.3f} us, before the last window")
    freq = loopfit.slot_frequencies(time, value, threshold, centres - width / 2, centres + width / 2)
    return freq / final - 1


def measure_settle(env, band):
    """Frequency error after en at VDD/2 in the given band, loaded as in the loop.

    One deck of three runs, each started from the operating point: a probe with
    en high times the ring for the step cap, the ring with en high under that
    cap gives the final frequency, and then en rises from low at SETTLE_EN.
    """
    vdd = env["vdd"]
    if len(SETTLE_TIMES) > SETTLE_POINTS:
        raise BenchError(f"settling: {len(SETTLE_TIMES)} points, at most {SETTLE_POINTS}")
    probe_cap = 1 / (SETTLE_STEPS * VCO_FMAX)
    cycles = PROBE_EDGES[1] - PROBE_EDGES[0]
    final_stop = FINAL_SPAN[1] + 2e-9
    stop = SETTLE_EN + SETTLE_TIMES[-1] + SETTLE_WINDOW / 2 + 2e-9
    rise = (f"0 0 {SETTLE_EN - EDGE / 2:.4e} 0 {SETTLE_EN + EDGE / 2:.4e} {vdd:.4f} "
            f"{stop:.6e} {vdd:.4f}")
    lines = [
        "vdd vdd 0 {vdd}",
        f"ven en_src 0 pwl(0 {vdd:.4f} {stop:.6e} {vdd:.4f})",
        f"ren en_src en {SOURCE_OHMS}",
        f"vc vc 0 {0.5 * vdd:.5f}",
        bias_instance(env, "bias", "iref", "b"),
        "viref iref 0 0",
        vco_instance(env, "vco", "vc", "band", "osc", "vlo_b", en="en"),
        *[f"rband{bit} band{bit} {'vdd' if (band >> bit) & 1 else '0'} 1k" for bit in range(4)],
        *ring_loads(None),
        ".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0",
        f".option method=trap klu bypass=0 {RING_OPTIONS}",
        ".save v(osc)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {final_stop:.4g} 0 {probe_cap:.4g}",
        f"meas tran probe_span trig v(osc) val={0.5 * vdd:.4f} rise={PROBE_EDGES[0]} "
        f"targ v(osc) val={0.5 * vdd:.4f} rise={PROBE_EDGES[1]}",
        f"let settle_cap = probe_span / {cycles} / {SETTLE_STEPS} / {SETTLE_MARGIN}",
        # a variable, since each run opens a plot where the vector is unseen
        "set settle_cap = $&settle_cap",
        "echo settle_cap = $settle_cap",
        f"tran 10p {final_stop:.4g} 0 $settle_cap",
        "wrdata settle_final.txt v(osc)",
        f"alter @ven[pwl] = [ {rise} ]",
        f"tran 10p {stop:.6g} 0 $settle_cap",
        "wrdata settle_en.txt v(osc)",
        ".endc",
        ".end"]
    text = head(env, f"model bench: oscillator band {band} settling after en, {env['corner']}",
                cells=True)
    text += ring_includes()
    # The deck took 1316 s of ngspice at tt here, and hosts differ several-fold.
    output = run_ring_deck(env, "vco_settle", text + "\n".join(lines) + "\n", timeout=13000)
    cap = printed(output, ("settle_cap",), "vco_settle")["settle_cap"]

    try:
        final_data = loopfit.read_table(env["dir"] / "settle_final.txt")
        data = loopfit.read_table(env["dir"] / "settle_en.txt")
        final = loopfit.slot_frequencies(final_data[:, 0], final_data[:, 1], 0.5 * vdd,
                                         [FINAL_SPAN[0]], [FINAL_SPAN[1]])[0]
        errors = settle_errors(data[:, 0], data[:, 1], 0.5 * vdd, SETTLE_EN, final)
    except ValueError as error:
        raise BenchError(f"settling: {error}") from error
    if not np.all(np.isfinite(errors)):
        raise BenchError("settling: an error is not finite")
    fastest = final * (1 + max(0.0, float(np.max(errors))))
    if not 0 < fastest * cap * SETTLE_STEPS <= 1 + 1e-9:
        raise BenchError(f"settling: {fastest / 1e6:.1f} MHz has fewer than {SETTLE_STEPS} steps "
                         f"a cycle under the {cap * 1e12:.1f} ps cap")
    return {"band": band, "final": float(final), "cap": cap, "times": [float(t) for t in SETTLE_TIMES],
            "errors": [float(e) for e in errors]}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measure(env, only=None, f_hint=None, lag_at=None, arbiter=True):
    """Block parameters of the corner; with only, the oscillator's band only
    (for a run whose band is held, f_hint its frequency near VDD/2), its
    value repeated for every band, and lag_at the band nearest F_LOOP and its
    frequency near VDD/2, where the tuning lag is measured. Without arbiter
    the early flag is not measured and is taken as ideal, for runs that hold
    their codes and run no TRIM."""
    if only is not None and lag_at is None:
        raise BenchError("a run of one band needs the band of the tuning lag")
    bias = measure_bias(env)
    lpf = measure_lpf(env, bias)
    # the pump and arbiter decks run one at a time beside the oscillator runs
    with ThreadPoolExecutor(1) as side:
        pump_job = side.submit(measure_pump, env)
        arbiter_job = side.submit(measure_arbiter, env) if arbiter else None
        vco, divider, lag, settle = measure_vco(env, WORKERS - 1, only, f_hint, lag_at)
    pump, curves = pump_job.result()
    if arbiter_job:
        leads, trials = arbiter_job.result()
    else:
        leads = {"ref": 0.0, "fb": 0.0}
        trials = ["not measured in this run, which holds its codes and runs no TRIM; taken as ideal"]
    pump["early_lead_ref"], pump["early_lead_fb"] = leads["ref"], leads["fb"]
    check = loaded_check(pump)
    params = {
        "corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
        "ref_period": REF_PERIOD,
        "filter": {key: lpf[key] for key in ("r2", "c1", "c2", "r3", "c3", "r_switch",
                                             "vlo", "vmid", "vhi")},
        "vco": vco,
        "pump": {key: pump[key] for key in ("i_up", "i_dn", "trim_ratio", "v_points",
                                            "up_scale", "dn_scale", "both_on", "both_on_cal",
                                            "fixed_charge", "fixed_charge_cal", "early_lead_ref",
                                            "early_lead_fb")},
        "divider": divider,
    }
    notes = []
    if pump["icp_bits"] < 3:
        notes.append(f"pfdcp has {pump['icp_bits']} icp bits; codes above "
                     f"{2 ** pump['icp_bits'] - 1} repeat the top measured level")
    if bias["vlo"] < 0 or bias["vhi"] < 0:
        notes.append("bias has no vlo or vhi port; the preset levels vlo and vhi are vmid")
        params["filter"]["vlo"] = params["filter"]["vhi"] = bias["vmid"]
    info = {"bias": bias, "lpf": lpf, "pump": pump, "curves": curves, "check": check, "lag": lag,
            "settle": settle, "arbiter": trials}
    return params, notes, info


def describe(params, info):
    """Comment lines on the oscillator's slopes, pole and settling, and the pump check."""
    vco, lag, check, settle = params["vco"], info["lag"], info["check"], info.get("settle")
    lines = [
        "local slope at VDD/2 by band, from VDD/2 -/+ 25 mV over 20 cycles or more (MHz/V): "
        + " ".join(f"{band}:{value / 1e6:.1f}" for band, value in enumerate(vco["slope"])),
        "secant from VDD/4 to 3 VDD/4 by band (MHz/V): " + " ".join(
            f"{band}:{(row[3] - row[1]) / (vco['vctrl'][3] - vco['vctrl'][1]) / 1e6:.1f}"
            for band, row in enumerate(vco["freq"])),
        f"tuning pole {vco['pole_hz'] / 1e6:.1f} MHz (time constant {lag['tau'] * 1e9:.3f} ns; "
        f"{' and '.join(f'{tau * 1e9:.3f}' for tau in lag['taus'])} ns after the step up and down) "
        f"from vctrl steps of {STEP_SIZE * 1e3:.0f} mV about VDD/2 in band {lag['band']}, where "
        f"the step reads {lag['step_slope'] / 1e6:.1f} MHz/V against the slope run's "
        f"{vco['slope'][lag['band']] / 1e6:.1f}; worst line residual {lag['residual']:.4f} cycles",
        "pump charge at -/+4 ns, icp 2, trim 8, model (held cpout) / loaded by the filter (fC): "
        + ", ".join(f"{check['model'][sign] * 1e15:.2f} / {check['loaded'][sign] * 1e15:.2f} "
                    f"(ratio {check['ratio'][sign]:.4f})" for sign in (-1, +1)),
    ]
    if settle:
        lines.insert(3, f"fixed-bias settling in band {settle['band']} at VDD/2, f/f_final - 1 over "
                        f"{SETTLE_WINDOW * 1e9:.0f} ns after en (us:%), f_final "
                        f"{settle['final'] / 1e6:.2f} MHz, cap {settle['cap'] * 1e12:.1f} ps: "
                        + " ".join(f"{t * 1e6:.1f}:{e * 100:+.3f}"
                                   for t, e in zip(settle["times"], settle["errors"])))
    if check["up_scale"] != 1.0:
        lines.append(f"the model takes the loaded charge: UP currents of every code scaled by "
                     f"{check['up_scale']:.4f}, DN by {check['dn_scale']:.4f}")
    else:
        lines.append(f"held and loaded charges agree within {LOADED_TOLERANCE * 100:.0f} %, "
                     f"the held currents are kept")
    return lines


def write_params(path, params, corner, notes):
    text = json.dumps({"_generated": f"generated by benches/model.py (make params) from the "
                                     f"block simulations at {corner}; do not edit",
                       **params}, indent=1)
    pathlib.Path(path).write_text(text + "\n")
    if notes:
        pathlib.Path(path).with_suffix(".notes").write_text("\n".join(notes) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def build_model():
    # Corners run side by side, so the shared build is made under a lock.
    (ROOT / "build").mkdir(exist_ok=True)
    done = subprocess.run(["flock", "build/.model.lock", "make", "-s", "model"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not MODEL.is_file():
        raise BenchError("make model failed:\n" + (done.stdout + done.stderr)[-2000:])


def run_model(mode, params_path, options, timeout=600):
    command = [str(MODEL), mode, "--params", str(params_path)]
    for key, value in options.items():
        command += [f"--{key}", str(value)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"model {mode} ran over {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["model"] = CPU.get("model", 0.0) + (after.ru_utime - before.ru_utime)
    if done.returncode != 0:
        raise BenchError(f"model {mode} failed: {done.stderr.strip()[-500:]}")
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            notes.append(line[1:].strip())
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if not match:
            raise BenchError(f"model {mode}: unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures, notes


def channels():
    grid = []
    for nint in NINTS:
        for fraction in FRACTIONS:
            frac = int(round(fraction * 2 ** 20))
            grid.append({"nint": nint, "frac": frac, "ratio": nint + frac / 2 ** 20})
    return grid


def spur_channels():
    """Channels whose first spurs fall inside the loop bandwidth, grid excluded."""
    chosen = []
    for nint in SPUR_NINTS:
        for frac in SPUR_FRACS:
            for word in (frac, 2 ** 20 - frac):
                chosen.append({"nint": nint, "frac": word, "ratio": nint + word / 2 ** 20})
    return chosen


def spur_in_band(channel):
    offset = loopfit.first_spur_offset(channel["frac"], F_REF)
    return JITTER_BAND[0] <= offset <= LOOP_BANDWIDTH


def retarget_plans(ratio):
    """Retarget sequences from one channel: each a list of (ratio, gap after it)."""
    plans = []
    for sign in (+1, -1):
        target = ratio * (1 + sign * RETARGET)
        if not 8 <= target <= 16:
            continue
        plans.append([(target, DVFS_GAP)])
        half = ratio * (1 + sign * RETARGET / 2)
        plans.append([(half, DVFS_CHAIN), (target, DVFS_GAP)])
    return plans


def read_record(path):
    """Ref edge times and the VCO phase at the following ref falling edges."""
    try:
        data = np.loadtxt(path, delimiter=",", comments="#", skiprows=2, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 3 or data.shape[0] < 64:
        raise BenchError(f"{path}: expected three columns and 64 rows or more")
    return data[:, 0], data[:, 2]


# ------------------------------------------------------------------------------
# Random part of the jitter
# ------------------------------------------------------------------------------

def noise_sources(env, points):
    """Device noise at the given (band, vctrl) points from benches/noise.py."""
    path = ROOT / "benches" / "noise.py"
    if not path.is_file():
        return None, "benches/noise.py is not in this tree"
    import noise    # noqa: E402
    folder = env["dir"] / "noise"
    folder.mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # The twin ring without kicks takes out the divider's own pattern in
        # the edge times, which the kicks' fit could not follow.
        result = noise.measure(points, header=env["header"], netlist=env["netlist"], folder=folder,
                               twin=True)
    except Exception as error:                       # noqa: BLE001
        raise BenchError(f"noise sources: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["noise"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    left_out = result["pump"].get("left_out", [])
    if left_out:
        print(f"# pump noise: ngspice gave the drain-current noise of {len(left_out)} generators as NaN "
              f"and left them out of its total, as does the sum here; each device's drain and source "
              f"resistance noise reaches cpout at under 1e-12 of the total: {' '.join(left_out)}")
    return result, None


def sources_for(noise_result, f_out):
    """Sources of the measured point nearest in frequency."""
    entry = min(noise_result["vco"], key=lambda item: abs(item["f0_hz"] - f_out))
    pump, ref = noise_result["pump"], noise_result["ref"]
    return {"vco_f0": entry["f0_hz"], "vco_a2": entry["a2"], "vco_a3": entry["a3"],
            "pump_white": pump["white_a2_hz"], "pump_flicker": pump["flicker_a2_hz_at_1hz"],
            "pump_duty": pump["duty"], "ref_white": ref["white_rad2_hz"]}


def write_noise_csv(path, frequency, parts):
    names = list(parts)
    with open(path, "w") as handle:
        handle.write("# generated by benches/model.py, output phase noise by source (model)\n")
        handle.write("frequency_hz," + ",".join(f"{name}_rad2_hz" for name in names) + "\n")
        for index, f in enumerate(frequency):
            handle.write(f"{f:.6e}," + ",".join(f"{parts[name][index]:.6e}" for name in names) + "\n")


# ------------------------------------------------------------------------------
# Fractional spurs
# ------------------------------------------------------------------------------

def channel_name(channel):
    return f"N = {channel['nint']} + {channel['frac']}/2^20"


def spur_of(channel, phase):
    first = loopfit.first_spur_offset(channel["frac"], F_REF)
    try:
        theta = loopfit.output_phase(phase, channel["ratio"])
        result = loopfit.worst_spur(theta, F_REF, first, low=JITTER_BAND[0])
    except ValueError as error:
        raise BenchError(f"spur at {channel_name(channel)}: {error}") from error
    result.update({"channel": channel, "first_hz": first, "cycles": theta.size})
    return result


def measure_spurs(env, params_path, grid, records):
    """Worst bin of every in-band channel: the grid's records, then runs of their own."""
    results, missing = [], []
    locked = {(channel["nint"], channel["frac"]): csv for channel, _, csv in records}
    for channel in grid:
        key = (channel["nint"], channel["frac"])
        if not spur_in_band(channel):
            continue
        if key not in locked:
            missing.append(channel)
            continue
        _, phase = read_record(locked[key])
        results.append(spur_of(channel, phase))

    model_before, python_before = CPU.get("model", 0.0), time.process_time()
    for channel in spur_channels():
        csv = env["dir"] / f"spur_n{channel['nint']}_f{channel['frac']}.csv"
        figures, _ = run_model("record", params_path, {
            "nint": channel["nint"], "frac": channel["frac"], "limit": LOCK_LIMIT,
            "time": f"{(SPUR_SETTLE + SPUR_CYCLES) * REF_PERIOD:.6e}", "out": csv})
        if not figures.get("locked"):
            missing.append(channel)
            continue
        _, phase = read_record(csv)
        if phase.size < SPUR_SETTLE + SPUR_CYCLES:
            raise BenchError(f"{csv}: {phase.size} ref cycles, expected "
                             f"{SPUR_SETTLE + SPUR_CYCLES}")
        results.append(spur_of(channel, phase[SPUR_SETTLE:SPUR_SETTLE + SPUR_CYCLES]))
    CPU["spur"] = CPU.get("model", 0.0) - model_before + time.process_time() - python_before
    return results, missing


def report_spurs(env, results, missing):
    for result in results:
        print(f"# spur at {channel_name(result['channel'])} (first spur "
              f"{result['first_hz'] / 1e3:.1f} kHz, {result['cycles']} cycles): "
              f"{result['level_dbc']:.2f} dBc at {result['offset_hz'] / 1e3:.1f} kHz, "
              f"{'tone' if result['tone'] else 'bound'}")
    if missing:
        # The stretch row then reads as missing, which fails it without
        # failing the rows of the other figures.
        names = ", ".join(channel_name(channel) for channel in missing)
        print(f"# spur_dbc not printed: no lock at {names}")
        print(f"model: spur channels without lock: {names}", file=sys.stderr)
        return
    if not results:
        print("# spur_dbc not printed: no channel with its first spur in the loop bandwidth")
        return
    worst = loopfit.worst_channel(results)
    channel = worst["channel"]
    kind = "a tone" if worst["tone"] else "no tone clear of the floor, largest bin as a bound"
    print(f"# worst spur at {channel_name(channel)}, {worst['offset_hz'] / 1e3:.1f} kHz offset "
          f"({kind}); periodic Hann window, {worst['cycles']} cycles, "
          f"{worst['resolution_hz'] / 1e3:.2f} kHz bins")
    loopfit.write_spur_csv(env["dir"] / "spur_spectrum.csv", worst, {
        "corner": env["corner"], "nint": channel["nint"], "frac": channel["frac"],
        "first_spur_hz": f"{worst['first_hz']:.6g}", "record_cycles": worst["cycles"],
        "window": "periodic Hann", "loop_bandwidth_hz": f"{LOOP_BANDWIDTH:g}"})
    print(f"spur_dbc = {worst['level_dbc']:.2f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    # the noise bench's runs too yield to the loop decks
    os.nice(NICE)
    parser = argparse.ArgumentParser(description="Block measurements and loop model figures.")
    parser.add_argument("--params-only", action="store_true",
                        help="measure the blocks, write the parameter file and stop")
    parser.add_argument("--corner", help="corner the environment must be at")
    parser.add_argument("--out", type=pathlib.Path, help="parameter file to write")
    parser.add_argument("--replay", type=pathlib.Path,
                        help="skip the block runs and run the model on this parameter file, "
                             "outside CI")
    args = parser.parse_args()
    out = args.out or (pathlib.Path(os.environ["MODEL_PARAMS_OUT"])
                       if os.environ.get("MODEL_PARAMS_OUT") else None)

    started = time.time()
    env = environment(args.corner)
    if args.replay:
        return figures(env, json.loads(args.replay.read_text()), args.replay, [], started)
    params, notes, info = measure(env)
    params_path = env["dir"] / "params.json"
    write_params(params_path, params, env["corner"], notes)
    lpf, pump = info["lpf"], info["pump"]
    print(f"# blocks at {env['corner']} (schematic): R2 {lpf['r2'] / 1e3:.2f} kOhm, "
          f"C1 {lpf['c1'] * 1e12:.3f} pF, C2 {lpf['c2'] * 1e12:.2f} pF, "
          f"R3 {lpf['r3'] / 1e3:.2f} kOhm, C3 {lpf['c3'] * 1e12:.3f} pF with the VCO input, "
          f"preset switch {lpf['r_switch']:.0f} Ohm, fit misfit {lpf['misfit'] * 100:.3f} %")
    print("# pump UP/DN by icp (uA): " + " ".join(
        f"{up * 1e6:.1f}/{dn * 1e6:.1f}" for up, dn in zip(pump["i_up"], pump["i_dn"]))
          + f", both-on {pump['both_on'] * 1e12:.0f} ps, with cal {pump['both_on_cal'] * 1e9:.2f} ns")
    print(f"# fixed charge at zero phase: {pump['fixed_charge'] * 1e15:.3f} fC, "
          f"with cal {pump['fixed_charge_cal'] * 1e15:.3f} fC")
    print(f"# early turns high from a ref lead of {pump['early_lead_ref'] * 1e12:.1f} ps and low from an fb "
          f"lead of {pump['early_lead_fb'] * 1e12:.1f} ps at the pins, negative where the other input leads")
    for line in info["arbiter"]:
        print(f"# early flag: {line}")
    print("# trim ratio 0/8/15: " + " ".join(f"{pump['trim_ratio'][code]:.3f}" for code in (0, 8, 15)))
    for line in describe(params, info):
        print(f"# {line}")
    print("# ngspice cpu by run (s): " + ", ".join(f"{name} {seconds:.1f}"
                                                  for name, seconds in RUN_CPU.items()))
    print("# band 0 and 15 at the window ends (MHz): " + " ".join(
        f"{params['vco']['freq'][band][0] / 1e6:.0f}-{params['vco']['freq'][band][-1] / 1e6:.0f}"
        for band in (0, 15)))
    print("# divider delay from clk fall, p 5/8/16/20 (ps): " + " ".join(
        f"{params['divider']['delay'][p - 5] * 1e12:.0f}" for p in (5, 8, 16, 20)))
    for note in notes:
        print(f"# {note}")
    if out:
        write_params(out, params, env["corner"], notes)
        print(f"# parameters written to {out}")
        return 0 if not notes else 1
    return figures(env, params, params_path, notes, started)


def figures(env, params, params_path, notes, started):
    """The model's rows from a parameter file of this corner."""
    if params.get("corner") != env["corner"]:
        raise BenchError(f"parameters of {params.get('corner')} at {env['corner']}")
    build_model()
    failures = list(notes)
    grid = channels()

    # cold starts with a locked record each
    records = []
    lock_times = []
    for channel in grid:
        tag = f"n{channel['nint']}_f{channel['frac']}"
        csv = env["dir"] / f"record_{tag}.csv"
        figures, run_notes = run_model("record", params_path, {
            "nint": channel["nint"], "frac": channel["frac"], "limit": LOCK_LIMIT,
            "time": RECORD_TIME, "out": csv})
        if not figures.get("locked"):
            lock_times.append(LOCK_LIMIT * 1e6)
            print(f"# N = {channel['ratio']:.4f}: no lock within {LOCK_LIMIT * 1e6:.0f} us "
                  f"({'; '.join(run_notes)}), the run's limit stands as its lock time")
            continue
        lock_times.append(figures["lock_time_us"])
        records.append((channel, figures, csv))

    # retargets
    settle, drops, pulse, plans = [], 0, [], 0
    for channel in grid:
        for plan in retarget_plans(channel["ratio"]):
            plans += 1
            figures, run_notes = run_model("dvfs", params_path, {
                "nint": channel["nint"], "frac": channel["frac"],
                "targets": ",".join(f"{ratio:.7f}" for ratio, _ in plan),
                "gaps": ",".join(f"{gap:.3e}" for _, gap in plan),
                "observe": DVFS_OBSERVE, "limit": LOCK_LIMIT})
            if not figures.get("start_locked"):
                # a loop that never locks has lost lock for this figure's purpose
                print(f"# N = {channel['ratio']:.4f}: no lock before the retargets, counted as a drop")
                drops += 1
                continue
            settle.append(figures["dvfs_settle_us"])
            drops += int(figures["dvfs_lock_drops"])
            pulse.append(figures["dvfs_pulse_pct"])

    # quantization part of the jitter from the records
    quant = []
    for channel, figures, csv in records:
        _, phase = read_record(csv)
        theta = loopfit.output_phase(phase, channel["ratio"])
        frequency, psd = loopfit.phase_psd(theta, F_REF)
        quant.append((channel, figures, frequency, psd))

    spurs, spur_missing = measure_spurs(env, params_path, grid, records)

    # random part from the measured device noise
    jitter = None
    if records:
        # One operating point keeps the noise runs inside the corner's budget:
        # the slowest channel, whose VCO noise in ps is the largest. Other
        # channels scale its phase noise with the square of the carrier.
        slowest = min(records, key=lambda item: item[0]["ratio"])
        points = [(int(slowest[1]["band"]), round(slowest[1]["vctrl"], 3))]
        noise_result, missing = noise_sources(env, points)
        if noise_result is None:
            print(f"# jitter not printed: its random part is missing ({missing})")
            failures.append("random part of the jitter missing")
        else:
            worst = None
            for channel, figures, frequency, psd in quant:
                f_out = channel["ratio"] * F_REF
                icp = params["pump"]["i_up"][int(figures["icp"])] * \
                    params["pump"]["trim_ratio"][int(figures["trim"])]
                if "kvco" not in figures:
                    raise BenchError("model record printed no kvco")
                loop = {"icp": icp, "kvco": figures["kvco"], "pole": params["vco"]["pole_hz"],
                        "ratio": channel["ratio"], "f_out": f_out}
                parts = loopfit.random_phase_noise(frequency, params["filter"], loop,
                                                   sources_for(noise_result, f_out), env["temp"])
                parts["quantization"] = psd
                total = sum(parts.values())
                variance = loopfit.integrate(frequency, total, *JITTER_BAND)
                value = loopfit.jitter_seconds(variance, f_out)
                split = {name: loopfit.jitter_seconds(
                    loopfit.integrate(frequency, part, *JITTER_BAND), f_out) for name, part in parts.items()}
                if worst is None or value > worst[0]:
                    worst = (value, channel, split, frequency, parts)
            value, channel, split, frequency, parts = worst
            write_noise_csv(env["dir"] / "phase_noise.csv", frequency, parts)
            jitter = value
            print(f"# worst jitter at N = {channel['ratio']:.4f}, parts (ps rms): " + ", ".join(
                f"{name} {seconds * 1e12:.2f}" for name, seconds in split.items()))

    print(f"# figures below come from the loop model (C++ event model around the Verilated "
          f"vt_ctrl) with block parameters from this corner's schematic runs")
    print("# jitter is an estimate: quantization and folding from the model's time-domain "
          "run, random part from device noise shaped by the loop's transfer functions")
    if jitter is not None:
        print(f"jitter_ps = {jitter * 1e12:.3f}")
    print(f"lock_time_us = {max(lock_times):.3f}")
    if plans == 0:
        failures.append("no retarget planned")
    print(f"dvfs_lock_drops = {drops}")
    if settle:
        print(f"dvfs_settle_us = {max(settle):.3f}")
        print(f"dvfs_pulse_pct = {min(pulse):.3f}")
    else:
        print("# dvfs_settle_us and dvfs_pulse_pct not printed: no start locked")
    report_spurs(env, spurs, spur_missing)
    print(f"# cpu: spice {CPU['spice']:.0f} s, model {CPU.get('model', 0):.0f} s "
          f"(spur channels {CPU.get('spur', 0):.0f} s), noise {CPU.get('noise', 0):.0f} s, "
          f"wall {time.time() - started:.0f} s")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
