#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py : supply power of the locked loop at 800 MHz
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import duty         # noqa: E402
import dutycycle    # noqa: E402
import supplypower  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

REF_PERIOD   = 20e-9
REF_EDGE     = 200e-12
MODULUS      = 16
TARGET       = MODULUS / REF_PERIOD
TOLERANCE    = 0.002       # open-loop tuning of the preset
REF_HOLD     = 80e-9       # ref held low while the ring and divider start
PRERUN_STOP  = REF_HOLD + 60e-9
SETTLE       = 10          # reference cycles from the first ref edge
CYCLES       = 20          # reference cycles averaged
STEP         = 20e-12
CODES        = {"trim": (8, 4), "icp": (2, 3), "psel": (0, 2), "p": (MODULUS, 5)}

# supply of each analog block, then the loads that are not the IP's
BLOCKS = ("refbuf", "pfdcp", "vco", "divider", "bias", "outbuf")
APART  = ("root", "logic")

# filter nodes that hold charge, for the preset .ic
LPF_NODES = ("cpout", "vctrl", "xlpf.zero")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def loop_deck(env, band, preset, ref_delay, pump_on, stop, name):
    lines = [f"* power bench, closed loop at N = {MODULUS}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {env['cells']}",
             f".include {env['divider']}",
             "",
             "* one supply a block, clock-tree root and logic loads apart"]
    for block in BLOCKS + APART:
        lines.append(f"vdd_{block:<8} s_{block:<8} 0  {{vdd}}")
    lines += ["vhi          hi         0  {vdd}",
              "vlo          lo         0  0",
              "",
              "* reference, 200 ps edges through 50 Ohm",
              f"vref  ref_src 0  pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3g} {REF_EDGE:.3g} "
              f"{REF_PERIOD / 2 - REF_EDGE:.4g} {REF_PERIOD:.4g})",
              "rref  ref_src ref_in 50",
              "",
              "* static codes, modulator idle at p = 16"]
    codes = dict(CODES, band=(band, 4))
    for name_code, (value, width) in codes.items():
        for bit in range(width - 1, -1, -1):
            lines.append(f"r{name_code}{bit}  {name_code}{bit}  {'hi' if (value >> bit) & 1 else 'lo'}  1k")
    lines += ["rcal     cal     lo  1k",
              "rpreset  preset  lo  1k",
              "ven   en_src   0  {vdd}",
              "ren   en_src   en 1k",
              f"vpump pump_src 0  pwl(0 0 {pump_on:.6e} 0 {pump_on + 200e-12:.6e} {{vdd}})",
              "rpump pump_src pump_en 1k",
              "",
              "* analog blocks, connected as in pll_core",
              "xrefbuf   ref_in ref s_refbuf 0  refbuf",
              "xbias     en iref vlo vmid vhi s_bias 0  bias",
              "xpfdcp    ref div_out trim3 trim2 trim1 trim0 icp2 icp1 icp0 cal pump_en iref",
              "+         cpout early s_pfdcp 0  pfdcp",
              "xlpf      cpout vctrl preset psel1 psel0 vlo vmid vhi 0  lpf",
              "xvco      vctrl vlo band3 band2 band1 band0 en vco_out s_vco 0  vco",
              ".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0",
              "xdivider  vco_out p4 p3 p2 p1 p0 div_out s_divider 0  divider",
              "xoutbuf   vco_out clk_out s_outbuf 0  outbuf",
              "",
              "* clock-tree root",
              "xroot     clk_out 0 0 s_root s_root root  sky130_fd_sc_hd__clkbuf_16",
              f"croute    clk_out 0  {duty.ROUTE:.4g}",
              "croot     root    0  50f",
              "",
              "* logic clock pins on ref and div_out, early synchroniser",
              "cw_ref      ref      0  20f",
              "cw_div_out  div_out  0  20f",
              "cw_early    early    0  5f",
              "xsync  early 0 0 s_logic s_logic early_b  sky130_fd_sc_hd__inv_1"]
    for index in range(4):
        lines += [f"xref_flop{index}  ref     0 s_logic 0 0 s_logic s_logic ref_q{index}  "
                  "sky130_fd_sc_hd__dfrtp_1",
                  f"xdiv_flop{index}  div_out 0 s_logic 0 0 s_logic s_logic div_q{index}  "
                  "sky130_fd_sc_hd__dfrtp_1"]

    supplies = " ".join(f"vdd_{block}#branch" for block in BLOCKS + APART)
    currents = " ".join(f"i(vdd_{block})" for block in BLOCKS + APART)
    lines += ["",
              "* filter preset at the level tuned open loop",
              ".ic " + " ".join(f"v({node})={preset:.4f}" for node in LPF_NODES),
              ".option method=trap klu bypass=0",
              f".save v(ref_src) v(ref) v(div_out) v(clk_out) v(vctrl) {supplies}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {STEP:.4g}",
              f"wrdata {name}_edges.txt v(ref_src) v(ref) v(div_out) v(clk_out) v(vctrl)",
              f"wrdata {name}_supplies.txt {currents}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def edges(env, name, vdd):
    time, traces = dutycycle.read_traces(env["dir"] / f"{name}_edges.txt",
                                         ["v(ref_src)", "v(ref)", "v(div_out)", "v(clk_out)", "v(vctrl)"])
    found = {key: dutycycle.crossings(time, traces[f"v({key})"], vdd / 2, "rise")
             for key in ("ref_src", "ref", "div_out", "clk_out")}
    return time, traces, found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    env = duty.environment()
    vdd = env["vdd"]
    cpu = {}

    # band and filter level for 800 MHz, ring loaded as in the loop
    ring = duty.Ring(env)
    band, readings = dutycycle.nearest_band(lambda code: ring.run(code, vdd / 2)["hertz"],
                                            TARGET, 0, duty.BAND_RATIO, duty.BAND_TRIALS)
    preset, found, _ = dutycycle.tune(lambda value: ring.run(band, value)["hertz"], TARGET,
                                      duty.WINDOW_EDGE, vdd - duty.WINDOW_EDGE, vdd / 2,
                                      readings[band], duty.SLOPE_GUESS * readings[band],
                                      TOLERANCE, duty.TUNE_STEPS)
    cpu["tuning"] = ring.cpu
    print(f"# band {band}, preset {preset:.4f} V, {found / 1e6:.2f} MHz open loop")

    # pre-run with the pump off, for the refbuf delay and the div_out edges
    text = loop_deck(env, band, preset, REF_HOLD + 1e-9, PRERUN_STOP + 1e-9, PRERUN_STOP, "prerun")
    _, cpu["prerun"] = duty.simulate(env, "prerun", text)
    _, _, pre = edges(env, "prerun", vdd)
    sources = pre["ref_src"][pre["ref_src"] > REF_HOLD]
    buffered = pre["ref"][pre["ref"] > REF_HOLD]
    fb = pre["div_out"][pre["div_out"] > REF_HOLD + 20e-9]
    if sources.size < 2 or buffered.size < 2 or fb.size < 1:
        raise duty.BenchError("pre-run: ref or div_out does not toggle")
    refbuf_delay = float(np.median(buffered[:2] - sources[:2]))
    if not 0 < refbuf_delay < 2e-9:
        raise duty.BenchError(f"pre-run: refbuf delay {refbuf_delay * 1e9:.2f} ns is implausible")

    # ref placed on the first div_out edge after the hold, pump on after it
    aligned = float(fb[0])
    ref_delay = aligned - refbuf_delay - REF_EDGE / 2
    while ref_delay - REF_PERIOD > REF_HOLD:
        ref_delay -= REF_PERIOD
    first_ref = ref_delay + REF_EDGE / 2 + refbuf_delay
    pump_on = first_ref + 5e-9
    begin = first_ref + SETTLE * REF_PERIOD
    stop = begin + CYCLES * REF_PERIOD + 1e-9
    text = loop_deck(env, band, preset, ref_delay, pump_on, stop, "loop")
    _, cpu["loop"] = duty.simulate(env, "loop", text)

    # lock over the window: clk_out frequency and detector phase error
    time, traces, main = edges(env, "loop", vdd)
    end = begin + CYCLES * REF_PERIOD
    ref = main["ref"][(main["ref"] >= begin - 1e-9) & (main["ref"] < end)]
    fb = main["div_out"][(main["div_out"] >= begin - 5e-9) & (main["div_out"] < end + 5e-9)]
    if ref.size < CYCLES or fb.size < CYCLES:
        raise duty.BenchError("loop: ref or div_out stops in the window")
    errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    clock = main["clk_out"][(main["clk_out"] >= begin) & (main["clk_out"] <= end)]
    hertz = (clock.size - 1) / (clock[-1] - clock[0])
    inside = (time >= begin) & (time <= end)
    print(f"# window {begin * 1e9:.1f} to {end * 1e9:.1f} ns, {CYCLES} reference cycles after "
          f"{SETTLE}; phase error {errors.min() * 1e9:.3f} to {errors.max() * 1e9:.3f} ns, "
          f"vctrl {traces['v(vctrl)'][inside].mean():.4f} V")

    # supply power of each block over the window
    time, currents = dutycycle.read_traces(env["dir"] / "loop_supplies.txt",
                                           [f"i(vdd_{block})" for block in BLOCKS + APART])
    power = {block: supplypower.average_power(time, -currents[f"i(vdd_{block})"], vdd, begin,
                                              REF_PERIOD, CYCLES)
             for block in BLOCKS + APART}
    halves = [sum(supplypower.average_power(time, -currents[f"i(vdd_{block})"], vdd,
                                            begin + half * CYCLES // 2 * REF_PERIOD, REF_PERIOD,
                                            CYCLES // 2) for block in BLOCKS)
              for half in (0, 1)]
    for block in BLOCKS:
        print(f"# {block:<8} {power[block] * 1e3:8.4f} mW")
    print("# lpf      no supply pin: its preset decode runs from the preset line and vhi, "
          "inside the bias figure")
    print(f"# apart: clock-tree root (clkbuf_16) {power['root'] * 1e3:.4f} mW, "
          f"logic loads {power['logic'] * 1e3:.4f} mW")
    print(f"# analog blocks over the first and second {CYCLES // 2} cycles: "
          f"{halves[0] * 1e3:.4f} and {halves[1] * 1e3:.4f} mW")
    print("# ngspice cpu s: " + ", ".join(f"{key} {value:.0f}" for key, value in cpu.items())
          + f"; all {sum(cpu.values()):.0f}")
    print(f"clk_mhz = {hertz / 1e6:.3f}")
    print(f"phase_error_ns = {float(np.mean(errors)) * 1e9:.4f}")
    for block in BLOCKS:
        print(f"{block}_mw = {power[block] * 1e3:.4f}")
    print(f"root_mw = {power['root'] * 1e3:.4f}")
    print(f"total_mw = {sum(power[block] for block in BLOCKS) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (duty.BenchError, dutycycle.MeasurementError, dutycycle.TuningError,
            supplypower.PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
