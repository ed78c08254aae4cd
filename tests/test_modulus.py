# ------------------------------------------------------------------------------
# test_modulus.py : tests of the modulus read-back
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import modulus  # noqa: E402


def bit_waves(words, period=20e-9, vdd=1.8, points=40):
    """Bits of each word held for one period, p4 in the first column."""
    time = np.arange(len(words) * points) * period / points
    index = (time // period).astype(int)
    bits = np.array([[(words[i] >> bit) & 1 for bit in range(4, -1, -1)] for i in index])
    return time, bits * vdd


def test_known_words():
    words = [8, 9, 7, 10, 5, 20, 16, 15]
    time, bits = bit_waves(words)
    edges = 20e-9 * np.arange(len(words)) + 10e-9
    assert list(modulus.moduli_at(edges, time, bits, 0.9)) == words


def test_bit_order_matters():
    # 1 and 16 differ only in which end of the word the bit sits
    time, bits = bit_waves([1, 16])
    edges = np.array([10e-9, 30e-9])
    assert list(modulus.moduli_at(edges, time, bits, 0.9)) == [1, 16]


def test_summary_values():
    result = modulus.summary([8, 9, 7, 8, 11, 5])
    assert result["low"] == 5 and result["high"] == 11
    assert result["distinct"] == 5
    assert result["mean"] == pytest.approx(8.0)


def test_mismatched_input_fails():
    time, bits = bit_waves([8, 9])
    with pytest.raises(modulus.ModulusError):
        modulus.moduli_at([10e-9], time[:-3], bits, 0.9)


def test_garbled_input_fails():
    time, bits = bit_waves([8, 9])
    bits[5, 2] = np.nan
    with pytest.raises(modulus.ModulusError):
        modulus.moduli_at([10e-9], time, bits, 0.9)


def test_no_edges_fail():
    time, bits = bit_waves([8, 9])
    with pytest.raises(modulus.ModulusError):
        modulus.moduli_at([1.0], time, bits, 0.9)
    with pytest.raises(modulus.ModulusError):
        modulus.summary([])
