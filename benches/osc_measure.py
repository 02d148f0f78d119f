"""Oscillator frequency, swing and gain from a differential waveform, one method for every bench."""

CYCLES = 16
FREQUENCY_SETTLED = 1e-3
SWING_SETTLED = 0.02
GAIN_STEP_V = 0.075


class OscMeasureError(Exception):
    pass


def rising_crossings(times, values, level=0.0):
    """Times at which values crosses level going up, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise OscMeasureError("waveform too short or ragged")
    edges = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if v0 < level <= v1:
            t0, t1 = times[i - 1], times[i]
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def block_swing(times, values, start, stop):
    """Half the peak-to-peak value of a waveform between start and stop."""
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 4:
        raise OscMeasureError("too few points between %.4g and %.4g s" % (start, stop))
    return (max(inside) - min(inside)) / 2


def settled(times, diff, cycles=CYCLES):
    """Frequency and swing over the last cycles, checked against the block of cycles before.

    The run must be long enough for the swing and the varactor gate bias to settle: the two
    blocks must agree within FREQUENCY_SETTLED and SWING_SETTLED, or the measurement fails.
    The swing is half the peak-to-peak differential voltage.
    """
    if cycles < 2:
        raise OscMeasureError("need at least two cycles a block")
    edges = rising_crossings(times, diff)
    if len(edges) < 2 * cycles + 1:
        raise OscMeasureError("%d rising edges, need %d" % (len(edges), 2 * cycles + 1))
    last = edges[-cycles - 1:]
    before = edges[-2 * cycles - 1:-cycles]
    frequency = cycles / (last[-1] - last[0])
    frequency_before = cycles / (before[-1] - before[0])
    swing = block_swing(times, diff, last[0], last[-1])
    swing_before = block_swing(times, diff, before[0], before[-1])
    if not swing > 0:
        raise OscMeasureError("no swing")
    drift = frequency / frequency_before - 1
    if abs(drift) > FREQUENCY_SETTLED:
        raise OscMeasureError("frequency not settled: %.2e between the last two blocks" % drift)
    if abs(swing / swing_before - 1) > SWING_SETTLED:
        raise OscMeasureError("swing not settled: %.4g V after %.4g V" % (swing, swing_before))
    return {"frequency": frequency, "swing": swing, "start": last[0], "stop": last[-1],
            "drift": drift}


def divided_ratio(times, divided, start, stop, osc_frequency):
    """Frequency of a divided differential output over [start, stop] against the oscillator's."""
    edges = [t for t in rising_crossings(times, divided) if start <= t <= stop]
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0]) / osc_frequency


def gain(f_low, f_high, v_low, v_high):
    """Oscillator gain between two settled points, in Hz/V."""
    if not v_high > v_low:
        raise OscMeasureError("control points out of order")
    return (f_high - f_low) / (v_high - v_low)
