# ------------------------------------------------------------------------------
# test_mash.py : mash111 RTL, golden model and co-simulation checks
# ------------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import mash_cosim                                  # noqa: E402
from mash_model import (LATENCY, SEED, edges, fraction_word, mash111, new_state,  # noqa: E402
                        offsets, period)

RTL      = ROOT / "rtl" / "mash111.sv"
WRAPPER  = ROOT / "rtl" / "mash_cosim.sv"
BENCH    = ROOT / "tests" / "tb_mash.sv"
SEQUENCE = ROOT / "tests" / "cases" / "mash_p_sequence.txt"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def sequence_values(path=SEQUENCE):
    lines = path.read_text().splitlines()
    return [int(line) for line in lines if line.strip() and not line.startswith("#")]


# ==============================================================================
# Lint
# ==============================================================================

def test_lint_product():
    code, output = run([tool("verilator"), "--lint-only", "-Wall", str(RTL)])
    assert code == 0 and "%Warning" not in output, output


def test_lint_wrapper():
    code, output = run([tool("verilator"), "--lint-only", "-Wall",
                        "--top-module", "mash_cosim", str(WRAPPER), str(RTL)])
    assert code == 0 and "%Warning" not in output, output


# ==============================================================================
# Testbench
# ==============================================================================

@pytest.fixture(scope="module")
def bench_dump(tmp_path_factory):
    work = tmp_path_factory.mktemp("tb_mash")
    image = work / "tb_mash.vvp"
    code, output = run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
                        "-s", "tb_mash", "-o", str(image), str(RTL), str(BENCH)])
    assert code == 0, output

    dump = work / "dump.txt"
    code, output = run([tool("vvp"), "-n", str(image), f"+dump={dump}"], cwd=work)
    assert code == 0, output
    assert "tb_mash: PASS" in output and "FAIL" not in output, output

    sections = []
    for line in dump.read_text().splitlines():
        if line.startswith("#"):
            label, nint, frac = line[1:].split()
            sections.append((label, int(nint), int(frac), []))
        else:
            fields = [int(field) for field in line.split()]
            sections[-1][3].append(fields[0] if len(fields) == 1 else tuple(fields))
    assert sections, "empty dump"
    return sections


def test_bench_matches_model(bench_dump):
    cases = [section for section in bench_dump if section[0] == "case"]
    assert len(cases) >= 9
    for _, nint, frac, values in cases:
        assert values == mash111(nint, frac, len(values)), (nint, frac)


def test_bench_matches_cycle_model(bench_dump):
    shuffles = [section[3] for section in bench_dump if section[0] == "shuffle"]
    assert len(shuffles) == 1 and len(shuffles[0]) >= 4000
    lines = shuffles[0]
    words = [line[:3] for line in lines]
    assert any(not enable for enable, _, _ in words) and any(enable for enable, _, _ in words)
    assert [line[3] for line in lines] == edges(words)


def test_bench_reproduces_recorded_sequence(bench_dump):
    state = new_state()
    recorded = []
    for label, nint, frac, values in bench_dump:
        if label == "sequence":
            assert values == mash111(nint, frac, len(values), state)
            recorded += values
    assert recorded == sequence_values()


# ==============================================================================
# Golden model
# ==============================================================================

def test_model_known_answer():
    # Worked by hand for F = 1/2 from the seed
    assert offsets(1 << 19, 4) == [0, 2, -1, 1]
    assert mash111(8, 1 << 19, 4) == [8, 10, 7, 9]
    assert mash111(12, 0, 100) == [12] * 100

    # F = 2^20 - 1, where the seed carries at once: acc1 runs 0, 2^20 - 1,
    # 2^20 - 2, and the third edge carries out of all three stages
    assert new_state()["acc1"] == SEED == 1
    assert offsets((1 << 20) - 1, 3) == [1, 0, 3]
    cleared = dict(new_state(), acc1=0)
    assert offsets((1 << 20) - 1, 3, cleared) == [0, 3, 0]


def test_model_period():
    # The accumulators from the seed repeat after 2^21 cycles; from zero,
    # F = 18432 = 9 * 2^11 repeats after 1024
    assert period(18432, 1 << 22) == 1 << 21
    assert period(18432, 1 << 22, seed=0) == 1024
    assert period(18432, 1 << 14) is None
    with pytest.raises(ValueError):
        period(1 << 20, 10)


@pytest.mark.parametrize("nint, frac", [(8, 1049), (12, 524289), (16, 1038090)])
def test_model_mean_and_range(nint, frac):
    cycles = 1 << 16
    values = mash111(nint, frac, cycles)
    error = sum(values) * (1 << 20) - cycles * (nint * (1 << 20) + frac)
    assert -2 * (1 << 20) < error <= 2 * (1 << 20) + SEED
    assert nint - 3 <= min(values) and max(values) <= nint + 4


def test_cycle_model_delay():
    # Running throughout: the unpipelined values, LATENCY edges later
    words = [(1, 12, 524289)] * 40
    unpipelined = edges(words, latency=0)
    assert unpipelined[:1] == [12] and unpipelined[1:] == mash111(12, 524289, 39)
    assert edges(words) == [12] * LATENCY + unpipelined[:-LATENCY]

    # Stopped: p follows Nint at once, with no delay
    assert edges([(0, 9, 1000), (0, 14, 1000), (0, 7, 1000)]) == [9, 14, 7]

    # A stop reaches p LATENCY edges after it reaches the unpipelined form
    words = [(1, 8, 1 << 19)] * 8 + [(0, 8, 1 << 19)] * 8
    pipelined, unpipelined = edges(words), edges(words, latency=0)
    assert pipelined[LATENCY:] == unpipelined[:-LATENCY]


