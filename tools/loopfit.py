# ------------------------------------------------------------------------------
# loopfit.py : block parameters and loop figures for the model
# ------------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def _finite(array, name):
    array = np.asarray(array)
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Numeric table of an ngspice wrdata file, one shared time column first.

    With wr_singlescale the file has the scale once and one column per vector,
    optionally under a header row of names.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot open ({error.strerror})") from None
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: unparsed or ragged rows") from None
    if table.ndim != 2:
        raise ValueError(f"{path}: ragged rows")
    return _finite(table, str(path))


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def rising_edges(time, value, threshold):
    time = _finite(np.asarray(time, dtype=float), "time")
    value = _finite(np.asarray(value, dtype=float), "value")
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value differ in length or are too short")
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def fit_filter(frequency, y11, y33, y11p, misfit_limit=0.02):
    """R2, C1, C2, R3, C3 and the preset switch from three admittances.

    y11  = jwC1 + jwC2 / (1 + jw R2 C2) + 1/R3   (cpout driven, vctrl held)
    y33  = 1/R3 + jwC3                            (vctrl driven, cpout held)
    y11p = y11 with both preset switches on, each of resistance Rs to the level
    """
    frequency = _finite(np.asarray(frequency, dtype=float), "frequency")
    y11 = _finite(np.asarray(y11, dtype=complex), "y11")
    y33 = _finite(np.asarray(y33, dtype=complex), "y33")
    y11p = _finite(np.asarray(y11p, dtype=complex), "y11p")
    if not (frequency.size == y11.size == y33.size == y11p.size) or frequency.size < 8:
        raise ValueError("admittance sweeps differ in length or are too short")
    w = 2 * np.pi * frequency

    # third pole, from the lowest decade of the vctrl drive point
    low = frequency <= frequency[0] * 10
    r3 = 1 / np.mean(y33.real[low])
    mid = (frequency >= 1e5) & (frequency <= 1e7)
    if not mid.any():
        raise ValueError("sweep does not cover 100 kHz to 10 MHz")
    c3 = float(np.median(y33.imag[mid] / w[mid]))

    # zero: for each tau, C1 and C2 are linear; tau by a log search
    remainder = y11 - 1 / r3
    use = frequency <= 50e6
    def solve(tau):
        a = 1j * w[use]
        b = 1j * w[use] / (1 + 1j * w[use] * tau)
        norm = np.abs(remainder[use])
        matrix = np.vstack([np.concatenate([(a / norm).real, (a / norm).imag]),
                            np.concatenate([(b / norm).real, (b / norm).imag])]).T
        rhs = np.concatenate([(remainder[use] / norm).real, (remainder[use] / norm).imag])
        (c1, c2), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
        model = 1 / r3 + 1j * w * c1 + 1j * w * c2 / (1 + 1j * w * tau)
        error = np.max(np.abs(model[use] - y11[use]) / np.abs(y11[use]))
        return error, c1, c2

    grid = np.logspace(-10, -5, 201)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low_tau, high_tau = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        a = math.exp(math.log(low_tau) + 0.382 * math.log(high_tau / low_tau))
        b = math.exp(math.log(low_tau) + 0.618 * math.log(high_tau / low_tau))
        if solve(a)[0] < solve(b)[0]:
            high_tau = b
        else:
            low_tau = a
    tau = math.sqrt(low_tau * high_tau)
    misfit, c1, c2 = solve(tau)
    if misfit > misfit_limit:
        raise ValueError(f"filter misfit {misfit * 100:.2f} % over {misfit_limit * 100:.1f} %")
    if min(c1, c2, c3, r3) <= 0:
        raise ValueError("a fitted element is not positive")
    r2 = tau / c2

    # preset: at the lowest frequency, g = 1/R3 + 1/Rs + 1/(R2 + Rs)
    g = y11p.real[0] - 1 / r3
    if not g > 1 / r2:
        raise ValueError("preset switches show no conduction")
    # 1/Rs + 1/(R2 + Rs) = g  ->  g Rs^2 + (g R2 - 2) Rs - R2 = 0
    quadratic = (g, g * r2 - 2, -r2)
    r_switch = (-quadratic[1] + math.sqrt(quadratic[1] ** 2 - 4 * quadratic[0] * quadratic[2])) \
        / (2 * quadratic[0])
    return {"r2": float(r2), "c1": float(c1), "c2": float(c2), "r3": float(r3), "c3": float(c3),
            "r_switch": float(r_switch), "misfit": float(misfit)}


