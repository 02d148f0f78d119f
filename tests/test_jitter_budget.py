import json
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import jitter_budget  # noqa: E402

F_REF = 100e6
trapezoid = getattr(numpy, "trapezoid", None) or numpy.trapz
LOOP = {"f_ref_hz": F_REF, "f_vco_hz": 2.5625e9, "kvco_hz_v": 150e6, "icp_a": 100e-6,
        "r1_ohm": 4840.0, "c1_f": 375e-12, "c2_f": 14.6e-12, "r3_ohm": 22e3, "c3_f": 1.5e-12}


def closed_form_flat(low, high):
    # integral of (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^2 over low..high, both sidebands
    def primitive(f):
        return 4 * (f / 2 - F_REF * math.sin(2 * math.pi * f / F_REF) / (4 * math.pi))
    return 2 * (2 * math.pi) ** 2 / (12 * F_REF) * (primitive(high) - primitive(low))


def reference_closed(f):
    # the same loop written out again: third-order filter, Icp Z Kvco / (N s), half-period delay
    s = 2j * numpy.pi * f
    c = LOOP
    y = s * c["c2_f"] + 1 / (c["r1_ohm"] + 1 / (s * c["c1_f"])) + 1 / (c["r3_ohm"] + 1 / (s * c["c3_f"]))
    z = 1 / y / (1 + s * c["r3_ohm"] * c["c3_f"])
    n = c["f_vco_hz"] / c["f_ref_hz"]
    g = c["icp_a"] * z * c["kvco_hz_v"] / (n * s) * numpy.exp(-s / (2 * F_REF))
    return g / (1 + g)


def test_mash_flat_response_matches_closed_form():
    value = jitter_budget.mash_variance(F_REF, lambda f: 1.0)
    assert value == pytest.approx(closed_form_flat(10e3, 50e6), rel=0.005)


def test_mash_through_known_loop():
    freqs = numpy.geomspace(10e3, 50e6, 200001)
    density = (2 * numpy.pi) ** 2 / (12 * F_REF) * (2 * numpy.sin(numpy.pi * freqs / F_REF)) ** 2
    expected = 2 * trapezoid(density * numpy.abs(reference_closed(freqs)) ** 2, freqs)
    value = jitter_budget.mash_variance(F_REF, lambda f: jitter_budget.closed_loop(f, LOOP))
    assert value == pytest.approx(expected, rel=0.01)


def test_mash_positive_feedback_differs():
    # a swapped feedback sign, G / (1 - G), must not pass for the loop above
    def swapped(f):
        g = jitter_budget.open_loop(f, LOOP)
        return g / (1 - g)
    right = jitter_budget.mash_variance(F_REF, lambda f: jitter_budget.closed_loop(f, LOOP))
    wrong = jitter_budget.mash_variance(F_REF, swapped)
    assert abs(wrong / right - 1) > 0.2


def flat_inputs(level=1e-30):
    table = [[1e3, level], [1e9, level]]
    return {"loop": dict(LOOP), "sources": {key: table for key in jitter_budget.TABLE_KEYS.values()}}


def test_budget_root_sum_and_reference_source():
    inputs = flat_inputs(0.0)
    inputs["sources"]["ref_timing_s2_hz"] = [[1e3, 1e-30], [1e9, 1e-30]]
    seconds = jitter_budget.budget(inputs)
    # reference timing passes |H|^2 in seconds
    freqs = numpy.geomspace(10e3, 50e6, 200001)
    expected = math.sqrt(trapezoid(1e-30 * numpy.abs(reference_closed(freqs)) ** 2, freqs))
    assert seconds["ref_rx"] == pytest.approx(expected, rel=0.01)
    assert seconds["rms"] == pytest.approx(math.hypot(seconds["mash"], seconds["ref_rx"]), rel=1e-9)


def test_missing_file_fails(tmp_path):
    assert jitter_budget.main(["jitter_budget.py", str(tmp_path / "absent.json")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text('{"loop": {"f_ref_hz": 1e8,')
    assert jitter_budget.main(["jitter_budget.py", str(path)]) == 1


def test_missing_source_fails(tmp_path):
    inputs = flat_inputs()
    del inputs["sources"]["vco_phase_rad2_hz"]
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(inputs))
    assert jitter_budget.main(["jitter_budget.py", str(path)]) == 1


def test_short_table_fails():
    inputs = flat_inputs()
    inputs["sources"]["pump_current_a2_hz"] = [[1e5, 1e-24], [1e7, 1e-24]]
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.budget(inputs)


def test_text_value_fails():
    inputs = flat_inputs()
    inputs["loop"]["icp_a"] = "100u"
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.budget(inputs)


def test_report_prints_every_source(capsys, tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(flat_inputs()))
    assert jitter_budget.main(["jitter_budget.py", str(path)]) == 0
    out = capsys.readouterr().out
    for name, _ in jitter_budget.SOURCES:
        assert "jitter_%s_ps = " % name in out
    assert out.strip().splitlines()[-1].startswith("jitter_rms_ps = ")
