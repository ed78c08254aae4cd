# ------------------------------------------------------------------------------
# earlyflag.py : input leads that turn the early flag over
# ------------------------------------------------------------------------------
import numpy as np

SIDES = ("ref", "fb")


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def schedule(leads, preset_lead, preset_cycles, trial_cycles):
    """Offsets (fb rise less ref rise) of every cycle, and the trials.

    Each trial holds the other input ahead by preset_lead for preset_cycles,
    then its own input ahead by each lead for trial_cycles; a negative lead
    puts the other input ahead. A first cycle with fb ahead settles the
    detector's state, and a last one closes the run, so every trial has a next
    reference edge. Each trial is (side, lead, first trial cycle, cycle after
    the trial).
    """
    if preset_lead <= 0 or preset_cycles < 1 or trial_cycles < 1:
        raise ValueError("presets and trials need a positive lead and at least one cycle")
    offsets, trials = [-preset_lead], []
    for side in SIDES:
        sign = 1 if side == "ref" else -1
        for lead in sorted(leads, reverse=True):
            if not (np.isfinite(lead) and lead != 0 and abs(lead) < preset_lead):
                raise ValueError(f"lead {lead} is zero or not inside the presets' lead")
            offsets += [-sign * preset_lead] * preset_cycles
            first = len(offsets)
            offsets += [sign * lead] * trial_cycles
            trials.append((side, float(lead), first, len(offsets)))
    offsets.append(-preset_lead)
    return np.array(offsets), trials


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

def pair_edges(ref_rises, fb_rises, period):
    """fb rise less ref rise of each reference cycle, fb taken within half a period."""
    ref_rises = _finite(ref_rises, "ref rises")
    fb_rises = _finite(fb_rises, "fb rises")
    offsets = []
    for rise in ref_rises:
        nearest = fb_rises[np.argmin(np.abs(fb_rises - rise))]
        if abs(nearest - rise) >= period / 2:
            raise ValueError(f"no fb rise within half a period of the ref rise at {rise:.4e} s")
        offsets.append(nearest - rise)
    return np.array(offsets)


def reading(value, vdd, margin=0.1):
    """'ref' when early is high, 'fb' when low, None between the margins."""
    if not np.isfinite(value):
        raise ValueError("early reads NaN")
    if value > (1 - margin) * vdd:
        return "ref"
    if value < margin * vdd:
        return "fb"
    return None


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(trials):
    """Turning lead of each side from (side, lead, preset reading, reading) trials.

    Leads are signed, negative where the other input came first. A trial is
    right when the preset left the other side's decision and the trial turned
    it to its own. The figure of a side is the smallest lead from which every
    larger lead of that side was right; None when its largest lead was wrong.
    A flag that keeps its last decision shows as figures whose sum is
    positive, an offset as figures of opposite sign. Returns {side: (figure,
    wrong leads, figure is the smallest lead)}.
    """
    if not trials:
        raise ValueError("no trials")
    by_side = {side: [] for side in SIDES}
    for side, lead, preset, read in trials:
        if side not in by_side:
            raise ValueError(f"unknown side {side!r}")
        if not np.isfinite(lead):
            raise ValueError(f"{side} lead {lead} is not a number")
        for value in (preset, read):
            if value not in (*SIDES, None):
                raise ValueError(f"unknown reading {value!r}")
        other = "fb" if side == "ref" else "ref"
        by_side[side].append((lead, preset == other and read == side))
    result = {}
    for side, rows in by_side.items():
        if not rows:
            raise ValueError(f"no {side} trials")
        rows.sort()
        leads = [lead for lead, _ in rows]
        if len(set(leads)) != len(leads):
            raise ValueError(f"{side} leads repeat")
        wrong = [lead for lead, right in rows if not right]
        figure = None
        for lead, right in reversed(rows):
            if not right:
                break
            figure = lead
        result[side] = (figure, wrong, figure == rows[0][0])
    return result
