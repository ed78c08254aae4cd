# ------------------------------------------------------------------------------
# test_band.py : vt_seq BAND decisions against the direct arithmetic
# ------------------------------------------------------------------------------

import pathlib
import random
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb_band.sv"
RTL   = [ROOT / "rtl" / name for name in ("vt_seq.sv", "vt_sync.sv")]

BANDS       = 16
DRIFT       = 21
ICP_OFFSET  = 179
ICP_SLOPE   = 64
GAIN_FACTOR = (ICP_OFFSET + 2 * ICP_SLOPE) * 38


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


# ==============================================================================
# Direct arithmetic, as the sequencer computed it in one cycle
# ==============================================================================

def search(ratio, counts):
    """Bands tried and taken by the search, from the six counts at vmid.

    counts[k] is the count of the k-th band tried. Returns the bands tried,
    one more than the counts, the last being the band taken.
    """
    nint, target = ratio >> 20, ratio >> 8
    sar, band, best_band, best_error = 0, 8, 8, 0
    bands = [band]
    for index, count in enumerate(counts):
        scaled = count * nint * 64
        fast = scaled >= target
        error = abs(scaled - target)
        better = index == 0 or error < best_error
        sar_next = band if fast else sar
        bit = 8 >> (index & 3)
        if index <= 2:
            band = sar_next | (bit >> 1)
        elif index == 3:
            band = sar_next
        elif index == 4:
            band = 14 if sar == 15 else sar + 1
        else:
            band = band if better else best_band
        if index < 4:
            sar = sar_next
        if better:
            best_band, best_error = bands[-1], error
        bands.append(band)
    return bands


def band_range(ratio, count_lo, count_hi):
    """Ends of the band's range in 1/256 of the ratio, each count at the
    middle of its unit."""
    nint = ratio >> 20
    return (2 * count_lo + 1) * nint, (2 * count_hi + 1) * nint


def outcome(ratio, count_lo, count_hi):
    """State, cause, icp, retarget window ends and word Nint after BAND."""
    nint = ratio >> 20
    range_lo, range_hi = band_range(ratio, count_lo, count_hi)
    target_256 = ratio >> 12
    half = (ratio >> 19) & 1
    m_near = nint + half
    m_far = nint if half else nint + 1

    def inside(value):
        return range_lo <= value <= range_hi

    kvco_diff = count_hi - count_lo
    kvco_nint = (kvco_diff & 0xFFF) * nint
    gain_target = (GAIN_FACTOR * (ratio >> 12)) >> 8
    best_icp, best_error = 0, 0
    for code in range(8):
        error = abs((ICP_OFFSET + ICP_SLOPE * code) * kvco_nint - gain_target)
        if code == 0 or error < best_error:
            best_icp, best_error = code, error

    window = ((range_lo * (256 + DRIFT)) >> 8, (range_hi * (256 - DRIFT)) >> 8)
    if kvco_diff <= 0:
        return 7, 3, best_icp, window, nint
    if not inside(target_256) or not (inside(m_near * 256) or inside(m_far * 256)):
        return 7, 2, best_icp, window, nint
    return 3, 0, best_icp, window, m_near if inside(m_near * 256) else m_far


# ==============================================================================
# Cases
# ==============================================================================

def rate_table(rng, ratio, reach=1.0, gain_sign=1):
    """Edges per reference cycle of every band and level, in units of 2^-16."""
    nint = ratio >> 20
    n = ratio / (1 << 20)
    rows = [[], [], []]
    for band in range(BANDS):
        mid = n * 1.115 ** (8 - band) * rng.uniform(0.97, 1.03) * reach / nint
        span = rng.uniform(0.10, 0.22) * gain_sign
        rows[0].append(mid)
        rows[1].append(mid * (1 - span))
        rows[2].append(mid * (1 + span))
    return [int(value * 65536) for row in rows for value in row]


def exact_table(rng, ratio):
    """Rates of whole counts: every count over 64 or 128 cycles is exact.

    The counts of the bands around the target lie within two of it, so that
    errors tie.
    """
    nint = ratio >> 20
    target = 64 * ratio / (1 << 20) / nint
    rows = [[], [], []]
    for band in range(BANDS):
        count = round(target * 1.115 ** (8 - band))
        if abs(count - target) < 6:
            count = round(target) + rng.randint(-2, 2)
        span = rng.randint(8, 20)
        rows[0].append(count * 1024)
        rows[1].append((2 * count - span) * 512)
        rows[2].append((2 * count + span) * 512)
    return [value for row in rows for value in row]


