#!/usr/bin/python3
"""Narrowest lane pulse of the gate bench, from the deck's wrdata files.

Every lane excursion above 10% of the supply is a high pulse, and every one
below 90% is a low pulse. A pulse's width is the time it spends past half
supply, so a runt that never reaches half supply has width zero. In the
power-up files reset holds the gate, so a lane that rises past 10% of the
supply there counts as a pulse of width zero.
"""
import glob
import os
import sys

import numpy as np

LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9
FILE_PATTERN = 'gate_lanes_*.txt'
POWERUP_PATTERN = 'gate_powerup_*.txt'
LANES = ('v(l0_0)', 'v(l90_0)', 'v(l180_0)', 'v(l270_0)')
CLOCK = 'v(c0)'
CLEAR = 'v(xgate.clri)'
MIN_PULSES = 20
HELD_CLOCK_PULSES = 8


class PulseError(Exception):
    pass


def read_lanes(path, extra=()):
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PulseError(f'{path}: unreadable line ({error})')
    needed = ('time', 'v(vdd)', 'lane_period') + LANES + tuple(extra)
    missing = [name for name in needed if name not in names]
    if missing:
        raise PulseError(f'{path}: no column {", ".join(missing)}')
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PulseError(f'{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names')
    if not np.all(np.isfinite(data)):
        raise PulseError(f'{path}: a value is not a number')
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level):
    """Times where value crosses level, with +1 for upward and -1 for downward."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def pulse_widths(time, value, supply):
    """Widths of the complete high and low pulses, each as (start, width)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    step = np.diff(time)
    if np.any(step < 0):
        raise PulseError('time runs backwards')

    # wrdata's ten digits can print two close time points alike, so keep the later
    keep = np.append(step > 0, True)
    time, value = time[keep], value[keep]
    middle_times, middle_sense = crossings(time, value, 0.5 * supply)
    pulses = []

    # high pulses between the 10% crossings, low pulses between the 90% ones
    for level, sign in ((LOW_LEVEL * supply, 1), (HIGH_LEVEL * supply, -1)):
        edge_times, edge_sense = crossings(time, value, level)
        starts = np.nonzero(edge_sense == sign)[0]
        for start in starts:
            if start + 1 >= len(edge_times):
                break
            begin, end = edge_times[start], edge_times[start + 1]
            inside = (middle_times > begin) & (middle_times < end)
            past = middle_times[inside]
            sense = middle_sense[inside]
            width = 0.0
            if past.size and sense[0] == sign:
                width = past[-1] - past[0]
            pulses.append((begin, width, sign))
    return pulses


def supply_and_period(lanes):
    supply = float(np.max(lanes['v(vdd)']))
    period = float(lanes['lane_period'][0])
    if supply <= 0 or period <= 0:
        raise PulseError('supply or lane period is not positive')
    return supply, period


def lane_ratios(lanes):
    supply, period = supply_and_period(lanes)
    result = {}
    for lane in LANES:
        pulses = pulse_widths(lanes['time'], lanes[lane], supply)
        highs = [width for _, width, sign in pulses if sign > 0]
        if len(highs) < MIN_PULSES:
            raise PulseError(f'{lane} gave {len(highs)} high pulses, fewer than {MIN_PULSES}: the lane did not run')
        result[lane] = (min(width for _, width, _ in pulses) / period, len(highs))
    return result


def check_clear(lanes):
    """The reset at the end of a run must have reached the gate's clear."""
    supply, _ = supply_and_period(lanes)
    clear = lanes[CLEAR]
    if np.max(clear) < HIGH_LEVEL * supply or clear[-1] > LOW_LEVEL * supply:
        raise PulseError(f'{CLEAR} did not fall before the run ended: the reset case did not run')


def held_peaks(lanes):
    """Each lane's peak, as a fraction of the supply, while reset holds the gate."""
    supply, _ = supply_and_period(lanes)
    clock = [width for _, width, sign in pulse_widths(lanes['time'], lanes[CLOCK], supply) if sign > 0]
    if len(clock) < HELD_CLOCK_PULSES:
        raise PulseError(f'{CLOCK} gave {len(clock)} high pulses, fewer than {HELD_CLOCK_PULSES}: the clock never reached the held gate')
    return {lane: float(np.max(lanes[lane])) / supply for lane in LANES}, len(clock)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR', '')
    paths = sorted(glob.glob(os.path.join(folder, FILE_PATTERN)))
    held_paths = sorted(glob.glob(os.path.join(folder, POWERUP_PATTERN)))
    for pattern, found in ((FILE_PATTERN, paths), (POWERUP_PATTERN, held_paths)):
        if not folder or not found:
            print(f'gate_pulses: no {pattern} in {folder!r}', file=sys.stderr)
            return 1
    worst = None
    try:
        for path in held_paths:
            peaks, clock = held_peaks(read_lanes(path, (CLOCK,)))
            for lane, peak in peaks.items():
                print(f'# {os.path.basename(path)} {lane}: peak {peak:.4f} of the supply under {clock} clock pulses while held')
                if peak > LOW_LEVEL:
                    worst = 0.0
        for path in paths:
            lanes = read_lanes(path, (CLEAR,))
            check_clear(lanes)
            for lane, (ratio, count) in lane_ratios(lanes).items():
                print(f'# {os.path.basename(path)} {lane}: {count} pulses, narrowest {ratio:.4f} of the period')
                worst = ratio if worst is None else min(worst, ratio)
    except (OSError, PulseError) as error:
        print(f'gate_pulses: {error}', file=sys.stderr)
        return 1
    print(f'min_pulse_ratio = {worst:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
