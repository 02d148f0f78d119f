import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import jitter_budget  # noqa: E402

LOOP = {"f_ref_hz": 100e6, "f_vco_hz": 2.56e9, "kvco_hz_v": 150e6, "icp_a": 100e-6,
        "r1_ohm": 5670.0, "c1_f": 320e-12, "c2_f": 12e-12, "r3_ohm": 12e3, "c3_f": 0.1e-12}
COLUMNS = ["mash", "pump", "vco", "ref_rx", "filter", "divider", "total"]


def inputs_with(**levels):
    sources = {key: [[1e3, 0.0], [1e9, 0.0]] for key in jitter_budget.TABLE_KEYS.values()}
    for source, level in levels.items():
        sources[jitter_budget.TABLE_KEYS[source]] = [[1e3, level], [1e9, level]]
    return {"loop": dict(LOOP), "sources": sources}


def written_table(tmp_path, inputs):
    path = tmp_path / "jitter_sources.dat"
    jitter_budget.write_sources(path, inputs)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# phase noise estimate")
    assert lines[1].split() == ["offset_hz"] + COLUMNS
    rows = [[float(x) for x in line.split()] for line in lines[2:]]
    return {name: [row[k] for row in rows] for k, name in enumerate(["offset_hz"] + COLUMNS)}


# Sources table

def test_oscillator_passes_far_out_and_pump_in_band(tmp_path):
    table = written_table(tmp_path, inputs_with(vco=1e-14, pump=1e-22))
    # far above the loop's band the oscillator's own density leaves unchanged, halved for one sideband
    assert table["offset_hz"][-1] == pytest.approx(50e6, rel=1e-6)
    assert table["vco"][-1] == pytest.approx(10 * math.log10(1e-14 / 2), abs=0.1)
    # deep in the band the pump current maps through (2 pi N / Icp)^2
    scale = (2 * math.pi * LOOP["f_vco_hz"] / LOOP["f_ref_hz"] / LOOP["icp_a"]) ** 2
    assert table["pump"][0] == pytest.approx(10 * math.log10(1e-22 * scale / 2), abs=0.1)
    # and the oscillator is suppressed there, the pump far out
    assert table["vco"][0] < table["vco"][-1] - 30
    assert table["pump"][-1] < table["pump"][0] - 30


def test_total_is_power_sum(tmp_path):
    table = written_table(tmp_path, inputs_with(vco=1e-14, pump=1e-22, filter=1e-16))
    for k in (0, 40, 80, 160):
        power = sum(10 ** (table[name][k] / 10) for name in COLUMNS[:-1])
        assert table["total"][k] == pytest.approx(10 * math.log10(power), abs=0.01)


def test_table_integrates_to_the_budget(tmp_path):
    inputs = inputs_with(vco=1e-14, pump=1e-22, filter=1e-16, divider=1e-30)
    table = written_table(tmp_path, inputs)
    seconds = jitter_budget.budget(inputs)
    freqs = table["offset_hz"]
    for name in ("mash", "pump", "vco", "filter", "divider"):
        values = [2 * 10 ** (x / 10) for x in table[name]]
        variance = jitter_budget.integrate(freqs, values)
        jitter = math.sqrt(variance) / (2 * math.pi * LOOP["f_vco_hz"])
        assert jitter == pytest.approx(seconds[name], rel=0.02), name


def test_sources_table_needs_every_input(tmp_path):
    inputs = inputs_with(vco=1e-14)
    del inputs["loop"]["icp_a"]
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.write_sources(tmp_path / "jitter_sources.dat", inputs)
    inputs = inputs_with(vco=1e-14)
    inputs["sources"]["vco_phase_rad2_hz"] = [[1e5, 1e-14], [1e7, 1e-14]]
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.write_sources(tmp_path / "jitter_sources.dat", inputs)


# Plot readers

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

MODEL = ROOT / "build" / "model" / "loop_model"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
TRACE_HEADER = "# time_s vctrl_v band lock preset frequency_hz"


def test_readers_leave_matplotlib_out():
    assert "matplotlib" not in sys.modules


def test_sources_read_back(tmp_path):
    path = tmp_path / "jitter_sources.dat"
    jitter_budget.write_sources(path, inputs_with(vco=1e-14, pump=1e-22))
    columns = plots.read_sources(path)
    written = written_table(tmp_path, inputs_with(vco=1e-14, pump=1e-22))
    assert columns == written