def boundary_cases(rng, tables):
    """Exact tables with the sixth count set on and next to each bound.

    [low, high) holds the counts that beat the best of the first five, so a
    sixth count of low - 1, low, high - 1 or high tests each bound from both
    sides. Only tables where the sixth band differs from that best band are
    used, so that the bound decides the band taken.
    """
    found = []
    while len(found) < 4 * tables:
        nint = rng.randint(8, 16)
        ratio = (nint << 20) | rng.randrange(1 << 20)
        target, divisor = ratio >> 8, 64 * nint
        count = target // divisor + rng.randint(3, 8)
        counts = []
        for _ in range(BANDS):
            counts.append(count)
            count -= rng.choice([0, 0, 1, 1, 2])
        tried = _tried(ratio, counts)
        first = [counts[band] for band in tried[:5]]
        errors = [abs(value * divisor - target) for value in first]
        best = min(range(5), key=lambda index: (errors[index], index))
        if tried[5] == tried[best]:
            continue
        low = (target - errors[best]) // divisor + 1 if target >= errors[best] else 0
        high = (target + errors[best] - 1) // divisor + 1
        rows = [[value * 1024 for value in counts],
                [(2 * value - 12) * 512 for value in counts],
                [(2 * value + 12) * 512 for value in counts]]
        rates = [value for row in rows for value in row]
        for sixth in (low - 1, low, high - 1, high):
            found.append((ratio, rates, max(sixth, 1) * 1024))
    return found


def _tried(ratio, counts):
    """Bands the search tries on a table of counts, in order."""
    tried = [8]
    while len(tried) < 6:
        tried.append(search(ratio, [counts[band] for band in tried])[len(tried)])
    return tried


