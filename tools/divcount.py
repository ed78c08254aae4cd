#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divcount.py : divider cycle count and duty from a waveform
# ------------------------------------------------------------------------------
"""Count input clock edges in each div_out cycle and compare with a p sequence.

Cycle i runs from rising edge i of div_out to rising edge i + 1. With the
divider's two-cycle pipeline, the word the bench applies after edge i - 1 sets
the length of cycle i + 1, so cycle i is held to word i - LATENCY.
"""

import argparse
import sys

import numpy as np

LATENCY = 1
SETTLE_CYCLES = 3


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_sequence(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                values.append(int(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not an integer: {text!r}")
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_waveform(path):
    """Read ngspice wrdata output of v(clk) and v(div_out): four columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform ({error})")
    if data.shape[0] < 3 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected four columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 3]


# ------------------------------------------------------------------------------
# Edges and cycles
# ------------------------------------------------------------------------------
def crossings(time, value, threshold, rising=True):
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_lengths(clock_edges, output_edges):
    """Input rising edges inside each output cycle (left open, right closed)."""
    counts = np.searchsorted(clock_edges, output_edges, side="right")
    return np.diff(counts)


def high_fractions(output_rises, output_falls):
    fractions = []
    for start, stop in zip(output_rises[:-1], output_rises[1:]):
        inside = output_falls[(output_falls > start) & (output_falls < stop)]
        if len(inside) != 1:
            raise ValueError(f"cycle at {start:.4e} s has {len(inside)} falling edges")
        fractions.append((inside[0] - start) / (stop - start))
    return np.array(fractions)


def expected_length(sequence, cycle):
    index = cycle - LATENCY
    if 0 <= index < len(sequence):
        return sequence[index]
    return None


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def check(time, clock, output, sequence, threshold, settle=SETTLE_CYCLES):
    clock_edges = crossings(time, clock, threshold)
    rises = crossings(time, output, threshold)
    falls = crossings(time, output, threshold, rising=False)

    # drop start-up runts, low for under half a clk period, as the player's
    # buffered input filters them too
    half_period = 0.5 * np.median(np.diff(clock_edges))
    keep = []
    for rise in rises:
        before = falls[falls < rise]
        if len(before) and rise - before[-1] < half_period:
            falls = falls[falls != before[-1]]
            continue
        keep.append(rise)
    rises = np.array(keep)
    if len(rises) < settle + 2:
        raise ValueError(f"only {len(rises)} div_out rising edges")
    lengths = cycle_lengths(clock_edges, rises)
    duty = high_fractions(rises, falls)

    rows = []
    for cycle, length in enumerate(lengths):
        if cycle < max(settle, LATENCY):
            continue
        want = expected_length(sequence, cycle)
        if want is None:
            break
        rows.append((cycle, rises[cycle], want, int(length), duty[cycle]))
    if not rows:
        raise ValueError("no cycle could be compared")
    if rows[-1][0] - LATENCY != len(sequence) - 1:
        raise ValueError(f"run ended at word {rows[-1][0] - LATENCY} of {len(sequence)}")
    errors = sum(1 for row in rows if row[2] != row[3])
    duties = np.array([row[4] for row in rows])
    return errors, 100 * duties.min(), 100 * duties.max(), rows


def write_log(path, rows):
    with open(path, "w") as handle:
        handle.write("cycle,start_s,expected,counted,high_pct\n")
        for cycle, start, want, count, duty in rows:
            handle.write(f"{cycle},{start:.6e},{want},{count},{100 * duty:.2f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata file of v(clk) v(div_out)")
    parser.add_argument("sequence", help="p sequence, one value a line")
    parser.add_argument("--threshold", type=float, required=True, help="volts, vdd/2")
    parser.add_argument("--log", help="per-cycle CSV")
    args = parser.parse_args(argv)

    time, clock, output = read_waveform(args.waveform)
    sequence = read_sequence(args.sequence)
    errors, duty_min, duty_max, rows = check(time, clock, output, sequence, args.threshold)
    if args.log:
        write_log(args.log, rows)
    print(f"cycles_checked = {len(rows)}")
    print(f"count_errors = {errors}")
    print(f"duty_min_pct = {duty_min:.2f}")
    print(f"duty_max_pct = {duty_max:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
