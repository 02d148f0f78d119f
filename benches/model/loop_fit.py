"""Closed-loop bandwidth and phase margin fitted from a phase-step response."""

import cmath
import math

import numpy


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


# Parametric fit of a short response

def filter_transimpedance(values, freq):
    """Pump current to vctrl of the third-order filter: R1 into C1 and C2 at the pump node, R3 into C3.

    values holds r1, c1, c2, r3 and c3, where c3 carries the oscillator's load.
    """
    s = 2j * math.pi * freq
    admittance = (s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"]))
                  + 1 / (values["r3"] + 1 / (s * values["c3"])))
    return 1 / admittance / (1 + s * values["r3"] * values["c3"])


def sampled_loop(loop, gain=1.0, zero_scale=1.0):
    """One reference period of the sampled charge-pump loop, as x' = M x + v u.

    loop holds icp_a, kvco_hz_v, modulus, f_ref_hz and the filter values (r1, c1, c2, r3, c3 with
    the oscillator's load). The state x is the C1, pump node and vctrl voltages and the advance
    of the divider edges in seconds. Each reference edge sees the edge error e = u - advance,
    where u is the reference's own delay, and puts the charge gain * icp * e on the pump node at
    once; the filter and the oscillator then run one period in closed form. gain scales the
    pump current and zero_scale R1.
    """
    r1 = loop["r1"] * zero_scale
    c1, c2, r3, c3 = loop["c1"], loop["c2"], loop["r3"], loop["c3"]
    if not all(x > 0 for x in (r1, c1, c2, r3, c3, loop["icp_a"], loop["kvco_hz_v"], loop["modulus"],
                               loop["f_ref_hz"], gain)):
        raise FitError("loop values and gain must be positive")
    t_ref = 1 / loop["f_ref_hz"]
    rates = numpy.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
                         [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0.0],
                         [0.0, 1 / (r3 * c3), -1 / (r3 * c3), 0.0],
                         [0.0, 0.0, loop["kvco_hz_v"] / (loop["modulus"] * loop["f_ref_hz"]), 0.0]])
    period = _exponential(rates * t_ref)
    kick = numpy.array([0.0, gain * loop["icp_a"] / c2, 0.0, 0.0])
    closed = period @ (numpy.eye(4) - numpy.outer(kick, [0.0, 0.0, 0.0, 1.0]))
    return closed, period @ kick


def _exponential(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_record(loop, cycles, step_index, gain=1.0, zero_scale=1.0):
    """Edge errors of the sampled loop, one a cycle: the free response from each unit state and
    the response to a unit reference delay from cycle step_index, from rest.

    Returns (free, step): free is a cycles x 4 array, step a list.
    """
    closed, drive = sampled_loop(loop, gain, zero_scale)
    free = numpy.zeros((cycles, 4))
    states = numpy.eye(4)
    for k in range(cycles):
        free[k] = -states[3]
        states = closed @ states
    step, state = [], numpy.zeros(4)
    for k in range(cycles):
        delay = 1.0 if k >= step_index else 0.0
        step.append(delay - state[3])
        state = closed @ state + drive * delay
    return free, step


def sampled_step(loop, cycles, gain=1.0, zero_scale=1.0):
    """Edge error after a unit reference delay from rest, first value at the first late edge.

    The sign is that of the settling run's edge error (divider edge less reference edge), so
    the first value is -1 and a loop that follows the step brings it back to 0.
    """
    _, step = loop_record(loop, cycles, 0, gain, zero_scale)
    return [-e for e in step]


def fit_record(errors, step_index, loop, gains=(0.25, 4.0), zero_scales=(0.4, 2.5), iterations=300):
    """Pump gain and R1 scale of the sampled loop that best explains an edge error record.

    errors is the edge error over the step size, one value a reference cycle, with the
    reference delayed by the step from cycle step_index on. Whatever state the loop is in at
    the record's start (a lock still settling) is fitted as a free response, with a constant
    for the static offset, by least squares at each trial gain and R1 scale; those two are
    searched on a coarse log grid and then by Nelder-Mead. Returns gain, zero_scale, the RMS
    misfit, and response: the record from step_index on less the fitted free response and
    offset, with the sign of sampled_step.
    """
    if not 20 <= step_index <= len(errors) - 20:
        raise FitError("need 20 cycles before and after the step, have %d and %d"
                       % (step_index, len(errors) - step_index))
    for value in errors:
        if not math.isfinite(value):
            raise FitError("edge error holds a value that is not finite")
    measured = numpy.array(errors)

    def trial(g, z):
        free, step = loop_record(loop, len(errors), step_index, g, z)
        basis = numpy.column_stack([numpy.ones(len(errors)), free])
        # the record's delay is a late reference, which the edge error sees as negative
        target = measured + numpy.array(step)
        amounts = numpy.linalg.lstsq(basis, target, rcond=1e-10)[0]
        residual = target - basis @ amounts
        return math.sqrt(float(residual @ residual) / len(errors)), basis @ amounts

    # coarse grid, then Nelder-Mead in the logarithms, since gain and R1 trade along a valley
    low_g, high_g = (math.log(x) for x in gains)
    low_z, high_z = (math.log(x) for x in zero_scales)
    grid = [(low_g + (high_g - low_g) * i / 8, low_z + (high_z - low_z) * j / 8) for i in range(9) for j in range(9)]
    start = min(grid, key=lambda point: trial(math.exp(point[0]), math.exp(point[1]))[0])
    step_g, step_z = (high_g - low_g) / 8, (high_z - low_z) / 8
    simplex = [start, (start[0] + step_g, start[1]), (start[0], start[1] + step_z)]
    scores = [trial(math.exp(a), math.exp(b))[0] for a, b in simplex]
    for _ in range(iterations):
        order = sorted(range(3), key=lambda k: scores[k])
        simplex, scores = [simplex[k] for k in order], [scores[k] for k in order]
        if max(abs(simplex[k][m] - simplex[0][m]) for k in (1, 2) for m in (0, 1)) < 1e-7:
            break
        centre = [(simplex[0][m] + simplex[1][m]) / 2 for m in (0, 1)]

        def toward(share):
            point = tuple(centre[m] + share * (simplex[2][m] - centre[m]) for m in (0, 1))
            return point, trial(math.exp(point[0]), math.exp(point[1]))[0]

        reflected, score = toward(-1.0)
        if score < scores[0]:
            expanded, expanded_score = toward(-2.0)
            simplex[2], scores[2] = (expanded, expanded_score) if expanded_score < score else (reflected, score)
        elif score < scores[1]:
            simplex[2], scores[2] = reflected, score
        else:
            contracted, contracted_score = toward(0.5)
            if contracted_score < scores[2]:
                simplex[2], scores[2] = contracted, contracted_score
            else:
                for k in (1, 2):
                    simplex[k] = tuple((simplex[0][m] + simplex[k][m]) / 2 for m in (0, 1))
                    scores[k] = trial(math.exp(simplex[k][0]), math.exp(simplex[k][1]))[0]
    k = min(range(3), key=lambda k: scores[k])
    best = (math.exp(simplex[k][0]), math.exp(simplex[k][1]), scores[k])
    _, drift = trial(best[0], best[1])
    response = list(measured[step_index:] - drift[step_index:])
    return {"gain": best[0], "zero_scale": best[1], "misfit": best[2], "response": response,
            "drift_at_step": float(drift[step_index] - drift[-1])}
