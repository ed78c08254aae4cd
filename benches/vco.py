#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py : tuning curves of every band at clk_out
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import spicewatch  # noqa: E402
import tuning  # noqa: E402

BANDS = 16
EDGE = 100e-12
START = 10e-9
CYCLES = 5

# Band centres at typical, roughly. Windows are sized for a band 0.65x as fast
# and the time step for one 1.45x as fast, which covers every corner.
# Windows and steps follow the rates of bands 0 and 15 at vdd/2 that a short
# pre-run measures at each temperature: windows for a band 0.65x as fast as
# its rate at vdd/2, the time step for one 1.4x as fast.
SLOW = 0.65
FAST = 1.4
# A step of vctrl between the control levels slews the tuning amplifier; at tt
# band 0 still moved 4 % within 3 ns of a 0.45 V step, and band 8 settled to
# 0.2 % about 11 ns after one, so each window waits this long for each volt of
# the step before it.
SLEW_WAIT = 40e-9
GUESS_BANDS = (0, 15)
GUESS_STOP = 40e-9
GUESS_FROM = 15e-9

# Temperature ends of the hold figure, at the bias taps only
ENDS = (-40, 125)

# divider word while it loads the ring, as the loop's integer part
NINT = 8

# the ring's divider load: the divider level's input stage, checked against the
# whole divider in band LOAD_BAND at vdd/2
LOAD_BAND = 8
LOAD_FROM = 15e-9
LOAD_STOP = 40e-9
LOAD_LIMIT = 0.1            # %

# decks that run side by side
WORKERS = 4

# Shunts from every node to ground, tried in turn: the operating point of a
# ring held by its .ic under the whole divider fell back on ngspice's
# transient op at ff_n40C_1v89 and ran on without end (design failure 75); a
# run that falls back on it stops at once and takes the next
RING_AIDS = ("rshunt=1e12", "rshunt=1e10")
RING_OPTIONS = RING_AIDS[0]

# fixed bias settling: en at EN_AT, band SETTLE_BAND, then a step to the next
# slower band STEP_AFTER later; errors read at these times after en and after
# the step
EN_AT = 20e-9
SETTLE_BAND = 14          # a slow band, so that the 5 us run has fewer edges
STEP_AFTER = 5.0e-6
AFTER_EN = (1.0e-6, 1.1e-6, 2.4e-6, 5.0e-6)
AFTER_STEP = 80e-9
SETTLE_STEP = 100e-12
SETTLE_WINDOW = 20e-9       # mean over the ring's ripple

# tuning pole, ac sweep from vctrl to the ring's tuning gates
POLE_SWEEP = "dec 40 1e5 1e10"
TUNING_NODES = ("ntune", "ptune")


def setting(header, variable, statement):
    """A corner value from its environment variable, else from the header."""
    value = os.environ.get(variable)
    if value is None:
        found = re.search(rf"^\s*{statement}\s*([0-9.eE+-]+)", open(header).read(), re.M | re.I)
        if not found:
            raise RuntimeError(f"no value in {variable} or the header")
        value = found.group(1)
    return float(value)


def control_levels(vdd):
    """Pump compliance ends and vdd/4, vdd/2, 3 vdd/4, the model's five points."""
    return [0.40, vdd / 4, vdd / 2, 3 * vdd / 4, vdd - 0.40]


def tap_levels(vdd):
    """The bias taps vdd/4, vdd/2 and 3 vdd/4."""
    return [vdd / 4, vdd / 2, 3 * vdd / 4]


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

def band_rate(rates, band):
    """Rate of a band at vdd/2, geometric between the pre-run's two bands."""
    (low_band, top), (high_band, bottom) = sorted(rates.items())
    if not (top > 0 and bottom > 0 and high_band > low_band):
        raise RuntimeError(f"pre-run rates {rates} are not usable")
    ratio = (top / bottom) ** (1.0 / (high_band - low_band))
    return top / ratio ** (band - low_band)


