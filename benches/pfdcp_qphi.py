#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfdcp_qphi.py : detector and pump charge against phase error
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import qphi                 # noqa: E402

NS = 1e-9
PS = 1e-12

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
PERIOD      = 20 * NS       # 50 MHz reference
EDGE        = 100 * PS      # source rise and fall
SOURCE_OHMS = 200
FB_DUTY     = 0.45          # divider output high time
START       = 25 * NS       # first reference edge
SETTLE      = 3             # cycles before the first measured one
IREF        = 10e-6
ICP         = 2             # nominal pump code, about 20 uA
TRIM        = 8
WINDOW      = 0.40          # control window margin from each rail
FINE_STEP   = 20 * PS       # maximum time step of the fine sweep
COARSE_STEP = 100 * PS      # maximum time step of the coarse and blind-zone runs
OFFSETS     = (0.01, -0.01, 0.03, -0.03, 0.10, -0.10)


def fail(message):
    print(f"pfdcp_qphi: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    values = {name: os.environ.get(name, "") for name in names}
    for name, value in values.items():
        if not value:
            fail(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            fail(f"{name} names no file: {values[name]}")
    os.makedirs(values["SIGNOFF_DIR"], exist_ok=True)
    return values


def supply(header):
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
    fail(f"no .param vdd in {header}")


def pwl(rises, high_times, vdd, stop):
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, high_times):
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    for (left, _), (right, _) in zip(points[:-1], points[1:]):
        if right <= left:
            fail("stimulus edges overlap")
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_sources(prefix, value, width):
    return "\n".join(f"V{prefix}{bit:<3} {prefix}{bit:<4} 0 {{vdd}}" if (value >> bit) & 1
                     else f"V{prefix}{bit:<3} {prefix}{bit:<4} 0 0"
                     for bit in range(width - 1, -1, -1))


def deck(paths, vdd, vctrl, ref_rises, fb_rises, fb_period, stop, step, data, icp=ICP):
    ref_wave = pwl(ref_rises, [PERIOD / 2] * len(ref_rises), vdd, stop)
    fb_wave = pwl(fb_rises, [FB_DUTY * fb_period] * len(fb_rises), vdd, stop)
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"""pfdcp charge against phase error
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {cells}

* supplies and bias
Vdd     vdd     0 {{vdd}}
Vss     vss     0 0
Iref    vdd     iref {IREF}

* reference and feedback, real edges through a source resistance
Vref    ref_src 0 pwl({ref_wave})
Rref    ref_src ref {SOURCE_OHMS}
Vfb     fb_src  0 pwl({fb_wave})
Rfb     fb_src  fb {SOURCE_OHMS}

* trim and icp codes, calibration off, pump on
{code_sources("trim", TRIM, 4)}
{code_sources("icp", icp, 3)}
Vcal    cal     0 0
Ven     pump_en 0 {{vdd}}

* cpout held at the control voltage, the charge is read through this source
Vcp     cpout   0 {vctrl:.4f}

Xdut ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref cpout early vdd vss pfdcp

* first flop of the early synchroniser
Xsync ref early vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1

* The default reltol left about 15 % error in the charge of a 10 ps phase step,
* and wrdata needs twelve digits to resolve picoseconds after a microsecond.
.option method=trap reltol=1e-5
.control
set num_threads=1
set numdgt=12
tran {step:.3e} {stop:.6e} 0 {step:.3e}
let icp = i(vcp)
set wr_singlescale
set wr_vecnames
wrdata {data} icp
.endc
.end
"""


def simulate(paths, name, text):
    directory = paths["SIGNOFF_DIR"]
    deck_path = os.path.join(directory, name + ".sp")
    data_path = os.path.join(directory, name + ".txt")
    log_path = os.path.join(directory, name + ".log")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(deck_path, "w") as handle:
        handle.write(text.replace("{DATA}", data_path))
    result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True, cwd=directory)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed on {name} (see {log_path}): {errors[:3]}")
    if not os.path.isfile(data_path):
        fail(f"ngspice wrote no data for {name}")
    try:
        return qphi.read_wrdata(data_path, ["time", "icp"])
    except ValueError as error:
        fail(str(error))


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep(paths, vdd, vctrl, phases, step, name, icp=ICP):
    phases = np.sort(phases)
    schedule = np.concatenate([[phases[0]] * SETTLE, phases])
    ref_rises = START + PERIOD * np.arange(schedule.size)
    fb_rises = ref_rises + schedule
    stop = ref_rises[-1] + PERIOD
    data = simulate(paths, name, deck(paths, vdd, vctrl, ref_rises, fb_rises, PERIOD, stop, step, "{DATA}",
                                      icp))
    bounds = np.concatenate([ref_rises - PERIOD / 2, [ref_rises[-1] + PERIOD / 2]])
    charge = qphi.charge_between(data["time"], data["icp"], bounds)
    return phases, charge[SETTLE:]


def blind_run(paths, vdd, vctrl, offset, name):
    step = abs(offset) * PERIOD
    gap = 1.2 * NS + (SETTLE + 1) * step
    cycles = int(np.ceil(gap / step)) + SETTLE + 4
    fb_period = PERIOD * (1 + offset)
    first_fb = PERIOD - gap if offset > 0 else gap - fb_period
    ref_rises = START + PERIOD * np.arange(cycles)
    fb_rises = START + first_fb + fb_period * np.arange(cycles)
    keep = fb_rises > EDGE
    fb_rises = fb_rises[keep]
    stop = max(ref_rises[-1], fb_rises[-1]) + PERIOD
    data = simulate(paths, name, deck(paths, vdd, vctrl, ref_rises, fb_rises, fb_period, stop,
                                      COARSE_STEP, "{DATA}"))
    return ref_rises, fb_rises, data


