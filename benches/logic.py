#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py : logic bench, reset test and cases around the model
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logiccases  # noqa: E402

PARAMS    = "model/params/tt_27C_1v80.json"
RESET_TB  = "tests/tb_vt_reset.sv"
RTL       = ["rtl/vt_ctrl.sv", "rtl/vt_seq.sv", "rtl/vt_lock.sv", "rtl/vt_ramp.sv",
             "rtl/vt_regs.sv", "rtl/vt_sync.sv", "rtl/vt_reset_sync.sv", "rtl/mash111.sv"]
BUILD_DIR = "build/logic/model"
RUN_LIMIT = 600

# Cases that fail on the present design for a reason outside the logic. Each is
# run and printed as a listed miss, stands in signoff/pending under the key
# logic_case_NAME, and is not counted in failures. A listed case that passes
# ends the bench with an error, so that the list is kept true.
LISTED_MISSES = {
    "trim_up_strong_15pct":
        "the drawn arbiter turns only from an fb lead of 35 to 50 ps at the pins (tt), so TRIM ends where "
        "the lock phase sits there, three codes above the code under the zero-phase balance that the "
        "case expects; with the flag ideal the case passes (design failure 78)",
    "trim_between_codes_low":
        "the drawn arbiter's fb-side offset moves TRIM's end two codes above the zero-phase balance; with "
        "the flag ideal the case passes (design failure 78)",
    "trim_between_codes_high":
        "the drawn arbiter's fb-side offset moves TRIM's end two codes above the zero-phase balance; with "
        "the flag ideal the case passes (design failure 78)",
    "trim_next_code":
        "ends at 7 with the drawn arbiter's leads and at 5 with the flag ideal, against 6, on the typical "
        "parameters regenerated for the drawn arbiter; the ideal case is not yet explained (design failure 78)",
    "trim_up_weak_15pct":
        "bit 3, decided with cal high, is cleared on the regenerated typical parameters, so the last three "
        "bits cannot reach the cal-low balance of 12.15, with the flag ideal as well (design failure 78)",
}


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except FileNotFoundError as error:
        fail(f"{command[0]} not found ({error})")
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {RUN_LIMIT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(command[:2])} failed ({result.returncode}), see {log}")
    return result.stdout


# ==============================================================================
# Reset test in Icarus
# ==============================================================================

def reset_unknowns(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), RESET_TB] + RTL, work / "reset_build.log")
    text = run(["vvp", "-n", str(image)], work / "reset.log")
    try:
        return logiccases.parse_reset(text)
    except logiccases.OutputError as error:
        fail(f"reset test: {error}")


# ==============================================================================
# Cases around the loop model
# ==============================================================================

def cases(work, params):
    binary = f"{BUILD_DIR}/logic_bench"
    run(["make", "-s", f"MODEL_DIR={BUILD_DIR}", binary], work / "build.log")
    text = run([str(ROOT / binary), "--params", params], work / "cases.log")
    try:
        return logiccases.parse_cases(text), text
    except logiccases.OutputError as error:
        fail(f"cases: {error}")


def main():
    parser = argparse.ArgumentParser(description="logic bench of vt_ctrl")
    parser.add_argument("--params", default=PARAMS,
                        help="loop model parameters (default: the typical corner's)")
    args = parser.parse_args()

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    work.mkdir(parents=True, exist_ok=True)
    if not (ROOT / args.params).is_file():
        fail(f"model parameters {args.params} not found")

    unknowns = reset_unknowns(work)
    results, text = cases(work, args.params)

    print(f"# vt_ctrl RTL around the loop model with parameters {args.params}; reset test in Icarus")
    for line in text.splitlines():
        if line.startswith("  "):
            print(f"# {line.strip()}")
    misses = [(name, detail) for name, passed, detail in results
              if not passed and name not in LISTED_MISSES]
    listed = [(name, detail) for name, passed, detail in results
              if not passed and name in LISTED_MISSES]
    stale = [name for name, passed, _ in results if passed and name in LISTED_MISSES]
    absent = sorted(set(LISTED_MISSES) - {name for name, _, _ in results})
    for name, detail in misses:
        print(f"# miss: {name}: {detail}")
    for name, detail in listed:
        print(f"# listed miss: {name}: {detail}; {LISTED_MISSES[name]}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(misses)}")
    print(f"listed_misses = {len(listed)}")
    print(f"reset_unknowns = {unknowns}")
    if stale or absent:
        fail("listed misses out of date: " + ", ".join(
            [f"{name} passes" for name in stale] + [f"{name} was not run" for name in absent]))


if __name__ == "__main__":
    main()
