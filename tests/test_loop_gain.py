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


# Load on vctrl from a charge step

from loop_gain import low_frequency_capacitance, step_capacitance  # noqa: E402

F_OSC = 2.5e9


def charge_step_waveform(capacitance, dv, step_at, stop, ripple=50e-15, settling=0.0, tau=15e-9):
    """Pin current for a ramp of dv over 0.5 ns, with a ripple charge at the oscillator frequency
    and a start-up charge of settling coulombs that decays with tau."""
    dt = 2e-12
    times = [k * dt for k in range(int(stop / dt) + 1)]
    current = []
    for t in times:
        ramp = capacitance * dv / 0.5e-9 if step_at <= t < step_at + 0.5e-9 else 0.0
        wiggle = ripple * 2 * math.pi * F_OSC * math.cos(2 * math.pi * F_OSC * t)
        current.append(ramp + wiggle + settling / tau * math.exp(-t / tau))
    edges = [k / F_OSC + 0.1e-12 for k in range(1, int(stop * F_OSC))]
    return times, current, edges


def test_step_capacitance_recovers_the_load():
    times, current, edges = charge_step_waveform(1.4e-12, 0.04, 40e-9, 80e-9)
    value, moved = step_capacitance(times, current, edges, (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    assert value == pytest.approx(1.4e-12, rel=0.01)
    assert moved < 0.01
    smaller, _ = step_capacitance(*charge_step_waveform(0.7e-12, 0.04, 40e-9, 80e-9),
                                  (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    assert smaller == pytest.approx(0.7e-12, rel=0.01)


def test_step_capacitance_extrapolates_a_settling_pin():
    # 100 fC still settling with 15 ns against a 56 fC step
    times, current, edges = charge_step_waveform(1.4e-12, 0.04, 40e-9, 80e-9, settling=100e-15)
    value, moved = step_capacitance(times, current, edges, (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    assert value == pytest.approx(1.4e-12, rel=0.02)
    assert moved > 0.05


def test_step_capacitance_rejects_bad_input():
    times, current, edges = charge_step_waveform(1.4e-12, 0.04, 40e-9, 80e-9)
    with pytest.raises(GainError):
        # a step the wrong way round gives a negative capacitance
        step_capacitance(times, [-i for i in current], edges, (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    with pytest.raises(GainError):
        step_capacitance(times, current, edges[:3], (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    with pytest.raises(GainError):
        step_capacitance(times, current[:-1], edges, (16e-9, 40e-9), (56e-9, 80e-9), 0.04)
    with pytest.raises(GainError):
        step_capacitance(times, current, edges, (16e-9, 40e-9), (56e-9, 80e-9), 0.0)


def test_low_frequency_capacitance():
    z = [complex(0, -1 / (2 * math.pi * f * 390e-12)) for f in FREQS]
    assert low_frequency_capacitance(FREQS, z) == pytest.approx(390e-12, rel=1e-6)
    with pytest.raises(GainError):
        low_frequency_capacitance(FREQS, [complex(5e3, 0)] * len(FREQS))
    with pytest.raises(GainError):
        low_frequency_capacitance([], [])
