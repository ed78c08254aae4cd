#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider.py : divider count and duty bench over a MASH sequence
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import divcount  # noqa: E402

SEQUENCE_FILE = "tests/cases/mash_p_sequence.txt"
WINDOW        = [(0, 20), (120, 140)]   # slices of the file, one a segment
CLOCK_MARGIN  = 1.2
DELAY_MAX     = 4e-9
SETUP_MARGIN  = 0.3e-9
EDGE          = 60e-12
STEPS         = 50


def fail(message):
    print(f"divider bench: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def run_ngspice(deck, directory, name):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory,
                            capture_output=True, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


# ------------------------------------------------------------------------------
# Top VCO frequency
# ------------------------------------------------------------------------------
def top_frequency(header, netlist, directory, vdd):
    with open(netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+vco\s", handle.read(), re.IGNORECASE | re.MULTILINE):
            fail("the vco cell is not in SIGNOFF_NETLIST")
    # band code 0 is the fastest band of vco.spice
    deck = f"""top band of the vco
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vtune   vctrl 0 {vdd - 0.4}
xvco vctrl 0 0 0 0 vdd out vdd 0 vco
cload out 0 10f
.option method=trap
.tran 10p 50n
.meas tran period trig v(out) val={vdd / 2} rise=10 targ v(out) val={vdd / 2} rise=30
.end
"""
    output = run_ngspice(deck, directory, "vco_top")
    match = re.search(r"^period\s*=\s*([0-9.eE+-]+)", output, re.MULTILINE)
    if not match:
        fail("no vco period")
    return 20 / float(match.group(1))


# ------------------------------------------------------------------------------
# Player tables
# ------------------------------------------------------------------------------
def player_tables(sequence, clock_period):
    count = len(sequence)
    delays = []
    for edge in range(count):
        sweep = DELAY_MAX * (edge % 24) / 23
        # The word issued after edge i must settle before the load of cycle i,
        # which comes one clk period before its end.
        length = sequence[edge - divcount.LATENCY] if edge >= divcount.LATENCY else sequence[0]
        limit = length * clock_period - clock_period - SETUP_MARGIN
        delays.append(max(0.0, min(sweep, limit)))
    return delays


def main():
    header    = env("SIGNOFF_HEADER")
    netlist   = env("SIGNOFF_NETLIST")
    directory = env("SIGNOFF_DIR")
    corner    = env("SIGNOFF_CORNER")
    vdd       = float(env("SIGNOFF_VDD"))
    pdk       = env("PDK_ROOT")
    cells     = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in (header, netlist, cells, SEQUENCE_FILE, "circuits/divider.spice", "rtl/p_player.sv"):
        if not os.path.isfile(path):
            fail(f"missing {path}")
    with open(netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+div23\s", handle.read(), re.IGNORECASE | re.MULTILINE):
            fail("the div23 cell is not in SIGNOFF_NETLIST")
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # clock
    frequency = CLOCK_MARGIN * top_frequency(header, netlist, directory, vdd)
    period = 1 / frequency

    # sequence and player
    full = divcount.read_sequence(SEQUENCE_FILE)
    sequence = [value for start, stop in WINDOW for value in full[start:stop]]
    played = [sequence[0]] * 3 + sequence
    delays = player_tables(played, period)
    with open(os.path.join(directory, "p_sequence.mem"), "w") as handle:
        handle.write("".join(f"{value:x}\n" for value in played + [played[-1]] * 8))
    with open(os.path.join(directory, "p_delay.mem"), "w") as handle:
        handle.write("".join(f"{round(delay * 1e12):x}\n" for delay in delays + [0] * 8))
    with open(os.path.join(directory, "p_played.txt"), "w") as handle:
        handle.write("# words played by the divider bench, one a div_out cycle\n")
        handle.write("".join(f"{value}\n" for value in played))
    compile_result = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(directory, "p_player"),
                                     "rtl/p_player.sv"], capture_output=True, text=True)
    if compile_result.returncode != 0:
        fail("iverilog: " + compile_result.stderr)

    # transistor run
    stop = (sum(played) + 3 * max(played)) * period
    bits = " ".join(f"p{bit}" for bit in (4, 3, 2, 1, 0))
    deck = f"""divider count and duty
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "circuits/divider.spice")}
.include {cells}

* supplies
vbench  vdd    0 {vdd}
vdiv    vdd_div 0 {vdd}

* clock through a source resistance
vclock  clock_source 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
rclock  clock_source clk 100

* player on div_out rising edges, p through kit buffers
abridge_in  [div_sense] [div_digital] sense_bridge
.model sense_bridge adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1e-12 fall_delay=1e-12)
aplayer [div_digital] [w4 w3 w2 w1 w0] player
.model player d_cosim simulation="ivlng" sim_args=["p_player"]
abridge_out [w4 w3 w2 w1 w0] [{" ".join(f"d{bit}" for bit in (4, 3, 2, 1, 0))}] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)
""" + "".join(f"xbuf{bit} d{bit} 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2\n" for bit in (4, 3, 2, 1, 0)) + f"""
* divider and its loads
xdut clk {bits} div_out vdd_div 0 divider
xload div_out 0 0 vdd vdd div_sense sky130_fd_sc_hd__buf_2
cdetector div_out 0 5f

.option method=trap
.tran {period / STEPS} {stop}
.meas tran supply avg i(vdiv) from={5 * max(played) * period} to={stop}
.control
run
wrdata waveform.txt v(clk) v(div_out)
quit
.endc
.end
"""
    output = run_ngspice(deck, directory, "divider")
    supply = re.search(r"^supply\s*=\s*([0-9.eE+-]+)", output, re.MULTILINE)

    # judgement
    time, clock, divided = divcount.read_waveform(os.path.join(directory, "waveform.txt"))
    errors, duty_min, duty_max, rows = divcount.check(time, clock, divided, played, vdd / 2)
    divcount.write_log(os.path.join(directory, "cycles.csv"), rows)
    clipped = sum(1 for delay, edge in zip(delays, range(len(delays)))
                  if delay < DELAY_MAX * (edge % 24) / 23 - 1e-15)
    print(f"corner {corner}, clock {frequency / 1e9:.3f} GHz, {len(rows)} cycles checked, "
          f"{clipped} word delays shortened to the cycle")
    if supply:
        print(f"divider supply power {-float(supply.group(1)) * vdd * 1e3:.3f} mW (schematic)")
    print(f"count_errors = {errors}")
    print(f"duty_min_pct = {duty_min:.2f}")
    print(f"duty_max_pct = {duty_max:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
