# ------------------------------------------------------------------------------
# test_noise.py : known-answer tests of benches/noise.py
# ------------------------------------------------------------------------------

import json
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"

VDD    = 1.8
F0     = 400e6
PERIOD = 1 / F0
CHARGE = 1e-15


# ------------------------------------------------------------------------------
# Synthetic kicked ring
# ------------------------------------------------------------------------------

def known_sensitivity(phase):
    """Ring-like sensitivity in rad/C: negative on the fall, positive on the rise."""
    return 1e13 * (-np.sin(2 * np.pi * phase) + 0.3 * np.cos(4 * np.pi * phase) + 0.05)


def kicked_ring(phases, spacing=2, settle=4, steps_a_cycle=200, disturb=0.0, drift=0.0):
    """A kicked ring and its twin: three sine nodes 120 degrees apart each.

    Kicks sit in slots near the given phases; the kicked ring's phase jumps by
    h(x) q, x being the kick's phase in the waveform as already shifted.
    disturb adds a decaying phase error for half a cycle after each kick,
    which the fit must leave out; drift a slow frequency change that both
    rings share. Returns the time, both rings, the kicks and their phases.
    """
    first = settle * PERIOD
    kicks = first + PERIOD * (spacing * np.arange(len(phases)) + np.asarray(phases))
    stop = kicks[-1] + (spacing + 0.5) * PERIOD

    def common(t):
        return 2 * np.pi * F0 * t * (1 + drift * t / stop)

    true_phases, jumps, total = [], [], 0.0
    for kick in kicks:
        x = np.mod((common(kick) + total) / (2 * np.pi), 1.0)
        true_phases.append(x)
        jumps.append(known_sensitivity(x) * CHARGE)
        total += jumps[-1]

    time = np.arange(0, stop, PERIOD / steps_a_cycle)
    phase = np.zeros_like(time)
    for kick, jump in zip(kicks, jumps):
        after = time > kick
        phase[after] += jump
        if disturb:
            since = time[after] - kick
            phase[after] += disturb * np.exp(-since / (0.1 * PERIOD))
    rings = []
    for extra in (phase, 0.0):
        rings.append({node: VDD / 2 + 0.8 * np.sin(common(time) + extra - 2 * np.pi * index / 3)
                      for index, node in enumerate(noise.RING_NODES)})
    return time, rings[0], rings[1], kicks, np.array(true_phases)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10 * PERIOD, 2001)
    values = VDD / 2 + 0.8 * np.sin(2 * np.pi * F0 * time + 0.3)
    rises = noise.crossings(time, values, VDD / 2, "rise")
    falls = noise.crossings(time, values, VDD / 2, "fall")
    offset = 0.3 / (2 * np.pi)
    assert rises == pytest.approx((np.arange(1, 11) - offset) * PERIOD, abs=1e-16)
    assert falls == pytest.approx((np.arange(0, 10) + 0.5 - offset) * PERIOD, abs=1e-16)


def test_crossings_reject_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        noise.crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.5, "up")


def test_sensitivity_of_a_kicked_sine():
    phases = (noise.kick_order(24) + 0.5) / 24
    time, kicked, twin, kicks, true_phases = kicked_ring(phases, disturb=2e-3, drift=3e-3)
    period, found, rad_c, residual = noise.sensitivity(time, kicked, kicks, VDD, twin=twin,
                                                       charge=CHARGE)
    assert period == pytest.approx(PERIOD, rel=5e-3)
    assert found == pytest.approx(true_phases, abs=2e-3)
    assert rad_c == pytest.approx(known_sensitivity(true_phases), rel=5e-3, abs=3e10)
    assert residual < 1e-15


def test_sensitivity_without_twin_fits_the_drift():
    phases = (noise.kick_order(20) + 0.5) / 20
    time, kicked, _, kicks, true_phases = kicked_ring(phases, settle=8, disturb=2e-3, drift=3e-3)
    period, found, rad_c, residual = noise.sensitivity(time, kicked, kicks, VDD, charge=CHARGE)
    assert found == pytest.approx(true_phases, abs=3e-3)
    assert rad_c == pytest.approx(known_sensitivity(true_phases), rel=1e-2, abs=5e10)
    assert residual < 1e-14


