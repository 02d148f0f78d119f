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
    assert not any(line.startswith("model_bench_wall_s") for line in result.stdout.splitlines())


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


def test_pump_error_deck_puts_each_divider_edge_in_its_window(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    cycle, first, before = model_bench.ERROR_CYCLE, model_bench.ERROR_FIRST_EDGE, model_bench.ERROR_BEFORE
    cycles = model_bench.ERROR_WARM_CYCLES + len(model_bench.ERROR_POINTS_PS)
    stop = first + cycles * cycle
    text = model_bench.fill("pump_error", {"ped": 1, "tcycle": "%gn" % (cycle * 1e9)}, stop)
    values = {"tcycle": cycle, "tref": first}
    assert re.search(r"^vref .*pulse\(.* \{tcycle\}\)$", text, re.MULTILINE)
    rises = [spice_value(line.split("}")[0].lstrip("+ {"), values)
             for line in text.splitlines() if line.startswith("+ {tref")]
    leads = [0.0] * model_bench.ERROR_WARM_CYCLES + [lead * 1e-12 for lead in model_bench.ERROR_POINTS_PS]
    assert len(rises) == cycles
    for k, (rise, lead) in enumerate(zip(rises, leads)):
        assert rise == pytest.approx(first + k * cycle + lead, abs=1e-15)
        start = first + k * cycle - before
        # the buffered edge crosses half supply within a few hundred ps of the source's start
        assert start < rise and rise + 1e-9 < start + cycle
    assert re.search(r"^tran 2p %.4gn 0 5p$" % (stop * 1e9), text, re.MULTILINE)


def test_pump_error_deck_keeps_its_5ps_step(tmp_path, monkeypatch):
    model_bench, runner = fake_runner(tmp_path, monkeypatch)
    runner.close()
    text = model_bench.fill("pump_error", {"ped": 0}, 170e-9)
    assert re.search(r"^tran \S+ \S+ 0 5p$", text, re.MULTILINE)
