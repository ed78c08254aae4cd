# ------------------------------------------------------------------------------
# test_tuning.py : known answers for the VCO measurements
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import tuning  # noqa: E402

CASES = os.path.join(HERE, "cases")


def square(period, duty=0.5, cycles=20, edge=50e-12, step=5e-12, vdd=1.8, delay=0.3e-9):
    times = np.arange(0.0, delay + cycles * period, step)
    phase = ((times - delay) % period) / period
    rise = edge / period
    high = np.clip(phase / rise, 0, 1) * (phase < duty)
    fall = np.clip(1 - (phase - duty) / rise, 0, 1) * (phase >= duty)
    values = vdd * np.where(phase < duty, high, fall)
    values[times < delay] = 0.0
    return times, values


def table(tops, bottoms, codes=None, mids=None):
    codes = list(range(len(tops))) if codes is None else codes
    rows = []
    for code, top, bottom in zip(codes, tops, bottoms):
        rows += [(code, 0.4, bottom), (code, 0.9, (bottom + top) / 2), (code, 1.4, top)]
    return rows


# ------------------------------------------------------------------------------
# Frequency from a waveform
# ------------------------------------------------------------------------------

def test_square_wave_frequency():
    times, values = square(1.25e-9)
    assert tuning.frequency(times, values, 0.9) == pytest.approx(800e6, rel=1e-4)


def test_rising_edges_only():
    # A 30 % duty cycle moves the falling edges, never the rising ones.
    times, values = square(2.5e-9, duty=0.3)
    edges = tuning.rising_crossings(times, values, 0.9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 2.5e-9), rel=1e-6)
    falling = tuning.rising_crossings(times, 1.8 - values, 0.9)
    assert falling[0] - edges[0] == pytest.approx(0.75e-9, rel=1e-3)


def test_window_limits():
    slow_times, slow_values = square(2e-9, cycles=10)
    fast_times, fast_values = square(1e-9, cycles=20, delay=0)
    times = np.concatenate([slow_times, slow_times[-1] + 5e-12 + fast_times])
    values = np.concatenate([slow_values, fast_values])
    split = slow_times[-1]
    assert tuning.frequency(times, values, 0.9, stop=split) == pytest.approx(500e6, rel=1e-3)
    assert tuning.frequency(times, values, 0.9, start=split + 1e-9) == pytest.approx(1e9, rel=1e-3)


def test_unsettled_window_fails():
    slow_times, slow_values = square(2e-9, cycles=10)
    fast_times, fast_values = square(1.8e-9, cycles=10, delay=0)
    times = np.concatenate([slow_times, slow_times[-1] + 5e-12 + fast_times])
    values = np.concatenate([slow_values, fast_values])
    with pytest.raises(tuning.MeasurementError):
        tuning.frequency(times, values, 0.9)


def test_too_few_cycles_fails():
    times, values = square(1e-9, cycles=3)
    with pytest.raises(tuning.MeasurementError):
        tuning.frequency(times, values, 0.9)


def test_flat_waveform_fails():
    times = np.linspace(0, 10e-9, 1000)
    with pytest.raises(tuning.MeasurementError):
        tuning.frequency(times, np.zeros_like(times), 0.9)


def test_non_finite_sample_fails():
    times, values = square(1e-9)
    values[100] = np.nan
    with pytest.raises(tuning.MeasurementError):
        tuning.frequency(times, values, 0.9)


def test_wrdata_round_trip(tmp_path):
    times, values = square(1.25e-9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([times, values]))
    read_times, read_values = tuning.read_wrdata(path)
    assert tuning.frequency(read_times, read_values, 0.9) == pytest.approx(800e6, rel=1e-4)