def write_curve(path, phases, charges):
    with open(path, "w") as handle:
        handle.write("# generated by benches/pfdcp_qphi.py, schematic\n")
        handle.write("phase_s," + ",".join(f"charge_c_{label}" for label in charges) + "\n")
        for index, phase in enumerate(phases):
            row = [f"{charges[label][index]:.6e}" for label in charges]
            handle.write(f"{phase:.6e}," + ",".join(row) + "\n")


def code_table(paths, vdd, corner):
    """Mean pump current and UP-DN imbalance at every icp code, mid-window."""
    phases = np.array([-5 * NS, 5 * NS])
    print(f"* pfdcp_qphi icp table, schematic, corner {corner}, trim {TRIM}, vctrl at vdd/2")
    currents = []
    for code in range(8):
        phases_run, charge = sweep(paths, vdd, vdd / 2, phases, COARSE_STEP, f"icp_{code}", code)
        current = abs(charge[1] - charge[0]) / (phases_run[1] - phases_run[0])
        if not current > 1e-6:
            fail(f"icp {code}: no pump current ({charge[0]:.3e}, {charge[1]:.3e} C)")
        imbalance = (charge[1] + charge[0]) / (charge[1] - charge[0])
        currents.append(current)
        print(f"icp{code}_ua = {current * 1e6:.3f}")
        print(f"icp{code}_imbalance_pct = {imbalance * 100:.3f}")
    ratios = [high / low for low, high in zip(currents[:-1], currents[1:])]
    print(f"icp_step_ratio_max = {max(ratios):.4f}")
    print(f"icp_step_ratio_min = {min(ratios):.4f}")


def main():
    parser = argparse.ArgumentParser(description="Detector and pump charge against phase error.")
    parser.add_argument("--codes", action="store_true",
                        help="only the pump current at each icp code")
    args = parser.parse_args()
    paths = environment()
    vdd = supply(paths["SIGNOFF_HEADER"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if args.codes:
        code_table(paths, vdd, corner)
        return
    windows = {"low": WINDOW, "mid": vdd / 2, "high": vdd - WINDOW}
    coarse = np.round(np.linspace(-5 * NS, 5 * NS, 41) / PS) * PS
    fine = np.round(np.linspace(-0.5 * NS, 0.5 * NS, 101) / PS) * PS

    # coarse sweeps at three control voltages
    curves = {}
    for label, vctrl in windows.items():
        curves[label] = sweep(paths, vdd, vctrl, coarse, COARSE_STEP, f"coarse_{label}")

    # fine sweep through zero at mid-window
    fine_phases, fine_charge = sweep(paths, vdd, windows["mid"], fine, FINE_STEP, "fine_mid")
    mid_phases = np.concatenate([curves["mid"][0], fine_phases])
    mid_charge = np.concatenate([curves["mid"][1], fine_charge])
    mid_phases, unique = np.unique(mid_phases, return_index=True)
    mid_charge = mid_charge[unique]

    # figures
    try:
        results = {}
        for label in windows:
            phases, charge = (mid_phases, mid_charge) if label == "mid" else curves[label]
            results[label] = qphi.gain_deviation(phases, charge)
        mean = results["mid"][1]
        static = qphi.zero_crossing(fine_phases, fine_charge)
        dead = qphi.dead_zone(mid_phases, mid_charge, mean)
    except ValueError as error:
        fail(str(error))

    # blind zone at mid-window
    judged = []
    for offset in OFFSETS:
        name = f"blind_{'fast' if offset < 0 else 'slow'}_{abs(offset) * 100:.0f}pct"
        ref_rises, fb_rises, data = blind_run(paths, vdd, windows["mid"], offset, name)
        try:
            judged += qphi.missed_edges(ref_rises, fb_rises, data["time"], data["icp"], abs(mean), PERIOD,
                                        skip=SETTLE)
        except ValueError as error:
            fail(f"{name}: {error}")
    try:
        blind_low, blind_high = qphi.blind_zone(judged)
    except ValueError as error:
        fail(str(error))

    write_curve(os.path.join(paths["SIGNOFF_DIR"], f"qphi_{corner}.csv"), coarse,
                {label: curves[label][1] for label in windows})

    print(f"* pfdcp_qphi, schematic, corner {corner}, trim {TRIM}, icp {ICP}, fine sweep at mid-window only")
    print(f"icp_ua = {mean * 1e6:.3f}")
    for label in windows:
        deviation, gain, where = results[label]
        print(f"gain_dev_{label}_pct = {deviation * 100:.2f}")
        print(f"gain_dev_{label}_at_ps = {where / PS:.0f}")
    print(f"gain_dev_pct = {max(result[0] for result in results.values()) * 100:.2f}")
    print(f"dead_zone_ps = {dead / PS:.0f}")
    print(f"static_phase_ps = {static / PS:.1f}")
    print(f"static_error_ps = {abs(static) / PS:.1f}")
    print(f"blind_zone_low_ns = {blind_low / NS:.3f}")
    print(f"blind_zone_ns = {blind_high / NS:.3f}")


if __name__ == "__main__":
    main()
