# ------------------------------------------------------------------------------
# test_noise.py : known-answer tests of benches/noise.py
# ------------------------------------------------------------------------------

import json
import os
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

GAINS = np.array([2.04e9, -0.05e9, 0.58e9, -0.084e9])


def known_runs(gains=GAINS):
    """Mean node voltages and frequencies of a base run and two runs a node.

    nfix and pfix integrate the injected current, so each stays displaced
    after its own runs; a current into ntune moves ptune the other way
    through its mirror.
    """
    base = np.array([0.62, 1.05, 0.55, 1.10])
    moves = np.array([[-0.021, 0.001, -0.008, 0.010],
                      [-0.011, 0.001, -0.007, 0.012],
                      [-0.001, -0.018, -0.002, 0.004],
                      [-0.001, -0.009, -0.002, 0.003],
                      [-0.001, 0.000, -0.031, 0.035],
                      [-0.001, 0.000, 0.023, -0.022],
                      [-0.001, 0.001, -0.002, -0.031],
                      [-0.001, 0.000, -0.002, 0.037]])
    volts = np.vstack([base, base + moves])
    return volts, 4.785e8 + (volts - base) @ gains


def test_node_gains_of_a_known_ring():
    volts, freq = known_runs()
    assert noise.node_gains(volts, freq) == pytest.approx(GAINS, rel=1e-9)
    assert noise.own_moves(volts) == pytest.approx([-0.021, -0.018, -0.031, 0.037], abs=1e-12)

    # each node weighted by the gain of vctrl's own node would read the pfix
    # mirror (2.04 / 0.05)^2 = 1665 times too loud in power
    found = noise.node_gains(volts, freq)
    assert (found[0] / found[1]) ** 2 == pytest.approx(1664.6, rel=1e-3)


