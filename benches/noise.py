#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py : device noise sources of the loop at one corner
# ------------------------------------------------------------------------------
"""Noise sources of the oscillator, the pump and the reference buffer.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated sensitivities
and .noise at bias points, on the netlist that $SIGNOFF_NETLIST gives.

measure(points) returns, and writes as noise.json in $SIGNOFF_DIR/noise, one
object. Spectra are one-sided.

    {
      "generator": "benches/noise.py",
      "netlist":   "<path of $SIGNOFF_NETLIST>",
      "corner":    "tt_27C_1v80",
      "temp_c":    27.0,
      "vdd":       1.8,
      "vco": [                          # one entry per (band, vctrl) asked for
        {
          "band": 15, "vctrl": 0.9,
          "f0_hz":      4.15e8,         # free-running, loaded as in the loop
          "kvco_hz_v":  1.6e8,          # df/dvctrl at vctrl
          "a2":         3.7e3,          # rad^2 Hz
          "a3":         2.8e10,         # rad^2 Hz^2, at 1 MHz
          "a3_slope":   0.15,           # s below
          "l_1mhz_dbc": -93.5,          # L(1 MHz) at f0, every part
          "parts": {                    # a2, a3, a3_slope and l_1mhz_dbc each
            "ring": ...,                # the stages' own devices, by sensitivity
            "fixed": ...,               # Xfix_ devices, through the four nodes
            "tuning": ...,              # Xtune_ devices, through the four nodes
            "resistors": ...,           # 4kT/R of the poly resistors, bias block's too
            "other": ...                # every other device, the bias block's too
          },
          "node_gain_hz_v": {"nfix": ..., "pfix": ..., "ntune": ..., "ptune": ...},
          "kvco_nodes_hz_v": ...,       # vctrl gain rebuilt from the node gains
          "kvco_small_signal_hz_v": ...,
          "devices": {"xfix_nd": {"a2": ..., "a3": ...}, "xbias.xhead": ...},
          "resistors": [{"name": "xfix_rfn", "ohms": ..., "a2": ...}, ...],
          "isf_rms_rad_c": ...,         # rms of the node's phase sensitivity
          "isf": {"phase": [...], "rad_c": [...]},   # one value per kick
          "fit_residual_s": ...,        # rms residual of the edge-time fit
          "stage_white_a2_hz": [...],   # white noise into a node at 64 phases
          "cpu_s": ...
        }
      ],
      "pump": {
        "white_a2_hz":          5.8e-23, # cpout current noise with UP and DN on
        "flicker_a2_hz_at_1hz": 3.4e-17, # at 1 MHz, times 1 MHz
        "flicker_slope":        0.06,
        "resistor_white_a2_hz": 2.0e-24, # part of white_a2_hz from 4kT/R
        "resistors": {"xbias.xref": {"ohms": ..., "white_a2_hz": ...}, ...},
        "duty":                 0.016,   # both-on time over the reference period
        "on_time_s":            3.2e-10,
        "icp_a":                1.9e-5,  # UP current in the noise run
        "icp_code":             2
      },
      "ref": {
        "white_rad2_hz": 2.5e-17,        # phase noise of the ref rising edge
        "edge_jitter_s": 7.9e-14,        # rms, one edge
        "slope_v_s":     1.3e10,
        "switching_v":   0.90
      },
      "cpu_s": ..., "wall_s": ...
    }

The oscillator's phase noise is

    S_phi(f) = a2 / f^2 + a3 (f / 1 MHz)^s / f^3,   s = a3_slope,

and the VCO's a2 and a3 are the sums of its parts. Generators outside the
stages are weighted by the frequency gain of the four bias nodes they move, and
the poly resistors, silent in .noise, by 4kT/R from their operating point. The
pump's current noise while both sources are steered to cpout is

    S_i(f) = white + flicker (f / 1 MHz)^s / f,     s = flicker_slope,

and its mean over a reference cycle is duty times that. Flicker figures are
read at 1 MHz and the slope between 100 kHz and 10 MHz; the kit's NMOS flicker
falls more slowly than 1/f.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicewatch   # noqa: E402
CELL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF         = 50e6
VCTRL_STEP    = 0.02        # V, either side of vctrl for the gain
STEPS_PRERUN  = 30          # a cycle, frequency only
STEPS_KICK    = 200         # a cycle, kicked run
KICKS         = 20
KICK_SPACING  = 3           # whole cycles between kick slots; with 2 a kick late in its slot left no clean edge before the next
KICK_GUARD    = 1.0         # cycles after a kick left out of the fit
FIT_LEAD      = 3           # cycles of edges before the first kick, no twin
KICK_CHARGE   = 1e-15       # C
# Shunts from every node to ground, tried in turn: the operating point of a
# ring held by its .ic under the whole divider fell back on ngspice's
# transient op at ff_n40C_1v89 and ran for over an hour (design failure 75)
RING_AIDS     = ("rshunt=1e12", "rshunt=1e10")
RING_OPTIONS  = RING_AIDS[0]
KICK_WIDTH    = 0.01        # of a period, base of the triangle
SETTLE_CYCLES = 4           # from the first edge to the first fitted edge
BIAS_POINTS   = 64          # stage bias points over one cycle
SENSE_OHMS    = 10.0
INJECT_A      = 4e-6        # into each bias node, both ways, for its gain
NODE_STEP     = (1e-3, 60e-3)   # V, accepted move of an injected node
GAIN_AGREE    = 0.10        # node gains against the vctrl gain, relative
MIN_SENSE_A   = 1e-9        # least resistor current for V/I
RESISTANCE_HZ = 1e3         # small-signal resistance of an idle resistor
NODE_SPREAD   = 0.01        # least Hadamard ratio of the node moves
NOISE_HZ      = (1e5, 1e6, 1e7)   # flicker slope, white and flicker, slope

# oscillator devices by name prefix; the rest of those outside the stages go to other
SOURCE_GROUPS = {"fixed": ("xfix_",), "tuning": ("xtune_",)}
RING_GROUPS   = {"starving": ("xstarve_",), "switches": ("xpswitch", "xnswitch")}

# sources of the oscillator's noise, in the order printed
PARTS = ("ring", "fixed", "tuning", "resistors", "other")

# inner nodes of vco and pfdcp that the benches reach
RING_NODES   = ("ring1", "ring2", "ring3")
BIAS_NODES   = ("nfix", "pfix", "ntune", "ptune")
SWITCH_NODES = ("up", "dn")

# band plan at typical, for the time steps of the pre-run only
TOP_GUESS  = 1.1e9
STEP_GUESS = 1.073
SLOW       = 0.6
FAST       = 1.5

# free-running figure, L(1 MHz) at 400 MHz, rising 20 dB a decade of carrier
LIMIT_DBC = -93.0
LIMIT_HZ  = 400e6

# loads on the oscillator output, as in the loop
ROOT_WIRE  = 150e-15
DIV_WIRE   = 20e-15         # div_out to pfdcp fb and the modulator

# reference buffer drive and load
REF_EDGE   = 200e-12
REF_SOURCE = 50.0
REF_WIRE   = 20e-15

# detector drive for the both-on time
PUMP_SOURCE = 200.0
PUMP_EDGE   = 100e-12
PUMP_CYCLES = 4


# kit poly resistors, whose noise is added as 4kT/R
POLY_RESISTOR = re.compile(r"^sky130_fd_pr__res_(high|xhigh|generic)_po")
BOLTZMANN     = 1.380649e-23


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------

INLINE_COMMENT = re.compile(r"\s+\$.*$")


def subckt_lines(text, name):
    """Lines of one .subckt, continuation lines joined to the header."""
    lines, inside = [], False
    for line in text.splitlines():
        line = INLINE_COMMENT.sub("", line)
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        if inside:
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line)
            if head == ".ends":
                return lines
    raise NoiseError(f"no subckt {name} in the netlist")


def ports_of(text, name):
    words = subckt_lines(text, name)[0].split()[2:]
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return ports


def exposed(text, name, new_name, nodes):
    """Copy of a subckt with inner nodes added to its ports."""
    lines = subckt_lines(text, name)
    body = " ".join(lines[1:]).split()
    missing = [node for node in nodes if node not in body]
    if missing:
        raise NoiseError(f"subckt {name} has no node {', '.join(missing)}")
    header = lines[0].split()
    ports = ports_of(text, name)
    lines[0] = " ".join([".subckt", new_name] + ports + list(nodes) + header[2 + len(ports):])
    lines[-1] = f".ends {new_name}"
    return "\n".join(lines) + "\n"


def device_names(text, name):
    """Instance names of one subckt, lower case."""
    names = []
    for line in subckt_lines(text, name)[1:-1]:
        words = line.split()
        if words and words[0][0].lower() in "xmrcvilebgdq":
            names.append(words[0].lower())
    return names


def group_members(names, prefixes):
    return sorted(name for name in names if name.startswith(prefixes))


def check_groups(text, name="vco"):
    """Fail on a device group of the bench that has no member in the subckt."""
    names = device_names(text, name)
    groups = dict(SOURCE_GROUPS)
    groups.update({f"ring {group}": prefixes for group, prefixes in RING_GROUPS.items()})
    for group, prefixes in groups.items():
        if not group_members(names, prefixes):
            raise NoiseError(f"{name} has no device named {' or '.join(prefixes)}*: "
                             f"the {group} group does not match the netlist")


def poly_resistors(text, name, pattern=None):
    """Kit poly resistors of one subckt: name, model and its two ends.

    A subckt instance that holds a poly resistor deeper down fails, since its
    resistor could not be sensed from here.
    """
    pattern = pattern or POLY_RESISTOR
    found = []
    for line in subckt_lines(text, name)[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x") or len(words) < 3:
            continue
        model = words[-1].lower()
        if pattern.search(model):
            # generic_po has no body terminal, the others have one
            terminals = 2 if "generic" in model else 3
            if len(words) != terminals + 2:
                raise NoiseError(f"{name}: {words[0]} is not a {terminals}-terminal {model}")
            found.append({"name": words[0].lower(), "model": model,
                          "r0": words[1].lower(), "r1": words[2].lower()})
        elif model != name and f".subckt {model}" in text.lower() \
                and poly_resistors(text, model, pattern):
            raise NoiseError(f"{name}: {words[0]} holds a poly resistor inside {model}")
    return found


def sensed(text, name, new_name, nodes=(), pattern=None):
    """Copy of a subckt whose poly resistors each get a 0 V source on their r0
    end, for the current, and an idle current source across them, for the
    transfer of their noise and the small-signal resistance; inner nodes may
    be added to the ports as well. Returns the text and the resistors."""
    resistors = poly_resistors(text, name, pattern)
    lines = exposed(text, name, new_name, nodes).splitlines()
    for resistor in resistors:
        label, split = resistor["name"], f"{resistor['name']}_r0"
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == label:
                words[1] = split
                lines[index] = " ".join(words)
                break
        lines[-1:-1] = [f"vsense_{label} {resistor['r0']} {split} 0",
                        f"iinject_{label} {split} {resistor['r1']} dc 0 ac 0"]
    return "\n".join(lines) + "\n", resistors


def instance(label, subckt, ports, nets):
    """Instance line that connects ports by name; a port with no net fails."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise NoiseError(f"{subckt}: no connection for port {', '.join(unknown)}")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {subckt}"


