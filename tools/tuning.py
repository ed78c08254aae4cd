# ------------------------------------------------------------------------------
# tuning.py : VCO frequency and band-table measurements
# ------------------------------------------------------------------------------

import csv
import math

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(times) < 2:
        raise MeasurementError(f"{path}: no waveform")
    return np.array(times), np.array(values)


def rising_crossings(times, values, level):
    """Interpolated times at which the waveform rises through level."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("time is not strictly increasing")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def frequency(times, values, level, start=None, stop=None, min_cycles=4, settle_tol=0.005):
    """Mean frequency over whole cycles between start and stop.

    The window is split in halves and both halves must agree within settle_tol,
    so a window that still holds start-up or a control step is refused.
    """
    edges = rising_crossings(times, values, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{cycles} cycles in the window, {min_cycles} needed")
    mean = cycles / (edges[-1] - edges[0])
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])
    if abs(first - second) > settle_tol * mean:
        raise MeasurementError(f"frequency not settled: {first:.6g} Hz then {second:.6g} Hz")
    return mean


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of (band, vctrl, MHz) from a tuning.csv file."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != ["band", "vctrl", "mhz"]:
            raise MeasurementError(f"{path}: header must be band,vctrl,mhz")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasurementError(f"{path}:{number}: expected three fields")
            try:
                rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "mhz"])
        for band, vctrl, mhz in rows:
            writer.writerow([band, f"{vctrl:.4f}", f"{mhz:.3f}"])


def band_curves(rows):
    """Per band, the (vctrl, MHz) points sorted by vctrl."""
    curves = {}
    for band, vctrl, mhz in rows:
        if not (math.isfinite(vctrl) and math.isfinite(mhz)) or mhz <= 0:
            raise MeasurementError(f"band {band}: bad point ({vctrl}, {mhz})")
        curves.setdefault(band, []).append((vctrl, mhz))
    if len(curves) < 2:
        raise MeasurementError("fewer than two bands")
    window = None
    for band, points in curves.items():
        points.sort()
        voltages = [vctrl for vctrl, _ in points]
        if len(set(voltages)) != len(voltages) or len(voltages) < 2:
            raise MeasurementError(f"band {band}: needs two or more distinct vctrl points")
        if window is None:
            window = voltages
        elif len(voltages) != len(window) or not np.allclose(voltages, window, atol=1e-6):
            raise MeasurementError(f"band {band}: vctrl points differ from the other bands")
        if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
            raise MeasurementError(f"band {band}: frequency does not rise with vctrl")
    return curves


def summary(rows):
    """fmin, fmax (MHz) and the least overlap of adjacent bands (%).

    Bands are taken in code order. The frequency must move the same way at
    every step of the code, either way round.
    """
    curves = band_curves(rows)
    codes = sorted(curves)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasurementError(f"band codes are not contiguous: {codes}")
    bottom = {band: curves[band][0][1] for band in codes}
    top = {band: curves[band][-1][1] for band in codes}
    steps = np.sign([bottom[b + 1] - bottom[b] for b in codes[:-1]])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("band order is not monotonic")
    order = codes if steps[0] > 0 else codes[::-1]
    overlaps = []
    for lower, higher in zip(order, order[1:]):
        overlaps.append((top[lower] - bottom[higher]) / top[lower] * 100.0)
    return {
        "fmin_mhz": bottom[order[0]],
        "fmax_mhz": top[order[-1]],
        "overlap_pct": min(overlaps),
    }


# ------------------------------------------------------------------------------
# Temperature hold
# ------------------------------------------------------------------------------

HOLD_TARGETS = tuple(range(400, 805, 5))


def frequency_at(points, vctrl):
    """MHz at vctrl on one band's curve, linear between measured points."""
    voltages = [voltage for voltage, _ in points]
    if not voltages[0] - 1e-6 <= vctrl <= voltages[-1] + 1e-6:
        raise MeasurementError(f"vctrl {vctrl:.4f} V lies outside the measured {voltages[0]:.4f} to {voltages[-1]:.4f} V")
    return float(np.interp(vctrl, voltages, [mhz for _, mhz in points]))


def hold_direction(chosen, held, vmid, low, high, targets=HOLD_TARGETS, scale=1.0):
    """Least hold margin (%) with the band chosen on one table and held on the other.

    For each target the band whose frequency at vmid lies nearest is taken from
    chosen. On held, the margin is the distance from the target times scale to
    the nearer end of that band's range between low and high, as a share of
    that frequency, and negative outside. A scale other than 1 gives the margin
    of a retarget from the chosen target. Returns (margin, target, band) at the
    least margin.
    """
    if not low < vmid < high:
        raise MeasurementError(f"control window {low} < {vmid} < {high} is out of order")
    if not scale > 0:
        raise MeasurementError(f"retarget scale {scale} is not positive")
    chosen_curves = band_curves(chosen)
    held_curves = band_curves(held)
    if sorted(chosen_curves) != sorted(held_curves):
        raise MeasurementError("the two tables hold different bands")
    if not targets:
        raise MeasurementError("no targets")
    centres = {band: frequency_at(points, vmid) for band, points in chosen_curves.items()}
    worst = None
    for target in targets:
        band = min(centres, key=lambda code: (abs(centres[code] - target), code))
        bottom = frequency_at(held_curves[band], low)
        top = frequency_at(held_curves[band], high)
        wanted = target * scale
        margin = min(wanted - bottom, top - wanted) / wanted * 100.0
        if worst is None or margin < worst[0]:
            worst = (margin, target, band)
    return worst


