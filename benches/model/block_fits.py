"""Reading the model bench's block runs: waveforms and tables in, block parameters out."""

import math
from pathlib import Path


class FitError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by header name."""
    path = Path(path)
    if not path.exists():
        raise FitError("missing data file %s" % path)
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise FitError("%s: no vector names in the first line" % path)
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise FitError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(header)))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError("%s line %d: not a number" % (path, number))
            for name, value in zip(header, values):
                if not math.isfinite(value):
                    raise FitError("%s line %d: %s is not finite" % (path, number, name))
                columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise FitError("%s: fewer than two rows" % path)
    columns["_scale"] = columns[header[0]]
    return columns


def crossings(times, values, level, rising=True):
    """Times at which values crosses level in one direction, linearly interpolated."""
    edges = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            t0, t1 = times[i - 1], times[i]
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def slope_at(times, values, level, after=0.0, rising=True):
    """Slope (V/s) at the first crossing of level after a given time."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        v0, v1 = values[i - 1], values[i]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return abs((v1 - v0) / (times[i] - times[i - 1]))
    raise FitError("no %s crossing of %g V after %g s" % ("rising" if rising else "falling", level, after))


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table, extended by its end segments."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("table too short to interpolate")
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


# Divider

def divider_delays(times, vco_diff, div_out, vdd, sequence, settle):
    """Delay of the divider output edge after the last oscillator rising edge, for each modulus
    of the sequence in turn.

    Each output period is named by its count of oscillator edges, and each run of equal counts
    gives the delay of its last period. Runs are matched to the sequence in order, and a run
    that does not count the next modulus (a period that straddles a change) is passed over. The
    delays are brought within half an oscillator period of the first one, so that whole cycles
    inside the chain stay in the count and the delays do not jump across an oscillator edge.
    """
    vco_edges = crossings(times, vco_diff, 0.0)
    div_edges = [t for t in crossings(times, div_out, vdd / 2) if t > settle]
    if len(vco_edges) < 100 or len(div_edges) < 3:
        raise FitError("divider run gave %d oscillator and %d divider edges" % (len(vco_edges), len(div_edges)))
    period = (vco_edges[-1] - vco_edges[0]) / (len(vco_edges) - 1)
    counts = []
    runs = []
    j = 0
    for first, second in zip(div_edges, div_edges[1:]):
        count = sum(1 for t in vco_edges if first < t <= second)
        counts.append(count)
        while j + 1 < len(vco_edges) and vco_edges[j + 1] < second:
            j += 1
        if runs and runs[-1][0] == count:
            runs[-1] = (count, second - vco_edges[j])
        else:
            runs.append((count, second - vco_edges[j]))

    found = []
    for count, delay in runs:
        if len(found) < len(sequence) and count == sequence[len(found)]:
            found.append(delay)
    if len(found) < len(sequence):
        raise FitError("no divider period counted %s in turn; counts were %s" % (list(sequence[len(found):]), counts))

    delays = []
    for value in found:
        while value - found[0] > period / 2:
            value -= period
        while found[0] - value > period / 2:
            value += period
        delays.append(value)
    return delays, counts, period


# Pump

def cycle_charges(times, current, ref, div, vdd, cycles, t_ref, first_edge, before=3e-9):
    """Lead (divider edge less reference edge, at the PFD pins) and net charge of each cycle."""
    ref_edges = crossings(times, ref, vdd / 2)
    div_edges = crossings(times, div, vdd / 2)
    if len(ref_edges) < cycles or len(div_edges) < cycles:
        raise FitError("pump run gave %d reference and %d divider edges for %d cycles"
                       % (len(ref_edges), len(div_edges), cycles))
    results = []
    for k in range(cycles):
        start = first_edge + k * t_ref - before
        stop = start + t_ref
        r = [t for t in ref_edges if start < t < stop]
        d = [t for t in div_edges if start < t < stop]
        if len(r) != 1 or len(d) != 1:
            raise FitError("cycle %d has %d reference and %d divider edges" % (k, len(r), len(d)))
        charge = 0.0
        for i in range(1, len(times)):
            t0, t1 = times[i - 1], times[i]
            if t1 <= start or t0 >= stop:
                continue
            a, b = max(t0, start), min(t1, stop)
            slope = (current[i] - current[i - 1]) / (t1 - t0)
            i0 = current[i - 1] + slope * (a - t0)
            i1 = current[i - 1] + slope * (b - t0)
            charge += 0.5 * (i0 + i1) * (b - a)
        results.append((d[0] - r[0], charge))
    return results


