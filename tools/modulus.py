# ------------------------------------------------------------------------------
# modulus.py : divider modulus word read at div_out edges
# ------------------------------------------------------------------------------

import numpy as np


class ModulusError(ValueError):
    pass


def moduli_at(edges, time, bits, threshold):
    """Modulus word p on each edge, from its bit waveforms (p4 first)."""
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != time.size or time.size < 2:
        raise ModulusError("bit waveforms and time axis do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(bits))):
        raise ModulusError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ModulusError("time axis is not monotonic")
    inside = edges[(edges >= time[0]) & (edges <= time[-1])]
    if inside.size == 0:
        raise ModulusError("no edge falls inside the waveform")

    weights = 2 ** np.arange(bits.shape[1] - 1, -1, -1)
    levels = np.stack([np.interp(inside, time, bits[:, column])
                       for column in range(bits.shape[1])], axis=1)
    return (levels > threshold).astype(int) @ weights


def summary(moduli):
    """Mean, least and greatest modulus, and the number of distinct values."""
    moduli = np.asarray(moduli)
    if moduli.size == 0:
        raise ModulusError("no modulus was read")
    return {"mean": float(moduli.mean()), "low": int(moduli.min()),
            "high": int(moduli.max()), "distinct": int(np.unique(moduli).size)}