def hold(cold, hot, vmid, low, high, targets=HOLD_TARGETS):
    """vco.hold_pct: the least margin over targets and both directions.

    Returns the figure and, per direction, (margin, target, band).
    """
    warming = hold_direction(cold, hot, vmid, low, high, targets)
    cooling = hold_direction(hot, cold, vmid, low, high, targets)
    return min(warming[0], cooling[0]), {"cold_to_hot": warming, "hot_to_cold": cooling}


def retarget_hold(cold, hot, vmid, low, high, targets=HOLD_TARGETS, scales=(0.96, 1.04)):
    """Least hold margin (%) of the targets times each scale, both directions.

    Returns the figure and the (margin, target, band, scale, direction) of it.
    """
    worst = None
    for scale in scales:
        for direction, chosen, held in (("cold_to_hot", cold, hot), ("hot_to_cold", hot, cold)):
            margin, target, band = hold_direction(chosen, held, vmid, low, high, targets, scale)
            if worst is None or margin < worst[0]:
                worst = (margin, target, band, scale, direction)
    return worst[0], worst


# ------------------------------------------------------------------------------
# Drift over temperature and band span
# ------------------------------------------------------------------------------

def drift_ratios(cold, hot, levels):
    """f(hot)/f(cold) of every band at each control level.

    Returns {band: [ratio at each level]} and the (ratio, band, vctrl) of the
    lowest and of the highest ratio.
    """
    cold_curves = band_curves(cold)
    hot_curves = band_curves(hot)
    if sorted(cold_curves) != sorted(hot_curves):
        raise MeasurementError("the two tables hold different bands")
    if not levels:
        raise MeasurementError("no control levels")
    ratios, lowest, highest = {}, None, None
    for band in sorted(cold_curves):
        ratios[band] = []
        for vctrl in levels:
            ratio = frequency_at(hot_curves[band], vctrl) / frequency_at(cold_curves[band], vctrl)
            ratios[band].append(ratio)
            if lowest is None or ratio < lowest[0]:
                lowest = (ratio, band, vctrl)
            if highest is None or ratio > highest[0]:
                highest = (ratio, band, vctrl)
    return ratios, lowest, highest


def band_spans(rows, low, mid, high):
    """Per band, (f(high) - f(low)) / f(mid) in %, and the (span, band) of the least."""
    if not low < mid < high:
        raise MeasurementError(f"control levels {low} < {mid} < {high} are out of order")
    curves = band_curves(rows)
    spans = {}
    for band, points in curves.items():
        bottom, centre, top = (frequency_at(points, vctrl) for vctrl in (low, mid, high))
        spans[band] = (top - bottom) / centre * 100.0
    least = min(spans, key=lambda band: (spans[band], band))
    return spans, (spans[least], least)


# ------------------------------------------------------------------------------
# Bias settling and tuning pole
# ------------------------------------------------------------------------------

def settling_error(times, values, final, at, window=0.0):
    """|value(t) / final - 1| in % at each time of at.

    With a window, the value is the mean over that span centred on t, which
    averages out the oscillator's ripple; without one it is read linearly
    between samples.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or times.size < 2:
        raise MeasurementError("settling trace: time and value arrays differ or are empty")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("settling trace holds a non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("settling trace: time is not strictly increasing")
    if not (math.isfinite(final) and final != 0):
        raise MeasurementError(f"settling trace: final value {final} is not usable")
    if not window >= 0:
        raise MeasurementError(f"settling window {window} is negative")
    errors = []
    for moment in at:
        low, high = moment - window / 2, moment + window / 2
        if not (times[0] <= low and high <= times[-1]):
            raise MeasurementError(f"settling trace does not cover {moment:.4g} s")
        if window > 0:
            grid = np.concatenate([[low], times[(times > low) & (times < high)], [high]])
            value = float(np.trapezoid(np.interp(grid, times, values), grid)) / window
        else:
            value = float(np.interp(moment, times, values))
        errors.append(abs(value / final - 1) * 100.0)
    return errors


def pole_hz(freqs, magnitudes):
    """Frequency at which |H| falls 3 dB below its value at the lowest frequency."""
    freqs = np.asarray(freqs, dtype=float)
    magnitudes = np.abs(np.asarray(magnitudes, dtype=float))
    if freqs.shape != magnitudes.shape or freqs.ndim != 1 or freqs.size < 3:
        raise MeasurementError("ac sweep: frequency and magnitude arrays differ or are short")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(magnitudes))):
        raise MeasurementError("ac sweep holds a non-finite sample")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise MeasurementError("ac sweep: frequency is not positive and increasing")
    if not magnitudes[0] > 0:
        raise MeasurementError("ac sweep: no gain at the lowest frequency")
    level = magnitudes[0] / math.sqrt(2)
    below = np.nonzero(magnitudes < level)[0]
    if below.size == 0:
        raise MeasurementError(f"ac sweep: no 3 dB point below {freqs[-1]:.4g} Hz")
    index = below[0]
    # log-log interpolation between the samples either side of the crossing
    x0, x1 = math.log(freqs[index - 1]), math.log(freqs[index])
    y0, y1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))
