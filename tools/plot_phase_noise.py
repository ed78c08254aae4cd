#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py : output phase noise by source from a model run
# ------------------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

import numpy as np

GENERATED = {"Software": "tools/plot_phase_noise.py",
             "Description": "generated from phase_noise.csv of a model bench run"}


def read_parts(path):
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(rows)
    header = next(reader, None)
    if not header or header[0] != "frequency_hz":
        raise SystemExit(f"{path}: no frequency_hz column")
    table = np.array([[float(value) for value in row] for row in reader if row])
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise SystemExit(f"{path}: ragged or empty table")
    names = [name.removesuffix("_rad2_hz") for name in header[1:]]
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", type=pathlib.Path, help="phase_noise.csv of a model bench run")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots/phase_noise.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency, parts = read_parts(args.csv)
    figure, axes = pyplot.subplots(figsize=(7, 4.2))
    for name, values in parts.items():
        axes.semilogx(frequency, 10 * np.log10(np.maximum(values / 2, 1e-30)), label=name, lw=1)
    total = sum(parts.values())
    axes.semilogx(frequency, 10 * np.log10(total / 2), label="total", color="black", lw=1.6)
    axes.set_xlim(10e3, 25e6)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title or "Output phase noise by source (loop model)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110, metadata=GENERATED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
