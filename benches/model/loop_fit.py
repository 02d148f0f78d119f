"""Closed-loop bandwidth and phase margin fitted from a phase-step response."""

import cmath
import math


class FitError(Exception):
    pass


SETTLED_LIMIT = 0.05


def read_response(path, time_column, phase_column):
    """Time and phase columns of a whitespace table; lines starting with # are skipped."""
    times, phases = [], []
    try:
        handle = open(path)
    except OSError as problem:
        raise FitError("cannot read step response %s: %s" % (path, problem))
    with handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split()
            try:
                times.append(float(fields[time_column]))
                phases.append(float(fields[phase_column]))
            except (IndexError, ValueError):
                raise FitError("%s line %d: no number in columns %d and %d" % (path, number, time_column, phase_column))
    return times, phases


def _check(times, phases):
    if len(times) != len(phases) or len(times) < 20:
        raise FitError("step response too short or ragged (%d times, %d phases)" % (len(times), len(phases)))
    for t, p in zip(times, phases):
        if not (math.isfinite(t) and math.isfinite(p)):
            raise FitError("step response holds a value that is not finite")
    for first, second in zip(times, times[1:]):
        if second <= first:
            raise FitError("step response times do not rise at %g s" % second)


def closed_loop(times, phases, step, step_time, freqs):
    """H(j w) = 1 + j w E(j w), where e(t) = phase / step - 1 from the step onwards.

    The step is applied at step_time; samples before it set the starting phase. The
    response must have settled to the step within SETTLED_LIMIT over its last tenth, so that
    the integral of e(t) is complete and a wrong step sign or size fails.
    """
    _check(times, phases)
    if step == 0 or not math.isfinite(step):
        raise FitError("step must be a finite non-zero phase")
    before = [p for t, p in zip(times, phases) if t < step_time]
    if not before:
        raise FitError("no sample before the step")
    start = before[-1]
    pairs = [(t - step_time, (p - start) / step - 1.0) for t, p in zip(times, phases) if t >= step_time]
    if len(pairs) < 20:
        raise FitError("fewer than 20 samples after the step")
    tail = pairs[-max(2, len(pairs) // 10):]
    settled = sum(abs(e) for _, e in tail) / len(tail)
    if settled > SETTLED_LIMIT:
        raise FitError("response has not settled to the step: mean |error| %.3g over its last tenth" % settled)

    # sampled response, held between samples as the model records it once a cycle
    result = []
    for f in freqs:
        w = 2 * math.pi * f
        total = 0j
        for (t0, e0), (t1, e1) in zip(pairs, pairs[1:]):
            total += 0.5 * (e0 * cmath.exp(-1j * w * t0) + e1 * cmath.exp(-1j * w * t1)) * (t1 - t0)
        result.append(1 + 1j * w * total)
    return result


def _log_crossing(freqs, values, level):
    for i in range(1, len(freqs)):
        if values[i - 1] >= level > values[i]:
            f0, f1 = math.log(freqs[i - 1]), math.log(freqs[i])
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            return math.exp(f0 + share * (f1 - f0)), i, share
    raise FitError("no crossing of %g in %.3g to %.3g Hz" % (level, freqs[0], freqs[-1]))


def fit(times, phases, step, step_time, low_hz=10e3, high_hz=20e6, points=300):
    """Bandwidth (closed-loop -3 dB) and phase margin of the loop that made the response.

    The open loop is G = H / (1 - H); the margin is 180 degrees plus its phase where |G| = 1.
    """
    ratio = (high_hz / low_hz) ** (1.0 / (points - 1))
    freqs = [low_hz * ratio ** k for k in range(points)]
    closed = closed_loop(times, phases, step, step_time, freqs)
    magnitude = [abs(h) for h in closed]
    bandwidth, _, _ = _log_crossing(freqs, magnitude, 1 / math.sqrt(2))

    opened = []
    for h in closed:
        if abs(1 - h) < 1e-12:
            raise FitError("closed-loop response is exactly 1, the open loop is unbounded")
        opened.append(h / (1 - h))
    crossover, i, share = _log_crossing(freqs, [abs(g) for g in opened], 1.0)
    phase0 = math.degrees(cmath.phase(opened[i - 1]))
    phase1 = math.degrees(cmath.phase(opened[i]))
    if phase1 - phase0 > 180:
        phase1 -= 360
    elif phase0 - phase1 > 180:
        phase1 += 360
    margin = 180 + phase0 + share * (phase1 - phase0)
    while margin > 180:
        margin -= 360
    while margin <= -180:
        margin += 360
    peaking = 20 * math.log10(max(magnitude))
    return {"bandwidth_hz": bandwidth, "crossover_hz": crossover, "phase_margin_deg": margin,
            "peaking_db": peaking}
