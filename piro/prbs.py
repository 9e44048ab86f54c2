"""PRBS generators as the checker and the bench use them."""

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """count bits of PRBS<order> from a Fibonacci register, all ones by default."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial")
    first, second = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < 1 << order:
        raise ValueError("a PRBS register must not start at zero")
    bits = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits.append(bit)
    return bits


def prbs7_period():
    return prbs(7, 127)


def lane_pattern(lead_in=16):
    """The lane's bits: the last lead_in bits of a PRBS7 period, then one whole period."""
    period = prbs7_period()
    return period[-lead_in:] + period
