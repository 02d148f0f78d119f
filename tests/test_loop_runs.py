import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from loop_runs import (RunError, latency_of, oscillator_at, period_moduli, place_reference, value_at,  # noqa: E402
                       pump_signs, T_REF)

CODES = [9, 10, 8, 11, 9, 7, 12, 10, 9, 8, 11, 10]


def test_latency_found_in_both_orders():
    # cycle ending at edge k + 1 takes the code read after edge k + 1 - latency
    one = [16 + c for c in CODES]
    two = [25] + [16 + c for c in CODES]
    assert latency_of(one, CODES) == (1, 0)
    assert latency_of(two, CODES) == (2, 0)


def test_wrong_counts_are_counted():
    two = [25] + [16 + c for c in CODES]
    two[5] += 1
    latency, wrong = latency_of(two, CODES)
    assert (latency, wrong) == (2, 1)
    with pytest.raises(RunError):
        latency_of(two[:4], CODES[:4])


def test_period_moduli_reads_whole_cycles():
    f = 2.56e9
    edges = [0.0]
    for n in (25, 26, 24, 27):
        edges.append(edges[-1] + n / f)
    assert period_moduli(edges, [f] * 4) == [25, 26, 24, 27]
    edges[2] += 0.4 / f
    with pytest.raises(RunError):
        period_moduli(edges, [f] * 4)


def test_oscillator_table_is_linear_and_held():
    table = [(0.45, 2.50e9), (0.825, 2.56e9), (1.2, 2.60e9)]
    assert oscillator_at(table, 0.6375) == pytest.approx(2.53e9)
    assert oscillator_at(table, 0.1) == 2.50e9
    assert oscillator_at(table, 1.5) == 2.60e9


def test_reference_placed_ahead_of_the_divider():
    ref = [0.5e-9 + k * T_REF for k in range(6)]
    div = [1.7e-9 + k * T_REF for k in range(6)]
    delay, target, chosen = place_reference(ref, div, 200e-12, 0.0)
    assert chosen == pytest.approx(div[3])
    assert target == pytest.approx(div[3] - 200e-12)
    assert (ref[0] + delay - target) % T_REF == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(RunError):
        place_reference(ref, [1e-9], 200e-12, 0.0)


def pump_waveform(steps):
    """Filter input stepping by each cycle's charge 1 ns after its reference edge."""
    times, values, level = [0.0], [0.8], 0.8
    for k, step in enumerate(steps):
        t = (k + 1) * T_REF + 1e-9
        times += [t - 1e-12, t]
        values += [level, level + step]
        level += step
    times.append((len(steps) + 2) * T_REF)
    values.append(level)
    return {"time": times, "v(xpll.xcore.cp_out)": values}


def test_pump_sign_follows_the_edge_difference():
    ref = [(k + 1) * T_REF for k in range(4)]
    late = [t + d for t, d in zip(ref, (150e-12, -120e-12, 90e-12, -200e-12))]
    right = pump_waveform([1.5e-3, -1.2e-3, 0.9e-3, -2e-3])
    wrong = pump_waveform([-1.5e-3, 1.2e-3, -0.9e-3, 2e-3])
    assert pump_signs(right, ref, late)[1:3] == (0, 4)
    assert pump_signs(right, ref, late)[3] == pytest.approx(0.0, abs=1e-15)
    assert pump_signs(wrong, ref, late)[1:3] == (4, 4)


def test_pump_sign_is_judged_from_the_cycles_own_zero():
    # charge zero at a lead of 60 ps; 80 ps lies inside the threshold and is not judged
    leads = (150e-12, 20e-12, 80e-12, -40e-12, 250e-12)
    ref = [(k + 1) * T_REF for k in range(len(leads))]
    late = [t + d for t, d in zip(ref, leads)]
    steps = [10.0 * (d - 60e-12) * 1e9 * 1e-3 for d in leads]
    diffs, errors, judged, zero = pump_signs(pump_waveform(steps), ref, late)
    assert zero == pytest.approx(60e-12, abs=0.5e-12)
    assert (errors, judged) == (0, 4)
    # the same cycles in the other order
    back = [(k + 1) * T_REF + d for k, d in enumerate(reversed(leads))]
    assert pump_signs(pump_waveform(list(reversed(steps))), ref, back)[1:3] == (0, 4)
    # a cycle that steps the wrong way is counted
    steps[3] = -steps[3]
    assert pump_signs(pump_waveform(steps), ref, late)[1] >= 1


