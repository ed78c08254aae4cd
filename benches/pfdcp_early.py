# ------------------------------------------------------------------------------
# pfdcp_early.py : early flag against each input's lead
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(os.path.abspath(__file__)).parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import earlyflag    # noqa: E402
import qphi         # noqa: E402

PS = 1e-12
NS = 1e-9

# ------------------------------------------------------------------------------
# Stimulus and loads
# ------------------------------------------------------------------------------
PERIOD        = 20 * NS
START         = 10 * NS              # first reference edge
REF_OHMS      = 50
REF_EDGE      = 200 * PS
SET_OHMS      = 200                  # the divider's gates before its latch
SET_EDGE      = 100 * PS
SET_WIDTH     = 1 * NS
FB_DUTY       = 0.45
RESET_FIRST   = 2 * NS
SETTLED       = 5 * NS               # edges before this are the latch leaving its operating point
FB_WIRE       = 20e-15               # div_out beyond the divider, to the logic
EARLY_WIRE    = 5e-15                # early to the synchroniser flop
TRIM          = 8
ICP           = 2

# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------
# signed, negative where the other input leads
LEADS         = (-150, -100, -70, -50, -35, -20, -10, -5, 5, 10, 20, 35, 50, 70, 100, 200, 800)
PRESET_LEAD   = 1 * NS
PRESET_CYCLES = 2
TRIAL_CYCLES  = 2
READ_BEFORE   = 1 * NS               # where the synchroniser samples early
BALANCE_SPAN  = 100 * PS             # leads inside the both-on time
CAL_CYCLES    = 5
CAL_LEAD      = 20 * PS              # near a tie, where the pins' loads are those of the trials
# A 200 ps cap read every trial as a 50 ps cap did, and every lead within
# 0.1 ps (tt, extracted), with a third fewer time points; reltol 1e-4 moved
# the leads by up to 1 ps.
STEP          = 200 * PS
OPTIONS       = "method=trap reltol=1e-5 klu bypass=0"

ERRORS = re.compile(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                    r"|.*could not find)")


class ArbiterError(RuntimeError):
    pass


def pwl(points):
    for (left, _), (right, _) in zip(points[:-1], points[1:]):
        if right <= left:
            raise ArbiterError("stimulus edges overlap")
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def pulses(rises, width, edge, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + width - edge / 2, vdd), (rise + width + edge / 2, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def inputs(vdd, ref_rises, fb_rises, stop):
    """ref through refbuf and fb from the divider's output stage."""
    ref = pulses(ref_rises, PERIOD / 2, REF_EDGE, vdd, stop)
    sets = pulses(fb_rises, SET_WIDTH, SET_EDGE, vdd, stop)
    # the first reset pulse starts the latch low
    resets = pulses(np.concatenate([[RESET_FIRST], np.asarray(fb_rises) + FB_DUTY * PERIOD]), SET_WIDTH,
                    SET_EDGE, vdd, stop)
    return f"""* reference through refbuf
vref ref_src 0 pwl({ref})
rref ref_src ref_in {REF_OHMS}
xrefbuf ref_in ref vdd 0 refbuf

* fb from the divider's output stage, loaded by the logic's clock buffer
vset set_src 0 pwl({sets})
rset set_src set {SET_OHMS}
vreset reset_src 0 pwl({resets})
rreset reset_src reset {SET_OHMS}
xdo set reset fb vdd 0 divider_output
xfbload fb 0 0 vdd vdd fb_tree sky130_fd_sc_hd__clkbuf_2
cfb fb 0 {FB_WIRE:.3g}
"""


def deck(header, netlist, vdd, ref_rises, fb_rises, stop, data):
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    codes = [f"vtrim{bit} trim{bit} 0 {vdd if (TRIM >> bit) & 1 else 0:.4f}" for bit in range(4)]
    codes += [f"vicp{bit} icp{bit} 0 {vdd if (ICP >> bit) & 1 else 0:.4f}" for bit in range(3)]
    return f"""arbiter: early flag against each input's lead
.include {header}
.include {netlist}
.include {cells}
.include {ROOT / 'circuits' / 'divider.spice'}
.include {ROOT / 'benches' / 'divider_output.spice'}

vdd vdd 0 {vdd:.4f}
xbias vdd iref vlo vmid vhi vdd 0 bias

{inputs(vdd, ref_rises, fb_rises, stop)}
{chr(10).join(codes)}
vcal cal 0 0
ven pump_en 0 {vdd:.4f}
vcp cpout 0 {vdd / 2:.4f}

xdut ref fb trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref cpout early vdd 0 pfdcp

* early into the synchroniser's input
xearly early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1
cearly early 0 {EARLY_WIRE:.3g}

.option {OPTIONS}
.save v(ref) v(fb) v(early) i(vcp)
.control
set num_threads=1
set numdgt=12
tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref) v(fb) v(early) i(vcp)
.endc
.end
"""


def batch(directory, name, text, timeout):
    """One deck in ngspice's batch mode; its CPU seconds."""
    path = pathlib.Path(directory) / f"{name}.spice"
    log = pathlib.Path(directory) / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=directory, stdout=stream,
                                   stderr=subprocess.STDOUT)
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    if expired.is_set():
        raise ArbiterError(f"{name}: ngspice ran over {timeout} s")
    output = log.read_text(errors="replace")
    failed = ERRORS.search(output)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or failed:
        raise ArbiterError(f"{name}: ngspice failed ({failed.group(0) if failed else f'exit {code}'}), "
                           f"see {log}")
    return usage.ru_utime + usage.ru_stime


