# ------------------------------------------------------------------------------
# test_divcount.py : known answers for the divider cycle count
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import divcount  # noqa: E402

PERIOD = 1e-9
VDD    = 1.8


def synthetic(lengths, high_fraction=0.5, points=20):
    """Square clk and a div_out whose cycles last the given clk counts."""
    total = sum(lengths) + 2
    time = np.arange(total * points) * PERIOD / points
    clock = np.where((time / PERIOD) % 1 < 0.5, VDD, 0.0)
    output = np.zeros_like(time)
    start = 0.75 * PERIOD
    for length in lengths:
        stop = start + length * PERIOD
        high = start + high_fraction * length * PERIOD
        output[(time >= start) & (time < high)] = VDD
        start = stop
    output[(time >= start) & (time < start + PERIOD)] = VDD
    return time, clock, output


def write_waveform(path, time, clock, output):
    np.savetxt(path, np.column_stack([time, clock, time, output]))


def played(lengths):
    """Words that give these cycle lengths, cycle i being held to word i - LATENCY."""
    return lengths[divcount.LATENCY:]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_clean_record_has_no_error():
    lengths = [7, 7, 7, 8, 7, 9, 6, 8, 15, 16, 15, 17, 5]
    time, clock, output = synthetic(lengths)
    errors, low, high, rows = divcount.check(time, clock, output, played(lengths), VDD / 2, settle=0)
    assert errors == 0
    assert [row[3] for row in rows] == lengths[divcount.LATENCY:]
    assert low == pytest.approx(50, abs=1) and high == pytest.approx(50, abs=1)


def test_one_cycle_one_count_short():
    lengths = [7, 8, 7, 9, 8, 15, 16, 15]
    sequence = played(lengths)
    short = list(lengths)
    short[4] -= 1
    time, clock, output = synthetic(short)
    errors, _, _, rows = divcount.check(time, clock, output, sequence, VDD / 2, settle=0)
    assert errors == 1
    wrong = [row for row in rows if row[2] != row[3]]
    assert wrong[0][2] == 8 and wrong[0][3] == 7


def test_swapped_pair_gives_two_errors():
    lengths = [7, 8, 7, 9, 16, 15, 8, 7]
    sequence = played(lengths)
    swapped = list(lengths)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    time, clock, output = synthetic(swapped)
    errors, _, _, _ = divcount.check(time, clock, output, sequence, VDD / 2, settle=0)
    assert errors == 2


def test_latency_off_by_one_is_caught():
    lengths = [5, 9, 6, 12, 7, 16, 8, 20]
    time, clock, output = synthetic(lengths)
    early = lengths[divcount.LATENCY + 1:] + [5]
    errors, _, _, _ = divcount.check(time, clock, output, early, VDD / 2, settle=0)
    assert errors >= 6


def test_duty_min_and_max_in_both_orders():
    for first, second in ((0.42, 0.58), (0.58, 0.42)):
        lengths = [10, 10, 10, 10]
        t, clock, output_a = synthetic(lengths, first)
        _, _, output_b = synthetic(lengths, second)
        output = np.where(t < 2.75 * 10 * PERIOD, output_a, output_b)
        _, low, high, _ = divcount.check(t, clock, output, played(lengths), VDD / 2, settle=0)
        assert low == pytest.approx(42, abs=0.6)
        assert high == pytest.approx(58, abs=0.6)


def test_factor_of_two_in_clock_is_caught():
    lengths = [8, 8, 8, 8, 8]
    time, clock, output = synthetic(lengths, points=40)
    doubled = np.where((time / (PERIOD / 2)) % 1 < 0.5, VDD, 0.0)
    errors, _, _, _ = divcount.check(time, doubled, output, played(lengths), VDD / 2, settle=0)
    assert errors >= 3


# ------------------------------------------------------------------------------
# Start-up pulses and player alignment
# ------------------------------------------------------------------------------
def with_glitch(time, output, at, width):
    glitched = output.copy()
    glitched[(time >= at) & (time < at + width)] = 0.0
    return glitched


def test_glitch_after_start_is_counted():
    lengths = [8, 8, 8, 8, 8, 8]
    time, clock, output = synthetic(lengths, points=40)
    glitched = with_glitch(time, output, 0.75 * PERIOD + 3 * 8 * PERIOD + PERIOD, 0.2 * PERIOD)
    errors, _, _, _ = divcount.check(time, clock, glitched, played(lengths) + [8],
                                     VDD / 2, settle=0, start=0.5 * PERIOD)
    assert errors >= 1


