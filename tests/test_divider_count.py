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
    # period k to k+1 holds word k, the first two are settling
    return [25, 25] + WORDS[2:] + [25]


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