def test_sensitivity_sign_follows_the_edges():
    # A kick that makes the edges later is a negative sensitivity.
    phases = (np.arange(24) + 0.5) / 24
    time, kicked, twin, kicks, _ = kicked_ring(phases)
    _, _, rad_c, _ = noise.sensitivity(time, kicked, kicks, VDD, twin=twin, charge=CHARGE)
    falling = np.argmin(np.abs(phases - 0.25 - 0.5 / 24))
    assert rad_c[falling] < -5e12
    # kicked and twin swapped gives the opposite sign
    _, _, swapped, _ = noise.sensitivity(time, twin, kicks, VDD, twin=kicked, charge=CHARGE)
    assert swapped[falling] > 5e12
    _, _, alone, _ = noise.sensitivity(time, kicked, kicks, VDD, charge=CHARGE)
    assert alone[falling] < -5e12


def test_kicks_without_clean_edges_fail():
    phases = (np.arange(8) + 0.5) / 8
    time, kicked, twin, kicks, _ = kicked_ring(phases)
    moved = [noise.crossings(time, kicked["ring1"], VDD / 2, "rise")]
    still = [noise.crossings(time, twin["ring1"], VDD / 2, "rise")]
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(moved, kicks, PERIOD, twin=still, guard=1.9)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(moved, kicks, PERIOD, guard=1.9)


def test_missing_edge_fails():
    phases = (np.arange(8) + 0.5) / 8
    time, kicked, twin, kicks, _ = kicked_ring(phases)
    moved = [noise.crossings(time, kicked["ring1"], VDD / 2, "rise")]
    still = [noise.crossings(time, twin["ring1"], VDD / 2, "rise")]
    still[0][10] += 0.5 * PERIOD
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(moved, kicks, PERIOD, twin=still)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps([np.delete(moved[0], 12)], kicks, PERIOD)


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

POINTS = 64
GRID = (np.arange(POINTS) + 0.5) / POINTS


def test_white_combination_by_hand():
    # h = +H on the first half, -H on the second; white S on the first half only
    h = np.where(GRID < 0.5, 2e12, -2e12)
    white = np.where(GRID < 0.5, 4e-23, 0.0)
    a2, a3 = noise.ring_phase_noise(GRID, h, white, {})
    assert a2 == pytest.approx(3 * (2e12) ** 2 * 4e-23 * 0.5 / (4 * math.pi ** 2), rel=1e-12)
    assert a3 == 0


def test_flicker_sources_do_not_cancel():
    # Two sources on opposite halves of a sign-changing h: each adds, neither cancels.
    h = np.where(GRID < 0.5, 2e12, -2e12)
    first = np.where(GRID < 0.5, 1e-16, 0.0)
    second = np.where(GRID < 0.5, 0.0, 4e-16)
    _, a3 = noise.ring_phase_noise(GRID, h, np.zeros(POINTS), {"n": first, "p": second})
    expected = 3 / (4 * math.pi ** 2) * ((2e12 * 1e-8 / 2) ** 2 + (2e12 * 2e-8 / 2) ** 2)
    assert a3 == pytest.approx(expected, rel=1e-12)

    # one source over the whole cycle cancels in a symmetric h
    _, a3 = noise.ring_phase_noise(GRID, h, np.zeros(POINTS), {"both": np.full(POINTS, 1e-16)})
    assert a3 == pytest.approx(0, abs=1e-12 * expected)


def test_combination_interpolates_between_kicks():
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    h = np.array([1.0, 3.0, 1.0, -1.0]) * 1e12
    value = noise.periodic_interp(np.array([0.225, 0.975, 0.05]), phases, h)
    assert value == pytest.approx(np.array([2.0, 0.0, 0.6]) * 1e12, abs=1e-3)


