"""Interpolator code to selects and weights, as pi_decode drives them."""

STEPS = 128
UNITS = 16


def decode(code):
    """(sel_even, sel_odd, weight) of a code 0..127, each an integer bit vector."""
    if not 0 <= code < STEPS:
        raise ValueError(f"interpolator code {code} is outside 0..{STEPS - 1}")
    segment, fraction = divmod(code, UNITS)
    if segment % 2 == 0:
        even, odd, on_odd = segment // 2, segment // 2, fraction
    else:
        odd, even, on_odd = (segment - 1) // 2, ((segment + 1) // 2) % 4, UNITS - fraction
    return 1 << even, 1 << odd, (1 << on_odd) - 1


def bits(value, width):
    """MSB first, as the netlists list bus ports."""
    return [(value >> index) & 1 for index in reversed(range(width))]
