# ------------------------------------------------------------------------------
# test_lpf_fit.py : known answers for the filter network fit
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import blocks  # noqa: E402

R3 = 48.5e3


def admittance(c1, r2, c2, extra_conductance=0.0):
    points = []
    for k in range(78):
        frequency = 1e3 * 10 ** (k / 10)
        w = 2 * math.pi * frequency
        value = 1 / R3 + 1j * w * c1 + 1j * w * c2 / (1 + 1j * w * r2 * c2) + extra_conductance
        points.append((frequency, value))
    return points


# ------------------------------------------------------------------------------
# Known networks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c1, r2, c2", [(1.1e-12, 19.9e3, 25.6e-12),
                                         (1.28e-12, 23.2e3, 28.8e-12),
                                         (0.55e-12, 39.8e3, 12.8e-12)])
def test_network_recovered(c1, r2, c2):
    fit_c1, fit_r2, fit_c2, misfit = blocks.fit_zero(admittance(c1, r2, c2), R3)
    assert fit_c1 == pytest.approx(c1, rel=0.005)
    assert fit_r2 == pytest.approx(r2, rel=0.005)
    assert fit_c2 == pytest.approx(c2, rel=0.005)
    assert misfit < 0.05


def test_ripple_cap_a_few_ff_larger():
    fit_c1, fit_r2, _, misfit = blocks.fit_zero(admittance(1.1078e-12, 19.9e3, 25.6e-12), R3)
    assert fit_r2 == pytest.approx(19.9e3, rel=0.002)
    assert fit_c1 == pytest.approx(1.1078e-12, rel=0.002)
    assert misfit < 0.05


def test_leak_shows_as_misfit():
    *_, misfit = blocks.fit_zero(admittance(1.1e-12, 19.9e3, 25.6e-12, extra_conductance=2e-6), R3)
    assert misfit > blocks.FIT_LIMIT


def test_no_points_fails():
    with pytest.raises(blocks.BenchError):
        blocks.fit_zero([], R3)
