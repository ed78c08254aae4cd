#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py : stock-flow bench of the vt_ctrl logic
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parent.parent
WORK     = ROOT / "build" / "flow"
PART     = "sky130hd/vt_ctrl/base"
SDC      = ROOT / "flow" / "constraints.sdc"
CORNERS  = ["slow", "fast"]
TYPICAL  = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Clock periods for power, both clocks at the 50 MHz that they run in lock
POWER_PERIODS = {"clk_ref_i": 20.0, "clk_div_i": 20.0}
POWER_ACTIVITY = 0.1


class ReportError(Exception):
    pass


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    return path.read_text(errors="replace")


# ==============================================================================
# Report readers
# ==============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")


def section(text, name):
    """Lines between the marker '== name' and the next marker."""
    lines = text.splitlines()
    marker = f"== {name}"
    try:
        start = lines.index(marker) + 1
    except ValueError:
        raise ReportError(f"section '{name}' missing") from None
    end = start
    while end < len(lines) and not lines[end].startswith("== "):
        end += 1
    return lines[start:end]


def worst_slack(lines):
    """Least slack of the paths in a report_checks listing, in ns."""
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError("no slack line in the path report")
    return min(slacks)


def worst_paths(lines):
    """Start, end, group and slack of each path in a report_checks listing."""
    paths, current = [], {}
    for line in lines:
        text = line.strip()
        for key in ("Startpoint", "Endpoint", "Path Group"):
            if text.startswith(key + ":"):
                current[key] = text.split(":", 1)[1].strip()
        match = SLACK_LINE.match(line)
        if match:
            current["slack"] = float(match.group(1))
            paths.append(current)
            current = {}
    return paths


ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")


def arrival_time(lines):
    """Arrival of the first path in a report_checks listing, in ns."""
    for line in lines:
        if "data arrival time" in line:
            match = ARRIVAL_LINE.match(line)
            if not match:
                raise ReportError(f"unparsed arrival line: {line.strip()}")
            return float(match.group(1))
    raise ReportError("no arrival line in the path report")


