import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drawn_cells  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drawn"
SCHEMATIC = str(CASES / "{cell}.spice")


def test_cells_with_a_layout_entry():
    assert drawn_cells.drawn_cells(CASES / "drawn.toml") == ["gate1"]


def test_library_layout_less_an_emptied_cell():
    assert drawn_cells.drawn_cells(CASES / "library_drawn.toml") == ["gate1"]


def test_project_configuration_reads():
    assert isinstance(drawn_cells.drawn_cells(ROOT / "signoff" / "coil_pedestal.toml"), list)


@pytest.mark.parametrize("name", ["garbled.toml", "absent.toml"])
def test_unreadable_configuration_fails(name):
    with pytest.raises(drawn_cells.DrawnError):
        drawn_cells.drawn_cells(CASES / name)


def test_extraction_passes():
    drawn_cells.require_extracted(CASES / "extracted.spice", ["gate1"], SCHEMATIC)


def test_nothing_drawn_passes_a_schematic():
    drawn_cells.require_extracted(CASES / "schematic_only.spice", [], SCHEMATIC)


@pytest.mark.parametrize("netlist, says", [
    ("schematic_only.spice", "is its schematic"),
    ("no_caps.spice", "is its schematic"),
    ("missing.spice", "holds no gate1"),
    ("unterminated.spice", "has no .ends"),
    ("absent.spice", "cannot read"),
])
def test_netlist_without_the_extraction_fails(netlist, says):
    with pytest.raises(drawn_cells.DrawnError, match=says):
        drawn_cells.require_extracted(CASES / netlist, ["gate1"], SCHEMATIC)


def bench_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "spice").mkdir()
    shutil.copy(CASES / "drawn.toml", tmp_path / "signoff" / "coil_pedestal.toml")
    shutil.copy(CASES / "gate1.spice", tmp_path / "spice" / "gate1.spice")
    return tmp_path


def run_bench(script, root, netlist):
    environment = dict(os.environ, SIGNOFF_DIR=str(root), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(root / "header.spice"), SIGNOFF_NETLIST=str(CASES / netlist))
    return subprocess.run([sys.executable, str(ROOT / script)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script", ["benches/model/model_bench.py", "benches/loop/loop_bench.py"])
@pytest.mark.parametrize("netlist, says", [("schematic_only.spice", "is its schematic"),
                                            ("missing.spice", "holds no gate1")])
def test_bench_fails_without_the_extracted_netlist(tmp_path, script, netlist, says):
    result = run_bench(script, bench_root(tmp_path), netlist)
    assert result.returncode != 0
    assert says in result.stderr


def test_model_bench_goes_on_with_the_extracted_netlist(tmp_path):
    # past the check, the next thing it needs is the model binary, which this folder lacks
    result = run_bench("benches/model/model_bench.py", bench_root(tmp_path), "extracted.spice")
    assert result.returncode != 0
    assert "no model binary" in result.stderr