def code_nets(prefix, value, width, ports):
    """Nets of a code bus by bit; bits the block does not have are dropped."""
    nets = {}
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name in ports:
            nets[name] = "hi" if (value >> bit) & 1 else "lo"
    return nets


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

FAILED = re.compile(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small"
                    r"|.*singular matrix|.*could not find|.*no such vector)")


class TransientOpError(NoiseError):
    pass


def run_ngspice(folder, name, text, timeout=900, refuse_transient_op=False):
    """Run one deck in folder; returns the log and the CPU seconds. With
    refuse_transient_op the run stops as soon as ngspice falls back on its
    transient op (tools/spicewatch.py)."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(folder)
    # stdout and stderr go to files of their own, since their buffers
    # interleave mid-line in one file and break the printed values
    err_path = folder / f"{name}.err"
    with open(log_path, "w") as stream, open(err_path, "w") as errors:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                       stdout=stream, stderr=errors)
        except FileNotFoundError as error:
            raise NoiseError(f"ngspice not found: {error}") from error
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        watch = spicewatch.TransientOpWatch(err_path, process)
        try:
            if refuse_transient_op:
                with watch:
                    _, status, usage = os.wait4(process.pid, 0)
            else:
                _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    log = log_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    log_path.write_text(log)
    err_path.unlink()
    returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise NoiseError(f"{name}: ngspice ran over {timeout} s")
    if watch.refused.is_set():
        raise TransientOpError(f"{name}: ngspice fell back on its transient op, see {log_path}")
    failed = FAILED.search(log)
    if returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {returncode}"
        raise NoiseError(f"{name}: ngspice failed ({reason}), see {log_path}")
    return log, usage.ru_utime + usage.ru_stime


def run_ring(folder, name, text, timeout=900):
    """A deck whose ring starts from its .ic, with each of RING_AIDS in turn
    until its operating point holds without the transient op."""
    reasons = []
    for aid in RING_AIDS:
        try:
            return run_ngspice(folder, name, text.replace(RING_OPTIONS, aid), timeout,
                               refuse_transient_op=True)
        except TransientOpError as error:
            reasons.append(f"{aid}: {error}")
    raise NoiseError(f"{name}: no operating point: " + "; ".join(reasons))


def read_table(path):
    """Names and rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data")
    names = lines[0]
    try:
        float(names[0])
        raise NoiseError(f"{path}: no header line")
    except ValueError:
        pass
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise NoiseError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    blank = [name for index, name in enumerate(names)
             if not np.all(np.isfinite(data[:, index]))]
    if any(not drain_thermal(name) for name in blank):
        raise NoiseError(f"{path}: a value is not finite")
    return names, data


def drain_thermal(name):
    """A MOSFET's drain-current noise generator in a noise table.

    ngspice gives NaN for this one generator of an 8 um single-finger
    nfet_01v8 at zero drain-source voltage at ff and -40 C, and leaves it out
    of its own total; split_noise decides whether it may be left out here.
    """
    return name.startswith("onoise.m.") and name.endswith(".id")


def column(names, data, name):
    if name not in names:
        raise NoiseError(f"no vector {name}")
    return data[:, names.index(name)]


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge):
    """Crossing times of level, from a cubic through the four nearest samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.size != values.size or time.size < 4:
        raise NoiseError("trace too short or ragged")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time does not increase")
    if edge == "rise":
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    result = []
    for i in index:
        left, right = time[i], time[i + 1]
        linear = left - values[i] * (right - left) / (values[i + 1] - values[i])
        lo, hi = max(i - 1, 0), min(i + 3, time.size)
        if hi - lo < 4:
            result.append(linear)
            continue
        scale = right - left
        coefficients = np.polyfit((time[lo:hi] - left) / scale, values[lo:hi], 3)
        roots = np.roots(coefficients)
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)]
        if roots.size == 0:
            result.append(linear)
        else:
            guess = (linear - left) / scale
            best = roots.real[np.argmin(np.abs(roots.real - guess))]
            result.append(left + best * scale)
    return np.array(result)


def kick_steps(kicked, kicks, period, twin=None, guard=KICK_GUARD, lead=FIT_LEAD):
    """Time step that each kick leaves on the kicked ring's edges.

    kicked (and twin) are lists of crossing-time arrays, one per edge kind;
    kicks the kick centres. With a twin, the edge-time differences form a
    staircase, fitted as an offset per kind plus the sum of the steps of the
    kicks before each edge. Without one, each kind is fitted from lead periods
    before the first kick as t0 + a cubic in the cycle count plus the same
    sum, so that a slow drift of the period is not taken for the steps. Edges
    within guard periods after a kick are left out. Returns the steps
    (positive when the kicked edges come later) and the rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= guard * period):
        raise NoiseError("kicks missing or closer than the guard")
    if twin is not None and len(kicked) != len(twin):
        raise NoiseError("kicked and twin edges differ in kinds")
    if not kicked:
        raise NoiseError("no edges")
    kinds = len(kicked)
    drift = 0 if twin is not None else 3
    start = kicks[0] - lead * period
    rows, targets = [], []
    for kind, moved in enumerate(kicked):
        moved = np.asarray(moved, dtype=float)
        if twin is None:
            moved = moved[moved >= start]
        if moved.size < 4:
            raise NoiseError("too few edges of one kind")
        if twin is not None:
            still = np.asarray(twin[kind], dtype=float)
            if still.size < 4:
                raise NoiseError("too few twin edges of one kind")
            nearest = np.clip(np.searchsorted(still, moved), 1, still.size - 1)
            pick = np.where(np.abs(still[nearest - 1] - moved) < np.abs(still[nearest] - moved),
                            nearest - 1, nearest)
            reference = still[pick]
            if np.any(np.abs(moved - reference) > 0.25 * period):
                raise NoiseError("a kicked edge has no twin edge")
        else:
            if np.any(np.round(np.diff(moved) / period) != 1):
                raise NoiseError("an edge is missing or doubled")
            reference = np.full(moved.size, moved[0])
        # one cycle count for every kind, so that the drift terms are shared
        count = (np.arange(moved.size) + (moved[0] - start) / period) / 100.0
        for n, t, base in zip(count, moved, reference):
            since = t - kicks
            if np.any((since > -0.02 * period) & (since < guard * period)):
                continue
            row = np.zeros(kinds + drift + kicks.size)
            row[kind] = 1.0
            row[kinds:kinds + drift] = n ** np.arange(1, drift + 1)
            row[kinds + drift:] = since > 0
            rows.append(row)
            targets.append(t - base)
    matrix, targets = np.array(rows), np.array(targets)

    # each kick needs clean edges between it and the next
    between = matrix[:, kinds + drift:].sum(axis=1)
    for k in range(kicks.size + 1):
        if np.count_nonzero(between == k) < 2:
            raise NoiseError(f"no clean edges after kick {k}")
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("edge-time fit is singular")
    residual = targets - matrix @ solution
    return solution[kinds + drift:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference_edges, shifts=None):
    """Phase of each kick in the kicked ring's cycle, 0 at a reference edge.

    reference_edges are rising edges of the first node: the kicked ring's own,
    or its twin's, which the kicked ring then trails by shifts (the summed
    steps of the earlier kicks).
    """
    kicks = np.asarray(kicks, dtype=float)
    edges = np.asarray(reference_edges, dtype=float)
    if shifts is None:
        shifts = np.zeros(kicks.size)
    phases = []
    for kick, late in zip(kicks, shifts):
        index = np.searchsorted(edges, kick - late) - 1
        if index < 1:
            raise NoiseError("a kick has no reference edges before it")
        phases.append((kick - late - edges[index]) / (edges[index] - edges[index - 1]))
    return np.mod(np.array(phases), 1.0)


