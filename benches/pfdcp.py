#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfdcp.py : detector and pump sign-off figures after trim
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pfdcp_early                                # noqa: E402
import qphi                                       # noqa: E402
from pfdcp_qphi import EDGE, code_sources, pwl    # noqa: E402

NS = 1e-9
PS = 1e-12

# ------------------------------------------------------------------------------
# Stimulus and pump
# ------------------------------------------------------------------------------
PERIOD         = 20 * NS       # 50 MHz reference
SOURCE_OHMS    = 200
START          = 10 * NS       # first reference edge, after the earliest fb edge
FB_DUTY        = 0.45          # divider output high time in the sweeps
IREF           = 10e-6
ICP            = 2             # pump code that BAND picks at nominal gain
WINDOW         = 0.40          # gain window margin from each rail
OVERLAP        = 0.35 * NS     # both-on time with cal low
RESET_MARGIN   = 0.5 * NS
TRIM_FAILED    = (0, 15)       # codes at which the sequencer stops in FAILED

# ------------------------------------------------------------------------------
# Sweeps, static points and blind-zone search
# ------------------------------------------------------------------------------
COARSE         = np.round(np.linspace(-5 * NS, 5 * NS, 41) / PS) * PS
FINE           = np.round(np.linspace(-0.5 * NS, 0.5 * NS, 101) / PS) * PS
SWEEP_SETTLE   = 6             # cycles before a sweep, to within 0.005 fC
SLOPE_PHASE    = 50 * PS       # second point of a zero-phase measurement
SIDE_TOLERANCE = 5 * PS        # DN-side estimate measured again beyond this
BLIND_OFFSETS  = (0.01, -0.01, 0.10, -0.10)
BLIND_DUTIES   = (0.40, 0.60)
GAP_MAX        = 2 * NS
GAP_RESOLUTION = 25 * PS
CLOSING_ROOM   = 1.2 * NS      # history gap that leaves room for the reset check

# Accuracy comes from reltol. Against a run at 5 ps and reltol 1e-6 the charge
# at zero phase agreed within 0.01 fC and a 10 ps gain increment within 2.5 %,
# the same as a run held to 10 ps at five times the cost.
SWEEP_STEP     = 1000 * PS
STATIC_STEP    = 1000 * PS
BLIND_STEP     = 100 * PS
# KLU read the ss figures within 0.1 ps and 0.3 points of the default solver
# in a fifth less time.
OPTIONS        = "method=trap reltol=1e-5 klu bypass=0"