def edges(data, vdd):
    try:
        table = qphi.read_wrdata(data, ["time", "v(ref)", "v(fb)", "v(early)", "i(vcp)"])
    except (OSError, ValueError) as error:
        raise ArbiterError(str(error)) from None
    time = table["time"]
    ref = qphi.crossings(time, table["v(ref)"], vdd / 2)
    fb = qphi.crossings(time, table["v(fb)"], vdd / 2)
    return time, ref[ref > SETTLED], fb[fb > SETTLED], table["v(early)"], table["i(vcp)"]


def run(header, netlist, directory, vdd, runner=None, timeout=3000):
    """Turning leads of ref and fb at the pins, and comment lines on every trial."""
    runner = runner or (lambda name, text: batch(directory, name, text, timeout))
    directory = pathlib.Path(directory)
    comments = []

    # path delays from the sources to the pins
    offsets = np.array([(-1) ** cycle * CAL_LEAD for cycle in range(CAL_CYCLES)])
    ref_rises = START + PERIOD * np.arange(CAL_CYCLES)
    fb_rises = ref_rises + offsets
    stop = ref_rises[-1] + PERIOD
    data = directory / "arbiter_delay.txt"
    runner("arbiter_delay", deck(header, netlist, vdd, ref_rises, fb_rises, stop, data))
    _, ref_pins, fb_pins, _, _ = edges(data, vdd)
    if ref_pins.size != CAL_CYCLES or fb_pins.size != CAL_CYCLES:
        raise ArbiterError(f"delay run: {ref_pins.size} ref and {fb_pins.size} fb rises, "
                           f"expected {CAL_CYCLES} each")
    ref_delay = float(np.mean((ref_pins - ref_rises)[1:]))
    fb_delay = float(np.mean((fb_pins - fb_rises)[1:]))
    comments.append(f"source to pin: ref {ref_delay / PS:.1f} ps, fb {fb_delay / PS:.1f} ps")

    # trials, leads set at the pins
    offsets, trials = earlyflag.schedule(np.array(LEADS) * PS, PRESET_LEAD, PRESET_CYCLES, TRIAL_CYCLES)
    ref_rises = START + PERIOD * np.arange(offsets.size)
    fb_rises = ref_rises + offsets + ref_delay - fb_delay
    stop = ref_rises[-1] + PERIOD
    data = directory / "arbiter.txt"
    runner("arbiter", deck(header, netlist, vdd, ref_rises, fb_rises, stop, data))
    time, ref_pins, fb_pins, early, current = edges(data, vdd)
    if ref_pins.size != offsets.size:
        raise ArbiterError(f"{ref_pins.size} ref rises at the pin, expected {offsets.size}")
    try:
        measured = earlyflag.pair_edges(ref_pins, fb_pins, PERIOD)
    except ValueError as error:
        raise ArbiterError(str(error)) from None

    rows = []
    for side, _, first, after in trials:
        sign = 1 if side == "ref" else -1
        leads = sign * measured[first:after]
        preset = earlyflag.reading(np.interp(ref_pins[first] - READ_BEFORE, time, early), vdd)
        read = earlyflag.reading(np.interp(ref_pins[after] - READ_BEFORE, time, early), vdd)
        lead = float(np.mean(leads))
        rows.append((side, lead, preset, read))
        comments.append(f"{side} leads {lead / PS:7.1f} ps: preset reads {preset or 'neither'} first, "
                        f"trial reads {read or 'neither'} first")
    try:
        result = earlyflag.judge(rows)
    except ValueError as error:
        raise ArbiterError(str(error)) from None

    # the pump's own balance under the same drive, from the last cycle of the
    # ref trials within the both-on range; a pump far off balance has none
    # there, which the comment says
    bounds = np.concatenate([ref_pins - PERIOD / 2, [ref_pins[-1] + PERIOD / 2]])
    try:
        charge = qphi.charge_between(time, current, bounds)
    except ValueError as error:
        raise ArbiterError(f"pump charge: {error}") from None
    near = [(lead, charge[after - 1]) for (side, _, _, after), (_, lead, _, _) in zip(trials, rows)
            if side == "ref" and abs(lead) <= BALANCE_SPAN]
    try:
        balance = qphi.zero_crossing([lead for lead, _ in near], [value for _, value in near])
        comments.append(f"the pump's net charge is zero at a ref lead of {balance / PS:.1f} ps at the "
                        f"pins, trim {TRIM}, cpout at vdd/2")
    except ValueError:
        comments.append(f"the pump's net charge keeps one sign over ref leads within "
                        f"{BALANCE_SPAN / PS:.0f} ps, trim {TRIM}, cpout at vdd/2")
    return result, comments
