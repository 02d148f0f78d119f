#!/usr/bin/python3
"""Fractional tones of the oscillator's phase, sampled once a reference cycle."""

import math
import sys

import numpy

# flat-top window: scalloping under 0.02 dB, so a tone between bins still reads true
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
MIN_CYCLES = 1024
FRACTION_STEPS = 1 << 16

# A record holds this many periods of its word's lowest tone, which keeps that tone
# 8 bins clear of the mean and slope, and never fewer than LEAST_CYCLES cycles, so
# the noise in a bin stays that of a 65,536-cycle record
RECORD_PERIODS = 8
LEAST_CYCLES = 65536


class SpurError(Exception):
    pass


def mash_period(frac_word):
    """Reference cycles after which the MASH 1-1 output repeats for a fractional word.

    The first accumulator repeats after 2^16 / gcd(w, 2^16) cycles, but over that span
    its residues sum to an odd multiple of half the second accumulator's range, so the
    second one repeats only after twice as many.
    """
    if isinstance(frac_word, bool) or not isinstance(frac_word, int) or not 0 < frac_word < FRACTION_STEPS:
        raise SpurError("fractional word %r is not 1 to %d" % (frac_word, FRACTION_STEPS - 1))
    return 2 * FRACTION_STEPS // math.gcd(frac_word, FRACTION_STEPS)


def lowest_tone_hz(frac_word, f_ref):
    return f_ref / mash_period(frac_word)


def record_cycles(frac_word):
    return max(LEAST_CYCLES, RECORD_PERIODS * mash_period(frac_word))


def read_phase(path, column=1):
    """Phase column (oscillator cycles) of a model spur record; lines starting with # are skipped."""
    values = []
    try:
        handle = open(path)
    except OSError as problem:
        raise SpurError("cannot read %s: %s" % (path, problem))
    with handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split()
            try:
                value = float(fields[column])
            except (IndexError, ValueError):
                raise SpurError("%s line %d: no number in column %d" % (path, number, column))
            if not math.isfinite(value):
                raise SpurError("%s line %d: phase is not finite" % (path, number))
            values.append(value)
    if len(values) < MIN_CYCLES:
        raise SpurError("%s: %d cycles, need at least %d" % (path, len(values), MIN_CYCLES))
    return values


def window(count):
    k = numpy.arange(count)
    result = numpy.zeros(count)
    for order, weight in enumerate(FLAT_TOP):
        result += (-1) ** order * weight * numpy.cos(2 * numpy.pi * order * k / count)
    return result


def largest_tone(phase_cycles, f_ref, floor_hz):
    """Frequency (Hz) and level (dBc) of the largest phase-modulation line at or above floor_hz.

    A tone of peak phase A rad puts A/2 into each sideband. The record's mean and slope
    are removed first, so a frequency offset does not read as a tone. A noise bin can be
    the largest line, so the level is an upper bound on the tones. A record that holds
    fewer than RECORD_PERIODS periods of the floor fails.
    """
    if not (isinstance(floor_hz, (int, float)) and math.isfinite(floor_hz) and floor_hz > 0):
        raise SpurError("floor %r is not a positive frequency" % (floor_hz,))
    phase = 2 * numpy.pi * numpy.asarray(phase_cycles, dtype=float)
    count = len(phase)
    if count < MIN_CYCLES:
        raise SpurError("%d cycles, need at least %d" % (count, MIN_CYCLES))
    if not numpy.all(numpy.isfinite(phase)):
        raise SpurError("phase holds a value that is not finite")
    bin_hz = f_ref / count
    if floor_hz < RECORD_PERIODS * bin_hz * (1 - 1e-9):
        raise SpurError("%d cycles hold fewer than %d periods of the %.6g Hz floor" % (count, RECORD_PERIODS, floor_hz))
    index = numpy.arange(count)
    slope, offset = numpy.polyfit(index, phase, 1)
    residual = phase - (slope * index + offset)
    spectrum = numpy.abs(numpy.fft.rfft(residual * window(count)))
    amplitude = 2 * spectrum / (count * FLAT_TOP[0])
    freqs = numpy.arange(len(spectrum)) * bin_hz
    candidates = numpy.where(freqs >= floor_hz - 0.5 * bin_hz)[0]
    if len(candidates) == 0:
        raise SpurError("no bin at or above the %.6g Hz floor" % floor_hz)
    best = candidates[numpy.argmax(amplitude[candidates])]
    level = amplitude[best] / 2
    if level <= 0:
        return float(freqs[best]), -400.0
    return float(freqs[best]), 20 * math.log10(level)


def sweep_summary(results, modes, count=5):
    """Worst tones of a word sweep.

    Each result is a dict with mode and either level_dbc or failure. Gives the count
    largest tones (largest first), the largest of each mode, and the failed results.
    Every mode must have a result, and a result with neither a finite level nor a
    failure is refused.
    """
    measured, failed = [], []
    for result in results:
        if result.get("failure"):
            failed.append(result)
            continue
        level = result.get("level_dbc")
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise SpurError("result %r has no finite level and no failure" % (result,))
        measured.append(result)
    for mode in modes:
        if not any(result.get("mode") == mode for result in results):
            raise SpurError("no result in %s mode" % mode)
    ranked = sorted(measured, key=lambda result: result["level_dbc"], reverse=True)
    by_mode = {}
    for result in ranked:
        by_mode.setdefault(result["mode"], result)
    return {"worst": ranked[:count], "by_mode": by_mode, "failed": failed}


def main(argv):
    if len(argv) != 4:
        print("usage: spur_measure.py RECORD F_REF_HZ FRAC_WORD", file=sys.stderr)
        return 2
    try:
        f_ref = float(argv[2])
        floor = lowest_tone_hz(int(argv[3]), f_ref)
        frequency, level = largest_tone(read_phase(argv[1]), f_ref, floor)
    except (SpurError, ValueError) as problem:
        print("spur measure failed: %s" % problem, file=sys.stderr)
        return 1
    print("spur_floor_hz = %.6g" % floor)
    print("spur_hz = %.6g" % frequency)
    print("spur_dbc = %.2f" % level)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
