# ------------------------------------------------------------------------------
# test_qphi.py : known-answer tests of the charge-phase measurement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import qphi                 # noqa: E402

NS = 1e-9
PS = 1e-12
UA = 1e-6


def bench_grid():
    coarse = np.linspace(-5 * NS, 5 * NS, 41)
    fine = np.linspace(-0.5 * NS, 0.5 * NS, 101)
    return np.unique(np.round(np.concatenate([coarse, fine]) / PS)) * PS


# ------------------------------------------------------------------------------
# Charge from a current record
# ------------------------------------------------------------------------------

def test_charge_of_steps_file():
    data = qphi.read_wrdata(os.path.join(CASES, "qphi_steps.txt"), ["time", "icp"])
    charge = qphi.charge_between(data["time"], data["icp"], [0, 2 * NS, 4 * NS])
    assert charge[0] == pytest.approx(40e-15, rel=1e-9)
    assert charge[1] == pytest.approx(-5e-15, rel=1e-9)


def test_constant_current_per_cycle():
    time = np.linspace(0, 100 * NS, 10001)
    current = np.full(time.size, 20 * UA)
    bounds = np.arange(0, 101, 20) * NS
    charge = qphi.charge_between(time, current, bounds)
    assert np.allclose(charge, 400e-15, rtol=1e-9)


def test_charge_rejects_bad_bounds():
    time = np.linspace(0, 10 * NS, 11)
    current = np.ones(11) * UA
    with pytest.raises(ValueError):
        qphi.charge_between(time, current, [5 * NS, 2 * NS])
    with pytest.raises(ValueError):
        qphi.charge_between(time, current, [0, 20 * NS])


# ------------------------------------------------------------------------------
# Gain deviation
# ------------------------------------------------------------------------------

def test_linear_curve():
    phase = bench_grid()
    charge = 20 * UA * phase - 0.6e-15
    deviation, mean, _ = qphi.gain_deviation(phase, charge)
    assert mean == pytest.approx(20 * UA, rel=1e-6)
    assert deviation < 1e-6
    assert qphi.zero_crossing(phase, charge) == pytest.approx(30 * PS, rel=1e-6)


def two_level(phase, inner=1.22, outer=1.00):
    inside = np.clip(phase, -0.5 * NS, 0.5 * NS)
    return inner * inside + outer * (phase - inside)


def test_two_level_curve():
    phase = bench_grid()
    deviation, mean, where = qphi.gain_deviation(phase, two_level(phase))
    assert mean == pytest.approx(1.022, rel=1e-6)
    assert deviation == pytest.approx(1.22 / 1.022 - 1, rel=1e-6)
    assert 0.18 < deviation < 0.20
    assert abs(where) < 0.5 * NS


def test_two_level_curve_reversed_order():
    phase = bench_grid()[::-1]
    deviation, mean, _ = qphi.gain_deviation(phase, two_level(phase))
    assert mean == pytest.approx(1.022, rel=1e-6)
    assert deviation == pytest.approx(1.22 / 1.022 - 1, rel=1e-6)


def lopsided(phase, high_side):
    """Gain 1.30 over half a nanosecond on one side of zero, 0.85 on the other."""
    near = 0.5 * NS
    side = high_side * phase
    return phase + high_side * (0.30 * np.clip(side, 0, near) + 0.15 * np.clip(-side, 0, near))


@pytest.mark.parametrize("high_side", [1, -1])
def test_worst_side_found_in_both_orders(high_side):
    phase = bench_grid()
    charge = lopsided(phase, high_side)
    mean = (1.30 * 0.5 + 0.85 * 0.5 + 9.0) / 10
    for order in (slice(None), slice(None, None, -1)):
        deviation, found_mean, where = qphi.gain_deviation(phase[order], charge[order])
        assert found_mean == pytest.approx(mean, rel=1e-3)
        assert deviation == pytest.approx(1.30 / mean - 1, rel=1e-3)
        assert np.sign(where) == high_side


def test_negative_gain_keeps_deviation():
    phase = bench_grid()
    deviation, mean, _ = qphi.gain_deviation(phase, -two_level(phase))
    assert mean == pytest.approx(-1.022, rel=1e-6)
    assert deviation == pytest.approx(1.22 / 1.022 - 1, rel=1e-6)


