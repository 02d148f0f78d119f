import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import jitter_budget  # noqa: E402

LOOP = {"f_ref_hz": 100e6, "f_vco_hz": 2.56e9, "kvco_hz_v": 150e6, "icp_a": 100e-6,
        "r1_ohm": 5670.0, "c1_f": 320e-12, "c2_f": 12e-12, "r3_ohm": 12e3, "c3_f": 0.1e-12}
COLUMNS = ["mash", "pump", "vco", "ref_rx", "filter", "divider", "total"]


def inputs_with(**levels):
    sources = {key: [[1e3, 0.0], [1e9, 0.0]] for key in jitter_budget.TABLE_KEYS.values()}
    for source, level in levels.items():
        sources[jitter_budget.TABLE_KEYS[source]] = [[1e3, level], [1e9, level]]
    return {"loop": dict(LOOP), "sources": sources}


def written_table(tmp_path, inputs):
    path = tmp_path / "jitter_sources.dat"
    jitter_budget.write_sources(path, inputs)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# phase noise estimate")
    assert lines[1].split() == ["offset_hz"] + COLUMNS
    rows = [[float(x) for x in line.split()] for line in lines[2:]]
    return {name: [row[k] for row in rows] for k, name in enumerate(["offset_hz"] + COLUMNS)}


# Sources table

def test_oscillator_passes_far_out_and_pump_in_band(tmp_path):
    table = written_table(tmp_path, inputs_with(vco=1e-14, pump=1e-22))
    # far above the loop's band the oscillator's own density leaves unchanged, halved for one sideband
    assert table["offset_hz"][-1] == pytest.approx(50e6, rel=1e-6)
    assert table["vco"][-1] == pytest.approx(10 * math.log10(1e-14 / 2), abs=0.1)
    # deep in the band the pump current maps through (2 pi N / Icp)^2
    scale = (2 * math.pi * LOOP["f_vco_hz"] / LOOP["f_ref_hz"] / LOOP["icp_a"]) ** 2
    assert table["pump"][0] == pytest.approx(10 * math.log10(1e-22 * scale / 2), abs=0.1)
    # and the oscillator is suppressed there, the pump far out
    assert table["vco"][0] < table["vco"][-1] - 30
    assert table["pump"][-1] < table["pump"][0] - 30


def test_total_is_power_sum(tmp_path):
    table = written_table(tmp_path, inputs_with(vco=1e-14, pump=1e-22, filter=1e-16))
    for k in (0, 40, 80, 160):
        power = sum(10 ** (table[name][k] / 10) for name in COLUMNS[:-1])
        assert table["total"][k] == pytest.approx(10 * math.log10(power), abs=0.01)


def test_table_integrates_to_the_budget(tmp_path):
    inputs = inputs_with(vco=1e-14, pump=1e-22, filter=1e-16, divider=1e-30)
    table = written_table(tmp_path, inputs)
    seconds = jitter_budget.budget(inputs)
    freqs = table["offset_hz"]
    for name in ("mash", "pump", "vco", "filter", "divider"):
        values = [2 * 10 ** (x / 10) for x in table[name]]
        variance = jitter_budget.integrate(freqs, values)
        jitter = math.sqrt(variance) / (2 * math.pi * LOOP["f_vco_hz"])
        assert jitter == pytest.approx(seconds[name], rel=0.02), name


def test_sources_table_needs_every_input(tmp_path):
    inputs = inputs_with(vco=1e-14)
    del inputs["loop"]["icp_a"]
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.write_sources(tmp_path / "jitter_sources.dat", inputs)
    inputs = inputs_with(vco=1e-14)
    inputs["sources"]["vco_phase_rad2_hz"] = [[1e5, 1e-14], [1e7, 1e-14]]
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.write_sources(tmp_path / "jitter_sources.dat", inputs)
