# ------------------------------------------------------------------------------
# dutycycle.py : clock duty cycle and oscillator tuning search
# ------------------------------------------------------------------------------

import math

import numpy as np


SPREAD = 0.2


class MeasurementError(ValueError):
    pass


class TuningError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_traces(path, names):
    """Time and the named traces of an ngspice wrdata file with a header line.

    The file must come from wr_singlescale and wr_vecnames, so its first line
    names the time scale and then each trace.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no waveform")
    header = lines[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise MeasurementError(f"{path}: no trace {', '.join(missing)}")
    try:
        data = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a sample is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows differ from the {len(header)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


def crossings(time, values, level, edge):
    """Interpolated times at which values pass level, rising or falling."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or are too short")
    if edge == "rise":
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def whole_cycles(time, values, level, skip, count):
    """Rising edges and the falls between them for count cycles after skip cycles.

    The first skip rising edges are left out as settling. Every cycle must hold
    exactly one falling edge and lie within SPREAD of the median length, so a
    glitch or a missing edge is refused.
    """
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if rises.size < skip + count + 1:
        raise MeasurementError(f"{max(rises.size - skip - 1, 0)} whole cycles after {skip} "
                               f"settling cycles, {count} needed")
    rises = rises[skip:skip + count + 1]
    lengths = np.diff(rises)
    if np.any(np.abs(lengths / np.median(lengths) - 1) > SPREAD):
        raise MeasurementError(f"cycle lengths spread beyond {100 * SPREAD:g} % of their median")
    inside = [falls[(falls > start) & (falls < stop)] for start, stop in zip(rises, rises[1:])]
    if any(fall.size != 1 for fall in inside):
        raise MeasurementError("a cycle does not hold exactly one falling edge")
    return rises, np.array([fall[0] for fall in inside])


def duty_pct(time, values, level, skip, count):
    """High time over period in percent, averaged over count whole cycles."""
    rises, falls = whole_cycles(time, values, level, skip, count)
    high = falls - rises[:-1]
    return 100.0 * float(np.sum(high)) / float(rises[-1] - rises[0])


def frequency(time, values, level, skip, count):
    """Mean frequency over count whole cycles after skip cycles."""
    rises, _ = whole_cycles(time, values, level, skip, count)
    return count / float(rises[-1] - rises[0])


# ------------------------------------------------------------------------------
# Tuning search
# ------------------------------------------------------------------------------

def nearest_band(measure, target, first, ratio, limit, bands=16):
    """Band whose frequency at mid-control lies nearest the target.

    measure(band) gives that frequency. Each trial predicts the band from the
    last reading and the ratio between adjacent bands (higher codes are
    slower), and at most limit bands are run.
    """
    readings = {}
    band = first
    for _ in range(limit):
        readings[band] = measure(band)
        if not readings[band] > 0:
            raise TuningError(f"band {band} does not oscillate")
        guess = band + int(round(math.log(readings[band] / target) / math.log(ratio)))
        guess = min(max(guess, 0), bands - 1)
        if guess in readings:
            break
        band = guess
    best = min(readings, key=lambda code: abs(readings[code] - target))
    return best, readings


def tune(measure, target, low, high, start, reading, slope, tolerance, limit):
    """Control value at which measure(value) lies within tolerance of target.

    The curve must rise with the control. Newton's step on the assumed slope
    is taken first, secant steps after it, each clamped to [low, high]. At
    most limit readings are taken beyond the one given at start. Returns the
    value, its reading and the trials as (value, reading) pairs.
    """
    trials = [(start, reading)]
    for _ in range(limit):
        value, found = trials[-1]
        if abs(found - target) <= tolerance * target:
            return value, found, trials
        if len(trials) > 1:
            before, found_before = trials[-2]
            if value != before and (found - found_before) / (value - before) > 0:
                slope = (found - found_before) / (value - before)
        following = min(max(value + (target - found) / slope, low), high)
        if following == value:
            side = "top" if found < target else "bottom"
            raise TuningError(f"target {target:.6g} lies beyond the {side} of the range, "
                              f"{found:.6g} at {value:.4g}")
        trials.append((following, measure(following)))
    value, found = trials[-1]
    if abs(found - target) <= tolerance * target:
        return value, found, trials
    raise TuningError(f"no reading within {100 * tolerance:g} % of {target:.6g} "
                      f"in {limit} steps, last {found:.6g} at {value:.4g}")
