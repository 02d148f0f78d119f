import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import loop_fit  # noqa: E402

# Third-order type-2 loop G = K (1 + s/wz) / (s^2 (1 + s/wp)) with wp/wz = 14 and the
# crossover at sqrt(wz wp), where the margin is atan(sqrt(14)) - atan(1/sqrt(14)).
CROSSOVER_HZ = 450e3
RATIO = 14.0
MARGIN_DEG = math.degrees(math.atan(math.sqrt(RATIO)) - math.atan(1 / math.sqrt(RATIO)))


def loop():
    wc = 2 * math.pi * CROSSOVER_HZ
    wz = wc / math.sqrt(RATIO)
    wp = wc * math.sqrt(RATIO)
    # |G(j wc)| = 1
    gain = wc ** 2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    return gain, wz, wp


def closed(s, gain, wz, wp):
    g = gain * (1 + s / wz) / (s ** 2 * (1 + s / wp))
    return g / (1 + g)


def bandwidth_hz(gain, wz, wp):
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(closed(2j * math.pi * middle, gain, wz, wp)) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


def step_response(times, gain, wz, wp):
    # H(s)/s = N(s)/D(s), inverted by its residues
    numerator = numpy.array([gain / wz, gain])
    denominator = numpy.array([1 / wp, 1.0, gain / wz, gain, 0.0])
    poles = numpy.roots(denominator)
    derivative = numpy.polyder(denominator)
    result = numpy.zeros(len(times))
    for pole in poles:
        residue = numpy.polyval(numerator, pole) / numpy.polyval(derivative, pole)
        result = result + (residue * numpy.exp(pole * numpy.array(times))).real
    return list(result)


def synthetic(step=1.0, period=10e-9, cycles=3000, before=20):
    gain, wz, wp = loop()
    times = [k * period for k in range(-before, cycles)]
    after = [max(t, 0.0) for t in times]
    phases = [step * y if t >= 0 else 0.0 for t, y in zip(times, step_response(after, gain, wz, wp))]
    return times, phases


def test_known_loop():
    gain, wz, wp = loop()
    times, phases = synthetic()
    result = loop_fit.fit(times, phases, 1.0, 0.0)
    assert result["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=1.0)
    assert result["bandwidth_hz"] == pytest.approx(bandwidth_hz(gain, wz, wp), rel=0.02)
    assert result["crossover_hz"] == pytest.approx(CROSSOVER_HZ, rel=0.02)


def test_scaled_step_in_seconds():
    times, phases = synthetic(step=-100e-12)
    result = loop_fit.fit(times, phases, -100e-12, 0.0)
    assert result["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=1.0)


def test_wrong_sign_fails():
    times, phases = synthetic(step=1.0)
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit(times, phases, -1.0, 0.0)


def test_half_step_fails():
    times, phases = synthetic(step=1.0)
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit(times, phases, 2.0, 0.0)


def test_unsettled_fails():
    times, phases = synthetic(cycles=20)
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit(times, phases, 1.0, 0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop_fit.FitError):
        loop_fit.read_response(tmp_path / "absent.txt", 1, 4)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("# cycle time\n0 0.0 0.8 0 0\n1 1e-8 0.8 0 zero\n")
    with pytest.raises(loop_fit.FitError):
        loop_fit.read_response(path, 1, 4)


def test_not_finite_fails():
    times, phases = synthetic()
    phases[100] = float("nan")
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit(times, phases, 1.0, 0.0)
