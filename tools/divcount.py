#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divcount.py : divider cycle count and duty from a waveform
# ------------------------------------------------------------------------------
"""Count input clock edges in each div_out cycle and compare with a p sequence.

Cycle i runs from counted rising edge i of div_out to edge i + 1. The bench
issues word i + 1 after edge i, and the divider's two-cycle pipeline gives
it cycle i + 2, so cycle i is held to word i - LATENCY. Rises before the
start time are start-up pulses and are counted neither here nor by the player.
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


def read_waveform(path, signals=2):
    """Read ngspice wrdata output of v(clk), v(div_out) and any further probes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform ({error})")
    if data.shape[0] < 3 or data.shape[1] != 2 * signals:
        raise ValueError(f"{path}: expected {2 * signals} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return (time,) + tuple(data[:, 2 * column + 1] for column in range(signals))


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
def check(time, clock, output, sequence, threshold, settle=SETTLE_CYCLES, start=None):
    clock_edges = crossings(time, clock, threshold)
    rises = crossings(time, output, threshold)
    falls = crossings(time, output, threshold, rising=False)

    if start is not None:
        rises = rises[rises >= start]
        falls = falls[falls > rises[0]] if len(rises) else falls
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


def compare_edges(time, output, threshold, start, player_times, tolerance=10e-12):
    """Fail unless the player stepped on exactly the div_out rises counted here."""
    rises = crossings(time, output, threshold)
    rises = rises[rises >= start]
    if len(rises) != len(player_times):
        raise ValueError(f"{len(rises)} div_out rises after the start, "
                         f"the player saw {len(player_times)}")
    worst = np.max(np.abs(rises - np.array(player_times)))
    if worst > tolerance:
        raise ValueError(f"a player edge is {worst * 1e12:.0f} ps off its div_out rise")


def arrival_delays(time, output, pins, threshold, start, sequence):
    """Delay from each counted div_out rise to the p pins moving to the next word.

    pins is most significant first. The word on the pins at the following rise
    must be the next word of the sequence.
    """
    rises = crossings(time, output, threshold)
    rises = rises[rises >= start]
    width = len(pins)
    delays = {}
    for edge in range(len(rises) - 1):
        if edge + 1 >= len(sequence):
            break
        settled = np.searchsorted(time, rises[edge + 1])
        word = sum(int(pin[settled] > threshold) << (width - 1 - bit) for bit, pin in enumerate(pins))
        if word != sequence[edge + 1]:
            raise ValueError(f"p pins hold {word} at div_out rise {edge + 1}, "
                             f"expected {sequence[edge + 1]}")
        if sequence[edge + 1] == sequence[edge]:
            continue
        moves = []
        for pin in pins:
            for rising in (True, False):
                edges = crossings(time, pin, threshold, rising)
                edges = edges[(edges > rises[edge]) & (edges < rises[edge + 1])]
                moves.extend(edges)
        if not moves:
            raise ValueError(f"no p pin moved after div_out rise {edge}")
        delays[edge] = min(moves) - rises[edge]
    return delays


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
    parser.add_argument("--start", type=float, help="seconds, rises before it are not counted")
    parser.add_argument("--log", help="per-cycle CSV")
    args = parser.parse_args(argv)

    time, clock, output = read_waveform(args.waveform)
    sequence = read_sequence(args.sequence)
    errors, duty_min, duty_max, rows = check(time, clock, output, sequence, args.threshold,
                                             start=args.start)
    if args.log:
        write_log(args.log, rows)
    print(f"cycles_checked = {len(rows)}")
    print(f"count_errors = {errors}")
    print(f"duty_min_pct = {duty_min:.2f}")
    print(f"duty_max_pct = {duty_max:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
