"""Trim codes and the three calibration steps, as the logic runs them, on a decision callback."""

import math


class CalibrationError(ValueError):
    pass


# CODE MAPPINGS

COMPARATOR_BITS = 8          # TRIMC7 sign, TRIMC6..0 magnitude
COMPARATOR_LIMIT = 127
SAMPLER_BITS = 6             # T5..T0, two's complement
SAMPLER_LOW = -32
SAMPLER_HIGH = 31


def comparator_bits(value):
    """TRIMC0..TRIMC7 for a signed comparator trim, sign and magnitude."""
    if not isinstance(value, int) or abs(value) > COMPARATOR_LIMIT:
        raise CalibrationError(f"comparator trim {value!r} is outside +-{COMPARATOR_LIMIT}")
    magnitude = abs(value)
    return [(magnitude >> bit) & 1 for bit in range(7)] + [1 if value < 0 else 0]


def sampler_bits(value):
    """T0..T5 for a signed sampler trim, two's complement."""
    if not isinstance(value, int) or not SAMPLER_LOW <= value <= SAMPLER_HIGH:
        raise CalibrationError(f"sampler trim {value!r} is outside {SAMPLER_LOW}..{SAMPLER_HIGH}")
    word = value & 0x3F
    return [(word >> bit) & 1 for bit in range(SAMPLER_BITS)]


# SEARCHES
# decide(value) applies a signed trim and returns True when the density is above 50%. The
# density rises with the trim value for both trims.

def comparator_search(decide):
    """Sign first at zero, then seven magnitude bits from the top, one decision each.

    decide(value) is True when the density at that signed trim is above 50%, and the density
    rises with the trim value. The result is the value nearest the 50% point from below in
    magnitude, as a sign and magnitude search leaves it.
    """
    negative = decide(0)
    magnitude = 0
    for bit in range(6, -1, -1):
        trial = magnitude | (1 << bit)
        value = -trial if negative else trial
        above = decide(value)
        # keep the bit while the trim has not yet carried the density across 50%
        if above == negative:
            magnitude = trial
    return -magnitude if negative else magnitude


def sampler_searches(decide, names):
    """Six bits of an offset-binary word with T5 inverted for each named sampler, side by side.

    decide(trials) applies a signed trim to each sampler and returns, for each, whether its
    density is above 50%. A higher sampler code moves the trip point down, so the density
    rises with the trim value: a decision above 50% clears the bit under trial.
    """
    words = {name: 0 for name in names}
    for bit in range(SAMPLER_BITS - 1, -1, -1):
        trials = {name: (words[name] | (1 << bit)) - 32 for name in names}
        above = decide(trials)
        for name in names:
            if not above[name]:
                words[name] |= 1 << bit
    return {name: word - 32 for name, word in words.items()}


def at_limit(value, low, high):
    return value <= low or value >= high


def check_steps(noise_rms, step, sigmas=2.5):
    """Trim steps that move the input by at least sigmas times the noise."""
    if not (noise_rms > 0 and step > 0) or not math.isfinite(noise_rms / step):
        raise CalibrationError(f"check needs a positive noise ({noise_rms}) and step ({step})")
    return max(1, math.ceil(sigmas * noise_rms / step - 1e-9))


def density_rises(below, above):
    """The check of a search: under 25% m steps below the result and over 75% m steps above."""
    for density in (below, above):
        if not 0.0 <= density <= 1.0:
            raise CalibrationError(f"density {density!r} is outside 0..1")
    return below < 0.25 and above > 0.75


def centre_window(start, decide, low=-COMPARATOR_LIMIT, high=COMPARATOR_LIMIT):
    """Walk the comparator trim until the samplers flip, then back until they flip back.

    decide(value) applies the trim and returns the samplers' state. The walk first moves in
    the direction that brings the state over, one step a decision. It returns the midpoint of
    the two trims where a flip was first seen, the two trims, and whether a walk hit a limit.
    """
    state = decide(start)
    direction = -1 if state else 1
    value, first = start, None
    while first is None:
        if not low <= value + direction <= high:
            return None, None, None, True
        value += direction
        if decide(value) != state:
            first = value
    while True:
        if not low <= value - direction <= high:
            return None, first, None, True
        value -= direction
        if decide(value) == state:
            second = value
            break
    return (first + second) // 2, first, second, False


def last_holding(probe, low, high, guess):
    """Largest value in low..high at which probe holds, for a probe that holds up to a point.

    probe(value) returns whether it holds and an estimate of the boundary in trim units. Each
    probe goes to the value just past the estimate on the side still open, so a good estimate
    ends the search in two probes, and a poor one still narrows the bracket by one a probe.
    After six probes the search bisects. Returns the value, or low - 1 when none holds, and
    the values probed.
    """
    if low > high:
        raise CalibrationError(f"empty range {low}..{high}")
    below, above = low - 1, high + 1
    candidate, probed = guess, []
    while above - below > 1:
        if len(probed) >= 6:
            candidate = (below + above) // 2
        value = min(max(candidate, below + 1), above - 1)
        holds, estimate = probe(value)
        probed.append(value)
        if holds:
            below = value
        else:
            above = value
        if not math.isfinite(estimate):
            raise CalibrationError(f"probe at {value} gave the estimate {estimate!r}")
        candidate = math.floor(estimate) + (1 if holds else 0)
    return below, probed


def centre_from_folds(start, state, falls, rises, low=-COMPARATOR_LIMIT, high=COMPARATOR_LIMIT):
    """The centring walk's result from the two folds of the window, found by searches.

    falls(value) and rises(value) are probes for last_holding: falls holds where a state of 1
    falls to 0, which is at and below a fold, and rises holds where a state of 0 rises to 1,
    which is at and above the other fold (so rises takes the value negated). The result is
    the walk's: the midpoint of the two trims where a flip is first seen, the two trims,
    whether the walk reaches a limit, and the decisions the walk takes one step each.
    """
    # each search begins at the trim nearest the start, inside the window, so that its first
    # estimate spans half the window rather than all of it
    def fall_fold(top):
        value, _ = last_holding(falls, low, top, min(start, top))
        return value if value >= low else None

    def rise_fold(bottom):
        value, _ = last_holding(lambda negated: negate(rises(-negated)), -high, -bottom, -max(start, bottom))
        return -value if -value <= high else None

    if state:
        first = fall_fold(start - 1) if start - 1 >= low else None
        second = rise_fold(first + 1) if first is not None and first + 1 <= high else None
    else:
        first = rise_fold(start + 1) if start + 1 <= high else None
        second = fall_fold(first - 1) if first is not None and first - 1 >= low else None
    if first is None or second is None:
        return None, first, None, True
    return (first + second) // 2, first, second, False


def walk_decisions(start, first, second):
    """Decisions of the logic's walk: the start, each step out and each step back."""
    return 1 + abs(first - start) + abs(second - first)


def negate(result):
    holds, estimate = result
    return holds, -estimate