def test_node_gains_refuse_a_node_that_does_not_move():
    volts, freq = known_runs()
    quiet = volts.copy()
    quiet[5:7, 2] = quiet[0, 2] + 0.0004
    with pytest.raises(noise.NoiseError, match="ntune moved"):
        noise.node_gains(quiet, freq)
    loud = volts.copy()
    loud[7, 3] = loud[0, 3] - 0.08
    with pytest.raises(noise.NoiseError, match="ptune moved"):
        noise.node_gains(loud, freq)
    with pytest.raises(noise.NoiseError):
        noise.node_gains(volts[:7], freq[:7])
    with pytest.raises(noise.NoiseError):
        noise.node_gains(volts, freq[:8])
    garbled = freq.copy()
    garbled[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.node_gains(volts, garbled)


def test_node_gains_refuse_nodes_that_move_alike():
    volts, freq = known_runs()
    alike = volts.copy()
    alike[:, 3] = volts[0, 3] - (volts[:, 2] - volts[0, 2]) * 1.1
    with pytest.raises(noise.NoiseError, match="alike"):
        noise.node_gains(alike, freq)


def test_cycle_mean():
    time = np.linspace(0, 10 * PERIOD, 4001)
    values = 0.6 + 0.05 * np.sin(2 * np.pi * F0 * time)
    assert noise.cycle_mean(time, values, 2 * PERIOD, 7 * PERIOD) == pytest.approx(0.6, abs=1e-7)
    assert noise.cycle_mean(time, 0.6 + time / PERIOD * 1e-3, 0, 4 * PERIOD) == \
        pytest.approx(0.602, rel=1e-9)


def test_parts_add_by_group():
    devices = {name: {"white": 1.0, "flicker": [2.0, 1.0, 0.5]}
               for name in ("xfix_nd", "xfix_pd", "xfix_ain", "xtune_drive", "xtune_copy")}
    devices["xen_p"] = {"white": 0.25, "flicker": [0.0, 0.0, 0.0]}
    devices["xbias.xhead"] = {"white": 0.5, "flicker": [0.0, 0.0, 0.0]}
    records = [{"name": "xfix_rfn", "psd": 3.0}, {"name": "xbias.xrd_3", "psd": 4.0}]
    parts = noise.group_parts(devices, records)
    assert list(parts) == ["fixed", "tuning", "resistors", "other"]
    assert parts["fixed"]["a2"] == 3.0 and parts["fixed"]["a3"] == 3.0
    assert parts["tuning"]["a2"] == 2.0 and parts["tuning"]["devices"] == ["xtune_copy", "xtune_drive"]
    assert parts["other"]["a2"] == 0.75
    assert parts["resistors"]["a2"] == 7.0 and parts["resistors"]["a3"] == 0.0
    assert parts["fixed"]["a3_slope"] == pytest.approx(-0.30103, abs=1e-5)
    for name in ("xtune_drive", "xtune_copy"):
        del devices[name]
    with pytest.raises(noise.NoiseError, match="tuning"):
        noise.group_parts(devices, records)


GROUP_NETLIST = """* named as the rebuilt oscillator
.subckt vco vctrl vlo en out vdd vss
Xfix_nd nfix_raw nfix_raw vss vss n $ diode
Xtune_copy ntune gv vdd vdd p
Xstarve_nf1 nsource1 nfix vss vss n
Xpswitch1 ring1 ring3 psource1 vdd p
Xnswitch1 ring1 ring3 nsource1 vss n
.ends vco
"""


def test_device_groups_follow_the_netlist():
    noise.check_groups(GROUP_NETLIST)
    assert noise.device_names(GROUP_NETLIST, "vco")[0] == "xfix_nd"
    for name in ("Xfix_nd", "Xtune_copy", "Xstarve_nf1"):
        stale = GROUP_NETLIST.replace(name, "Xfirst_" + name[1:])
        with pytest.raises(noise.NoiseError, match="does not match the netlist"):
            noise.check_groups(stale)
    stale = GROUP_NETLIST.replace("Xpswitch1", "Xp1").replace("Xnswitch1", "Xn1")
    with pytest.raises(noise.NoiseError, match="switches"):
        noise.check_groups(stale)


def test_ring_part_leaves_out_the_bias_devices():
    names, data = noise.read_table(CASES / "noise_table.txt")
    white, flicker = noise.split_noise(names, data[0], "xring", 1 / 100.0, leave_out=("xrdegen",))
    assert white == pytest.approx(2e-10 ** 2 / 100, rel=1e-9)
    assert list(flicker) == ["onoise.m.xring.xnswitch1.msky130_fd_pr__nfet_01v8.1overf"]
    # the table holds a switch but no starving device
    with pytest.raises(noise.NoiseError, match="starving"):
        noise.check_ring_noise(names)


def test_limit_and_printed_lines():
    assert noise.limit_dbc(400e6) == pytest.approx(-93.0, abs=1e-12)
    assert noise.limit_dbc(800e6) == pytest.approx(-86.979, abs=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.limit_dbc(0.0)
    entry = good_result()["vco"][0]
    entry.update(vctrl=0.9, band=15, l_1mhz_dbc=-93.456, l_1mhz_limit_dbc=noise.limit_dbc(415e6),
                 kvco_nodes_hz_v=1.6e8, kvco_small_signal_hz_v=1.6e8, devices={},
                 reference="twin", fit_residual_s=3e-15, isf_rms_rad_c=8.3e12,
                 resistors=[{"name": "xfix_rfn", "ohms": 4.1e5, "method": "ac", "a2": 12.0}])
    for part in entry["parts"].values():
        part["l_1mhz_dbc"] = noise.l_dbc(part["a2"], part["a3"])
    lines = noise.point_lines(entry)
    assert "fit residual 0.003 ps, h rms 8.30 rad/pC" in lines[1]
    values = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert values["band15_900mv_f0_mhz"] == "415.00"
    assert values["band15_900mv_l1m_total"] == "-93.46"
    assert values["band15_900mv_l1m_limit"] == "-92.68"
    assert values["band15_900mv_l1m_fixed"] == f"{noise.l_dbc(1200.0, 1.2e10):.2f}"
    assert [key for key in values if "_l1m_" in key] == \
        [f"band15_900mv_l1m_{key}" for key in noise.PARTS + ("total", "limit")]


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


IDLE_LOG = """* probe lines of a filter resistor that carries no current at its operating point
t_rv0 = 1.000000e-12
t_ri0 = 2.000000e-18
t_rz0 = 4.140000e+05,-2.000000e+00
t_rh0 = 4.140000e+05,0.000000e+00
"""


def test_idle_resistor_takes_its_small_signal_resistance():
    record, = noise.resistor_noise(IDLE_LOG, "t_", PLAIN, 27.0)
    assert record["method"] == "ac"
    assert record["ohms"] == pytest.approx(414e3, rel=1e-9)
    assert record["psd"] == pytest.approx(four_ktr(414e3, 27.0), rel=1e-9)
    # a resistor that carries current keeps V/I whatever else is printed
    busy = IDLE_LOG.replace("t_rv0 = 1.000000e-12", "t_rv0 = 1.000000e+00") \
        .replace("t_ri0 = 2.000000e-18", "t_ri0 = 5.000000e-05")
    record, = noise.resistor_noise(busy, "t_", PLAIN, 27.0)
    assert (record["method"], record["ohms"]) == ("dc", pytest.approx(20e3, rel=1e-9))


@pytest.mark.parametrize("line", ["t_rz0 = -4.140000e+05,0.000000e+00",
                                  "t_rz0 = 4.140000e+05,4.000000e+04",
                                  "t_rz0 = 4.14e+05x", ""])
def test_bad_small_signal_resistance_fails(line):
    log = IDLE_LOG.replace("t_rz0 = 4.140000e+05,-2.000000e+00", line)
    with pytest.raises(noise.NoiseError):
        noise.resistor_noise(log, "t_", PLAIN, 27.0)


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


@pytest.mark.parametrize("temp_c, bias_a", [(27.0, 50e-6), (125.0, 50e-6), (27.0, 0.0)])
def test_resistor_noise_against_ngspice(temp_c, bias_a, tmp_path):
    # The bench's sensing and 4kT/R on a plain resistor, which ngspice does
    # make noise for, against ngspice's own figure and 4kTR; with no bias
    # current the resistance comes from the small-signal probe.
    pattern = re.compile("^plain_res")
    text, resistors = noise.sensed(PLAIN_NETLIST, "block", "block_open", pattern=pattern)
    assert [resistor["name"] for resistor in resistors] == ["xr"]
    (tmp_path / "block.spice").write_text(PLAIN_NETLIST + text)
    probes = noise.resistor_probes("xblock", resistors,
                                   noise.node_voltage("xblock", ["a", "vss"], ["a", "0"]),
                                   "v(a)", "ibias", "t_")
    deck = ["plain resistor", f".include {tmp_path / 'block.spice'}", f".temp {temp_c}",
            f"ibias 0 a dc {bias_a:g} ac 1", "xblock a 0 block_open",
            ".control", "set num_threads=1"] + probes + [
            "noise v(a) ibias lin 1 1e6 1e6 1", "print onoise_spectrum",
            ".endc", ".end"]
    log, _ = noise.run_ngspice(tmp_path, "plain", "\n".join(deck) + "\n")
    record, = noise.resistor_noise(log, "t_", resistors, temp_c)
    assert record["method"] == ("dc" if bias_a else "ac")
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
Xr_0 top mid vss sky130_fd_pr__res_high_po_0p35 l=9.08   $ 10 kOhm unit
Xr_1 mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4
Xr_2 iref low sky130_fd_pr__res_generic_po w=0.5 l=40
m1 iref mid vss vss n
.ends bias
.subckt outer a vss
xinner a vss bias
.ends outer
"""


def test_sensed_copy_splits_each_poly_resistor():
    text, resistors = noise.sensed(RESISTOR_NETLIST, "bias", "bias_open")
    assert [(r["name"], r["r0"], r["r1"]) for r in resistors] == \
        [("xr_0", "top", "mid"), ("xr_1", "mid", "vss"), ("xr_2", "iref", "low")]
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_open en iref vss"
    assert "Xr_0 xr_0_r0 mid vss sky130_fd_pr__res_high_po_0p35 l=9.08" in lines
    assert "vsense_xr_0 top xr_0_r0 0" in lines
    assert "iinject_xr_1 xr_1_r0 vss dc 0 ac 0" in lines
    assert "Xr_2 xr_2_r0 low sky130_fd_pr__res_generic_po w=0.5 l=40" in lines
    assert lines[-1] == ".ends bias_open"
    # a resistor one level down can't be sensed from its parent
    with pytest.raises(noise.NoiseError):
        noise.poly_resistors(RESISTOR_NETLIST, "outer")
    # a body terminal on generic_po, or none on high_po, is refused
    for wrong in ("Xr_2 iref low vss sky130_fd_pr__res_generic_po w=0.5 l=40",
                  "Xr_0 top mid sky130_fd_pr__res_high_po_0p35 l=9.08"):
        garbled = RESISTOR_NETLIST.replace(wrong.split()[0] + " " + wrong.split()[1], "Xgone gone") \
            .replace(".ends bias", wrong + "\n.ends bias")
        with pytest.raises(noise.NoiseError, match="terminal"):
            noise.poly_resistors(garbled, "bias")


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

def good_result():
    """The stored good result, split by the oscillator's sources and its four
    bias nodes."""
    return json.loads((CASES / "noise_good.json").read_text())


def test_good_result_loads(tmp_path):
    result = noise.load(CASES / "noise_good.json")
    assert result["vco"][0]["band"] == 11
    # a result split by the first ring's groups is refused
    old = good_result()
    old["vco"][0]["parts"] = {"ring": {"a2": 1.0, "a3": 1.0, "a3_slope": 0.0},
                              "tuning": {"a2": 1.0, "a3": 1.0, "a3_slope": 0.0},
                              "bias_nbias": {"a2": 1.0, "a3": 1.0, "a3_slope": 0.0}}
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(old))
    with pytest.raises(noise.NoiseError, match="parts"):
        noise.load(path)


@pytest.mark.parametrize("change", [
    lambda r: r["vco"][0].pop("a3"),
    lambda r: r["vco"][0].pop("parts"),
    lambda r: r["vco"][0]["parts"].pop("resistors"),
    lambda r: r["vco"][0]["parts"].pop("other"),
    lambda r: r["vco"][0]["parts"].update(bias_nbias={"a2": 0.0, "a3": 0.0}),
    lambda r: r["vco"][0]["parts"]["fixed"].update(a2=2400.0),
    lambda r: r["vco"][0]["parts"]["other"].update(a3=-1.0),
    lambda r: r["vco"][0].pop("node_gain_hz_v"),
    lambda r: r["vco"][0]["node_gain_hz_v"].pop("ptune"),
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
    result = good_result()
    change(result)
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(result))
    with pytest.raises(noise.NoiseError):
        noise.load(path)


def test_garbled_result_fails():
    with pytest.raises(noise.NoiseError):
        noise.load(CASES / "noise_garbled.json")


def test_printed_value_survives_messages_on_stderr(monkeypatch, tmp_path):
    # ngspice writes its notes to stderr while a print is half written on
    # stdout; one file for both split the value from its name
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nprintf 'pump1_bias_rh0 = '\n"
                      "printf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
                      "printf '%s\\n' '-9.58e-01,3.47e-01'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    log, _ = noise.run_ngspice(tmp_path, "pump", "* pump\n")
    assert noise.printed(log, "pump1_bias_rh0") == pytest.approx(complex(-0.958, 0.347))
    assert "gmin" in (tmp_path / "pump.log").read_text()
