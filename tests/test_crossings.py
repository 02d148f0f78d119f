import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", RUNNER)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

FIGURES = "divider slow temp=-40.0 vdd=1.71: count_errors=3, f_in_ghz=2.625, delay_ps=412.5"
MET = "row divider_counts, met on the schematic: 0 cycles (at most 0) at slow temp=-40.0 vdd=1.71"
MISSED = "row divider_counts, missed on the schematic: 3 cycles (at most 0) at slow temp=-40.0 vdd=1.71"
CRASH = ("divider slow temp=-40.0 vdd=1.71: ngspice: Error: unknown parameter (w), "
         "Simulation interrupted due to error! and 1 more; see run.log")
NOT_MEASURED = "row divider_counts, not measured: 1 of 1 runs gave no value: at slow temp=-40.0 vdd=1.71"
TAIL = "Not a sign-off. Schematic of divider; runs in build/crossings/divider_slow_cold/spec"


def text(*lines):
    return "\n".join(lines) + "\n"


# runs that finished

def test_met_run_keeps_figures_and_rows():
    record = crossings.parse("divider", text(FIGURES, MET, TAIL), 0)
    assert not record["crashed"]
    assert record["runs"] == [{"where": "slow temp=-40.0 vdd=1.71", "not_printed": 0,
                               "figures": {"count_errors": 3.0, "f_in_ghz": 2.625, "delay_ps": 412.5}}]
    assert [(row["row"], row["status"]) for row in record["rows"]] == [("divider_counts", "met")]


def test_missed_row_is_recorded_not_a_crash():
    record = crossings.parse("divider", text(FIGURES, MISSED, TAIL), 1)
    assert not record["crashed"]
    assert record["rows"][0]["status"] == "missed"
    assert record["rows"][0]["detail"] == "on the schematic: 3 cycles (at most 0) at slow temp=-40.0 vdd=1.71"


def test_shortened_lines_of_two_runs():
    output = text("divider slow_low_rc: count_errors=3, delay_ps=412.5 and 2 more",
                  "divider slow_low_rc temp=-40 vdd=1.71: count_errors=0 and 1 more", MET, TAIL)
    record = crossings.parse("divider", output, 0)
    assert not record["crashed"]
    assert [(run["where"], run["figures"]["count_errors"], run["not_printed"]) for run in record["runs"]] == [
        ("slow_low_rc", 3.0, 2), ("slow_low_rc temp=-40 vdd=1.71", 0.0, 1)]
    record["crossing"] = "slow_low_rc"
    assert "delay_ps=412.5 (2 more not printed)" in crossings.summary_line(record)


def test_bench_without_rows():
    record = crossings.parse("divider", text(FIGURES, TAIL), 0)
    assert not record["crashed"]
    assert record["rows"] == []


def test_summary_line_puts_rows_in_their_own_fields():
    rows = text(FIGURES, MET, MISSED.replace("divider_counts", "divider_delay"), TAIL)
    record = crossings.parse("divider", rows, 1)
    record["crossing"] = "slow_cold"
    line = crossings.summary_line(record)
    assert line.startswith("divider | slow_cold | met: divider_counts | missed: divider_delay | ")
    assert "count_errors=3" in line
    assert "CRASHED" not in line


# runs that must count as crashes

@pytest.mark.parametrize("output, returncode", [
    (text(CRASH, NOT_MEASURED, TAIL), 1),
    (text(FIGURES, NOT_MEASURED, TAIL), 1),
    ("", 0),
    ("", 1),
    (text("SIGNOFF ERROR: the deck of bench divider never uses {vdd}"), 2),
    (text("divider slow temp=-40.0 vdd=1.71: count_errors=3, f_in_ghz=", MET), 0),
    (text("divider slow temp=-40.0 vdd=1.71: count_errors=three", MET), 0),
    (text(FIGURES, "row divider_counts, waived: 3 cycles"), 0),
    (text(FIGURES, MISSED), 0),
    (text(FIGURES, MET), 1),
    (text(FIGURES, MET), 2),
    (text(FIGURES.replace("divider", "quad", 1), MET), 0),
    (text("divider slow: count_errors=3 and more", MET), 0),
])
def test_doubtful_runs_are_crashes(output, returncode):
    record = crossings.parse("divider", output, returncode)
    assert record["crashed"]
    assert record["problems"]


def test_vector_figures_keep_both_ends():
    output = text("divider slow: count_errors=0, ta=2.4244e-08..2.789e-07", MET)
    record = crossings.parse("divider", output, 0)
    assert not record["crashed"]
    assert record["runs"][0]["figures"]["ta"] == [2.4244e-08, 2.789e-07]
    record["crossing"] = "slow_cold"
    assert "ta=2.4244e-08..2.789e-07" in crossings.summary_line(record)


def write_log(folder, name, output, returncode):
    (folder / (name + ".log")).write_text("signoff sim ...\n" + output + "exit %d\n" % returncode)


def test_summary_fails_on_a_missing_or_crashed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    write_log(tmp_path, "divider_slow_cold", text(FIGURES, MET), 0)
    write_log(tmp_path, "divider_fast_hot_low", text(CRASH, NOT_MEASURED), 1)
    (tmp_path / "pfd_cp_slow_cold.log").write_text("signoff sim ...\n" + text(FIGURES, MET))

    assert crossings.summary(["divider_slow_cold"]) == 0
    assert crossings.summary(["divider_slow_cold", "divider_fast_hot_low"]) == 1
    assert crossings.summary(["divider_slow_cold", "pfd_cp_slow_cold"]) == 1
    assert crossings.summary(["divider_slow_cold", "vco_slow_low_rc"]) == 1
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[1].startswith("divider | slow_cold | met: divider_counts")
    assert lines[-1].startswith("vco | slow_low_rc | NOT RUN")


def test_run_names_split_at_the_crossing():
    assert crossings.split_name("pfd_cp_fast_hot_low") == ("pfd_cp", "fast_hot_low")
    assert crossings.split_name("ref_rx_slow_low_rc") == ("ref_rx", "slow_low_rc")
    with pytest.raises(SystemExit):
        crossings.split_name("pfd_cp_warm")
