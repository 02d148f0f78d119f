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


# Load on vctrl from a charge step

def mean_over_cycles(times, values, edges, start, stop):
    """Mean of values over the whole oscillator cycles that lie between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    if len(inside) < 5:
        raise GainError("%d oscillator edges between %.3g and %.3g s" % (len(inside), start, stop))
    first, last = inside[0], inside[-1]
    area = 0.0
    for i in range(1, len(times)):
        t0, t1 = max(times[i - 1], first), min(times[i], last)
        if t1 <= t0:
            continue
        span = times[i] - times[i - 1]
        v0 = values[i - 1] + (values[i] - values[i - 1]) * (t0 - times[i - 1]) / span
        v1 = values[i - 1] + (values[i] - values[i - 1]) * (t1 - times[i - 1]) / span
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / (last - first)


def settled_mean(times, charge, edges, start, stop):
    """Charge that a pin settles to, from its means over three equal parts of a window.

    The varactor gate bias settles with a time constant of some 15 ns, so the means still move.
    Aitken's extrapolation is exact for a single exponential; where the three means do not
    shrink geometrically the last mean is taken. Returns the value and the correction made.
    """
    third = (stop - start) / 3
    means = [mean_over_cycles(times, charge, edges, start + k * third, start + (k + 1) * third)
             for k in range(3)]
    first, second = means[1] - means[0], means[2] - means[1]
    if first and second and 0 < second / first < 0.9:
        limit = means[2] - second * second / (second - first)
    else:
        limit = means[2]
    return limit, limit - means[2]


def step_capacitance(times, current, edges, before, after, dv):
    """Capacitance of a pin from the charge that a voltage step of dv sends into it.

    current flows into the pin. The charge before and after the step is taken over whole
    oscillator cycles, so the ripple at the oscillator frequency drops out, and extrapolated to
    where it settles. Also returns the larger extrapolation as a share of the step.
    """
    if len(times) != len(current) or len(times) < 2:
        raise GainError("charge step waveform too short or ragged")
    if not dv > 0:
        raise GainError("voltage step must be positive, got %r" % dv)
    charge, total = [0.0], 0.0
    for i in range(1, len(times)):
        total += (current[i] + current[i - 1]) / 2 * (times[i] - times[i - 1])
        charge.append(total)
    q_before, moved_before = settled_mean(times, charge, edges, *before)
    q_after, moved_after = settled_mean(times, charge, edges, *after)
    step = q_after - q_before
    capacitance = step / dv
    if not capacitance > 0:
        raise GainError("charge step gave %.4g F" % capacitance)
    return capacitance, max(abs(moved_before), abs(moved_after)) / step


def low_frequency_capacitance(freqs, z21):
    """Whole capacitance behind a transimpedance at the sweep's first point, from 1 / (j w C)."""
    if not freqs or len(freqs) != len(z21) or not freqs[0] > 0:
        raise GainError("no sweep to read the capacitance from")
    capacitance = -1 / (2 * math.pi * freqs[0] * z21[0].imag) if z21[0].imag else 0.0
    if not capacitance > 0:
        raise GainError("filter impedance at %g Hz is not capacitive" % freqs[0])
    return capacitance
