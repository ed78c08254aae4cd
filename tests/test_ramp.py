# ------------------------------------------------------------------------------
# test_ramp.py : vt_ramp word ramp against its step rule
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb_ramp.sv"
RTL   = [ROOT / "rtl" / name for name in ("vt_ramp.sv", "vt_sync.sv", "vt_reset_sync.sv",
                                          "mash111.sv")]

STEPS       = 64
FIRST_STEP  = 4
LAST_EDGE   = 130
WORD_MASK   = (1 << 25) - 1


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def ramp_words(start, target):
    """Word after each edge from the command edge on, until the target.

    The step is the distance over 64, rounded towards minus infinity, taken
    on every second edge from the fourth; the 64th step loads the target.
    """
    step = (target - start) >> 6
    words, word = [], start
    for offset in range(LAST_EDGE + 1):
        if offset == LAST_EDGE:
            word = target
        elif offset >= FIRST_STEP and offset % 2 == 0:
            word = (word + step) & WORD_MASK
        words.append(word)
    return words


def run(work, start, target, second):
    image = work / "tb_ramp.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_ramp", "-o", str(image),
                             str(BENCH)] + [str(path) for path in RTL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+start={start}",
                             f"+target={target}", f"+second={second}"],
                            capture_output=True, text=True, cwd=work)
    assert result.returncode == 0, result.stdout + result.stderr
    edges, loads = {}, None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            edges[int(fields[1])] = tuple(int(field) for field in fields[2:])
        elif line.startswith("ramp paths:"):
            loads = int(fields[2])
    assert edges, result.stdout
    assert loads is not None, "no summary of the two-cycle path check"
    return edges, loads


def taken(edges):
    """Edges at which a command was taken, where the acknowledge toggles."""
    numbers = sorted(edges)
    return [number for before, number in zip(numbers, numbers[1:])
            if edges[number][2] != edges[before][2]]


def test_step_rule_known_answer():
    words = ramp_words(1000, 1000 + 64 * 5 + 7)
    assert words[:FIRST_STEP] == [1000] * FIRST_STEP
    assert words[FIRST_STEP] == 1005 and words[FIRST_STEP + 1] == 1005
    assert words[LAST_EDGE - 1] == 1000 + 63 * 5 and words[LAST_EDGE] == 1000 + 64 * 5 + 7
    falling = ramp_words(1000, 1000 - 64 * 5 - 7)
    assert falling[FIRST_STEP] == 1000 - 6


@pytest.mark.parametrize("start, target, second", [
    ((12 << 20) | 314573, (13 << 20) | 436207, (12 << 20) | 1000),
    ((15 << 20) | 900000, (14 << 20) | 5, (16 << 20) | 1048575),
])
def test_ramp(tmp_path, start, target, second):
    edges, loads = run(tmp_path, start, target, second)
    commands = taken(edges)
    assert len(commands) == 6, commands
    load, first, interrupted, last, interrupted_again, last_again = commands

    # The two-cycle path check saw the loads of three whole ramps, one step
    # and 64 word loads each, and of the two cut short
    assert loads >= 3 * 65 + 2 * 19

    # Direct load: the word at once and the modulator off
    assert edges[load][0] == start and edges[load][1] == 0

    # Whole ramp from the loaded word, modulator on from the command edge
    expected = ramp_words(start, target)
    got = [edges[first + offset][0] for offset in range(LAST_EDGE + 1)]
    assert got == expected
    assert all(edges[first + offset][1] == 1 for offset in range(LAST_EDGE + 1))
    assert all(edges[first + LAST_EDGE + offset][0] == target for offset in range(5))

    # A command during a ramp ramps on from the word it finds, with the cut
    # falling on either phase of the step
    for cut, resumed, goal in ((interrupted, last, start), (interrupted_again, last_again, target)):
        found = edges[resumed - 1][0]
        assert found not in (goal, second)
        expected = ramp_words(found, goal)
        got = [edges[resumed + offset][0] for offset in range(LAST_EDGE + 1)]
        assert got == expected
        assert cut < resumed
    assert (last - interrupted) % 2 != (last_again - interrupted_again) % 2
