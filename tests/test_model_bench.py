import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model" / "model_bench.py"


def run(root, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(BENCH)], cwd=root, env=environment, capture_output=True,
                          text=True, timeout=120)


def signoff_settings(folder, header):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}


def test_fails_without_model_binary(tmp_path):
    (tmp_path / "run").mkdir()
    # a configuration that draws no cell, so the bench goes on past its check of extractions
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "coil_pedestal.toml").write_text('[library]\ncells = ["bias"]\n')
    (tmp_path / "run" / "cells.spice").write_text("* no cells\n")
    result = run(tmp_path, **signoff_settings(tmp_path / "run", tmp_path / "run" / "header.spice"))
    assert result.returncode != 0
    assert "no model binary" in result.stderr


def test_fails_outside_signoff(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_fails_when_the_header_is_missing(tmp_path):
    model = tmp_path / "build" / "model" / "loop_model"
    model.parent.mkdir(parents=True)
    model.write_text("#!/bin/sh\nexit 0\n")
    model.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text("* no cells\n")
    result = run(tmp_path, **signoff_settings(folder, folder / "absent_header.spice"))
    assert result.returncode != 0
    assert "model bench failed" in result.stderr
    assert not any(line.startswith("wall_s") for line in result.stdout.splitlines())


FAKE_NGSPICE = """#!/usr/bin/python3
import os, sys, time
name = os.path.basename(os.getcwd())
if name.startswith("fail"):
    sys.exit(1)
seconds = float(name.split("_")[1])
start = time.process_time()
while time.process_time() - start < seconds:
    pass
open(sys.argv[4], "w").write("done\\n")
"""


def fake_runner(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", "%s%s%s" % (tools, os.pathsep, os.environ["PATH"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    sys.path.insert(0, str(BENCH.parent))
    sys.path.insert(0, str(BENCH.parents[1]))
    sys.path.insert(0, str(BENCH.parents[1] / "loop"))
    import model_bench
    return model_bench, model_bench.Runner(tmp_path)


def test_runner_reports_each_decks_own_cpu(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    long = runner.submit("burn_0.8", "filter_ac", {})
    short = runner.submit("burn_0.2", "filter_ac", {})
    long.result()
    short.result()
    runner.close()
    assert runner.cpu["burn_0.8"] == pytest.approx(0.8, abs=0.15)
    assert runner.cpu["burn_0.2"] == pytest.approx(0.2, abs=0.15)


def test_runner_raises_for_a_failed_deck(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    failed = runner.submit("fail_0", "filter_ac", {})
    with pytest.raises(model_bench.spice_run.SpiceError):
        failed.result()


def spice_value(expression, values):
    for name, value in values.items():
        expression = expression.replace(name, repr(value))
    expression = re.sub(r"(\d)p\b", r"\1e-12", expression)
    expression = re.sub(r"(\d)n\b", r"\1e-9", expression)
    return eval(expression)


def pwl_rows(text, source):
    """The continuation rows of one source's PWL, each split into its time expressions."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(source + " "))
    rows = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        rows.append(re.findall(r"\{([^}]*)\}", line))
    return rows


def error_deck(model_bench, mode="ped"):
    cycle, first = model_bench.ERROR_CYCLE, model_bench.ERROR_FIRST_EDGE
    cycles = model_bench.ERROR_WARM_CYCLES + len(model_bench.ERROR_POINTS_PS)
    stop = first + cycles * cycle
    end = model_bench.ERROR_WINDOW_END[mode]
    text = model_bench.fill("pump_error", {"ped": int(mode == "ped"), "tcycle": "%gn" % (cycle * 1e9),
                                           "wend": "%gn" % (end * 1e9)}, stop)
    leads = [0.0] * model_bench.ERROR_WARM_CYCLES + [lead * 1e-12 for lead in model_bench.ERROR_POINTS_PS]
    return text, {"tcycle": cycle, "tref": first, "wend": end}, leads, stop


def test_pump_error_deck_puts_each_divider_edge_in_its_window(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    text, values, leads, stop = error_deck(model_bench)
    cycle, first, before = model_bench.ERROR_CYCLE, model_bench.ERROR_FIRST_EDGE, model_bench.ERROR_BEFORE
    assert cycle == pytest.approx(1 / model_bench.F_REF)
    assert re.search(r"^vref .*pulse\(.* \{tcycle\}\)$", text, re.MULTILINE)
    rises = [spice_value(row[0], values) for row in pwl_rows(text, "vdiv")]
    assert len(rises) == len(leads)
    for k, (rise, lead) in enumerate(zip(rises, leads)):
        assert rise == pytest.approx(first + k * cycle + lead, abs=1e-15)
        start = first + k * cycle - before
        # the buffered edge crosses half supply within a few hundred ps of the source's start
        assert start < rise and rise + 1e-9 < start + cycle
    assert re.search(r"^tran 2p %.4gn 0 200p$" % (stop * 1e9), text, re.MULTILINE)


@pytest.mark.parametrize("mode, pulses_end", [("ped", 2.5e-9), ("conv", 1.5e-9)])
def test_pump_error_pacer_spans_both_edges_of_every_cycle(tmp_path, monkeypatch, mode, pulses_end):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    text, values, leads, _ = error_deck(model_bench, mode)
    assert re.search(r"^\.param ped=%d$" % (mode == "ped"), text, re.MULTILINE)
    cycle, first = model_bench.ERROR_CYCLE, model_bench.ERROR_FIRST_EDGE
    assert re.search(r"^bpace pace 0 v = v\(penv\)\*sin\(2\*pi\*30G\*time\)$", text, re.MULTILINE)
    windows = [[spice_value(expression, values) for expression in row] for row in pwl_rows(text, "vpenv")]
    assert len(windows) == len(leads)
    previous = 0.0
    for k, (times, lead) in enumerate(zip(windows, leads)):
        reference, divider = first + k * cycle, first + k * cycle + lead
        assert times == sorted(times) and times[0] > previous
        assert times[1] <= min(reference, divider) and times[0] >= min(reference, divider) - 0.2e-9
        # past the end of the pulses, with margin for the slow corner
        assert times[2] >= max(reference, divider) + pulses_end
        assert times[2] == pytest.approx(max(reference, divider) + values["wend"], abs=1e-15)
        # quiet again before the next cycle opens
        assert times[3] < first + (k + 1) * cycle - 1.5e-9
        previous = times[3]


def word_sources(text, moduli):
    """The divider deck's word bits as functions of the register's one-hot stage and of time."""
    def bit(m, k):
        return ((m - 16) >> k) & 1
    values = {"m%d" % (n + 1): m for n, m in enumerate(moduli)}
    sources = []
    for k in range(4):
        match = re.search(r"^bp%d s%d 0 v = (.*(?:\n\+ .*)*)" % (k, k), text, re.MULTILINE)
        assert match, "no word source for bit %d" % k
        expression = re.sub(r"\n\+ ", " ", match.group(1))
        expression = re.sub(r"\{vdd\*bit\((m\d),(\d)\)\}", lambda m: str(1.8 * bit(values[m.group(1)], int(m.group(2)))),
                            expression)
        condition, early, late = re.match(r"time < (\S+) \? (\S+) : (.*)$", expression).groups()
        sources.append((float(condition), float(early), re.sub(r"v\(w(\d)\)", r"w[\1]", late)))
    return sources, bit


def test_divider_word_steps_through_every_modulus_once(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    moduli = model_bench.MODULUS_SEQUENCE
    settings = {"band": 7, "vctrl": 0.825}
    settings.update({"m%d" % (k + 1): m for k, m in enumerate(moduli)})
    text = model_bench.fill("divider_delay", settings, model_bench.divider_stop(400e-12))
    sources, bit = word_sources(text, moduli)
    # the first modulus through the operating point, then two stages of it and one of each other
    expected = [moduli[0], moduli[0]] + list(moduli[1:])
    for stage, modulus in enumerate(expected):
        w = [1.0 if k == stage else 0.0 for k in range(len(expected))]
        for k, (_, early, late) in enumerate(sources):
            assert eval(late) == pytest.approx(1.8 * bit(modulus, k))
            assert early == pytest.approx(1.8 * bit(moduli[0], k))
    assert all(condition > 1.5e-9 for condition, _, _ in sources)
    assert "ast%d " % len(expected) not in text and "ast%d " % (len(expected) - 1) in text


def test_divider_run_ends_after_the_last_modulus():
    sys.path.insert(0, str(BENCH.parent))
    import model_bench
    period = 400e-12
    first, rest = model_bench.MODULUS_SEQUENCE[0], sum(model_bench.MODULUS_SEQUENCE[1:])
    # start-up up to one period of the first modulus, two more of it and one of each other
    assert model_bench.divider_stop(period) > (3 * first + rest) * period
    assert model_bench.divider_stop(period) < (3 * first + rest + 5) * period


def write_sweep(folder, frequency_of_band, cycles=20, steps=50):
    folder.mkdir(parents=True, exist_ok=True)
    for band in range(16):
        frequency = frequency_of_band(band)
        rows = ["time vd"]
        for n in range(cycles * steps + 1):
            t = n / (steps * frequency)
            rows.append("%.12e %.9e" % (t, 0.5 * math.sin(2 * math.pi * frequency * t + 0.3)))
        (folder / ("vco_sweep_b%d.dat" % band)).write_text("\n".join(rows) + "\n")


def bench_module(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    return model_bench


def test_sweep_reads_each_bands_frequency(tmp_path, monkeypatch):
    model_bench = bench_module(tmp_path, monkeypatch)
    write_sweep(tmp_path / "sweep", lambda band: 2.4e9 + 25e6 * band)
    found = model_bench.sweep_frequencies(tmp_path / "sweep")
    assert sorted(found) == list(range(16))
    for band, frequency in found.items():
        assert frequency == pytest.approx(2.4e9 + 25e6 * band, rel=1e-6)


def test_band_table_takes_each_band_across_the_control_points(tmp_path, monkeypatch):
    model_bench = bench_module(tmp_path, monkeypatch)
    sweeps = {point: {band: 2.4e9 + 25e6 * band + 100e6 * point for band in range(16)}
              for point in model_bench.VCTRL_POINTS}
    table = model_bench.band_table(sweeps)
    assert table[3] == [2.4e9 + 75e6 + 100e6 * point for point in model_bench.VCTRL_POINTS]


@pytest.mark.parametrize("swap", [(0, 1), (3, 4)])
def test_band_table_fails_where_a_band_falls_with_vctrl(tmp_path, monkeypatch, swap):
    model_bench = bench_module(tmp_path, monkeypatch)
    sweeps = {point: {band: 2.4e9 + 25e6 * band + 100e6 * point for band in range(16)}
              for point in model_bench.VCTRL_POINTS}
    low, high = (model_bench.VCTRL_POINTS[k] for k in swap)
    sweeps[low][9], sweeps[high][9] = sweeps[high][9], sweeps[low][9]
    with pytest.raises(model_bench.BenchError, match="band 9"):
        model_bench.band_table(sweeps)


def test_sweep_fails_for_a_missing_band(tmp_path, monkeypatch):
    model_bench = bench_module(tmp_path, monkeypatch)
    write_sweep(tmp_path / "sweep", lambda band: 2.4e9 + 25e6 * band)
    (tmp_path / "sweep" / "vco_sweep_b12.dat").unlink()
    with pytest.raises(model_bench.block_fits.FitError, match="vco_sweep_b12"):
        model_bench.sweep_frequencies(tmp_path / "sweep")


def test_sweep_fails_for_a_band_still_settling(tmp_path, monkeypatch):
    model_bench = bench_module(tmp_path, monkeypatch)
    write_sweep(tmp_path / "sweep", lambda band: 2.4e9 + 25e6 * band)
    rows = ["time vd"]
    for n in range(1001):
        # the frequency falls by 0.5% over the run
        t = n * 8e-12
        phase = 2 * math.pi * 2.5e9 * (t - 0.5 * 0.005 * t * t / 8e-9)
        rows.append("%.12e %.9e" % (t, 0.5 * math.sin(phase)))
    (tmp_path / "sweep" / "vco_sweep_b5.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(model_bench.BenchError, match="band 5: frequency not settled"):
        model_bench.sweep_frequencies(tmp_path / "sweep")


def test_spur_sweep_words():
    sys.path.insert(0, str(BENCH.parent))
    import model_bench
    words = model_bench.spur_words()
    assert len(words) == len(set(words)) == 25
    for steps in (1, 4, 16, 64, 256, 512, 1024):
        assert {(25, steps), (26, steps), (25, 65536 - steps)} <= set(words)
    assert {(25, 32768), (25, 21845), (25, 16384), (25, 39322)} <= set(words)
    assert model_bench.SPUR_MODES == ("pedestal", "conventional")
    cycles = sum(model_bench.spur_measure.record_cycles(word) for _, word in words)
    assert cycles == 6619136


# A stand-in for the model's spur run: one tone at twice the word's MASH tone, whose level is
# set by the word and mode, or the failure that SPUR_FAKE names for one word
FAKE_MODEL = """#!/usr/bin/python3
import math, os, sys
options = dict(argument[1:].split("=", 1) for argument in sys.argv[1:])
word, integer, mode = int(options["frac_word"]), int(options["int_word"]), options["mode"]
cycles = int(options["cycles"])
fault = os.environ.get("SPUR_FAKE", "").split()
if fault and fault[:3] == [mode, str(integer), str(word)]:
    if fault[3] == "unlock":
        print("model: no lock at N = %d + %d/65536" % (integer, word))
        sys.exit(1)
    if fault[3] == "crash":
        print("Segmentation fault")
        sys.exit(139)
    if fault[3] == "short":
        cycles = 2000
level = -45.0 - (integer - 25) - word / 65536.0 + (3.0 if mode == "conventional" else 0.0)
tone = 2 * 1e8 * math.gcd(word, 65536) / 131072
peak = 2 * 10 ** (level / 20) / (2 * math.pi)
with open(options["out"], "w") as record:
    record.write("# cycle phase_cycles lead_s vctrl_v\\n")
    for k in range(cycles):
        record.write("%d %.12e 0 0.8\\n" % (k, peak * math.sin(2 * math.pi * tone * k / 1e8 + 0.3)))
print("spur_cycles = %d" % cycles)
"""


def fake_sweep(tmp_path, monkeypatch, fault=""):
    model_bench = bench_module(tmp_path, monkeypatch)
    fake = tmp_path / "fake_model"
    fake.write_text(FAKE_MODEL)
    fake.chmod(0o755)
    monkeypatch.setattr(model_bench, "MODEL", fake)
    monkeypatch.setattr(model_bench, "SPUR_STEPS", (256, 1024))
    monkeypatch.setattr(model_bench, "SPUR_FAR_WORDS", (32768,))
    monkeypatch.setattr(model_bench, "WORKERS", 2)
    monkeypatch.setenv("SPUR_FAKE", fault)
    folder = tmp_path / "model"
    folder.mkdir()
    return model_bench, folder


def report(model_bench, results, capsys):
    figures = {}

    def emit(name, value, digits=6):
        figures[name] = value
    model_bench.report_spur_sweep(results, emit, 1.0)
    return figures, capsys.readouterr().out


def test_spur_sweep_reports_the_worst_word_of_both_modes(tmp_path, monkeypatch, capsys):
    model_bench, folder = fake_sweep(tmp_path, monkeypatch)
    results = model_bench.run_spur_sweep(tmp_path / "none.params", folder)
    assert len(results) == 14
    assert [(r["mode"], r["int_word"], r["frac_word"]) for r in results[:3]] == [
        ("pedestal", 25, 256), ("pedestal", 26, 256), ("pedestal", 25, 65280)]
    figures, printed = report(model_bench, results, capsys)
    # the fake's worst word is 25 + 256/65536 in both modes, 3 dB higher in conventional mode
    assert figures["frac_spur_dbc"] == pytest.approx(-42.0 - 256 / 65536, abs=0.05)
    assert figures["frac_spur_conv_dbc"] == pytest.approx(figures["frac_spur_dbc"])
    assert figures["frac_spur_ped_dbc"] == pytest.approx(-45.0 - 256 / 65536, abs=0.05)
    assert figures["pedestal_spur_gain_db"] == pytest.approx(3.0, abs=0.02)
    assert figures["spur_unlocked_runs"] == 0 and figures["spur_unresolved_runs"] == 0
    worst = [line for line in printed.splitlines() if line.startswith("# spur worst")]
    assert len(worst) == 5
    assert "conventional mode, word 25 + 256/65536" in worst[0]
    assert "largest tone -45.00 dBc at 390625 Hz" in printed
    # only the five worst records stay
    assert len(list(folder.glob("spur_*.txt"))) == 5


@pytest.mark.parametrize("fault, unlocked, unresolved", [("conventional 26 1024 unlock", 1, 0),
                                                         ("pedestal 25 256 short", 0, 1)])
def test_a_failed_word_fails_the_row_and_is_named(tmp_path, monkeypatch, capsys, fault, unlocked, unresolved):
    model_bench, folder = fake_sweep(tmp_path, monkeypatch, fault)
    figures, printed = report(model_bench, model_bench.run_spur_sweep(tmp_path / "none.params", folder), capsys)
    mode, integer, word = fault.split()[:3]
    assert "spur word failed: %s mode, word %s + %s/65536" % (mode, integer, word) in printed
    assert "frac_spur_dbc" not in figures and "pedestal_spur_gain_db" not in figures
    names = {"pedestal": "frac_spur_ped_dbc", "conventional": "frac_spur_conv_dbc"}
    assert names[mode] not in figures
    assert names["pedestal" if mode == "conventional" else "conventional"] in figures
    assert figures["spur_unlocked_runs"] == unlocked and figures["spur_unresolved_runs"] == unresolved


def test_a_crashed_model_stops_the_sweep(tmp_path, monkeypatch):
    model_bench, folder = fake_sweep(tmp_path, monkeypatch, "pedestal 25 1024 crash")
    with pytest.raises(model_bench.BenchError, match="exit 139"):
        model_bench.run_spur_sweep(tmp_path / "none.params", folder)
