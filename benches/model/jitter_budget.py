#!/usr/bin/python3
"""Random jitter estimate of the locked loop, 10 kHz to 50 MHz, from .noise and impulse-sensitivity results."""

import cmath
import json
import math
import sys

LOW_HZ = 10e3
HIGH_HZ = 50e6
GRID_POINTS = 2000

# one line per source, in printing order
SOURCES = [
    ("mash", "MASH quantisation, both sidebands"),
    ("pump", "PFD and pump"),
    ("vco", "oscillator"),
    ("ref_rx", "reference receiver"),
    ("filter", "filter resistors"),
    ("divider", "dividers"),
]


class BudgetError(Exception):
    pass


def filter_impedance(f, r1, c1, c2, r3, c3):
    """Transimpedance of the third-order filter, pump current in, vctrl out."""
    s = 2j * math.pi * f
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(f, loop):
    """Icp Z Kvco / (N s) with the half-period sampling delay; Kvco in Hz/V."""
    s = 2j * math.pi * f
    z = filter_impedance(f, loop["r1_ohm"], loop["c1_f"], loop["c2_f"], loop["r3_ohm"], loop["c3_f"])
    modulus = loop["f_vco_hz"] / loop["f_ref_hz"]
    delay = cmath.exp(-s / (2 * loop["f_ref_hz"]))
    return loop["icp_a"] * z * loop["kvco_hz_v"] / (modulus * s) * delay


def closed_loop(f, loop):
    g = open_loop(f, loop)
    return g / (1 + g)


def log_grid(low=LOW_HZ, high=HIGH_HZ, points=GRID_POINTS):
    ratio = (high / low) ** (1.0 / (points - 1))
    return [low * ratio ** k for k in range(points)]


def integrate(freqs, values):
    return sum(0.5 * (values[k] + values[k + 1]) * (freqs[k + 1] - freqs[k]) for k in range(len(freqs) - 1))


def mash_density(f, f_ref):
    """Two-sided phase density of the MASH 1-1 at the divider, rad^2/Hz of oscillator phase."""
    return (2 * math.pi) ** 2 / (12 * f_ref) * (2 * math.sin(math.pi * f / f_ref)) ** 2


def mash_variance(f_ref, closed, low=LOW_HZ, high=HIGH_HZ):
    """Output phase variance from the MASH, both sidebands of the two-sided density."""
    freqs = log_grid(low, high)
    values = [mash_density(f, f_ref) * abs(closed(f)) ** 2 for f in freqs]
    return 2 * integrate(freqs, values)


class Table:
    """One-sided density against frequency, interpolated on log-log axes."""

    def __init__(self, name, rows):
        if not isinstance(rows, list) or len(rows) < 2:
            raise BudgetError("%s: need at least two frequency points" % name)
        self.name = name
        self.freqs, self.values = [], []
        for row in rows:
            if not (isinstance(row, list) and len(row) == 2):
                raise BudgetError("%s: each point must be [frequency, density]" % name)
            f, value = row
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (f, value)):
                raise BudgetError("%s: point %r is not two finite numbers" % (name, row))
            if f <= 0 or value < 0:
                raise BudgetError("%s: point %r needs a positive frequency and a density of at least 0" % (name, row))
            if self.freqs and f <= self.freqs[-1]:
                raise BudgetError("%s: frequencies must rise (%g after %g)" % (name, f, self.freqs[-1]))
            self.freqs.append(float(f))
            self.values.append(float(value))
        if self.freqs[0] > LOW_HZ * 1.0001 or self.freqs[-1] < HIGH_HZ * 0.9999:
            raise BudgetError("%s: covers %.3g to %.3g Hz, not %.3g to %.3g Hz"
                              % (name, self.freqs[0], self.freqs[-1], LOW_HZ, HIGH_HZ))

    def __call__(self, f):
        k = 0
        while k < len(self.freqs) - 2 and f > self.freqs[k + 1]:
            k += 1
        f0, f1 = self.freqs[k], self.freqs[k + 1]
        v0, v1 = self.values[k], self.values[k + 1]
        if v0 <= 0 or v1 <= 0:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
        share = math.log(f / f0) / math.log(f1 / f0)
        return math.exp(math.log(v0) + share * (math.log(v1) - math.log(v0)))


LOOP_KEYS = ["f_ref_hz", "f_vco_hz", "kvco_hz_v", "icp_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"]
TABLE_KEYS = {
    "pump": "pump_current_a2_hz",
    "vco": "vco_phase_rad2_hz",
    "ref_rx": "ref_timing_s2_hz",
    "filter": "filter_voltage_v2_hz",
    "divider": "divider_timing_s2_hz",
}


