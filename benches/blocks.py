#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py : bias, lpf and refbuf characterisation at one corner
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REF_PERIOD  = 20e-9      # 50 MHz reference
REF_EDGE    = 200e-12
REF_SOURCE  = 50         # Ohm
REF_CYCLES  = 12
LOGIC_WIRE  = 20e-15     # ref wire to the logic clock pins
PFD_INPUT   = 4e-15      # pfdcp ref input
VCO_INPUT   = 50e-15     # vctrl load assumed by C3
PRESET_BAND = 0.02       # V, preset settled within this of its tap
FIT_LIMIT   = 2.0        # %, largest admittance misfit of the lpf model


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("unset: " + " ".join(missing))
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise BenchError(f"{cells}: no such file")
    return header, netlist, folder, cells


def supply(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.M)
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error|fatal|failed|singular|aborted", text, re.I | re.M):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return text


def measures(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise BenchError(f"measure {name} missing")
        values[name] = float(match.group(1))
    return values


def only_trace(path):
    traces = waveform.read(path)
    if len(traces) != 1:
        raise BenchError(f"{path}: expected one trace")
    return next(iter(traces.values()))


def deck_head(title, header, netlist, cells=None):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if cells:
        lines.append(f".include {cells}")
    return "\n".join(lines) + "\n"


CONTROL = """.control
set num_threads=1
option method=trap
{body}
.endc
.end
"""


# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

def bench_bias(header, netlist, folder, vdd):
    # Supply ramps up in 1 us to test start-up, then en drops and returns
    deck = deck_head("bias start-up, power-down and output", header, netlist) + f"""
vsupply vdd 0 pwl(0 0 1u {{vdd}})
ven     en_src 0 pwl(0 0 1u {{vdd}} 40u {{vdd}} 40.1u 0 50u 0 50.1u {{vdd}})
ren     en_src en 1k
xbias   en iref vlo vmid vhi vdd 0 bias
vsense  iref load 0
xload   load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvlo    vlo 0 10f
cvmid   vmid 0 10f
cvhi    vhi 0 10f
""" + CONTROL.format(body=f"""tran 10n 80u
meas tran iref_on   avg i(vsense)  from=35u to=39.9u
meas tran vlo_on    avg v(vlo)     from=35u to=39.9u
meas tran vmid_on   avg v(vmid)    from=35u to=39.9u
meas tran vhi_on    avg v(vhi)     from=35u to=39.9u
meas tran supply_on avg i(vsupply) from=35u to=39.9u
meas tran iref_off  avg i(vsense)  from=48u to=49.9u
meas tran vmid_off  avg v(vmid)    from=48u to=49.9u
meas tran vhi_off   avg v(vhi)     from=48u to=49.9u
meas tran iref_back avg i(vsense)  from=75u to=79.9u
meas tran load_v    avg v(load)    from=35u to=39.9u
set wr_singlescale
set wr_vecnames
wrdata bias.txt i(vsense)
""")
    names = ("iref_on", "vlo_on", "vmid_on", "vhi_on", "supply_on", "iref_off", "vmid_off", "vhi_off",
             "iref_back", "load_v")
    found = measures(simulate(folder, "bias", deck), names)
    time, current = only_trace(folder / "bias.txt")
    target = 0.99 * found["iref_on"]
    start = [t for t in waveform.crossings(time, current, target, "rise") if t < 40e-6]
    back = [t for t in waveform.crossings(time, current, target, "rise") if t > 50e-6]
    if not start or not back:
        raise BenchError("bias: iref never reaches 99 % of its final value")
    found["start_at"], found["back_at"] = start[-1], back[-1]
    if abs(found["iref_back"] - found["iref_on"]) > 0.01 * abs(found["iref_on"]):
        raise BenchError("bias: iref differs after en returns")
    return {
        "iref_ua":          found["iref_on"] * 1e6,
        "vlo_v":            found["vlo_on"],
        "vmid_v":           found["vmid_on"],
        "vhi_v":            found["vhi_on"],
        "vlo_share_pct":    100 * found["vlo_on"] / vdd,
        "vmid_share_pct":   100 * found["vmid_on"] / vdd,
        "vhi_share_pct":    100 * found["vhi_on"] / vdd,
        "bias_power_uw":    -found["supply_on"] * vdd * 1e6,
        "iref_off_na":      found["iref_off"] * 1e9,
        "vmid_off_v":       found["vmid_off"],
        "vhi_off_v":        found["vhi_off"],
        "bias_start_us":    found["start_at"] * 1e6,
        "bias_restart_us":  (found["back_at"] - 50.05e-6) * 1e6,
        "iref_load_v":      found["load_v"],
    }


# ------------------------------------------------------------------------------
# lpf: network values
# ------------------------------------------------------------------------------

def frequencies(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def fit_zero(points, r3):
    """Fit Y - 1/R3 = jwC1 + jwC2 / (1 + jw tau) by least squares.

    tau is searched on a log grid and refined by golden section; C1 and C2
    are linear for a given tau.
    """
    def solve(tau):
        # Rows scaled by the admittance, so the fit weighs relative error alike at
        # every frequency. Scaling each row by its own norm instead let the tiny
        # real part of the C2 branch outweigh the rest.
        scaled = []
        for frequency, admittance in points:
            w = 2 * math.pi * frequency
            remainder = admittance - 1 / r3
            a = 1j * w
            b = 1j * w / (1 + 1j * w * tau)
            norm = abs(admittance)
            scaled += [(a.real / norm, b.real / norm, remainder.real / norm),
                       (a.imag / norm, b.imag / norm, remainder.imag / norm)]
        sxx = sum(x * x for x, _, _ in scaled)
        sxy = sum(x * y for x, y, _ in scaled)
        syy = sum(y * y for _, y, _ in scaled)
        sxz = sum(x * z for x, _, z in scaled)
        syz = sum(y * z for _, y, z in scaled)
        determinant = sxx * syy - sxy * sxy
        if determinant == 0:
            raise BenchError("lpf fit: singular")
        c1 = (sxz * syy - syz * sxy) / determinant
        c2 = (syz * sxx - sxz * sxy) / determinant
        error = 0.0
        for frequency, admittance in points:
            w = 2 * math.pi * frequency
            model = 1 / r3 + 1j * w * c1 + 1j * w * c2 / (1 + 1j * w * tau)
            error = max(error, abs(model - admittance) / abs(admittance))
        return error, c1, c2

    grid = [10 ** (-10 + k / 20) for k in range(100)]
    best = min(grid, key=lambda tau: solve(tau)[0])
    low, high = best / 10 ** 0.05, best * 10 ** 0.05
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    tau = (low + high) / 2
    error, c1, c2 = solve(tau)
    return c1, tau / c2, c2, error * 100


def bench_lpf_network(header, netlist, folder, vdd):
    # vctrl and vmid held by sources, so each is an AC ground in turn
    sweep = frequencies(1e3, 100e6, 10)
    deck = deck_head("lpf admittance", header, netlist) + f"""
.param vcentre={{vdd/2}}
vcpout  cpout 0 dc {{vcentre}} ac 1
vvctrl  vctrl 0 dc {{vcentre}}
vmid    vmid  0 dc {{vcentre}}
vlo     vlo   0 dc {{vdd/4}}
vhi     vhi   0 dc {{0.75*vdd}}
vpreset preset 0 0
xlpf    cpout vctrl preset 0 0 vlo vmid vhi 0 lpf

vcpout3  cpout3 0 dc {{vcentre}}
vvctrl3  vctrl3 0 dc {{vcentre}} ac 1
vmid3    vmid3  0 dc {{vcentre}}
xlpf3    cpout3 vctrl3 preset 0 0 vlo vmid3 vhi 0 lpf
""" + CONTROL.format(body=f"""ac dec 10 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata lpf_ac.txt real(i(vcpout)) imag(i(vcpout)) real(i(vvctrl3)) imag(i(vvctrl3))
""")
    simulate(folder, "lpf_ac", deck)
    traces = waveform.read(folder / "lpf_ac.txt")
    columns = list(traces.values())
    if len(columns) != 4:
        raise BenchError("lpf_ac.txt: expected four traces")
    frequency = columns[0][0]
    if len(frequency) != len(sweep):
        raise BenchError(f"lpf_ac.txt: {len(frequency)} points, expected {len(sweep)}")

    # Source currents flow out of the network, hence the sign
    y_cpout = [-complex(re_, im_) for re_, im_ in zip(columns[0][1], columns[1][1])]
    y_vctrl = [-complex(re_, im_) for re_, im_ in zip(columns[2][1], columns[3][1])]

    r3 = 1 / y_vctrl[0].real
    index_1mhz = min(range(len(frequency)), key=lambda k: abs(frequency[k] - 1e6))
    c3 = y_vctrl[index_1mhz].imag / (2 * math.pi * frequency[index_1mhz])

    # Fit below 50 MHz, where the poly's own capacitance is still negligible
    points = [(f, y) for f, y in zip(frequency, y_cpout) if f <= 50e6]
    c1, r2, c2, misfit = fit_zero(points, r3)
    if misfit > FIT_LIMIT:
        raise BenchError(f"lpf fit misfit {misfit:.2f} % over {FIT_LIMIT} %")

    zero_hz = 1 / (2 * math.pi * r2 * c2)
    return {
        "lpf_c1_pf":        c1 * 1e12,
        "lpf_r2_kohm":      r2 * 1e-3,
        "lpf_c2_pf":        c2 * 1e12,
        "lpf_r3_kohm":      r3 * 1e-3,
        "lpf_c3_pf":        c3 * 1e12,
        "lpf_c3_vco_pf":    (c3 + VCO_INPUT) * 1e12,
        "lpf_zero_khz":     zero_hz * 1e-3,
        "lpf_fit_err_pct":  misfit,
    }


# ------------------------------------------------------------------------------
# lpf: preset with the bias block as source
# ------------------------------------------------------------------------------

# psel code, tap and the window edge that each preset starts from
PRESETS = {
    "lo":  (1, "vlo",  "high"),
    "mid": (0, "vmid", "low"),
    "hi":  (2, "vhi",  "low"),
    "mid11": (3, "vmid", "high"),
}


def bench_lpf_preset(header, netlist, folder, vdd):
    results = {}
    edges = {"low": 0.40, "high": vdd - 0.40}
    for label, (code, tap, side) in PRESETS.items():
        start = edges[side]
        psel = {bit: "{vdd}" if (code >> bit) & 1 else "0" for bit in (1, 0)}
        # The filter starts at a window edge and holds it until preset rises at 2 us
        deck = deck_head(f"lpf preset to {tap}, psel {code:02b}, from the {side} window edge",
                         header, netlist) + f"""
vsupply vdd 0 {{vdd}}
xbias   vdd iref vlo vmid vhi vdd 0 bias
vsense  iref load 0
xload   load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpreset preset_src 0 pwl(0 0 2u 0 2.0001u {{vdd}} 8u {{vdd}} 8.0001u 0)
rpreset preset_src preset 1k
vpsel1  psel1_src 0 {psel[1]}
rpsel1  psel1_src psel1 1k
vpsel0  psel0_src 0 {psel[0]}
rpsel0  psel0_src psel0 1k
xlpf    cpout vctrl preset psel1 psel0 vlo vmid vhi 0 lpf
cvco    vctrl 0 {VCO_INPUT}
.ic v(cpout)={start} v(vctrl)={start} v(xlpf.zero)={start}
""" + CONTROL.format(body=f"""tran 2n 10u
meas tran final   avg v({tap})  from=7u to=7.9u
meas tran reached avg v(vctrl)  from=7u to=7.9u
meas tran held    avg v(vctrl)  from=9.5u to=10u
meas tran iref_before avg i(vsense) from=1u to=1.9u
meas tran iref_low    min i(vsense) from=2u to=8u
meas tran iref_high   max i(vsense) from=2u to=8u
set wr_singlescale
set wr_vecnames
wrdata lpf_preset_{label}.txt v(vctrl)
""")
        names = ("final", "reached", "held", "iref_before", "iref_low", "iref_high")
        found = measures(simulate(folder, f"lpf_preset_{label}", deck), names)
        time, vctrl = only_trace(folder / f"lpf_preset_{label}.txt")
        outside = [t for t, v in zip(time, vctrl)
                   if 2e-6 <= t <= 8e-6 and abs(v - found["final"]) > PRESET_BAND]
        if not outside or outside[-1] > 7e-6:
            raise BenchError(f"lpf preset {label}: no settling seen before 7 us")
        found["settled"] = outside[-1]
        results[label] = found

    figures = {}
    for label, found in results.items():
        figures[f"lpf_preset_{label}_v"] = found["reached"]
        figures[f"lpf_preset_{label}_share_pct"] = 100 * found["reached"] / vdd
        figures[f"lpf_preset_{label}_us"] = (found["settled"] - 2e-6) * 1e6
    figures["lpf_preset_us"] = max(figures[f"lpf_preset_{label}_us"] for label in results)
    figures["lpf_release_step_mv"] = 1e3 * max(abs(found["held"] - found["reached"])
                                               for found in results.values())
    figures["lpf_preset_iref_dev_pct"] = 100 * max(
        max(abs(found["iref_low"] - found["iref_before"]), abs(found["iref_high"] - found["iref_before"]))
        / abs(found["iref_before"]) for found in results.values())
    return figures


# ------------------------------------------------------------------------------
# refbuf
# ------------------------------------------------------------------------------

def bench_refbuf(header, netlist, folder, cells, vdd):
    rise = REF_EDGE / 0.8        # 10-90 % of a linear ramp
    high = REF_PERIOD / 2 - rise
    stop = REF_CYCLES * REF_PERIOD
    flops = "\n".join(
        f"xflop{k}  ref 0 vdd 0 0 vdd vdd q{k} sky130_fd_sc_hd__dfrtp_1" for k in range(4))
    deck = deck_head("refbuf duty, delay and power", header, netlist, cells) + f"""
vsupply vdd    0 {{vdd}}
vbuffer vbuf   0 {{vdd}}
vsource source 0 pulse(0 {{vdd}} 1n {rise} {rise} {high} {REF_PERIOD})
rsource source ref_in {REF_SOURCE}
xrefbuf ref_in ref vbuf 0 refbuf
cwire   ref 0 {LOGIC_WIRE}
cpfd    ref 0 {PFD_INPUT}
{flops}
""" + CONTROL.format(body=f"""tran {REF_PERIOD / 200} {stop} 0 {REF_PERIOD / 200}
meas tran buffer_supply avg i(vbuffer) from={4 * REF_PERIOD} to={stop - REF_PERIOD}
set wr_singlescale
set wr_vecnames
wrdata refbuf.txt v(ref_in) v(ref)
""")
    found = measures(simulate(folder, "refbuf", deck), ("buffer_supply",))
    traces = waveform.read(folder / "refbuf.txt")
    for name in ("v(ref_in)", "v(ref)"):
        if name not in traces:
            raise BenchError(f"refbuf.txt: no {name}")
    time, source = traces["v(ref_in)"]
    _, output = traces["v(ref)"]
    window = dict(start=4 * REF_PERIOD, stop=stop - REF_PERIOD / 4)
    middle = vdd / 2

    duty = waveform.duty(time, output, middle, **window)
    period = waveform.period(time, output, middle, **window)
    rise_delay = waveform.delay(time, source, output, middle, middle, "rise", **window)
    fall_delay = waveform.delay(time, source, output, middle, middle, "fall", **window)
    return {
        "refbuf_duty_pct":        duty,
        "refbuf_period_ns":       period * 1e9,
        "refbuf_delay_ps":        rise_delay * 1e12,
        "refbuf_delay_fall_ps":   fall_delay * 1e12,
        "refbuf_power_uw":        -found["buffer_supply"] * vdd * 1e6,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, cells = environment()
        vdd = supply(header)
        figures = {}
        figures.update(bench_bias(header, netlist, folder, vdd))
        figures.update(bench_lpf_network(header, netlist, folder, vdd))
        figures.update(bench_lpf_preset(header, netlist, folder, vdd))
        figures.update(bench_refbuf(header, netlist, folder, cells, vdd))
        figures["iref_r2_v"] = figures["iref_ua"] * 1e-6 * figures["lpf_r2_kohm"] * 1e3
    except (BenchError, waveform.WaveformError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"blocks: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
