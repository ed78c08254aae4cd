# ------------------------------------------------------------------------------
# test_model_agreement.py : transistor record read by the agreement check
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model                # noqa: E402
import model_agreement      # noqa: E402

VDD  = 1.8
STEP = 20e-12


def pulses(time, rises, high):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + high)] = VDD
    return value


def write_run(folder, errors, words):
    """edges.txt and moduli.txt as the loop deck writes them (no single scale)."""
    period = 20e-9
    ref = 40e-9 + period * np.arange(len(errors) + 4)
    fb = np.concatenate([[ref[0] - 2 * period + 3e-9, ref[0] - period + 2e-9], ref[:len(errors)] + errors])
    time = np.arange(0, ref[-1] + period, STEP)
    edges = np.column_stack([time, pulses(time, ref, 10e-9), time, pulses(time, fb, 9e-9)])
    np.savetxt(folder / "edges.txt", edges)
    # p changes 0.3 ns after each fb edge, so each edge reads the word before it
    bits = np.zeros((time.size, 5))
    current = words[0]
    levels = np.full(time.size, current)
    for edge, word in zip(fb, words[1:]):
        levels[time >= edge + 0.3e-9] = word
    for column, bit in enumerate(range(4, -1, -1)):
        bits[:, column] = ((levels >> bit) & 1) * VDD
    moduli = np.column_stack([np.column_stack([time, bits[:, k]]) for k in range(5)])
    np.savetxt(folder / "moduli.txt", moduli)
    return ref[0]


def test_transistor_record_errors_and_words(tmp_path):
    errors = np.linspace(4e-9, 0.5e-9, model_agreement.CYCLES)
    words = [8 + (k % 3) for k in range(model_agreement.CYCLES + 3)]
    ref_edge = write_run(tmp_path, errors, words)
    measured, read = model_agreement.transistor_record(tmp_path, ref_edge, VDD)
    assert measured[0] == pytest.approx(4e-9, abs=2 * STEP)
    assert measured[-1] == pytest.approx(0.5e-9, abs=2 * STEP)
    # two edges before the compared one, each reading the word before it
    assert list(read[:5]) == words[:5]


def test_transistor_record_missing_file_fails(tmp_path):
    with pytest.raises((model.BenchError, ValueError)):
        model_agreement.transistor_record(tmp_path, 40e-9, VDD)


class FailedFuture:
    """The block runs' future, failed as a lag fit can fail."""

    def result(self):
        raise model_agreement.model.BenchError("tuning lag: time constants [4.4 -0.8] ns")


def test_failed_comparison_prints_no_figure_and_does_not_exit(tmp_path, capsys):
    value = model_agreement.step_error(tmp_path, 8, 314573, 11, 2, 8, 0.9468, 160e-9, 4e-9,
                                       FailedFuture())
    out = capsys.readouterr()
    assert value is None
    assert "step_error_pct =" not in out.out
    assert "step_error_pct not printed" in out.out and "tuning lag" in out.err
