import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import gate_pulses  # noqa: E402

SUPPLY = 1.8
PERIOD = 800e-12
STEP = 1e-12
EDGE = 40e-12
CASES = os.path.join(os.path.dirname(__file__), 'cases')


def trapezoid(time, start, width, top=SUPPLY):
    """A pulse of full width width at half its height, edges of EDGE."""
    rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((start + width + EDGE / 2 - time) / EDGE, 0, 1)
    return top * np.minimum(rise, fall)


def clock(time, cycles, first=2e-9, duty=0.5):
    wave = np.zeros_like(time)
    for cycle in range(cycles):
        wave += trapezoid(time, first + cycle * PERIOD, duty * PERIOD)
    return wave


def cleared_at_end(time):
    """The gate's clear, released at the start and pulled low by the reset near the end."""
    return SUPPLY * ((time > 0.05 * time[-1]) & (time < 0.95 * time[-1]))


def write_case(path, lanes, time, extra=None):
    if extra is None:
        extra = {gate_pulses.CLEAR: cleared_at_end(time)}
    names = ['time', 'v(vdd)', 'lane_period'] + list(gate_pulses.LANES) + list(extra)
    columns = [time, np.full_like(time, SUPPLY), np.full_like(time, PERIOD)]
    columns += [lanes[name] for name in gate_pulses.LANES] + list(extra.values())
    with open(path, 'w') as handle:
        handle.write(' '.join(names) + '\n')
        np.savetxt(handle, np.column_stack(columns), fmt='%.9e')


def write_powerup(folder, lanes=None, cycles=30):
    """A power-up file with the lanes held low and the clock running under them."""
    time = np.arange(0, 40e-9, STEP)
    if lanes is None:
        lanes = four_lanes(np.full_like(time, 0.02 * SUPPLY))
    write_case(folder / 'gate_powerup_test.txt', lanes, time, {gate_pulses.CLOCK: clock(time, cycles)})


def four_lanes(wave):
    return {name: wave for name in gate_pulses.LANES}


def run(folder, capsys):
    code = gate_pulses.main(['gate_pulses', str(folder)])
    return code, capsys.readouterr()


def figure(text):
    for line in text.splitlines():
        if line.startswith('min_pulse_ratio = '):
            return float(line.split('=')[1])
    raise AssertionError('no min_pulse_ratio printed')


def test_clean_clock_gives_its_duty():
    time = np.arange(0, 40e-9, STEP)
    pulses = gate_pulses.pulse_widths(time, clock(time, 40), SUPPLY)
    highs = [width for _, width, sign in pulses if sign > 0]
    lows = [width for _, width, sign in pulses if sign < 0]
    assert len(highs) == 40
    assert len(lows) == 39
    assert highs[0] / PERIOD == pytest.approx(0.5, rel=0.02)
    assert lows[0] / PERIOD == pytest.approx(0.5, rel=0.02)


def test_unequal_duty_is_read_as_high_and_low():
    time = np.arange(0, 20e-9, STEP)
    pulses = gate_pulses.pulse_widths(time, clock(time, 20, duty=0.6), SUPPLY)
    highs = [width for _, width, sign in pulses if sign > 0]
    lows = [width for _, width, sign in pulses if sign < 0]
    assert min(highs) / PERIOD == pytest.approx(0.6, rel=0.02)
    assert min(lows) / PERIOD == pytest.approx(0.4, rel=0.02)


def test_runt_below_half_supply_gives_zero(tmp_path, capsys):
    write_powerup(tmp_path)
    time = np.arange(0, 40e-9, STEP)
    wave = clock(time, 30) + trapezoid(time, 30e-9, 0.5 * PERIOD, top=0.4 * SUPPLY)
    write_case(tmp_path / 'gate_lanes_runt.txt', four_lanes(wave), time)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) < 0.01


def test_pulse_at_twelve_percent_is_counted():
    time = np.arange(0, 10e-9, STEP)
    wave = trapezoid(time, 2e-9, 0.5 * PERIOD, top=0.12 * SUPPLY)
    pulses = gate_pulses.pulse_widths(time, wave, SUPPLY)
    assert [(sign, width) for _, width, sign in pulses] == [(1, 0.0)]


def test_repeated_time_point_is_read_and_backward_time_fails():
    time = np.arange(0, 10e-9, STEP)
    wave = clock(time, 10)
    pulses = gate_pulses.pulse_widths(np.insert(time, 500, time[500]), np.insert(wave, 500, wave[500]), SUPPLY)
    assert min(width for _, width, _ in pulses) / PERIOD == pytest.approx(0.5, rel=0.02)
    with pytest.raises(gate_pulses.PulseError):
        gate_pulses.pulse_widths(time[::-1], wave, SUPPLY)


def test_pulse_at_eight_percent_is_not_a_pulse():
    time = np.arange(0, 10e-9, STEP)
    wave = trapezoid(time, 2e-9, 0.5 * PERIOD, top=0.08 * SUPPLY)
    assert gate_pulses.pulse_widths(time, wave, SUPPLY) == []


def test_dip_inside_a_high_pulse_is_a_narrow_low_pulse():
    time = np.arange(0, 10e-9, STEP)
    wave = trapezoid(time, 2e-9, 2 * PERIOD) - trapezoid(time, 2.5e-9, 0.1 * PERIOD)
    lows = [width for _, width, sign in gate_pulses.pulse_widths(time, wave, SUPPLY) if sign < 0]
    assert len(lows) == 1
    assert lows[0] / PERIOD == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize('order', [(0.2, 0.3), (0.3, 0.2)])
