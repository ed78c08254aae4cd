#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py : specification table of the datasheet from a run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

CONFIG_NAME = "valley_tick"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Source of each bench's figures
SOURCES = {
    "vco":     "schematic",
    "divider": "schematic",
    "duty":    "schematic",
    "power":   "schematic, pfdcp extracted",
    "pfdcp":   "extracted",
    "early":   "extracted",
    "loop":    "schematic, pfdcp extracted",
    "loop790": "schematic, pfdcp extracted",
    "model":   "model",
    "logic":   "RTL (Verilator and Icarus)",
    "flow":    "routed logic (OpenROAD)",
}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_limits(*paths):
    """Corners and rows of the locked limits and of the project's own rows."""
    corners, rows = [], []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from error
        corners += data.get("corner", [])
        rows += data.get("spec", [])
    names = ", ".join(str(path) for path in paths)
    if not corners or not rows:
        raise DatasheetError(f"{names}: no corners or no rows")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{names}: a row has no {key}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{names}: row {row['name']} has no limit")
    return corners, rows


def read_values(folder):
    """Nominal figures of one run: {(row, corner): value}."""
    path = pathlib.Path(folder) / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} "
                                     f"of {line['row']}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} is not finite")
            values[(line["row"], line["where"])] = value
    return values


def sample_folders(folder, bench, corner):
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    found = []
    for path in (pathlib.Path(folder) / bench).glob(f"{corner}_sample_*"):
        match = pattern.match(path.name)
        if match:
            found.append((int(match.group(1)), path))
    return [path for _, path in sorted(found)]


def sample_values(folder, bench, corner, figure):
    """Figures of the mismatch samples: ([values], samples that gave none).

    A bench reports a failed run as a line "BENCH: reason" before it exits
    non-zero, and signoff voids that run, so its figures are not taken.
    """
    values, silent = [], 0
    for path in sample_folders(folder, bench, corner):
        log = path / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: missing")
        value, failed = None, False
        for line in log.read_text().splitlines():
            if line.startswith(f"{bench}: "):
                failed = True
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == figure:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{log}: unreadable {figure} {match.group(2)!r}") from None
        if value is None or failed:
            silent += 1
        else:
            values.append(value)
    return values, silent


def read_pending(path):
    reasons = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reasons[key] = reason.strip()
    return reasons


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def worst(row, values):
    """Worst of several figures against the row's limit."""
    if "max" in row:
        return max(values)
    return min(values)


def entries(corners, rows, folders, pending):
    """One entry a row: its cells by corner, source and status."""
    table = []
    nominal = {}
    for folder in folders:
        for key, value in read_values(folder).items():
            if key in nominal:
                raise DatasheetError(f"{key[0]} at {key[1]} is in two runs")
            nominal[key] = value

    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if not figure:
            raise DatasheetError(f"row {row['name']}: figure {row['figure']!r} names no bench")
        names = [corner["name"] for corner in corners]
        if "corners" in row:
            where = row["corners"]
        elif row.get("samples"):
            # mismatch samples run at the typical corner alone
            where = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        else:
            where = names
        cells, judged, missing = {}, [], []
        for corner in where:
            if row.get("samples"):
                values, silent = [], 0
                for folder in folders:
                    found, none = sample_values(folder, bench, corner, figure)
                    values += found
                    silent += none
                if not values and not silent:
                    missing.append(corner)
                    cells[corner] = "not run"
                    continue
                if len(values) == 1:
                    text = f"{number(values[0])} on 1 seed"
                elif values:
                    text = f"{number(min(values))} to {number(max(values))} over {len(values)} seeds"
                else:
                    text = ""
                if silent:
                    seeds = "seed gave" if silent == 1 else "seeds gave"
                    text += ("; " if text else "") + f"{silent} {seeds} no figure"
                cells[corner] = text
                judged += [meets(row, value) for value in values] + [False] * silent
            elif (row["name"], corner) in nominal:
                value = nominal[(row["name"], corner)]
                cells[corner] = number(value)
                judged.append(meets(row, value))
            else:
                missing.append(corner)
                cells[corner] = "not run"

        key = f"{CONFIG_NAME}:spec:{row['name']}"
        if row.get("stretch"):
            status = "stretch, " + ("met" if judged and all(judged) and not missing else "not met")
        elif missing:
            status = "not measured at " + ", ".join(missing)
            if key in pending:
                status = "pending, " + status
        elif all(judged):
            status = "met"
        else:
            status = "pending" if key in pending else "missed"
        table.append({"row": row, "cells": cells, "status": status,
                      "source": SOURCES.get(bench, "unknown"), "bench": bench,
                      "reason": pending.get(key, "")})
    return table


def rst_table(corners, table, run):
    corners = [corner["name"] for corner in corners]
    out = [
        ".. Generated by tools/datasheet.py from the run named below; do not edit.",
        "",
        f"The figures below come from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 12 " + " ".join(["12"] * len(corners)) + " 14 10",
        "",
        "   * - Row",
        "     - Limit",
    ]
    out += [f"     - {corner}" for corner in corners]
    out += ["     - Source and bench", "     - Status"]
    for entry in table:
        row = entry["row"]
        out.append(f"   * - {row['name']}: {row.get('about', '')}")
        out.append(f"     - {limit_text(row)}")
        for corner in corners:
            out.append(f"     - {entry['cells'].get(corner, '')}")
        out.append(f"     - {entry['source']}, ``{entry['bench']}``")
        out.append(f"     - {entry['status']}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", action="append",
                        help="limits file; repeat for the project's own rows (default: the "
                             "locked limits and signoff/valley_tick.toml)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--spec", action="append", required=True,
                        help="spec folder of a signoff run; repeat for several runs")
    parser.add_argument("--run", required=True, help="words naming the run or runs")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)
    try:
        corners, rows = read_limits(*(args.limits or ["signoff/valley_tick.limits.toml",
                                                      "signoff/valley_tick.toml"]))
        table = entries(corners, rows, args.spec, read_pending(args.pending))
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(rst_table(corners, table, args.run))
    unmeasured = [entry["row"]["name"] for entry in table if "not measured" in entry["status"]]
    if unmeasured:
        print("datasheet: no figure for " + ", ".join(unmeasured), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
