#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mash_cosim.py : mash_port subcircuit running mash111 under d_cosim
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parent.parent
SOURCES   = ("rtl/mash111.sv", "rtl/mash_cosim.sv")
CELL_LIB  = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BITS      = ("p4", "p3", "p2", "p1", "p0")


class CompileError(RuntimeError):
    pass


# ==============================================================================
# Build
# ==============================================================================

def compile_wrapper(run_dir, nint, frac, root=ROOT):
    if not 0 <= nint < 32 or not 0 <= frac < (1 << 20):
        raise ValueError(f"word out of range: nint {nint}, frac {frac}")

    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / f"mash_cosim_{nint}_{frac}.vvp"
    if image.exists():
        image.unlink()

    command = ["iverilog", "-g2012", "-s", "mash_cosim",
               "-P", f"mash_cosim.NINT={nint}", "-P", f"mash_cosim.FRAC={frac}",
               "-o", str(image)]
    command += [str(pathlib.Path(root) / source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CompileError(f"iverilog not found: {error}") from error
    if result.returncode != 0 or not image.exists():
        raise CompileError(f"iverilog failed ({result.returncode}):\n"
                           f"{result.stdout}{result.stderr}")
    return image


def build(run_dir, nint, frac, root=ROOT, delay=200e-12, wire_load=10e-15,
          include_cells=True):
    """Compile mash_cosim for one word and return the text of subckt mash_port.

    Ports: div_out rst_n p4 p3 p2 p1 p0 vdd vss. The deck must define the
    parameter vdd (the corner header does), and ngspice must run in run_dir. With include_cells=False the
    caller must include the kit standard cells itself.
    """
    image = compile_wrapper(run_dir, nint, frac, root)

    # ngspice folds the netlist to lower case, file names in model strings
    # too, so the image is named relative to run_dir, where ngspice must run.
    if image.name != image.name.lower():
        raise CompileError(f"image name {image.name} is not lower case")

    lines = []
    if include_cells:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CompileError("PDK_ROOT is not set")
        library = pathlib.Path(pdk_root) / CELL_LIB
        if not library.exists():
            raise CompileError(f"standard cells not found: {library}")
        lines.append(f".include {library}")

    bus = " ".join(BITS)
    raw = " ".join(f"{bit}_d" for bit in BITS)
    pre = " ".join(f"%vd({bit}_a vss)" for bit in BITS)
    lines += [
        "",
        f".subckt mash_port div_out rst_n {bus} vdd vss",
        "",
        "* Input bridges",
        "abridge_in [%vd(div_out vss) %vd(rst_n vss)] [div_d rst_d] mash_adc",
        ".model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "+ rise_delay=50p fall_delay=50p",
        "",
        "* Modulator, one input vector and one output vector",
        f"acosim [div_d rst_d] [{raw}] mash_logic",
        f'.model mash_logic d_cosim simulation="ivlng" sim_args=["{image.name}"]',
        f"+ delay={delay:.4g}",
        "",
        "* Output bridges",
        f"abridge_out [{raw}] [{pre}] mash_dac",
        ".model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}",
        "+ t_rise=100p t_fall=100p",
        "",
        "* Kit buffers and wire loads",
    ]
    for bit in BITS:
        lines.append(f"xbuf_{bit} {bit}_a vss vss vdd vdd {bit} sky130_fd_sc_hd__buf_2")
    for bit in BITS:
        lines.append(f"cw_{bit}_a {bit}_a vss 1f")
    for bit in BITS:
        lines.append(f"cw_{bit} {bit} vss {wire_load:.3g}")
    lines += ["", ".ends mash_port", ""]
    return "\n".join(lines)


# ==============================================================================
# Waveform check
# ==============================================================================

def read_wave(path, signals):
    """Read an ngspice wrdata file of `signals` vectors into time and columns."""
    times, columns = [], [[] for _ in range(signals)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * signals:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                                 f"expected {2 * signals}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from error
            times.append(values[0])
            for index in range(signals):
                columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, columns


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def sample(times, values, at):
    for index, time in enumerate(times):
        if time >= at:
            return values[index]
    raise ValueError(f"waveform ends before {at:.4g} s")


def p_edges(times, clock, bits, vdd, window=4e-9):
    """Return (edge time, p, settling time) for each rising clock edge.

    p is read `window` after the edge from bits given most significant
    first. The settling time is that of the last bit crossing before the
    next edge (0 when p did not change).
    """
    level = vdd / 2
    edges = crossings(times, clock, level, True)
    if len(edges) < 2:
        raise ValueError("fewer than two rising clock edges")
    changes = sorted(time for values in bits for rising in (True, False)
                     for time in crossings(times, values, level, rising))

    results = []
    for index, edge in enumerate(edges[:-1]):
        if edge + window > times[-1]:
            break
        following = edges[index + 1]
        settle = max((time - edge for time in changes if edge < time < following),
                     default=0.0)
        value = 0
        for values in bits:
            value = 2 * value + (sample(times, values, edge + window) > level)
        results.append((edge, value, settle))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nint", type=int, required=True)
    parser.add_argument("--frac", type=int, required=True)
    parser.add_argument("--run-dir", type=pathlib.Path, required=True)
    parser.add_argument("--no-cells", action="store_true")
    args = parser.parse_args()
    try:
        text = build(args.run_dir, args.nint, args.frac,
                     include_cells=not args.no_cells)
    except (CompileError, ValueError) as error:
        sys.exit(str(error))
    print(text)


if __name__ == "__main__":
    main()