def test_model_clamps():
    assert max(mash111(17, 1038090, 4096)) == 20
    assert min(mash111(6, 1049, 4096)) == 5


def test_model_rejects_bad_word():
    with pytest.raises(ValueError):
        mash111(8, 1 << 20, 10)
    with pytest.raises(ValueError):
        mash111(32, 0, 10)
    assert fraction_word(15.61) == (15, 639631)


# ==============================================================================
# Recorded sequence
# ==============================================================================

def test_sequence_file_is_current(tmp_path):
    output = tmp_path / "sequence.txt"
    code, text = run([sys.executable, str(ROOT / "tools" / "mash_sequence.py"),
                      "--output", str(output)])
    assert code == 0, text
    assert output.read_text() == SEQUENCE.read_text()


def test_sequence_crosses_boundaries():
    values = sequence_values()
    assert len(values) == 240
    assert min(values) >= 5 and max(values) <= 20
    for boundary in (7, 15):
        count = sum(1 for a, b in zip(values, values[1:]) if min(a, b) <= boundary < max(a, b))
        assert count >= 50, boundary


# ==============================================================================
# Co-simulation builder
# ==============================================================================

def test_build_raises_on_compile_failure(tmp_path):
    broken = tmp_path / "root"
    (broken / "rtl").mkdir(parents=True)
    (broken / "rtl" / "mash111.sv").write_text("module mash111 (input logic a\n")
    shutil.copy(WRAPPER, broken / "rtl" / "mash_cosim.sv")
    with pytest.raises(mash_cosim.CompileError):
        mash_cosim.build(tmp_path / "run", 8, 0, broken)


def test_build_rejects_bad_word(tmp_path):
    with pytest.raises(ValueError):
        mash_cosim.build(tmp_path, 8, 1 << 20, ROOT)


def synthetic_wave():
    """Clock rising at 10 and 30 ns with 25 % duty, p = 9 then 6 one ns later."""
    times = [index * 0.1e-9 for index in range(600)]
    clock = [1.8 if (t % 20e-9) >= 9.95e-9 and (t % 20e-9) < 14.95e-9 else 0.0
             for t in times]
    word = [9 if 11e-9 <= t < 31e-9 else (6 if t >= 31e-9 else 0) for t in times]
    bits = [[1.8 if (value >> bit) & 1 else 0.0 for value in word]
            for bit in (4, 3, 2, 1, 0)]
    return times, clock, bits


def test_p_edges_known_answer():
    times, clock, bits = synthetic_wave()
    results = mash_cosim.p_edges(times, clock, bits, 1.8)
    assert [value for _, value, _ in results] == [9, 6]
    for edge, _, settle in results:
        assert edge == pytest.approx((10 if edge < 20e-9 else 30) * 1e-9, abs=0.06e-9)
        assert settle == pytest.approx(1e-9, abs=0.06e-9)


def test_p_edges_needs_edges():
    times, _, bits = synthetic_wave()
    with pytest.raises(ValueError):
        mash_cosim.p_edges(times, [0.0] * len(times), bits, 1.8)


def test_read_wave_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.0 0 1.8\n1e-9 1.8 1e-9 0.0\n")
    times, columns = mash_cosim.read_wave(good, 2)
    assert times == [0.0, 1e-9] and columns == [[0.0, 1.8], [1.8, 0.0]]

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.0 0 1.8\n1e-9 nan? 1e-9 0.0\n")
    with pytest.raises(ValueError):
        mash_cosim.read_wave(garbled, 2)
    with pytest.raises(ValueError):
        mash_cosim.read_wave(good, 3)
    with pytest.raises(OSError):
        mash_cosim.read_wave(tmp_path / "missing.txt", 2)


def test_cosim_in_ngspice(tmp_path):
    ngspice = tool("ngspice")
    tool("iverilog")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        models = f".include {header}"
    else:
        library = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
        models = f".lib {library} tt\n.temp 27\n.param vdd=1.8"

    nint, frac = 12, 660603
    wave = tmp_path / "wave.txt"
    deck = tmp_path / "cosim.sp"
    deck.write_text(f"""mash_port co-simulation check
{models}
{mash_cosim.build(tmp_path, nint, frac, ROOT)}
vsupply vdd 0 {{vdd}}
vclk clk_src 0 PULSE(0 {{vdd}} 5n 100p 100p 9.9n 20n)
rclk clk_src div_out 100
cw_div_out div_out 0 5f
vrst rst_src 0 PWL(0 0 30n 0 30.1n {{vdd}})
rrst rst_src rst_n 1k
xdut div_out rst_n p4 p3 p2 p1 p0 vdd 0 mash_port
.option method=trap
.control
set num_threads=1
tran 10p 560n 0 400p
wrdata {wave} v(div_out) v(p4) v(p3) v(p2) v(p1) v(p0)
.endc
.end
""")
    code, output = run([ngspice, "-b", str(deck)], cwd=tmp_path)
    assert code == 0 and wave.exists(), output

    times, columns = mash_cosim.read_wave(wave, 6)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    results = mash_cosim.p_edges(times, columns[0], columns[1:], vdd)
    released = [result for result in results if result[0] > 30.1e-9]

    # Three edges pass through the reset synchroniser and the enable flop,
    # and LATENCY more through the pipeline
    lead = 3 + LATENCY
    expected = [nint] * lead + mash111(nint, frac, len(released) - lead)
    assert [value for _, value, _ in released] == expected
    assert all(value == nint for edge, value, _ in results if edge < 30e-9)
    assert max(settle for _, _, settle in results) < 4e-9
