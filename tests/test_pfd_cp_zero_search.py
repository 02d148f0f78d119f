import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pfd_cp_zero_search.spice"
BENCH = ROOT / "benches" / "pfd_cp.spice"
ZERO = re.compile(r"held (\S+) V: zero-charge skew (\S+) s at the pins")


def search_block(text):
    start = text.index("  * zero of the charge, secant steps\n")
    end = text.index("s at the pins\"\n", text.index("zero-charge skew", start)) + len("s at the pins\"\n")
    return text[start:end]


def run_deck(deck, folder):
    path = folder / "deck.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def zeros(log):
    return {case: float(value) for case, value in ZERO.findall(log)}


def test_case_deck_carries_the_bench_search():
    bench = search_block(BENCH.read_text()).replace("$pin0", "0")
    assert search_block(CASE.read_text()) == bench


def test_known_zeros_on_both_sides(tmp_path):
    found = zeros(run_deck(CASE.read_text(), tmp_path))
    # case 1 runs at 50 ps, the other two step on its slope
    assert found["1"] == pytest.approx(88.0e-12, abs=0.1e-12)
    assert found["2"] == pytest.approx(-37.0e-12, abs=0.1e-12)
    # case 0 bends between 0 and its step, so it reads 2.8 ps short of -28.71 ps
    assert found["0"] == pytest.approx(-25.95e-12, abs=0.1e-12)


def test_unbracketed_zero_takes_more_steps(tmp_path):
    # A second bend at 70 ps flattens case 1 to 10 uA, so its zero moves to 178 ps, and the
    # 0 to 50 ps slope stays as it was. The first step lands at 79.4 ps, short of the zero,
    # and a zero extrapolated from there reads 111.8 ps. Two more steps reach 178 ps.
    flatter = CASE.read_text().replace(
        "vmeas a hold 0", "ik2 a 0 pulse(0 {cs*30u} 13.6n 10p 10p {max(2p, skew-68p)} 10n)\nvmeas a hold 0")
    found = zeros(run_deck(flatter, tmp_path))
    assert found["1"] == pytest.approx(178.0e-12, abs=0.1e-12)
    assert found["0"] == pytest.approx(-25.95e-12, abs=0.1e-12)
    assert found["2"] == pytest.approx(-37.0e-12, abs=0.1e-12)


def test_missing_current_gives_no_zero(tmp_path):
    garbled = CASE.read_text().replace("vmeas a hold 0", "rmeas a hold 1")
    log = run_deck(garbled, tmp_path)
    assert not zeros(log)
    assert re.search(r"(?im)^error", log)
