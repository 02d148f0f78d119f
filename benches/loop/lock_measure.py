"""Lock measure of the closed loop: PFD edge differences less the modulator's own phase term."""

import math

WINDOW = 32
MEAN_LIMIT_S = 100e-12
DRIFT_LIMIT_S = 10e-12


class MeasureError(Exception):
    pass


def rising_crossings(times, values, level):
    """Times at which values crosses level going up, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    edges = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if v0 < level <= v1:
            t0, t1 = times[i - 1], times[i]
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def pair_edges(ref_edges, div_edges, period):
    """Edge difference t_div - t_ref for each divider edge, paired with the nearest reference edge."""
    if not ref_edges or not div_edges:
        raise MeasureError("no reference or divider edges")
    diffs = []
    j = 0
    for t_div in div_edges:
        while j + 1 < len(ref_edges) and abs(ref_edges[j + 1] - t_div) < abs(ref_edges[j] - t_div):
            j += 1
        diff = t_div - ref_edges[j]
        if abs(diff) > period / 2:
            raise MeasureError("divider edge at %.4g s has no reference edge within half a period" % t_div)
        diffs.append(diff)
    return diffs


def mash_term(moduli, alpha, t_vco):
    """T_vco times the running sum of (N - alpha), taken about its mean over the whole sequence.

    moduli[k] is the modulus of the divider cycle that ends at divider edge k. The running sum's
    constant depends on where counting starts, so its mean over the run is removed and only the
    modulator's fluctuation is taken off the edge differences.
    """
    if not moduli:
        raise MeasureError("empty modulus sequence")
    sums = []
    total = 0.0
    for n in moduli:
        if not (16 <= n <= 31):
            raise MeasureError("modulus %r outside the divider's range" % n)
        total += n - alpha
        sums.append(total)
    mean = sum(sums) / len(sums)
    return [t_vco * (s - mean) for s in sums]


def lock_figures(diffs, moduli, alpha, t_vco, window=WINDOW):
    """Mean and drift of the corrected edge differences over the last window cycles."""
    if len(diffs) != len(moduli):
        raise MeasureError("%d edge differences against %d moduli" % (len(diffs), len(moduli)))
    if len(diffs) < window or window % 2:
        raise MeasureError("need an even window of %d cycles, have %d" % (window, len(diffs)))
    if not (t_vco > 0 and 16 <= alpha <= 31):
        raise MeasureError("bad oscillator period or mean modulus")
    term = mash_term(moduli, alpha, t_vco)
    corrected = [d - m for d, m in zip(diffs, term)]
    last = corrected[-window:]
    for value in last:
        if not math.isfinite(value):
            raise MeasureError("non-finite edge difference")
    half = window // 2
    first_mean = sum(last[:half]) / half
    second_mean = sum(last[half:]) / half
    return {
        "mean_s": sum(last) / window,
        "drift_s": abs(second_mean - first_mean),
        "corrected": corrected,
    }


def is_locked(figures, transistor_ok):
    return (abs(figures["mean_s"]) < MEAN_LIMIT_S
            and figures["drift_s"] < DRIFT_LIMIT_S
            and bool(transistor_ok))
