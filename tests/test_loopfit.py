# ------------------------------------------------------------------------------
# test_loopfit.py : block parameter and loop figure measurements of the model
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import loopfit      # noqa: E402

CASES = ROOT / "tests" / "cases"
FILTER = {"r2": 19.9e3, "c1": 1.1e-12, "c2": 25.6e-12, "r3": 48.5e3, "c3": 0.44e-12}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_read_table_with_and_without_header(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    table = loopfit.read_table(path)
    assert table.shape == (3, 2)
    assert table[2, 1] == 3
    path.write_text("0 1\n1e-9 2\n")
    assert loopfit.read_table(path).shape == (2, 2)


def test_read_table_garbled_fails():
    with pytest.raises(ValueError):
        loopfit.read_table(CASES / "model_table_garbled.txt")


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        loopfit.read_table(tmp_path / "none.txt")


def test_edges_interpolate():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rises = loopfit.rising_edges(time, value, 0.0)
    falls = loopfit.falling_edges(time, value, 0.0)
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def admittances(values, r_switch):
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    y11 = s * values["c1"] + 1 / (values["r2"] + 1 / (s * values["c2"])) + 1 / values["r3"]
    y33 = 1 / values["r3"] + s * values["c3"]
    # preset: cpout and zero each tied to the level through r_switch
    y = np.zeros((frequency.size, 2, 2), dtype=complex)
    g2, gs = 1 / values["r2"], 1 / r_switch
    y[:, 0, 0] = s * values["c1"] + g2 + 1 / values["r3"] + gs
    y[:, 0, 1] = y[:, 1, 0] = -g2
    y[:, 1, 1] = s * values["c2"] + g2 + gs
    y11p = 1 / np.linalg.inv(y)[:, 0, 0]
    return frequency, y11, y33, y11p


def test_fit_filter_recovers_the_network():
    frequency, y11, y33, y11p = admittances(FILTER, 300.0)
    fit = loopfit.fit_filter(frequency, y11, y33, y11p)
    for key, value in FILTER.items():
        assert fit[key] == pytest.approx(value, rel=1e-3), key
    assert fit["r_switch"] == pytest.approx(300.0, rel=1e-2)


def test_fit_filter_tells_r2_from_r3():
    other = dict(FILTER, r2=2 * FILTER["r2"], r3=FILTER["r3"] / 2)
    frequency, y11, y33, y11p = admittances(other, 300.0)
    fit = loopfit.fit_filter(frequency, y11, y33, y11p)
    assert fit["r2"] == pytest.approx(other["r2"], rel=1e-3)
    assert fit["r3"] == pytest.approx(other["r3"], rel=1e-3)


def test_fit_filter_swapped_ports_fail():
    frequency, y11, y33, y11p = admittances(FILTER, 300.0)
    with pytest.raises(ValueError):
        loopfit.fit_filter(frequency, y33, y11, y11p)


def test_fit_filter_garbled_fails():
    frequency, y11, y33, y11p = admittances(FILTER, 300.0)
    y11[5] = np.nan
    with pytest.raises(ValueError):
        loopfit.fit_filter(frequency, y11, y33, y11p)


def test_open_loop_gain_crosses_near_one_megahertz():
    # 20 uA, 16.5 MHz/V at N = 1 gives the architecture's 1 MHz bandwidth
    frequency = np.logspace(4, 8, 4001)
    gain = np.abs(loopfit.open_loop_gain(frequency, FILTER, 20e-6, 16.5e6, 1.0))
    crossing = frequency[np.argmin(np.abs(gain - 1))]
    assert 0.7e6 < crossing < 1.4e6


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

def curve(i_up, i_dn, both_on, phases, injected=0.0):
    phases = np.asarray(phases)
    up_time = np.where(phases > 0, phases + both_on, both_on)
    dn_time = np.where(phases < 0, -phases + both_on, both_on)
    return i_up * up_time - i_dn * dn_time + injected


PHASES = np.array([-3e-9, -1e-9, 0.0, 1e-9, 3e-9])


def test_curve_currents_known_answer():
    i_up, i_dn, q0 = loopfit.curve_currents(PHASES, curve(22e-6, 18e-6, 0.35e-9, PHASES))
    assert i_up == pytest.approx(22e-6, rel=1e-9)
    assert i_dn == pytest.approx(18e-6, rel=1e-9)
    assert q0 == pytest.approx(4e-6 * 0.35e-9, rel=1e-9)


def test_curve_currents_swapped_sign_fails():
    with pytest.raises(ValueError):
        loopfit.curve_currents(PHASES, -curve(20e-6, 20e-6, 0.35e-9, PHASES))


def test_curve_currents_without_zero_fails():
    phases = np.array([-3e-9, -1e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError):
        loopfit.curve_currents(phases, curve(20e-6, 20e-6, 0.35e-9, phases))


def test_both_on_time_either_order():
    ups, dn = np.array([16e-6, 20e-6, 24e-6]), 20e-6
    q0 = (ups - dn) * 0.4e-9 + 1e-16
    assert loopfit.both_on_time(q0, ups, [dn] * 3) == pytest.approx(0.4e-9, rel=1e-9)
    assert loopfit.both_on_time(q0[::-1], ups[::-1], [dn] * 3) == pytest.approx(0.4e-9, rel=1e-9)
    with pytest.raises(ValueError):
        loopfit.both_on_time(q0[:1], ups[:1], [dn])


def test_fixed_charge_either_order():
    ups, dn = np.array([16e-6, 20e-6, 24e-6]), 20e-6
    q0 = (ups - dn) * 0.4e-9 - 0.3e-15
    assert loopfit.fixed_charge(q0, ups, [dn] * 3) == pytest.approx(-0.3e-15, rel=1e-6)
    assert loopfit.fixed_charge(q0[::-1], ups[::-1], [dn] * 3) == pytest.approx(-0.3e-15, rel=1e-6)
    with pytest.raises(ValueError):
        loopfit.fixed_charge([q0[0], np.nan, q0[2]], ups, [dn] * 3)


def test_pump_parameters_known_answer():
    cases, curves = [], {}
    def add(label, icp, trim, cal, vcp, i_up, i_dn, both_on):
        cases.append((label, icp, trim, cal, vcp))
        curves[label] = curve(i_up, i_dn, both_on, PHASES, 1.5e-15 if cal else 0.5e-15)
    for icp in (0, 1, 2, 4, 7):
        add(f"icp{icp}", icp, 8, 0, 0.9, 11.4e-6 + 4.08e-6 * icp, 11.2e-6 + 4.0e-6 * icp, 0.35e-9)
    nominal = 11.4e-6 + 2 * 4.08e-6
    dn_nominal = 11.2e-6 + 2 * 4.0e-6
    for trim in (0, 15):
        add(f"trim{trim}", 2, trim, 0, 0.9, nominal * (1 + 0.025 * (trim - 8)), dn_nominal, 0.35e-9)
    for trim in (4, 12):
        add(f"cal{trim}", 2, trim, 1, 0.9, nominal * (1 + 0.025 * (trim - 8)), dn_nominal, 2e-9)
    add("vlow", 2, 8, 0, 0.4, 0.9 * nominal, 1.05 * dn_nominal, 0.35e-9)
    add("vhigh", 2, 8, 0, 1.4, 1.05 * nominal, 0.9 * dn_nominal, 0.35e-9)
    pump = loopfit.pump_parameters(PHASES, curves, cases, 1.8)
    assert pump["fixed_charge"] == pytest.approx(0.5e-15, rel=1e-6)
    assert pump["fixed_charge_cal"] == pytest.approx(1.5e-15, rel=1e-6)
    # codes 3, 5 and 6 by superposition of the bits
    for code in range(8):
        assert pump["i_up"][code] == pytest.approx(11.4e-6 + code * 4.08e-6, rel=1e-9)
        assert pump["i_dn"][code] == pytest.approx(11.2e-6 + code * 4.0e-6, rel=1e-9)
    assert pump["trim_ratio"][0] == pytest.approx(0.8, rel=1e-9)
    assert pump["trim_ratio"][10] == pytest.approx(1.05, rel=1e-9)
    assert pump["both_on"] == pytest.approx(0.35e-9, rel=1e-6)
    assert pump["both_on_cal"] == pytest.approx(2e-9, rel=1e-6)
    assert pump["v_points"] == [0.4, 0.9, 1.4]
    assert pump["up_scale"] == pytest.approx([0.9, 1.0, 1.05])
    assert pump["dn_scale"] == pytest.approx([1.05, 1.0, 0.9])


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

def square(time, edges, high):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = 1.0
    return value


def test_slot_frequencies_known_answer():
    time = np.arange(0, 48e-9, 2e-12)
    edges = np.concatenate([np.arange(0.5e-9, 16e-9, 1 / 500e6),
                            np.arange(16.3e-9, 32e-9, 1 / 700e6),
                            np.arange(32.1e-9, 48e-9, 1 / 400e6)])
    value = square(time, edges, 0.5e-9)
    freq = loopfit.slot_frequencies(time, value, 0.5, [5e-9, 21e-9, 37e-9], [16e-9, 32e-9, 48e-9])
    assert freq == pytest.approx([500e6, 700e6, 400e6], rel=2e-3)


def test_slot_frequencies_short_slot_fails():
    time = np.arange(0, 32e-9, 2e-12)
    value = square(time, np.arange(0.5e-9, 16e-9, 1 / 500e6), 0.5e-9)
    with pytest.raises(ValueError):
        loopfit.slot_frequencies(time, value, 0.5, [5e-9, 21e-9], [16e-9, 32e-9])


def delayed_rises(period, step, stop, delay, every, width):
    """A square clk and a div_out that rises delay after every every-th clk
    fall, from the tenth on."""
    time = np.arange(0, stop, step)
    clock = ((time % period) < period / 2).astype(float)
    falls = np.arange(period / 2, time[-1], period)
    rises = [falls[count] + delay for count in range(10, falls.size - every, every)]
    return time, clock, square(time, rises, width)


def test_fall_delays_known_answer():
    time, clock, output = delayed_rises(2e-9, 5e-12, 400e-9, 0.3e-9, 12, 10e-9)
    assert loopfit.fall_delays(time, clock, output, 0.5) == pytest.approx(0.3e-9, abs=10e-12)


@pytest.mark.parametrize("delay", [1.7e-9, 1.8e-9])
def test_fall_delays_late_edge_is_not_taken_from_the_next_fall(delay):
    # 1.7 and 1.8 ns after a fall are 0.3 and 0.2 ns before the next: too
    # ambiguous to keep
    time, clock, output = delayed_rises(2e-9, 5e-12, 400e-9, delay, 12, 10e-9)
    with pytest.raises(ValueError):
        loopfit.fall_delays(time, clock, output, 0.5)


def test_delays_by_modulus_fills_each_cell_count():
    delays = loopfit.delays_by_modulus({6: 0.5e-9, 12: 0.6e-9, 18: 0.7e-9})
    assert delays[0] == delays[2] == 0.5e-9
    assert delays[3] == delays[10] == 0.6e-9
    assert delays[11] == delays[15] == 0.7e-9
    with pytest.raises(ValueError):
        loopfit.delays_by_modulus({6: 0.5e-9, 12: 0.6e-9})


# ------------------------------------------------------------------------------
# Phase noise and jitter
# ------------------------------------------------------------------------------

def test_output_phase_removes_ratio_and_drift():
    k = np.arange(1000)
    phase = 8.3 * k + 1e-4 * k + 0.01 * np.sin(2 * np.pi * k / 50)
    theta = loopfit.output_phase(phase, 8.3)
    assert np.max(np.abs(theta)) == pytest.approx(2 * np.pi * 0.01, rel=0.05)


def test_tone_integrates_to_half_its_square():
    f_ref, count = 50e6, 5120
    k = np.arange(count)
    amplitude = 0.02
    theta = amplitude * np.sin(2 * np.pi * 1e6 * k / f_ref)
    frequency, psd = loopfit.phase_psd(theta, f_ref)
    variance = loopfit.integrate(frequency, psd, 10e3, 25e6)
    assert variance == pytest.approx(amplitude ** 2 / 2, rel=0.02)


def test_white_phase_noise_level():
    f_ref, count = 50e6, 8192
    rng = np.random.default_rng(7)
    sigma = 0.01
    theta = rng.normal(0, sigma, count)
    frequency, psd = loopfit.phase_psd(theta, f_ref)
    assert np.mean(psd) == pytest.approx(2 * sigma ** 2 / f_ref, rel=0.1)


def test_integrate_needs_points():
    with pytest.raises(ValueError):
        loopfit.integrate([1e3, 2e3], [1.0, 1.0], 10e3, 25e6)


def test_jitter_seconds_known_answer():
    assert loopfit.jitter_seconds((2 * math.pi * 400e6 * 10e-12) ** 2, 400e6) == \
        pytest.approx(10e-12)


def test_random_phase_noise_shaping():
    frequency = np.array([1e4, 100e6])
    loop = {"icp": 20e-6, "kvco": 16.5e6 * 8, "ratio": 8.0, "f_out": 400e6}
    sources = {"vco_f0": 400e6, "vco_a2": 1e3, "vco_a3": 0.0, "pump_white": 0.0,
               "pump_flicker": 0.0, "pump_duty": 0.02, "ref_white": 1e-16}
    parts = loopfit.random_phase_noise(frequency, FILTER, loop, sources, 27.0)
    # far out the VCO is free-running, in band the reference is multiplied by N
    assert parts["vco"][1] == pytest.approx(1e3 / 1e16, rel=0.01)
    assert parts["vco"][0] < 1e-3 * 1e3 / 1e8
    assert parts["ref"][0] == pytest.approx(64 * 1e-16, rel=0.01)
    assert parts["pump"][0] == 0.0
    assert parts["r2"][0] > 0 and parts["r3"][0] > 0


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_step_error_known_answer():
    transistor = np.full(24, 1e-9)
    model = np.full(24, 1e-9)
    model[8:16] = 1.4e-9
    assert loopfit.step_error_pct(transistor, model, 4e-9) == pytest.approx(10.0)
    assert loopfit.step_error_pct(model, transistor, 4e-9) == pytest.approx(10.0)


def test_step_error_short_record_fails():
    with pytest.raises(ValueError):
        loopfit.step_error_pct(np.zeros(5), np.zeros(5), 4e-9)


# ------------------------------------------------------------------------------
# Tuning lag from a vctrl step
# ------------------------------------------------------------------------------

def lagged_edges(tau, f0=415e6, change=5.4e6, steps=(120e-9, 260e-9), end=400e-9):
    """Rising edges of a ring whose frequency follows vctrl steps up then down
    through a first-order lag."""
    def response(s):
        s = np.maximum(s, 0.0)
        return s - tau * (1 - np.exp(-s / tau)) if tau > 0 else s
    time = np.linspace(0, end, 400001)
    phase = f0 * time + change * (response(time - steps[0]) - response(time - steps[1]))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time), np.array(steps), end


@pytest.mark.parametrize("tau", [1.5e-9, 3e-9])
def test_tuning_lag_known_answer(tau):
    edges, steps, end = lagged_edges(tau)
    taus, rates, residual = loopfit.tuning_lag(edges, steps, 40e-9, end)
    assert taus == pytest.approx([tau, tau], rel=0.02)
    assert rates == pytest.approx([415e6, 420.4e6, 415e6], rel=1e-6)
    assert residual < 1e-3


def test_tuning_lag_falling_step_first():
    edges, steps, end = lagged_edges(2e-9, change=-5.4e6)
    taus, rates, _ = loopfit.tuning_lag(edges, steps, 40e-9, end)
    assert taus == pytest.approx([2e-9, 2e-9], rel=0.02)
    assert rates[1] < rates[0]


def test_tuning_lag_without_lag_reads_zero():
    edges, steps, end = lagged_edges(0.0)
    taus, _, _ = loopfit.tuning_lag(edges, steps, 40e-9, end)
    assert np.max(np.abs(taus)) < 0.05e-9


def test_tuning_lag_garbled_fails():
    edges, steps, end = lagged_edges(2e-9)
    with pytest.raises(ValueError):
        loopfit.tuning_lag(edges[:5], steps, 40e-9, end)
    with pytest.raises(ValueError):
        loopfit.tuning_lag(edges, steps, 200e-9, end)
    broken = edges.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        loopfit.tuning_lag(broken, steps, 40e-9, end)
    flat, steps, end = lagged_edges(2e-9, change=0.0)
    with pytest.raises(ValueError):
        loopfit.tuning_lag(flat, steps, 40e-9, end)


def test_slot_cycles_counts_whole_cycles():
    time = np.linspace(0, 100e-9, 100001)
    value = np.sin(2 * np.pi * 400e6 * time)
    # edges every 2.5 ns from 2.5 ns
    cycles = loopfit.slot_cycles(time, value, 0.0, [1e-9, 51e-9], [49e-9, 59e-9])
    assert list(cycles) == [18, 2]


def test_tuning_pole_halves_the_gain_at_the_pole():
    frequency = np.array([1e6, 60e6, 600e6])
    gain = loopfit.tuning_gain(frequency, 200e6, 60e6)
    assert abs(gain[1]) == pytest.approx(200e6 / math.sqrt(2), rel=1e-9)
    assert abs(gain[0]) == pytest.approx(200e6, rel=1e-3)
    assert np.angle(gain[1]) == pytest.approx(-math.pi / 4)
    assert loopfit.tuning_gain(frequency, 200e6) == 200e6
