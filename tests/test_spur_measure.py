import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import spur_measure  # noqa: E402

F_REF = 100e6
COUNT = 65536


def tones(*pairs, drift=0.0, noise=0.0):
    # phase in oscillator cycles with tones of (frequency, dBc), an offset ramp and noise
    k = numpy.arange(COUNT)
    phase = drift * k
    for frequency, level in pairs:
        peak_rad = 2 * 10 ** (level / 20)
        phase = phase + peak_rad / (2 * math.pi) * numpy.sin(2 * math.pi * frequency * k / F_REF + 0.3)
    if noise:
        phase = phase + numpy.random.default_rng(5).normal(0, noise, COUNT)
    return phase


def test_single_tone_between_bins():
    frequency = 1.5625e6 + 0.37 * F_REF / COUNT
    found, level = spur_measure.largest_tone(tones((frequency, -50.0), drift=3e-4), F_REF)
    assert found == pytest.approx(frequency, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(-50.0, abs=0.5)


def test_double_amplitude_reads_6db_more():
    _, low = spur_measure.largest_tone(tones((2e6, -56.0)), F_REF)
    _, high = spur_measure.largest_tone(tones((2e6, -56.0 + 20 * math.log10(2))), F_REF)
    assert low == pytest.approx(-56.0, abs=0.5)
    assert high - low == pytest.approx(6.02, abs=0.2)


@pytest.mark.parametrize("first, second", [(-48.0, -60.0), (-60.0, -48.0)])
def test_two_tones_both_orders(first, second):
    found, level = spur_measure.largest_tone(tones((781.25e3, first), (3.1e6, second), noise=1e-7), F_REF)
    expected_frequency = 781.25e3 if first > second else 3.1e6
    assert found == pytest.approx(expected_frequency, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(max(first, second), abs=0.5)


def test_tone_below_lower_edge_is_left_out():
    found, level = spur_measure.largest_tone(tones((5e3, -30.0), (1e6, -55.0)), F_REF)
    assert found == pytest.approx(1e6, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(-55.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spur.txt"
    lines = ["# cycle phase_cycles lead_s vctrl_v"] + ["%d %.6e 0 0.8" % (k, 0.0) for k in range(2000)]
    lines[700] = "699 1.0e-3x 0 0.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(path)


def test_short_file_fails(tmp_path):
    path = tmp_path / "spur.txt"
    path.write_text("".join("%d 0.0 0 0.8\n" % k for k in range(100)))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(path)
    assert spur_measure.main(["spur_measure.py", str(path), "1e8"]) == 1