def test_narrowest_of_two_runts_in_either_order(tmp_path, capsys, order):
    write_powerup(tmp_path)
    time = np.arange(0, 40e-9, STEP)
    wave = clock(time, 30)
    wave += trapezoid(time, 30e-9, order[0] * PERIOD)
    wave += trapezoid(time, 34e-9, order[1] * PERIOD)
    write_case(tmp_path / 'gate_lanes_two.txt', four_lanes(wave), time)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == pytest.approx(0.2, rel=0.03)


def test_worst_lane_and_worst_file_decide(tmp_path, capsys):
    write_powerup(tmp_path)
    time = np.arange(0, 30e-9, STEP)
    lanes = four_lanes(clock(time, 30))
    write_case(tmp_path / 'gate_lanes_a.txt', lanes, time)
    lanes = dict(lanes)
    lanes['v(l270_0)'] = clock(time, 30, duty=0.35)
    write_case(tmp_path / 'gate_lanes_b.txt', lanes, time)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == pytest.approx(0.35, rel=0.03)


def test_idle_lane_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    time = np.arange(0, 30e-9, STEP)
    lanes = four_lanes(clock(time, 30))
    lanes = dict(lanes)
    lanes['v(l90_0)'] = np.zeros_like(time)
    write_case(tmp_path / 'gate_lanes_idle.txt', lanes, time)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_missing_files_fail(tmp_path, capsys):
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_garbled_file_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    text = open(os.path.join(CASES, 'gate_lanes_garbled.txt')).read()
    (tmp_path / 'gate_lanes_garbled.txt').write_text(text)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_missing_lane_column_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    (tmp_path / 'gate_lanes_short.txt').write_text('time v(vdd) lane_period v(l0_0)\n0 1.8 8e-10 0\n1e-12 1.8 8e-10 0\n')
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def smooth_pulse(time, start, width, edge=40e-12):
    """A pulse with raised-cosine edges, closer to a lane edge than a straight ramp."""
    def ease(x):
        return 0.5 - 0.5 * np.cos(np.pi * np.clip(x, 0, 1))
    return SUPPLY * np.minimum(ease((time - start + edge / 2) / edge), ease((start + width + edge / 2 - time) / edge))


@pytest.mark.parametrize('offset', np.linspace(0, 8e-12, 9))
def test_width_holds_at_an_8_ps_step(offset):
    # samples 8 ps apart, from any phase of the edge
    time = np.arange(0, 5e-9, 8e-12) + offset
    pulses = gate_pulses.pulse_widths(time, smooth_pulse(time, 1e-9, 0.49 * PERIOD), SUPPLY)
    assert [sign for _, _, sign in pulses] == [1]
    assert pulses[0][1] / PERIOD == pytest.approx(0.49, abs=2e-4)


def test_quiet_power_up_leaves_the_figure_to_the_lanes(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30, duty=0.47)), time)
    write_powerup(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == pytest.approx(0.47, rel=0.03)
    assert 'peak 0.0200 of the supply' in out.out


@pytest.mark.parametrize('lane', gate_pulses.LANES)
def test_lane_rising_while_held_gives_zero(tmp_path, capsys, lane):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    held = np.arange(0, 40e-9, STEP)
    lanes = four_lanes(np.zeros_like(held))
    lanes[lane] = trapezoid(held, 20e-9, 0.05 * PERIOD, top=0.15 * SUPPLY)
    write_powerup(tmp_path, lanes)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == 0.0


def test_lane_just_under_a_tenth_while_held_passes(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    held = np.arange(0, 40e-9, STEP)
    write_powerup(tmp_path, four_lanes(trapezoid(held, 20e-9, PERIOD, top=0.09 * SUPPLY)))
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == pytest.approx(0.5, rel=0.03)


def test_lane_stuck_high_while_held_gives_zero(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    held = np.arange(0, 40e-9, STEP)
    lanes = four_lanes(np.zeros_like(held))
    lanes['v(l0_0)'] = np.clip((held - 30e-9) / 1e-9, 0, 1) * SUPPLY
    write_powerup(tmp_path, lanes)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == 0.0


def test_power_up_with_eight_clock_pulses_passes(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    write_powerup(tmp_path, cycles=gate_pulses.HELD_CLOCK_PULSES)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert figure(out.out) == pytest.approx(0.5, rel=0.03)


def test_power_up_without_clock_fails(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    write_powerup(tmp_path, cycles=gate_pulses.HELD_CLOCK_PULSES - 1)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_power_up_without_clock_column_fails(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    write_case(tmp_path / 'gate_powerup_a.txt', four_lanes(np.zeros_like(time)), time, {})
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_missing_power_up_file_fails(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


def test_power_up_alone_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out


@pytest.mark.parametrize('clear', ['never_falls', 'never_rises', 'missing'])
def test_reset_that_never_reaches_the_clear_fails(tmp_path, capsys, clear):
    time = np.arange(0, 30e-9, STEP)
    extra = {'never_falls': {gate_pulses.CLEAR: np.full_like(time, SUPPLY)},
             'never_rises': {gate_pulses.CLEAR: np.zeros_like(time)},
             'missing': {}}[clear]
    write_case(tmp_path / 'gate_lanes_a.txt', four_lanes(clock(time, 30)), time, extra)
    write_powerup(tmp_path)
    code, out = run(tmp_path, capsys)
    assert code != 0
    assert 'min_pulse_ratio' not in out.out
