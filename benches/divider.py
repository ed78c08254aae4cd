#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider.py : divider count and duty bench over a MASH sequence
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from time import perf_counter

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import divcount  # noqa: E402

SEQUENCE_FILE   = "tests/cases/mash_p_sequence.txt"
WINDOW          = [(0, 41), (120, 161)]   # slices of the file, one a segment
OPENING_WORDS   = 3
START_CYCLES    = 6
CLOCK_MARGIN    = 1.2
LOOP_CLOCKS     = (800e6, 400e6)          # the loop's own range of VCO clocks
LOOP_MODULI     = (5, 20)
DELAY_MAX       = 4e-9
DELAY_STEPS     = 24
SETUP_MARGIN    = 0.3e-9
DELAY_TOLERANCE = 40e-12
REVERSAL_MAX    = 25e-12
EDGE            = 60e-12
DAC_EDGE        = 20e-12
PIN_LOAD        = 12e-15
STEPS           = 50
STEP_MAX        = 20e-12
PROBES          = ["v(clk)", "v(div_out)", "v(p4)", "v(p3)", "v(p2)", "v(p1)", "v(p0)"]
CELLS           = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# CPU and wall seconds of each ngspice run, by deck name
RUN_TIMES = {}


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
    before, began = resource.getrusage(resource.RUSAGE_CHILDREN), perf_counter()
    result = subprocess.run(["ngspice", "-b", path], cwd=directory,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    RUN_TIMES[name] = ((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
                       perf_counter() - began)
    text = result.stdout + result.stderr
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(text)

    # After a rejected step ngspice can hand Icarus a div_out edge a few ps
    # behind Icarus's own time, which it reports as an error. These are
    # accepted while small, and the edge check below bounds them again.
    reversals = re.findall(r"time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\)", text)
    if any(float(reached) - float(event) > REVERSAL_MAX for reached, event in reversals):
        fail(f"co-simulation time reversal over {REVERSAL_MAX * 1e12:.0f} ps, see {name}.log")
    text = re.sub(r"^Error: time reversal .*$", "", text, flags=re.MULTILINE)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)", output, re.MULTILINE)
    if not match:
        fail(f"no {name} in the ngspice output")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Top VCO frequency and p buffer delay
# ------------------------------------------------------------------------------
def calibrate(header, netlist, cells, directory, vdd):
    with open(netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+vco\s", handle.read(), re.IGNORECASE | re.MULTILINE):
            fail("the vco cell is not in SIGNOFF_NETLIST")

    # Band code 0 is the fastest band of vco.spice. The buffer stage copies the
    # p path (bridge edge, kit buffer, pin load) to learn its own delay.
    deck = f"""top band of the vco and delay of the p buffers
.include {header}
.include {netlist}
.include {cells}
vsupply vdd 0 {vdd}
vtune   vctrl 0 {vdd - 0.4}
xbias vdd iref vlo vmid vhi vdd 0 bias
viref iref 0 0
xvco vctrl vlo 0 0 0 0 vdd out vdd 0 vco
cload out 0 10f
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

vword word 0 pwl(0 0 2n 0 {2e-9 + DAC_EDGE} {vdd} 5n {vdd} {5e-9 + DAC_EDGE} 0)
xbuf word 0 0 vdd vdd pin sky130_fd_sc_hd__buf_2
cpin pin 0 {PIN_LOAD}

.option method=trap klu bypass=0
.tran 10p 80n
.meas tran period trig v(out) val={vdd / 2} rise=10 targ v(out) val={vdd / 2} rise=30
.meas tran buffer_rise trig v(word) val={vdd / 2} rise=1 targ v(pin) val={vdd / 2} rise=1
.meas tran buffer_fall trig v(word) val={vdd / 2} fall=1 targ v(pin) val={vdd / 2} fall=1
.end
"""
    output = run_ngspice(deck, directory, "calibrate")
    frequency = 20 / measured(output, "period")
    offset = DAC_EDGE / 2 + 0.5 * (measured(output, "buffer_rise") + measured(output, "buffer_fall"))
    return frequency, offset


# ------------------------------------------------------------------------------
# Player tables
# ------------------------------------------------------------------------------
def player_delays(played, clock_period, offset):
    """Delay of the word issued after each counted edge, as seen at the p pins."""
    targets = []
    clamped = 0
    for edge in range(len(played) - 1):
        sweep = offset + (DELAY_MAX - offset) * (edge % DELAY_STEPS) / (DELAY_STEPS - 1)

        # The word issued after edge i must settle before the load of cycle i,
        # which comes about one clk period before the cycle ends.
        length = played[max(edge - divcount.LATENCY, 0)]
        limit = length * clock_period - clock_period - SETUP_MARGIN
        if sweep > limit:
            clamped += 1
        targets.append(max(offset, min(sweep, limit)))
    return targets, clamped


def ramp_sequence(low, high):
    """Every modulus up and down again, so each boundary is crossed both ways."""
    return list(range(low, high + 1)) + list(range(high - 1, low - 1, -1))


def write_player(directory, played, targets, offset, start, name="p_played.txt"):
    programmed = [max(1e-12, target - offset) for target in targets]
    with open(os.path.join(directory, "p_sequence.mem"), "w") as handle:
        handle.write("".join(f"{value:x}\n" for value in played + [played[-1]] * 8))
    with open(os.path.join(directory, "p_delay.mem"), "w") as handle:
        handle.write("".join(f"{round(delay * 1e12):x}\n" for delay in programmed + [0] * 8))
    with open(os.path.join(directory, "p_start.mem"), "w") as handle:
        handle.write(f"{round(start * 1e12):x}\n")
    with open(os.path.join(directory, name), "w") as handle:
        handle.write("# Generated by benches/divider.py: words played, one a div_out cycle\n")
        handle.write("".join(f"{value}\n" for value in played))
    result = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(directory, "p_player"),
                             os.path.join(ROOT, "rtl/p_player.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog: " + result.stderr)


# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------
def divider_deck(header, netlist, cells, vdd, period, stop, probes, waveform="waveform.txt"):
    bits = (4, 3, 2, 1, 0)

    # The player steps up to one time step off the div_out rise, so the step
    # is capped below the edge check's tolerance at slow, low clocks.
    step = min(period / STEPS, STEP_MAX)
    buffers = "".join(f"xbuf{bit} d{bit} 0 0 vdd vdd p{bit} sky130_fd_sc_hd__buf_2\n" for bit in bits)
    return f"""divider count and duty
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "circuits/divider.spice")}
.include {cells}

* supplies
vbench  vdd     0 {vdd}
vdiv    vdd_div 0 {vdd}

* clock through a source resistance
vclock  clock_source 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
rclock  clock_source clk 100

* Player on div_out rising edges, p through kit buffers. Every bridge and the
* co-simulation get explicit delays, as XSPICE defaults them to 1 ns. The sense
* bridge has one threshold, because an unknown band between two would step the
* player twice on one edge (Verilog takes 0 to x and x to 1 as rising edges).
abridge_in  [div_out] [div_digital] sense_bridge
.model sense_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
aplayer [div_digital] [w4 w3 w2 w1 w0] player
.model player d_cosim(simulation="ivlng" sim_args=["p_player"] delay=1e-12)
abridge_out [w4 w3 w2 w1 w0] [d4 d3 d2 d1 d0] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={DAC_EDGE} t_fall={DAC_EDGE})
{buffers}
* divider and its loads
xdut clk {" ".join(f"p{bit}" for bit in bits)} div_out vdd_div 0 divider
xload div_out 0 0 vdd vdd div_sense sky130_fd_sc_hd__buf_2
cdetector div_out 0 5f

* The run starts from every node at 0 V (uic) with the supply on: without
* device bypass the operating point through the modulus loop failed at
* ff_n40C_1v89, and the divider must start from any state in any case.
.option method=trap klu bypass=0
.tran {step} {stop} 0 {step} uic
.meas tran supply avg i(vdiv) from={stop / 4} to={stop}
.control
run
wrdata {waveform} {" ".join(probes)}
quit
.endc
.end
"""


def player_edges(output):
    edges = re.findall(r"player edge (\d+) at (\d+) ps", output)
    if not edges:
        fail("the player reported no div_out edge")
    return [int(time) * 1e-12 for _, time in edges]


def main():
    # the transistor loop decks are the longest runs of a sign-off run, and
    # this bench's runs yield to them
    os.nice(10)
    # The runs at the loop's own clocks are kept out of the sign-off run's
    # corners, where the count at 1.2 times the top clock is the row; they run
    # with --loop-clocks at the crossings.
    loop_clocks = "--loop-clocks" in sys.argv[1:]
    unknown = [word for word in sys.argv[1:] if word != "--loop-clocks"]
    if unknown:
        fail(f"unknown arguments {unknown}")
    header    = env("SIGNOFF_HEADER")
    netlist   = env("SIGNOFF_NETLIST")
    directory = env("SIGNOFF_DIR")
    corner    = env("SIGNOFF_CORNER")
    vdd       = float(env("SIGNOFF_VDD"))
    cells     = os.path.join(env("PDK_ROOT"), CELLS)
    for path in (header, netlist, cells, SEQUENCE_FILE, "circuits/divider.spice", "rtl/p_player.sv"):
        if not os.path.isfile(path):
            fail(f"missing {path}")
    with open(netlist) as handle:
        if not re.search(r"^\s*\.subckt\s+div23\s", handle.read(), re.IGNORECASE | re.MULTILINE):
            fail("the div23 cell is not in SIGNOFF_NETLIST")
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset xtrtol=7\n")

    # clock and p path
    top, offset = calibrate(header, netlist, cells, directory, vdd)
    frequency = CLOCK_MARGIN * top
    period = 1 / frequency

    # sequence at 1.2 times the top clock
    full = divcount.read_sequence(SEQUENCE_FILE)
    sequence = [value for first, last in WINDOW for value in full[first:last]]
    setup = (header, netlist, cells, directory, vdd, offset)
    main_run = run_sequence(setup, sequence, frequency, "divider", "waveform.txt",
                            "p_played.txt", "cycles.csv")

    # every modulus at the loop's own clocks, for the high time there
    loop_runs = [run_sequence(setup, ramp_sequence(*LOOP_MODULI), clock,
                              f"divider_{clock / 1e6:.0f}", f"waveform_{clock / 1e6:.0f}.txt",
                              f"p_played_{clock / 1e6:.0f}.txt", f"cycles_{clock / 1e6:.0f}.csv")
                 for clock in (LOOP_CLOCKS if loop_clocks else ())]

    rows, errors = main_run["rows"], main_run["errors"]
    near_low = sum(1 for row in rows if row[2] <= 11)
    print(f"corner {corner}, clock {frequency / 1e9:.3f} GHz (schematic), {len(rows)} cycles checked, "
          f"{near_low} around 7/8 and {len(rows) - near_low} around 15/16")
    for run in [main_run] + loop_runs:
        arrivals = run["arrivals"]
        if arrivals:
            print(f"# {run['clock'] / 1e6:.0f} MHz: p arrival {min(arrivals.values()) * 1e9:.2f} to "
                  f"{max(arrivals.values()) * 1e9:.2f} ns after div_out, within "
                  f"{run['deviation'] * 1e12:.0f} ps of the table")
        else:
            print(f"# {run['clock'] / 1e6:.0f} MHz: {run['errors']} miscounted cycles, "
                  f"p arrival not checked; see {run['log']}")
        print(f"# {run['clock'] / 1e6:.0f} MHz: {len(run['rows'])} cycles, moduli "
              f"{min(row[2] for row in run['rows'])} to {max(row[2] for row in run['rows'])}, "
              f"high time {run['duty_min']:.2f} to {run['duty_max']:.2f} %")
    print(f"divider supply power {-main_run['supply'] * vdd * 1e3:.3f} mW")
    print("# ngspice cpu/wall s: " + ", ".join(
        f"{name} {cpu:.0f}/{wall:.0f}" for name, (cpu, wall) in RUN_TIMES.items()))
    print(f"count_errors = {errors}")
    print(f"duty_min_pct = {main_run['duty_min']:.2f}")
    print(f"duty_max_pct = {main_run['duty_max']:.2f}")
    print(f"delay_clamped = {main_run['clamped']}")
    if loop_runs:
        print(f"loop_count_errors = {sum(run['errors'] for run in loop_runs)}")
        print(f"loop_duty_min_pct = {min(run['duty_min'] for run in loop_runs):.2f}")
        print(f"loop_duty_max_pct = {max(run['duty_max'] for run in loop_runs):.2f}")
    return 0


def run_sequence(setup, sequence, frequency, name, waveform_name, played_name, log_name):
    """Play a p sequence into the divider at one clock and judge every cycle."""
    header, netlist, cells, directory, vdd, offset = setup
    period = 1 / frequency
    played = [sequence[0]] * OPENING_WORDS + sequence
    start = START_CYCLES * played[0] * period
    targets, clamped = player_delays(played, period, offset)
    write_player(directory, played, targets, offset, start, played_name)

    # transistor run
    stop = start + (sum(played) + 2 * max(played)) * period
    output = run_ngspice(divider_deck(header, netlist, cells, vdd, period, stop, PROBES,
                                      waveform_name), directory, name)
    supply = measured(output, "supply")

    # judgement
    try:
        waveform = divcount.read_waveform(os.path.join(directory, waveform_name), len(PROBES))
        time, clock, divided, pins = waveform[0], waveform[1], waveform[2], waveform[3:]
        errors, duty_min, duty_max, rows = divcount.check(time, clock, divided, played,
                                                          vdd / 2, start=start)
        divcount.compare_edges(time, divided, vdd / 2, start, player_edges(output), REVERSAL_MAX)
        divcount.write_log(os.path.join(directory, log_name), rows)

        # A miscounting divider leaves the played words off its edges, so the
        # arrival check below cannot run. The count itself is the figure then.
        arrivals, deviation = {}, None
        if not errors:
            arrivals = divcount.arrival_delays(time, divided, pins, vdd / 2, start, played)
    except ValueError as error:
        fail(f"{name}: {error}")

    # p arrival against the programmed delay, for every word that moves a pin
    if not errors:
        deviations = [abs(arrivals[edge] - targets[edge]) for edge in arrivals
                      if edge < len(targets)]
        if not deviations:
            fail(f"{name}: no p word reached the divider pins")
        deviation = max(deviations)
        if deviation > DELAY_TOLERANCE:
            fail(f"{name}: p arrives up to {deviation * 1e12:.0f} ps off its programmed delay")

    return {"clock": frequency, "errors": errors, "duty_min": duty_min, "duty_max": duty_max,
            "rows": rows, "arrivals": arrivals, "deviation": deviation, "clamped": clamped,
            "supply": supply, "log": log_name}


if __name__ == "__main__":
    sys.exit(main())