def test_missing_end_point_raises():
    phase = bench_grid()
    keep = np.abs(phase) < 4.9 * NS
    with pytest.raises(ValueError):
        qphi.gain_deviation(phase[keep], phase[keep])


def test_garbled_curve_raises():
    phase = bench_grid()
    charge = 20 * UA * phase
    charge[40] = np.nan
    with pytest.raises(ValueError):
        qphi.gain_deviation(phase, charge)
    with pytest.raises(ValueError):
        qphi.gain_deviation(phase, charge[:-1])
    with pytest.raises(ValueError):
        qphi.gain_deviation([], [])


# ------------------------------------------------------------------------------
# Zero crossing and dead zone
# ------------------------------------------------------------------------------

def test_zero_crossing_negative_offset():
    phase = bench_grid()
    charge = 20 * UA * (phase + 45 * PS)
    assert qphi.zero_crossing(phase[::-1], charge[::-1]) == pytest.approx(-45 * PS, rel=1e-6)


def test_zero_crossing_absent_raises():
    phase = bench_grid()
    with pytest.raises(ValueError):
        qphi.zero_crossing(phase, 20 * UA * phase + 1e-12)


def test_dead_zone_width():
    phase = bench_grid()
    flat = np.clip(np.abs(phase) - 20 * PS, 0, None) * np.sign(phase)
    mean = qphi.mean_gain(phase, flat)
    assert qphi.dead_zone(phase, flat, mean) == pytest.approx(40 * PS, rel=1e-6)
    assert qphi.dead_zone(phase, phase, qphi.mean_gain(phase, phase)) == 0.0


# ------------------------------------------------------------------------------
# Blind zone
# ------------------------------------------------------------------------------

def blind_detector(ref_edges, fb_edges, blind, time):
    """Three-state detector that ignores every edge for blind after a reset."""
    events = sorted([(t, 1) for t in ref_edges] + [(t, -1) for t in fb_edges])
    state, deaf_until, times, states = 0, -1.0, [0.0], [0]
    for t, step in events:
        if t < deaf_until:
            continue
        if state == -step:
            state, deaf_until = 0, t + blind
        else:
            state = max(-1, min(1, state + step))
        times.append(t)
        states.append(state)
    index = np.searchsorted(np.array(times), time, side="right") - 1
    return np.array(states)[index]


def offset_edges(offset, cycles=30, period=20 * NS):
    """Edges whose gap after each reset shrinks by offset*period from 1.2 ns plus four steps."""
    gap = 1.2 * NS + 4 * abs(offset) * period
    fb_period = period * (1 + offset)
    start = period - gap if offset > 0 else gap - fb_period
    ref_edges = np.arange(cycles) * period + 25 * NS
    fb_edges = np.arange(cycles) * fb_period + 25 * NS + start
    return ref_edges, fb_edges


@pytest.mark.parametrize("offset", [0.01, -0.01, 0.03, -0.10])
def test_blind_zone_bounds(offset):
    period = 20 * NS
    blind = 0.65 * NS
    ref_edges, fb_edges = offset_edges(offset)
    time = np.arange(0, 32 * period, 5 * PS)
    current = 20 * UA * blind_detector(ref_edges, fb_edges, blind, time)
    results = qphi.missed_edges(ref_edges, fb_edges, time, current, 20 * UA, period)
    low, high = qphi.blind_zone(results)
    assert low < blind <= high
    assert high - low <= abs(offset) * period * 1.01


def test_blind_zone_none_missed():
    period = 20 * NS
    ref_edges, fb_edges = offset_edges(0.01)
    time = np.arange(0, 32 * period, 5 * PS)
    current = 20 * UA * blind_detector(ref_edges, fb_edges, 0.0, time)
    low, high = qphi.blind_zone(qphi.missed_edges(ref_edges, fb_edges, time, current, 20 * UA, period))
    assert low == 0.0
    assert high < 0.3 * NS