def test_pump_sign_needs_three_cycles_and_a_spread():
    ref = [(k + 1) * T_REF for k in range(2)]
    with pytest.raises(RunError):
        pump_signs(pump_waveform([1e-3, -1e-3]), ref, [t + 100e-12 for t in ref])
    ref = [(k + 1) * T_REF for k in range(4)]
    with pytest.raises(RunError):
        pump_signs(pump_waveform([1e-3] * 4), ref, [t + 100e-12 for t in ref])


# Settling run: stop times and the phase-step record

from loop_runs import plateau_after, step_response  # noqa: E402


def test_stops_fall_in_the_low_plateau():
    delay = 3.2e-9
    for when in (0.0, 1e-6, 1.00754e-6, 2.5e-6 + 7e-9):
        stop = plateau_after(when, delay)
        assert stop >= when
        assert stop - when <= T_REF
        assert ((stop - delay) % T_REF) == pytest.approx(0.75 * T_REF, abs=1e-15)


def test_step_response_is_taken_from_its_baseline():
    times = [k * T_REF for k in range(300)]
    step_at = 200 * T_REF - 1e-9
    errors = [40e-12 + (0 if t < step_at else -200e-12 * math.exp(-(t - step_at) / 1e-6)) for t in times]
    rows = step_response(times, errors, step_at)
    assert rows[0][0] == pytest.approx(1e-9)
    assert rows[0][1] == pytest.approx(-200e-12 * math.exp(-1e-3), rel=1e-6)
    assert rows[-1][1] < 0
    with pytest.raises(RunError):
        # too few cycles ahead of the step for a baseline
        step_response(times, errors, 10 * T_REF)


# Oscillator frequency by the oscillator bench's method

from loop_runs import settled_point  # noqa: E402


def oscillator_columns(frequency, vctrl, stop=36e-9, growing=False):
    dt = 4e-12
    times = [k * dt for k in range(int(stop / dt))]
    swing = [0.4 * (0.2 + t / stop if growing else 1.0) for t in times]
    return {"time": times,
            "v(outp)": [0.9 + a * math.sin(2 * math.pi * frequency * t) for a, t in zip(swing, times)],
            "v(outn)": [0.9 - a * math.sin(2 * math.pi * frequency * t) for a, t in zip(swing, times)],
            "v(vctrl)": [vctrl + (0.1 if t < 18e-9 else 0.0) for t in times]}


def test_settled_point_reads_frequency_and_vctrl():
    vctrl, frequency = settled_point(oscillator_columns(2.56e9, 0.825), 18e-9)
    assert frequency == pytest.approx(2.56e9, rel=1e-4)
    # only the timed cycles count, not the start
    assert vctrl == pytest.approx(0.825, abs=1e-6)
    _, lower = settled_point(oscillator_columns(1.28e9, 0.825, stop=60e-9), 18e-9)
    assert lower == pytest.approx(1.28e9, rel=1e-4)


def test_settled_point_fails_while_the_swing_grows():
    import osc_measure
    with pytest.raises(osc_measure.OscMeasureError):
        settled_point(oscillator_columns(2.56e9, 0.825, growing=True), 18e-9)


def test_pump_sign_is_read_past_the_filter_drift():
    ref = [(k + 1) * T_REF for k in range(4)]
    late = [t + d for t, d in zip(ref, (150e-12, -120e-12, 90e-12, -200e-12))]
    right = pump_waveform([1.5e-3, -1.2e-3, 0.9e-3, -2e-3])
    # a falling drift of 0.5 mV/ns would make every raw step over 5 ns negative
    right["v(xpll.xcore.cp_out)"] = [v - 0.5e6 * t for v, t in zip(right["v(xpll.xcore.cp_out)"], right["time"])]
    dense = {"time": [], "v(xpll.xcore.cp_out)": []}
    for k in range(600):
        t = k * 0.1e-9
        dense["time"].append(t)
        dense["v(xpll.xcore.cp_out)"].append(value_at(right["time"], right["v(xpll.xcore.cp_out)"], t))
    assert pump_signs(dense, ref, late)[1:3] == (0, 4)


