import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import (OscMeasureError, divided_ratio, gain, rising_crossings,  # noqa: E402
                         settled)

STEP = 8e-12


def waveform(frequency, swing, stop, chirp=0.0, growth=0.0, phase=0.3):
    """Sine of the given swing, with a relative frequency ramp and amplitude ramp per ns."""
    times, values, angle = [], [], phase
    steps = int(stop / STEP)
    for k in range(steps + 1):
        t = k * STEP
        times.append(t)
        values.append(swing * (1 + growth * t * 1e9) * math.sin(angle))
        angle += 2 * math.pi * frequency * (1 + chirp * t * 1e9) * STEP
    return times, values


def test_frequency_and_swing_of_a_clean_sine():
    times, values = waveform(2.5e9, 0.6, 20e-9)
    found = settled(times, values)
    assert found["frequency"] == pytest.approx(2.5e9, rel=1e-5)
    assert found["swing"] == pytest.approx(0.6, rel=0.01)


def test_inverted_waveform_gives_the_same_frequency():
    times, values = waveform(2.2e9, 0.8, 20e-9)
    found = settled(times, [-v for v in values])
    assert found["frequency"] == pytest.approx(2.2e9, rel=1e-5)


def test_frequency_still_moving_fails():
    times, values = waveform(2.5e9, 0.6, 20e-9, chirp=3e-4)
    with pytest.raises(OscMeasureError, match="frequency not settled"):
        settled(times, values)


def test_swing_still_growing_fails():
    times, values = waveform(2.5e9, 0.6, 20e-9, growth=0.01)
    with pytest.raises(OscMeasureError, match="swing not settled"):
        settled(times, values)


def test_too_few_cycles_fail():
    times, values = waveform(2.5e9, 0.6, 10e-9)
    with pytest.raises(OscMeasureError, match="rising edges"):
        settled(times, values)


def test_ragged_or_flat_input_fails():
    with pytest.raises(OscMeasureError):
        rising_crossings([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(OscMeasureError):
        settled([k * STEP for k in range(3000)], [0.0] * 3000)


def test_divided_output_ratio():
    times, values = waveform(2.5e9, 0.6, 20e-9)
    _, half = waveform(1.25e9, 0.3, 20e-9)
    assert divided_ratio(times, half, 4e-9, 18e-9, 2.5e9) == pytest.approx(0.5, rel=1e-4)
    assert divided_ratio(times, values, 4e-9, 18e-9, 2.5e9) == pytest.approx(1.0, rel=1e-4)
    assert divided_ratio(times, [0.1] * len(times), 4e-9, 18e-9, 2.5e9) == 0.0


def test_gain_sign_and_order():
    assert gain(2.50e9, 2.515e9, 0.75, 0.90) == pytest.approx(100e6)
    assert gain(2.515e9, 2.50e9, 0.75, 0.90) == pytest.approx(-100e6)
    with pytest.raises(OscMeasureError):
        gain(2.50e9, 2.515e9, 0.90, 0.75)