def test_blind_zone_wrong_sign_gain_flags_everything():
    period = 20 * NS
    ref_edges, fb_edges = offset_edges(0.01)
    time = np.arange(0, 32 * period, 5 * PS)
    current = 20 * UA * blind_detector(ref_edges, fb_edges, 0.0, time)
    results = qphi.missed_edges(ref_edges, fb_edges, time, current, -20 * UA, period)
    assert any(flag for _, flag in results)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_garbled_file_raises():
    with pytest.raises(ValueError):
        qphi.read_wrdata(os.path.join(CASES, "qphi_garbled.txt"), ["time", "icp"])


def test_missing_column_raises():
    with pytest.raises(ValueError):
        qphi.read_wrdata(os.path.join(CASES, "qphi_steps.txt"), ["time", "iup"])


def test_missing_file_raises():
    with pytest.raises(OSError):
        qphi.read_wrdata(os.path.join(CASES, "qphi_absent.txt"), ["time", "icp"])


def test_backwards_time_raises():
    time = np.array([0, 2, 1, 3]) * NS
    with pytest.raises(ValueError):
        qphi.charge_between(time, np.ones(4) * UA, [0, 3 * NS])


# ------------------------------------------------------------------------------
# Worst of several windows or points
# ------------------------------------------------------------------------------

def three_windows(low, mid, high):
    """Curves of a known deviation at each control voltage."""
    phase = bench_grid()
    return {label: two_level(phase, inner=inner) for label, inner in (("low", low), ("mid", mid), ("high", high))}


@pytest.mark.parametrize("low, high", [(1.25, 0.70), (0.70, 1.25)])
def test_worst_window_in_both_orders(low, high):
    phase = bench_grid()
    deviations = {label: qphi.gain_deviation(phase, charge)[0]
                  for label, charge in three_windows(low, 1.0, high).items()}
    label, worst = qphi.worst_magnitude(deviations)
    mean = (0.70 * 1.0 + 9.0) / 10
    assert label == ("low" if low < high else "high")
    assert worst == pytest.approx(1 - 0.70 / mean, rel=1e-6)


@pytest.mark.parametrize("values, label, value", [
    ({"quarter": -40e-12, "mid": 5e-12, "three_quarter": 30e-12}, "quarter", -40e-12),
    ({"quarter": 30e-12, "mid": 5e-12, "three_quarter": -40e-12}, "three_quarter", -40e-12),
])
def test_worst_static_point_by_magnitude(values, label, value):
    assert qphi.worst_magnitude(values) == (label, value)


def test_worst_of_garbled_values_raises():
    with pytest.raises(ValueError):
        qphi.worst_magnitude({})
    with pytest.raises(ValueError):
        qphi.worst_magnitude({"quarter": np.nan, "mid": 1e-12})


# ------------------------------------------------------------------------------
# Zero-charge phase and the trim search
# ------------------------------------------------------------------------------

def test_zero_phase_of_a_line():
    phases = np.array([50 * PS, 0.0])
    charges = 20 * UA * (phases - 12 * PS)
    assert qphi.zero_phase_linear(phases, charges) == pytest.approx(12 * PS, rel=1e-9)
    assert qphi.zero_phase_linear(phases[::-1], charges[::-1]) == pytest.approx(12 * PS, rel=1e-9)


def test_zero_phase_of_a_reversed_pump_raises():
    phases = np.array([50 * PS, 0.0])
    with pytest.raises(ValueError):
        qphi.zero_phase_linear(phases, -20 * UA * phases + 1e-16)
    with pytest.raises(ValueError):
        qphi.zero_phase_linear([0.0, 0.0], [1e-16, 2e-16])
    with pytest.raises(ValueError):
        qphi.zero_phase_linear(phases, [np.nan, 1e-16])


class Pump:
    """Pump whose UP current is (0.8 + 0.025 code) of DN, times (1 + mismatch)."""

    def __init__(self, mismatch, fixed=0.0):
        self.mismatch = mismatch
        self.fixed = fixed
        self.calls = []

    def up(self, code):
        return 20 * UA * (0.8 + 0.025 * code) * (1 + self.mismatch)

    def zero_phase(self, code, cal):
        self.calls.append((code, cal))
        overlap = 2 * NS if cal else 0.35 * NS
        up, down = self.up(code), 20 * UA
        late = (down * overlap - self.fixed) / up - overlap
        if late > 0:
            return late
        return -((up * overlap + self.fixed) / down - overlap)


