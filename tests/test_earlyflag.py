# ------------------------------------------------------------------------------
# test_earlyflag.py : known-answer tests of the early flag's turning leads
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import earlyflag            # noqa: E402

PS = 1e-12
NS = 1e-9
LEADS = (-100, -50, -20, -5, 5, 20, 50, 100, 200, 400, 800)


def trials(read):
    """Trials over LEADS on both sides, read(side, lead in ps) giving each reading."""
    rows = []
    for side in ("ref", "fb"):
        other = "fb" if side == "ref" else "ref"
        for lead in LEADS:
            rows.append((side, lead * PS, other, read(side, lead)))
    return rows


def sticky(hold_ref, hold_fb):
    """A flag that turns only beyond a hold on each side, preset the other way."""
    def read(side, lead):
        hold = hold_ref if side == "ref" else hold_fb
        other = "fb" if side == "ref" else "ref"
        return side if lead >= hold else other
    return read


def shifted(threshold):
    """A flag without hold whose decision point is fb ahead by threshold ps."""
    def read(side, lead):
        ref_lead = lead if side == "ref" else -lead
        return "ref" if ref_lead > -threshold else "fb"
    return read


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_schedule_presets_and_trials():
    offsets, rows = earlyflag.schedule([5 * PS, -20 * PS], 1 * NS, 2, 2)
    assert offsets[0] == -1 * NS
    assert offsets[-1] == -1 * NS
    assert len(rows) == 4
    side, lead, first, after = rows[0]
    assert (side, lead) == ("ref", 5 * PS)
    assert list(offsets[first - 2:first]) == [-1 * NS, -1 * NS]
    assert list(offsets[first:after]) == [5 * PS, 5 * PS]
    side, lead, first, after = rows[3]
    assert (side, lead) == ("fb", -20 * PS)
    assert list(offsets[first - 2:first]) == [1 * NS, 1 * NS]
    assert list(offsets[first:after]) == [20 * PS, 20 * PS]


def test_schedule_rejects_bad_leads():
    with pytest.raises(ValueError):
        earlyflag.schedule([0.0], 1 * NS, 2, 2)
    with pytest.raises(ValueError):
        earlyflag.schedule([2 * NS], 1 * NS, 2, 2)
    with pytest.raises(ValueError):
        earlyflag.schedule([float("nan")], 1 * NS, 2, 2)
    with pytest.raises(ValueError):
        earlyflag.schedule([5 * PS], 1 * NS, 0, 2)


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

def test_pair_edges_signs():
    ref = np.array([10, 30, 50]) * NS
    fb = np.array([10.02, 29.95, 51]) * NS
    offsets = earlyflag.pair_edges(ref, fb, 20 * NS)
    assert offsets == pytest.approx(np.array([20, -50, 1000]) * PS, abs=1e-15)


def test_pair_edges_missing_fb():
    with pytest.raises(ValueError):
        earlyflag.pair_edges(np.array([10, 30]) * NS, np.array([10.1]) * NS, 20 * NS)
    with pytest.raises(ValueError):
        earlyflag.pair_edges(np.array([10 * NS, np.nan]), np.array([10 * NS]), 20 * NS)


def test_reading_levels():
    assert earlyflag.reading(1.79, 1.8) == "ref"
    assert earlyflag.reading(0.01, 1.8) == "fb"
    assert earlyflag.reading(0.9, 1.8) is None
    with pytest.raises(ValueError):
        earlyflag.reading(float("nan"), 1.8)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def test_sticky_flag_known_answer():
    result = earlyflag.judge(trials(sticky(361, 589)))
    assert result["ref"][0] == pytest.approx(400 * PS)
    assert result["fb"][0] == pytest.approx(800 * PS)
    assert 200 * PS in result["ref"][1]
    assert 400 * PS in result["fb"][1]
    assert not result["ref"][2] and not result["fb"][2]


def test_sides_are_not_swapped():
    result = earlyflag.judge(trials(sticky(30, 300)))
    assert result["ref"][0] == pytest.approx(50 * PS)
    assert result["fb"][0] == pytest.approx(400 * PS)
    result = earlyflag.judge(trials(sticky(300, 30)))
    assert result["ref"][0] == pytest.approx(400 * PS)
    assert result["fb"][0] == pytest.approx(50 * PS)


def test_offset_gives_figures_of_opposite_sign():
    result = earlyflag.judge(trials(shifted(40)))
    assert result["ref"][0] == pytest.approx(-20 * PS)
    assert result["fb"][0] == pytest.approx(50 * PS)
    result = earlyflag.judge(trials(shifted(-40)))
    assert result["ref"][0] == pytest.approx(50 * PS)
    assert result["fb"][0] == pytest.approx(-20 * PS)


def test_order_of_trials_does_not_matter():
    rows = trials(sticky(30, 300))
    forward = earlyflag.judge(rows)
    backward = earlyflag.judge(list(reversed(rows)))
    assert forward["ref"][0] == backward["ref"][0]
    assert forward["fb"][0] == backward["fb"][0]


def test_ideal_flag_is_a_bound():
    result = earlyflag.judge(trials(shifted(0)))
    assert result["ref"][0] == pytest.approx(5 * PS)
    assert result["fb"][0] == pytest.approx(5 * PS)
    result = earlyflag.judge(trials(lambda side, lead: side))
    assert result["ref"][0] == pytest.approx(-100 * PS)
    assert result["ref"][2]


def test_failed_preset_counts_as_wrong():
    rows = [(side, lead, side, read) for side, lead, _, read in trials(sticky(0, 0))]
    result = earlyflag.judge(rows)
    assert result["ref"][0] is None
    assert result["fb"][0] is None


def test_stale_band_inside_right_leads():
    def read(side, lead):
        if side == "ref" and 100 <= lead <= 200:
            return "fb"
        return sticky(5, 5)(side, lead)
    result = earlyflag.judge(trials(read))
    assert result["ref"][0] == pytest.approx(400 * PS)


def test_garbled_trials_fail():
    with pytest.raises(ValueError):
        earlyflag.judge([])
    with pytest.raises(ValueError):
        earlyflag.judge([("ref", 5 * PS, "fb", "ref")])
    with pytest.raises(ValueError):
        earlyflag.judge([("up", 5 * PS, "fb", "ref"), ("fb", 5 * PS, "ref", "fb")])
    with pytest.raises(ValueError):
        earlyflag.judge([("ref", float("nan"), "fb", "ref"), ("fb", 5 * PS, "ref", "fb")])
    with pytest.raises(ValueError):
        earlyflag.judge([("ref", 5 * PS, "fb", "high"), ("fb", 5 * PS, "ref", "fb")])
    with pytest.raises(ValueError):
        earlyflag.judge([("ref", 5 * PS, "fb", "ref"), ("ref", 5 * PS, "fb", "ref"),
                         ("fb", 5 * PS, "ref", "fb")])
