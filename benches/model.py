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
import time

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loopfit       # noqa: E402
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
PUMP_STEP    = 50e-12
PUMP_TRIMS   = (0, 15)
PUMP_ICPS    = (0, 1, 2, 4, 7)
PUMP_VLEVELS = ("low", "mid", "high")
TRIM_MID     = 8
ICP_NOMINAL  = 2
CAL_TRIMS    = (4, 12)

# oscillator: vctrl grid and one slot a band
VCO_SLOTS    = (11e-9, 11e-9, 15e-9, 19e-9)   # bands 0-3, 4-7, 8-11, 12-15: slow bands get longer
VCO_SETTLE   = 3e-9
VCO_MODULI   = (6, 12, 18)           # one per active cell count, for the divider delay
VCO_FMAX     = 1.6e9
STEPS_CYCLE  = 50
TREE_WIRE    = 150e-15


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


def run_ngspice(env, name, text, timeout=900):
    deck = env["dir"] / f"{name}.spice"
    log = env["dir"] / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran over {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU["spice"] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = done.stdout + done.stderr
    log.write_text(output)
    failed = re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*could not find)", output)
    if done.returncode != 0 or failed:
        reason = failed.group(0) if failed else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    return output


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


def vco_instance(env, name, vctrl, band, out, en="vdd"):
    nets = {"vctrl": vctrl, "band3": f"{band}3", "band2": f"{band}2", "band1": f"{band}1",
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
        vco_instance(env, "vco3", "v3", "bandm", "osc3"),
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


def measure_pump(env):
    vdd = env["vdd"]
    icp_bits = sum(1 for port in env["ports"]["pfdcp"] if re.fullmatch(r"icp\d", port))
    cases = [case for case in pump_cases(vdd) if case[1] < 2 ** icp_bits]

    schedule = np.concatenate([[PUMP_PHASES[0]] * PUMP_SETTLE, PUMP_PHASES])
    start = 25e-9
    ref_rises = start + REF_PERIOD * np.arange(schedule.size)
    fb_rises = ref_rises + schedule
    stop = ref_rises[-1] + REF_PERIOD

    lines = ["vdd vdd 0 {vdd}",
             f"vref ref_src 0 pwl({pwl(ref_rises, REF_PERIOD / 2, vdd, stop)})",
             f"vfb fb_src 0 pwl({pwl(fb_rises, 0.45 * REF_PERIOD, vdd, stop)})"]
    saves = []
    for label, icp, trim, cal, vcp in cases:
        lines += [f"rr_{label} ref_src ref_{label} {SOURCE_OHMS}",
                  f"rf_{label} fb_src fb_{label} {SOURCE_OHMS}",
                  bias_instance(env, f"b_{label}", f"iref_{label}", label),
                  pfdcp_instance(env, label, icp, trim, cal),
                  f"vcp_{label} cp_{label} 0 {vcp:.4f}",
                  f"ce_{label} early_{label} 0 5f"]
        saves.append(f"i(vcp_{label})")
    lines += [".option method=trap reltol=1e-4",
              ".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "set numdgt=12",
              f"tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_STEP:.3e}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata pump.txt " + " ".join(saves),
              ".endc",
              ".end"]
    run_ngspice(env, "pump", head(env, f"model bench: pfdcp charge against phase, {env['corner']}")
                + "\n".join(lines) + "\n", timeout=1200)

    columns = ["time"] + saves
    try:
        data = qphi.read_wrdata(env["dir"] / "pump.txt", columns)
    except ValueError as error:
        raise BenchError(str(error)) from error
    bounds = np.concatenate([ref_rises - REF_PERIOD / 2, [ref_rises[-1] + REF_PERIOD / 2]])
    curves = {}
    for (label, *_), column in zip(cases, saves):
        charge = qphi.charge_between(data["time"], data[column], bounds)
        curves[label] = charge[PUMP_SETTLE:]
    try:
        pump = loopfit.pump_parameters(np.array(PUMP_PHASES), curves, cases, vdd)
    except ValueError as error:
        raise BenchError(f"pump: {error}") from error
    pump["icp_bits"] = icp_bits
    return pump, curves


# ------------------------------------------------------------------------------
# Oscillator: every band against vctrl, loaded as in the loop
# ------------------------------------------------------------------------------

def vco_levels(vdd):
    return np.array([WINDOW, vdd / 2, vdd - WINDOW])


def measure_vco(env):
    """Band table and divider delays, one transient per control level.

    The ring steps through the sixteen band codes while it loads its divider,
    output buffer and clock-tree root. Each level runs alone, because rings
    that are not in step each force their own time points on the others. The
    dividers run at one modulus per active cell count, so their clk-to-div_out
    delays come from the same runs.
    """
    vdd = env["vdd"]
    levels = vco_levels(vdd)
    starts = 5e-9 + np.cumsum([0.0] + [VCO_SLOTS[band // 4] for band in range(16)])
    stop = starts[-1]

    # band code steps, one slot per code
    stimulus = ["vdd vdd 0 {vdd}",
                "ven en_src 0 pwl(0 0 1n 0 1.2n {vdd})",
                f"ren en_src en {SOURCE_OHMS}"]
    for bit in (3, 2, 1, 0):
        points, value = ["0 0"], "0"
        for band in range(1, 16):
            points.append(f"{starts[band]:.4e} {value}")
            value = "{vdd}" if (band >> bit) & 1 else "0"
            points.append(f"{starts[band] + 100e-12:.4e} {value}")
        stimulus += [f"vband{bit} band_src{bit} 0 pwl({' '.join(points)})",
                     f"rband{bit} band_src{bit} band{bit} 1k"]

    freq = np.zeros((16, len(levels)))
    group_delay = {}
    for index, (vctrl, modulus) in enumerate(zip(levels, VCO_MODULI)):
        lines = stimulus + [
            f"* control level {vctrl:.3f} V, modulus {modulus}",
            f"vc vc 0 {vctrl:.4f}",
            vco_instance(env, "vco", "vc", "band", "osc", en="en"),
            "xdiv osc p4 p3 p2 p1 p0 div vdd 0 divider",
            "xdl div 0 0 vdd vdd dl sky130_fd_sc_hd__inv_1",
            "cdw div 0 10f",
            "xob osc tree vdd 0 outbuf",
            "xroot tree 0 0 vdd vdd root sky130_fd_sc_hd__clkbuf_16",
            f"cw tree 0 {TREE_WIRE:.3g}"]
        lines += [f"rp{bit} p{bit} {'vdd' if (modulus >> bit) & 1 else '0'} 1k" for bit in range(5)]
        # bypass skips the divider devices between their edges
        lines += [".option method=trap klu bypass=1",
                  ".save v(osc) v(div)",
                  ".control",
                  "set num_threads=1",
                  f"tran 10p {stop:.4g} 0 {1 / (STEPS_CYCLE * VCO_FMAX):.4g}",
                  "set wr_singlescale",
                  f"wrdata vco_level{index}.txt v(osc) v(div)",
                  ".endc",
                  ".end"]
        text = head(env, f"model bench: oscillator bands at {vctrl:.3f} V and divider delay, "
                         f"{env['corner']}", cells=True)
        text += f".include {ROOT / 'circuits' / 'divider.spice'}\n"
        run_ngspice(env, f"vco_level{index}", text + "\n".join(lines) + "\n", timeout=1500)

        data = loopfit.read_table(env["dir"] / f"vco_level{index}.txt")
        if data.shape[1] != 3:
            raise BenchError(f"vco_level{index}.txt: {data.shape[1]} columns, expected 3")
        try:
            freq[:, index] = loopfit.slot_frequencies(
                data[:, 0], data[:, 1], 0.5 * vdd, starts[:-1] + VCO_SETTLE, starts[1:])
            group_delay[modulus] = loopfit.fall_delays(data[:, 0], data[:, 1], data[:, 2], 0.5 * vdd)
        except ValueError as error:
            raise BenchError(f"vco level {vctrl:.3f} V: {error}") from error
    vco = {"vctrl": [float(v) for v in levels], "freq": freq.tolist()}
    try:
        divider = {"delay": loopfit.delays_by_modulus(group_delay)}
    except ValueError as error:
        raise BenchError(f"divider delay: {error}") from error
    return vco, divider


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measure(env):
    bias = measure_bias(env)
    lpf = measure_lpf(env, bias)
    pump, curves = measure_pump(env)
    vco, divider = measure_vco(env)
    params = {
        "corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
        "ref_period": REF_PERIOD,
        "filter": {key: lpf[key] for key in ("r2", "c1", "c2", "r3", "c3", "r_switch",
                                             "vlo", "vmid", "vhi")},
        "vco": vco,
        "pump": {key: pump[key] for key in ("i_up", "i_dn", "trim_ratio", "v_points",
                                            "up_scale", "dn_scale", "both_on", "both_on_cal",
                                            "fixed_charge", "fixed_charge_cal")},
        "divider": divider,
    }
    notes = []
    if pump["icp_bits"] < 3:
        notes.append(f"pfdcp has {pump['icp_bits']} icp bits; codes above "
                     f"{2 ** pump['icp_bits'] - 1} repeat the top measured level")
    if bias["vlo"] < 0 or bias["vhi"] < 0:
        notes.append("bias has no vlo or vhi port; the preset levels vlo and vhi are vmid")
        params["filter"]["vlo"] = params["filter"]["vhi"] = bias["vmid"]
    info = {"bias": bias, "lpf": lpf, "pump": pump, "curves": curves}
    return params, notes, info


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
        result = noise.measure(points, header=env["header"], netlist=env["netlist"], folder=folder)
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
    parser = argparse.ArgumentParser(description="Block measurements and loop model figures.")
    parser.add_argument("--params-only", action="store_true",
                        help="measure the blocks, write the parameter file and stop")
    parser.add_argument("--corner", help="corner the environment must be at")
    parser.add_argument("--out", type=pathlib.Path, help="parameter file to write")
    args = parser.parse_args()
    out = args.out or (pathlib.Path(os.environ["MODEL_PARAMS_OUT"])
                       if os.environ.get("MODEL_PARAMS_OUT") else None)

    started = time.time()
    env = environment(args.corner)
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
    print("# trim ratio 0/8/15: " + " ".join(f"{pump['trim_ratio'][code]:.3f}" for code in (0, 8, 15)))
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
                band = int(figures["band"])
                kvco = float(np.interp(figures["vctrl"], params["vco"]["vctrl"],
                                       np.gradient(params["vco"]["freq"][band],
                                                   params["vco"]["vctrl"])))
                loop = {"icp": icp, "kvco": kvco, "ratio": channel["ratio"], "f_out": f_out}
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