@pytest.mark.parametrize("mismatch, code", [(0.0, 7), (-0.06, 10), (0.043, 6), (0.11, 4), (-0.13, 13)])
def test_trim_search_reaches_the_balancing_code(mismatch, code):
    pump = Pump(mismatch)
    found, trials = qphi.trim_search(pump.zero_phase)
    ideal = (1 / (1 + mismatch) - 0.8) / 0.025
    assert found == code == int(np.floor(ideal - 1e-9))
    assert pump.up(found) < 20 * UA <= pump.up(found + 1)
    assert [cal for _, cal, _, _ in trials] == [True, False, False, False]
    assert [call[0] for call in pump.calls][0] == 8


def test_trim_search_keeps_a_bit_when_ref_is_early():
    pump = Pump(-0.06)
    _, trials = qphi.trim_search(pump.zero_phase)
    for code, _, phase, kept in trials:
        assert kept == (phase > 0) == (pump.up(code) < 20 * UA)


def test_trim_search_last_bits_see_the_operating_overlap():
    # 0.3 fC of fixed UP charge moves the balance by a third of a step at 2 ns
    # and by nearly two steps at 0.35 ns
    pump = Pump(-0.06, fixed=0.3e-15)
    found, _ = qphi.trim_search(pump.zero_phase)
    assert found == 8
    assert pump.zero_phase(found, False) > 0 > pump.zero_phase(found + 1, False)
    cal_only, _ = qphi.trim_search(lambda code, cal: pump.zero_phase(code, True))
    assert cal_only == 10


def test_trim_search_low_bits_reach_a_balance_four_codes_off():
    # -0.45 fC of fixed charge puts the balance at 0.35 ns four codes above the
    # one at 2 ns; three bits with cal low reach it, two do not
    pump = Pump(-0.06, fixed=-0.45e-15)
    found, _ = qphi.trim_search(pump.zero_phase)
    assert found == 13
    assert pump.zero_phase(found, False) > 0 > pump.zero_phase(found + 1, False)
    two_bits, _ = qphi.trim_search(pump.zero_phase, cal_bits=2)
    assert two_bits == 11


def test_trim_search_top_bit_bounds_the_result():
    # +0.45 fC puts the balance at 0.35 ns just below code 8 while the balance
    # at 2 ns lies above it: bit 3, decided with cal high, stays set
    pump = Pump(-0.06, fixed=0.45e-15)
    found, trials = qphi.trim_search(pump.zero_phase)
    assert found == 8
    assert trials[0][:2] == (8, True) and trials[0][3]
    assert pump.zero_phase(7, False) > 0 > pump.zero_phase(8, False)


def test_trim_search_garbled_trial_raises():
    with pytest.raises(ValueError):
        qphi.trim_search(lambda code, cal: np.nan)


# ------------------------------------------------------------------------------
# Blind zone by bisection, and the reset check
# ------------------------------------------------------------------------------

import importlib.util   # noqa: E402

