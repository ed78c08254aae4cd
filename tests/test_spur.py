# ------------------------------------------------------------------------------
# test_spur.py : fractional spur measurement of the model bench
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loopfit      # noqa: E402
import model        # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 50e6
COUNT = 16384
BIN   = F_REF / COUNT


def tone(amplitude, offset, count=COUNT, phase=0.3):
    k = np.arange(count)
    return amplitude * np.sin(2 * np.pi * offset * k / F_REF + phase)


def floor(count=COUNT, sigma=1e-5, seed=11):
    return sigma * np.random.default_rng(seed).normal(size=count)


# ------------------------------------------------------------------------------
# One record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, offset", [(0.02, 160 * BIN), (2e-3, 288 * BIN)])
def test_tone_reads_half_its_peak_deviation(amplitude, offset):
    result = loopfit.worst_spur(tone(amplitude, offset) + floor(), F_REF, 97.66e3)
    assert result["level_dbc"] == pytest.approx(20 * math.log10(amplitude / 2), abs=0.5)
    assert result["offset_hz"] == pytest.approx(offset, abs=BIN / 2)
    assert result["tone"]


def test_tone_between_bins_reads_within_the_scalloping():
    amplitude, offset = 0.01, 200.5 * BIN
    result = loopfit.worst_spur(tone(amplitude, offset) + floor(), F_REF, 97.66e3)
    assert -1.5 < result["level_dbc"] - 20 * math.log10(amplitude / 2) <= 0.01
    assert abs(result["offset_hz"] - offset) <= BIN


def test_record_without_a_tone_is_a_bound():
    result = loopfit.worst_spur(floor(sigma=1e-3), F_REF, 97.66e3)
    assert not result["tone"]
    assert result["level_dbc"] < -60


def test_tone_below_the_search_is_not_read():
    theta = tone(0.05, 2 * BIN) + tone(0.002, 320 * BIN) + floor()
    result = loopfit.worst_spur(theta, F_REF, 97.66e3, low=10e3)
    assert result["offset_hz"] == pytest.approx(320 * BIN)


def test_record_too_short_for_the_lowest_offset_fails():
    with pytest.raises(ValueError, match="too short"):
        loopfit.worst_spur(tone(0.01, 64 * F_REF / 2048, count=2048), F_REF, 97.66e3)


def test_record_with_nan_fails():
    theta = tone(0.01, 160 * BIN)
    theta[500] = np.nan
    with pytest.raises(ValueError):
        loopfit.worst_spur(theta, F_REF, 97.66e3)


def test_first_spur_offset_above_and_below_an_integer():
    assert loopfit.first_spur_offset(2048, F_REF) == pytest.approx(97.65625e3)
    assert loopfit.first_spur_offset(2 ** 20 - 2048, F_REF) == pytest.approx(97.65625e3)
    with pytest.raises(ValueError):
        loopfit.first_spur_offset(2 ** 20, F_REF)


# ------------------------------------------------------------------------------
# Over channels
# ------------------------------------------------------------------------------

def test_worse_channel_is_picked_in_either_order():
    louder = loopfit.worst_spur(tone(0.02, 160 * BIN) + floor(), F_REF, 97.66e3)
    quieter = loopfit.worst_spur(tone(0.002, 288 * BIN) + floor(), F_REF, 97.66e3)
    assert loopfit.worst_channel([louder, quieter]) is louder
    assert loopfit.worst_channel([quieter, louder]) is louder


def test_worst_channel_of_none_fails():
    with pytest.raises(ValueError):
        loopfit.worst_channel([])


def test_spur_channels_put_first_spurs_in_the_band():
    chosen = model.spur_channels()
    assert len(chosen) == 16
    for channel in chosen:
        assert model.spur_in_band(channel)
        first = loopfit.first_spur_offset(channel["frac"], F_REF)
        # the first spur falls on a bin of the record
        assert first / (F_REF / model.SPUR_CYCLES) == pytest.approx(round(first / (F_REF / model.SPUR_CYCLES)))
    grid = [channel for channel in model.channels() if model.spur_in_band(channel)]
    assert {round(channel["frac"] / 2 ** 20, 4) for channel in grid} == {0.0123, 0.9877}