@pytest.mark.parametrize("change", ["drop_column", "text", "short_row", "falling", "few_rows"])
def test_garbled_sources_fail(tmp_path, change):
    path = tmp_path / "jitter_sources.dat"
    jitter_budget.write_sources(path, inputs_with(vco=1e-14))
    lines = path.read_text().splitlines()
    if change == "drop_column":
        lines[1] = lines[1].replace(" divider", "")
    elif change == "text":
        lines[5] = lines[5].replace("-", "x", 1)
    elif change == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif change == "falling":
        lines[5], lines[6] = lines[6], lines[5]
    else:
        lines = lines[:8]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_sources(path)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_sources(tmp_path / "jitter_sources.dat")


def test_band_table_known_values():
    points, bands = plots.read_band_table(PARAMS)
    assert points == [0.45, 0.6, 0.75, 0.9, 1.05, 1.2]
    assert sorted(bands) == list(range(16))
    assert bands[0][0] == 2.357880e9
    assert bands[15][5] == 2.849157e9


@pytest.mark.parametrize("change", ["drop_band", "garble", "points"])
def test_garbled_band_table_fails(tmp_path, change):
    text = PARAMS.read_text()
    if change == "drop_band":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("vco_f_b09_p3 "))
    elif change == "garble":
        text = text.replace("vco_f_b09_p3 ", "vco_f_b09_p3 2.6G ")
    else:
        text = text.replace("vco_v_p4 1.05", "vco_v_p4 0.5")
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_band_table(path)