def test_kick_schedule():
    order = noise.kick_order(24)
    assert sorted(order) == list(range(24))
    assert np.all(np.abs(np.diff(order)) >= 11)
    centres, wave = noise.kick_schedule(10e-9, PERIOD, 24, 2, charge=CHARGE)
    assert np.all(np.diff(centres) > 1.4 * PERIOD)
    values = np.array(wave.split(), dtype=float).reshape(-1, 2)
    charge = np.sum(0.5 * (values[1:, 1] + values[:-1, 1]) * np.diff(values[:, 0]))
    assert charge == pytest.approx(24 * CHARGE, rel=1e-4)


def test_combination_rejects_mismatched_flicker():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_noise(GRID, np.ones(POINTS), np.ones(POINTS), {"x": np.ones(10)})


def test_edge_phase_noise():
    assert noise.edge_phase_noise(1e-12, 50e6) == pytest.approx(
        2 * (2 * math.pi * 50e6) ** 2 * 1e-24 / 50e6, rel=1e-12)


# ------------------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------------------

def test_split_noise_of_a_table():
    names, data = noise.read_table(CASES / "noise_table.txt")
    white, flicker = noise.split_noise(names, data[0], "xring", 1 / 100.0)
    # parts of xnswitch1 (2e-10, 1e-10 V/rtHz) and the resistor's thermal part (3e-10)
    assert white == pytest.approx((2e-10 ** 2 + 3e-10 ** 2) / 100, rel=1e-9)
    assert list(flicker) == ["onoise.m.xring.xnswitch1.msky130_fd_pr__nfet_01v8.1overf"]
    assert flicker[list(flicker)[0]] == pytest.approx(1e-10 ** 2 / 100, rel=1e-9)


def test_split_noise_needs_the_instance():
    names, data = noise.read_table(CASES / "noise_table.txt")
    with pytest.raises(noise.NoiseError):
        noise.split_noise(names, data[0], "xpfdcp")


def test_split_noise_leaves_out_a_quiet_nan_drain_generator():
    # x1's drain-current generator is NaN, as ngspice gives it for an 8 um
    # nfet at zero drain-source voltage; its drain and source resistance
    # generators reach the output at 1e-62 V^2/Hz against a total of 5e-20
    names, data = noise.read_table(CASES / "noise_table_nan_quiet.txt")
    white, flicker = noise.split_noise(names, data[0], "xpfdcp")
    assert white == pytest.approx(2e-10 ** 2, rel=1e-9)
    assert sorted(flicker) == sorted(name for name in names if name.endswith("1overf"))
    assert flicker["onoise.m.xpfdcp.x2.msky130_fd_pr__nfet_01v8.1overf"] == pytest.approx(1e-20, rel=1e-9)


def test_split_noise_refuses_a_nan_drain_generator_that_reaches_the_output():
    # the same NaN, but x1's drain resistance reaches the output at 1e-20
    names, data = noise.read_table(CASES / "noise_table_nan_loud.txt")
    with pytest.raises(noise.NoiseError):
        noise.split_noise(names, data[0], "xpfdcp")


def test_read_table_refuses_nan_outside_a_drain_generator():
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / "noise_table_nan_flicker.txt")


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "noise_table_ragged.txt",
                                  "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name)


def test_devices_of_a_table():
    names, data = noise.read_table(CASES / "noise_table.txt")
    devices = noise.device_noise(names, data[0], "xring", 1 / 100.0)
    assert sorted(devices) == ["xnswitch1", "xrdegen"]
    assert devices["xnswitch1"] == pytest.approx((2e-10 ** 2 / 100, 1e-10 ** 2 / 100), rel=1e-9)
    assert devices["xrdegen"] == pytest.approx((3e-10 ** 2 / 100, 0.0), rel=1e-9)
    # a sensed resistor's own generators give way to its 4kT/R
    devices = noise.device_noise(names, data[0], "xring", 1 / 100.0, skip={"xrdegen"})
    assert sorted(devices) == ["xnswitch1"]


