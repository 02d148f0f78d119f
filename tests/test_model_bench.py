import os
import subprocess
import sys
from pathlib import Path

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
