# ------------------------------------------------------------------------------
# test_waveform.py : known-answer tests of tools/waveform.py
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"

PERIOD = 20e-9
HIGH   = 6e-9
EDGE   = 100e-12
FIRST  = 2e-9
VDD    = 1.8


# ------------------------------------------------------------------------------
# Synthetic square wave
# ------------------------------------------------------------------------------

def square(cycles=6, first=FIRST, high=HIGH, step=10e-12):
    """Trapezoid train on a uniform grid, 30 % duty at the half level."""
    count = int(round((cycles * PERIOD + 5e-9) / step))
    time, values = [], []
    for k in range(count + 1):
        t = k * step
        phase = (t - first + EDGE / 2) % PERIOD if t >= first - EDGE / 2 else None
        if phase is None or t > first + (cycles - 1) * PERIOD + high + EDGE:
            level = 0.0
        elif phase < EDGE:
            level = phase / EDGE
        elif phase < high:
            level = 1.0
        elif phase < high + EDGE:
            level = 1.0 - (phase - high) / EDGE
        else:
            level = 0.0
        time.append(t)
        values.append(VDD * level)
    return time, values


def write(path, columns, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_period_and_duty():
    time, values = square()
    assert waveform.period(time, values, VDD / 2) == pytest.approx(PERIOD, rel=1e-3)
    assert waveform.duty(time, values, VDD / 2) == pytest.approx(30.0, abs=0.1)


def test_rise_and_fall_are_not_swapped():
    time, values = square()
    rises = waveform.crossings(time, values, VDD / 2, "rise")
    falls = waveform.crossings(time, values, VDD / 2, "fall")
    assert rises[0] == pytest.approx(FIRST, abs=1e-12)
    assert falls[0] == pytest.approx(FIRST + HIGH, abs=1e-12)
    assert len(rises) == len(falls) == 6


def test_window_limits_cycles():
    time, values = square()
    assert len(waveform.periods(time, values, VDD / 2, start=30e-9)) == 3


def test_unequal_rise_and_fall_delays():
    time, source = square()
    _, target = square(first=FIRST + 300e-12, high=HIGH + 200e-12)
    rise = waveform.delay(time, source, target, VDD / 2, VDD / 2, "rise")
    fall = waveform.delay(time, source, target, VDD / 2, VDD / 2, "fall")
    assert rise == pytest.approx(300e-12, abs=2e-12)
    assert fall == pytest.approx(500e-12, abs=2e-12)


def test_inverting_delay():
    time, source = square()
    _, target = square(first=FIRST + 300e-12, high=HIGH + 200e-12)
    inverted = [VDD - v for v in target]
    assert waveform.delay(time, source, inverted, VDD / 2, VDD / 2, "rise",
                          target_edge="fall") == pytest.approx(300e-12, abs=2e-12)


@pytest.mark.parametrize("layout", ["paired", "vecnames", "singlescale"])
def test_read_layouts(tmp_path, layout):
    time, values = square()
    _, slow = square(first=FIRST + 1e-9)
    path = tmp_path / "trace.txt"
    if layout == "paired":
        write(path, [time, values, time, slow])
        traces = waveform.read(path, names=["v(a)", "v(b)"])
    elif layout == "vecnames":
        write(path, [time, values, time, slow], ["time", "v(a)", "time", "v(b)"])
        traces = waveform.read(path)
    else:
        write(path, [time, values, slow], ["time", "v(a)", "v(b)"])
        traces = waveform.read(path)
    assert list(traces) == ["v(a)", "v(b)"]
    assert waveform.duty(*traces["v(a)"], VDD / 2) == pytest.approx(30.0, abs=0.1)
    assert waveform.delay(traces["v(a)"][0], traces["v(a)"][1], traces["v(b)"][1],
                          VDD / 2, VDD / 2, "rise") == pytest.approx(1e-9, abs=2e-12)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(path)


def test_garbled_number():
    with pytest.raises(waveform.WaveformError, match=":3:"):
        waveform.read(CASES / "waveform_garbled.txt")


def test_ragged_row():
    with pytest.raises(waveform.WaveformError, match="columns"):
        waveform.read(CASES / "waveform_ragged.txt")


def test_time_backwards(tmp_path):
    path = write(tmp_path / "back.txt", [[0.0, 2e-9, 1e-9], [0.0, 1.8, 0.0]])
    with pytest.raises(waveform.WaveformError, match="backwards"):
        waveform.read(path)


def test_flat_trace_has_no_period():
    time = [k * 1e-10 for k in range(100)]
    with pytest.raises(waveform.WaveformError):
        waveform.period(time, [0.0] * 100, VDD / 2)


def test_part_cycle_has_no_duty():
    time, values = square()
    with pytest.raises(waveform.WaveformError):
        waveform.duty(time, values, VDD / 2, start=30e-9, stop=45e-9)
