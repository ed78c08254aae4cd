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
