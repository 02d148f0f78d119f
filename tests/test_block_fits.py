import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import block_fits  # noqa: E402


def test_filter_values_known_network():
    r1, c1, c2, r3, c3 = 6e3, 320e-12, 12e-12, 12e3, 0.1e-12
    freqs = [1e3 * 10 ** (k / 20) for k in range(101)]
    y_in, y_out = [], []
    for f in freqs:
        s = 2j * math.pi * f
        y_in.append(s * c2 + s * c1 / (1 + s * r1 * c1) + 1 / r3)
        y_out.append(1 / r3 + s * c3)
    fitted = block_fits.filter_values(freqs, y_in, y_out)
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)):
        assert fitted[name] == pytest.approx(value, rel=0.01)


def test_filter_values_reject_a_short_sweep():
    with pytest.raises(block_fits.FitError):
        block_fits.filter_values([1e3, 1e4], [1 + 0j, 1 + 0j], [1 + 0j, 1 + 0j])


def square(times, edges, width, high=1.8, rise=50e-12):
    # pulses with linear edges that cross half of high exactly at each edge time
    def ramp(x):
        return min(max(x / rise + 0.5, 0.0), 1.0)
    return [high * max([ramp(t - e) - ramp(t - e - width) for e in edges] + [0.0]) for t in times]


def test_divider_delays_known_counts_and_delay():
    period = 400e-12
    step = 5e-12
    times = [k * step for k in range(int(80e-9 / step))]
    vco = [math.sin(2 * math.pi * t / period) for t in times]
    # divider edges 30 ps after the oscillator edge that ends each count
    counts = [25, 25, 23, 23, 24, 24, 26, 26]  # the last edge ends the run
    edges, cycle = [], 2
    for m in counts:
        cycle += m
        edges.append(cycle * period + 30e-12)
    div = square(times, edges, 2e-9)
    delays, found, _ = block_fits.divider_delays(times, vco, div, 1.8, [25, 23, 24, 26], 0.0)
    assert found == counts[1:]
    assert len(delays) == 4
    for delay in delays:
        assert delay == pytest.approx(30e-12, abs=2e-12)


def divider_run(counts, delays, period=400e-12):
    times = [k * 5e-12 for k in range(int((sum(counts) + 4) * period / 5e-12))]
    vco = [math.sin(2 * math.pi * t / period) for t in times]
    edges, cycle = [], 2
    for m, delay in zip(counts, delays):
        cycle += m
        edges.append(cycle * period + delay)
    return times, vco, square(times, edges, 2e-9)


def test_divider_delays_follow_the_sequence_with_a_repeat():
    # 25 opens and closes the sequence with different delays, and each run's last period counts
    counts = [25, 25, 23, 23, 24, 24, 25, 25]
    times, vco, div = divider_run(counts, [30e-12, 31e-12, 20e-12, 22e-12, 40e-12, 44e-12, 60e-12, 50e-12])
    delays, _, _ = block_fits.divider_delays(times, vco, div, 1.8, [25, 23, 24, 25], 0.0)
    assert [d * 1e12 for d in delays] == pytest.approx([31, 22, 44, 50], abs=1.5)


def test_divider_delays_pass_over_a_straddling_period():
    # a period that counts 31 between the runs of 25 and 23 is not part of the sequence
    counts = [25, 25, 31, 23, 23, 24, 24]
    times, vco, div = divider_run(counts, [30e-12, 30e-12, 90e-12, 25e-12, 26e-12, 35e-12, 36e-12])
    delays, found, _ = block_fits.divider_delays(times, vco, div, 1.8, [25, 23, 24], 0.0)
    assert 31 in found
    assert [d * 1e12 for d in delays] == pytest.approx([30, 26, 36], abs=1.5)


def test_divider_delays_out_of_order_fails():
    counts = [25, 25, 23, 23, 24, 24]
    times, vco, div = divider_run(counts, [30e-12] * 6)
    with pytest.raises(block_fits.FitError):
        block_fits.divider_delays(times, vco, div, 1.8, [25, 24, 23], 0.0)