# ------------------------------------------------------------------------------
# Noise generators
# ------------------------------------------------------------------------------

def generator_parts(names):
    """Noise generator vectors that are not the sum of other listed ones."""
    generators = [name for name in names
                  if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = set()
    ordered = sorted(generators)
    for index, name in enumerate(ordered[:-1]):
        following = ordered[index + 1]
        if following.startswith(name + ".") or following.startswith(name + "_"):
            totals.add(name)
    return [name for name in generators if name not in totals]


def split_noise(names, row, instance_name, scale=1.0, leave_out=()):
    """White total and flicker parts of the generators inside one instance.

    row holds the rms density (V/sqrt(Hz)) of every generator at one
    frequency, as ngspice writes it; scale converts the squares to the wanted
    unit (1/R^2 for a current through a sense resistor). Devices whose names
    start with a prefix in leave_out are not counted. Returns the white PSD
    and a map of flicker generator to PSD.
    """
    mark = f".{instance_name}."
    white, flicker = 0.0, {}
    selected = 0
    parts = generator_parts(names)
    blank = [name for name in parts if not math.isfinite(row[names.index(name)])]

    # the parts must add up to the total that ngspice gives
    if "onoise_spectrum" in names:
        total = row[names.index("onoise_spectrum")] ** 2
        summed = sum(row[names.index(name)] ** 2 for name in parts if name not in blank)
        if not abs(summed - total) <= 1e-3 * total:
            raise NoiseError(f"noise parts add to {summed:.4g}, not {total:.4g}")
    elif blank:
        raise NoiseError(f"{blank[0]}: noise is not finite and no total is given")

    # a drain-current generator that ngspice gives as NaN is left out, as in
    # ngspice's own total, only where the same device's drain and source
    # resistance generators, at the same nodes, reach the output at under
    # 1e-12 of the total power
    for name in blank:
        device = name[:-len(".id")]
        beside = [device + ".rd", device + ".rs"]
        if not drain_thermal(name) or any(other not in names for other in beside):
            raise NoiseError(f"{name}: noise is not finite")
        reach = sum(row[names.index(other)] ** 2 for other in beside)
        if not reach < 1e-12 * total:
            raise NoiseError(f"{name}: noise is not finite, and its device reaches the output")

    for name in parts:
        if mark not in name.replace("_", ".", 1) or name in blank:
            continue
        device = generator_device(name, instance_name)
        if leave_out and device and device.startswith(tuple(leave_out)):
            continue
        value = row[names.index(name)] ** 2 * scale
        if not math.isfinite(value):
            raise NoiseError(f"{name}: noise {value} is not finite")
        selected += 1
        if name.endswith("1overf"):
            flicker[name] = value
        else:
            white += value
    if selected == 0:
        raise NoiseError(f"no noise generator inside {instance_name}")
    return white, flicker


def generator_device(name, instance_name):
    """Device inside instance_name that a noise generator belongs to, or None."""
    if name.startswith("onoise_"):
        name = "onoise." + name[len("onoise_"):]
    words = name.split(".")
    if instance_name not in words[:-1]:
        return None
    return words[words.index(instance_name) + 1]


def device_noise(names, row, instance_name, scale=1.0, skip=()):
    """White and flicker PSD of every device inside one instance, as a map of
    device to (white, flicker); devices named in skip are left out."""
    parts = generator_parts(names)
    checked = split_noise(names, row, instance_name, scale)
    devices = {}
    for name in parts:
        device = generator_device(name, instance_name)
        value = row[names.index(name)]
        if device is None or device in skip or not math.isfinite(value):
            continue
        white, flicker = devices.get(device, (0.0, 0.0))
        if name.endswith("1overf"):
            flicker += value ** 2 * scale
        else:
            white += value ** 2 * scale
        devices[device] = (white, flicker)
    summed = sum(w + f for w, f in devices.values())
    skipped = sum(row[names.index(name)] ** 2 * scale for name in parts
                  if generator_device(name, instance_name) in skip)
    whole = checked[0] + sum(checked[1].values())
    if not abs(summed + skipped - whole) <= 1e-9 * whole:
        raise NoiseError(f"devices of {instance_name} add to {summed + skipped:.4g}, not {whole:.4g}")
    return devices


def thermal_current_psd(ohms, temp_c):
    """One-sided thermal current noise 4kT/R of a resistor, in A^2/Hz."""
    kelvin = temp_c + 273.15
    if not math.isfinite(ohms) or not ohms > 0:
        raise NoiseError(f"resistance {ohms} is not a positive number")
    if not math.isfinite(kelvin) or not kelvin > 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin / ohms


def printed(log, name):
    """Value that an ngspice print gave for name, as a complex number."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*({number})(?:\s*,\s*({number}))?\s*$", log)
    if len(found) != 1:
        raise NoiseError(f"ngspice printed {name} {len(found)} times, not once")
    real, imag = found[0]
    return complex(float(real), float(imag) if imag else 0.0)


def probe_names(tag, index):
    return tuple(f"{tag}{kind}{index}" for kind in ("rv", "ri", "rh", "rz"))


def resistor_probes(label, resistors, node_of, output, source, tag):
    """Control lines that print each resistor's voltage and current at the
    operating point, then its small-signal resistance at RESISTANCE_HZ and its
    transfer from a unit current across it to output at 1 MHz, with the input
    source's AC turned off meanwhile."""
    lines = ["op"]
    for index, resistor in enumerate(resistors):
        volts, amps, _, _ = probe_names(tag, index)
        across = f"{node_of(resistor['name'] + '_r0')}-{node_of(resistor['r1'])}"
        lines += [f"let {volts} = {across}",
                  f"let {amps} = i(v.{label}.vsense_{resistor['name']})",
                  f"print {volts} {amps}"]
    if resistors:
        lines.append(f"alter @{source}[acmag]=0")

    # A resistor with no standing current (a filter's) has no V/I, so its
    # resistance is also taken at RESISTANCE_HZ as the voltage across it over
    # the unit current less the part that the sense source returns outside.
    for index, resistor in enumerate(resistors):
        _, _, transfer, ohms = probe_names(tag, index)
        sense = f"v.{label}.vsense_{resistor['name']}"
        across = f"{node_of(resistor['name'] + '_r0')}-{node_of(resistor['r1'])}"
        lines += [f"alter @i.{label}.iinject_{resistor['name']}[acmag]=1",
                  f"ac lin 1 {RESISTANCE_HZ:.4e} {RESISTANCE_HZ:.4e}",
                  f"let {ohms} = ({across})/(i({sense})-1)",
                  f"print {ohms}",
                  f"ac lin 1 {NOISE_HZ[1]:.4e} {NOISE_HZ[1]:.4e}",
                  f"let {transfer} = {output}",
                  f"print {transfer}",
                  f"alter @i.{label}.iinject_{resistor['name']}[acmag]=0"]
    if resistors:
        lines.append(f"alter @{source}[acmag]=1")
    return lines


def node_voltage(label, ports, nets):
    """Function giving the ngspice expression of a node inside one instance."""
    def voltage(node):
        net = nets[ports.index(node)] if node in ports else f"{label}.{node}"
        return "0" if net == "0" else f"v({net})"
    return voltage


def resistor_noise(log, tag, resistors, temp_c, scale=1.0):
    """4kT/R of each resistor from its operating-point resistance, carried to
    the output by the printed transfer; scale converts |transfer|^2 times
    A^2/Hz to the output unit. A resistor carrying less than MIN_SENSE_A
    takes its small-signal resistance instead of V/I. Returns one record a
    resistor."""
    records = []
    for index, resistor in enumerate(resistors):
        names = probe_names(tag, index)
        volts, amps, transfer = (printed(log, name) for name in names[:3])
        volts, amps = volts.real, amps.real
        if abs(amps) >= MIN_SENSE_A:
            ohms, method = volts / amps, "dc"
        else:
            ohms, method = small_signal_ohms(log, names[3], resistor["name"], amps), "ac"
        current = thermal_current_psd(ohms, temp_c)
        records.append({"name": resistor["name"], "model": resistor["model"], "ohms": ohms,
                        "method": method, "current_a2_hz": current, "transfer": abs(transfer),
                        "psd": current * abs(transfer) ** 2 * scale})
    return records


def small_signal_ohms(log, name, resistor, amps):
    """Resistance of an idle resistor from its printed small-signal ratio,
    which must be real and positive."""
    try:
        ratio = printed(log, name)
    except NoiseError as error:
        raise NoiseError(f"{resistor}: {amps:.3g} A at the operating point, too little for V/I, "
                         f"and no small-signal resistance ({error})") from None
    if not ratio.real > 0 or not abs(ratio.imag) <= 1e-3 * ratio.real:
        raise NoiseError(f"{resistor}: small-signal resistance {ratio:.4g} is not a positive "
                         "real number")
    return ratio.real


def noise_sweep():
    """ngspice arguments of the noise sweep over NOISE_HZ, one point a decade."""
    return f"dec 1 {NOISE_HZ[0]:.4e} {NOISE_HZ[-1]:.4e} 1"


def sweep_rows(names, data):
    """Rows of a noise table at each frequency of NOISE_HZ."""
    freq = column(names, data, names[0])
    rows = []
    for wanted in NOISE_HZ:
        index = int(np.argmin(np.abs(np.log(freq / wanted))))
        if abs(freq[index] / wanted - 1) > 1e-3:
            raise NoiseError(f"noise table has no point at {wanted:.3g} Hz")
        rows.append(data[index])
    return rows


def slope(low, high):
    """Exponent of a flicker coefficient F(f) = S(f) f between the ends of NOISE_HZ."""
    if not low > 0 or not high > 0:
        return 0.0
    return math.log(high / low) / math.log(NOISE_HZ[-1] / NOISE_HZ[0])


# ------------------------------------------------------------------------------
# Phase noise from the sensitivity
# ------------------------------------------------------------------------------

def periodic_interp(grid, phases, values):
    """Linear interpolation of a periodic function sampled at phases in [0, 1)."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if phases.size < 4 or np.any(np.diff(phases) <= 0):
        raise NoiseError("phase samples too few or repeated")
    wrapped_x = np.concatenate([phases[-1:] - 1.0, phases, phases[:1] + 1.0])
    wrapped_y = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(grid, 1.0), wrapped_x, wrapped_y)


def ring_phase_noise(phases, sensitivity, white, flicker, stages=3):
    """a2 and a3 of a ring from its node sensitivity and the noise at bias points.

    phases, sensitivity: kick phases and dphi/dq in rad/C at them.
    white: white current PSD into the node (A^2/Hz) at BIAS_POINTS equal
    steps of the cycle, the first at half a step. flicker: map of generator
    to its current PSD times frequency (A^2) at the same points. Each flicker
    generator is one source, so its sensitivity is the mean of h sqrt(F); the
    white noise enters through the mean of h^2 S. The stages are alike, so
    one node's sum is multiplied by their count.
    """
    white = np.asarray(white, dtype=float)
    points = white.size
    grid = (np.arange(points) + 0.5) / points
    h = periodic_interp(grid, phases, sensitivity)
    a2 = stages * np.mean(h ** 2 * white) / (4 * math.pi ** 2)
    a3 = 0.0
    for values in flicker.values():
        values = np.asarray(values, dtype=float)
        if values.size != points or np.any(values < 0):
            raise NoiseError("flicker record does not match the bias points")
        a3 += np.mean(h * np.sqrt(values)) ** 2
    a3 *= stages / (4 * math.pi ** 2)
    return float(a2), float(a3)


def edge_phase_noise(jitter_s, rate_hz):
    """One-sided white phase PSD of edges with independent rms timing error."""
    return 2.0 * (2 * math.pi * rate_hz) ** 2 * jitter_s ** 2 / rate_hz


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def oscillator_bench(env, band, vctrl_wave, twin=False, kicks=None):
    """Lines of a deck with the ring, and its twin if asked, each with its own
    bias block and loaded as in the loop.

    en is high from the start, so the fixed bias starts settled from the
    operating point, and the initial condition on the ring nodes starts the
    ring. An en edge in the run would leave the filtered nodes settling for
    microseconds, which the frequency and the kicks would read as drift.
    """
    word = int(min(max(round(env.get("modulus", 8)), 5), 20))
    lines = [f".include {env['header']}", f".include {env['netlist']}",
             f".include {env['cells']}", f".include {ROOT / 'circuits' / 'divider.spice'}",
             f".include {env['folder'] / 'vco_open.spice'}", "",
             "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "ven en 0 {vdd}",
             f"vctrl vctrl 0 {vctrl_wave}"]
    for bit in range(4):
        lines.append(f"rband{bit} band{bit} {'hi' if (band >> bit) & 1 else 'lo'} 1k")
    for bit in range(5):
        lines.append(f"rp{bit} p{bit} {'hi' if (word >> bit) & 1 else 'lo'} 1k")
    for prefix in ("", "twin_") if twin else ("",):
        lines += ["",
                  bias_instance(env, prefix),
                  ring_instance(env, prefix),
                  f"x{prefix}div {prefix}out p4 p3 p2 p1 p0 {prefix}div_out vdd 0 divider",
                  f"c{prefix}div {prefix}div_out 0 {DIV_WIRE:.3e}",
                  f"x{prefix}outbuf {prefix}out {prefix}clk_out vdd 0 outbuf",
                  f"x{prefix}root {prefix}clk_out 0 0 vdd vdd {prefix}root_out "
                  "sky130_fd_sc_hd__clkbuf_16",
                  f"c{prefix}root {prefix}clk_out 0 {ROOT_WIRE:.3e}",
                  f".ic v({prefix}ring1)=0 v({prefix}ring2)={{vdd}} v({prefix}ring3)=0"]
    if kicks:
        lines.append(f"ikick 0 {RING_NODES[0]} pwl({kicks})")
    return lines


def ring_instance(env, prefix="", subckt="vco_open"):
    """Instance of the opened vco; its inner nodes and vlo carry the prefix."""
    ports = ports_of(env["netlist_text"], "vco")
    nets = {port: port for port in ports}
    nets.update({"vss": "0", "out": f"{prefix}out", "vlo": f"{prefix}vlo"})
    nets.update({node: prefix + node for node in RING_NODES + BIAS_NODES})
    return instance(f"x{prefix}ring", subckt, ports + list(RING_NODES + BIAS_NODES), nets)


def bias_instance(env, prefix="", subckt="bias"):
    """The bias block driving vlo, with iref into a 0 V source as in the loop."""
    ports = ports_of(env["netlist_text"], "bias")
    nets = {"en": "en", "vdd": "vdd", "vss": "0"}
    nets.update({port: prefix + port for port in ("iref", "vlo", "vmid", "vhi")})
    return (instance(f"x{prefix}bias", subckt, ports, nets)
            + f"\nv{prefix}iref {prefix}iref 0 0")


def band_guess(band):
    return TOP_GUESS / STEP_GUESS ** band


def prerun(env, band, vctrl, name):
    """Free-running frequency at vctrl, the gain from vctrl -/+ VCTRL_STEP, the
    gains of the bias nodes and the time of the first edge."""
    guess = band_guess(band)
    slow_period = 1 / (SLOW * guess)
    step = 1 / (STEPS_PRERUN * FAST * guess)
    start = 3e-9 + 4 * slow_period
    segment = 6 * slow_period
    settle = 2 * slow_period

    # vctrl, then a current out of and into each bias node in turn
    nodes = len(BIAS_NODES)
    levels = [(vctrl,) + (0.0,) * nodes, (vctrl - VCTRL_STEP,) + (0.0,) * nodes,
              (vctrl + VCTRL_STEP,) + (0.0,) * nodes]
    for k in range(nodes):
        for sign in (-1, 1):
            level = [vctrl] + [0.0] * nodes
            level[1 + k] = sign * INJECT_A
            levels.append(tuple(level))
    waves = [[f"0 {value:.5g}"] for value in levels[0]]
    for index in range(1, len(levels)):
        at = start + index * segment
        for wave, before, after in zip(waves, levels[index - 1], levels[index]):
            wave += [f"{at - 50e-12:.5e} {before:.5g}", f"{at:.5e} {after:.5g}"]
    stop = start + len(levels) * segment
    lines = [f"oscillator pre-run, band {band}"]
    lines += oscillator_bench(env, band, f"pwl({' '.join(waves[0])})")
    lines += [f"iinject_{node} 0 {node} pwl({' '.join(wave)})"
              for node, wave in zip(BIAS_NODES, waves[1:])]
    lines += [f".option method=trap bypass=0 {RING_OPTIONS}",
              ".control",
              "set num_threads=1",
              f"tran {step / 4:.4e} {stop:.5e} 0 {step:.4e}",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata prerun.txt v(ring1) " + " ".join(f"v({node})" for node in BIAS_NODES),
              ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = run_ring(folder, "prerun", "\n".join(lines) + "\n")
    names, data = read_table(folder / "prerun.txt")
    time_ = data[:, 0]
    rises = crossings(time_, column(names, data, "v(ring1)"), env["vdd"] / 2, "rise")
    bias = [column(names, data, f"v({node})") for node in BIAS_NODES]
    freq, volts = [], []
    for index in range(len(levels)):
        begin = start + index * segment + settle
        inside = rises[(rises > begin) & (rises < start + (index + 1) * segment)]
        if inside.size < 3:
            raise NoiseError(f"band {band}: the ring does not oscillate in pre-run segment {index}")
        freq.append((inside.size - 1) / (inside[-1] - inside[0]))
        volts.append([cycle_mean(time_, trace, inside[0], inside[-1]) for trace in bias])
    kvco = (freq[2] - freq[1]) / (2 * VCTRL_STEP)
    if not kvco > 0:
        raise NoiseError(f"band {band}: frequency does not rise with vctrl")
    volts, freq = np.array(volts), np.array(freq)
    rows = [0] + list(range(3, len(levels)))
    gains = node_gains(volts[rows], freq[rows])
    return {"f0": freq[0], "kvco": kvco, "first_edge": float(rises[0]), "cpu": cpu,
            "node_gain_hz_v": dict(zip(BIAS_NODES, gains)),
            "kvco_nodes_hz_v": float(np.dot(gains, volts[2] - volts[1]) / (2 * VCTRL_STEP)),
            "node_step_v": dict(zip(BIAS_NODES, own_moves(volts[rows])))}


def cycle_mean(time, values, begin, end):
    """Mean of a trace between two times, from the trapezoids of its samples."""
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    trace = np.interp(grid, time, values)
    return float(np.sum(0.5 * (trace[1:] + trace[:-1]) * np.diff(grid)) / (end - begin))


def own_moves(volts):
    """Largest move of each node from the base run in its own two runs."""
    volts = np.asarray(volts, dtype=float)
    nodes = volts.shape[1]
    moved = volts[1:] - volts[0]
    return [float(max(moved[2 * k:2 * k + 2, k], key=abs)) for k in range(nodes)]


def node_gains(volts, freq):
    """Frequency gain of each bias node with the others held, in Hz/V.

    volts holds the mean voltage of every node, freq the frequency, of a base
    run and then of two runs a node, with a current out of and into it. A
    current into one node moves the others too (ntune drives ptune through
    its mirror), and a filtered node integrates the current, so it is still
    displaced in the runs after its own. All runs are therefore fitted
    together as the base frequency plus each gain times its node's voltage.
    """
    volts, freq = np.asarray(volts, dtype=float), np.asarray(freq, dtype=float)
    if volts.ndim != 2 or volts.shape[1] < 1 or volts.shape[0] != 1 + 2 * volts.shape[1] \
            or freq.shape != (volts.shape[0],):
        raise NoiseError("node gains need a base run and two runs a node, of every node voltage")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(freq)):
        raise NoiseError("node gains: a voltage or frequency is not finite")
    nodes = volts.shape[1]
    names = BIAS_NODES if len(BIAS_NODES) == nodes else [f"node {k}" for k in range(nodes)]
    own = own_moves(volts)
    for k in range(nodes):
        if not NODE_STEP[0] <= abs(own[k]) <= NODE_STEP[1]:
            raise NoiseError(f"{names[k]} moved {own[k] * 1e3:.2f} mV under the injected "
                             f"current, outside {NODE_STEP[0] * 1e3:g} to {NODE_STEP[1] * 1e3:g} mV")

    # columns scaled by their own move; a low Hadamard ratio means two nodes moved alike
    moved = (volts[1:] - volts[0]) / np.array(own)
    gram = moved.T @ moved
    if np.linalg.det(gram) < NODE_SPREAD * np.prod(np.diag(gram)):
        raise NoiseError("node gains: the injections move the nodes alike")
    design = np.hstack([np.ones((volts.shape[0], 1)), volts - volts[0]])
    solution, _, rank, _ = np.linalg.lstsq(design, freq, rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("node gains: the fit is singular")
    return solution[1:]


def kick_order(count):
    """Kick slots in an order that jumps about half a cycle each time.

    Spread phases taken in order would make the summed steps a smooth curve
    that a slow drift of the period could mimic; this order keeps every gap
    between kicks within half a cycle of the spacing.
    """
    stride = count // 2 - 1
    while math.gcd(stride, count) != 1:
        stride -= 1
    return (stride * np.arange(count)) % count


def kick_schedule(first, period, count, spacing, charge=KICK_CHARGE):
    """Kick centres and the PWL of triangular charge kicks."""
    centres = first + period * (spacing * np.arange(count) + (kick_order(count) + 0.5) / count)
    half = KICK_WIDTH * period / 2
    peak = charge / half
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - half:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + half:.6e} 0"]
    return centres, " ".join(points)


def kicked_run(env, band, vctrl, f0, first_edge, name, twin):
    """Kicked ring, and its unkicked twin if asked, in one transient."""
    period = 1 / f0
    step = period / STEPS_KICK
    first = first_edge + (SETTLE_CYCLES + (0 if twin else FIT_LEAD)) * period
    centres, wave = kick_schedule(first, period, KICKS, KICK_SPACING)
    stop = first + KICKS * KICK_SPACING * period + period
    nodes = list(RING_NODES) + (["twin_" + node for node in RING_NODES] if twin else [])
    lines = [f"kicked oscillator, band {band}"]
    lines += oscillator_bench(env, band, f"{vctrl:.5f}", twin=twin, kicks=wave)
    lines += [f".option method=trap bypass=0 {RING_OPTIONS}",
              ".control",
              "set num_threads=1",
              "set numdgt=12",
              f"tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata kicked.txt " + " ".join(f"v({node})" for node in nodes),
              ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = run_ring(folder, "kicked", "\n".join(lines) + "\n", timeout=1200)
    names, data = read_table(folder / "kicked.txt")
    kicked = {node: column(names, data, f"v({node})") for node in RING_NODES}
    still = None
    if twin:
        still = {node: column(names, data, f"v(twin_{node})") for node in RING_NODES}
    return data[:, 0], kicked, still, centres, cpu


def sensitivity(time, kicked, centres, vdd, twin=None, charge=KICK_CHARGE):
    """Period, kick phases and the node's phase sensitivity in rad/C, positive
    where added charge advances the edges, and the rms residual of the fit."""
    level = vdd / 2
    moved = [crossings(time, kicked[node], level, edge)
             for node in RING_NODES for edge in ("rise", "fall")]
    still = None
    if twin is not None:
        still = [crossings(time, twin[node], level, edge)
                 for node in RING_NODES for edge in ("rise", "fall")]
    reference = moved[0] if still is None else still[0]
    inside = reference[(reference > centres[0]) & (reference < centres[-1])]
    if inside.size < 3:
        raise NoiseError("too few edges across the kicks")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    steps, residual = kick_steps(moved, centres, period, twin=still)
    if still is None:
        phases = kick_phases(centres, reference)
    else:
        phases = kick_phases(centres, reference, np.concatenate([[0.0], np.cumsum(steps)[:-1]]))
    rad_c = -2 * math.pi * steps / period / charge
    return period, phases, rad_c, residual


def bias_points(time, traces, centres, period, vdd):
    """Ring node voltages at BIAS_POINTS phases of the last cycle before the kicks."""
    rises = crossings(time, traces[RING_NODES[0]], vdd / 2, "rise")
    rises = rises[rises < centres[0] - 0.02 * period]
    if rises.size < 2:
        raise NoiseError("no whole cycle before the first kick")
    begin, end = rises[-2], rises[-1]
    grid = begin + (end - begin) * (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    return {node: np.interp(grid, time, traces[node]) for node in RING_NODES}


def stage_noise(env, band, vctrl, held, name):
    """White current noise into ring1 at each held bias point, and the flicker
    coefficient of every stage generator there at each frequency of NOISE_HZ."""
    lines = [f"held stage noise, band {band}",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {env['folder'] / 'vco_open.spice'}", "",
             "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "ven en 0 {vdd}",
             f"vctrl vctrl 0 dc {vctrl:.5f} ac 1"]
    for bit in range(4):
        lines.append(f"rband{bit} band{bit} {'hi' if (band >> bit) & 1 else 'lo'} 1k")
    lines += [bias_instance(env), ring_instance(env),
              "* bias held for noise only, so the fixed and tuning parts stay out",
              ] + [f"c{node} {node} 0 1u" for node in BIAS_NODES] + [
              "cout out 0 10f",
              f"rsense ring1 hold1 {SENSE_OHMS}",
              f"vhold1 hold1 0 {held['ring1'][0]:.6f}",
              f"vhold2 ring2 0 {held['ring2'][0]:.6f}",
              f"vhold3 ring3 0 {held['ring3'][0]:.6f}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for point in range(BIAS_POINTS):
        lines += [f"alter vhold1 dc={held['ring1'][point]:.6f}",
                  f"alter vhold2 dc={held['ring2'][point]:.6f}",
                  f"alter vhold3 dc={held['ring3'][point]:.6f}",
                  f"noise v(ring1,hold1) vctrl {noise_sweep()}",
                  f"setplot noise{2 * point + 1}",
                  f"wrdata stage_{point:02d}.txt all"]
    lines += [".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = run_ngspice(folder, "stage", "\n".join(lines) + "\n")

    # the fixed and tuning devices are counted through the bias nodes instead
    outside = tuple(prefix for prefixes in SOURCE_GROUPS.values() for prefix in prefixes)
    white = np.zeros(BIAS_POINTS)
    flicker = [{} for _ in NOISE_HZ]
    for point in range(BIAS_POINTS):
        names, data = read_table(folder / f"stage_{point:02d}.txt")
        if point == 0:
            check_ring_noise(names)
        for index, row in enumerate(sweep_rows(names, data)):
            w, f = split_noise(names, row, "xring", 1 / SENSE_OHMS ** 2, leave_out=outside)
            if index == 1:
                white[point] = w
            for key, value in f.items():
                flicker[index].setdefault(key, np.zeros(BIAS_POINTS))[point] = \
                    value * NOISE_HZ[index]
    return white, flicker, cpu


def check_ring_noise(names):
    """Fail when a stage group gives no generator in the held-stage table."""
    devices = {generator_device(name, "xring") for name in generator_parts(names)}
    devices.discard(None)
    for group, prefixes in RING_GROUPS.items():
        if not group_members(devices, prefixes):
            raise NoiseError(f"no noise from the ring's {group} ({' or '.join(prefixes)}*) in the "
                             "held-stage run")


def control_noise(env, band, vctrl, gains, name):
    """Frequency noise of the fixed and tuning parts, the bias block and the
    resistors.

    The output is the frequency that the four bias node voltages set, each
    through its own gain, so every generator is weighted by where it moves
    the nodes. The bias block drives vlo, so its noise reaches the output
    through the reference and the tuning amplifier. Returns per device the
    white S_f in Hz^2/Hz and its flicker S_f times frequency in Hz^2 at each
    frequency of NOISE_HZ (the bias block's devices as xbias.<device>), the
    resistors' records, and the gain from vctrl that the node gains give.
    """
    lines = [f"bias noise, band {band}",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {env['folder'] / 'vco_open.spice'}",
             f".include {env['folder'] / 'bias_open.spice'}", "",
             "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "ven en 0 {vdd}",
             f"vctrl vctrl 0 dc {vctrl:.5f} ac 1"]
    for bit in range(4):
        lines.append(f"rband{bit} band{bit} {'hi' if (band >> bit) & 1 else 'lo'} 1k")
    ring_line = ring_instance(env)
    bias_line = bias_instance(env, subckt="bias_open")
    lines += [bias_line, ring_line, "cout out 0 10f",
              "* frequency in MHz from the bias nodes, each through its own gain"]
    chain = [f"f{k}" for k in range(1, len(BIAS_NODES))] + ["0"]
    for node, high, low in zip(BIAS_NODES, ["fsum"] + chain[:-1], chain):
        lines.append(f"efreq_{node} {high} {low} {node} 0 {gains[node] * 1e-6:.6e}")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    blocks = {"xring": ("vco", "vco_open", ring_line, env["vco_resistors"]),
              "xbias": ("bias", "bias_open", bias_line.splitlines()[0],
                        env["block_resistors"]["bias"])}
    for label, (block, _, line, resistors) in blocks.items():
        ports = ports_of(env["netlist_text"], block)
        if block == "vco":
            ports += list(RING_NODES + BIAS_NODES)
        lines += resistor_probes(label, resistors, node_voltage(label, ports, line.split()[1:-1]),
                                 "v(fsum)", "vctrl", f"{label}_")
    lines += [f"noise v(fsum) vctrl {noise_sweep()}",
              "setplot previous",
              "wrdata control.txt all",
              ".endc", ".end"]
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    log, cpu = run_ngspice(folder, "control", "\n".join(lines) + "\n")

    names, data = read_table(folder / "control.txt")
    devices = {}
    for index, row in enumerate(sweep_rows(names, data)):
        output = row[names.index("onoise_spectrum")]
        referred = row[names.index("inoise_spectrum")]
        if not output > 0 or not referred > 0:
            raise NoiseError("bias noise run has no gain from vctrl")
        if index == 1:
            kvco_small = output / referred * 1e6
        for label, (_, _, _, resistors) in blocks.items():
            skip = {resistor["name"] for resistor in resistors}
            found = device_noise(names, row, label, 1e12, skip)
            for device, (white, flicker) in found.items():
                key = device if label == "xring" else f"{label}.{device}"
                entry = devices.setdefault(key, {"white": 0.0, "flicker": [0.0] * len(NOISE_HZ)})
                if index == 1:
                    entry["white"] = white
                entry["flicker"][index] = flicker * NOISE_HZ[index]
    records = []
    for label, (_, _, _, resistors) in blocks.items():
        for record in resistor_noise(log, f"{label}_", resistors, env["temp"], 1e12):
            if label != "xring":
                record["name"] = f"{label}.{record['name']}"
            records.append(record)
    return devices, records, kvco_small, cpu


def group_parts(devices, records):
    """a2, a3 and slope of the fixed bias, the tuning path, the resistors and
    the other devices, from the per-device frequency noise of control_noise.
    A group that gives no noise fails, since its names no longer match."""
    groups = {}
    for group, prefixes in SOURCE_GROUPS.items():
        groups[group] = tuple(group_members(devices, prefixes))
        if not groups[group]:
            raise NoiseError(f"no noise from {' or '.join(prefixes)}* devices: the {group} group "
                             "does not match the vco")
    grouped = set().union(*groups.values())
    groups["other"] = tuple(sorted(set(devices) - grouped))
    parts = {}
    for group, members in groups.items():
        white = sum(devices[device]["white"] for device in members)
        flicker = [sum(devices[device]["flicker"][index] for device in members)
                   for index in range(len(NOISE_HZ))]
        parts[group] = {"a2": white, "a3": flicker[1], "a3_slope": slope(flicker[0], flicker[2]),
                        "devices": list(members), "flicker": flicker}
    parts["resistors"] = {"a2": sum(record["psd"] for record in records), "a3": 0.0,
                          "a3_slope": 0.0, "devices": [record["name"] for record in records],
                          "flicker": [0.0] * len(NOISE_HZ)}
    return {key: parts[key] for key in ("fixed", "tuning", "resistors", "other")}


def limit_dbc(f0):
    """Free-running L(1 MHz) limit at carrier f0, in dBc/Hz."""
    if not f0 > 0:
        raise NoiseError(f"carrier {f0} is not a positive frequency")
    return LIMIT_DBC + 20 * math.log10(f0 / LIMIT_HZ)


def l_dbc(a2, a3, offset=1e6):
    """L(offset) in dBc/Hz of S_phi = a2/f^2 + a3/f^3, a3 read at 1 MHz."""
    value = (a2 / offset ** 2 + a3 / offset ** 3) / 2
    return 10 * math.log10(value) if value > 0 else -math.inf


def oscillator(env, band, vctrl, cpu, twin=False):
    name = f"vco_band{band}_{vctrl:.3f}"
    before = len(cpu)
    (env["folder"] / name).mkdir(parents=True, exist_ok=True)
    env["modulus"] = band_guess(band) / F_REF
    pre = prerun(env, band, vctrl, name)
    cpu.append(pre["cpu"])
    kvco = pre["kvco"]
    env["modulus"] = pre["f0"] / F_REF
    time_, kicked, still, centres, used = kicked_run(env, band, vctrl, pre["f0"],
                                                      pre["first_edge"], name, twin)
    cpu.append(used)
    period, phases, rad_c, residual = sensitivity(time_, kicked, centres, env["vdd"], twin=still)
    held = bias_points(time_, kicked if still is None else still, centres, period, env["vdd"])
    white, flicker, used = stage_noise(env, band, vctrl, held, name)
    cpu.append(used)
    ring_a3 = [ring_phase_noise(phases, rad_c, white, part)[1] for part in flicker]
    ring_a2 = ring_phase_noise(phases, rad_c, white, {})[0]

    # bias nodes, each through its own gain
    devices, records, kvco_small, used = control_noise(env, band, vctrl,
                                                       pre["node_gain_hz_v"], name)
    cpu.append(used)
    for label, value in (("the pre-run's vctrl step", pre["kvco_nodes_hz_v"]),
                         ("the small-signal gain to the nodes", kvco_small)):
        if not abs(value / kvco - 1) <= GAIN_AGREE:
            raise NoiseError(f"band {band}: the node gains give {value / 1e6:.1f} MHz/V through "
                             f"{label}, against a measured {kvco / 1e6:.1f} MHz/V")
    parts = {"ring": {"a2": ring_a2, "a3": ring_a3[1], "a3_slope": slope(ring_a3[0], ring_a3[2]),
                      "flicker": ring_a3}}
    parts.update(group_parts(devices, records))
    total_a3 = [sum(part["flicker"][index] for part in parts.values())
                for index in range(len(NOISE_HZ))]
    total_a2 = sum(part["a2"] for part in parts.values())
    order = np.argsort(phases)
    f0 = 1 / period
    return {
        "band": band, "vctrl": vctrl,
        "f0_hz": f0, "kvco_hz_v": kvco,
        "a2": total_a2, "a3": total_a3[1],
        "a3_slope": slope(total_a3[0], total_a3[2]),
        "parts": {key: {"a2": part["a2"], "a3": part["a3"], "a3_slope": part["a3_slope"],
                        "l_1mhz_dbc": l_dbc(part["a2"], part["a3"]),
                        **({"devices": part["devices"]} if "devices" in part else {})}
                  for key, part in parts.items()},
        "l_1mhz_dbc": l_dbc(total_a2, total_a3[1]),
        "node_gain_hz_v": pre["node_gain_hz_v"],
        "node_step_v": pre["node_step_v"],
        "kvco_nodes_hz_v": pre["kvco_nodes_hz_v"],
        "kvco_small_signal_hz_v": kvco_small,
        "devices": {device: {"a2": value["white"], "a3": value["flicker"][1]}
                    for device, value in sorted(devices.items())},
        "l_1mhz_limit_dbc": limit_dbc(f0),
        "resistors": [{key: record[key] for key in ("name", "model", "ohms", "method",
                                                     "current_a2_hz")}
                      | {"a2": record["psd"]} for record in records],
        "isf_rms_rad_c": float(np.sqrt(np.mean(
            periodic_interp((np.arange(256) + 0.5) / 256, phases, rad_c) ** 2))),
        "isf": {"phase": [round(float(x), 5) for x in phases[order]],
                "rad_c": [float(f"{y:.5g}") for y in rad_c[order]]},
        "fit_residual_s": residual,
        "reference": "twin" if twin else "drift fit",
        "stage_white_a2_hz": [float(f"{w:.5g}") for w in white],
        "cpu_s": round(sum(cpu[before:]), 1),
    }


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_nets(env, suffix=""):
    """Port nets of pfdcp and bias at lock: icp nominal, trim mid, cal off;
    suffix picks the copies with sensed resistors."""
    text = env["netlist_text"]
    pump_ports = ports_of(text, "pfdcp")
    bias_ports = ports_of(text, "bias")
    code = 2 if "icp2" in pump_ports else 1
    nets = {"ref": "ref", "fb": "fb", "cal": "lo", "pump_en": "hi", "iref": "iref",
            "cpout": "cpout", "early": "early", "vdd": "vdd", "vss": "0"}
    nets.update(code_nets("trim", 8, 4, pump_ports))
    nets.update(code_nets("icp", code, 3, pump_ports))
    bias = {"en": "hi", "iref": "iref", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
            "vdd": "vdd", "vss": "0"}
    return (instance("xpfdcp", "pfdcp" + suffix, pump_ports, nets),
            instance("xbias", "bias" + suffix, bias_ports, bias), code)


def pump_noise(env, cpu):
    pump_line, bias_line, code = pump_nets(env, "_open")
    vdd = env["vdd"]
    text = env["netlist_text"]
    blocks = {"xpfdcp": "pfdcp", "xbias": "bias"}
    lines = ["pump noise at lock bias",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {env['cells']}",
             f".include {env['folder'] / 'pfdcp_open.spice'}",
             f".include {env['folder'] / 'bias_open.spice'}", "",
             "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             "vref ref 0 dc 0", "vfb fb 0 dc 0",
             bias_line, pump_line,
             "xsync early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1",
             f"rsense cpout hold {SENSE_OHMS}",
             f"vhold hold 0 dc {vdd / 2:.5f} ac 1",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for index, (ref, fb) in enumerate(((vdd, 0.0), (0.0, vdd))):
        lines += [f"alter vref dc={ref}", f"alter vfb dc={fb}",
                  "op", f"print i(vhold) v(xpfdcp.{SWITCH_NODES[0]}) v(xpfdcp.{SWITCH_NODES[1]})"]
        for label, block in blocks.items():
            nets = pump_line if label == "xpfdcp" else bias_line
            lines += resistor_probes(label, env["block_resistors"][block],
                                     node_voltage(label, ports_of(text, block), nets.split()[1:-1]),
                                     "v(cpout)-v(hold)", "vhold", f"pump{index}_{block}_")
        lines += [f"noise v(cpout,hold) vhold {noise_sweep()}",
                  "setplot previous",
                  f"wrdata pump_{index}.txt all"]
    lines += [".endc", ".end"]
    folder = env["folder"] / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    log, used = run_ngspice(folder, "pump", "\n".join(lines) + "\n")
    cpu.append(used)

    # each state must steer exactly one source to cpout
    currents = [float(value) for value in re.findall(r"(?im)^i\(vhold\)\s*=\s*([-+0-9.eE]+)", log)]
    switches = [float(value) for value in
                re.findall(r"(?im)^v\(xpfdcp\.(?:up|dn)\)\s*=\s*([-+0-9.eE]+)", log)]
    if len(currents) != 2 or len(switches) != 4:
        raise NoiseError("pump run printed no state")
    if not (switches[0] > vdd * 0.9 and switches[1] < vdd * 0.1
            and switches[2] < vdd * 0.1 and switches[3] > vdd * 0.9):
        raise NoiseError("pump run did not reach the UP and DN states")
    if not currents[0] * currents[1] < 0:
        raise NoiseError("UP and DN states drive cpout the same way")

    # devices, with the resistors' own generators left out for their 4kT/R
    white, flicker = 0.0, np.zeros(len(NOISE_HZ))
    resistors = {}
    left_out = set()
    for state in range(2):
        names, data = read_table(folder / f"pump_{state}.txt")
        left_out.update(name for index, name in enumerate(names)
                        if drain_thermal(name) and not np.all(np.isfinite(data[:, index])))
        for index, row in enumerate(sweep_rows(names, data)):
            for label, block in blocks.items():
                skip = {resistor["name"] for resistor in env["block_resistors"][block]}
                for w, f in device_noise(names, row, label, 1 / SENSE_OHMS ** 2, skip).values():
                    if index == 1:
                        white += w
                    flicker[index] += f * NOISE_HZ[index]
        for label, block in blocks.items():
            for record in resistor_noise(log, f"pump{state}_{block}_", env["block_resistors"][block],
                                         env["temp"], 1 / SENSE_OHMS ** 2):
                entry = resistors.setdefault(f"{label}.{record['name']}",
                                             {"ohms": record["ohms"], "white_a2_hz": 0.0})
                entry["white_a2_hz"] += record["psd"]
    resistor_white = sum(entry["white_a2_hz"] for entry in resistors.values())
    return {"white_a2_hz": white + resistor_white, "device_white_a2_hz": white,
            "resistor_white_a2_hz": resistor_white, "resistors": resistors,
            "flicker_a2_hz_at_1hz": float(flicker[1]),
            "flicker_slope": slope(flicker[0], flicker[2]),
            "icp_a": abs(currents[0]), "icp_code": code, "left_out": sorted(left_out)}


def pump_duty(env, cpu):
    """Both-on time at zero phase error, from the UP and DN switch drives."""
    pump_line, bias_line, _ = pump_nets(env)
    period = 1 / F_REF
    start = 5e-9
    stop = start + PUMP_CYCLES * period
    wave = ["0 0"]
    for cycle in range(PUMP_CYCLES):
        rise = start + cycle * period
        wave += [f"{rise - PUMP_EDGE / 2:.5e} 0", f"{rise + PUMP_EDGE / 2:.5e} {{vdd}}",
                 f"{rise + 0.45 * period - PUMP_EDGE / 2:.5e} {{vdd}}",
                 f"{rise + 0.45 * period + PUMP_EDGE / 2:.5e} 0"]
    lines = ["pump both-on time at lock",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {env['cells']}", "",
             "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
             f"vsrc src 0 pwl({' '.join(wave)})",
             f"rref src ref {PUMP_SOURCE}", f"rfb src fb {PUMP_SOURCE}",
             bias_line, pump_line,
             "xsync early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1",
             f"vhold cpout 0 {env['vdd'] / 2:.5f}",
             ".option method=trap",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             f"tran 10p {stop:.5e} 0 10p",
             "wrdata duty.txt " + " ".join(f"v(xpfdcp.{node})" for node in SWITCH_NODES),
             ".endc", ".end"]
    folder = env["folder"] / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    _, used = run_ngspice(folder, "duty", "\n".join(lines) + "\n")
    cpu.append(used)
    names, data = read_table(folder / "duty.txt")
    widths = []
    for node in SWITCH_NODES:
        widths.append(pulse_widths(data[:, 0], column(names, data, f"v(xpfdcp.{node})"),
                                   env["vdd"] / 2, start + 2 * period - period / 2))
    on_time = float(np.mean(np.concatenate(widths)))
    return {"on_time_s": on_time, "duty": on_time / period}


def pulse_widths(time, values, level, begin):
    """High times of the pulses that rise after begin."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[rises > begin]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise NoiseError("fewer than two switch pulses")
    return np.array(widths)


# ------------------------------------------------------------------------------
# Reference buffer
# ------------------------------------------------------------------------------

def reference_buffer(env, cpu):
    """White phase noise of the ref rising edge from its switching point."""
    vdd = env["vdd"]
    folder = env["folder"] / "refbuf"
    folder.mkdir(parents=True, exist_ok=True)
    ports = ports_of(env["netlist_text"], "refbuf")
    line = instance("xrefbuf", "refbuf", ports,
                    {"ref_in": "ref_in", "ref": "ref", "vdd": "vdd", "vss": "0"})
    flops = [f"xflop{k} ref 0 vdd 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfrtp_1" for k in range(4)]
    head = [f".include {env['header']}", f".include {env['netlist']}",
            f".include {env['cells']}", "", "vdd vdd 0 {vdd}", line,
            f"cwire ref 0 {REF_WIRE:.3e}"] + flops

    # edge slope and 20-80 % time
    period = 1 / F_REF
    rise = REF_EDGE / 0.8
    text = ["refbuf edge"] + head + [
        f"vsrc src 0 pulse(0 {{vdd}} 1n {rise:.4e} {rise:.4e} {period / 2 - rise:.4e} {period:.4e})",
        f"rsrc src ref_in {REF_SOURCE}",
        ".option method=trap",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran 2p {3 * period + 1e-9:.4e} 0 2p",
        "wrdata edge.txt v(ref)",
        ".endc", ".end"]
    _, used = run_ngspice(folder, "edge", "\n".join(text) + "\n")
    cpu.append(used)
    names, data = read_table(folder / "edge.txt")
    time_, ref = data[:, 0], column(names, data, "v(ref)")
    mid = crossings(time_, ref, vdd / 2, "rise")
    low = crossings(time_, ref, 0.2 * vdd, "rise")
    high = crossings(time_, ref, 0.8 * vdd, "rise")
    if mid.size < 2 or low.size < 2 or high.size < 2:
        raise NoiseError("refbuf: too few ref edges")
    transition = float(high[-1] - low[-1])
    slope = 0.6 * vdd / transition

    # switching point, then noise there
    text = ["refbuf noise at its switching point"] + head + [
        "vin ref_in 0 dc 0 ac 1",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"dc vin 0 {vdd:.4f} 1m",
        "wrdata transfer.txt v(ref)",
        ".endc", ".end"]
    _, used = run_ngspice(folder, "transfer", "\n".join(text) + "\n")
    cpu.append(used)
    names, data = read_table(folder / "transfer.txt")
    trip = crossings(data[:, 0], column(names, data, "v(ref)"), vdd / 2, "rise")
    if trip.size != 1:
        raise NoiseError(f"refbuf: {trip.size} switching points")

    # Only noise above 1/(2 pi t) can build up within an edge of 20-80 % time t.
    low_hz = 1 / (2 * math.pi * transition)
    text = ["refbuf noise at its switching point"] + head + [
        f"vin ref_in 0 dc {trip[0]:.6f} ac 1",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"noise v(ref) vin dec 20 {low_hz:.4e} 1e12 1",
        "setplot noise1",
        "wrdata spectrum.txt all",
        ".endc", ".end"]
    _, used = run_ngspice(folder, "spectrum", "\n".join(text) + "\n")
    cpu.append(used)
    names, data = read_table(folder / "spectrum.txt")
    freq = data[:, 0]
    psd = np.array([split_noise(names, row, "xrefbuf")[0]
                    + sum(split_noise(names, row, "xrefbuf")[1].values()) for row in data])
    variance = float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(freq)))
    jitter = math.sqrt(variance) / slope
    return {"white_rad2_hz": edge_phase_noise(jitter, F_REF), "edge_jitter_s": jitter,
            "slope_v_s": slope, "switching_v": float(trip[0])}


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def environment(header=None, netlist=None, folder=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        raise NoiseError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path}: no such file")
    head = header.read_text()
    vdd = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", head)
    temp = re.search(r"(?im)^\s*\.temp\s+([-0-9.eE+]+)", head)
    if not vdd or not temp:
        raise NoiseError(f"{header}: no .param vdd or .temp")
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIB
    if not cells.is_file():
        raise NoiseError(f"{cells}: no such file")
    folder = pathlib.Path(folder).resolve() / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    check_groups(text)
    opened, vco_resistors = sensed(text, "vco", "vco_open", RING_NODES + BIAS_NODES)
    (folder / "vco_open.spice").write_text(opened)
    block_resistors = {}
    for block in ("pfdcp", "bias"):
        opened, block_resistors[block] = sensed(text, block, f"{block}_open")
        (folder / f"{block}_open.spice").write_text(opened)
    if poly_resistors(text, "refbuf"):
        raise NoiseError("refbuf holds poly resistors, whose noise this bench does not carry")
    return {"header": header, "netlist": netlist, "netlist_text": text, "cells": cells,
            "folder": folder, "vdd": float(vdd.group(1)), "temp": float(temp.group(1)),
            "corner": os.environ.get("SIGNOFF_CORNER", header.parent.name),
            "vco_resistors": vco_resistors, "block_resistors": block_resistors}