def test_generator_device():
    assert noise.generator_device("onoise.m.xring.xpref_off.msky130_fd_pr__pfet_01v8.1overf",
                                  "xring") == "xpref_off"
    assert noise.generator_device("onoise_r.xring.xrdegen.x0.rend1", "xring") == "xrdegen"
    assert noise.generator_device("onoise_rsense", "xring") is None


def test_pulse_widths():
    time = np.linspace(0, 100e-9, 10001)
    values = np.where((time % 20e-9 > 5e-9) & (time % 20e-9 < 5.35e-9), VDD, 0.0)
    widths = noise.pulse_widths(time, values, VDD / 2, 10e-9)
    assert widths == pytest.approx(np.full(widths.size, 0.35e-9), abs=2e-11)
    with pytest.raises(noise.NoiseError):
        noise.pulse_widths(time, values, VDD / 2, 90e-9)


# ------------------------------------------------------------------------------
# Bias node gains
# ------------------------------------------------------------------------------

def test_node_gains_of_a_known_ring():
    # A current into nbias moves pbias the other way through its mirror; one
    # into pbias moves pbias alone. The frequency follows both nodes.
    gain_n, gain_p = 2.987e9, -0.563e9
    volts = np.array([[0.600, 0.900], [0.610, 0.894],
                      [0.605, 0.895], [0.605, 0.911]])
    freq = 4.15e8 + volts @ np.array([gain_n, gain_p])
    assert noise.node_gains(volts, freq) == pytest.approx([gain_n, gain_p], rel=1e-9)

    # the pbias mirror's noise moves pbias only: a full-gain weighting reads
    # (2987/563)^2 = 28 times its power
    found = noise.node_gains(volts, freq)
    assert (gain_n / found[1]) ** 2 == pytest.approx(28.15, rel=1e-3)


def test_node_gains_refuse_a_node_that_does_not_move():
    volts = np.array([[0.600, 0.900], [0.6001, 0.8999],
                      [0.605, 0.895], [0.605, 0.911]])
    with pytest.raises(noise.NoiseError):
        noise.node_gains(volts, np.array([4.0e8, 4.1e8, 4.2e8, 4.3e8]))
    with pytest.raises(noise.NoiseError):
        noise.node_gains(volts[:3], np.array([4.0e8, 4.1e8, 4.2e8]))


def test_cycle_mean():
    time = np.linspace(0, 10 * PERIOD, 4001)
    values = 0.6 + 0.05 * np.sin(2 * np.pi * F0 * time)
    assert noise.cycle_mean(time, values, 2 * PERIOD, 7 * PERIOD) == pytest.approx(0.6, abs=1e-7)
    assert noise.cycle_mean(time, 0.6 + time / PERIOD * 1e-3, 0, 4 * PERIOD) == \
        pytest.approx(0.602, rel=1e-9)


def test_parts_add_by_group():
    devices = {name: {"white": 1.0, "flicker": [2.0, 1.0, 0.5]}
               for name in noise.TUNING_DEVICES + sum(noise.BIAS_GROUPS.values(), ())}
    devices["xen_p"] = {"white": 0.25, "flicker": [0.0, 0.0, 0.0]}
    records = [{"name": "xrdegen", "psd": 3.0}, {"name": "xrfloor", "psd": 4.0}]
    parts = noise.group_parts(devices, records)
    assert parts["bias_nbias"]["a2"] == 3.0 and parts["bias_nbias"]["a3"] == 3.0
    assert parts["tuning"]["a2"] == 2.0
    assert parts["bias_other"]["a2"] == 0.25
    assert parts["resistors"]["a2"] == 7.0 and parts["resistors"]["a3"] == 0.0
    assert parts["bias_pbias"]["a3_slope"] == pytest.approx(-0.30103, abs=1e-5)
    del devices["xndiode"]
    with pytest.raises(noise.NoiseError):
        noise.group_parts(devices, records)