def fail(message):
    print(f"pfdcp: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    paths = {name: os.environ.get(name, "") for name in names}
    for name, value in paths.items():
        if not value:
            fail(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(paths[name]):
            fail(f"{name} names no file: {paths[name]}")
    with open(paths["SIGNOFF_NETLIST"]) as handle:
        if not re.search(r"^\s*\.subckt\s+pfdcp\s", handle.read(), re.IGNORECASE | re.MULTILINE):
            fail("no pfdcp subcircuit in SIGNOFF_NETLIST")
    with open(paths["SIGNOFF_HEADER"]) as handle:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", handle.read(),
                          re.IGNORECASE | re.MULTILINE)
    if not match:
        fail("no .param vdd in SIGNOFF_HEADER")
    os.makedirs(paths["SIGNOFF_DIR"], exist_ok=True)
    return paths, float(match.group(1))


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, driven by alter and tran commands.

    The mismatch of a sample is drawn once, when the deck is read, so every
    trial of a run sees the same devices.
    """

    ERRORS = re.compile(r"^\s*error|timestep too small|aborted|too many|no such|not found|singular|cannot|"
                        r"meas\S* .*failed", re.IGNORECASE)

    def __init__(self, paths, vdd, step_cap=None):
        self.directory = paths["SIGNOFF_DIR"]
        self.vdd = vdd
        self.step_cap = step_cap
        self.count = 0
        self.steps = {}
        cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        deck = os.path.join(self.directory, "pfdcp.sp")
        with open(deck, "w") as handle:
            handle.write(f"""pfdcp sign-off bench
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {cells}

* supplies and bias
Vdd     vdd     0 {{vdd}}
Vss     vss     0 0
Iref    vdd     iref {IREF}

* reference and feedback, real edges through a source resistance
* Each input is two PWL sources in series, one for each half of its edges,
* because alter takes fewer than 1000 numbers.
Vref1   ref_src ref_half pwl(0 0 1 0)
Vref2   ref_half 0       pwl(0 0 1 0)
Rref    ref_src ref {SOURCE_OHMS}
Vfb1    fb_src  fb_half  pwl(0 0 1 0)
Vfb2    fb_half 0        pwl(0 0 1 0)
Rfb     fb_src  fb {SOURCE_OHMS}

* trim, icp, cal and enable
{code_sources("trim", 8, 4)}
{code_sources("icp", ICP, 3)}
Vcal    cal     0 0
Ven     pump_en 0 {{vdd}}

* cpout held at the control voltage, the charge is read through this source
Vcp     cpout   0 {vdd / 2:.4f}

Xdut ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref cpout early vdd vss pfdcp

* first flop of the early synchroniser
Xsync ref early vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1

.option {OPTIONS}
.end
""")
        self.log = open(os.path.join(self.directory, "pfdcp.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.directory, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        for line in ("set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"):
            self.command(line)

    def command(self, text):
        self.count += 1
        mark = f"@@pfdcp{self.count}"
        self.log.write(f"-> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            fail(f"ngspice ended before '{text[:40]}' (see pfdcp.log)")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                fail(f"ngspice ended during '{text[:40]}' (see pfdcp.log)")
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        # prompt lines only echo the command
        for line in lines:
            body = re.sub(r"^ngspice \d+ -> .*$", "", line)
            if self.ERRORS.search(body):
                fail(f"ngspice: '{body.strip()}' after '{text[:60]}' (see pfdcp.log)")
        return lines

    def run(self, name, ref_rises, fb_rises, fb_high, stop, step, vctrl, code, cal):
        """Transient with the given edges and settings; time and cpout current."""
        if self.step_cap is not None:
            step = min(step, self.step_cap)
        pwl(ref_rises, [PERIOD / 2] * len(ref_rises), self.vdd, stop)
        pwl(fb_rises, [fb_high] * len(fb_rises), self.vdd, stop)
        data = os.path.join(self.directory, name + ".txt")
        if os.path.exists(data):
            os.remove(data)
        for source, rises, high in (("ref", ref_rises, PERIOD / 2), ("fb", fb_rises, fb_high)):
            half = (len(rises) + 1) // 2
            for part, chunk in (("1", rises[:half]), ("2", rises[half:])):
                wave = pwl(chunk, [high] * len(chunk), self.vdd, stop) if len(chunk) else f"0 0 {stop:.6e} 0"
                if len(wave.split()) > 900:
                    fail(f"{name}: stimulus too long for one alter")
                self.command(f"alter @v{source}{part}[pwl] = [ {wave} ]")
        self.command(f"alter @vcp[dc] = {vctrl:.5f}")
        self.command(f"alter @vcal[dc] = {self.vdd if cal else 0:.4f}")
        for bit in range(4):
            self.command(f"alter @vtrim{bit}[dc] = {self.vdd if (code >> bit) & 1 else 0:.4f}")
        self.command(f"tran {step:.3e} {stop:.6e} 0 {step:.3e}")
        self.command("let icp = i(vcp)")
        self.command(f"wrdata {data} icp")
        try:
            record = qphi.read_wrdata(data, ["time", "icp"])
        except (OSError, ValueError) as error:
            fail(f"{name}: {error}")
        if record["time"][-1] < stop * (1 - 1e-6):
            fail(f"{name}: the transient stopped at {record['time'][-1]:.3e} s")
        self.steps[name] = step
        return record

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------

def stop_after(ref_rises, fb_rises, fb_high, judged_until):
    """End of a transient: past the judged time and past both inputs' last falling edges."""
    return max(judged_until, ref_rises[-1] + PERIOD / 2, fb_rises[-1] + fb_high) + 1 * NS


def sweep(session, name, phases, vctrl, code, step, settle=SWEEP_SETTLE):
    """Charge of each cycle, fb following ref by the phase (first settle cycles dropped)."""
    schedule = np.concatenate([[phases[0]] * settle, phases])
    ref_rises = START + PERIOD * np.arange(schedule.size)
    fb_rises = ref_rises + schedule
    stop = stop_after(ref_rises, fb_rises, FB_DUTY * PERIOD, ref_rises[-1] + PERIOD / 2)
    record = session.run(name, ref_rises, fb_rises, FB_DUTY * PERIOD, stop, step, vctrl, code, False)
    bounds = np.concatenate([ref_rises - PERIOD / 2, [ref_rises[-1] + PERIOD / 2]])
    bounds[0] = max(bounds[0], 0.0)
    try:
        charge = qphi.charge_between(record["time"], record["icp"], bounds)
    except ValueError as error:
        fail(f"{name}: {error}")
    return charge[settle:]


def zero_phase(session, name, vctrl, code, cal, near=0.0, settle=0):
    """Zero-charge phase from a slope cycle and a cycle at near, after settle cycles at near.

    The pump settles from its operating point over several cycles (0.15 to
    0.54 fC off in the first, 0.01 to 0.04 fC in the second). With no settle
    cycle the slope is off by up to a third, which leaves the sign, all that a
    trim trial needs. The static points take one settle cycle, which leaves
    about 1 ps.
    """
    key = (round(vctrl, 6), code, cal, round(near / PS), settle)
    known = session.__dict__.setdefault("known", {})
    if key in known:
        return known[key]
    side = SLOPE_PHASE if near >= 0 else -SLOPE_PHASE
    phases = np.array([near + side, near])
    schedule = np.concatenate([[near] * settle, phases])
    ref_rises = START + PERIOD * np.arange(schedule.size)
    fb_rises = ref_rises + schedule
    stop = stop_after(ref_rises, fb_rises, FB_DUTY * PERIOD, ref_rises[-1] + PERIOD / 2)
    record = session.run(name, ref_rises, fb_rises, FB_DUTY * PERIOD, stop, STATIC_STEP, vctrl, code, cal)
    bounds = np.concatenate([ref_rises - PERIOD / 2, [ref_rises[-1] + PERIOD / 2]])
    bounds[0] = 0.0
    try:
        charge = qphi.charge_between(record["time"], record["icp"], bounds)
        known[key] = qphi.zero_phase_linear(phases, charge[settle:])
    except ValueError as error:
        fail(f"{name}: {error}")
    return known[key]


def static_phase(session, name, vctrl, code):
    """Zero-charge phase at cal low, with both points on the side where it lies.

    The first estimate takes its slope from the UP side. When it falls on the DN
    side, or far out, it is measured again around itself, so the slope of the
    side it lies on is used.
    """
    estimate = zero_phase(session, name, vctrl, code, False, settle=1)
    if estimate < -SIDE_TOLERANCE or abs(estimate) > 2 * SLOPE_PHASE:
        estimate = zero_phase(session, name + "_near", vctrl, code, False, near=round(estimate / PS) * PS,
                              settle=1)
    return estimate


def search_trim(session, vdd):
    """TRIM on this sample at mid-window, as the sequencer runs it."""
    try:
        return qphi.trim_search(lambda code, cal: zero_phase(session, f"trim_{code}_{int(cal)}", vdd / 2,
                                                             code, cal))
    except ValueError as error:
        fail(str(error))


# ------------------------------------------------------------------------------
# Blind zone
# ------------------------------------------------------------------------------

def blind_edges(offset, gap, history):
    """Edges at fb period (1 + offset) Tref whose last comparison opens gap after a reset.

    With fb slower, fb closes and the next ref opens; with fb faster, ref
    closes and the next fb opens. The history comparisons before it have gaps
    larger by |offset| Tref each.
    """
    fb_period = PERIOD * (1 + offset)
    gaps = gap + abs(offset) * PERIOD * np.arange(history, -1, -1)
    if offset > 0:
        ref_rises = START + PERIOD * np.arange(history + 2)
        fb_rises = ref_rises[:-1] + PERIOD - gaps
        opening = ref_rises[-1]
    else:
        ref_rises = START + PERIOD + PERIOD * np.arange(history + 1)
        following = ref_rises + gaps
        fb_rises = np.concatenate([[following[0] - fb_period], following])
        opening = following[-1]
    if offset == 0 or gaps[0] >= PERIOD / 2 or fb_rises[0] < START:
        raise ValueError(f"offset {offset} and gap {gap:g} do not fit the stimulus")
    return ref_rises, fb_rises, opening


def blind_history(offset, gap):
    """Comparisons before the judged one, enough that one closing gap leaves room for the reset check."""
    return max(2, math.ceil((CLOSING_ROOM - gap) / (abs(offset) * PERIOD)) + 1)


def blind_trial(session, vdd, code, gain, configuration, gap):
    offset, duty = configuration
    try:
        ref_rises, fb_rises, opening = blind_edges(offset, gap, blind_history(offset, gap))
    except ValueError as error:
        fail(str(error))
    fb_high = duty * PERIOD * (1 + offset)
    stop = stop_after(ref_rises, fb_rises, fb_high, opening + PERIOD / 2)
    name = f"blind_{offset * 100:+.0f}_{duty * 100:.0f}_{gap / PS:.0f}"
    record = session.run(name, ref_rises, fb_rises, fb_high, stop, BLIND_STEP, vdd / 2, code, False)
    try:
        return qphi.judge_edges(ref_rises, fb_rises, record["time"], record["icp"], gain, PERIOD, OVERLAP,
                                RESET_MARGIN)
    except ValueError as error:
        fail(f"{name}: {error}")


def blind_zone(session, vdd, code, gain):
    configurations = [(offset, duty) for offset in BLIND_OFFSETS for duty in BLIND_DUTIES]
    try:
        return qphi.blind_search(lambda configuration, gap: blind_trial(session, vdd, code, gain, configuration,
                                                                        gap),
                                 configurations, GAP_MAX, GAP_RESOLUTION)
    except ValueError as error:
        fail(str(error))


def pump_gain(session, vdd, code):
    """Mean gain at mid-window: charge at +5 ns less charge at -5 ns, over 10 ns."""
    charge = sweep(session, "gain_ends", np.array([-5 * NS, 5 * NS]), vdd / 2, code, SWEEP_STEP, settle=1)
    gain = (charge[1] - charge[0]) / (10 * NS)
    if not gain > 0:
        fail(f"mean gain {gain:.3e} A is not positive")
    return gain


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def print_trim(code, trials):
    for trial_code, cal, phase, kept in trials:
        print(f"# trim trial {trial_code:2d} cal {int(cal)}: zero-charge phase {phase / PS:+8.2f} ps, "
              f"{'kept' if kept else 'dropped'}")
    print(f"trim_code = {code}")


def print_static(session, vdd, code):
    points = {"quarter": vdd / 4, "mid": vdd / 2, "three_quarter": 3 * vdd / 4}
    phases = {label: static_phase(session, f"static_{label}", vctrl, code) for label, vctrl in points.items()}
    for label, phase in phases.items():
        print(f"static_{label}_ps = {phase / PS:.2f}")
    label, phase = qphi.worst_magnitude(phases)
    print(f"# worst static phase at {label}")
    print(f"static_error_ps = {abs(phase) / PS:.2f}")


def print_gain(session, vdd, code):
    windows = {"low": WINDOW, "mid": vdd / 2, "high": vdd - WINDOW}
    phases = np.unique(np.concatenate([COARSE, FINE]))
    means = {}
    deviations = {}
    for label, vctrl in windows.items():
        charge = sweep(session, f"sweep_{label}", phases, vctrl, code, SWEEP_STEP)
        try:
            deviation, mean, where = qphi.gain_deviation(phases, charge)
        except ValueError as error:
            fail(f"gain at {label}: {error}")
        if not mean > 0:
            fail(f"gain at {label}: mean gain {mean:.3e} A is not positive")
        write_curve(session.directory, label, phases, charge)
        print(f"gain_{label}_ua = {mean * 1e6:.3f}")
        print(f"gain_dev_{label}_pct = {deviation * 100:.2f}")
        print(f"gain_dev_{label}_at_ps = {where / PS:.0f}")
        means[label] = mean
        deviations[label] = deviation
    label, worst = qphi.worst_magnitude(deviations)
    print(f"# worst gain deviation at {label}")
    print(f"gain_ua = {means['mid'] * 1e6:.3f}")
    print(f"gain_dev_pct = {worst * 100:.2f}")
    return means["mid"]


def write_curve(directory, label, phases, charge):
    with open(os.path.join(directory, f"qphi_{label}.csv"), "w") as handle:
        handle.write("# generated by benches/pfdcp.py\n")
        handle.write("phase_s,charge_c\n")
        for phase, value in zip(phases, charge):
            handle.write(f"{phase:.6e},{value:.6e}\n")


def print_blind(session, vdd, code, gain):
    low, high, judged = blind_zone(session, vdd, code, gain)
    trials = sum(len(records) for records in judged.values())
    if high is None:
        print(f"# every configuration judged missed an edge at gaps up to {low / NS:.3f} ns; "
              f"the blind zone is at least that wide")
        high = low
    print(f"# blind zone from {len(judged)} configurations, {trials} judged edges")
    print(f"blind_zone_low_ns = {low / NS:.3f}")
    print(f"blind_zone_ns = {high / NS:.3f}")


def print_early(paths, vdd):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result, comments = pfdcp_early.run(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                           paths["SIGNOFF_DIR"], vdd)
    except pfdcp_early.ArbiterError as error:
        fail(f"early flag: {error}")
    for line in comments:
        print(f"# early flag: {line}")
    missing = []
    for side in ("ref", "fb"):
        figure, wrong, smallest = result[side]
        if wrong:
            print(f"# {side} leads that left early unturned (ps, negative where the other input led): "
                  + ", ".join(f"{lead / PS:.0f}" for lead in wrong))
        if figure is None:
            missing.append(side)
            continue
        if smallest:
            print(f"# every {side} lead turned early over, down to the smallest tried")
        print(f"lead_{side}_ps = {figure / PS:.1f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"# early flag: ngspice CPU time {used:.1f} s")
    if missing:
        fail(f"early flag: no {' or '.join(missing)} lead up to {max(pfdcp_early.LEADS)} ps turned it over")


def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    parser = argparse.ArgumentParser(description="Detector and pump sign-off figures after trim.")
    parser.add_argument("--blind", action="store_true",
                        help="only the blind zone, at the trim code that reset leaves (8)")
    parser.add_argument("--early", action="store_true",
                        help="only the leads at the pins that turn the early flag over")
    parser.add_argument("--max-step", type=float, metavar="PS",
                        help="cap on every transient's maximum step, for convergence checks outside CI")
    args = parser.parse_args()
    paths, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()

    if args.early:
        print(f"# pfdcp {corner}: early flag only (--early), ref through refbuf, fb from the divider's "
              f"output stage")
        print_early(paths, vdd)
        return
    if args.blind:
        kind = "blind"
        print(f"# pfdcp {corner}: blind zone only (--blind), trim 8 as after reset; "
              f"gain, trim and static figures absent by request")
    elif seed:
        kind = "sample"
        print(f"# pfdcp {corner} mismatch sample {seed}: trim search and static error only; "
              f"gain and blind zone absent, their rows are judged on nominal runs")
    else:
        kind = "nominal"
        print(f"# pfdcp {corner} nominal: trim search, static error, gain and blind zone")

    session = Session(paths, vdd, None if args.max_step is None else args.max_step * PS)
    try:
        if kind == "blind":
            code = 8
            gain = pump_gain(session, vdd, code)
            print(f"gain_ua = {gain * 1e6:.3f}")
            print_blind(session, vdd, code, gain)
        else:
            code, trials = search_trim(session, vdd)
            print_trim(code, trials)
            print_static(session, vdd, code)
            if kind == "nominal":
                gain = print_gain(session, vdd, code)
                print_blind(session, vdd, code, gain)
        steps = sorted(set(session.steps.values()))
        print(f"# maximum time steps used: {', '.join(f'{step / PS:.0f} ps' for step in steps)}")
        print(f"max_step_ps = {max(steps) / PS:.0f}")
    finally:
        session.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    if kind != "blind" and code in TRIM_FAILED:
        fail(f"TRIM ends at code {code}, where the sequencer stops in FAILED")


if __name__ == "__main__":
    main()
