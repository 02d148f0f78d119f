#!/usr/bin/python3
"""Largest fractional tone of the oscillator's phase, sampled once a reference cycle."""

import math
import sys

import numpy

# flat-top window: scalloping under 0.02 dB, so a tone between bins still reads true
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
MIN_CYCLES = 1024


class SpurError(Exception):
    pass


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


def largest_tone(phase_cycles, f_ref, min_hz=10e3):
    """Frequency (Hz) and level (dBc) of the largest phase-modulation line above min_hz.

    A tone of peak phase A rad puts A/2 into each sideband. The record's mean and slope
    are removed first, so a frequency offset does not read as a tone. A noise bin can be
    the largest line, so the level is an upper bound on the tones.
    """
    phase = 2 * numpy.pi * numpy.asarray(phase_cycles, dtype=float)
    count = len(phase)
    if count < MIN_CYCLES:
        raise SpurError("%d cycles, need at least %d" % (count, MIN_CYCLES))
    if not numpy.all(numpy.isfinite(phase)):
        raise SpurError("phase holds a value that is not finite")
    index = numpy.arange(count)
    slope, offset = numpy.polyfit(index, phase, 1)
    residual = phase - (slope * index + offset)
    spectrum = numpy.abs(numpy.fft.rfft(residual * window(count)))
    amplitude = 2 * spectrum / (count * FLAT_TOP[0])
    freqs = numpy.arange(len(spectrum)) * f_ref / count
    usable = freqs >= max(min_hz, 8 * f_ref / count)
    if not numpy.any(usable):
        raise SpurError("record too short to resolve %g Hz" % min_hz)
    candidates = numpy.where(usable)[0]
    best = candidates[numpy.argmax(amplitude[candidates])]
    level = amplitude[best] / 2
    if level <= 0:
        return float(freqs[best]), -400.0
    return float(freqs[best]), 20 * math.log10(level)


def main(argv):
    if len(argv) != 3:
        print("usage: spur_measure.py RECORD F_REF_HZ", file=sys.stderr)
        return 2
    try:
        frequency, level = largest_tone(read_phase(argv[1]), float(argv[2]))
    except (SpurError, ValueError) as problem:
        print("spur measure failed: %s" % problem, file=sys.stderr)
        return 1
    print("spur_hz = %.6g" % frequency)
    print("spur_dbc = %.2f" % level)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