_spec = importlib.util.spec_from_file_location("pfdcp_bench", os.path.join(ROOT, "benches", "pfdcp.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def detector(ref_edges, fb_edges, time, blind, ref_high, fb_high, stuck=False):
    """Three-state detector deaf for blind after a reset.

    With stuck, a closing edge that finds the leading input already low resets
    only its own side, and the leading pulse stays on.
    """
    events = sorted([(t, 1) for t in ref_edges] + [(t, -1) for t in fb_edges])
    high = {1: ref_high, -1: fb_high}
    last_rise = {1: -np.inf, -1: -np.inf}
    state, deaf_until, times, states = 0, -np.inf, [0.0], [0]
    for t, step in events:
        if t < deaf_until:
            continue
        last_rise[step] = t
        if state == -step:
            leading = -step
            if stuck and t - last_rise[leading] > high[leading]:
                continue
            state, deaf_until = 0, t + blind
        else:
            state = max(-1, min(1, state + step))
        times.append(t)
        states.append(state)
    index = np.searchsorted(np.array(times), time, side="right") - 1
    return np.array(states)[index]


def synthetic_trial(blind, stuck=False):
    def trial(configuration, gap):
        offset, duty = configuration
        ref_edges, fb_edges, opening = bench.blind_edges(offset, gap, bench.blind_history(offset, gap))
        time = np.arange(0, opening + 11 * NS, 5 * PS)
        state = detector(ref_edges, fb_edges, time, blind, 10 * NS, duty * 20 * NS * (1 + offset), stuck)
        return qphi.judge_edges(ref_edges, fb_edges, time, 20 * UA * state, 20 * UA, 20 * NS, 0.35 * NS)
    return trial


CONFIGURATIONS = [(offset, duty) for offset in (0.01, -0.01, 0.10, -0.10) for duty in (0.40, 0.60)]


@pytest.mark.parametrize("offset", [0.01, -0.01, 0.10, -0.10])
def test_blind_edges_open_at_the_gap(offset):
    for gap in (0.1 * NS, 0.6 * NS, 1.9 * NS):
        ref_edges, fb_edges, opening = bench.blind_edges(offset, gap, bench.blind_history(offset, gap))
        time = np.arange(0, opening + 11 * NS, 5 * PS)
        state = detector(ref_edges, fb_edges, time, 0.0, 10 * NS, 8 * NS)
        judged = qphi.missed_edges(ref_edges, fb_edges, time, 20 * UA * state, 20 * UA, 20 * NS, skip=0.5)
        gaps = sorted(judged_gap for judged_gap, _ in judged)
        assert gaps[0] == pytest.approx(gap, abs=1e-15)
        assert not any(flag for _, flag in judged)
        assert opening in (ref_edges[-1], fb_edges[-1])


@pytest.mark.parametrize("blind", [0.65 * NS, 0.31 * NS])
def test_blind_search_finds_a_known_width(blind):
    low, high, judged = qphi.blind_search(synthetic_trial(blind), CONFIGURATIONS, 2 * NS, 25 * PS)
    assert low < blind <= high
    assert high - low <= 25.001 * PS
    assert set(judged) == set(CONFIGURATIONS)
    assert all(judged[configuration] for configuration in CONFIGURATIONS)


def test_blind_search_without_blind_zone():
    low, high, _ = qphi.blind_search(synthetic_trial(0.0), CONFIGURATIONS, 2 * NS, 25 * PS)
    assert low == 0.0
    assert high <= 25.001 * PS


def test_blind_search_worst_configuration_in_both_orders():
    def trial(configuration, gap):
        width = {(0.01, 0.4): 0.5 * NS, (-0.10, 0.6): 0.8 * NS}[configuration]
        return [(gap, gap < width), (gap + 0.2 * NS, gap + 0.2 * NS < width)]
    for order in ([(0.01, 0.4), (-0.10, 0.6)], [(-0.10, 0.6), (0.01, 0.4)]):
        low, high, _ = qphi.blind_search(trial, order, 2 * NS, 25 * PS)
        assert low < 0.8 * NS <= high <= low + 25.001 * PS


def test_failed_reset_is_a_miss():
    # The opening-edge check alone reads this detector as having no blind zone
    ref_edges, fb_edges, opening = bench.blind_edges(0.10, 1.5 * NS, 2)
    time = np.arange(0, opening + 11 * NS, 5 * PS)
    current = 20 * UA * detector(ref_edges, fb_edges, time, 0.0, 10 * NS, 8.8 * NS, stuck=True)
    opening_only = qphi.missed_edges(ref_edges, fb_edges, time, current, 20 * UA, 20 * NS, skip=0.5)
    assert not any(flag for _, flag in opening_only)
    failures = qphi.reset_failures(ref_edges, fb_edges, time, current, 20 * UA, 0.35 * NS)
    assert failures and all(flag for _, flag in failures)

    low, high, _ = qphi.blind_search(synthetic_trial(0.0, stuck=True), CONFIGURATIONS, 2 * NS, 25 * PS)
    assert high is None
    assert low >= 2 * NS


def test_reset_that_ends_late_is_a_miss():
    ref_edges, fb_edges, opening = bench.blind_edges(-0.10, 1.5 * NS, 2)
    time = np.arange(0, opening + 11 * NS, 5 * PS)
    state = detector(ref_edges, fb_edges, time, 0.0, 10 * NS, 7.2 * NS)
    closings = np.array(ref_edges)
    for closing in closings:
        late = (time >= closing) & (time < closing + 0.35 * NS + 0.65 * NS)
        state[late] = -1
    failures = qphi.reset_failures(ref_edges, fb_edges, time, 20 * UA * state, 20 * UA, 0.35 * NS)
    assert failures and all(flag for _, flag in failures)
    state = detector(ref_edges, fb_edges, time, 0.0, 10 * NS, 7.2 * NS)
    for closing in closings:
        state[(time >= closing) & (time < closing + 0.35 * NS + 0.4 * NS)] = -1
    failures = qphi.reset_failures(ref_edges, fb_edges, time, 20 * UA * state, 20 * UA, 0.35 * NS)
    assert failures and not any(flag for _, flag in failures)


def test_blind_search_garbled_trial_raises():
    with pytest.raises(ValueError):
        qphi.blind_search(lambda configuration, gap: [], CONFIGURATIONS, 2 * NS, 25 * PS)
    with pytest.raises(ValueError):
        qphi.blind_search(lambda configuration, gap: [(np.nan, False)], CONFIGURATIONS, 2 * NS, 25 * PS)
    with pytest.raises(ValueError):
        qphi.blind_search(synthetic_trial(0.0), CONFIGURATIONS, 2 * NS, 0.0)


def test_blind_search_truncated_record_raises():
    def trial(configuration, gap):
        offset, duty = configuration
        ref_edges, fb_edges, opening = bench.blind_edges(offset, gap, bench.blind_history(offset, gap))
        time = np.arange(0, opening + 5 * NS, 5 * PS)
        state = detector(ref_edges, fb_edges, time, 0.0, 10 * NS, duty * 20 * NS * (1 + offset))
        return qphi.judge_edges(ref_edges, fb_edges, time, 20 * UA * state, 20 * UA, 20 * NS, 0.35 * NS)
    with pytest.raises(ValueError):
        qphi.blind_search(trial, CONFIGURATIONS, 2 * NS, 25 * PS)


def test_reset_check_garbled_record_raises():
    ref_edges, fb_edges, opening = bench.blind_edges(0.10, 1.5 * NS, 2)
    time = np.arange(0, opening + 11 * NS, 5 * PS)
    current = 20 * UA * detector(ref_edges, fb_edges, time, 0.0, 10 * NS, 8.8 * NS)
    current[100] = np.nan
    with pytest.raises(ValueError):
        qphi.reset_failures(ref_edges, fb_edges, time, current, 20 * UA, 0.35 * NS)
    with pytest.raises(ValueError):
        qphi.judge_edges(ref_edges, fb_edges, time[:-1], current[:-1] * 0 + np.inf, 20 * UA, 20 * NS, 0.35 * NS)


# ------------------------------------------------------------------------------
# The bench's own chain on a synthetic detector and pump
# ------------------------------------------------------------------------------

class FakeSession:
    """Stands in for ngspice: checks each stimulus and returns the current of a known pump.

    UP is (0.8 + 0.025 code) of DN times (1 + mismatch); both are on for the
    overlap after each closing edge (2 ns with cal), and the detector is deaf
    for blind after each reset.
    """

    def __init__(self, mismatch=0.0, blind=0.0, down=20 * UA, stuck=False):
        self.mismatch, self.blind, self.down, self.stuck = mismatch, blind, down, stuck
        self.steps = {}
        self.directory = None
        self.runs = []

    def up(self, code):
        return self.down * (0.8 + 0.025 * code) * (1 + self.mismatch)

    def run(self, name, ref_rises, fb_rises, fb_high, stop, step, vctrl, code, cal):
        bench.pwl(ref_rises, [bench.PERIOD / 2] * len(ref_rises), 1.8, stop)
        bench.pwl(fb_rises, [fb_high] * len(fb_rises), 1.8, stop)
        self.runs.append(name)
        self.steps[name] = step
        times, states = qphi.ideal_state(ref_rises, fb_rises)
        overlap = (2 * NS if cal else bench.OVERLAP)
        # points just either side of every change keep the trapezoidal charge exact
        changes = np.concatenate([times, times + overlap, times + self.blind])
        time = np.unique(np.concatenate([np.arange(0, stop, 20 * PS), changes - 1e-19, changes + 1e-19, [stop]]))
        time = time[(time >= 0) & (time <= stop)]
        state = detector(ref_rises, fb_rises, time, self.blind, bench.PERIOD / 2, fb_high, self.stuck)
        both = np.zeros(time.size, dtype=bool)
        for index in range(1, times.size):
            if states[index] == 0 and states[index - 1] != 0:
                both |= (time >= times[index]) & (time < times[index] + overlap)
        up, down = self.up(code), self.down
        current = up * (state == 1) - down * (state == -1) + (up - down) * both
        return {"time": time, "icp": current}


def fake_zero_phase(session, code, cal):
    overlap = 2 * NS if cal else bench.OVERLAP
    up, down = session.up(code), session.down
    return (down - up) * overlap / (up if down > up else down)


@pytest.mark.parametrize("mismatch, code", [(-0.06, 10), (0.043, 6)])
def test_bench_trim_and_static_on_a_known_pump(mismatch, code, capsys):
    session = FakeSession(mismatch)
    found, trials = bench.search_trim(session, 1.8)
    assert found == code
    assert [cal for _, cal, _, _ in trials] == [True, False, False, False]
    for trial_code, cal, phase, _ in trials:
        expected = fake_zero_phase(session, trial_code, cal)
        assert np.sign(phase) == np.sign(expected)
        if expected > 0:
            assert phase == pytest.approx(expected, abs=0.01 * PS)
    bench.print_static(session, 1.8, found)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = abs(fake_zero_phase(session, found, False)) / PS
    assert float(printed["static_error_ps"]) == pytest.approx(expected, abs=0.01)
    assert float(printed["static_mid_ps"]) == pytest.approx(-expected if session.up(found) > 20 * UA
                                                             else expected, abs=0.01)


def test_bench_gain_on_a_known_pump(tmp_path, capsys):
    session = FakeSession(-0.06)
    session.directory = str(tmp_path)
    mean = bench.print_gain(session, 1.8, 10)
    up, down, overlap = session.up(10), session.down, bench.OVERLAP
    expected_mean = (up * (5 * NS + overlap) - down * overlap + down * (5 * NS + overlap) - up * overlap) / (10 * NS)
    assert mean == pytest.approx(expected_mean, rel=1e-3)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = max(abs(up / expected_mean - 1), abs(down / expected_mean - 1))
    assert float(printed["gain_dev_pct"]) == pytest.approx(worst * 100, abs=0.01)
    assert float(printed["gain_ua"]) == pytest.approx(expected_mean / UA, rel=1e-3)


@pytest.mark.parametrize("blind", [0.0, 0.55 * NS])
def test_bench_blind_zone_on_a_known_detector(blind, capsys):
    session = FakeSession(blind=blind)
    bench.print_blind(session, 1.8, 8, 20 * UA)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    low, high = float(printed["blind_zone_low_ns"]), float(printed["blind_zone_ns"])
    assert low * NS < blind + 1e-15 <= high * NS + 1e-15 if blind else low == 0.0
    assert high - low <= 0.026


def test_bench_blind_zone_with_a_failed_reset(capsys):
    session = FakeSession(stuck=True)
    bench.print_blind(session, 1.8, 8, 20 * UA)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["blind_zone_ns"]) >= 2.0


@pytest.mark.parametrize("line, error", [
    ("Error: no such device or model name vq", True),
    ("alter: too many args.", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08", True),
    ("bogus: no such command available in ngspice", True),
    (" meas tran q integ i(vcp) from=1n to=2n failed!", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Warning: A2 = 1.21092 is larger than 1. A2 is set to 1 and A1 is set to 0.", False),
    ("No. of Data Rows : 617", False),
])
def test_session_reads_ngspice_errors(line, error):
    assert bool(bench.Session.ERRORS.search(line)) == error
