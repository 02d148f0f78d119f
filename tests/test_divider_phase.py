import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import loop_runs  # noqa: E402
import lock_measure  # noqa: E402
import spice_run  # noqa: E402

# the cases' oscillator table and the level of their slow swing at the start
TABLE = [(0.45, 2.497e9), (0.75, 2.536e9), (0.825, 2.5475e9), (0.9, 2.559e9), (1.2, 2.598e9)]
VCTRL_START = 0.84


def run_case(folder, name, text):
    """One case from a folder that links build/rtl, as the decks name it from the root."""
    for needed in ("divider_behav.vvp", "divider_phase.vvp"):
        if not (ROOT / "build" / "rtl" / needed).exists():
            pytest.fail("build/rtl/%s is missing; run make rtl first" % needed)
    deck = folder / (name + ".spice")
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", deck.name, "-o", name + ".log"], cwd=folder, check=True, timeout=600,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    columns = spice_run.read_columns(folder / (name + ".dat"), ["v(div)"])
    return lock_measure.rising_crossings(columns["time"], columns["v(div)"], 0.9)


def phase_edges(folder, edges):
    phase = loop_runs.first_cycle_phase(loop_runs.oscillator_at(TABLE, VCTRL_START), edges)
    text = loop_runs.fill("divider_phase_open", {"init_phase": "%.6f" % phase, "edges": edges},
                          plusargs={"edges": edges}, folder=CASES)
    return run_case(folder, "divider_phase_open", text)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("divider_phase")
    (path / "build").mkdir()
    (path / "build" / "rtl").symlink_to(ROOT / "build" / "rtl")
    return path


@pytest.fixture(scope="module")
def behavioural(folder):
    return run_case(folder, "divider_phase_behav", (CASES / "divider_phase_behav.spice").read_text())


def test_phase_divider_keeps_the_2_5_ghz_edges(folder, behavioural):
    edges = phase_edges(folder, loop_runs.PHASE_EDGES)
    assert len(edges) == len(behavioural) >= 120
    differences = [abs(a - b) for a, b in zip(edges, behavioural)]
    # 0.10 ps over 1.3 us when this test was written
    assert max(differences) < 0.5e-12


def test_one_edge_a_cycle_misses_the_ripple(folder, behavioural):
    # the d_osc reads its rate once a half period, so one edge a cycle samples the 100 MHz
    # ripple twice a cycle, which this comparison must see (3.9 ps when written)
    edges = phase_edges(folder, 1)
    assert max(abs(a - b) for a, b in zip(edges, behavioural)) > 1e-12
