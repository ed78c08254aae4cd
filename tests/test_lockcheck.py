# ------------------------------------------------------------------------------
# test_lockcheck.py : known-answer tests of the lock measurement
# ------------------------------------------------------------------------------

import filecmp
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, CASES)

import lockcheck            # noqa: E402
import make_lock_cases      # noqa: E402

NS = 1e-9


def judge_case(name):
    ref, fb = lockcheck.read_edges(os.path.join(CASES, name + ".csv"))
    return lockcheck.judge(ref, fb)


# ------------------------------------------------------------------------------
# Generated records
# ------------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    make_lock_cases.main(str(tmp_path))
    written = sorted(os.listdir(tmp_path))
    assert written
    for name in written:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


# ------------------------------------------------------------------------------
# Locked record
# ------------------------------------------------------------------------------

def expected_settle_s(width=lockcheck.SETTLE_CYCLES, tau=make_lock_cases.TAU):
    # window mean of 4 ns * exp(-k/tau) falls to 0.5 ns at this cycle
    gain = (1 - math.exp(-width / tau)) / (width * (1 - math.exp(-1 / tau)))
    cycle = math.ceil(tau * math.log(make_lock_cases.START * gain / 0.5e-9))
    return cycle * make_lock_cases.T_REF


def test_locked_record():
    result = judge_case("lock_locked")
    assert result["locked"] == 1
    assert result["slips"] == 0
    assert result["cycles"] == 256
    assert len(result["window_means_s"]) == 8
    assert abs(result["phase_error_s"]) < 0.1 * NS
    assert result["window_means_s"][0] == pytest.approx(1.41 * NS, abs=0.1 * NS)
    assert result["settle_s"] == pytest.approx(expected_settle_s(), abs=40e-9)


def test_lag_is_positive():
    result = judge_case("lock_lag_7ns")
    assert result["locked"] == 0
    assert result["slips"] == 0
    assert result["phase_error_s"] == pytest.approx(7.0 * NS, abs=0.1 * NS)
    assert result["settle_s"] is None


# ------------------------------------------------------------------------------
# Settling and first cycles
# ------------------------------------------------------------------------------

def test_decay_settles_on_8_cycle_means():
    result = judge_case("lock_decay")
    assert result["cycles"] == 130
    assert result["locked"] == 1
    assert result["settle_s"] == pytest.approx(22 * make_lock_cases.T_REF, abs=1e-12)
    assert result["settle_s"] == pytest.approx(expected_settle_s(), abs=1e-12)


@pytest.mark.parametrize("width, tau", [(32, 12.0), (4, 12.0), (8, 24.0), (8, 6.0)])
def test_decay_settle_tells_window_and_time_constant(width, tau):
    result = judge_case("lock_decay")
    assert abs(result["settle_s"] - expected_settle_s(width, tau)) >= make_lock_cases.T_REF


def test_ripple_alone_never_settles_cycle_by_cycle():
    ripple = make_lock_cases.pattern(130)
    assert np.max(np.abs(ripple)) > 0.5 * NS
    index = lockcheck.settling_index(ripple, np.zeros(130, dtype=bool))
    assert index == 0
    assert lockcheck.settling_index(ripple, np.zeros(130, dtype=bool), width=1) is None


def test_first_cycles_in_order_and_sign():
    result = judge_case("lock_decay")
    expected = (make_lock_cases.settling(16) + make_lock_cases.pattern(16))
    assert len(result["first_errors_s"]) == 16
    assert result["first_errors_s"] == pytest.approx(list(expected), abs=2e-12)
    assert result["first_errors_s"][0] == pytest.approx(4.843 * NS, abs=2e-12)


def test_lead_settles_alike():
    ref, fb = lockcheck.read_edges(os.path.join(CASES, "lock_decay.csv"))
    error = fb - ref[:-1]
    result = lockcheck.judge(ref, ref[:-1] - error)
    assert result["first_errors_s"][0] == pytest.approx(-4.843 * NS, abs=2e-12)
    assert result["settle_s"] == pytest.approx(22 * make_lock_cases.T_REF, abs=1e-12)


