# ------------------------------------------------------------------------------
# test_model_bench.py : helpers of the model bench and the model binary
# ------------------------------------------------------------------------------

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model        # noqa: E402

CASES   = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_params_nominal.json"


def test_subckt_ports_with_continuation():
    text = (".subckt pfdcp ref fb trim3 trim2\n+ icp2 icp1 cpout vdd vss\nX1 a b c d\n.ends\n"
            ".subckt lpf cpout vctrl preset vmid vss params: w=1\n.ends\n")
    ports = model.subckt_ports(text)
    assert ports["pfdcp"] == ["ref", "fb", "trim3", "trim2", "icp2", "icp1", "cpout", "vdd", "vss"]
    assert ports["lpf"] == ["cpout", "vctrl", "preset", "vmid", "vss"]


def test_printed_values_and_missing():
    output = "iref = 9.8e-06\nvmid = 0.9\n"
    assert model.printed(output, ("iref", "vmid")) == {"iref": 9.8e-06, "vmid": 0.9}
    with pytest.raises(model.BenchError):
        model.printed(output, ("vlo",))


def test_channel_grid():
    grid = model.channels()
    assert len(grid) == 9
    ratios = sorted(channel["ratio"] for channel in grid)
    assert ratios[0] == pytest.approx(8.0123, abs=1e-4)
    assert ratios[-1] == pytest.approx(15.9877, abs=1e-4)


def test_retarget_plans_stay_in_range():
    low = model.retarget_plans(8.0123)
    assert all(ratio >= 8 for plan in low for ratio, _ in plan)
    assert len(low) == 2
    middle = model.retarget_plans(12.0123)
    assert len(middle) == 4
    # the chained plan writes twice, the second 0.6 us after the first
    chained = [plan for plan in middle if len(plan) == 2]
    assert chained and chained[0][0][1] == pytest.approx(0.6e-6)


def test_pump_cases_cover_codes():
    cases = model.pump_cases(1.8)
    labels = [case[0] for case in cases]
    assert [f"icp{code}" for code in (0, 1, 2, 4, 7)] == labels[:5]
    assert {"trim0", "trim15", "cal4", "cal12", "vlow", "vhigh"} <= set(labels)


# ------------------------------------------------------------------------------
# Model binary
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binary():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail("make model failed:\n" + done.stdout + done.stderr)
    return ROOT / "build" / "model" / "model"


def test_fixed_codes_hold_the_ratio(binary, tmp_path):
    out = tmp_path / "fixed.csv"
    figures, _ = model.run_model("fixed", NOMINAL, {
        "band": 9, "icp": 2, "trim": 8, "nint": 8, "frac": 314573, "vstart": 0.9,
        "time": 20e-6, "out": out})
    _, phase = model.read_record(out)
    # VCO cycles per reference period over the last half
    rate = (phase[-1] - phase[len(phase) // 2]) / (len(phase) - 1 - len(phase) // 2)
    assert rate == pytest.approx(8 + 314573 / 2 ** 20, abs=1e-3)


def test_agreement_starts_at_the_start_error(binary, tmp_path):
    out = tmp_path / "agree.csv"
    model.run_model("agree", NOMINAL, {
        "band": 9, "icp": 2, "trim": 8, "nint": 8, "frac": 314573, "vstart": 0.9,
        "start-error": 4e-9, "cycles": 64, "out": out})
    errors = np.loadtxt(out, delimiter=",", comments="#", skiprows=2)[:, 1]
    # UP is on from the ref edge, so the oscillator speeds up before fb arrives
    assert 3.98e-9 < errors[0] < 4e-9
    # fb lagging makes UP win, so the error falls at once
    assert errors[1] < errors[0]
    assert abs(errors[-16:].mean()) < 0.5e-9


def test_cold_start_locks_with_the_logic(binary):
    figures, _ = model.run_model("cold", NOMINAL, {"nint": 8, "frac": 314573, "limit": 100e-6})
    assert figures["locked"] == 1
    assert 5 < figures["lock_time_us"] < 100


@pytest.mark.parametrize("key", ["fixed_charge_cal", "early_lead_fb"])
def test_model_rejects_parameters_without_a_pump_key(binary, tmp_path, key):
    broken = json.loads(NOMINAL.read_text())
    del broken["pump"][key]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.BenchError):
        model.run_model("cold", path, {"nint": 8, "frac": 314573, "limit": 10e-6})


def with_leads(tmp_path, ref, fb):
    params = json.loads(NOMINAL.read_text())
    params["pump"]["early_lead_ref"], params["pump"]["early_lead_fb"] = ref, fb
    path = tmp_path / f"leads_{ref:g}_{fb:g}.json"
    path.write_text(json.dumps(params))
    return path


def test_cold_start_fails_on_a_flag_that_keeps_its_decision(binary, tmp_path):
    # the drawn arbiter's first cut kept its decision up to 336 ps of ref lead
    # and 540 ps of fb lead at tt, and TRIM read the same flag for every bit
    figures, _ = model.run_model("cold", with_leads(tmp_path, 336e-12, 540e-12),
                                 {"nint": 8, "frac": 314573, "limit": 100e-6})
    assert figures["locked"] == 0
    figures, _ = model.run_model("cold", with_leads(tmp_path, 40e-12, 40e-12),
                                 {"nint": 8, "frac": 314573, "limit": 100e-6})
    assert figures["locked"] == 1


def test_model_rejects_garbled_parameters(binary, tmp_path):
    broken = json.loads(NOMINAL.read_text())
    broken["filter"]["r2"] = -1
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.BenchError):
        model.run_model("cold", path, {"nint": 8, "frac": 314573, "limit": 10e-6})


