#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_spur.py : worst fractional spur spectrum from a model run
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import loopfit  # noqa: E402

GENERATED = {"Software": "tools/plot_spur.py",
             "Description": "generated from spur_spectrum.csv of a model bench run"}
FLOOR_DBC = -140.0
LIMIT_DBC = -35.0


def main():
    parser = argparse.ArgumentParser(description="Worst spur spectrum of a model bench run.")
    parser.add_argument("csv", type=pathlib.Path, help="spur_spectrum.csv of a model bench run")
    parser.add_argument("--run", required=True, help="the run that wrote the file, for the caption")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots/spur.png"))
    args = parser.parse_args()

    try:
        offset, level, facts = loopfit.read_spur_csv(args.csv)
    except ValueError as error:
        raise SystemExit(f"plot_spur: {error}") from None
    for key in ("corner", "nint", "frac", "record_cycles", "window"):
        if key not in facts:
            raise SystemExit(f"plot_spur: {args.csv}: no '{key}' line")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    worst_offset = float(facts["worst_offset_hz"])
    worst_level = float(facts["worst_level_dbc"])
    bandwidth = float(facts["loop_bandwidth_hz"])
    kind = "spur" if facts["kind"] == "tone" else "largest bin, a bound"

    # stems from the floor, so that single lines stay visible
    shown = np.maximum(level, FLOOR_DBC)
    figure, axes = pyplot.subplots(figsize=(7, 4.2))
    axes.vlines(offset, FLOOR_DBC, shown, color="tab:blue", linewidth=0.6)
    axes.plot([worst_offset], [worst_level], marker="v", color="tab:red", linestyle="none",
              label=f"worst {kind}: {worst_level:.1f} dBc at {worst_offset / 1e3:.1f} kHz")
    axes.axvline(bandwidth, color="0.3", linestyle="--", linewidth=1,
                 label=f"loop bandwidth {bandwidth / 1e6:g} MHz")
    axes.axhline(LIMIT_DBC, color="tab:orange", linestyle=":", linewidth=1,
                 label=f"stretch limit {LIMIT_DBC:g} dBc")
    axes.set_xscale("log")
    axes.set_xlim(10e3, offset[-1])
    axes.set_ylim(FLOOR_DBC, -20)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("sideband per bin (dBc)")
    channel = f"N = {facts['nint']} + {facts['frac']}/2^20"
    axes.set_title(f"Output spectrum at {channel}, {facts['corner']} (loop model)\n"
                   f"{facts['record_cycles']} ref cycles, "
                   f"{float(facts['resolution_hz']) / 1e3:.2f} kHz bins, "
                   f"{facts['window']} window\n{args.run}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90, metadata=GENERATED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