def test_l_dbc():
    # white 1e-8 rad^2/Hz at 1 MHz is -83.0 dBc/Hz
    assert noise.l_dbc(1e4, 0.0) == pytest.approx(-83.0103, abs=1e-4)
    assert noise.l_dbc(1e4, 1e10) == pytest.approx(-80.0, abs=1e-3)
    assert noise.l_dbc(1e4, 1e10, offset=1e5) == pytest.approx(10 * math.log10(5.5e-6), abs=1e-9)


# ------------------------------------------------------------------------------
# Resistor noise
# ------------------------------------------------------------------------------

PLAIN = [{"name": "xr", "model": "plain_res", "r0": "a", "r1": "vss"}]


def four_ktr(ohms, temp_c):
    return 4 * 1.380649e-23 * (temp_c + 273.15) * ohms


def test_thermal_noise_of_a_plain_resistor():
    log = (CASES / "noise_resistor_plain.txt").read_text()
    record, = noise.resistor_noise(log, "t_", PLAIN, 27.0)
    assert record["ohms"] == pytest.approx(20e3, rel=1e-9)
    assert record["current_a2_hz"] == pytest.approx(four_ktr(1 / 20e3, 27.0), rel=1e-9)
    # the voltage across it: 4kTR, 18.2 nV/sqrt(Hz) at 27 C
    assert record["psd"] == pytest.approx(four_ktr(20e3, 27.0), rel=1e-9)
    assert math.sqrt(record["psd"]) == pytest.approx(18.2e-9, abs=0.05e-9)
    hot, = noise.resistor_noise(log, "t_", PLAIN, 125.0)
    assert hot["psd"] / record["psd"] == pytest.approx(398.15 / 300.15, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_resistor_garbled.txt", "noise_resistor_idle.txt",
                                  "noise_resistor_twice.txt"])
def test_bad_resistor_probes_fail(name):
    with pytest.raises(noise.NoiseError):
        noise.resistor_noise((CASES / name).read_text(), "t_", PLAIN, 27.0)


