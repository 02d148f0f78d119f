import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pfd_pump_zero_search.spice"
BENCH = ROOT / "benches" / "pfd_pump.spice"
ZERO = re.compile(r"held (\S+) V: zero-charge skew (\S+) s at the pins")
FIGURE = re.compile(r"static_phase_error_ps = (\S+)")


def search_block(text):
    start = text.index("  alterparam skew = 0\n")
    last = "no figures printed\"\nend\n"
    end = text.index(last, start) + len(last)
    return text[start:end]


def run_deck(deck, folder):
    path = folder / "deck.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def zeros(log):
    return {case: float(value) for case, value in ZERO.findall(log)}


def test_case_deck_carries_the_bench_search():
    assert search_block(CASE.read_text()) == search_block(BENCH.read_text())


def test_known_zeros_on_both_sides(tmp_path):
    found = zeros(run_deck(CASE.read_text(), tmp_path))
    # zeros of 88 and -28.71 ps in the skew, div 10 ps after ref at the pins
    assert found["1"] == pytest.approx(98.0e-12, abs=0.1e-12)
    assert found["0"] == pytest.approx(-18.71e-12, abs=1.0e-12)


def test_figure_is_the_larger_magnitude(tmp_path):
    log = run_deck(CASE.read_text(), tmp_path)
    assert [float(value) for value in FIGURE.findall(log)] == [pytest.approx(98.0, abs=0.1)]
    # the other order of the cases gives the same figure
    swapped = CASE.read_text().replace("foreach v 1 0", "foreach v 0 1")
    log = run_deck(swapped, tmp_path)
    assert [float(value) for value in FIGURE.findall(log)] == [pytest.approx(98.0, abs=0.1)]


def test_larger_negative_zero_wins(tmp_path):
    # A narrower down pulse in case 2 moves its zero to -135.86 ps (-125.86 ps at the pins),
    # past case 1's 98 ps. One secant step across the bend at -20 ps reads -124.36 ps.
    wider = CASE.read_text().replace("(1-cs)*0.963n", "(1-cs)*0.813n")
    for order in ("foreach v 1 0", "foreach v 0 1"):
        log = run_deck(wider.replace("foreach v 1 0", order), tmp_path)
        found = zeros(log)
        assert found["1"] == pytest.approx(98.0e-12, abs=0.1e-12)
        assert found["0"] == pytest.approx(-124.36e-12, abs=0.1e-12)
        assert [float(value) for value in FIGURE.findall(log)] == [pytest.approx(124.36, abs=0.1)]


def test_unbracketed_zero_takes_more_steps(tmp_path):
    # A second bend at 70 ps flattens case 1 to 10 uA, so its zero moves to 178 ps (188 ps
    # at the pins). The first secant step lands at 79.4 ps, short of it, and extrapolating
    # from there would read 111.8 ps. Two more steps reach the straight part past 70 ps.
    flatter = CASE.read_text().replace(
        "vmeas a hold 0", "ik2 a 0 pulse(0 {cs*30u} 13.6n 10p 10p {max(2p, skew-68p)} 10n)\nvmeas a hold 0")
    log = run_deck(flatter, tmp_path)
    found = zeros(log)
    assert found["1"] == pytest.approx(188.0e-12, abs=0.1e-12)
    assert found["0"] == pytest.approx(-18.71e-12, abs=1.0e-12)
    assert [float(value) for value in FIGURE.findall(log)] == [pytest.approx(188.0, abs=0.1)]


def test_div_edge_missing_gives_no_zero(tmp_path):
    garbled = re.sub(r"(?m)^vdiv div 0 .*$", "vdiv div 0 0", CASE.read_text())
    log = run_deck(garbled, tmp_path)
    assert not FIGURE.findall(log)
    assert "a measurement failed, no figures printed" in log


def test_missing_current_gives_no_zero(tmp_path):
    garbled = CASE.read_text().replace("vmeas a hold 0", "rmeas a hold 1")
    log = run_deck(garbled, tmp_path)
    assert not FIGURE.findall(log)
    assert "a measurement failed, no figures printed" in log
    assert re.search(r"(?im)^error", log)
