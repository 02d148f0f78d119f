"""Open-loop gain of the charge-pump loop from the filter's measured transimpedance."""

import cmath
import math


class GainError(Exception):
    pass


def open_loop(freqs, z21, icp, kvco, modulus, t_ref):
    """G(j w) = Icp Z21 Kvco / (N j w) with a half-period sampling delay."""
    gains = []
    for f, z in zip(freqs, z21):
        w = 2 * math.pi * f
        delay = cmath.exp(-1j * w * t_ref / 2)
        gains.append(icp * z * kvco / (modulus * 1j * w) * delay)
    return gains


def _crossing(freqs, values, level):
    """First frequency where values falls through level, interpolated on a log axis."""
    for i in range(1, len(freqs)):
        if values[i - 1] >= level > values[i]:
            f0, f1 = math.log(freqs[i - 1]), math.log(freqs[i])
            v0, v1 = values[i - 1], values[i]
            return math.exp(f0 + (level - v0) * (f1 - f0) / (v1 - v0)), i
    raise GainError("no crossing of %g in the sweep" % level)


def loop_figures(freqs, z21, icp, kvco, modulus, t_ref):
    if len(freqs) != len(z21) or len(freqs) < 10:
        raise GainError("sweep too short or ragged")
    if not (icp > 0 and kvco > 0 and modulus > 0 and t_ref > 0):
        raise GainError("pump current, oscillator gain, modulus and period must be positive")
    gains = open_loop(freqs, z21, icp, kvco, modulus, t_ref)
    magnitude = [abs(g) for g in gains]
    crossover, i = _crossing(freqs, magnitude, 1.0)

    # phase at crossover, interpolated the same way
    f0, f1 = math.log(freqs[i - 1]), math.log(freqs[i])
    share = (math.log(crossover) - f0) / (f1 - f0)
    phase0 = math.degrees(cmath.phase(gains[i - 1]))
    phase1 = math.degrees(cmath.phase(gains[i]))
    if phase1 - phase0 > 180:
        phase1 -= 360
    elif phase0 - phase1 > 180:
        phase1 += 360
    phase = phase0 + share * (phase1 - phase0)
    margin = 180 + phase
    while margin > 180:
        margin -= 360
    while margin <= -180:
        margin += 360

    closed = [abs(g / (1 + g)) for g in gains]
    bandwidth, _ = _crossing(freqs, closed, closed[0] / math.sqrt(2))
    peaking = 20 * math.log10(max(closed) / closed[0])
    return {
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "bandwidth_hz": bandwidth,
        "peaking_db": peaking,
    }