def pulse_width(times, values, vdd, start, stop):
    """Width at half supply of the first pulse that rises between start and stop."""
    rises = [t for t in crossings(times, values, vdd / 2) if start < t < stop]
    if not rises:
        raise FitError("no pulse between %.4g and %.4g s" % (start, stop))
    falls = [t for t in crossings(times, values, vdd / 2, rising=False) if t > rises[0]]
    if not falls:
        raise FitError("pulse from %.4g s never ends" % rises[0])
    return falls[0] - rises[0]


# Filter

def filter_values(freqs, y_in, y_out, zero_low_hz=20e3, zero_high_hz=500e3):
    """R1, C1, C2, R3 and C3 from the port admittances of the filter cell.

    y_out is taken at out with in held (1/R3 + s C3); y_in at in with out held
    (s C2 + s C1 / (1 + s R1 C1) + 1/R3). C1 and R1 C1 come in closed form from the
    real part at two frequencies either side of the zero, then C2 from the imaginary part.
    Every value is checked against the whole sweep up to 10 MHz.
    """
    if not (len(freqs) == len(y_in) == len(y_out)) or len(freqs) < 10:
        raise FitError("filter sweep too short or ragged")
    low = [k for k, f in enumerate(freqs) if f <= 10e3]
    if not low:
        raise FitError("filter sweep starts above 10 kHz")
    r3 = 1 / y_out[low[0]].real
    high = [k for k, f in enumerate(freqs) if 1e6 <= f <= 100e6]
    if not high:
        raise FitError("filter sweep has no point from 1 to 100 MHz")
    c3_values = sorted(y_out[k].imag / (2 * math.pi * freqs[k]) for k in high)
    c3 = c3_values[len(c3_values) // 2]

    def nearest(target):
        return min(range(len(freqs)), key=lambda k: abs(math.log(freqs[k] / target)))

    k1, k2 = nearest(zero_low_hz), nearest(zero_high_hz)
    w1, w2 = 2 * math.pi * freqs[k1], 2 * math.pi * freqs[k2]
    re1, re2 = (y_in[k1] - 1 / r3).real, (y_in[k2] - 1 / r3).real
    if re1 <= 0 or re2 <= 0:
        raise FitError("filter input has no loss from R1")
    ratio = re1 * w2 ** 2 / (re2 * w1 ** 2)
    tau_squared = (ratio - 1) / (w2 ** 2 - ratio * w1 ** 2)
    if tau_squared <= 0:
        raise FitError("filter zero outside %.3g to %.3g Hz" % (freqs[k1], freqs[k2]))
    tau = math.sqrt(tau_squared)
    c1 = re1 * (1 + (w1 * tau) ** 2) / (w1 ** 2 * tau)
    r1 = tau / c1
    c2 = ((y_in[k1] - 1 / r3).imag - w1 * c1 / (1 + (w1 * tau) ** 2)) / w1

    worst = 0.0
    for f, y in zip(freqs, y_in):
        if f > 10e6:
            continue
        s = 2j * math.pi * f
        fitted = s * c2 + s * c1 / (1 + s * r1 * c1) + 1 / r3
        worst = max(worst, abs(fitted - y) / abs(y))
    if worst > 0.05:
        raise FitError("filter fit misses the sweep by %.1f %%" % (100 * worst))
    if min(r1, c1, c2, r3, c3) <= 0:
        raise FitError("filter fit gave a value that is not positive")
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3, "misfit": worst}


# Oscillator impulse sensitivity

def kick_times(tset, tvco, kicks, spacing):
    return [tset + k * (spacing + 1.0 / kicks) * tvco for k in range(kicks)]


def mean_period(times, diff, after):
    """Mean period of the rising zero crossings after a given time."""
    edges = [t for t in crossings(times, diff, 0.0) if t > after]
    if len(edges) < 3:
        raise FitError("%d rising edges after %.4g s" % (len(edges), after))
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def kick_steps(times, diff, kick_at, kick_width=20e-12, edges_each_side=3, skip=2):
    """Time step of the zero crossings across each kick, and the kick's phase in the cycle.

    Around each kick, edges_each_side rising edges before it and as many from the
    (skip + 1)th edge after it are fitted with one period and a step. The phase of the kick
    is its centre after the last rising zero crossing, over the period.
    """
    edges = crossings(times, diff, 0.0)
    results = []
    for at in kick_at:
        centre = at + kick_width / 2
        before = [t for t in edges if t < at][-edges_each_side:]
        after = [t for t in edges if t > at + kick_width][skip:skip + edges_each_side]
        if len(before) < edges_each_side or len(after) < edges_each_side:
            raise FitError("kick at %.4g s has too few edges around it" % at)
        period_guess = (before[-1] - before[0]) / (len(before) - 1)
        gap = round((after[0] - before[-1]) / period_guess)
        rows = [(1.0, float(n), 0.0, t) for n, t in enumerate(before)]
        rows += [(1.0, float(len(before) - 1 + gap + n), 1.0, t) for n, t in enumerate(after)]
        normal = [[0.0] * 3 for _ in range(3)]
        right = [0.0] * 3
        for a, b, c, t in rows:
            vector = (a, b, c)
            for i in range(3):
                right[i] += vector[i] * t
                for j in range(3):
                    normal[i][j] += vector[i] * vector[j]
        _, period, step = solve3(normal, right)
        results.append({"phase": 2 * math.pi * (((centre - before[-1]) / period) % 1.0),
                        "step": step, "period": period})
    return results


