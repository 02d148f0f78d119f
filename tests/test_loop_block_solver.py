import importlib
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    sys.modules.pop("loop_bench", None)
    return importlib.import_module("loop_bench")


def fake_runs(monkeypatch, bench, klu_failure, every_solver=False):
    decks = []

    def run(folder, name, text, timeout_s, **kwargs):
        decks.append(text)
        if klu_failure and (every_solver or bench.KLU in text):
            raise bench.spice_run.SpiceError("%s: %s (see %s.log)" % (name, klu_failure, name))
        return "log of " + name

    monkeypatch.setattr(bench.spice_run, "run", run)
    return decks


def test_oscillator_decks_run_with_klu(bench, monkeypatch):
    decks = fake_runs(monkeypatch, bench, None)
    deck = bench.oscillator_deck("osc_fit0", 7, [0.45], 36e-9)
    assert bench.KLU in deck.splitlines()
    assert bench.run_block("osc_fit0", deck, 900) == "log of osc_fit0"
    assert decks == [deck]
    assert bench.KLU in bench.vco_bench_deck(7, [0.75]).splitlines()
    assert bench.KLU not in bench.prelude("pump currents").splitlines()


def test_transient_operating_point_repeats_the_run_without_klu(bench, monkeypatch):
    decks = fake_runs(monkeypatch, bench, "Note: Transient op started")
    deck = bench.oscillator_deck("div_fit", 7, [0.825], 92e-9)
    assert bench.run_block("div_fit", deck, 900) == "log of div_fit"
    assert len(decks) == 2 and bench.KLU in decks[0]
    assert bench.KLU not in decks[1]
    assert decks[1].replace("\n", "") == deck.replace(bench.KLU, "").replace("\n", "")


def test_other_failures_are_not_repeated(bench, monkeypatch):
    decks = fake_runs(monkeypatch, bench, "Error: timestep too small")
    with pytest.raises(bench.spice_run.SpiceError):
        bench.run_block("osc_band8", bench.oscillator_deck("osc_band8", 8, [0.825], 14e-9), 900)
    assert len(decks) == 1


def test_a_transient_operating_point_with_either_solver_fails(bench, monkeypatch):
    decks = fake_runs(monkeypatch, bench, "Note: Transient op started", every_solver=True)
    with pytest.raises(bench.spice_run.SpiceError):
        bench.run_block("osc_fit4", bench.oscillator_deck("osc_fit4", 7, [1.2], 36e-9), 900)
    assert len(decks) == 2