def test_garbled_wrdata_fails():
    with pytest.raises(tuning.MeasurementError):
        tuning.read_wrdata(os.path.join(CASES, "tuning_wrdata_garbled.txt"))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        tuning.read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_good_table_known_answer():
    figures = tuning.summary(tuning.read_table(os.path.join(CASES, "tuning_good.csv")))
    assert figures["fmin_mhz"] == pytest.approx(730)
    assert figures["fmax_mhz"] == pytest.approx(1050)
    # (980 - 850) / 980 = 13.27 %, (900 - 790) / 900 = 12.22 %
    assert figures["overlap_pct"] == pytest.approx(12.2222, rel=1e-4)


@pytest.mark.parametrize("bottoms, tops, expected", [
    ([820.0, 700.0, 560.0], [1000.0, 900.0, 800.0], 80 / 900 * 100),
    ([800.0, 700.0, 600.0], [1000.0, 900.0, 760.0], 60 / 760 * 100),
])
def test_worst_overlap_in_both_orders(bottoms, tops, expected):
    # The smaller overlap sits first in one case and last in the other.
    assert tuning.summary(table(tops, bottoms))["overlap_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("ascending", [False, True])
def test_band_codes_either_way(ascending):
    tops = [1000.0, 920.0, 840.0, 780.0]
    bottoms = [820.0, 760.0, 690.0, 620.0]
    codes = [0, 1, 2, 3] if not ascending else [3, 2, 1, 0]
    figures = tuning.summary(table(tops, bottoms, codes))
    assert figures["fmin_mhz"] == pytest.approx(620)
    assert figures["fmax_mhz"] == pytest.approx(1000)
    # lowest overlap is (840 - 760) / 840
    assert figures["overlap_pct"] == pytest.approx(80 / 840 * 100)


def test_gap_gives_negative_overlap():
    figures = tuning.summary(table([1000.0, 800.0], [850.0, 700.0]))
    assert figures["overlap_pct"] == pytest.approx(-50 / 800 * 100)


def test_non_monotonic_band_order_fails():
    rows = table([1000.0, 1020.0, 800.0], [800.0, 820.0, 650.0])
    with pytest.raises(tuning.MeasurementError):
        tuning.summary(rows)


def test_falling_tuning_fails():
    rows = [(0, 0.4, 900.0), (0, 1.4, 880.0), (1, 0.4, 800.0), (1, 1.4, 850.0)]
    with pytest.raises(tuning.MeasurementError):
        tuning.summary(rows)


def test_missing_band_fails():
    with pytest.raises(tuning.MeasurementError):
        tuning.summary(table([1000.0, 900.0, 800.0], [850.0, 760.0, 680.0], codes=[0, 1, 3]))


def test_missing_point_fails():
    rows = table([1000.0, 900.0], [850.0, 760.0])
    with pytest.raises(tuning.MeasurementError):
        tuning.summary(rows[:-1])


def test_garbled_table_fails():
    with pytest.raises(tuning.MeasurementError):
        tuning.read_table(os.path.join(CASES, "tuning_garbled.csv"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        tuning.read_table(tmp_path / "tuning.csv")


def test_table_round_trip(tmp_path):
    rows = table([1000.0, 900.0], [850.0, 760.0])
    path = tmp_path / "tuning.csv"
    tuning.write_table(path, rows)
    assert tuning.summary(tuning.read_table(path)) == pytest.approx(tuning.summary(rows))


# ------------------------------------------------------------------------------
# Temperature hold
# ------------------------------------------------------------------------------

def hold_tables():
    cold = tuning.read_table(os.path.join(CASES, "hold_cold.csv"))
    hot = tuning.read_table(os.path.join(CASES, "hold_hot.csv"))
    return cold, hot


@pytest.mark.parametrize("targets", [[500, 700], [700, 500]])
def test_hold_known_answer(targets):
    # Chosen cold, 500 MHz takes band 1 (525 at vmid) and hot it spans 470 to 630,
    # so 30 MHz or 6 %. Chosen hot, 500 MHz takes band 1 (550) and cold it spans
    # 450 to 600, so 50 MHz or 10 %. 700 MHz leaves 8.57 % and 14.3 %.
    cold, hot = hold_tables()
    figure, worst = tuning.hold(cold, hot, 0.9, 0.45, 1.35, targets)
    assert figure == pytest.approx(6.0)
    assert worst["cold_to_hot"] == pytest.approx((6.0, 500, 1))
    assert worst["hot_to_cold"] == pytest.approx((10.0, 500, 1))


def test_hold_swapped_order_gives_other_direction():
    cold, hot = hold_tables()
    assert tuning.hold_direction(cold, hot, 0.9, 0.45, 1.35, [500, 700])[0] == pytest.approx(6.0)
    assert tuning.hold_direction(hot, cold, 0.9, 0.45, 1.35, [500, 700])[0] == pytest.approx(10.0)
    figure, worst = tuning.hold(hot, cold, 0.9, 0.45, 1.35, [500, 700])
    assert figure == pytest.approx(6.0)
    assert worst["hot_to_cold"] == pytest.approx((6.0, 500, 1))
    assert worst["cold_to_hot"] == pytest.approx((10.0, 500, 1))


def test_hold_nearest_band_at_vmid():
    # 610 MHz lies 85 MHz from band 1 and 90 MHz from band 0 at vmid cold, so
    # band 1 is chosen and hot it ends at 630: 20 / 610.
    cold, hot = hold_tables()
    margin, target, band = tuning.hold_direction(cold, hot, 0.9, 0.45, 1.35, [610])
    assert (target, band) == (610, 1)
    assert margin == pytest.approx(20 / 610 * 100)


def test_hold_window_end_interpolated():
    # With the window at 0.675 and 1.125 V, band 0 hot spans 690 to 790.
    cold, hot = hold_tables()
    margin, _, band = tuning.hold_direction(cold, hot, 0.9, 0.675, 1.125, [700])
    assert band == 0
    assert margin == pytest.approx(10 / 700 * 100)


def test_hold_target_outside_every_band_is_negative():
    # 900 MHz takes band 0, which tops out at 840 hot and 800 cold.
    cold, hot = hold_tables()
    figure, worst = tuning.hold(cold, hot, 0.9, 0.45, 1.35, [900])
    assert figure == pytest.approx(-100 / 900 * 100)
    assert worst["cold_to_hot"][0] == pytest.approx(-60 / 900 * 100)


def test_hold_default_targets():
    # Every 5 MHz from 400 to 800. Chosen hot, 640 MHz takes band 1 (550 against
    # 740 at vmid), which cold ends at 600: -40 / 640. Chosen cold, 615 MHz takes
    # band 0 (700 against 525), which hot starts at 640: -25 / 615.
    cold, hot = hold_tables()
    figure, worst = tuning.hold(cold, hot, 0.9, 0.45, 1.35)
    assert len(tuning.HOLD_TARGETS) == 81
    assert figure == pytest.approx(-6.25)
    assert worst["hot_to_cold"] == pytest.approx((-6.25, 640, 1))
    assert worst["cold_to_hot"] == pytest.approx((-25 / 615 * 100, 615, 0))


def test_hold_garbled_table_fails():
    with pytest.raises(tuning.MeasurementError):
        tuning.read_table(os.path.join(CASES, "hold_garbled.csv"))


def test_hold_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        tuning.read_table(tmp_path / "tuning_125.csv")


def test_hold_band_missing_on_one_side_fails():
    cold, hot = hold_tables()
    with pytest.raises(tuning.MeasurementError):
        tuning.hold(cold, [row for row in hot if row[0] != 2], 0.9, 0.45, 1.35)


def test_hold_window_outside_the_points_fails():
    cold, hot = hold_tables()
    with pytest.raises(tuning.MeasurementError):
        tuning.hold(cold, hot, 0.9, 0.40, 1.35)


def test_hold_empty_targets_fail():
    cold, hot = hold_tables()
    with pytest.raises(tuning.MeasurementError):
        tuning.hold(cold, hot, 0.9, 0.45, 1.35, [])


@pytest.mark.parametrize("scales", [(0.96, 1.04), (1.04, 0.96)])
def test_retarget_hold_known_answer(scales):
    # 500 MHz takes band 1 either way. Chosen cold and held hot (470 to 630),
    # 480 MHz leaves 10 MHz, 2.08 %, and 520 MHz 50 MHz; chosen hot and held
    # cold (450 to 600), 480 and 520 MHz leave 30 and 70 MHz.
    cold, hot = hold_tables()
    figure, worst = tuning.retarget_hold(cold, hot, 0.9, 0.45, 1.35, [500], scales)
    assert figure == pytest.approx(10 / 480 * 100)
    assert worst[1:] == (500, 1, 0.96, "cold_to_hot")


def test_retarget_hold_scale_moves_the_frequency_not_the_band():
    cold, hot = hold_tables()
    margin, target, band = tuning.hold_direction(cold, hot, 0.9, 0.45, 1.35, [500], 1.04)
    assert (target, band) == (500, 1)
    assert margin == pytest.approx(50 / 520 * 100)


def test_retarget_hold_refuses_a_bad_scale():
    cold, hot = hold_tables()
    with pytest.raises(tuning.MeasurementError):
        tuning.hold_direction(cold, hot, 0.9, 0.45, 1.35, [500], 0.0)


# ------------------------------------------------------------------------------
# Drift, span, settling and pole
# ------------------------------------------------------------------------------

def test_drift_ratios_known():
    cold = table([500, 600], [300, 400])
    hot = table([550, 540], [330, 360])
    ratios, lowest, highest = tuning.drift_ratios(cold, hot, [0.4, 0.9, 1.4])
    assert ratios[0] == pytest.approx([1.1, 1.1, 1.1])
    assert ratios[1] == pytest.approx([0.9, 0.9, 0.9])
    assert lowest[:2] == (pytest.approx(0.9), 1)
    assert highest[:2] == (pytest.approx(1.1), 0)


def test_drift_ratios_swapped_tables_invert():
    cold = table([500, 600], [300, 400])
    hot = table([550, 540], [330, 360])
    _, lowest, highest = tuning.drift_ratios(hot, cold, [0.9])
    assert lowest[0] == pytest.approx(1 / 1.1)
    assert highest[0] == pytest.approx(1 / 0.9)


def test_drift_ratios_refuse_other_bands():
    with pytest.raises(tuning.MeasurementError):
        tuning.drift_ratios(table([500, 600], [300, 400]), table([500, 600], [300, 400], codes=[1, 2]), [0.9])
    with pytest.raises(tuning.MeasurementError):
        tuning.drift_ratios(table([500, 600], [300, 400]), table([500, 600], [300, 400]), [1.5])


def test_band_spans_known_and_least():
    # band 0: (500 - 300) / 400 = 50 %; band 1: (600 - 500) / 550 = 18.2 %
    spans, least = tuning.band_spans(table([500, 600], [300, 500]), 0.4, 0.9, 1.4)
    assert spans[0] == pytest.approx(50.0)
    assert spans[1] == pytest.approx(100 / 550 * 100)
    assert least == (pytest.approx(100 / 550 * 100), 1)
    spans, least = tuning.band_spans(table([600, 500], [500, 300]), 0.4, 0.9, 1.4)
    assert least[1] == 0


def test_band_spans_refuse_disorder():
    with pytest.raises(tuning.MeasurementError):
        tuning.band_spans(table([500, 600], [300, 400]), 0.9, 0.4, 1.4)


def test_settling_error_known():
    times = np.linspace(0, 10e-6, 1001)
    values = 20e-6 * (1 - 0.01 * np.exp(-times / 1e-6))
    errors = tuning.settling_error(times, values, 20e-6, [1e-6, 2e-6])
    assert errors[0] == pytest.approx(np.exp(-1), rel=1e-3)
    assert errors[1] == pytest.approx(np.exp(-2), rel=1e-3)
    # an error above final counts the same as one below
    errors = tuning.settling_error(times, 40e-6 - values, 20e-6, [1e-6])
    assert errors[0] == pytest.approx(np.exp(-1), rel=1e-3)


def test_settling_error_window_averages_ripple():
    times = np.linspace(0, 2e-6, 200001)
    ripple = 20e-6 * (1 + 0.01 * np.sin(2 * np.pi * 500e6 * times))
    # instantaneous reads see up to 1 %, a 20 ns mean sees the ten whole cycles' 0
    peak = tuning.settling_error(times, ripple, 20e-6, [1e-6 + 0.5e-9])[0]
    assert peak == pytest.approx(1.0, rel=1e-3)
    mean = tuning.settling_error(times, ripple, 20e-6, [1e-6 + 0.5e-9], window=20e-9)[0]
    assert mean < 1e-3
    # a step of 0.2 % is kept whole by the mean
    step = 20e-6 * (1 + 0.002 * (times > 0.5e-6))
    assert tuning.settling_error(times, step, 20e-6, [1e-6], window=20e-9)[0] == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(tuning.MeasurementError):
        tuning.settling_error(times, step, 20e-6, [2e-6], window=20e-9)


def test_settling_error_refuses_bad_input():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(tuning.MeasurementError):
        tuning.settling_error(times, np.ones(11), 1.0, [2e-6])
    with pytest.raises(tuning.MeasurementError):
        tuning.settling_error(times, np.ones(11), 0.0, [0.5e-6])
    values = np.ones(11)
    values[3] = np.nan
    with pytest.raises(tuning.MeasurementError):
        tuning.settling_error(times, values, 1.0, [0.5e-6])


def test_pole_of_first_order_response():
    freqs = np.logspace(5, 10, 201)
    response = 1 / np.abs(1 + 1j * freqs / 80e6)
    assert tuning.pole_hz(freqs, response) == pytest.approx(80e6, rel=0.01)
    # two poles at 100 MHz give the 3 dB point at 64.4 MHz, not 100 or 50
    twin = 1 / np.abs(1 + 1j * freqs / 100e6) ** 2
    assert tuning.pole_hz(freqs, twin) == pytest.approx(100e6 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_pole_refuses_flat_or_bad_sweep():
    freqs = np.logspace(5, 7, 21)
    with pytest.raises(tuning.MeasurementError):
        tuning.pole_hz(freqs, np.ones(21))
    with pytest.raises(tuning.MeasurementError):
        tuning.pole_hz(freqs[::-1], np.ones(21))
    with pytest.raises(tuning.MeasurementError):
        tuning.pole_hz(freqs, np.zeros(21))


def test_vco_bench_band_rate_interpolates_geometrically():
    sys.path.insert(0, os.path.join(HERE, "..", "benches"))
    import vco  # noqa: E402
    rates = {15: 350e6, 0: 1000e6}
    assert vco.band_rate(rates, 0) == pytest.approx(1000e6)
    assert vco.band_rate(rates, 15) == pytest.approx(350e6)
    assert vco.band_rate(rates, 5) == pytest.approx(1000e6 / (1000 / 350) ** (5 / 15))
    with pytest.raises(RuntimeError):
        vco.band_rate({0: 1000e6, 15: 0.0}, 3)


def test_vco_bench_divider_load_check():
    sys.path.insert(0, os.path.join(HERE, "..", "benches"))
    import vco  # noqa: E402
    # tt, 48fe392: 575.32 MHz under the whole divider, 575.29 under its input stage
    assert vco.load_change(575.32e6, 575.29e6) == pytest.approx(-0.00521, abs=1e-4)
    assert vco.load_change(575.29e6, 575.32e6) == pytest.approx(+0.00521, abs=1e-4)
    with pytest.raises(RuntimeError):
        vco.load_change(575.0e6, 576.0e6)          # +0.17 %
    with pytest.raises(RuntimeError):
        vco.load_change(576.0e6, 575.0e6)          # -0.17 %
    with pytest.raises(RuntimeError):
        vco.load_change(0.0, 575.0e6)
