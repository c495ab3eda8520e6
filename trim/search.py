"""Production trim of the low-pass corner: a binary search on the code."""

import math

TARGET_RATIO = 1 / math.sqrt(2)
BITS = 5


class TrimError(Exception):
    pass


def checked(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TrimError(f"{what}: no measurement ({value!r})")
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{what}: not a valid measurement ({value!r})")
    return float(value)


def search(ratio_at, bits=BITS, target=TARGET_RATIO):
    """Search the code MSB first.

    ratio_at(code) returns |H(7.5 kHz)| / |H(1 kHz)|. A ratio below the
    target means that the corner is low and the bias current must rise, so
    the trial bit is kept.
    """
    code = 0
    trace = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        ratio = checked(ratio_at(trial), f"ratio at code {trial}")
        keep = ratio < target
        trace.append((trial, ratio, keep))
        if keep:
            code = trial
    return code, trace


def corner(frequencies, magnitudes, reference_hz=1e3):
    """Upper -3 dB frequency, relative to the gain at reference_hz."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 3:
        raise TrimError("response too short or ragged")
    pairs = [(checked(f, "frequency"), checked(m, f"gain at {f} Hz"))
             for f, m in zip(frequencies, magnitudes)]
    pairs.sort()
    if not pairs[0][0] <= reference_hz <= pairs[-1][0]:
        raise TrimError("response does not cover the reference frequency")
    reference = interpolate_log(pairs, reference_hz)
    level = reference / math.sqrt(2)
    above = [(f, m) for f, m in pairs if f > reference_hz]
    previous = (reference_hz, reference)
    for f, m in above:
        if m < level:
            f0, m0 = previous
            weight = math.log(m0 / level) / math.log(m0 / m)
            return math.exp(math.log(f0) + weight * math.log(f / f0))
        previous = (f, m)
    raise TrimError("the response never falls 3 dB below its 1 kHz gain")


def interpolate_log(pairs, frequency):
    for (f0, m0), (f1, m1) in zip(pairs, pairs[1:]):
        if f0 <= frequency <= f1:
            if f1 == f0:
                return m0
            weight = math.log(frequency / f0) / math.log(f1 / f0)
            return math.exp(math.log(m0) + weight * math.log(m1 / m0))
    raise TrimError(f"{frequency} Hz outside the response")
