# ------------------------------------------------------------------------------
# supplypower.py : average supply power over whole clock cycles
# ------------------------------------------------------------------------------

import numpy as np


class PowerError(ValueError):
    pass


def window(start, period, cycles):
    if not period > 0 or cycles < 1 or int(cycles) != cycles:
        raise PowerError("the window needs a positive period and a whole number of cycles")
    return start, start + cycles * period


def average_power(time, drawn, volts, start, period, cycles):
    """Mean of volts times the drawn current over a whole number of cycles.

    drawn is the current the block takes from its supply, positive into the
    block (ngspice's branch current of the supply source, negated). The
    current is integrated by trapezoids with the window's ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    drawn = np.asarray(drawn, dtype=float)
    if time.shape != drawn.shape or time.ndim != 1 or time.size < 2:
        raise PowerError("time and current differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(drawn))):
        raise PowerError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time does not increase")
    begin, end = window(start, period, cycles)
    if begin < time[0] or end > time[-1]:
        raise PowerError(f"window {begin:.4g} to {end:.4g} s lies outside the trace, "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, drawn)], drawn[inside],
                             [np.interp(end, time, drawn)]))
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    power = volts * charge / (end - begin)
    if power < 0:
        raise PowerError(f"the supply takes power back ({power:.4g} W): wrong trace or sign")
    return power
