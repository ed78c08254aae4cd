#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logiccases.py : readers of the logic bench and reset test output
# ------------------------------------------------------------------------------

import re

CASE_LINE   = re.compile(r"^case (?P<name>[A-Za-z0-9_]+): (?P<verdict>pass|FAIL)(?: \((?P<misses>.*)\))?$")
COUNT_LINE  = re.compile(r"^cases run: (?P<count>\d+)$")
RESET_LINE  = re.compile(r"^logic\.reset_unknowns = (?P<count>\d+)$")
UNKNOWN_ROW = re.compile(r"^unknown output bits .*: (?P<count>\d+)$")


class OutputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Logic bench cases
# ------------------------------------------------------------------------------

def parse_cases(text):
    """Return [(name, passed, misses)] from the output of logic_bench.

    Comment lines start with '#', and detail lines with two spaces. Every case
    must be listed once, and the closing count must match."""
    cases, closing = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#") or line.startswith("  "):
            continue
        match = CASE_LINE.match(line)
        if match:
            if closing is not None:
                raise OutputError(f"line {number}: case after the closing count")
            passed = match["verdict"] == "pass"
            misses = match["misses"]
            if passed and misses:
                raise OutputError(f"line {number}: a passing case lists misses")
            if not passed and not misses:
                raise OutputError(f"line {number}: a failing case lists no miss")
            cases.append((match["name"], passed, misses or ""))
            continue
        match = COUNT_LINE.match(line)
        if match:
            if closing is not None:
                raise OutputError(f"line {number}: second closing count")
            closing = int(match["count"])
            continue
        raise OutputError(f"line {number}: unreadable line {line!r}")

    if closing is None:
        raise OutputError("no closing count, the run did not finish")
    if closing != len(cases) or closing == 0:
        raise OutputError(f"{len(cases)} cases listed against a count of {closing}")
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise OutputError("a case is listed twice")
    return cases


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def parse_reset(text):
    """Unknown output bits after reset, checked against the sum of the rows."""
    rows, total = [], None
    for line in text.splitlines():
        match = UNKNOWN_ROW.match(line.strip())
        if match:
            rows.append(int(match["count"]))
            continue
        match = RESET_LINE.match(line.strip())
        if match:
            if total is not None:
                raise OutputError("second reset total")
            total = int(match["count"])
    if total is None or not rows:
        raise OutputError("reset test printed no total or no checks")
    if sum(rows) != total:
        raise OutputError(f"reset total {total} differs from its rows ({sum(rows)})")
    return total