def test_pulses_before_start_are_dropped():
    lengths = [9, 7, 8, 15, 16, 15]
    time, clock, output = synthetic(lengths, points=40)
    glitched = with_glitch(time, output, 0.75 * PERIOD + PERIOD, 0.2 * PERIOD)
    start = 0.75 * PERIOD + 9 * PERIOD - 0.25 * PERIOD
    errors, _, _, rows = divcount.check(time, clock, glitched, lengths[1 + divcount.LATENCY:],
                                        VDD / 2, settle=0, start=start)
    assert errors == 0
    assert [row[3] for row in rows] == lengths[1 + divcount.LATENCY:]


def player_times(lengths):
    return list(0.75 * PERIOD + PERIOD * np.cumsum([0] + lengths))


def test_player_on_every_rise_passes():
    lengths = [7, 8, 16, 15]
    time, _, output = synthetic(lengths, points=200)
    divcount.compare_edges(time, output, VDD / 2, 0.0, player_times(lengths))


def test_player_double_step_is_caught():
    lengths = [7, 8, 16, 15]
    time, _, output = synthetic(lengths, points=200)
    edges = player_times(lengths)
    doubled = sorted(edges + [edges[2] + 5e-12])
    with pytest.raises(ValueError):
        divcount.compare_edges(time, output, VDD / 2, 0.0, doubled)
    with pytest.raises(ValueError):
        divcount.compare_edges(time, output, VDD / 2, 0.0, edges[:-1])
    shifted = list(edges)
    shifted[1] += PERIOD
    with pytest.raises(ValueError):
        divcount.compare_edges(time, output, VDD / 2, 0.0, shifted)


def pin_waveforms(time, lengths, words, delays):
    """p pins, most significant first, moving to word i + 1 a delay after rise i."""
    rises = player_times(lengths)
    value = np.full(len(time), words[0])
    for edge, delay in enumerate(delays):
        value[time >= rises[edge] + delay] = words[edge + 1]
    return [np.where((value >> bit) & 1, VDD, 0.0) for bit in (4, 3, 2, 1, 0)]


def test_arrival_delays_known_answer():
    lengths = [7, 8, 16, 15, 7]
    words = [7, 8, 16, 15, 7, 7]
    delays = [1.0e-9, 3.0e-9, 0.2e-9, 2.5e-9, 0.5e-9]
    time, _, output = synthetic(lengths, points=100)
    pins = pin_waveforms(time, lengths, words, delays)
    found = divcount.arrival_delays(time, output, pins, VDD / 2, 0.0, words)
    assert sorted(found) == [0, 1, 2, 3]
    for edge in found:
        assert found[edge] == pytest.approx(delays[edge], abs=0.02e-9)


def test_arrival_of_wrong_word_raises():
    lengths = [7, 8, 16, 15, 7]
    words = [7, 8, 16, 15, 7, 7]
    time, _, output = synthetic(lengths, points=100)
    pins = pin_waveforms(time, lengths, [7, 8, 16, 14, 7, 7], [1e-9] * 5)
    with pytest.raises(ValueError):
        divcount.arrival_delays(time, output, pins, VDD / 2, 0.0, words)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_waveform_file_round_trip(tmp_path):
    lengths = [7, 8, 15, 16, 7]
    time, clock, output = synthetic(lengths)
    path = tmp_path / "wave.txt"
    write_waveform(path, time, clock, output)
    sequence_path = tmp_path / "p.txt"
    sequence_path.write_text("# header\n" + "".join(f"{value}\n" for value in played(lengths)))
    assert divcount.main([str(path), str(sequence_path), "--threshold", "0.9"]) == 0


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(OSError):
        divcount.read_waveform(str(tmp_path / "none.txt"))


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 1.8 oops 0\n2e-9 0 2e-9 1.8\n")
    with pytest.raises(ValueError):
        divcount.read_waveform(str(path))


def test_short_record_raises():
    lengths = [8, 8, 8, 8, 8, 8]
    time, clock, output = synthetic(lengths)
    with pytest.raises(ValueError):
        divcount.check(time, clock, output, played(lengths) * 4, VDD / 2, settle=0)


def test_garbled_sequence_raises(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# header\n7\n8\nseven\n")
    with pytest.raises(ValueError):
        divcount.read_sequence(str(path))


def test_missing_sequence_raises(tmp_path):
    with pytest.raises(OSError):
        divcount.read_sequence(str(tmp_path / "none.txt"))
