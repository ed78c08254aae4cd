#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mash_sequence.py : recorded MASH p sequence for the divider
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from mash_model import fraction_word, mash111, new_state, P_MAX, P_MIN  # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "tests" / "cases" / "mash_p_sequence.txt"


def segment(text):
    ratio, cycles = text.split(":")
    return float(ratio), int(cycles)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segment", type=segment, action="append",
                        help="RATIO:CYCLES, repeatable (default 7.63:120 15.61:120)")
    parser.add_argument("--output", type=pathlib.Path, default=DEFAULT)
    args = parser.parse_args()
    segments = args.segment or [(7.63, 120), (15.61, 120)]

    # One modulator state runs through every segment, as when the word is rewritten
    state = new_state()
    values, notes = [], []
    for ratio, cycles in segments:
        nint, frac = fraction_word(ratio)
        values += mash111(nint, frac, cycles, state)
        notes.append(f"#   {cycles} cycles at N = {ratio} (Nint {nint}, F {frac})")

    if not all(P_MIN <= value <= P_MAX for value in values):
        sys.exit("sequence leaves 5..20")

    crossings = {
        boundary: sum(1 for a, b in zip(values, values[1:])
                      if min(a, b) <= boundary < max(a, b))
        for boundary in (7, 15)
    }

    command = "python3 tools/mash_sequence.py" + "".join(
        f" --segment {ratio}:{cycles}" for ratio, cycles in segments)
    header = [
        "# Generated file, do not edit. Regenerate with:",
        f"#   {command}",
        "# Divider modulus p on successive div_out cycles from tools/mash_model.py,",
        "# MASH 1-1-1 with 20-bit accumulators, the first started from the odd seed",
        "# and the others cleared, and one state carried across segments:",
        *notes,
        f"# {len(values)} values, {crossings[7]} crossings of 7/8, "
        f"{crossings[15]} crossings of 15/16",
    ]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + [str(v) for v in values]) + "\n")


if __name__ == "__main__":
    main()
