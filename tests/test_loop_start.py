# ------------------------------------------------------------------------------
# test_loop_start.py : the loop bench's operating-point aids and start check
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import loop         # noqa: E402


def fake_runs(monkeypatch, starts, fallback=(), aborted=()):
    """run_ngspice stand-in: the start of vctrl for each aid, as ngspice
    would leave it, and the log text of a transient op or an abort."""
    calls = []

    def run(deck, log, timeout, refuse_transient_op=False):
        found = re.search(r"rshunt=\S+", deck.read_text())
        aid = found.group(0) if found else ""
        calls.append((aid, "stop" if "1.000000e-09" in deck.read_text() else "whole"))
        if aid in aborted:
            raise loop.BenchError(f"{deck.name}: ngspice failed (simulation(s) aborted)")
        if aid in fallback and refuse_transient_op:
            raise loop.BenchError(f"{deck.name}: ngspice fell back on its transient op")
        log.write_text("Note: Transient op started\n" if aid in fallback else "run\n")
        (deck.parent / "vctrl.txt").write_text(
            "".join(f"{step * 1e-10:.1e} {starts[aid]}\n" for step in range(12)))
        return 1.0, 1.0
    monkeypatch.setattr(loop, "run_ngspice", run)
    return calls


def build(aid, stop):
    return f".option method=trap klu bypass=0 {aid}\ntran 10p {stop or 2e-6:.6e}\n"


def test_plain_start_holding_the_preset_runs_alone(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {"": 0.8972, "rshunt=1e12": 0.8972})
    loop.run_loop_deck(build, tmp_path / "loop.spice", tmp_path / "loop.log", 10, 0.8972)
    assert calls == [("", "stop"), ("", "whole")]


def test_aborted_operating_point_takes_the_shunt(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {"": 0.0, "rshunt=1e12": 0.9020}, aborted=("",))
    loop.run_loop_deck(build, tmp_path / "loop.spice", tmp_path / "loop.log", 10, 0.9020)
    assert calls == [("", "stop"), ("rshunt=1e12", "stop"), ("rshunt=1e12", "whole")]


def test_transient_op_that_drops_the_preset_is_refused(monkeypatch, tmp_path):
    # loop790 at ff_n40C_1v89: ngspice's transient op left vctrl at 0.450 V
    fake_runs(monkeypatch, {"": 0.4502, "rshunt=1e12": 0.4502, "rshunt=1e10": 0.4502},
              fallback=("", "rshunt=1e12", "rshunt=1e10"))
    with pytest.raises(loop.BenchError, match="no operating point holds the preset"):
        loop.run_loop_deck(build, tmp_path / "loop.spice", tmp_path / "loop.log", 10, 0.8972)


def test_transient_op_of_both_first_aids_takes_the_weaker_shunt(monkeypatch, tmp_path):
    # the rebuilt oscillator's loop at ff_n40C_1v89
    calls = fake_runs(monkeypatch, {"": 0.6693, "rshunt=1e12": 0.6693, "rshunt=1e10": 0.6693},
                      fallback=("", "rshunt=1e12"))
    loop.run_loop_deck(build, tmp_path / "loop.spice", tmp_path / "loop.log", 10, 0.6693)
    assert calls == [("", "stop"), ("rshunt=1e12", "stop"), ("rshunt=1e10", "stop"),
                     ("rshunt=1e10", "whole")]


def test_start_off_the_preset_by_2_mv_is_refused(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"": 0.8992, "rshunt=1e12": 0.8952, "rshunt=1e10": 0.9012})
    with pytest.raises(loop.BenchError):
        loop.run_loop_deck(build, tmp_path / "loop.spice", tmp_path / "loop.log", 10, 0.8972)


# ------------------------------------------------------------------------------
# Pump code and fixed-bias drift
# ------------------------------------------------------------------------------

def test_icp_code_holds_the_loop_gain():
    ratio = 8.3
    assert loop.icp_code(16.5e6 * ratio, ratio) == 2
    assert loop.icp_code(22e6 * ratio, ratio) == 1
    # a gain twice the nominal wants the lowest code, half of it a high one
    assert loop.icp_code(33e6 * ratio, ratio) == 0
    assert loop.icp_code(8.25e6 * ratio, ratio) == 7


def write_fixed(path, times, current):
    path.write_text("".join(f"{t:.9e} {i:.9e}\n" for t, i in zip(times, current)))


def test_fixed_drift_known_answer(tmp_path):
    import numpy as np
    times = np.linspace(0, 2e-6, 2001)
    current = 30e-6 * (1 + 0.001 * times / 2e-6)
    write_fixed(tmp_path / "fixed.txt", times, current)
    start, finish, drift = loop.fixed_drift(tmp_path, 0.0, 2e-6)
    # means over the first and last 100 ns: 0.1 % * (1.9 - 0.05) / 2 apart
    assert drift == pytest.approx(0.1 * 0.95, rel=1e-3)
    assert finish > start
    # a falling current reads the same drift, not a negative one
    write_fixed(tmp_path / "fixed.txt", times, 30e-6 * (1 - 0.001 * times / 2e-6))
    assert loop.fixed_drift(tmp_path, 0.0, 2e-6)[2] == pytest.approx(0.1 * 0.95, rel=1e-3)


def test_fixed_drift_refuses_short_or_missing_records(tmp_path):
    import numpy as np
    times = np.linspace(0, 2e-6, 11)
    write_fixed(tmp_path / "fixed.txt", times, np.full(11, 30e-6))
    with pytest.raises(loop.BenchError):
        loop.fixed_drift(tmp_path, 0.0, 2e-6)
    write_fixed(tmp_path / "fixed.txt", np.linspace(0, 2e-6, 2001), np.zeros(2001))
    with pytest.raises(loop.BenchError):
        loop.fixed_drift(tmp_path, 0.0, 2e-6)
    (tmp_path / "fixed.txt").unlink()
    with pytest.raises(Exception):
        loop.fixed_drift(tmp_path, 0.0, 2e-6)


def fake_ngspice(monkeypatch, tmp_path, text, seconds):
    """An ngspice on PATH that prints text and then runs for seconds."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{text}\\n'\nsleep {seconds}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    deck = tmp_path / "probe.spice"
    deck.write_text("* probe\n")
    return deck


def test_transient_op_stops_the_run_at_once(monkeypatch, tmp_path):
    deck = fake_ngspice(monkeypatch, tmp_path, "Note: Transient op started", 30)
    begin = time.time()
    with pytest.raises(loop.BenchError, match="transient op"):
        loop.run_ngspice(deck, tmp_path / "probe.log", 60, refuse_transient_op=True)
    assert time.time() - begin < 10


def test_plain_run_is_not_stopped(monkeypatch, tmp_path):
    deck = fake_ngspice(monkeypatch, tmp_path, "Note: Dynamic gmin stepping completed", 3)
    loop.run_ngspice(deck, tmp_path / "probe.log", 60, refuse_transient_op=True)
    assert "gmin" in (tmp_path / "probe.log").read_text()


def test_transient_op_is_kept_without_refusal(monkeypatch, tmp_path):
    deck = fake_ngspice(monkeypatch, tmp_path, "Note: Transient op started", 3)
    begin = time.time()
    loop.run_ngspice(deck, tmp_path / "probe.log", 60)
    assert time.time() - begin >= 3