def write_trace(tmp_path, rows, header=TRACE_HEADER):
    path = tmp_path / "cold.trace"
    lines = [header] + ["%.9e 0.8 %d %d %d 2.56e9" % row for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def trace_rows(lock, preset, bands=None):
    bands = bands or [8] * len(lock)
    return [((k + 1) * 1e-8, band, held, pre) for k, (band, held, pre) in enumerate(zip(bands, lock, preset))]


def test_lock_rise_takes_the_last_rise(tmp_path):
    lock = [0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1]
    trace = plots.read_trace(write_trace(tmp_path, trace_rows(lock, [0] * 12)))
    assert plots.lock_rise(trace) == pytest.approx(8e-8)
    lock = [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1]
    trace = plots.read_trace(write_trace(tmp_path, trace_rows(lock, [0] * 12)))
    assert plots.lock_rise(trace) == pytest.approx(12e-8)


def test_lock_rise_needs_lock_at_the_end(tmp_path):
    trace = plots.read_trace(write_trace(tmp_path, trace_rows([0, 0, 1, 1, 1, 1, 1, 1, 1, 0], [0] * 10)))
    with pytest.raises(plots.PlotError):
        plots.lock_rise(trace)
    trace = plots.read_trace(write_trace(tmp_path, trace_rows([1] * 10, [0] * 10)))
    with pytest.raises(plots.PlotError):
        plots.lock_rise(trace)


def test_loop_close_and_band_steps(tmp_path):
    preset = [1, 1, 1, 1, 0, 1, 1, 0, 0, 0]
    bands = [8, 8, 12, 12, 12, 10, 9, 9, 9, 9]
    trace = plots.read_trace(write_trace(tmp_path, trace_rows([0] * 10, preset, bands)))
    assert plots.loop_close(trace) == pytest.approx(8e-8)
    assert plots.band_steps(trace) == [(1e-8, 8), (3e-8, 12), (6e-8, 10), (7e-8, 9)]
    trace = plots.read_trace(write_trace(tmp_path, trace_rows([0] * 10, [0, 0, 0, 0, 0, 0, 0, 0, 1, 1], bands)))
    with pytest.raises(plots.PlotError):
        plots.loop_close(trace)


@pytest.mark.parametrize("change", ["header", "band", "lock", "time", "text"])
def test_garbled_trace_fails(tmp_path, change):
    rows = trace_rows([0] * 12, [0] * 12)
    header = TRACE_HEADER
    if change == "header":
        header = header.replace(" lock preset", " preset lock")
    elif change == "band":
        rows[4] = (rows[4][0], 16, 0, 0)
    elif change == "lock":
        rows[4] = (rows[4][0], 8, 2, 0)
    elif change == "time":
        rows[4], rows[5] = rows[5], rows[4]
    path = write_trace(tmp_path, rows, header)
    if change == "text":
        path.write_text(path.read_text().replace("2.56e9", "fast", 1))
    with pytest.raises(plots.PlotError):
        plots.read_trace(path)


def test_printed_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("jitter_band = 6\njitter_rms_ps = 1.273\nlocked = one\n")
    assert plots.printed(log, "jitter_rms_ps") == 1.273
    assert plots.printed(log, "jitter_band") == 6
    with pytest.raises(plots.PlotError):
        plots.printed(log, "jitter_mash_ps")
    with pytest.raises(plots.PlotError):
        plots.printed(log, "locked")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["--model", str(tmp_path / "absent"), "--loop", str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err


# Model trace

@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    assert MODEL.exists()
    return MODEL


def test_cold_start_trace(model, tmp_path):
    path = tmp_path / "cold.trace"
    result = subprocess.run([str(model), "+params=%s" % PARAMS, "+run=scenarios", "+scenario=cold_start",
                             "+trace=%s" % path], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    lock_time_us = float(re.search(r"^lock_time_us = (\S+)$", result.stdout, re.M).group(1))
    trace = plots.read_trace(path)
    # reset lets go 2.5 ns after the reference edge at 203 ns; the trace sees lock at an edge
    assert plots.lock_rise(trace) - 205.5e-9 == pytest.approx(lock_time_us * 1e-6, abs=10.5e-9)
    assert trace["preset"][0] == 1
    assert trace["frequency_hz"][-1] == pytest.approx(25.6 * 100e6, rel=1e-5)
    assert plots.band_steps(trace)[0][1] == 8
    assert len(plots.band_steps(trace)) >= 3


def test_unwritable_trace_fails(model, tmp_path):
    result = subprocess.run([str(model), "+params=%s" % PARAMS, "+run=scenarios", "+scenario=cold_start",
                             "+trace=%s" % (tmp_path / "absent" / "cold.trace")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0


def test_short_run_folder_fails_before_plotting(tmp_path, capsys):
    model_folder, loop_folder = tmp_path / "model", tmp_path / "loop"
    model_folder.mkdir()
    loop_folder.mkdir()
    (model_folder / "model.params").write_text(PARAMS.read_text())
    assert plots.main(["--model", str(model_folder), "--loop", str(loop_folder)]) == 1
    error = capsys.readouterr().err
    assert "jitter_sources.dat" in error and "settle.dat" in error and "model.params" not in error
    assert "matplotlib" not in sys.modules


# Lock transient measures

def test_vctrl_of_frequency_inverts_each_segment():
    points, freqs = [0.4, 0.6, 0.8], [2.4e9, 2.5e9, 2.7e9]
    assert plots.vctrl_of_frequency(points, freqs, 2.45e9) == pytest.approx(0.5)
    assert plots.vctrl_of_frequency(points, freqs, 2.6e9) == pytest.approx(0.7)
    assert plots.vctrl_of_frequency(points, freqs, 2.3e9) == 0.4
    assert plots.vctrl_of_frequency(points, freqs, 2.8e9) == 0.8
    with pytest.raises(plots.PlotError):
        plots.vctrl_of_frequency(points, [2.4e9, 2.7e9, 2.5e9], 2.6e9)


def test_cycle_means_of_a_ramp_and_a_pulse():
    times = [k * 1e-10 for k in range(1001)]
    means = plots.cycle_means(times, times, [0.05e-9, 10.05e-9, 30.05e-9])
    assert [end for end, _ in means] == [10.05e-9, 30.05e-9]
    assert means[0][1] == pytest.approx(5.05e-9, rel=1e-9)
    assert means[1][1] == pytest.approx(20.05e-9, rel=1e-9)
    # 1 V for the first 3 ns of every 10 ns, with 1 ps edges
    times, values = [], []
    for period in range(10):
        start = period * 10e-9
        times += [start, start + 3e-9, start + 3.001e-9, start + 10e-9 - 0.001e-9]
        values += [1.0, 1.0, 0.0, 0.0]
    means = plots.cycle_means(times, values, [k * 10e-9 for k in range(9)])
    assert len(means) == 8
    for _, mean in means:
        assert mean == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("edges", [[2e-9, 1e-9], [-1e-9, 5e-9], [1e-9, 11e-9]])
def test_cycle_means_reject_bad_spans(edges):
    times = [k * 1e-9 for k in range(11)]
    with pytest.raises(plots.PlotError):
        plots.cycle_means(times, times, edges)


def test_cycle_means_reject_ragged_waveform():
    with pytest.raises(plots.PlotError):
        plots.cycle_means([0.0, 1e-9, 2e-9], [0.0, 1.0], [0.0, 1e-9])
    with pytest.raises(plots.PlotError):
        plots.cycle_means([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [0.0, 1e-9])
