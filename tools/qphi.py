# ------------------------------------------------------------------------------
# qphi.py : charge against phase error, gain and zones
# ------------------------------------------------------------------------------
import numpy as np


def _vector(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} values against {length}")
    return array


# ------------------------------------------------------------------------------
# Waveform input
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    for column in columns:
        if column not in header:
            raise ValueError(f"{path}: no column {column} in {header}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    data = {column: _vector(table[:, header.index(column)], column) for column in columns}
    if "time" in data and np.any(np.diff(data["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return data


def crossings(time, voltage, level, rising=True):
    """Times where voltage crosses level, linearly interpolated."""
    time = _vector(time, "time")
    voltage = _vector(voltage, "voltage", time.size)
    above = voltage > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def cumulative_charge(time, current):
    time = _vector(time, "time")
    current = _vector(current, "current", time.size)
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must not run backwards")
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def charge_between(time, current, bounds):
    """Charge in each interval between consecutive bounds (trapezoidal)."""
    time = _vector(time, "time")
    bounds = _vector(bounds, "bounds")
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must increase and be at least two")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("bounds fall outside the record")
    total = np.interp(bounds, time, cumulative_charge(time, current))
    return np.diff(total)


# ------------------------------------------------------------------------------
# Curve figures
# ------------------------------------------------------------------------------

def _curve(phase, charge):
    phase = _vector(phase, "phase")
    charge = _vector(charge, "charge", phase.size)
    if phase.size < 3:
        raise ValueError("a curve needs at least three points")
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("phase holds a repeated point")
    return phase, charge


def mean_gain(phase, charge, span=5e-9):
    """Charge difference between +span and -span over 2*span."""
    phase, charge = _curve(phase, charge)
    tolerance = 1e-3 * span
    ends = []
    for target in (-span, span):
        match = np.where(np.abs(phase - target) < tolerance)[0]
        if match.size != 1:
            raise ValueError(f"no curve point at {target:g}")
        ends.append(charge[match[0]])
    gain = (ends[1] - ends[0]) / (2 * span)
    if gain == 0:
        raise ValueError("mean gain is zero")
    return gain


def incremental_gains(phase, charge):
    phase, charge = _curve(phase, charge)
    centres = 0.5 * (phase[1:] + phase[:-1])
    return centres, np.diff(charge) / np.diff(phase)


def gain_deviation(phase, charge, span=5e-9):
    """Largest deviation of an incremental gain from the mean, as a fraction."""
    mean = mean_gain(phase, charge, span)
    centres, gains = incremental_gains(phase, charge)
    inside = np.abs(centres) <= span
    deviation = np.abs(gains[inside] / mean - 1.0)
    worst = int(np.argmax(deviation))
    return deviation[worst], mean, centres[inside][worst]


def zero_crossing(phase, charge):
    """Phase of zero net charge nearest to zero phase."""
    phase, charge = _curve(phase, charge)
    candidates = []
    for index in range(phase.size - 1):
        low, high = charge[index], charge[index + 1]
        if low == 0:
            candidates.append(phase[index])
        elif low * high < 0:
            fraction = low / (low - high)
            candidates.append(phase[index] + fraction * (phase[index + 1] - phase[index]))
    if charge[-1] == 0:
        candidates.append(phase[-1])
    if not candidates:
        raise ValueError("the curve never crosses zero")
    candidates = np.array(candidates)
    return candidates[np.argmin(np.abs(candidates))]


def dead_zone(phase, charge, mean, fraction=0.5):
    """Width of the phase range at zero where the gain stays under fraction of mean."""
    centres, gains = incremental_gains(phase, charge)
    if mean == 0:
        raise ValueError("mean gain is zero")
    weak = gains / mean < fraction
    phase_sorted, _ = _curve(phase, charge)
    start = int(np.argmin(np.abs(centres)))
    if not weak[start]:
        return 0.0
    low = high = start
    while low > 0 and weak[low - 1]:
        low -= 1
    while high < weak.size - 1 and weak[high + 1]:
        high += 1
    return phase_sorted[high + 1] - phase_sorted[low]


# ------------------------------------------------------------------------------
# Blind zone
# ------------------------------------------------------------------------------

def ideal_state(ref_edges, fb_edges):
    """Event times and the state after each of an ideal three-state detector."""
    events = sorted([(t, 1) for t in ref_edges] + [(t, -1) for t in fb_edges])
    times, states, state = [], [], 0
    for t, step in events:
        state = max(-1, min(1, state + step))
        times.append(t)
        states.append(state)
    return np.array(times), np.array(states)


def ideal_net_time(ref_edges, fb_edges, start, stop):
    """Time spent in UP minus time in DN by the ideal detector over [start, stop]."""
    times, states = ideal_state(ref_edges, fb_edges)
    grid = np.concatenate([[start], times[(times > start) & (times < stop)], [stop]])
    total = 0.0
    for left, right in zip(grid[:-1], grid[1:]):
        before = np.where(times <= left)[0]
        state = states[before[-1]] if before.size else 0
        total += state * (right - left)
    return total


def missed_edges(ref_edges, fb_edges, time, current, gain, period, skip=3):
    """Gap and verdict for every edge that opens a comparison right after a reset.

    Such an edge follows, by the gap, an edge of the other input that closed the
    previous comparison. It is judged over half a period: it is missed when the
    measured charge, over gain, differs from the ideal detector's net time by
    more than an eighth of a period.
    """
    ref_edges = _vector(ref_edges, "ref edges")
    fb_edges = _vector(fb_edges, "fb edges")
    if gain == 0:
        raise ValueError("gain is zero")
    times, states = ideal_state(ref_edges, fb_edges)
    inputs = np.array(sorted([(t, 1) for t in ref_edges] + [(t, -1) for t in fb_edges]))[:, 1]
    first = times[0] + skip * period
    cumulative = cumulative_charge(time, current)
    results = []
    for index in range(1, times.size):
        edge = times[index]
        if edge < first or edge + 0.5 * period > time[-1]:
            continue
        closed = states[index - 1] == 0 and inputs[index - 1] != inputs[index]
        if not closed or index < 2 or states[index - 2] != inputs[index]:
            continue
        gap = edge - times[index - 1]
        if gap > 0.5 * period:
            continue
        window = np.interp([edge, edge + 0.5 * period], time, cumulative)
        measured = (window[1] - window[0]) / gain
        ideal = ideal_net_time(ref_edges, fb_edges, edge, edge + 0.5 * period)
        results.append((gap, abs(measured - ideal) > period / 8))
    if not results:
        raise ValueError("no edge opens a comparison right after a reset")
    return results


def blind_zone(results):
    """Bounds of the blind zone: largest missed gap, smallest counted gap above it."""
    if not results:
        raise ValueError("no judged edges")
    gaps = np.array([gap for gap, _ in results], dtype=float)
    missed = np.array([flag for _, flag in results], dtype=bool)
    if not np.all(np.isfinite(gaps)):
        raise ValueError("gap holds NaN or infinity")
    low = gaps[missed].max() if missed.any() else 0.0
    above = gaps[(~missed) & (gaps > low)]
    if above.size == 0:
        raise ValueError("no counted edge above the largest missed gap")
    return low, above.min()


# ------------------------------------------------------------------------------
# Reset check and blind-zone search
# ------------------------------------------------------------------------------

def reset_failures(ref_edges, fb_edges, time, current, gain, overlap, margin=0.5e-9, span=0.2e-9,
                   guard=0.1e-9):
    """Gap and verdict for every closing edge whose next opening edge leaves room to look.

    A closing edge must end the other pulse within the overlap plus margin. The
    mean current over span from then on is judged: a pulse still on carries at
    least half the pump current. The gap is the time from the closing edge to
    the next opening edge, so a failed reset counts as a miss at that gap.
    """
    ref_edges = _vector(ref_edges, "ref edges")
    fb_edges = _vector(fb_edges, "fb edges")
    time = _vector(time, "time")
    if gain == 0:
        raise ValueError("gain is zero")
    times, states = ideal_state(ref_edges, fb_edges)
    cumulative = cumulative_charge(time, current)
    results = []
    for index in range(1, times.size - 1):
        if states[index] != 0 or states[index - 1] == 0:
            continue
        closing, following = times[index], times[index + 1]
        begin = closing + overlap + margin
        end = begin + span
        if end > following - guard or end > time[-1]:
            continue
        charge = np.diff(np.interp([begin, end], time, cumulative))[0]
        results.append((following - closing, abs(charge / span) > 0.5 * abs(gain)))
    return results


def judge_edges(ref_edges, fb_edges, time, current, gain, period, overlap, margin=0.5e-9, skip=0.5):
    """Opening edges right after a reset and closing edges, each as (gap, missed)."""
    return (missed_edges(ref_edges, fb_edges, time, current, gain, period, skip=skip)
            + reset_failures(ref_edges, fb_edges, time, current, gain, overlap, margin))


def worst_magnitude(values):
    """Label and value of the entry of largest magnitude."""
    if not values:
        raise ValueError("no values")
    for label, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{label}: {value!r}")
    label = max(values, key=lambda key: abs(values[key]))
    return label, values[label]


def blind_search(trial, configurations, gap_max, resolution):
    """Largest blind zone over configurations, bisected to resolution.

    trial(configuration, gap) simulates one stimulus whose last comparison opens
    gap after a reset, and returns (gap, missed) for every edge it judged. The
    first configuration is bisected over the whole range. Every other one is
    tried just above the blind zone found so far and bisected only if it misses
    there. Returns the largest missed gap, the smallest counted gap above it (None
    when even gap_max is missed) and every judged edge by configuration.
    """
    if resolution <= 0 or gap_max <= resolution:
        raise ValueError("resolution must be positive and below gap_max")
    judged = {configuration: [] for configuration in configurations}
    if not judged:
        raise ValueError("no configuration")
    low = 0.0

    def bounds(configuration):
        records = judged[configuration]
        missed = [gap for gap, flag in records if flag]
        own_low = max(missed, default=0.0)
        counted = [gap for gap, flag in records if not flag and gap > own_low]
        return own_low, min(counted, default=None)

    for order, configuration in enumerate(judged):
        probe = gap_max if order == 0 else min(low + resolution, gap_max)
        for _ in range(64):
            records = trial(configuration, probe)
            if not records:
                raise ValueError(f"{configuration}: the trial at {probe:g} judged no edge")
            for gap, flag in records:
                if not np.isfinite(gap) or gap < 0:
                    raise ValueError(f"{configuration}: gap {gap!r}")
            if not any(abs(gap - probe) <= 1e-3 * resolution for gap, _ in records):
                raise ValueError(f"{configuration}: the trial at {probe:g} did not judge that gap")
            judged[configuration] += [(float(gap), bool(flag)) for gap, flag in records]
            own_low, own_high = bounds(configuration)
            low = max(low, own_low)
            if own_low >= gap_max:
                return low, None, judged
            if own_high is not None and own_high - low <= resolution * (1 + 1e-6):
                break
            probe = gap_max if own_high is None else 0.5 * (low + own_high)
        else:
            raise ValueError(f"{configuration}: the search did not close")
    high = max(bounds(configuration)[1] for configuration in judged)
    return low, high, judged


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def zero_phase_linear(phases, charges):
    """Phase of zero charge on the straight line through the points.

    The slope must be positive (a later fb gives more UP charge); a reversed
    pump or swapped inputs fail here.
    """
    phases = _vector(phases, "phases")
    charges = _vector(charges, "charges", phases.size)
    if phases.size < 2 or np.ptp(phases) == 0:
        raise ValueError("two distinct phases are needed")
    slope, intercept = np.polyfit(phases, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls with phase (slope {slope:.3e} A)")
    return -intercept / slope


def trim_search(zero_phase, width=4, cal_bits=1):
    """Successive approximation of the UP trim in the order of the sequencer's TRIM.

    The search starts from the top bit alone and decides one bit a trial, MSB
    first. zero_phase(code, cal) gives the phase of zero net charge at the trial
    code (positive when fb follows ref). A positive phase is what the early flag
    reports in lock, and means UP is too weak, so the bit is kept. The first
    cal_bits trials run with cal high, the rest with cal low.
    Returns the code reached and the trials as (code, cal, phase, kept).
    """
    code = 1 << (width - 1)
    trials = []
    for bit in range(width - 1, -1, -1):
        cal = width - 1 - bit < cal_bits
        phase = float(zero_phase(code, cal))
        if not np.isfinite(phase):
            raise ValueError(f"trim {code}: zero phase {phase!r}")
        kept = phase > 0
        trials.append((code, cal, phase, kept))
        code = code if kept else code & ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code, trials