# Starting vctrl from the fitted table

from loop_runs import lock_vctrl  # noqa: E402


def test_lock_vctrl_inverts_the_table():
    table = [(0.45, 2.50e9), (0.75, 2.53e9), (0.825, 2.545e9), (0.90, 2.56e9), (1.2, 2.60e9)]
    assert lock_vctrl(table, 2.5525e9) == pytest.approx(0.8625)
    assert lock_vctrl(table, 2.58e9) == pytest.approx(1.05)
    for v in (0.5, 0.8, 1.1):
        assert lock_vctrl(table, oscillator_at(table, v)) == pytest.approx(v)


def test_lock_vctrl_fails_outside_or_on_a_falling_table():
    table = [(0.45, 2.50e9), (0.825, 2.545e9), (1.2, 2.60e9)]
    with pytest.raises(RunError):
        lock_vctrl(table, 2.61e9)
    with pytest.raises(RunError):
        lock_vctrl(table, 2.49e9)
    with pytest.raises(RunError):
        lock_vctrl([(0.45, 2.55e9), (0.825, 2.545e9), (1.2, 2.60e9)], 2.58e9)


def test_step_baseline_is_the_lock_window():
    # a tail still falling 200 ps before the lock window must not enter the baseline
    times = [k * T_REF for k in range(300)]
    step_at = 200 * T_REF - 1e-9
    errors = [40e-12 + (200e-12 if t < step_at - 40 * T_REF else 0.0) for t in times]
    rows = step_response(times, errors, step_at)
    assert rows[0][1] == pytest.approx(0.0, abs=1e-18)
    older = step_response(times, errors, step_at, before=1e-6)
    assert older[0][1] < -100e-12


# Reference placed in a running transistor session

from loop_runs import next_divider_edge, source_delay  # noqa: E402


def divider_columns(moduli, codes, frequency=2.56e9, vdd=1.8, stop=None):
    """Oscillator at frequency, divider edges after the given counts, p set 1 ns after each edge."""
    edges = [6e-9]
    for n in moduli:
        edges.append(edges[-1] + n / frequency)
    stop = stop or edges[-1] + 3e-9
    dt = 10e-12
    columns = {name: [] for name in ("time", "v(xpll.outp)", "v(xpll.outn)", "v(divclk)",
                                     "v(p0)", "v(p1)", "v(p2)", "v(p3)")}
    for k in range(int(stop / dt)):
        t = k * dt
        phase = math.sin(2 * math.pi * frequency * t)
        columns["time"].append(t)
        columns["v(xpll.outp)"].append(0.9 + 0.4 * phase)
        columns["v(xpll.outn)"].append(0.9 - 0.4 * phase)
        high = any(e <= t < e + 2e-9 for e in edges)
        columns["v(divclk)"].append(vdd if high else 0.0)
        passed = [i for i, e in enumerate(edges) if e + 1e-9 <= t]
        code = codes[passed[-1]] if passed else 0
        for bit in range(4):
            columns["v(p%d)" % bit].append(vdd if (code >> bit) & 1 else 0.0)
    return columns, edges


def test_next_edge_counts_the_code_two_edges_back():
    # the cycle after edge k counts 16 plus the code read after edge k - 1, so the last two
    # codes are unequal in both orders here
    for codes, expected in (([10, 9, 10, 9, 11, 8], 27), ([10, 9, 10, 11, 8, 11], 24)):
        columns, edges = divider_columns([25, 26, 25, 26, 25], codes)
        last, predicted = next_divider_edge(columns, 1.8, columns["time"][-1])
        assert last == pytest.approx(edges[-1], abs=10e-12)
        assert predicted - last == pytest.approx(expected / 2.56e9, rel=1e-6)