def schedule(band, voltages, rates, slow=SLOW):
    """Time step, stop time and measurement windows for one band."""
    guess = band_rate(rates, band)
    slow_period = 1.0 / (slow * guess)
    step = 1.0 / (50 * FAST * guess)
    windows, points = [], [(0.0, voltages[0])]
    begin = START + slow_period
    for index, vctrl in enumerate(voltages):
        jump = abs(vctrl - voltages[index - 1]) if index else 0.0
        settle = 1e-9 + 1.5 * slow_period + SLEW_WAIT * jump
        length = settle + CYCLES * slow_period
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
            sweeps.append((f"t{temp:+d}C".replace("+", "p").replace("-", "n"), temp, SLOW))
    return sweeps


def fixture(header, netlist, cells, enable, band_sources=None):
    """The ring with the bias block, the divider level's input stage and
    outbuf into the clock-tree root, as the loop loads it."""
    lines = [
        "* vco bench",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'divider.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'divider_input.spice')}",
        f".include {cells}",
        "",
        "* supply, enable and band code",
        "vsupply    vdd     0     {vdd}",
        f"venable    en_src  0     {enable}",
        "renable    en_src  en    1k",
    ]
    for bit in range(4):
        source = band_sources[bit] if band_sources else "0"
        lines += [f"vband{bit}     b{bit}_src  0     {source}", f"rband{bit}     b{bit}_src  band{bit}  1k"]
    lines += [
        "",
        "* control voltage through a resistor",
        "vcontrol   vc_src  0     0",
        "rcontrol   vc_src  vctrl 10k",
        "",
        "* device under test, its bias and its loads",
        "xbias      en iref vlo vmid vhi vdd 0 bias",
        "viref      iref    0     0",
        "xvco       vctrl vlo band3 band2 band1 band0 en out vdd 0 vco",
        "xdivider   out vdd 0 divider_input",
        "xoutbuf    out clk_out vdd 0 outbuf",
        "xroot      clk_out 0 0 vdd vdd root sky130_fd_sc_hd__clkbuf_16",
        "croute     clk_out 0 150f",
        "croot      root    0 50f",
    ]
    return lines