def filter_impedances(frequency, filt):
    """Transimpedances from a current into cpout: to cpout, to vctrl."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y_zero = 1 / (filt["r2"] + 1 / (s * filt["c2"]))
    y_pole = 1 / (filt["r3"] + 1 / (s * filt["c3"]))
    z_cpout = 1 / (s * filt["c1"] + y_zero + y_pole)
    return z_cpout, z_cpout / (1 + s * filt["r3"] * filt["c3"])


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

def curve_currents(phases, charges):
    """UP and DN current and the charge at zero phase of one charge curve.

    Beyond the both-on time the charge grows at I_up per second of phase for
    fb lagging, and at I_dn for fb leading.
    """
    phases = _finite(np.asarray(phases, dtype=float), "phases")
    charges = _finite(np.asarray(charges, dtype=float), "charges")
    if phases.size != charges.size:
        raise ValueError("phases and charges differ in length")
    lagging, leading, zero = phases > 0, phases < 0, phases == 0
    if lagging.sum() < 2 or leading.sum() < 2 or zero.sum() != 1:
        raise ValueError("a curve needs two phases on each side and one at zero")
    i_up = np.polyfit(phases[lagging], charges[lagging], 1)[0]
    i_dn = np.polyfit(phases[leading], charges[leading], 1)[0]
    if not (i_up > 0 and i_dn > 0):
        raise ValueError(f"charge does not rise with phase (up {i_up:.3g}, dn {i_dn:.3g} A)")
    return float(i_up), float(i_dn), float(charges[zero][0])


def both_on_time(q0, i_up, i_dn):
    """Both-on time from the zero-phase charge of curves at several trims.

    q0 = (I_up - I_dn) t + q_inj, so t is the slope of q0 against I_up - I_dn.
    """
    mismatch = np.asarray(i_up, dtype=float) - np.asarray(i_dn, dtype=float)
    q0 = np.asarray(q0, dtype=float)
    if mismatch.size < 2 or np.ptp(mismatch) <= 0:
        raise ValueError("both-on time needs curves of different mismatch")
    slope = np.polyfit(mismatch, q0, 1)[0]
    if not slope > 0:
        raise ValueError(f"both-on time {slope:.3g} s is not positive")
    return float(slope)


def fixed_charge(q0, i_up, i_dn):
    """Charge at zero phase that no mismatch explains, q_inj of both_on_time."""
    mismatch = np.asarray(i_up, dtype=float) - np.asarray(i_dn, dtype=float)
    q0 = _finite(np.asarray(q0, dtype=float), "zero-phase charges")
    both_on = both_on_time(q0, i_up, i_dn)
    return float(np.mean(q0 - both_on * mismatch))


def pump_parameters(phases, curves, cases, vdd):
    """Pump currents by code, trim ratios, compliance, both-on times and fixed charges."""
    fitted = {label: curve_currents(phases, curves[label]) for label in curves}
    by_icp = {icp: fitted[label] for label, icp, _, _, _ in cases if label == f"icp{icp}"}
    if 0 not in by_icp or 2 not in by_icp:
        raise ValueError("no curve at icp code 0 or 2")
    nominal = by_icp[2]

    # The icp bits switch binary-weighted mirror legs, so a code's current is
    # the zero-code current plus the step of each bit it sets. A measured code
    # is taken as measured; a bit never measured alone adds nothing.
    def table(side):
        base = by_icp[0][side]
        steps = [by_icp[1 << bit][side] - base if (1 << bit) in by_icp else 0.0 for bit in range(3)]
        return [by_icp[code][side] if code in by_icp else
                base + sum(steps[bit] for bit in range(3) if (code >> bit) & 1)
                for code in range(8)]
    i_up, i_dn = table(0), table(1)

    trims = {trim: fitted[label] for label, _, trim, _, _ in cases if label == f"trim{trim}"}
    trims[8] = nominal
    codes = sorted(trims)
    if codes[0] != 0 or codes[-1] != 15 or len(codes) < 3:
        raise ValueError("trim curves must include codes 0, 8 and 15")
    base = trims[8][0]
    # the trim steps are binary weighted, so codes between are interpolated
    trim_ratio = list(np.interp(np.arange(16), codes, [trims[c][0] / base for c in codes]))

    q0 = [trims[c][2] for c in codes]
    both_on = both_on_time(q0, [trims[c][0] for c in codes], [trims[c][1] for c in codes])
    cal = [fitted[label] for label, icp, trim, cal, _ in cases if cal == 1]
    both_on_cal = both_on_time([c[2] for c in cal], [c[0] for c in cal], [c[1] for c in cal])
    fixed = fixed_charge(q0, [trims[c][0] for c in codes], [trims[c][1] for c in codes])
    fixed_cal = fixed_charge([c[2] for c in cal], [c[0] for c in cal], [c[1] for c in cal])

    levels = [(vcp, fitted[label]) for label, icp, trim, cal, vcp in cases
              if label in ("vlow", "vhigh")] + [(vdd / 2, nominal)]
    levels.sort()
    v_points = [level for level, _ in levels]
    up_scale = [values[0] / nominal[0] for _, values in levels]
    dn_scale = [values[1] / nominal[1] for _, values in levels]
    return {"i_up": i_up, "i_dn": i_dn, "trim_ratio": trim_ratio, "v_points": v_points,
            "up_scale": up_scale, "dn_scale": dn_scale, "both_on": both_on,
            "both_on_cal": both_on_cal, "fixed_charge": fixed, "fixed_charge_cal": fixed_cal}


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

def slot_frequencies(time, value, threshold, begins, ends):
    """Frequency in each window [begin, end], from its rising edges."""
    edges = rising_edges(time, value, threshold)
    freq = np.zeros(len(begins))
    for index, (begin, end) in enumerate(zip(begins, ends)):
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size < 3:
            raise ValueError(f"slot {index}: fewer than three edges")
        freq[index] = (inside.size - 1) / (inside[-1] - inside[0])
    return freq


def slot_cycles(time, value, threshold, begins, ends):
    """Whole cycles between the first and last rising edge of each window."""
    edges = rising_edges(time, value, threshold)
    return np.array([max(int(np.sum((edges > begin) & (edges < end))) - 1, 0)
                     for begin, end in zip(begins, ends)])


def _line(edges, first, last):
    """Phase in cycles against time, fitted over the edges in [first, last]."""
    inside = (edges >= first) & (edges <= last)
    if inside.sum() < 8:
        raise ValueError(f"fewer than eight edges between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
    index = np.nonzero(inside)[0].astype(float)
    rate, offset = np.polyfit(edges[inside], index, 1)
    return float(rate), float(offset)


def tuning_lag(edges, steps, settle, end):
    """Tuning-path time constant from rising edges around vctrl steps.

    steps holds the mid-ramp times of the vctrl steps. Before each step the
    edges give a line of phase against time; after it, from settle on, another.
    A first-order lag leaves the second line behind the first one carried on at
    the new rate by K dv tau cycles, so tau is that lasting deficit over the
    change of frequency. Returns tau (s) for each step, the frequencies of the
    len(steps) + 1 lines (Hz), and the worst residual of the lines (cycles).
    """
    edges = _finite(np.asarray(edges, dtype=float), "edges")
    steps = _finite(np.asarray(steps, dtype=float), "steps")
    if steps.size < 1 or np.any(np.diff(steps) <= settle) or steps[-1] + settle >= end:
        raise ValueError("steps must leave the settling time before the next step and the end")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges do not rise")
    bounds = np.concatenate([[edges[0]], steps, [end]])
    lines = [_line(edges, bounds[0], bounds[1])]
    for k in range(1, bounds.size - 1):
        lines.append(_line(edges, bounds[k] + settle, bounds[k + 1]))

    taus, residual = [], 0.0
    for k, step in enumerate(steps):
        (rate0, offset0), (rate1, offset1) = lines[k], lines[k + 1]
        change = rate1 - rate0
        if abs(change) < 1e-5 * abs(rate0):
            raise ValueError(f"step {k}: the frequency did not move")
        deficit = (offset0 + rate0 * step) - (offset1 + rate1 * step)
        taus.append(deficit / change)
    for k, (rate, offset) in enumerate(lines):
        first = bounds[0] if k == 0 else bounds[k] + settle
        inside = (edges >= first) & (edges <= bounds[k + 1])
        index = np.nonzero(inside)[0]
        residual = max(residual, float(np.max(np.abs(index - (offset + rate * edges[inside])))))
    return np.array(taus), np.array([rate for rate, _ in lines]), residual


def fall_delay_list(time, clock, output, threshold):
    """Delay from the last clk fall to each div_out rise.

    Only rises within three quarters of a clk period of their last fall are
    kept: beyond that the fall that started the edge could be an earlier one.
    """
    falls = falling_edges(time, clock, threshold)
    rises = rising_edges(time, output, threshold)
    kept = []
    for rise in rises:
        index = np.searchsorted(falls, rise) - 1
        if index < 1 or index + 1 >= falls.size:
            continue
        period = falls[index + 1] - falls[index]
        delay = rise - falls[index]
        if delay < 0.75 * period:
            kept.append(float(delay))
    return kept


def median_delay(kept):
    if len(kept) < 3:
        raise ValueError("fewer than three div_out edges with a clear clk fall")
    return float(np.median(kept))


def fall_delays(time, clock, output, threshold):
    """Median delay from the last clk fall to a div_out rise."""
    return median_delay(fall_delay_list(time, clock, output, threshold))


def delays_by_modulus(group_delay):
    """Delay for every modulus 5..20 from one measured modulus per cell count."""
    groups = {2: range(5, 8), 3: range(8, 16), 4: range(16, 21)}
    result = {}
    for cells, moduli in groups.items():
        found = [value for modulus, value in group_delay.items() if modulus in moduli]
        if len(found) != 1:
            raise ValueError(f"need one measured modulus with {cells} cells, got {len(found)}")
        for modulus in moduli:
            result[modulus] = found[0]
    return [result[modulus] for modulus in range(5, 21)]


# ------------------------------------------------------------------------------
# Output phase from the model's record
# ------------------------------------------------------------------------------

def output_phase(phase_cycles, ratio):
    """Output phase in rad at successive ref edges, mean and drift removed."""
    phase_cycles = _finite(np.asarray(phase_cycles, dtype=float), "phase")
    if phase_cycles.size < 64:
        raise ValueError("record shorter than 64 reference cycles")
    index = np.arange(phase_cycles.size)
    theta = 2 * np.pi * (phase_cycles - phase_cycles[0] - ratio * index)
    theta -= np.polyval(np.polyfit(index, theta, 1), index)
    return theta


def phase_psd(theta, f_ref):
    """One-sided PSD in rad^2/Hz of samples at the reference rate, Hann window."""
    theta = _finite(np.asarray(theta, dtype=float), "theta")
    window = np.hanning(theta.size)
    spectrum = np.fft.rfft(theta * window)
    psd = 2 * np.abs(spectrum) ** 2 / (f_ref * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(theta.size, 1 / f_ref)
    return frequency[1:], psd[1:]


def integrate(frequency, psd, low, high):
    """Integral of a PSD over [low, high] by the trapezoid rule."""
    frequency = _finite(np.asarray(frequency, dtype=float), "frequency")
    psd = _finite(np.asarray(psd, dtype=float), "psd")
    if frequency.size != psd.size:
        raise ValueError("frequency and psd differ in length")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    f, s = frequency[inside], psd[inside]
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


def jitter_seconds(phase_variance, f_out):
    if phase_variance < 0 or f_out <= 0:
        raise ValueError("phase variance and frequency must be positive")
    return math.sqrt(phase_variance) / (2 * math.pi * f_out)


# ------------------------------------------------------------------------------
# Fractional spurs
# ------------------------------------------------------------------------------

SPUR_CLEAR_DB = 15.0     # over the median of the neighbours
SPUR_SPAN     = 25       # neighbours each side (bins)
SPUR_LOBE     = 2        # Hann main lobe half-width (bins)
SPUR_MIN_BINS = 8        # lowest offset from zero (bins)


def first_spur_offset(frac, f_ref, bits=20):
    """Offset of the first fractional spur, from the nearer integer."""
    modulus = 1 << bits
    if not 0 <= frac < modulus:
        raise ValueError(f"fraction {frac} outside 0..2^{bits}-1")
    return min(frac, modulus - frac) / modulus * f_ref


def sideband_spectrum(theta, f_ref):
    """Single-sideband level in dBc of every bin of a phase record.

    The periodic Hann window is scaled for tones: a tone of peak deviation
    A rad on a bin reads 20 log10(A/2), and falls off the bin by up to 1.4 dB.
    """
    theta = _finite(np.asarray(theta, dtype=float), "theta")
    count = theta.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(theta * window)) / np.sum(window)
    level = 20 * np.log10(np.maximum(amplitude / 2, 1e-15))
    frequency = np.fft.rfftfreq(count, 1 / f_ref)
    return frequency[1:], level[1:]


def worst_spur(theta, f_ref, lowest, low=10e3):
    """Largest bin at or above low, and whether it stands clear as a tone.

    The record must place lowest, the channel's first spur offset, at least
    SPUR_MIN_BINS bins from zero. A bin is a tone when it stands SPUR_CLEAR_DB
    over the median of SPUR_SPAN bins each side, its own main lobe left out.
    A largest bin that is no tone is an upper bound on every spur of the record.
    """
    frequency, level = sideband_spectrum(theta, f_ref)
    resolution = frequency[0]
    if not lowest > 0:
        raise ValueError("lowest spur offset must be positive")
    if lowest < SPUR_MIN_BINS * resolution:
        raise ValueError(f"record of {np.size(theta)} samples too short: {resolution:.4g} Hz bins "
                         f"put {lowest:.4g} Hz under {SPUR_MIN_BINS} bins")
    first = max(int(np.searchsorted(frequency, low)), SPUR_LOBE)
    if first >= frequency.size:
        raise ValueError(f"no bin at or above {low:g} Hz")
    index = first + int(np.argmax(level[first:]))

    # tone test on amplitude, main lobe left out
    amplitude = 10 ** (level / 20)
    around = np.concatenate([amplitude[max(index - SPUR_SPAN, 0):max(index - SPUR_LOBE, 0)],
                             amplitude[index + SPUR_LOBE + 1:index + SPUR_SPAN + 1]])
    tone = bool(around.size) and \
        amplitude[index] > np.median(around) * 10 ** (SPUR_CLEAR_DB / 20)
    return {"level_dbc": float(level[index]), "offset_hz": float(frequency[index]), "tone": tone,
            "resolution_hz": float(resolution), "frequency": frequency, "level": level}


def worst_channel(results):
    """The result of largest level among channels."""
    results = list(results)
    if not results:
        raise ValueError("no channel to compare")
    for result in results:
        if not math.isfinite(result["level_dbc"]):
            raise ValueError("a channel's spur level is not finite")
    return max(results, key=lambda result: result["level_dbc"])


def write_spur_csv(path, result, about):
    """Spectrum of one channel, with its facts as '# key = value' lines."""
    facts = {**about, "worst_offset_hz": f"{result['offset_hz']:.6g}",
             "worst_level_dbc": f"{result['level_dbc']:.3f}",
             "kind": "tone" if result["tone"] else "bound",
             "resolution_hz": f"{result['resolution_hz']:.6g}"}
    with open(path, "w") as handle:
        handle.write("# generated by benches/model.py, single-sideband output phase spectrum (model)\n")
        for key, value in facts.items():
            handle.write(f"# {key} = {value}\n")
        handle.write("offset_hz,level_dbc\n")
        for f, value in zip(result["frequency"], result["level"]):
            handle.write(f"{f:.6e},{value:.3f}\n")


def read_spur_csv(path):
    """Offsets, levels and facts of a file of write_spur_csv."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot open ({error.strerror})") from None
    facts, rows = {}, []
    for line in lines:
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                facts[key.strip()] = value.strip()
        elif line.strip() and line.strip() != "offset_hz,level_dbc":
            rows.append(line.split(","))
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: unparsed or ragged rows") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and two rows or more")
    table = _finite(table, str(path))
    for key in ("worst_offset_hz", "worst_level_dbc", "kind", "loop_bandwidth_hz"):
        if key not in facts:
            raise ValueError(f"{path}: no '{key}' line")
    return table[:, 0], table[:, 1], facts