def test_missing_resistor_probe_fails():
    log = (CASES / "noise_resistor_plain.txt").read_text()
    with pytest.raises(noise.NoiseError):
        noise.resistor_noise(log, "t_", PLAIN * 2, 27.0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_current_psd(20e3, -300.0)
    with pytest.raises(noise.NoiseError):
        noise.thermal_current_psd(-20e3, 27.0)


PLAIN_NETLIST = """* plain resistor in a sensed block
.subckt plain_res r0 r1 b
r1 r0 r1 20k
.ends plain_res
.subckt block a vss
xr a vss vss plain_res
.ends block
"""


@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_resistor_noise_against_ngspice(temp_c, tmp_path):
    # The bench's sensing and 4kT/R on a plain resistor, which ngspice does
    # make noise for, against ngspice's own figure and 4kTR.
    pattern = re.compile("^plain_res")
    text, resistors = noise.sensed(PLAIN_NETLIST, "block", "block_open", pattern=pattern)
    assert [resistor["name"] for resistor in resistors] == ["xr"]
    (tmp_path / "block.spice").write_text(PLAIN_NETLIST + text)
    probes = noise.resistor_probes("xblock", resistors,
                                   noise.node_voltage("xblock", ["a", "vss"], ["a", "0"]),
                                   "v(a)", "ibias", "t_")
    deck = ["plain resistor", f".include {tmp_path / 'block.spice'}", f".temp {temp_c}",
            "ibias 0 a dc 50u ac 1", "xblock a 0 block_open",
            ".control", "set num_threads=1"] + probes + [
            "noise v(a) ibias lin 1 1e6 1e6 1", "setplot noise1", "print onoise_spectrum",
            ".endc", ".end"]
    log, _ = noise.run_ngspice(tmp_path, "plain", "\n".join(deck) + "\n")
    record, = noise.resistor_noise(log, "t_", resistors, temp_c)
    assert record["ohms"] == pytest.approx(20e3, rel=1e-6)
    assert record["psd"] == pytest.approx(four_ktr(20e3, temp_c), rel=1e-5)
    assert record["psd"] == pytest.approx(abs(noise.printed(log, "onoise_spectrum")) ** 2, rel=1e-5)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

NETLIST = """* test
.subckt vco vctrl en out vdd vss
m1 ring1 ring3 vss vss n
m2 ring2 ring1 vss vss n
m3 ring3 ring2 vss vss n
m4 nbias nbias vss vss n
.ends vco
.subckt pfdcp ref fb icp1 icp0 cpout
+ vdd vss
r1 ref fb 1k
.ends pfdcp
"""


def test_exposed_copy_adds_ports():
    text = noise.exposed(NETLIST, "vco", "vco_open", ("ring1", "nbias"))
    assert text.splitlines()[0] == ".subckt vco_open vctrl en out vdd vss ring1 nbias"
    assert text.splitlines()[-1] == ".ends vco_open"
    with pytest.raises(noise.NoiseError):
        noise.exposed(NETLIST, "vco", "vco_open", ("pbias",))


RESISTOR_NETLIST = """* test
.subckt bias en iref vss
Xr_0 top mid vss sky130_fd_pr__res_high_po_0p35 l=9.08
Xr_1 mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4
m1 iref mid vss vss n
.ends bias
.subckt outer a vss
xinner a vss bias
.ends outer
"""


def test_sensed_copy_splits_each_poly_resistor():
    text, resistors = noise.sensed(RESISTOR_NETLIST, "bias", "bias_open")
    assert [(r["name"], r["r0"], r["r1"]) for r in resistors] == \
        [("xr_0", "top", "mid"), ("xr_1", "mid", "vss")]
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_open en iref vss"
    assert "Xr_0 xr_0_r0 mid vss sky130_fd_pr__res_high_po_0p35 l=9.08" in lines
    assert "vsense_xr_0 top xr_0_r0 0" in lines
    assert "iinject_xr_1 xr_1_r0 vss dc 0 ac 0" in lines
    assert lines[-1] == ".ends bias_open"
    # a resistor one level down can't be sensed from its parent
    with pytest.raises(noise.NoiseError):
        noise.poly_resistors(RESISTOR_NETLIST, "outer")


def test_ports_and_codes():
    ports = noise.ports_of(NETLIST, "pfdcp")
    assert ports == ["ref", "fb", "icp1", "icp0", "cpout", "vdd", "vss"]
    assert noise.code_nets("icp", 2, 3, ports) == {"icp1": "hi", "icp0": "lo"}
    with pytest.raises(noise.NoiseError):
        noise.instance("x1", "pfdcp", ports, {"ref": "a"})
    with pytest.raises(noise.NoiseError):
        noise.ports_of(NETLIST, "bias")


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def test_good_result_loads():
    result = noise.load(CASES / "noise_good.json")
    assert result["vco"][0]["band"] == 11


@pytest.mark.parametrize("change", [
    lambda r: r["vco"][0].pop("a3"),
    lambda r: r["vco"][0].pop("parts"),
    lambda r: r["vco"][0]["parts"].pop("resistors"),
    lambda r: r["vco"][0]["parts"]["bias_nbias"].update(a2=2400.0),
    lambda r: r["vco"][0]["parts"]["bias_other"].update(a3=-1.0),
    lambda r: r["vco"][0].pop("node_gain_hz_v"),
    lambda r: r["pump"].pop("resistor_white_a2_hz"),
    lambda r: r["pump"].update(resistor_white_a2_hz=1e-22),
    lambda r: r["vco"][0].update(a3_slope="0.1"),
    lambda r: r["pump"].pop("flicker_slope"),
    lambda r: r["vco"][0].update(a2=-1.0),
    lambda r: r["pump"].update(duty=1.5),
    lambda r: r.pop("ref"),
    lambda r: r.update(vco=[]),
])
def test_bad_results_fail(change, tmp_path):
    result = json.loads((CASES / "noise_good.json").read_text())
    change(result)
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(result))
    with pytest.raises(noise.NoiseError):
        noise.load(path)


def test_garbled_result_fails():
    with pytest.raises(noise.NoiseError):
        noise.load(CASES / "noise_garbled.json")