def impulse_sensitivity(kicked, reference, charge):
    """Phase gained per unit charge (rad/C) against the phase of each kick.

    The same fit on a run without kicks is taken off each step, because the oscillator is
    still drifting slowly in frequency and that bends every fit the same way.
    """
    if len(kicked) != len(reference) or not kicked:
        raise FitError("kicked and reference runs give %d and %d kicks" % (len(kicked), len(reference)))
    if not charge > 0:
        raise FitError("kick charge must be positive")
    result = [(k["phase"], -2 * math.pi * (k["step"] - r["step"]) / k["period"] / charge)
              for k, r in zip(kicked, reference)]
    return sorted(result)


def solve3(matrix, right):
    m = [row[:] + [r] for row, r in zip(matrix, right)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-300:
            raise FitError("singular fit")
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(3):
            if r != col:
                factor = m[r][col] / m[col][col]
                m[r] = [x - factor * y for x, y in zip(m[r], m[col])]
    return [m[i][3] / m[i][i] for i in range(3)]


def periodic_value(samples, phase):
    """Linear interpolation in (phase, value) samples round one cycle."""
    ordered = sorted(samples)
    extended = [(p - 2 * math.pi, v) for p, v in ordered[-1:]] + ordered + [(p + 2 * math.pi, v) for p, v in ordered[:1]]
    phase = phase % (2 * math.pi)
    for (p0, v0), (p1, v1) in zip(extended, extended[1:]):
        if p0 <= phase <= p1:
            return v0 + (v1 - v0) * (phase - p0) / (p1 - p0)
    raise FitError("phase %g outside the samples" % phase)


def cycle_points(times, vp, vn, diff, count, after):
    """Tank voltages at count evenly spaced phases of the first full cycle after a given time."""
    edges = [t for t in crossings(times, diff, 0.0) if t > after]
    if len(edges) < 2:
        raise FitError("no full cycle after %.4g s" % after)
    start, period = edges[0], edges[1] - edges[0]
    points = []
    for k in range(count):
        at = start + k * period / count
        points.append((2 * math.pi * k / count, interpolate(times, vp, at), interpolate(times, vn, at)))
    return points


def phase_stage_time(spectrum_out, spectrum_in, slope_in, slope_out, f_ref, band_low=10e3, band_high=50e6):
    """Edge timing density (s^2/Hz, one-sided) of one sampling stage, in the loop's band.

    At each frequency the output noise is referred to the input through the larger of the
    small-signal gain and the edge's own gain (output slope over input slope), then divided
    by the input slope. The noise above half the reference rate is folded into the band as
    white, because the stage is read once a reference cycle.
    """
    freqs = spectrum_out["freqs"]
    if freqs != spectrum_in["freqs"] or len(freqs) < 10:
        raise FitError("stage spectra do not match")
    edge_gain = slope_out / slope_in
    density = []
    for f, out, inp in zip(freqs, spectrum_out["density"], spectrum_in["density"]):
        gain = math.sqrt(out / inp) if inp > 0 else 0.0
        density.append(out / max(gain, edge_gain) ** 2 / slope_in ** 2)
    folded = 0.0
    for k in range(len(freqs) - 1):
        if freqs[k] >= f_ref / 2:
            folded += 0.5 * (density[k] + density[k + 1]) * (freqs[k + 1] - freqs[k])
    white = 2 * folded / f_ref
    if freqs[0] > band_low or freqs[-1] < band_high:
        raise FitError("stage spectra cover %.3g to %.3g Hz" % (freqs[0], freqs[-1]))
    return [[f, d + white] for f, d in zip(freqs, density) if f <= 2 * band_high]


def spectrum(columns, name):
    """Frequency and squared density of a noise column (ngspice writes V/sqrt(Hz))."""
    return {"freqs": list(columns["_scale"]), "density": [v * v for v in columns[name]]}