def test_next_edge_waits_for_the_code_to_settle():
    columns, edges = divider_columns([25, 26, 25], [9, 10, 9, 10])
    # the last edge's p is not read yet 1 ns after it, so the edge before is the last one
    last, _ = next_divider_edge(columns, 1.8, edges[-1] + 1e-9)
    assert last == pytest.approx(edges[-2], abs=10e-12)
    assert next_divider_edge(columns, 1.8, edges[1] + 1e-9) is None


def test_source_delay_lands_the_edge_on_its_target():
    receiver = 0.45e-9
    ref = [receiver + k * T_REF for k in range(4)]
    delay = source_delay(ref, 38.5e-9)
    assert delay + receiver == pytest.approx(38.5e-9)
    with pytest.raises(RunError):
        source_delay([], 38.5e-9)


# Decks of benches/loop, filled for the run

import loop_runs  # noqa: E402
from loop_runs import fill, first_cycle_phase, rate_moduli, settle_figures, tran_line  # noqa: E402

TEMPLATE = """* test deck
.include header.spice
.include cells.spice
.param alpha=1
.param beta=2
.model m d_cosim(sim_args=["rtl/x.vvp" "+delay_ps=100" "+edges=16"])
.control
tran 5p 60n 0 1n
shell sh $ROOT/benches/run_time.sh
.endc
.end
"""


def template_folder(tmp_path, text=TEMPLATE):
    (tmp_path / "t.spice").write_text(text)
    return tmp_path