def check_inputs(inputs):
    if not isinstance(inputs, dict):
        raise BudgetError("budget inputs must be a table of names")
    loop = inputs.get("loop")
    if not isinstance(loop, dict):
        raise BudgetError("budget inputs have no loop section")
    for key in LOOP_KEYS:
        value = loop.get(key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError("loop.%s is missing or not a positive number" % key)
    tables = inputs.get("sources")
    if not isinstance(tables, dict):
        raise BudgetError("budget inputs have no sources section")
    result = {}
    for source, key in TABLE_KEYS.items():
        if key not in tables:
            raise BudgetError("sources.%s is missing" % key)
        result[source] = Table(key, tables[key])
    return loop, result


def output_densities(loop, tables, freqs):
    """One-sided output phase density of each source, rad^2/Hz of oscillator phase, at freqs."""
    f_vco = loop["f_vco_hz"]
    modulus = f_vco / loop["f_ref_hz"]
    closed = [closed_loop(f, loop) for f in freqs]
    passed = [abs(h) ** 2 for h in closed]
    rejected = [abs(1 - h) ** 2 for h in closed]
    pump_scale = (2 * math.pi * modulus / loop["icp_a"]) ** 2
    time_scale = (2 * math.pi * f_vco) ** 2
    return {
        "mash": [2 * mash_density(f, loop["f_ref_hz"]) * p for f, p in zip(freqs, passed)],
        "pump": [tables["pump"](f) * pump_scale * p for f, p in zip(freqs, passed)],
        "vco": [tables["vco"](f) * r for f, r in zip(freqs, rejected)],
        "ref_rx": [tables["ref_rx"](f) * time_scale * p for f, p in zip(freqs, passed)],
        "filter": [tables["filter"](f) * (loop["kvco_hz_v"] / f) ** 2 * r for f, r in zip(freqs, rejected)],
        "divider": [tables["divider"](f) * time_scale * p for f, p in zip(freqs, passed)],
    }


def budget(inputs):
    """Jitter of each source and their root sum of squares, in seconds rms at the oscillator."""
    loop, tables = check_inputs(inputs)
    freqs = log_grid()
    variance = {name: integrate(freqs, values) for name, values in output_densities(loop, tables, freqs).items()}
    seconds = {name: math.sqrt(value) / (2 * math.pi * loop["f_vco_hz"]) for name, value in variance.items()}
    seconds["rms"] = math.sqrt(sum(value ** 2 for value in seconds.values()))
    return seconds


def write_sources(path, inputs, points=161):
    """Single-sideband phase noise of each source and their sum, dBc/Hz at the oscillator."""
    loop, tables = check_inputs(inputs)
    freqs = log_grid(points=points)
    densities = output_densities(loop, tables, freqs)
    names = [name for name, _ in SOURCES]
    lines = ["# phase noise estimate at the oscillator, dBc/Hz, from .noise and impulse-sensitivity runs; "
             "f_vco %.6g Hz, Kvco %.6g Hz/V, Icp %.6g A" % (loop["f_vco_hz"], loop["kvco_hz_v"], loop["icp_a"]),
             "offset_hz " + " ".join(names) + " total"]
    for k, f in enumerate(freqs):
        values = [densities[name][k] for name in names]
        values.append(sum(values))
        lines.append("%.6e " % f + " ".join("%.3f" % (10 * math.log10(max(v, 1e-300) / 2)) for v in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def report(seconds, out=None):
    out = out or sys.stdout
    print("# jitter estimate, 10 kHz to 50 MHz, from .noise and impulse-sensitivity runs; "
          "no noisy transient was run", file=out)
    for name, label in SOURCES:
        print("# estimate: %s" % label, file=out)
        print("jitter_%s_ps = %.4g" % (name, seconds[name] * 1e12), file=out)
    print("jitter_rms_ps = %.4g" % (seconds["rms"] * 1e12), file=out)


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as problem:
        raise BudgetError("cannot read %s: %s" % (path, problem))
    except ValueError as problem:
        raise BudgetError("%s is not valid JSON: %s" % (path, problem))


def main(argv):
    if len(argv) != 2:
        print("usage: jitter_budget.py INPUTS.json", file=sys.stderr)
        return 2
    try:
        report(budget(load(argv[1])))
    except BudgetError as problem:
        print("jitter budget failed: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
