"""Bit patterns and PWL sources for the bench."""

import math
import numbers

PRBS7_TAPS = (7, 6)  # x^7 + x^6 + 1
PRBS31_TAPS = (31, 28)  # x^31 + x^28 + 1


def _lfsr(taps, count, seed):
    """Fibonacci LFSR. Each new bit is the XOR of the taps, shifted in at the bottom and sent."""
    degree, inner = taps
    mask = (1 << degree) - 1
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {degree}-bit integer, got {seed!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a nonnegative integer, got {count!r}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (degree - 1)) ^ (state >> (inner - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=0x7F):
    return _lfsr(PRBS7_TAPS, count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return _lfsr(PRBS31_TAPS, count, seed)


def check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("empty bit list")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"bits must be the integers 0 and 1, got {bit!r}")
    return bits


def pwl_points(bits, ui, edge, low, high, start=0.0):
    """Corners of an NRZ waveform.

    Bit k is centred on start + (k + 0.5) ui, so every transition crosses the midpoint
    of low and high exactly at a bit boundary. The first bit's level holds from t = 0.
    """
    bits = check_bits(bits)
    for name, value in (("ui", ui), ("edge", edge), ("low", low), ("high", high), ("start", start)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if ui <= 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    if not 0 < edge < ui:
        raise ValueError(f"edge must lie between 0 and one unit interval, got {edge}")
    if start < 0:
        raise ValueError(f"start must not be negative, got {start}")
    level = (low, high)
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = start + k * ui
            points.append((boundary - edge / 2, level[bits[k - 1]]))
            points.append((boundary + edge / 2, level[bits[k]]))
    return points


def pwl_source(name, plus, minus, bits, ui, edge, low, high, start=0.0, per_line=6):
    """A voltage source line for ngspice, wrapped onto continuation lines."""
    points = pwl_points(bits, ui, edge, low, high, start)
    pairs = [f"{t * 1e12:.6g}p {v:.6g}" for t, v in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[k:k + per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"
