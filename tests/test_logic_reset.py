import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/logic/logic_reset.sh"


def make_tree(tmp_path, edits=()):
    """Copy of the logic and its reset test, with (file, old, new) replacements applied."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    (tree / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "logic_reset_tb.sv", tree / "tests")
    (tree / "benches" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, tree / SCRIPT)
    for name, old, new in edits:
        path = tree / name
        text = path.read_text()
        assert old in text, f"{old!r} not found in {name}"
        path.write_text(text.replace(old, new, 1))
    return tree


def run(tree):
    result = subprocess.run(["bash", SCRIPT], cwd=tree, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SIGNOFF_DIR": str(tree / "run")})
    return result.returncode, result.stdout


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, output
    return int(lines[0].split("=")[1])


def test_clean_logic_has_no_unknown_output(tmp_path):
    status, output = run(make_tree(tmp_path))
    assert status == 0, output
    assert figure(output) == 0


def test_band_without_reset_counts_four_bits(tmp_path):
    tree = make_tree(tmp_path, [("rtl/sequencer.sv", "            band        <= BAND_MIDDLE;\n", "")])
    status, output = run(tree)
    assert status == 0, output
    assert figure(output) == 4


def test_bit_unknown_at_one_point_only_still_counts(tmp_path):
    # ped_en is X until the test writes the control field, late in the run
    tree = make_tree(tmp_path, [("rtl/regs.sv", "            ped_en        <= 1'b1;\n", "")])
    status, output = run(tree)
    assert status == 0, output
    assert figure(output) == 1


def test_pedestal_enable_without_reset_counts_one_bit(tmp_path):
    # pfd_ped_en holds X until the first reference edge after the release
    tree = make_tree(tmp_path, [("rtl/coil_logic.sv", "            pfd_ped_en <= 1'b1;\n",
                                 "            pfd_ped_en <= pfd_ped_en;\n")])
    status, output = run(tree)
    assert status == 0, output
    assert figure(output) == 1


def test_missing_test_bench_fails(tmp_path):
    tree = make_tree(tmp_path)
    (tree / "tests" / "logic_reset_tb.sv").unlink()
    status, output = run(tree)
    assert status != 0
    assert "unknown_outputs" not in output


def test_failed_simulation_fails(tmp_path):
    tree = make_tree(tmp_path, [("tests/logic_reset_tb.sv", "        // Reset with both clocks stopped",
                                 "        $fatal(1, \"stopped\");\n        // Reset with both clocks stopped")])
    status, output = run(tree)
    assert status != 0


def test_missing_figure_line_fails(tmp_path):
    tree = make_tree(tmp_path, [("tests/logic_reset_tb.sv", "$display(\"unknown_outputs = %0d\"",
                                 "$display(\"unknown outputs: %0d\"")])
    status, output = run(tree)
    assert status != 0
