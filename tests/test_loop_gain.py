import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from loop_gain import GainError, loop_figures  # noqa: E402


def log_sweep(start, stop, points):
    ratio = (stop / start) ** (1 / (points - 1))
    return [start * ratio ** k for k in range(points)]


FREQS = log_sweep(1e3, 1e9, 4001)


def test_type_one_loop_bandwidth_equals_crossover():
    # Z = R gives G = Icp R Kvco / (N s): crossover and -3 dB both at Icp R Kvco / (2 pi N)
    icp, r, kvco, n = 200e-6, 5.0e3, 66e6, 25.0
    z = [complex(r, 0)] * len(FREQS)
    expected = icp * r * kvco / (2 * math.pi * n)
    figures = loop_figures(FREQS, z, icp, kvco, n, t_ref=1e-15)
    assert figures["crossover_hz"] == pytest.approx(expected, rel=0.005)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.2)


def test_type_two_loop_margin_is_atan_of_zero_ratio():
    # Z = R + 1/(sC): margin atan(wc R C); place crossover at four times the zero
    r, c = 5.0e3, 1 / (2 * math.pi * 100e3 * 5.0e3)
    fc = 400e3
    wc = 2 * math.pi * fc
    z_at_fc = abs(complex(r, -1 / (wc * c)))
    kvco, n = 66e6, 25.0
    icp = wc * n / (z_at_fc * kvco)
    z = [complex(r, -1 / (2 * math.pi * f * c)) for f in FREQS]
    figures = loop_figures(FREQS, z, icp, kvco, n, t_ref=1e-15)
    assert figures["crossover_hz"] == pytest.approx(fc, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(4)), abs=0.3)

    # doubling the pump current moves crossover well away
    doubled = loop_figures(FREQS, z, 2 * icp, kvco, n, t_ref=1e-15)
    assert doubled["crossover_hz"] > 1.5 * fc


def test_sampling_delay_lowers_margin():
    r, c = 5.0e3, 1 / (2 * math.pi * 100e3 * 5.0e3)
    wc = 2 * math.pi * 400e3
    kvco, n = 66e6, 25.0
    icp = wc * n / (abs(complex(r, -1 / (wc * c))) * kvco)
    z = [complex(r, -1 / (2 * math.pi * f * c)) for f in FREQS]
    t_ref = 200e-9
    figures = loop_figures(FREQS, z, icp, kvco, n, t_ref=t_ref)
    lost = math.degrees(wc * t_ref / 2)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(4)) - lost, abs=0.3)


def test_bad_inputs_fail():
    z = [complex(5e3, 0)] * len(FREQS)
    with pytest.raises(GainError):
        loop_figures(FREQS[:5], z[:5], 200e-6, 66e6, 25, 10e-9)
    with pytest.raises(GainError):
        loop_figures(FREQS, z[:-1], 200e-6, 66e6, 25, 10e-9)
    with pytest.raises(GainError):
        loop_figures(FREQS, z, -200e-6, 66e6, 25, 10e-9)
    with pytest.raises(GainError):
        # gain far too small to cross unity in the sweep
        loop_figures(FREQS, z, 1e-15, 66e6, 25, 10e-9)
