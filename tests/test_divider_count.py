import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "divider.spice"
WORDS = [25, 25, 25, 23, 23, 24, 24, 25, 25, 26, 26, 27, 27, 28, 28, 29, 29, 25, 27, 23, 29, 26, 24, 28]
FIN = 2.625e9


def count_block():
    # the bench's own count check, run here on a drawn output
    text = BENCH.read_text()
    start = text.index("  * count check")
    end = text.index("  let errors[pass] = nerr")
    return text[start:end]


def pwl_out(periods, width_cycles=12.0, edge=20e-12):
    tin = 1 / FIN
    points = [(0.0, 0.0)]
    rise = 2e-9
    for period in periods:
        fall = rise + width_cycles * tin
        points += [(rise, 0.0), (rise + edge, 1.8), (fall, 1.8), (fall + edge, 0.0)]
        rise += period * tin
    return " ".join("%.6e %.3f" % point for point in points), rise + 2e-9


def run_count(tmp_path, periods, constant=False):
    if constant:
        source, stop = "vout out 0 0", 300e-9
    else:
        pwl, stop = pwl_out(periods)
        source = "vout out 0 pwl(%s)" % pwl
    words = " ".join(str(word) for word in WORDS)
    deck = "\n".join([
        "count check on a drawn divider output",
        "vddd vddd 0 1.8",
        source,
        "rout out 0 1meg",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "let f = %g" % FIN,
        "let nwords = 24",
        "let words = vector(24)",
        "compose words values %s" % words,
        "let errors = vector(1)",
        "let pass = 0",
        "tran 5p %g" % stop,
        "let vhalf = 0.5*v(vddd)[0]",
        count_block(),
        "  let errors[pass] = nerr",
        'echo "nerr = $&nerr"',
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "count.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^nerr = (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[-1]), result.stdout


def expected_periods():
    # the period from edge k to k + 1 holds word k + 1
    return WORDS[2:] + [25]


def test_right_counts_give_no_error(tmp_path):
    nerr, _ = run_count(tmp_path, expected_periods())
    assert nerr == 0


def test_one_lost_swallow_is_one_error(tmp_path):
    periods = expected_periods()
    periods[4] -= 1
    nerr, log = run_count(tmp_path, periods)
    assert nerr == 1
    assert "edge 5" in log


def test_swallow_moved_to_the_next_period_is_two_errors(tmp_path):
    periods = expected_periods()
    periods[18] -= 1
    periods[19] += 1
    nerr, _ = run_count(tmp_path, periods)
    assert nerr == 2


def test_doubled_periods_all_fail(tmp_path):
    nerr, _ = run_count(tmp_path, [2 * period for period in expected_periods()])
    assert nerr == 22


def test_missing_output_fails_every_period(tmp_path):
    nerr, _ = run_count(tmp_path, [], constant=True)
    assert nerr == 22


def test_bench_without_count_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "no count check here")
    with pytest.raises(ValueError):
        count_block()


def delay_block():
    text = BENCH.read_text()
    start = text.index("  if pass = 1")
    end = text.index("    let supply_current_ma = abs(idiv)*1e3\n  end\n") + len("    let supply_current_ma = abs(idiv)*1e3\n  end\n")
    return text[start:end]


def edges_pwl(rises, falls, low, high, stop, edge=20e-12):
    events = sorted([(t, high) for t in rises] + [(t, low) for t in falls])
    points = [(0.0, low if not events or events[0][1] == high else high)]
    for time, level in events:
        points += [(time, points[-1][1]), (time + edge, level)]
    points.append((stop, points[-1][1]))
    return "pwl(%s)" % " ".join("%.6e %.3f" % point for point in points)


def run_delay(tmp_path, stages, clock_missing=False, pacer="1"):
    # stages: first cell, second cell, converter and flip-flop with the buffer, in seconds
    first, second, converter, flop = stages
    tin = 1 / FIN
    stop = 80e-9
    count = int(stop / tin) + 2
    edge = 10e-12
    q1_rises = [2 * n * tin + first for n in range(count // 2)]
    q1_falls = [(2 * n + 1) * tin + first for n in range(count // 2)]
    q2_rises = [4 * n * tin + first + second for n in range(count // 4)]
    q2_falls = [(4 * n + 2) * tin + first + second for n in range(count // 4)]
    clk_rises = [t + converter for t in q2_rises]
    clk_falls = [t + converter for t in q2_falls]
    out_rises = [t + flop for t in clk_falls[::2]]
    out_falls = [t + 4 * tin for t in out_rises]
    keep = lambda times: [t for t in times if t < stop - 1e-9]
    clock = "vclk clk3 0 0.9" if clock_missing else "vclk clk3 0 %s" % edges_pwl(keep(clk_rises), keep(clk_falls), 0, 1.8, stop, edge)
    deck = "\n".join([
        "delay walk on drawn divider edges",
        "vddd vddd 0 1.8",
        "rdd vddd 0 1k",
        "vinp inp 0 sin(0 0.3 %g 0 0 0)" % FIN,
        "vinn inn 0 sin(0 0.3 %g 0 0 180)" % FIN,
        "vout out 0 %s" % edges_pwl(keep(out_rises), keep(out_falls), 0, 1.8, stop, edge),
        "venv env 0 %s" % pacer,
        ".subckt stages",
        "vq1p q1p 0 %s" % edges_pwl(keep(q1_rises), keep(q1_falls), 0.5, 1.3, stop, edge),
        "vq1n q1n 0 0.9",
        "vq2p q2p 0 %s" % edges_pwl(keep(q2_rises), keep(q2_falls), 0.5, 1.3, stop, edge),
        "vq2n q2n 0 0.9",
        clock,
        "rq1 q1p 0 1meg",
        "rq2 q2p 0 1meg",
        "rclk clk3 0 1meg",
        ".ends stages",
        "xdiv stages",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "let tin = %g" % tin,
        "let tstop = %g" % stop,
        "let delays = vector(7)",
        "let valid = 1",
        "let supply_current_ma = 0",
        "let pass = 1",
        "tran 2p %g" % stop,
        "let vhalf = 0.5*v(vddd)[0]",
        "let dq1 = v(xdiv.q1p) - v(xdiv.q1n)",
        "let dq2 = v(xdiv.q2p) - v(xdiv.q2n)",
        "let din = v(inp) - v(inn)",
        delay_block(),
        "let worst = vecmax(delays)",
        "let best = vecmin(delays)",
        'echo "valid = $&valid"',
        'echo "worst = $&worst"',
        'echo "best = $&best"',
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "delay.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"^(valid|worst|best) = (\S+)", result.stdout, re.M))
    assert result.returncode == 0 and len(values) == 3, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_delay_walk_adds_the_stages(tmp_path):
    values = run_delay(tmp_path, (60e-12, 70e-12, 250e-12, 300e-12))
    assert values["valid"] == 1
    # each drawn edge crosses half way 5 ps after it starts
    assert values["best"] == pytest.approx(685, abs=2)
    assert values["worst"] == pytest.approx(685, abs=2)


def test_delay_walk_follows_a_longer_converter(tmp_path):
    values = run_delay(tmp_path, (60e-12, 70e-12, 500e-12, 300e-12))
    assert values["valid"] == 1
    assert values["best"] == pytest.approx(935, abs=2)


def test_delay_walk_without_clock_is_invalid(tmp_path):
    values = run_delay(tmp_path, (60e-12, 70e-12, 250e-12, 300e-12), clock_missing=True)
    assert values["valid"] == 0


def test_delay_walk_outside_the_pacer_window_is_invalid(tmp_path):
    values = run_delay(tmp_path, (60e-12, 70e-12, 250e-12, 300e-12), pacer="0")
    assert values["valid"] == 0


def test_one_walk_past_the_pacer_window_is_invalid(tmp_path):
    # the window holds the first walks and closes at 30 ns, before the last
    values = run_delay(tmp_path, (60e-12, 70e-12, 250e-12, 300e-12), pacer="pwl(0 1 30n 1 30.01n 0)")
    assert values["valid"] == 0