# ------------------------------------------------------------------------------
# Loop transfer and the random part
# ------------------------------------------------------------------------------

def node_impedances(frequency, filt):
    """Impedance matrices [cpout, zero, vctrl] of the filter at each frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g2, g3 = 1 / filt["r2"], 1 / filt["r3"]
    y = np.zeros((s.size, 3, 3), dtype=complex)
    y[:, 0, 0] = s * filt["c1"] + g2 + g3
    y[:, 0, 1] = y[:, 1, 0] = -g2
    y[:, 0, 2] = y[:, 2, 0] = -g3
    y[:, 1, 1] = s * filt["c2"] + g2
    y[:, 2, 2] = s * filt["c3"] + g3
    return np.linalg.inv(y)


def tuning_gain(frequency, kvco, pole=None):
    """Kvco behind the tuning path's first-order pole (Hz/V, complex)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return kvco if not pole else kvco / (1 + s / (2 * np.pi * pole))


def open_loop_gain(frequency, filt, icp, kvco, ratio, pole=None):
    """Open-loop gain of the phase loop: Icp/2pi Z(s) 2pi Kvco / s / N."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = node_impedances(frequency, filt)[:, 2, 0]
    return icp / (2 * np.pi) * z * 2 * np.pi * tuning_gain(frequency, kvco, pole) / s / ratio


def random_phase_noise(frequency, filt, loop, sources, temp_c):
    """Output phase noise in rad^2/Hz of each device source, shaped by the loop.

    loop: icp (A), kvco (Hz/V), ratio, f_out (Hz), and the tuning pole (Hz)
    where known. sources: vco a2, a3, f0; pump white, flicker, duty; ref
    white (rad^2/Hz at the reference edge).
    """
    frequency = _finite(np.asarray(frequency, dtype=float), "frequency")
    s = 2j * np.pi * frequency
    pole = loop.get("pole")
    gain = open_loop_gain(frequency, filt, loop["icp"], loop["kvco"], loop["ratio"], pole)
    error = 1 / (1 + gain)
    vco_gain = 2 * np.pi * tuning_gain(frequency, loop["kvco"], pole) / s   # rad per V at the output
    z = node_impedances(frequency, filt)
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)

    scale = (loop["f_out"] / sources["vco_f0"]) ** 2
    free = scale * (sources["vco_a2"] / frequency ** 2 + sources["vco_a3"] / frequency ** 3)
    pump_current = sources["pump_duty"] * (sources["pump_white"] + sources["pump_flicker"] / frequency)
    to_output = np.abs(vco_gain * error) ** 2
    result = {
        "vco":  free * np.abs(error) ** 2,
        "pump": pump_current * np.abs(z[:, 2, 0]) ** 2 * to_output,
        "r2":   kt4 / filt["r2"] * np.abs(z[:, 2, 0] - z[:, 2, 1]) ** 2 * to_output,
        "r3":   kt4 / filt["r3"] * np.abs(z[:, 2, 0] - z[:, 2, 2]) ** 2 * to_output,
        "ref":  sources["ref_white"] * np.abs(loop["ratio"] * gain * error) ** 2,
    }
    return result


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def block_means(errors, width=8):
    errors = _finite(np.asarray(errors, dtype=float), "errors")
    count = errors.size // width
    if count < 1:
        raise ValueError(f"fewer than {width} cycles")
    return errors[:count * width].reshape(count, width).mean(axis=1)


def step_error_pct(transistor, model, start_error, width=8):
    """Largest difference of the 8-cycle means, over the start error, in %."""
    if not start_error > 0:
        raise ValueError("start error must be positive")
    a, b = block_means(transistor, width), block_means(model, width)
    count = min(a.size, b.size)
    return float(np.max(np.abs(a[:count] - b[:count])) / start_error * 100)