def test_fill_sets_params_plusargs_includes_and_stop(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = fill("t", {"alpha": "0.5", "beta": "3e-9"}, stop=2e-6, plusargs={"delay_ps": "336.457"},
                folder=template_folder(tmp_path))
    lines = text.splitlines()
    assert ".param alpha=0.5" in lines and ".param beta=3e-9" in lines
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert '"+delay_ps=336.457" "+edges=16"' in text
    assert "tran 5p 2e-06 0 1n" in lines
    assert "$ROOT" not in text and str(loop_runs.ROOT) + "/benches/run_time.sh" in text


def test_fill_for_a_session_leaves_out_the_control_section(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = fill("t", {}, interactive=True, folder=template_folder(tmp_path))
    assert ".control" not in text and "tran" not in text and text.rstrip().endswith(".end")


@pytest.mark.parametrize("params, plusargs", [({"gamma": "1"}, None), ({}, {"high_ps": "3125"})])
def test_fill_fails_on_a_setting_the_deck_lacks(tmp_path, monkeypatch, params, plusargs):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(RunError):
        fill("t", params, plusargs=plusargs, folder=template_folder(tmp_path))


def test_fill_fails_without_the_run_includes_or_with_two_control_sections(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(RunError):
        fill("t", {}, folder=template_folder(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    twice = TEMPLATE.replace(".end\n", ".control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(RunError):
        fill("t", {}, interactive=True, folder=template_folder(tmp_path, twice))


def test_the_loop_decks_fill(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    table = [(0.45, 2.497e9), (0.75, 2.536e9), (0.825, 2.5475e9), (0.9, 2.559e9), (1.2, 2.598e9)]
    text = loop_runs.settling_deck(table, 692.4e-15, 336.457e-12, 0.825, 7.3e-10, 2.8e-8, 1e-6)
    assert ".param f_p4=2.59800000e+09" in text and ".param enable_at=2.8e-08" in text
    assert '"+delay_ps=336.457"' in text and "tran 5p 1e-06 0 1n" in text
    text = loop_runs.transistor_deck(6, 0.9, 0.0, 1.0, 45e-9, preset_until=20e-9)
    assert [".param band%d=%d" % (k, b) for k, b in enumerate((0, 1, 1, 0))] == \
        [line for line in text.splitlines() if line.startswith(".param band")]
    assert ".param preset_on=1" in text and "tran 2p 4.5e-08 0 8p" in text
    with pytest.raises(RunError):
        loop_runs.settling_deck(table[:4], 692.4e-15, 336.457e-12, 0.825, 0.0, 1.0, 60e-9)


def test_session_tran_comes_from_the_deck():
    assert tran_line("settle", 1.3e-5) == "tran 5p 1.3e-05 0 1n"
    assert tran_line("cycles", 1e-6) == "tran 2p 1e-06 0 8p"
    with pytest.raises(RunError):
        tran_line("no_such_deck", 1e-6)


def test_first_divider_edge_lands_where_divider_behav_put_it():
    # 2.5 GHz: the first oscillator edge after 1.06 ns is the one at 3.5 cycles, 1.4 ns
    assert first_cycle_phase(2.5e9, 1) == pytest.approx(360 * (0.5 - 1.4e-9 * 2.5e9 / 25))
    assert first_cycle_phase(2.5e9, 16) == pytest.approx(360 * ((0.5 - 1.4e-9 * 2.5e9 * 16 / 25) % 1))
    # 2.6 GHz puts that edge at 3.5 cycles too, but sooner
    assert first_cycle_phase(2.6e9, 1) == pytest.approx(360 * (0.5 - 3.5 / 25))
    with pytest.raises(RunError):
        first_cycle_phase(0.0)


def settle_columns(moduli, frequency=2.56e9, vdd=1.8, lead=50e-12, latency=2, modulus_shift=0, wrong_code=None):
    """A settling run at a fixed frequency: divider edges after the given counts, p read 1 ns
    after each edge, the rate's modulus switched 0.3 ns before each edge, references lead ahead."""
    edges = [5e-9]
    for n in moduli:
        edges.append(edges[-1] + n / frequency)
    codes = [n - 16 for n in moduli[latency - 1:]] + [9] * latency
    if wrong_code is not None:
        codes[wrong_code] += 1
    dt = 50e-12
    columns = {name: [] for name in ["time"] + loop_runs.SETTLE_VECTORS}
    for k in range(int((edges[-1] + 3e-9) / dt)):
        t = k * dt
        passed = [i for i, e in enumerate(edges) if e + 1e-9 <= t]
        code = codes[passed[-1]] if passed else 9
        started = [i for i, e in enumerate(edges) if e - 0.3e-9 <= t]
        rate = moduli[started[-1]] if started and started[-1] < len(moduli) else 25
        columns["time"].append(t)
        columns["v(divclk)"].append(vdd if any(e <= t < e + 2e-9 for e in edges) else 0.0)
        columns["v(refclk)"].append(vdd if any(e - lead <= t < e - lead + 2e-9 for e in edges) else 0.0)
        columns["v(vctrl)"].append(0.9)
        columns["v(modulus)"].append(rate + modulus_shift)
        for bit in range(4):
            columns["v(p%d)" % bit].append(vdd if (code >> bit) & 1 else 0.0)
    return columns, edges


SETTLE_MODULI = [25, 26, 24, 27, 25, 26, 25, 24, 26, 25] * 4


def test_settle_figures_read_the_divider_and_its_rate():
    columns, edges = settle_columns(SETTLE_MODULI)
    result = settle_figures(columns, [(0.45, 2.555e9), (0.9, 2.56e9), (1.2, 2.565e9)], 0.0, 1.8)
    assert result["latency"] == 2
    assert result["div_used"] == pytest.approx(edges[1:], abs=50e-12)
    assert rate_moduli(columns, edges) == SETTLE_MODULI
    columns, _ = settle_columns(SETTLE_MODULI, latency=1)
    assert settle_figures(columns, [(0.45, 2.555e9), (1.2, 2.565e9)], 0.0, 1.8)["latency"] == 1


def test_settle_figures_fail_when_the_rate_counts_another_modulus():
    table = [(0.45, 2.555e9), (0.9, 2.56e9), (1.2, 2.565e9)]
    columns, _ = settle_columns(SETTLE_MODULI, modulus_shift=1)
    with pytest.raises(RunError, match="modulus of their rate"):
        settle_figures(columns, table, 0.0, 1.8)
    columns, _ = settle_columns(SETTLE_MODULI, wrong_code=12)
    with pytest.raises(RunError, match="against p"):
        settle_figures(columns, table, 0.0, 1.8)


def test_rate_modulus_between_whole_values_fails():
    columns, edges = settle_columns(SETTLE_MODULI[:12])
    columns["v(modulus)"] = [v + 0.3 for v in columns["v(modulus)"]]
    with pytest.raises(RunError, match="between whole values"):
        rate_moduli(columns, edges)


# Transistor cycles beside the settling run

from concurrent.futures import Future  # noqa: E402


class StubSession:
    def __init__(self):
        self.closed = 0

    def close(self):
        self.closed += 1


def decided(form, reached=30.2e-9):
    future = Future()
    future.set_result({"form": form, "reached": reached, "projected": 1e5})
    return future


def test_cycles_start_from_the_probe_with_the_fixed_lead(monkeypatch):
    calls = []

    def finish(session, folder, lead, vdd, reached):
        calls.append((lead, reached))
        return 35.5e-9, 38.5e-9

    monkeypatch.setattr(loop_runs, "finish_transistors", finish)
    session = StubSession()
    placed = loop_runs.place_transistors(session, "/run", loop_runs.TRANSISTOR_LEAD, 1.8, decided("two_run"))
    assert placed == (35.5e-9, 38.5e-9)
    assert calls == [(100e-12, 30.2e-9)] and session.closed == 1


def test_cycles_are_left_to_the_whole_run(monkeypatch):
    monkeypatch.setattr(loop_runs, "finish_transistors", lambda *args: pytest.fail("cycles ran"))
    session = StubSession()
    assert loop_runs.place_transistors(session, "/run", 100e-12, 1.8, decided("full")) is None
    assert session.closed == 0


def test_cycles_fail_with_the_probe():
    failed = Future()
    failed.set_exception(loop_runs.RunError("probe log lacks its analysis time"))
    with pytest.raises(loop_runs.RunError):
        loop_runs.place_transistors(StubSession(), "/run", 100e-12, 1.8, failed)


class RecordingSession:
    def __init__(self):
        self.stops = []

    def command(self, *lines):
        return ""

    def run_to(self, stop, tran):
        self.stops.append(stop)
        return stop


def test_cycles_stop_once_the_last_pump_step_is_read(monkeypatch):
    monkeypatch.setattr(loop_runs.spice_run, "read_columns", lambda *args: {})
    monkeypatch.setattr(loop_runs, "next_divider_edge", lambda columns, vdd, reached: (38e-9, 48e-9))
    monkeypatch.setattr(loop_runs, "edges_of", lambda *args, **kwargs: [5.3e-9, 15.3e-9, 25.3e-9])
    session = RecordingSession()
    enable_at, target = loop_runs.finish_transistors(session, "/run", 100e-12, 1.8, 30.2e-9)
    assert target == pytest.approx(47.9e-9) and enable_at == pytest.approx(44.9e-9)
    stop = session.stops[-1]
    assert stop == pytest.approx(target + 9 * T_REF + 5e-9)

    # a run that ends there reads the pump step of every one of the ten cycles
    cycles = loop_runs.TRANSISTOR_CYCLES
    leads = [(100e-12 if k % 2 else -100e-12) for k in range(cycles)]
    ref = [target + k * T_REF for k in range(cycles)]
    steps = [10.0 * d * 1e9 * 1e-3 for d in leads]
    waveform = {"time": [], "v(xpll.xcore.cp_out)": []}
    level, k, t = 0.8, 0, 0.0
    while t <= stop:
        while k < cycles and t >= ref[k] + 1e-9:
            level += steps[k]
            k += 1
        waveform["time"].append(t)
        waveform["v(xpll.xcore.cp_out)"].append(level)
        t += 0.1e-9
    diffs, errors, judged, _ = pump_signs(waveform, ref, [r + d for r, d in zip(ref, leads)])
    assert (len(diffs), errors, judged) == (cycles, 0, cycles)
    # half a nanosecond less leaves the last cycle unread
    short = {name: [v for v, t in zip(values, waveform["time"]) if t <= stop - 0.6e-9]
             for name, values in waveform.items()}
    assert pump_signs(short, ref, [r + d for r, d in zip(ref, leads)])[2] == cycles - 1