# ------------------------------------------------------------------------------
# Spectrum file
# ------------------------------------------------------------------------------

def test_spectrum_file_round_trip(tmp_path):
    result = loopfit.worst_spur(tone(0.02, 160 * BIN) + floor(), F_REF, 97.66e3)
    path = tmp_path / "spur_spectrum.csv"
    loopfit.write_spur_csv(path, result, {"corner": "tt_27C_1v80", "loop_bandwidth_hz": "1e+06"})
    offset, level, facts = loopfit.read_spur_csv(path)
    assert offset.size == level.size == COUNT // 2
    assert float(facts["worst_level_dbc"]) == pytest.approx(result["level_dbc"], abs=1e-3)
    assert facts["kind"] == "tone"


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loopfit.read_spur_csv(tmp_path / "spur_spectrum.csv")


def test_garbled_spectrum_file_fails():
    with pytest.raises(ValueError):
        loopfit.read_spur_csv(CASES / "spur_garbled.csv")


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_record(tmp_path / "spur_n8_f2048.csv")


def test_record_with_nan_in_the_file_fails(tmp_path):
    path = tmp_path / "spur_n8_f2048.csv"
    rows = [f"{k * 20e-9:.9e},{k * 8.002:.6f},{k * 8.002 + 4:.6f}" for k in range(4096)]
    rows[1000] = rows[1000].rsplit(",", 1)[0] + ",nan"
    path.write_text("# loop model record\nref_s,vco_phase_cycles,vco_phase_at_fall_cycles\n"
                    + "\n".join(rows) + "\n")
    _, phase = model.read_record(path)
    with pytest.raises(model.BenchError):
        model.spur_of({"nint": 8, "frac": 2048, "ratio": 8 + 2048 / 2 ** 20}, phase)


# ------------------------------------------------------------------------------
# Bench report
# ------------------------------------------------------------------------------

def bench_result(theta, frac):
    channel = {"nint": 8, "frac": frac, "ratio": 8 + frac / 2 ** 20}
    return model.spur_of(channel, theta / (2 * np.pi) + channel["ratio"] * np.arange(theta.size))


def test_report_prints_the_worst_and_writes_its_spectrum(tmp_path, capsys):
    results = [bench_result(tone(0.002, 288 * BIN) + floor(), 5120),
               bench_result(tone(0.02, 160 * BIN) + floor(), 2048)]
    model.report_spurs({"dir": tmp_path, "corner": "tt_27C_1v80"}, results, [])
    out = capsys.readouterr().out
    assert "spur_dbc = -40.00" in out
    assert "N = 8 + 2048/2^20, 488.3 kHz offset (a tone)" in out
    assert out.count("# spur at N = 8 + ") == 2
    _, _, facts = loopfit.read_spur_csv(tmp_path / "spur_spectrum.csv")
    assert facts["frac"] == "2048"


def test_report_of_a_bound_says_so(tmp_path, capsys):
    results = [bench_result(floor(sigma=1e-3), 2048)]
    model.report_spurs({"dir": tmp_path, "corner": "tt_27C_1v80"}, results, [])
    out = capsys.readouterr().out
    assert "largest bin as a bound" in out
    assert "spur_dbc = " in out


def test_report_with_a_channel_unlocked_prints_no_figure(tmp_path, capsys):
    results = [bench_result(tone(0.02, 160 * BIN) + floor(), 2048)]
    missing = [{"nint": 11, "frac": 18432, "ratio": 11 + 18432 / 2 ** 20}]
    model.report_spurs({"dir": tmp_path, "corner": "tt_27C_1v80"}, results, missing)
    captured = capsys.readouterr()
    assert "spur_dbc =" not in captured.out
    assert "N = 11 + 18432/2^20" in captured.err
