"""Interpolator code mapping: code to thermometer weight and quadrant bits."""

CODES = 128
UNITS = 32


class CodeError(ValueError):
    pass


def quadrant_bits(quadrant):
    """Reflected quadrant order 00, 01, 11, 10 as (S1, S0)."""
    return ((0, 0), (0, 1), (1, 1), (1, 0))[quadrant]


def weight(code):
    """Unit cells steered to pair B (the Q side) at this code."""
    quadrant, rest = divmod(check(code), UNITS)
    return rest if quadrant in (0, 2) else UNITS - rest


def check(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise CodeError(f"interpolator code {code} out of range 0..{CODES - 1}")
    return int(code)


def code_bits(code):
    """Weight bits W0..W31 and the quadrant bits S0, S1 of a code."""
    units = weight(code)
    s1, s0 = quadrant_bits(check(code) // UNITS)
    return [1 if index < units else 0 for index in range(UNITS)], s0, s1


def pins(code):
    """Pin levels PIW0..PIW31, PIS0, PIS1 as 0 or 1."""
    bits, s0, s1 = code_bits(code)
    return bits + [s0, s1]