def test_divider_delays_missing_modulus_fails():
    period = 400e-12
    times = [k * 5e-12 for k in range(8000)]
    vco = [math.sin(2 * math.pi * t / period) for t in times]
    div = square(times, [(2 + 25 * k) * period + 30e-12 for k in range(1, 4)], 2e-9)
    with pytest.raises(block_fits.FitError):
        block_fits.divider_delays(times, vco, div, 1.8, [25, 29], 0.0)


def test_cycle_charges_sign_and_size():
    step = 10e-12
    times = [k * step for k in range(int(32e-9 / step))]
    ref_edges = [2e-9, 12e-9, 22e-9]
    leads = [0.0, 300e-12, -500e-12]
    div_edges = [r + lead for r, lead in zip(ref_edges, leads)]
    ref = square(times, ref_edges, 5e-9)
    div = square(times, div_edges, 5e-9)
    # 100 uA for the lead, into the filter when the reference leads
    current = []
    for t in times:
        value = 0.0
        for r, d in zip(ref_edges, div_edges):
            if min(r, d) <= t < max(r, d):
                value = 100e-6 if d > r else -100e-6
        current.append(value)
    result = block_fits.cycle_charges(times, current, ref, div, 1.8, 3, 10e-9, 2e-9)
    for (lead, charge), expected in zip(result, leads):
        assert lead == pytest.approx(expected, abs=1e-12)
        assert charge == pytest.approx(100e-6 * expected, abs=2e-15)


def kick_waveform(period, kicks, step_at_kick, drift=0.0):
    # zero crossings of a sine whose phase jumps at each kick and drifts slowly
    times = [k * 2e-12 for k in range(int(40e-9 / 2e-12))]
    values = []
    for t in times:
        shift = sum(s for at, s in zip(kicks, step_at_kick) if t > at)
        values.append(math.sin(2 * math.pi * (t - shift) / period + drift * t * t))
    return times, values


def test_impulse_sensitivity_recovers_steps_against_reference():
    period = 400e-12
    kicks = block_fits.kick_times(4e-9, period, 6, 7)
    steps = [-0.5e-12, -0.2e-12, 0.1e-12, 0.4e-12, 0.2e-12, -0.3e-12]
    times, kicked = kick_waveform(period, kicks, steps, drift=2e15)
    _, reference = kick_waveform(period, kicks, [0.0] * 6, drift=2e15)
    result = block_fits.impulse_sensitivity(block_fits.kick_steps(times, kicked, kicks),
                                            block_fits.kick_steps(times, reference, kicks), 20e-15)
    by_phase = dict(result)
    expected = sorted(zip([r["phase"] for r in block_fits.kick_steps(times, kicked, kicks)],
                          [-2 * math.pi * s / period / 20e-15 for s in steps]))
    for (phase, gamma), (_, want) in zip(sorted(by_phase.items()), expected):
        assert gamma == pytest.approx(want, rel=0.05, abs=2e9)
    # a later edge is a lost phase: the first kick's step is negative in time, so positive gamma
    assert expected[0][1] != 0


def test_impulse_sensitivity_needs_matching_runs():
    with pytest.raises(block_fits.FitError):
        block_fits.impulse_sensitivity([{"phase": 0.0, "step": 0.0, "period": 1.0}], [], 1e-15)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(block_fits.FitError):
        block_fits.read_table(tmp_path / "absent.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 one\n")
    with pytest.raises(block_fits.FitError):
        block_fits.read_table(path)


def test_mean_period_of_the_edges_after_a_time():
    period = 400e-12
    times = [k * 5e-12 for k in range(4000)]
    # a slower start that the measure must leave out
    values = [math.sin(2 * math.pi * (t / period if t > 4e-9 else t / (1.2 * period))) for t in times]
    found = block_fits.mean_period(times, values, 4.5e-9)
    assert found == pytest.approx(period, rel=1e-4)


def test_mean_period_fails_with_too_few_edges():
    times = [k * 5e-12 for k in range(400)]
    values = [math.sin(2 * math.pi * t / 400e-12) for t in times]
    with pytest.raises(block_fits.FitError, match="rising edges"):
        block_fits.mean_period(times, values, 1.5e-9)
