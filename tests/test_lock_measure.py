import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from lock_measure import (MeasureError, is_locked, lock_figures, pair_edges,  # noqa: E402
                          rising_crossings)
sys.path.insert(0, str(Path(__file__).resolve().parent))
from mash_run import mash_moduli  # noqa: E402

T_REF = 10e-9
FRAC = 39322
ALPHA = 25 + FRAC / 65536
T_VCO = T_REF / ALPHA


@pytest.fixture(scope="module")
def moduli():
    return mash_moduli(int_word=25, frac_word=FRAC, cycles=400)


def running_term(moduli):
    sums, total = [], 0.0
    for n in moduli:
        total += n - ALPHA
        sums.append(total)
    mean = sum(sums) / len(sums)
    return [T_VCO * (s - mean) for s in sums]


def locked_diffs(moduli, offset, seed=7):
    noise = random.Random(seed)
    return [offset + m + noise.gauss(0, 0.5e-12) for m in running_term(moduli)]


def test_real_sequence_has_the_modulator_swing(moduli):
    assert set(moduli) <= set(range(23, 30))
    assert len(set(moduli)) >= 3
    assert sum(moduli) / len(moduli) == pytest.approx(ALPHA, abs=0.02)


def test_known_offset_is_returned(moduli):
    figures = lock_figures(locked_diffs(moduli, 37e-12), moduli, ALPHA, T_VCO)
    assert figures["mean_s"] == pytest.approx(37e-12, abs=2e-12)
    assert figures["drift_s"] < 3e-12
    assert is_locked(figures, transistor_ok=True)
    assert not is_locked(figures, transistor_ok=False)


def test_swapped_sign_is_kept(moduli):
    figures = lock_figures(locked_diffs(moduli, -37e-12), moduli, ALPHA, T_VCO)
    assert figures["mean_s"] == pytest.approx(-37e-12, abs=2e-12)
    assert is_locked(figures, transistor_ok=True)


def test_offset_beyond_limit_is_not_locked(moduli):
    figures = lock_figures(locked_diffs(moduli, 150e-12), moduli, ALPHA, T_VCO)
    assert figures["mean_s"] == pytest.approx(150e-12, abs=2e-12)
    assert not is_locked(figures, transistor_ok=True)


def test_slewing_sequence_is_not_locked(moduli):
    # the same sequence cut short while a 300 ps error still decays with a 40-cycle time constant
    short = moduli[:70]
    term = running_term(short)
    diffs = [20e-12 + 300e-12 * math.exp(-k / 40) + m for k, m in enumerate(term)]
    figures = lock_figures(diffs, short, ALPHA, T_VCO)
    assert figures["drift_s"] > 10e-12
    assert not is_locked(figures, transistor_ok=True)


def test_uncorrected_windows_wander(moduli):
    # the raw edge differences of a locked loop move by more than 10 ps between 16-cycle halves
    raw = locked_diffs(moduli, 0.0)
    worst = 0.0
    for end in range(32, len(raw)):
        window = raw[end - 32:end]
        worst = max(worst, abs(sum(window[16:]) - sum(window[:16])) / 16)
    assert worst > 10e-12


def test_missing_or_garbled_inputs_fail(moduli):
    diffs = locked_diffs(moduli, 0.0)
    with pytest.raises(MeasureError):
        lock_figures(diffs, [], ALPHA, T_VCO)
    with pytest.raises(MeasureError):
        lock_figures(diffs[:-1], moduli, ALPHA, T_VCO)
    with pytest.raises(MeasureError):
        lock_figures(diffs[:10], moduli[:10], ALPHA, T_VCO)
    garbled = list(diffs)
    garbled[-3] = float("nan")
    with pytest.raises(MeasureError):
        lock_figures(garbled, moduli, ALPHA, T_VCO)
    with pytest.raises(MeasureError):
        lock_figures(diffs, moduli, ALPHA, -T_VCO)


def test_edge_pairing_sign_and_interpolation():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert rising_crossings(times, [0.0, 1.0, 0.0, 0.5, 1.0], 0.5) == [0.5, 3.0]
    ref = [10e-9, 20e-9, 30e-9]
    late = pair_edges(ref, [10.2e-9, 20.3e-9, 29.9e-9], T_REF)
    assert late == pytest.approx([0.2e-9, 0.3e-9, -0.1e-9])
    with pytest.raises(MeasureError):
        pair_edges(ref, [45e-9], T_REF)
    with pytest.raises(MeasureError):
        pair_edges([], [10e-9], T_REF)
    with pytest.raises(MeasureError):
        rising_crossings([0.0], [0.0], 0.5)