# ------------------------------------------------------------------------------
# Band table levels and the loaded pump check
# ------------------------------------------------------------------------------

def test_vco_levels_are_the_five_of_the_table():
    assert list(model.vco_levels(1.8)) == pytest.approx([0.40, 0.45, 0.90, 1.35, 1.40])
    assert list(model.vco_levels(1.71)) == pytest.approx([0.40, 0.4275, 0.855, 1.2825, 1.31])


def pump_table(up=20e-6, down=18e-6):
    return {"i_up": [up] * 8, "i_dn": [down] * 8, "trim_ratio": [1.0] * 16,
            "both_on": 0.4e-9, "fixed_charge": 0.2e-15}


def test_held_charge_known_answer():
    pump = pump_table()
    # 20 uA for 4.4 ns against 18 uA for 0.4 ns, plus the fixed charge
    assert model.held_charge(pump, 4e-9) == pytest.approx(88e-15 - 7.2e-15 + 0.2e-15)
    assert model.held_charge(pump, -4e-9) == pytest.approx(8e-15 - 79.2e-15 + 0.2e-15)


@pytest.mark.parametrize("up_scale, dn_scale", [(0.95, 0.97), (0.97, 0.95), (1.06, 0.9)])
def test_loaded_check_takes_the_loaded_charge(up_scale, dn_scale):
    pump = pump_table()
    truth = pump_table(20e-6 * up_scale, 18e-6 * dn_scale)
    pump["loaded"] = {sign: model.held_charge(truth, sign * 4e-9) for sign in (+1, -1)}
    check = model.loaded_check(pump)
    assert check["up_scale"] == pytest.approx(up_scale, rel=1e-9)
    assert check["dn_scale"] == pytest.approx(dn_scale, rel=1e-9)
    for sign in (+1, -1):
        assert model.held_charge(pump, sign * 4e-9) == pytest.approx(pump["loaded"][sign], rel=1e-9)


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_loaded_check_keeps_close_charges(scale):
    pump = pump_table()
    pump["loaded"] = {sign: scale * model.held_charge(pump, sign * 4e-9) for sign in (+1, -1)}
    check = model.loaded_check(pump)
    assert check["up_scale"] == 1.0 and check["dn_scale"] == 1.0
    assert pump["i_up"][2] == 20e-6
    assert check["ratio"][+1] == pytest.approx(scale)


def test_loaded_check_refuses_a_swapped_sign():
    pump = pump_table()
    pump["loaded"] = {sign: -model.held_charge(pump, sign * 4e-9) for sign in (+1, -1)}
    with pytest.raises(model.BenchError):
        model.loaded_check(pump)


@pytest.mark.parametrize("key", ["slope", "pole_hz"])
def test_model_rejects_a_table_without_slope_or_pole(binary, tmp_path, key):
    broken = json.loads(NOMINAL.read_text())
    del broken["vco"][key]
    path = tmp_path / "no_key.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.BenchError):
        model.run_model("cold", path, {"nint": 8, "frac": 314573, "limit": 10e-6})


def test_model_rejects_a_three_level_table(binary, tmp_path):
    broken = json.loads(NOMINAL.read_text())
    broken["vco"]["vctrl"] = [0.4, 0.9, 1.4]
    broken["vco"]["freq"] = [[row[0], row[2], row[4]] for row in broken["vco"]["freq"]]
    path = tmp_path / "three.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(model.BenchError):
        model.run_model("cold", path, {"nint": 8, "frac": 314573, "limit": 10e-6})


