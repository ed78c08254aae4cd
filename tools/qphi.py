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
