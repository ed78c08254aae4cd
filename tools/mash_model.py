# ------------------------------------------------------------------------------
# mash_model.py : bit-exact golden model of mash111
# ------------------------------------------------------------------------------

from collections import deque

FRAC_BITS = 20
MODULUS   = 1 << FRAC_BITS
P_MIN     = 5
P_MAX     = 20
LATENCY   = 4
SEED      = 1


def new_state():
    # The first accumulator starts from the odd seed of rtl/mash111.sv
    return {"acc1": SEED, "acc2": 0, "acc3": 0,
            "c2_d1": 0, "c3_d1": 0, "c3_d2": 0}


def clamp(value, low=P_MIN, high=P_MAX):
    return max(low, min(high, value))


def step(state, frac):
    """Advance one div_out edge and return the offset y (-3..+4)."""
    if not 0 <= frac < MODULUS:
        raise ValueError(f"fraction {frac} outside 0..2^{FRAC_BITS}-1")

    # Accumulator cascade
    sum1 = state["acc1"] + frac
    c1, state["acc1"] = sum1 >> FRAC_BITS, sum1 & (MODULUS - 1)
    sum2 = state["acc2"] + state["acc1"]
    c2, state["acc2"] = sum2 >> FRAC_BITS, sum2 & (MODULUS - 1)
    sum3 = state["acc3"] + state["acc2"]
    c3, state["acc3"] = sum3 >> FRAC_BITS, sum3 & (MODULUS - 1)

    # Noise-cancelling recombination
    y = (c1
         + c2 - state["c2_d1"]
         + c3 - 2 * state["c3_d1"] + state["c3_d2"])

    state["c2_d1"] = c2
    state["c3_d2"] = state["c3_d1"]
    state["c3_d1"] = c3
    return y


def mash111(nint, frac, cycles, state=None):
    """Return the p values loaded on the first `cycles` enabled div_out edges.

    A state dict from new_state() can be passed in and is updated in place,
    so a later call continues the same sequence (for example after a change
    of the word).
    """
    if not 0 <= nint < 32:
        raise ValueError(f"nint {nint} outside the 5-bit range")
    if state is None:
        state = new_state()
    return [clamp(nint + step(state, frac)) for _ in range(cycles)]


def edges(words, latency=LATENCY):
    """Return p after each div_out edge for (enable, nint, frac) applied before it.

    The run starts from reset with the modulator stopped. The enable is
    registered, so it acts one edge later. A running modulator's value leaves
    the pipeline `latency` edges after the edge that computed it; while the
    last stage is stopped p is the Nint applied before the edge. With latency
    0 this is the unpipelined modulator.
    """
    state, running, out = new_state(), False, []
    pipeline = deque([(False, 0)] * latency)
    for enable, nint, frac in words:
        if running:
            value = clamp(nint + step(state, frac))
        else:
            state, value = new_state(), nint
        pipeline.append((running, value))
        was_running, value = pipeline.popleft()
        out.append(value if was_running else nint)
        running = bool(enable)
    return out


def offsets(frac, cycles, state=None):
    if state is None:
        state = new_state()
    return [step(state, frac) for _ in range(cycles)]


def fraction_word(ratio):
    """Split a ratio such as 15.6 into (nint, F) with F rounded to 20 bits."""
    nint = int(ratio)
    frac = round((ratio - nint) * MODULUS)
    if frac == MODULUS:
        nint, frac = nint + 1, 0
    return nint, frac


def period(frac, limit, seed=SEED):
    """Cycles until the three accumulators first return to their start, or
    None within limit cycles. Each step of the accumulators is a bijection, so
    they run in a pure cycle from the start, and p repeats with them."""
    if not 0 <= frac < MODULUS:
        raise ValueError(f"fraction {frac} outside 0..2^{FRAC_BITS}-1")
    mask = MODULUS - 1
    acc1, acc2, acc3 = seed, 0, 0
    for cycle in range(1, limit + 1):
        acc1 = (acc1 + frac) & mask
        acc2 = (acc2 + acc1) & mask
        acc3 = (acc3 + acc2) & mask
        if acc1 == seed and acc2 == 0 and acc3 == 0:
            return cycle
    return None
