# ------------------------------------------------------------------------------
# waveform.py : edge, period and duty from ngspice wrdata
# ------------------------------------------------------------------------------

import math
import os


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{path}:{line_number}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{line_number}: not finite: {token!r}")
    return value


def read(path, names=None):
    """Return {name: (time, values)} for every trace in a wrdata file.

    Plain wrdata writes a time column before every trace. With wr_singlescale
    there is one time column, and with wr_vecnames a header line. Traces are
    named by the header when there is one, else by names, else v0, v1, ...
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")

    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = None
    try:
        float(lines[0][1][0])
    except ValueError:
        header = lines[0][1]
        lines = lines[1:]
    if len(lines) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        rows.append([_number(token, path, number) for token in tokens])
    columns = list(zip(*rows))

    if width < 2:
        raise WaveformError(f"{path}: no trace")

    # Paired layout when every even column is the same time scale
    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: header has {len(header)} names for {width} columns")
        paired = width % 2 == 0 and all(header[i] == header[0] for i in range(0, width, 2))
        trace_names = header[1::2] if paired else header[1:]
    else:
        paired = width % 2 == 0 and all(columns[i] == columns[0] for i in range(0, width, 2))
        count = width // 2 if paired else width - 1
        trace_names = list(names) if names is not None else [f"v{i}" for i in range(count)]
        if len(trace_names) != count:
            raise WaveformError(f"{path}: {count} traces, {len(trace_names)} names given")

    time = columns[0]
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise WaveformError(f"{path}: time runs backwards at sample {i}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path}: zero time span")

    value_columns = columns[1::2] if paired else columns[1:]
    return {name: (time, values) for name, values in zip(trace_names, value_columns)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge):
    """Times at which values cross level, interpolated, for edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(time) != len(values) or len(time) < 2:
        raise WaveformError("time and values differ in length or are too short")

    result = []
    for i in range(1, len(values)):
        before, after = values[i - 1] - level, values[i] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before >= 0 > after:
            fraction = before / (before - after)
            result.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return result


def _window(times, start, stop):
    return [t for t in times if (start is None or t >= start) and (stop is None or t <= stop)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def periods(time, values, level, start=None, stop=None):
    """Rising-edge to rising-edge periods inside [start, stop]."""
    rises = _window(crossings(time, values, level, "rise"), start, stop)
    if len(rises) < 2:
        raise WaveformError(f"fewer than two rising edges through {level}")
    return [b - a for a, b in zip(rises, rises[1:])]


def period(time, values, level, start=None, stop=None):
    cycles = periods(time, values, level, start, stop)
    return sum(cycles) / len(cycles)


def duty_cycles(time, values, level, start=None, stop=None):
    """High time over period, in percent, for each whole cycle inside [start, stop]."""
    rises = _window(crossings(time, values, level, "rise"), start, stop)
    falls = _window(crossings(time, values, level, "fall"), start, stop)
    result = []
    for rise, next_rise in zip(rises, rises[1:]):
        fall = next((f for f in falls if rise < f < next_rise), None)
        if fall is None:
            raise WaveformError(f"no falling edge between {rise:.4g} s and {next_rise:.4g} s")
        result.append(100.0 * (fall - rise) / (next_rise - rise))
    if not result:
        raise WaveformError(f"no whole cycle through {level}")
    return result


def duty(time, values, level, start=None, stop=None):
    cycles = duty_cycles(time, values, level, start, stop)
    return sum(cycles) / len(cycles)


def delays(time, source, target, source_level, target_level, edge, target_edge=None,
           start=None, stop=None):
    """Delay from each source edge to the next target edge.

    target_edge defaults to edge; pass the other one for an inverting path.
    """
    source_edges = _window(crossings(time, source, source_level, edge), start, stop)
    target_edges = crossings(time, target, target_level, target_edge or edge)
    result = []
    for t in source_edges:
        following = next((u for u in target_edges if u >= t), None)
        if following is not None:
            result.append(following - t)
    if not result:
        raise WaveformError(f"no {edge} edge pair found")
    return result


def delay(time, source, target, source_level, target_level, edge, target_edge=None,
          start=None, stop=None):
    values = delays(time, source, target, source_level, target_level, edge, target_edge,
                    start, stop)
    return sum(values) / len(values)