def worst_of_corners(slacks):
    """Worst slack over corners, with the corner it came from."""
    if not slacks:
        raise ReportError("no corner timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


def count_drc(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unparsed DRC report line: {line.strip()}")
    return count


ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


def count_antenna(text):
    """Nets that break the antenna rule, from check_antennas in a log."""
    counts = []
    for line in text.splitlines():
        if "ANT-0002" in line:
            match = ANTENNA_LINE.match(line.strip())
            if not match:
                raise ReportError(f"unparsed antenna line: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("no antenna check in the log")
    return counts[-1]


def total_power_mw(lines):
    """Total power of a report_power table, in mW."""
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                return float(fields[4]) * 1e3
            except (IndexError, ValueError):
                raise ReportError(f"unparsed power line: {line.strip()}") from None
    raise ReportError("no Total line in the power report")


def printed_value(lines, name):
    """A 'name = number' line that the timing script printed."""
    for line in lines:
        if line.startswith(name + " ="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise ReportError(f"unparsed line: {line.strip()}") from None
    raise ReportError(f"no '{name}' line")


LIBERTY_LINE = re.compile(r"^read_liberty -corner (\S+) (\S+\.lib)\s*$")


def corner_libraries(text):
    """Liberty file of each corner, as the flow read it."""
    libraries = {}
    for line in text.splitlines():
        match = LIBERTY_LINE.match(line.strip())
        if match:
            libraries.setdefault(match.group(1), []).append(match.group(2))
    for corner in CORNERS:
        if corner not in libraries:
            raise ReportError(f"the flow read no Liberty for corner {corner}")
    return libraries


# ==============================================================================
# Flow
# ==============================================================================

def run_flow(log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                stdout=out, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        fail(f"flow failed ({result.returncode}), see {log}")
    return cpu, wall


# ==============================================================================
# Timing, area and power of the routed design
# ==============================================================================

LOAD = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
"""

TIMING = LOAD + """\
read_spef {spef}
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3
puts "== setup endpoints"
report_checks -path_delay max -group_path_count 12 -endpoint_path_count 1 -format end -digits 3
puts "== divider word"
report_checks -path_delay max -to [get_ports {{p_o[*]}}] -digits 3
puts "== hold endpoints"
report_checks -path_delay min -group_path_count 12 -endpoint_path_count 1 -format end -digits 3
puts "== end"
"""

# Fillers, decaps and taps are left out of the logic's count and area.
POWER = LOAD + """\
{clocks}
set_propagated_clock [all_clocks]
read_spef {spef}
set_power_activity -global -activity {activity}
puts "== cells"
set count 0
set area 0.0
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    set name [$master getName]
    if {{[$master isFiller] || [$master getType] ne "CORE" || [regexp {{decap|fill|tap}} $name]}} {{
        continue
    }}
    incr count
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
puts "cells = $count"
puts "area_um2 = [format %.1f $area]"
puts "== power"
report_power -digits 4
puts "== end"
"""


def openroad(script, work, name):
    path = work / f"{name}.tcl"
    path.write_text(script)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                                 "-exit", str(path)],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"openroad {name} failed ({result.returncode}), see {log}")
    # An SDC name that matches nothing, or a net the SPEF misses, leaves
    # paths untimed, so any warning or error from the timer stops the bench.
    for line in text.splitlines():
        if line.startswith(("[WARNING STA", "[ERROR", "[WARNING ORD", "[WARNING ODB")):
            fail(f"openroad {name}: {line.strip()}, see {log}")
    return text


def time_corner(corner, liberty, files, work):
    text = openroad(TIMING.format(liberty=liberty, odb=files["odb"], sdc=SDC,
                                  spef=files["spef"]), work, f"timing_{corner}")
    unchecked = [line for line in section(text, "check_setup") if line.strip()]
    if unchecked:
        raise ReportError(f"check_setup at {corner}: {unchecked[0].strip()}")
    setup = section(text, "setup")
    hold = section(text, "hold")
    return {"setup": worst_slack(setup), "hold": worst_slack(hold),
            "setup_paths": worst_paths(setup), "hold_paths": worst_paths(hold),
            "word_settle": arrival_time(section(text, "divider word")),
            "setup_endpoints": section(text, "setup endpoints"),
            "hold_endpoints": section(text, "hold endpoints")}


def cells_and_power(liberty, files, work):
    clocks = "\n".join(f"create_clock -name {name} -period {period} [get_ports {name}]"
                       for name, period in POWER_PERIODS.items())
    text = openroad(POWER.format(liberty=liberty, odb=files["odb"], sdc=SDC,
                                 spef=files["spef"], clocks=clocks,
                                 activity=POWER_ACTIVITY), work, "power")
    cells = section(text, "cells")
    return printed_value(cells, "cells"), printed_value(cells, "area_um2"), total_power_mw(section(text, "power"))


# ==============================================================================
# Main
# ==============================================================================

def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    parser = argparse.ArgumentParser(description="vt_ctrl through the stock flow")
    parser.parse_args()

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow_bench")
    work.mkdir(parents=True, exist_ok=True)

    cpu, wall = run_flow(work / "flow.log")

    results = WORK / "results" / PART
    reports = WORK / "reports" / PART
    logs = WORK / "logs" / PART
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef"}
    try:
        for path in files.values():
            read_report(path)
        libraries = corner_libraries(read_report(logs / "6_report.log"))
        drc = count_drc(read_report(reports / "5_route_drc.rpt"))
        antenna = count_antenna(read_report(logs / "5_2_route.log"))
        timing = {}
        for corner in CORNERS:
            if len(libraries[corner]) != 1:
                raise ReportError(f"corner {corner} has {len(libraries[corner])} Liberty files")
            timing[corner] = time_corner(corner, libraries[corner][0], files, work)
        typical = str(pathlib.Path(libraries["slow"][0]).parent / TYPICAL)
        cells, area, power = cells_and_power(typical, files, work)
        setup, setup_corner = worst_of_corners({c: timing[c]["setup"] for c in CORNERS})
        hold, hold_corner = worst_of_corners({c: timing[c]["hold"] for c in CORNERS})
    except ReportError as error:
        fail(str(error))

    print(f"# vt_ctrl through the stock flow on sky130hd: {cpu:.0f} CPU s, {wall:.0f} s wall")
    for corner in CORNERS:
        print(f"# {corner} corner: {libraries[corner][0]}")
    print("# routed design with the flow's SPEF (OpenRCX), timed in OpenROAD one corner "
          "at a time with flow/constraints.sdc and its 5 % derate")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            for path in timing[corner][f"{kind}_paths"]:
                print(f"# {kind} {corner} {path.get('Path Group', '?')}: {path['slack']:.3f} ns "
                      f"from {path.get('Startpoint', '?')} to {path.get('Endpoint', '?')}")
    print(f"# detailed route DRC {drc}, antenna nets {antenna}")
    print(f"# logic cells {cells:.0f}, cell area {area:.0f} um2 (taps, decaps and fillers excluded)")
    for corner in CORNERS:
        print(f"# p_o settles {timing[corner]['word_settle']:.3f} ns after div_out at the "
              f"clk_div_i pin at the {corner} corner, against 4 ns")
    print(f"# power at {TYPICAL}: both clocks at 50 MHz as in lock, every data net "
          f"{POWER_ACTIVITY} toggles a cycle, routed parasitics")
    print(f"# worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    main()