def test_late_excursion_moves_settle():
    ref, fb = lockcheck.read_edges(os.path.join(CASES, "lock_decay.csv"))
    late = fb.copy()
    late[100:104] += 1.5 * NS
    result = lockcheck.judge(ref, late)

    # windows from cycle 95 to 101 hold three or four of the late cycles
    assert result["settle_s"] == pytest.approx(102 * make_lock_cases.T_REF, abs=1e-12)


def test_garbled_decay_record_raises():
    with pytest.raises(lockcheck.RecordError, match="not finite"):
        judge_case("lock_decay_garbled")


def test_settle_needs_one_window():
    with pytest.raises(lockcheck.RecordError):
        lockcheck.settling_index(np.zeros(7), np.zeros(7, dtype=bool))


# ------------------------------------------------------------------------------
# Slips
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["lock_slip_extra", "lock_slip_missing"])
def test_recent_slip_breaks_lock(name):
    result = judge_case(name)
    assert result["locked"] == 0
    assert result["recent_slips"] == 1
    assert result["slips"] == 1


def test_early_slip_keeps_lock():
    result = judge_case("lock_slip_early")
    assert result["locked"] == 1
    assert result["slips"] == 1
    assert result["recent_slips"] == 0
    assert result["settle_s"] == pytest.approx(101 * make_lock_cases.T_REF, abs=1e-12)


# ------------------------------------------------------------------------------
# Drift and offset
# ------------------------------------------------------------------------------

def test_drift_breaks_lock():
    result = judge_case("lock_drift")
    means = result["window_means_s"]
    assert abs(means[-1]) < 0.5 * NS and abs(means[-2]) < 0.5 * NS
    assert means[-1] - means[-2] > 0.35 * NS
    assert result["locked"] == 0


def test_small_drift_keeps_lock():
    result = judge_case("lock_drift_small")
    assert result["locked"] == 1


@pytest.mark.parametrize("name, offset", [("lock_offset_pos", 0.6), ("lock_offset_neg", -0.6)])
def test_offset_breaks_lock(name, offset):
    result = judge_case(name)
    assert result["locked"] == 0
    assert result["phase_error_s"] == pytest.approx(offset * NS, abs=0.1 * NS)
    assert result["settle_s"] is None


def test_offset_inside_keeps_lock():
    result = judge_case("lock_offset_inside")
    assert result["locked"] == 1
    assert result["phase_error_s"] == pytest.approx(0.4 * NS, abs=0.1 * NS)


# ------------------------------------------------------------------------------
# Waveform edges
# ------------------------------------------------------------------------------

def test_waveform_rising_edges():
    ref, fb = lockcheck.read_waveform(os.path.join(CASES, "lock_waveform.txt"), 1.8)
    assert ref * 1e9 == pytest.approx([2.05, 22.05, 42.05, 62.05], abs=1e-3)
    assert fb * 1e9 == pytest.approx([5.05, 25.05, 45.05, 65.05], abs=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_short_record_raises():
    with pytest.raises(lockcheck.RecordError):
        judge_case("lock_short")


def test_garbled_record_raises():
    with pytest.raises(lockcheck.RecordError, match=":201:"):
        judge_case("lock_garbled")


def test_missing_record_raises():
    with pytest.raises(lockcheck.RecordError):
        judge_case("lock_absent")


def test_no_fb_raises():
    ref, _ = lockcheck.read_edges(os.path.join(CASES, "lock_locked.csv"))
    with pytest.raises(lockcheck.RecordError):
        lockcheck.judge(ref, [])


def test_garbled_waveform_raises():
    with pytest.raises(lockcheck.RecordError):
        lockcheck.read_waveform(os.path.join(CASES, "lock_garbled.csv"), 1.8)


def test_command_fails_on_missing_file():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "lockcheck.py"),
                           os.path.join(CASES, "lock_absent.csv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_command_prints_figures():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "lockcheck.py"),
                           os.path.join(CASES, "lock_locked.csv")],
                          capture_output=True, text=True, check=True)
    assert "locked = 1" in done.stdout