def test_record_prints_the_gain_at_its_operating_point(binary, tmp_path):
    figures, _ = model.run_model("record", NOMINAL, {
        "nint": 8, "frac": 314573, "limit": 100e-6, "time": 2e-6, "out": tmp_path / "record.csv"})
    band = int(figures["band"])
    table = json.loads(NOMINAL.read_text())["vco"]
    # the nominal bands are straight, so the gain is the slope everywhere
    assert figures["kvco"] == pytest.approx(table["slope"][band], rel=1e-5)


def test_held_slot_holds_four_divider_periods():
    # 400 MHz at modulus 18: 45 ns a div_out period, four of them
    assert model.held_slot(11e-9, 18, 400e6) == pytest.approx(180e-9)
    assert model.held_slot(11e-9, 6, 800e6) == pytest.approx(30e-9)
    # a slot already long enough is kept
    assert model.held_slot(200e-9, 18, 400e6) == pytest.approx(200e-9)


@pytest.mark.parametrize("f_low", [0.0, -1e6, float("nan")])
def test_held_slot_refuses_a_missing_frequency(f_low):
    with pytest.raises(model.BenchError):
        model.held_slot(11e-9, 12, f_low)



# ------------------------------------------------------------------------------
# Fixed-bias settling after en
# ------------------------------------------------------------------------------

def settling_ring(final, drop, tau, t_en=5e-9, stop=5.03e-6, step=10e-12):
    """Sine at final (1 + drop e^(-(t - t_en)/tau)) from en on, sampled every step."""
    time = np.arange(0.0, stop, step)
    since = np.clip(time - t_en, 0.0, None)
    phase = final * (time + drop * tau * (1 - np.exp(-since / tau)))
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_settle_errors_follow_a_known_decay():
    time, value = settling_ring(406e6, -0.02, 0.5e-6)
    errors = model.settle_errors(time, value, 0.9, 5e-9, 406e6)
    want = -0.02 * np.exp(-np.array(model.SETTLE_TIMES) / 0.5e-6)
    assert len(errors) == len(model.SETTLE_TIMES) <= model.SETTLE_POINTS
    # whole cycles centre a window within half a period of its time, worth
    # 3e-5 on the steepest point here
    assert errors == pytest.approx(want, abs=5e-5)


def test_settle_errors_of_a_settled_ring_are_zero():
    time, value = settling_ring(406e6, 0.0, 0.5e-6)
    assert np.max(np.abs(model.settle_errors(time, value, 0.9, 5e-9, 406e6))) < 2e-5


@pytest.mark.parametrize("final", [0.0, -406e6, float("nan")])
def test_settle_errors_refuse_a_missing_final_frequency(final):
    time, value = settling_ring(406e6, -0.02, 0.5e-6, stop=1.2e-6)
    with pytest.raises(ValueError):
        model.settle_errors(time, value, 0.9, 5e-9, final, times=(0.2e-6, 1.0e-6))


def test_settle_errors_refuse_a_short_record():
    time, value = settling_ring(406e6, -0.02, 0.5e-6, stop=model.SETTLE_TIMES[-1] - 0.1e-6)
    with pytest.raises(ValueError):
        model.settle_errors(time, value, 0.9, 5e-9, 406e6)


def test_settle_errors_refuse_overlapping_windows():
    time, value = settling_ring(406e6, -0.02, 0.5e-6, stop=1.2e-6)
    with pytest.raises(ValueError):
        model.settle_errors(time, value, 0.9, 5e-9, 406e6, times=(0.2e-6, 0.22e-6))


def test_settling_line_follows_the_pole():
    params = {"vco": {"slope": [200e6] * 16, "freq": [[1e8, 2e8, 3e8, 4e8, 5e8]] * 16,
                      "vctrl": [0.4, 0.45, 0.9, 1.35, 1.4], "pole_hz": 100e6}}
    lag = {"tau": 1.6e-9, "taus": [1.6e-9, 1.6e-9], "band": 5, "step_slope": 200e6, "residual": 0.001}
    check = {"model": {1: 7e-14, -1: -7e-14}, "loaded": {1: 7e-14, -1: -7e-14},
             "ratio": {1: 1.0, -1: 1.0}, "up_scale": 1.0, "dn_scale": 1.0}
    settle = {"band": 5, "final": 719.52e6, "cap": 44e-12, "times": [0.2e-6, 5.0e-6],
              "errors": [-0.362115, 0.0001]}
    lines = model.describe(params, {"lag": lag, "check": check, "settle": settle})
    assert lines[2].startswith("tuning pole") and lines[3].startswith("fixed-bias settling in band 5")
    assert lines[3].endswith("0.2:-36.212 5.0:+0.010")
    held = model.describe(params, {"lag": lag, "check": check})
    assert not any(line.startswith("fixed-bias") for line in held)