def guess_deck(header, netlist, cells, folder, vdd, sweeps):
    """Bands 0 and 15 at vdd/2 at each temperature of the sweeps, one ring each
    under a kit inv_4, for the windows of the main deck."""
    lines = [
        "* vco bench pre-run",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        "",
        "vsupply    vdd     0     {vdd}",
        "venable    en      0     {vdd}",
        "vcontrol   vctrl   0     {vdd/2}",
        "xbias      en iref vlo vmid vhi vdd 0 bias",
        "viref      iref    0     0",
    ]
    for band in GUESS_BANDS:
        codes = " ".join(f"g{band}_{bit}" for bit in (3, 2, 1, 0))
        lines += [f"vg{band}_{bit}  g{band}_{bit}  0  {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"xg{band} vctrl vlo {codes} en go{band} vdd 0 vco",
                  f"xl{band} go{band} 0 0 vdd vdd gl{band} sky130_fd_sc_hd__inv_4",
                  f"cl{band} go{band} 0 15f",
                  f".ic v(xg{band}.ring1)=0 v(xg{band}.ring2)={{vdd}} v(xg{band}.ring3)=0"]
    lines += ["", f".option method=trap klu bypass=0 {RING_OPTIONS}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames=false"]
    for tag, temp, _ in sweeps:
        if temp is not None:
            lines.append(f"option temp={temp}")
        path = os.path.join(folder, f"guess{'_' + tag if tag else ''}.txt")
        lines += ["tran 5p {:.4g} 0 5p".format(GUESS_STOP),
                  f"wrdata {path} " + " ".join(f"v(go{band})" for band in GUESS_BANDS),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def guess_rates(folder, sweeps, vdd):
    """Per sweep, {band: Hz} at vdd/2 from the pre-run."""
    found = {}
    for tag, _, _ in sweeps:
        path = os.path.join(folder, f"guess{'_' + tag if tag else ''}.txt")
        data = read_columns(path, len(GUESS_BANDS))
        rates = {}
        for index, band in enumerate(GUESS_BANDS):
            try:
                rates[band] = tuning.frequency(data[:, 0], data[:, index + 1], vdd / 2,
                                               GUESS_FROM, GUESS_STOP, settle_tol=0.02)
            except tuning.MeasurementError as error:
                raise RuntimeError(f"pre-run{' ' + tag if tag else ''}, band {band}: {error}") from None
        found[tag] = rates
    return found


def deck(header, netlist, cells, folder, vdd, levels, sweeps, rates):
    # The bias starts settled from the operating point with en high, and the
    # ring is started by its initial condition.
    lines = fixture(header, netlist, cells, "{vdd}") + [
        ".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0",
        "",
        f".option method=trap klu bypass=0 {RING_OPTIONS}",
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
            step, stop, windows, points = schedule(band, levels[tag], rates[tag], slow)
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


def load_deck(header, netlist, cells, folder, vdd):
    """Band LOAD_BAND at vdd/2 twice, one ring under the whole divider counting
    NINT and one under its input stage, each with outbuf into the root."""
    lines = [
        "* vco bench: the divider's input stage against the whole divider",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'divider.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'divider_input.spice')}",
        f".include {cells}",
        "",
        "vsupply    vdd     0     {vdd}",
        "venable    en      0     {vdd}",
        "vcontrol   vctrl   0     {vdd/2}",
        "xbias      en iref vlo vmid vhi vdd 0 bias",
        "viref      iref    0     0",
    ]
    lines += [f"vb{bit}  b{bit}  0  {vdd if (LOAD_BAND >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"rp{bit}  p{bit}  {'vdd' if (NINT >> bit) & 1 else '0'}  1k" for bit in range(5)]
    for ring, load in (("whole", "p4 p3 p2 p1 p0 div_out vdd 0 divider"),
                       ("input", "vdd 0 divider_input")):
        lines += [f"x{ring}     vctrl vlo b3 b2 b1 b0 en o{ring} vdd 0 vco",
                  f"xd{ring}    o{ring} {load}",
                  f"xb{ring}    o{ring} c{ring} vdd 0 outbuf",
                  f"xr{ring}    c{ring} 0 0 vdd vdd r{ring} sky130_fd_sc_hd__clkbuf_16",
                  f"cc{ring}    c{ring} 0 150f",
                  f"cr{ring}    r{ring} 0 50f",
                  f".ic v(x{ring}.ring1)=0 v(x{ring}.ring2)={{vdd}} v(x{ring}.ring3)=0"]
    lines += ["cdiv  div_out 0 20f", "", f".option method=trap klu bypass=0 {RING_OPTIONS}", ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames=false",
              f"tran 10p {LOAD_STOP:.4g} 0 10p",
              f"wrdata {os.path.join(folder, 'load.txt')} v(cwhole) v(cinput)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_check(folder, header, netlist, cells, vdd):
    """Frequencies under the whole divider and under its input stage."""
    run_deck(folder, "vco_load", load_deck(header, netlist, cells, folder, vdd))
    data = read_columns(os.path.join(folder, "load.txt"), 2)
    try:
        return [tuning.frequency(data[:, 0], data[:, column], vdd / 2, LOAD_FROM, LOAD_STOP)
                for column in (1, 2)]
    except tuning.MeasurementError as error:
        raise RuntimeError(f"divider load check: {error}") from None


def load_change(whole, stage, limit=LOAD_LIMIT):
    """Change of the ring's rate from the whole divider to its input stage, in
    %; more than limit either way fails."""
    if not (whole > 0 and stage > 0):
        raise RuntimeError(f"divider load check: rates {whole} and {stage} Hz are not rates")
    change = 100 * (stage / whole - 1)
    if abs(change) > limit:
        raise RuntimeError(f"the divider's input stage moves the ring {change:+.3f} % from the whole "
                           f"divider, more than {limit} %")
    return change


SENSE = "@m.xvco.xfix_sense.msky130_fd_pr__nfet_01v8[id]"


def settle_deck(header, netlist, cells, folder, vdd, vmid):
    """en rising with the ring at SETTLE_BAND, then one band step."""
    step_at = EN_AT + STEP_AFTER
    stepped = SETTLE_BAND + 1
    sources = {}
    for bit in range(4):
        before = vdd if (SETTLE_BAND >> bit) & 1 else 0
        after = vdd if (stepped >> bit) & 1 else 0
        sources[bit] = f"pwl(0 {before} {step_at:.6e} {before} {step_at + EDGE:.6e} {after})"
    stop = step_at + AFTER_STEP + 20e-9
    lines = fixture(header, netlist, cells,
                    f"pwl(0 0 {EN_AT:.4e} 0 {EN_AT + EDGE:.4e} {{vdd}})", sources) + [
        "",
        f".option method=trap klu bypass=0 {RING_OPTIONS}",
        f".save {SENSE} v(out)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=false",
        f"alter vcontrol dc = {vmid:.4f}",
    ]
    # final currents at the two bands, from the operating point with en high
    for band, tag in ((SETTLE_BAND, "before"), (stepped, "after")):
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0
            lines.append(f"alter @vband{bit}[pwl] = [ 0 {level} 1 {level} ]")
        lines += [f"alter @venable[pwl] = [ 0 {vdd} 1 {vdd} ]", "op",
                  f"let final_{tag} = {SENSE}", f"print final_{tag}", "destroy all"]
    for bit in range(4):
        lines.append(f"alter @vband{bit}[pwl] = [ {sources[bit][4:-1]} ]")
    lines += [f"alter @venable[pwl] = [ 0 0 {EN_AT:.4e} 0 {EN_AT + EDGE:.4e} {vdd} ]",
              f"tran {SETTLE_STEP:.4g} {stop:.6e} 0 {SETTLE_STEP:.4g}",
              f"wrdata {os.path.join(folder, 'settle.txt')} {SENSE}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", step_at


def pole_deck(header, netlist, cells, folder, vdd, levels):
    """Small-signal gain from vctrl to the ring's tuning gates at each level."""
    lines = fixture(header, netlist, cells, "{vdd}") + [
        "vac        vctrl_ac vc_src dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames=false",
    ]
    # the ac source sits between vcontrol and the resistor into vctrl
    lines = [line.replace("rcontrol   vc_src  vctrl 10k", "rcontrol   vctrl_ac vctrl 10k") for line in lines]
    for index, level in enumerate(levels):
        path = os.path.join(folder, f"pole_{index}.txt")
        lines += [f"alter vcontrol dc = {level:.4f}",
                  f"ac {POLE_SWEEP}",
                  f"wrdata {path} " + " ".join(f"mag(v(xvco.{node}))" for node in TUNING_NODES)
                  + " mag(v(vctrl))",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

CPU = {}


def run_deck(folder, name, text):
    """Run a deck with each of RING_AIDS in turn until one holds its operating
    point without the transient op."""
    reasons = []
    for aid in RING_AIDS:
        try:
            return run_once(folder, name, text.replace(RING_OPTIONS, aid))
        except TransientOpError as error:
            reasons.append(f"{aid}: {error}")
    raise RuntimeError(f"{name}: no operating point: " + "; ".join(reasons))


class TransientOpError(RuntimeError):
    pass


def run_once(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    # stdout and stderr go to files of their own, since their buffers
    # interleave mid-line in one file and break the printed values
    log_path = pathlib.Path(folder) / f"{name}.log"
    err_path = pathlib.Path(folder) / f"{name}.err"
    with open(log_path, "w") as handle, open(err_path, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                   stderr=errors)
        with spicewatch.TransientOpWatch(err_path, process) as watch:
            _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU[name] = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    log_path.write_text(log)
    err_path.unlink()
    if watch.refused.is_set():
        raise TransientOpError(f"{name}: ngspice fell back on its transient op, see {log_path}")
    if process.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {process.returncode}")
    fatal = re.search(r"^.*(error|singular|timestep too small).*$", log, re.M | re.I)
    if fatal:
        raise RuntimeError(f"{name}: ngspice: " + fatal.group(0).strip())
    return log


def read_columns(path, count):
    """The scale and count vectors of a wrdata file written with one scale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + count:
        raise RuntimeError(f"{path}: expected {1 + count} columns, got {data.shape[1]}")
    return data


def settling(folder, header, netlist, cells, vdd):
    text, step_at = settle_deck(header, netlist, cells, folder, vdd, vdd / 2)
    log = run_deck(folder, "settle", text)
    finals = {}
    for tag in ("before", "after"):
        found = re.search(rf"^final_{tag} = ([-0-9.eE+]+)\s*$", log, re.M)
        if not found:
            raise RuntimeError(f"settle: no final_{tag} current in the log")
        finals[tag] = float(found.group(1))
    data = read_columns(os.path.join(folder, "settle.txt"), 1)
    times, current = data[:, 0], data[:, 1]
    keep = np.concatenate([[True], np.diff(times) > 0])
    times, current = times[keep], current[keep]
    after_en = tuning.settling_error(times, current, finals["before"], [EN_AT + at for at in AFTER_EN],
                                     SETTLE_WINDOW)
    after_step = tuning.settling_error(times, current, finals["after"], [step_at + AFTER_STEP],
                                       SETTLE_WINDOW)[0]
    return after_en, after_step, finals


def poles(folder, header, netlist, cells, vdd, levels):
    run_deck(folder, "pole", pole_deck(header, netlist, cells, folder, vdd, levels))
    found = []
    for index, _ in enumerate(levels):
        data = read_columns(os.path.join(folder, f"pole_{index}.txt"), len(TUNING_NODES) + 1)
        freqs = data[:, 0]
        drive = data[:, -1]
        per_node = []
        for column, _ in enumerate(TUNING_NODES):
            per_node.append(tuning.pole_hz(freqs, data[:, column + 1] / drive))
        found.append(per_node)
    return found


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
    voltages = control_levels(vdd)
    sweeps = sweeps_for(corner_temp)
    levels = {tag: voltages if temp is None else tap_levels(vdd) for tag, temp, _ in sweeps}
    run_deck(folder, "vco_guess", guess_deck(header, netlist, cells, folder, vdd, sweeps))
    rates = guess_rates(folder, sweeps, vdd)
    for tag, temp, _ in sweeps:
        print(f"# pre-run at {'the corner' if temp is None else f'{temp} C'}: band 0 "
              f"{rates[tag][0] / 1e6:.1f} MHz, band 15 {rates[tag][15] / 1e6:.1f} MHz at vdd/2")
    plan = {}
    for tag, _, _ in sweeps:
        for band in range(BANDS):
            stale = os.path.join(folder, trace_name(tag, band))
            if os.path.exists(stale):
                os.remove(stale)

    # one deck a sweep, and the load check, the pole and the settling run
    # beside them
    def sweep_run(sweep):
        text, found = deck(header, netlist, cells, folder, vdd, levels, [sweep], rates)
        plan.update(found)
        run_deck(folder, f"vco_bench{'_' + sweep[0] if sweep[0] else ''}", text)

    low, mid, high = vdd / 4, vdd / 2, 3 * vdd / 4
    with ThreadPoolExecutor(WORKERS) as pool:
        settle_job = pool.submit(settling, folder, header, netlist, cells, vdd)
        sweep_jobs = [pool.submit(sweep_run, sweep) for sweep in sweeps]
        load_job = pool.submit(load_check, folder, header, netlist, cells, vdd)
        pole_job = pool.submit(poles, folder, header, netlist, cells, vdd, [low, mid, high])
    for job in sweep_jobs:
        job.result()

    # the divider's input stage against the whole divider
    whole, stage = load_job.result()
    print(f"# band {LOAD_BAND} at vdd/2: {whole / 1e6:.2f} MHz under the whole divider, "
          f"{stage / 1e6:.2f} MHz under its input stage ({load_change(whole, stage):+.3f} %)")

    # range and bands at the corner
    rows = measure(folder, plan, "", voltages, vdd)
    tuning.write_table(os.path.join(folder, "tuning.csv"), rows)
    figures = tuning.summary(rows)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct"):
        print(f"{name} = {figures[name]:.2f}")

    # both temperature ends at the corner's process and supply
    tables = {}
    for tag, temp, _ in sweeps:
        tables[corner_temp if temp is None else temp] = rows if temp is None else \
            measure(folder, plan, tag, levels[tag], vdd)
    for temp in ENDS:
        match = [key for key in tables if abs(key - temp) <= 0.5]
        if not match:
            raise RuntimeError(f"no tuning table at {temp} C")
        tables[temp] = tables[match[0]]
        if temp != corner_temp:
            tuning.write_table(os.path.join(folder, f"tuning_{temp:+d}C.csv"), tables[temp])
    cold, hot = tables[ENDS[0]], tables[ENDS[1]]

    # drift and spans
    _, lowest, highest = tuning.drift_ratios(cold, hot, [low, mid, high])
    print(f"# drift f({ENDS[1]} C)/f({ENDS[0]} C) at vdd/4, vdd/2 and 3 vdd/4: "
          f"{lowest[0]:.3f} (band {lowest[1]}, {lowest[2]:.3f} V) to "
          f"{highest[0]:.3f} (band {highest[1]}, {highest[2]:.3f} V)")
    print(f"drift_low = {lowest[0]:.4f}")
    print(f"drift_high = {highest[0]:.4f}")
    for temp, table in ((ENDS[0], cold), (ENDS[1], hot)):
        _, (span, band) = tuning.band_spans(table, low, mid, high)
        name = f"span_{'cold' if temp < 0 else 'hot'}_pct"
        print(f"# least band span from vdd/4 to 3 vdd/4 at {temp} C: {span:.2f} % of f(vdd/2), band {band}")
        print(f"{name} = {span:.2f}")

    # temperature hold over the bias taps' window
    figure, worst = tuning.hold(cold, hot, mid, low, high)
    retarget, where = tuning.retarget_hold(cold, hot, mid, low, high)
    for direction, (margin, target, band) in worst.items():
        print(f"# hold {direction.replace('_', ' ')}: least {margin:.2f} % at {target} MHz, band {band}")
    print(f"# retarget hold: least {where[0]:.2f} % from {where[1]} MHz times {where[3]}, band {where[2]}, "
          f"{where[4].replace('_', ' ')}")
    print(f"# hold window vdd/4 to 3 vdd/4 ({low:.3f} to {high:.3f} V), band chosen at vdd/2, targets "
          f"400 to 800 MHz every 5 MHz, ring loaded by the divider level's input stage and outbuf into "
          f"the clock-tree root")
    print(f"hold_pct = {figure:.2f}")
    print(f"hold_retarget_pct = {retarget:.2f}")

    # tuning pole at the bias taps
    found = pole_job.result()
    for level, per_node in zip(("vdd/4", "vdd/2", "3 vdd/4"), found):
        print(f"# tuning pole at {level}: " + ", ".join(
            f"{node} {pole / 1e6:.1f} MHz" for node, pole in zip(TUNING_NODES, per_node)))
    print(f"pole_mhz = {min(min(per_node) for per_node in found) / 1e6:.1f}")

    # fixed bias settling
    after_en, after_step, finals = settle_job.result()
    print(f"# fixed current {finals['before'] * 1e6:.3f} uA at band {SETTLE_BAND}, "
          f"{finals['after'] * 1e6:.3f} uA at band {SETTLE_BAND + 1} (operating point)")
    for at, error in zip(AFTER_EN, after_en):
        print(f"# fixed current error {at * 1e6:.1f} us after en: {error:.4f} %")
    print(f"# fixed current error {AFTER_STEP * 1e9:.0f} ns after a step to band {SETTLE_BAND + 1}: "
          f"{after_step:.4f} %")
    print(f"settle_en_pct = {after_en[0]:.4f}")
    print(f"settle_step_pct = {after_step:.4f}")
    print("# ngspice cpu s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in CPU.items())
          + f"; all {sum(CPU.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
