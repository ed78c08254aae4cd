#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lockcheck.py : lock judgement from detector input edges
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Lock rule
# ------------------------------------------------------------------------------

WINDOW_CYCLES     = 32
MIN_CYCLES        = 64
WINDOW_LIMIT_S    = 0.5e-9
WINDOW_MOVE_S     = 0.35e-9
SLIP_GUARD_CYCLES = 64

# settling figure
SETTLE_CYCLES     = 8
SETTLE_LIMIT_S    = 0.5e-9
FIRST_CYCLES      = 16


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_edges(path):
    """Read an edge record: rows 'ref,TIME' or 'fb,TIME' in seconds."""
    edges = {"ref": [], "fb": []}
    try:
        handle = open(path, "r", encoding="ascii")
    except OSError as error:
        raise RecordError(f"{path}: cannot open ({error.strerror})") from error

    with handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#") or text == "signal,time_s":
                continue
            fields = [field.strip() for field in text.split(",")]
            if len(fields) != 2 or fields[0] not in edges:
                raise RecordError(f"{path}:{number}: unreadable line {text!r}")
            try:
                value = float(fields[1])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: bad time {fields[1]!r}") from error
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: time is not finite")
            edges[fields[0]].append(value)

    return np.array(edges["ref"]), np.array(edges["fb"])


def write_edges(path, ref, fb, header=None):
    rows = [("ref", t) for t in ref] + [("fb", t) for t in fb]
    rows.sort(key=lambda row: row[1])
    with open(path, "w", encoding="ascii") as handle:
        if header:
            handle.write(f"# {header}\n")
        handle.write("signal,time_s\n")
        for name, t in rows:
            handle.write(f"{name},{t:.6e}\n")


def rising_edges(time, value, threshold):
    """Rising crossings of threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise RecordError("waveform is too short or its columns differ")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("waveform holds values that are not finite")

    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def read_waveform(path, vdd):
    """Edges from an ngspice wrdata file of two vectors (ref, then fb)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise RecordError(f"{path}: cannot open ({error})") from error
    except ValueError as error:
        raise RecordError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[1] != 4:
        raise RecordError(f"{path}: expected 4 columns, found {data.shape[1]}")

    threshold = 0.5 * vdd
    ref = rising_edges(data[:, 0], data[:, 1], threshold)
    fb = rising_edges(data[:, 2], data[:, 3], threshold)
    return ref, fb


# ------------------------------------------------------------------------------
# Pairing
# ------------------------------------------------------------------------------

def pair_edges(ref, fb):
    """Phase error and fb count for every reference cycle.

    Cycle k owns the span from halfway to the previous ref edge to halfway to
    the next one. The last ref edge only closes the span of the one before it.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)

    if ref.size < 2:
        raise RecordError("fewer than two ref edges")
    if fb.size == 0:
        raise RecordError("no fb edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise RecordError("edge times do not increase")

    period = np.diff(ref)
    centre = ref[:-1]
    lower = centre - 0.5 * np.concatenate(([period[0]], period[:-1]))
    upper = centre + 0.5 * period

    first = np.searchsorted(fb, lower, side="left")
    last = np.searchsorted(fb, upper, side="left")
    count = last - first

    error = np.full(centre.size, np.nan)
    single = count == 1
    error[single] = fb[first[single]] - centre[single]
    return centre, error, count


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def window_means(error, width=WINDOW_CYCLES):
    """Means of whole windows counted back from the last cycle, oldest first."""
    windows = error.size // width
    tail = error[error.size - windows * width:]
    return tail.reshape(windows, width).mean(axis=1)


def settling_index(error, slip, width=SETTLE_CYCLES, limit=SETTLE_LIMIT_S):
    """First cycle from which every sliding window stays inside the limit."""
    if error.size < width:
        raise RecordError(f"only {error.size} cycles, fewer than one {width}-cycle window")
    sums = np.concatenate(([0.0], np.cumsum(error)))
    means = (sums[width:] - sums[:-width]) / width
    slips = np.concatenate(([0], np.cumsum(slip)))
    clean = (slips[width:] - slips[:-width]) == 0
    inside = (np.abs(means) <= limit) & clean
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == means.size - 1:
        return None
    return int(outside[-1] + 1)


def judge(ref, fb):
    centre, error, count = pair_edges(ref, fb)
    cycles = centre.size
    if cycles < MIN_CYCLES:
        raise RecordError(f"only {cycles} reference cycles, {MIN_CYCLES} needed")

    slip = count != 1
    paired = np.count_nonzero(~slip)
    if paired < MIN_CYCLES:
        raise RecordError(f"only {paired} paired cycles, {MIN_CYCLES} needed")

    # A slipped cycle has no phase error of its own. It is counted as a
    # full-scale error so that no window holding it can pass as settled.
    half_period = 0.5 * np.median(np.diff(ref))
    filled = np.where(slip, half_period, error)

    means = window_means(filled)
    last, before = means[-1], means[-2]
    recent_slips = int(np.count_nonzero(slip[-SLIP_GUARD_CYCLES:]))
    locked = (abs(last) <= WINDOW_LIMIT_S
              and abs(before) <= WINDOW_LIMIT_S
              and abs(last - before) <= WINDOW_MOVE_S
              and recent_slips == 0)

    start = settling_index(filled, slip)
    settle = None if start is None else float(centre[start] - centre[0])

    return {
        "locked": int(locked),
        "settle_s": settle,
        "phase_error_s": float(last),
        "window_means_s": [float(value) for value in means],
        "first_errors_s": [float(value) for value in error[:FIRST_CYCLES]],
        "cycles": int(cycles),
        "slips": int(np.count_nonzero(slip)),
        "recent_slips": recent_slips,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge lock from detector edges.")
    parser.add_argument("record", help="edge record (signal,time_s) or wrdata waveform")
    parser.add_argument("--waveform", action="store_true",
                        help="record is ngspice wrdata of ref and fb")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply, for the vdd/2 threshold of a waveform")
    args = parser.parse_args(argv)

    if args.waveform:
        if args.vdd is None:
            parser.error("--waveform needs --vdd")
        ref, fb = read_waveform(args.record, args.vdd)
    else:
        ref, fb = read_edges(args.record)
    result = judge(ref, fb)

    settle = "nan" if result["settle_s"] is None else f"{result['settle_s'] * 1e6:.3f}"
    print(f"locked = {result['locked']}")
    print(f"settle_us = {settle}")
    print(f"phase_error_ns = {result['phase_error_s'] * 1e9:.4f}")
    print(f"slips = {result['slips']}")
    print("first_errors_ns = "
          + " ".join(f"{value * 1e9:.3f}" for value in result["first_errors_s"]))
    print("window_means_ns = "
          + " ".join(f"{value * 1e9:.3f}" for value in result["window_means_s"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"lockcheck: {error}", file=sys.stderr)
        sys.exit(2)
