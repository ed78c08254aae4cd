# ------------------------------------------------------------------------------
# test_power.py : known-answer tests of tools/supplypower.py
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dutycycle    # noqa: E402
import supplypower  # noqa: E402

CASES  = ROOT / "tests" / "cases"
PERIOD = 20e-9
VDD    = 1.8


def square(amps, share, cycles=12, step=10e-12, edge=100e-12):
    """Current high for share of each period, with linear edges."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - share * PERIOD) / edge, 0, 1)
    return time, amps * (rise - fall)


# ------------------------------------------------------------------------------
# Averaging
# ------------------------------------------------------------------------------

def test_square_half():
    time, current = square(1e-3, 0.5)
    power = supplypower.average_power(time, current, VDD, 2 * PERIOD, PERIOD, 8)
    assert power == pytest.approx(0.9e-3, rel=1e-3)


def test_square_quarter():
    time, current = square(2e-3, 0.25)
    power = supplypower.average_power(time, current, VDD, 3 * PERIOD, PERIOD, 5)
    assert power == pytest.approx(0.9e-3, rel=1e-3)


def test_window_off_the_edges():
    # A window that starts inside a pulse still spans whole cycles
    time, current = square(1e-3, 0.5)
    power = supplypower.average_power(time, current, VDD, 2.3 * PERIOD, PERIOD, 6)
    assert power == pytest.approx(0.9e-3, rel=1e-3)


def test_steady():
    time = np.linspace(0, 100e-9, 11)
    power = supplypower.average_power(time, np.full(11, 2e-3), VDD, 0, PERIOD, 5)
    assert power == pytest.approx(3.6e-3)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_wrong_sign():
    time, current = square(1e-3, 0.5)
    with pytest.raises(supplypower.PowerError, match="wrong trace or sign"):
        supplypower.average_power(time, -current, VDD, 2 * PERIOD, PERIOD, 8)


def test_window_outside_trace():
    time, current = square(1e-3, 0.5, cycles=4)
    with pytest.raises(supplypower.PowerError, match="outside"):
        supplypower.average_power(time, current, VDD, 2 * PERIOD, PERIOD, 8)


def test_part_cycles():
    time, current = square(1e-3, 0.5)
    with pytest.raises(supplypower.PowerError):
        supplypower.average_power(time, current, VDD, 0, PERIOD, 2.5)


def test_not_finite():
    time, current = square(1e-3, 0.5)
    current = current.copy()
    current[100] = np.nan
    with pytest.raises(supplypower.PowerError):
        supplypower.average_power(time, current, VDD, 0, PERIOD, 4)


def test_missing_supply_trace(tmp_path):
    time, current = square(1e-3, 0.5)
    path = tmp_path / "supplies.txt"
    np.savetxt(path, np.column_stack([time, -current]), header="time i(vdd_vco)", comments="")
    with pytest.raises(dutycycle.MeasurementError, match="no trace"):
        dutycycle.read_traces(path, ["i(vdd_vco)", "i(vdd_outbuf)"])


def test_garbled_supply_file():
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.read_traces(CASES / "power_garbled.txt", ["i(vdd_vco)"])