def run_case(work, image, ratio, rates, sixth=0, align=None):
    path = work / f"rates_{ratio:07x}.mem"
    path.write_text("\n".join(f"{value:08x}" for value in rates) + "\n")
    extra = [] if align is None else [f"+align={align:x}"]
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+ratio={ratio:x}",
                             f"+rates={path}", f"+sixth={sixth:x}"] + extra,
                            capture_output=True, text=True, cwd=work)
    assert result.returncode == 0, result.stdout + result.stderr
    counts, final = [], None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "count":
            counts.append(tuple(int(field) for field in fields[1:]))
        elif fields and fields[0] == "result":
            final = [int(field) for field in fields[1:]]
    assert final is not None, result.stdout
    return counts, final


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    work = tmp_path_factory.mktemp("tb_band")
    image = work / "tb_band.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_band", "-o", str(image),
                             str(BENCH)] + [str(path) for path in RTL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return work, image


def cases():
    rng = random.Random(2061)
    found = []
    for _ in range(24):
        ratio = (rng.randint(8, 16) << 20) | rng.randrange(1 << 20)
        found.append((ratio, rate_table(rng, ratio), 0))
    for _ in range(3):
        ratio = (rng.randint(8, 16) << 20) | rng.randrange(1 << 20)
        found.append((ratio, rate_table(rng, ratio, gain_sign=-1), 0))
    for _ in range(3):
        ratio = (rng.randint(8, 16) << 20) | rng.randrange(1 << 20)
        found.append((ratio, rate_table(rng, ratio, reach=0.5), 0))

    for _ in range(40):
        ratio = (rng.randint(8, 16) << 20) | rng.randrange(1 << 20)
        found.append((ratio, exact_table(rng, ratio), 0))

    found += boundary_cases(rng, 6)

    # No gain: every band counts exactly 128 at vlo and vhi, on the target
    flat = [int(1.115 ** (8 - band) * 65536) for band in range(BANDS)] + [1 << 16] * (2 * BANDS)
    found.append((12 << 20, flat, 0))

    # Every band too slow, so the fastest band's range ends below the target
    for _ in range(2):
        ratio = (rng.randint(8, 16) << 20) | rng.randrange(1 << 20)
        found.append((ratio, rate_table(rng, ratio, reach=0.3), 0))
    return found


def test_direct_arithmetic_known_answer():
    # N = 12.5: T = 51200 and 64 Nint = 768, so 67 counts are fast by 256
    # and 66 are slow by 512
    ratio = (12 << 20) | (1 << 19)
    assert search(ratio, [53, 67, 60, 64, 67, 64]) == [8, 4, 6, 5, 4, 5, 4]
    assert search(ratio, [53, 66, 60, 64, 67, 64])[2] == 2
    state, cause, icp, window, word = outcome(ratio, 118, 152)
    assert (state, cause, word) == (3, 0, 13)

    # Ranges of 237 and 305 half counts times Nint: 2844/256 = 11.109 and
    # 3660/256 = 14.297. Less 21/256 at each end: 2844 * 277 / 256 = 3077.3
    # and 3660 * 235 / 256 = 3359.8, truncated.
    assert band_range(ratio, 118, 152) == (2844, 3660)
    assert window == (3077, 3359)
    assert outcome(ratio, 118, 151)[3] == (3077, 3337)
    assert outcome(ratio, 152, 118)[:2] == (7, 3)
    assert outcome(12 << 20, 128, 128)[:2] == (7, 3)

    # 281 half counts at vlo: 3372/256 = 13.17 lies above 12.5
    assert outcome(ratio, 140, 152)[:2] == (7, 2)


def test_band_decisions(image):
    work, image_path = image
    outcomes = set()
    for ratio, rates, sixth in cases():
        counts, final = run_case(work, image_path, ratio, rates, sixth)
        label = f"ratio {ratio:#x}"
        search_counts = [entry for entry in counts if entry[0] == 2]
        assert [entry[1] for entry in search_counts] == list(range(6)), label
        bands = search(ratio, [entry[3] for entry in search_counts])
        assert [entry[2] for entry in search_counts] == bands[:6], label

        preset = {entry[0]: entry[3] for entry in counts if entry[0] in (3, 4)}
        assert sorted(preset) == [3, 4], label
        count_lo, count_hi = preset[3], preset[4]
        state, cause, icp, window, word = outcome(ratio, count_lo, count_hi)
        assert final[2] == bands[6], label
        assert final[4:6] == [count_lo, count_hi], label
        assert final[0:2] == [state, cause], label
        assert final[3] == icp, label
        assert tuple(final[6:8]) == window, label
        if state == 3:
            assert final[8] == word, label
        outcomes.add((state, cause))

    # Every outcome of BAND is exercised
    assert outcomes == {(3, 0), (7, 2), (7, 3)}


def test_count_rounding_known_answer(image):
    """Counts at vlo and vhi of 118.4 and 151.9 in 128 cycles, at N = 12.5.

    With each window opened half an edge in, a count reads its true value
    rounded to nearest: 151.9 rounds up to 152 and 118.4 down to 118. With
    the window opened on an edge it reads the value truncated, 151 and 118.
    Every band has the same vlo and vhi rates, so the band taken does not
    matter. One count in 128 cycles is a rate of 512 in units of 2^-16.
    """
    work, image_path = image
    ratio = (12 << 20) | (1 << 19)
    mid = [round(64 * 12.5 / 12 * 1.115 ** (8 - band)) * 1024 for band in range(BANDS)]
    low, high = 512 * 118 + 205, 512 * 151 + 461
    assert (low % 512) / 512 == pytest.approx(0.4, abs=1e-3)
    assert (high % 512) / 512 == pytest.approx(0.9, abs=1e-3)
    rates = mid + [low] * BANDS + [high] * BANDS

    for align, counts, window in ((0x8000, [118, 152], (3077, 3359)),
                                  (0x0000, [118, 151], (3077, 3337))):
        _, final = run_case(work, image_path, ratio, rates, align=align)
        assert final[4:6] == counts, align
        assert tuple(final[6:8]) == window, align
        assert final[0:2] == [3, 0] and final[8] == 13, align
        assert final[3] == outcome(ratio, *counts)[2], align


def test_missing_rate_table_fails(image):
    work, image_path = image
    short = work / "short.mem"
    short.write_text("00010000\n" * 5)
    result = subprocess.run([tool("vvp"), "-n", str(image_path), "+ratio=c80000",
                             f"+rates={short}"], capture_output=True, text=True, cwd=work)
    assert result.returncode != 0 or "rate" in result.stdout + result.stderr
    assert "result" not in result.stdout