def measure(points, header=None, netlist=None, folder=None, twin=False):
    """Noise sources at one corner for a list of (band, vctrl); writes noise.json.

    twin measures each kick against an unkicked twin ring, which is exact but
    takes twice the time; without it the ring's own drift is fitted."""
    if not points:
        raise NoiseError("no operating point")
    env = environment(header, netlist, folder)
    cpu = []
    start = time.time()
    result = {"generator": "benches/noise.py", "netlist": str(env["netlist"]),
              "corner": env["corner"], "temp_c": env["temp"], "vdd": env["vdd"],
              "vco": [oscillator(env, int(band), float(vctrl), cpu, twin)
                      for band, vctrl in points]}
    result["pump"] = pump_noise(env, cpu)
    result["pump"].update(pump_duty(env, cpu))
    result["ref"] = reference_buffer(env, cpu)
    result["cpu_s"] = round(sum(cpu), 1)
    result["wall_s"] = round(time.time() - start, 1)
    check(result)
    (env["folder"] / "noise.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def check(result):
    """Raise unless result has every figure, finite and of the right sign."""
    def number(where, key, positive=True):
        value = where.get(key) if isinstance(where, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (positive and not value > 0):
            raise NoiseError(f"noise result: {key} missing or not a positive number")

    if not isinstance(result, dict) or not isinstance(result.get("vco"), list) \
            or not result["vco"]:
        raise NoiseError("noise result: no vco list")
    for key in ("corner",):
        if not isinstance(result.get(key), str):
            raise NoiseError(f"noise result: {key} missing")
    number(result, "temp_c", positive=False)
    for entry in result["vco"]:
        for key in ("f0_hz", "kvco_hz_v", "a2", "a3", "vctrl"):
            number(entry, key)
        number(entry, "a3_slope", positive=False)
        if not isinstance(entry.get("band"), int):
            raise NoiseError("noise result: band missing")
        parts = entry.get("parts")
        if not isinstance(parts, dict) or set(parts) != set(PARTS):
            raise NoiseError(f"noise result: the oscillator's parts are not {', '.join(PARTS)}")
        for part in parts.values():
            for key in ("a2", "a3"):
                number(part, key, positive=False)
                if part[key] < 0:
                    raise NoiseError(f"noise result: a part's {key} is negative")
        for key in ("a2", "a3"):
            summed = sum(part[key] for part in parts.values())
            if not abs(summed - entry[key]) <= 1e-6 * entry[key]:
                raise NoiseError(f"noise result: the parts' {key} do not add to the total")
        if not isinstance(entry.get("node_gain_hz_v"), dict):
            raise NoiseError("noise result: node gains missing")
        for node in BIAS_NODES:
            number(entry["node_gain_hz_v"], node, positive=False)
    for key in ("white_a2_hz", "flicker_a2_hz_at_1hz", "duty"):
        number(result.get("pump"), key)
    number(result["pump"], "resistor_white_a2_hz", positive=False)
    if not 0 <= result["pump"]["resistor_white_a2_hz"] <= result["pump"]["white_a2_hz"]:
        raise NoiseError("noise result: the pump's resistor noise is outside its white noise")
    number(result["pump"], "flicker_slope", positive=False)
    if not result["pump"]["duty"] < 1:
        raise NoiseError("noise result: duty is not below 1")
    number(result.get("ref"), "white_rad2_hz")
    return result


def load(path):
    """Read and check a noise.json."""
    try:
        result = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    return check(result)


def point_tag(entry):
    """Name prefix of one point's printed figures, as band15_900mv."""
    return f"band{entry['band']}_{round(entry['vctrl'] * 1000)}mv"


def point_lines(entry):
    """Printed lines of one oscillator point: comments, then name = value."""
    tag = point_tag(entry)
    gains = entry["node_gain_hz_v"]
    lines = [f"# {tag}: f0 {entry['f0_hz'] / 1e6:.1f} MHz, kvco {entry['kvco_hz_v'] / 1e6:.1f} MHz/V "
             f"(from the node gains {entry['kvco_nodes_hz_v'] / 1e6:.1f} in transient, "
             f"{entry['kvco_small_signal_hz_v'] / 1e6:.1f} small-signal), node gains "
             + ", ".join(f"{node} {gains[node] / 1e6:.1f}" for node in BIAS_NODES) + " MHz/V",
             f"# {tag}: kicks against the {entry['reference']}, fit residual "
             f"{entry['fit_residual_s'] * 1e12:.3f} ps, h rms {entry['isf_rms_rad_c'] * 1e-12:.2f} rad/pC"]
    for resistor in entry["resistors"]:
        lines.append(f"# {tag}: {resistor['name']} {resistor['ohms'] / 1e3:.2f} kOhm "
                     f"({resistor['method']}), L(1 MHz) {l_dbc(resistor['a2'], 0.0):.1f} dBc/Hz")
    loudest = sorted(entry["devices"].items(), key=lambda item: -l_dbc(item[1]["a2"], item[1]["a3"]))
    lines.append(f"# {tag}: loudest devices outside the stages, L(1 MHz) in dBc/Hz: " + ", ".join(
        f"{device} {l_dbc(value['a2'], value['a3']):.1f}" for device, value in loudest[:4]))
    lines.append(f"{tag}_f0_mhz = {entry['f0_hz'] / 1e6:.2f}")
    for key in PARTS:
        lines.append(f"{tag}_l1m_{key} = {entry['parts'][key]['l_1mhz_dbc']:.2f}")
    lines += [f"{tag}_l1m_total = {entry['l_1mhz_dbc']:.2f}",
              f"{tag}_l1m_limit = {entry['l_1mhz_limit_dbc']:.2f}",
              f"{tag}_a2 = {entry['a2']:.5g}",
              f"{tag}_a3 = {entry['a3']:.5g}"]
    return lines


def parse_point(text):
    try:
        band, vctrl = text.split(":")
        point = (int(band), float(vctrl))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not BAND:VCTRL") from None
    if not 0 <= point[0] <= 15:
        raise argparse.ArgumentTypeError(f"band {point[0]} outside 0 to 15")
    return point


def main():
    parser = argparse.ArgumentParser(description="Noise sources of the loop at one corner.")
    parser.add_argument("--point", action="append", type=parse_point, required=True,
                        help="oscillator operating point BAND:VCTRL, repeatable")
    parser.add_argument("--twin", action="store_true",
                        help="measure the kicks against an unkicked twin ring (twice the time)")
    args = parser.parse_args()
    result = measure(args.point, twin=args.twin)
    for entry in result["vco"]:
        for line in point_lines(entry):
            print(line)
    pump, ref = result["pump"], result["ref"]
    if pump["left_out"]:
        print(f"# pump: ngspice gave the drain-current noise of {len(pump['left_out'])} generators as NaN; "
              f"left out as in its own total: {' '.join(pump['left_out'])}")
    for name, resistor in pump["resistors"].items():
        print(f"# pump: {name} {resistor['ohms'] / 1e3:.2f} kOhm, {resistor['white_a2_hz']:.3g} A^2/Hz "
              "at cpout, both states")
    print(f"pump_white_a2_hz = {pump['white_a2_hz']:.5g}")
    print(f"pump_resistor_white_a2_hz = {pump['resistor_white_a2_hz']:.5g}")
    print(f"pump_flicker_a2 = {pump['flicker_a2_hz_at_1hz']:.5g}")
    print(f"pump_duty = {pump['duty']:.5g}")
    print(f"ref_white_rad2_hz = {ref['white_rad2_hz']:.5g}")
    print(f"noise_cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
