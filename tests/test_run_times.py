"""Tests of the run-time table that CI prints."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import run_times  # noqa: E402

CASES = ROOT / "tests" / "cases"
FOLDER = CASES / "run_times" / "signoff"


def by_place(runs):
    return {(run["part"], run["bench"], run["point"]): run for run in runs}


def test_times_of_each_run():
    runs = by_place(run_times.collect(FOLDER))
    assert set(runs) == {("spec", "vco", "tt"), ("spec", "vco", "slow"), ("spec", "loop", "tt"),
                         ("spec", "gate", "tt_temp=-40_vdd=1.71"), ("fault gate_latch_level", "gate", "tt")}
    assert runs["spec", "vco", "tt"]["cpu_s"] == 240.0
    assert runs["spec", "vco", "tt"]["wall_s"] == 250.5
    assert runs["spec", "loop", "tt"]["cpu_s"] == 720.0
    assert runs["spec", "loop", "tt"]["wall_s"] == 400.0


def test_last_printed_time_counts():
    runs = by_place(run_times.collect(FOLDER))
    assert runs["spec", "vco", "slow"]["cpu_s"] == 300.0
    assert runs["spec", "vco", "slow"]["wall_s"] == 330.0


def test_run_without_times_is_counted_as_such():
    runs = run_times.collect(FOLDER)
    assert by_place(runs)["spec", "gate", "tt_temp=-40_vdd=1.71"]["cpu_s"] is None
    totals = run_times.bench_totals(runs)
    assert totals["signoff", "spec", "gate"] == (1, 0.0, 0.0, 1)
    assert totals["signoff", "spec", "vco"] == (2, 540.0, 580.5, 0)
    assert totals["signoff", "fault gate_latch_level", "gate"] == (1, 60.0, 900.0, 0)


def test_longest_runs_in_either_order():
    runs = run_times.collect(FOLDER)
    assert [run["wall_s"] for run in run_times.longest(runs)] == [900.0, 400.0, 330.0]
    assert [run["wall_s"] for run in run_times.longest(list(reversed(runs)))] == [900.0, 400.0, 330.0]


def test_table_totals():
    text = run_times.table(run_times.collect(FOLDER))
    assert "bench runs: 5, 22.0 CPU-minutes printed by the runs themselves, 1 runs printed no times" in text
    assert "longest bench runs: gate tt fault gate_latch_level 900 s wall" in text


def test_garbled_time_fails():
    with pytest.raises(run_times.RunTimeError, match="not a number"):
        run_times.collect(CASES / "run_times_garbled")


def test_negative_time_fails():
    with pytest.raises(run_times.RunTimeError, match="not a time"):
        run_times.read_times("cpu_s = -3\n", "case")


def test_folder_without_report_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no report.json"):
        run_times.collect(tmp_path)


def test_folder_without_runs_fails():
    with pytest.raises(run_times.RunTimeError, match="no bench run"):
        run_times.collect(CASES / "run_times_empty")


def test_no_folder_given_fails():
    with pytest.raises(run_times.RunTimeError, match="usage"):
        run_times.main([])
