# ------------------------------------------------------------------------------
# test_duty.py : known-answer tests of tools/dutycycle.py
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dutycycle  # noqa: E402

CASES  = ROOT / "tests" / "cases"
PERIOD = 1.25e-9
EDGE   = 60e-12
VDD    = 1.71


# ------------------------------------------------------------------------------
# Synthetic clocks
# ------------------------------------------------------------------------------

def clock(duty, cycles=24, step=2e-12, first=0.3e-9, period=PERIOD):
    """Trapezoid clock with linear edges, high for duty percent at vdd/2."""
    time = np.arange(0, first + cycles * period, step)
    high = duty / 100 * period
    phase = np.mod(time - first, period)
    rise = np.clip(phase / EDGE + 0.5, 0, 1)
    fall = np.clip((phase - high) / EDGE + 0.5, 0, 1)
    values = VDD * (rise - fall)
    values[time < first - EDGE / 2] = 0
    return time, values


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [40.0, 50.0, 60.0])
def test_known_duty(duty):
    time, values = clock(duty)
    assert dutycycle.duty_pct(time, values, VDD / 2, 6, 16) == pytest.approx(duty, abs=0.1)


def test_frequency():
    time, values = clock(45.0)
    assert dutycycle.frequency(time, values, VDD / 2, 6, 16) == pytest.approx(1 / PERIOD, rel=1e-4)


def test_swapped_polarity_reads_complement():
    time, values = clock(40.0)
    inverted = VDD - values
    assert dutycycle.duty_pct(time, inverted, VDD / 2, 6, 16) == pytest.approx(60.0, abs=0.1)


def test_too_few_cycles():
    time, values = clock(50.0, cycles=12)
    with pytest.raises(dutycycle.MeasurementError, match="cycles"):
        dutycycle.duty_pct(time, values, VDD / 2, 6, 16)


def test_flat_trace():
    time = np.linspace(0, 30e-9, 3000)
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.duty_pct(time, np.full(time.size, VDD), VDD / 2, 6, 16)


def test_glitch_refused():
    time, values = clock(50.0)
    inside = (time > 12.0e-9) & (time < 12.05e-9)
    values = values.copy()
    values[inside] = VDD - values[inside]
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.duty_pct(time, values, VDD / 2, 6, 16)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def write_wave(path, time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=f"time {names}", comments="")


def test_file_round_trip(tmp_path):
    time, values = clock(40.0)
    path = tmp_path / "clock.txt"
    write_wave(path, time, {"v(out)": VDD - values, "v(clk_out)": values})
    read_time, traces = dutycycle.read_traces(path, ["v(out)", "v(clk_out)"])
    assert dutycycle.duty_pct(read_time, traces["v(clk_out)"], VDD / 2, 6, 16) == \
        pytest.approx(40.0, abs=0.1)


def test_missing_file(tmp_path):
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.read_traces(tmp_path / "absent.txt", ["v(clk_out)"])


def test_missing_trace(tmp_path):
    time, values = clock(40.0)
    path = tmp_path / "clock.txt"
    write_wave(path, time, {"v(out)": values})
    with pytest.raises(dutycycle.MeasurementError, match="no trace"):
        dutycycle.read_traces(path, ["v(clk_out)"])


def test_garbled_file():
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.read_traces(CASES / "duty_garbled.txt", ["v(out)", "v(clk_out)"])


def test_cut_file():
    with pytest.raises(dutycycle.MeasurementError):
        dutycycle.read_traces(CASES / "duty_cut.txt", ["v(out)", "v(clk_out)"])


# ------------------------------------------------------------------------------
# Tuning search
# ------------------------------------------------------------------------------

def curve(value):
    """Monotone, bent tuning curve, 600 MHz at 0.4 V to about 900 MHz at 1.4 V."""
    return 600e6 + 420e6 * (value - 0.4) - 120e6 * (value - 0.4) ** 2


def test_tune_converges():
    calls = []

    def measure(value):
        calls.append(value)
        return curve(value)

    value, found, trials = dutycycle.tune(measure, 800e6, 0.4, 1.4, 0.9, curve(0.9),
                                          0.3 * curve(0.9), 0.005, 5)
    assert abs(found - 800e6) <= 0.005 * 800e6
    assert found == curve(value)
    assert len(calls) <= 3
    assert len(trials) == len(calls) + 1


def test_tune_outside_range():
    with pytest.raises(dutycycle.TuningError, match="top"):
        dutycycle.tune(curve, 950e6, 0.4, 1.4, 0.9, curve(0.9), 0.3 * curve(0.9), 0.005, 5)
    with pytest.raises(dutycycle.TuningError, match="bottom"):
        dutycycle.tune(curve, 500e6, 0.4, 1.4, 0.9, curve(0.9), 0.3 * curve(0.9), 0.005, 5)


def test_tune_bounded():
    # A slope guess a hundred times too steep creeps, and one step is allowed
    with pytest.raises(dutycycle.TuningError, match="in 1 steps"):
        dutycycle.tune(curve, 800e6, 0.4, 1.4, 0.9, curve(0.9), 30 * curve(0.9), 0.005, 1)


def test_nearest_band():
    centre = {band: 960e6 / 1.07 ** band for band in range(16)}
    runs = []

    def measure(band):
        runs.append(band)
        return centre[band]

    band, readings = dutycycle.nearest_band(measure, 800e6, 0, 1.073, 3)
    assert band == min(centre, key=lambda code: abs(centre[code] - 800e6))
    assert len(runs) <= 3
    assert set(readings) == set(runs)


def test_nearest_band_dead():
    with pytest.raises(dutycycle.TuningError):
        dutycycle.nearest_band(lambda band: 0.0, 800e6, 0, 1.073, 3)
