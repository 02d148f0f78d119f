import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_figures  # noqa: E402
from vco_figures import FigureError, figures  # noqa: E402

STEP = 8e-12
START, STOP = 18e-9, 36e-9
GAIN = 150e6


def band_frequency(band, control):
    """One percent a band from 2.40 GHz, 150 MHz/V about vmid."""
    return 2.40e9 * 1.01 ** band + GAIN * (control - 0.825)


def write_run(path, frequency, swing, control, divided=0.5, current=2.8e-3):
    lines = ["time vd vdiv vqi vqq vc iosc"]
    steps = int((STOP - START) / STEP)
    for k in range(steps + 1):
        t = START + k * STEP
        vd = swing * math.sin(2 * math.pi * frequency * t)
        vdiv = 0.4 * math.sin(2 * math.pi * frequency * divided * t)
        vqq = 0.4 * math.cos(2 * math.pi * frequency * divided * t)
        lines.append("%.6e %.6e %.6e %.6e %.6e %.6e %.6e" % (t, vd, vdiv, vdiv, vqq, control, -current))
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, swing_of=None, divided_of=None, drift=0.004):
    swing_of = swing_of or (lambda band, control: 1.0)
    divided_of = divided_of or (lambda band, control: 0.5)
    for band in vco_figures.BANDS:
        for text in vco_figures.CONTROLS:
            control = float(text)
            write_run(folder / ("osc_b%d_v%s.dat" % (band, text)), band_frequency(band, control),
                      swing_of(band, control), control, divided_of(band, control))
    # points 0 and 1 are at 125 C, 2 and 3 at -40 C, 4 at 27 C
    for band in vco_figures.DRIFT_BANDS:
        for point, celsius in zip(vco_figures.DRIFT_POINTS, [125, 125, -40, -40, 27]):
            scale = 1 + drift * (celsius + 40) / 165
            write_run(folder / ("drift_b%d_p%d.dat" % (band, point)),
                      band_frequency(band, 0.825) * scale, 1.0, 0.825)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    write_bench(folder, swing_of=lambda band, control: 1.0 - 0.02 * band + 0.1 * control)
    return figures(folder)


def test_coverage_and_gain(clean):
    assert clean["f_min_ghz"] == pytest.approx((2.40e9 + GAIN * (0.45 - 0.825)) / 1e9, rel=1e-4)
    assert clean["f_max_ghz"] == pytest.approx(band_frequency(15, 1.2) / 1e9, rel=1e-4)
    for band in (0, 7, 15):
        assert clean["kvco_b%02d_mhz_v" % band] == pytest.approx(150, rel=5e-3)
    assert clean["kvco_spread"] == pytest.approx(1.0, abs=1e-2)


def test_overlap_reach_and_margin(clean):
    # the widest step is the last one, 1% of band 14
    last_step = band_frequency(15, 0.825) - band_frequency(14, 0.825)
    assert clean["overlap_min"] == pytest.approx((GAIN * 0.75 - last_step) / last_step, rel=1e-3)
    up = 100 * GAIN * 0.375 / band_frequency(15, 0.825)
    assert clean["reach_up_pct"] == pytest.approx(up, rel=1e-3)
    assert clean["drift_pct"] == pytest.approx(0.4, rel=1e-3)
    assert clean["reach_margin_pct"] == pytest.approx(up - 0.7 - 0.4, rel=1e-3)


def test_swing_and_toggles(clean):
    assert clean["swing_min_v"] == pytest.approx(1.0 - 0.3 + 0.045, rel=1e-2)
    assert clean["swing_v"] == pytest.approx(1.0 - 0.14 + 0.0825, rel=1e-2)
    assert clean["toggle_bands"] == 16
    assert clean["idd_ma"] == pytest.approx(2.8)


def test_a_band_that_follows_the_input_is_counted(tmp_path):
    write_bench(tmp_path, divided_of=lambda band, control: 1.0 if band == 3 and control > 1 else 0.5)
    assert figures(tmp_path)["toggle_bands"] == 15


def test_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "drift_b7_p1.dat").unlink()
    with pytest.raises(FigureError, match="missing"):
        figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "osc_b5_v0.75.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(FigureError, match="not a number"):
        figures(tmp_path)


def test_bands_out_of_order_fail(tmp_path):
    write_bench(tmp_path)
    write_run(tmp_path / "osc_b9_v0.825.dat", band_frequency(7, 0.825), 1.0, 0.825)
    with pytest.raises(FigureError):
        figures(tmp_path)


def write_short_run(path, first, second, cycles):
    """cycles at first, then cycles at second, with one edge to spare."""
    lines = ["time vd vdiv vqi vqq vc iosc"]
    t, phase, k = 0.0, 0.0, 0
    span = (cycles + 1) / first + cycles / second + 0.1 / second
    while t <= span:
        frequency = first if t < (cycles + 1) / first else second
        vd = math.sin(phase)
        half = math.sin(phase / 2)
        lines.append("%.6e %.6e %.6e %.6e %.6e 0.825 -2.8e-3" % (t, vd, half, half, math.cos(phase / 2)))
        phase += 2 * math.pi * frequency * STEP
        k += 1
        t = k * STEP
    path.write_text("\n".join(lines) + "\n")


def test_eight_cycle_blocks_are_enough(tmp_path):
    path = tmp_path / "run.dat"
    write_short_run(path, 2.5e9, 2.5e9, vco_figures.CYCLES)
    found = vco_figures.measure_run(path)
    assert vco_figures.CYCLES == 8
    assert found["frequency"] == pytest.approx(2.5e9, rel=1e-4)
    assert found["stop"] - found["start"] == pytest.approx(8 / 2.5e9, rel=1e-3)


def test_block_that_moved_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_short_run(path, 2.5e9, 2.5e9 * 1.002, vco_figures.CYCLES)
    with pytest.raises(FigureError, match="not settled"):
        vco_figures.measure_run(path)
