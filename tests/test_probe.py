import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from probe import ProbeError, choose_form, projected_seconds  # noqa: E402

LOG = """
probe_points = 2.000000e+03
probe_reached = 2.000000e-09
Total analysis time (seconds) = 3.5
"""


def test_projection_scales_with_span():
    # 3.5 s for 2 ns gives 10500 s for 6 us
    assert projected_seconds(LOG, 6e-6, 2000) == pytest.approx(10500.0)


def test_over_the_limit_selects_two_runs():
    assert choose_form(projected_seconds(LOG, 6e-6, 2000), 1200) == "two_run"
    assert choose_form(1199.0, 1200) == "full"
    assert choose_form(1201.0, 1200) == "two_run"


def test_missing_or_short_probe_fails():
    with pytest.raises(ProbeError):
        projected_seconds("Total analysis time (seconds) = 3.5\n", 6e-6, 2000)
    with pytest.raises(ProbeError):
        projected_seconds(LOG.replace("2.000000e+03", "1.200000e+02"), 6e-6, 2000)
    with pytest.raises(ProbeError):
        projected_seconds(LOG.replace("2.000000e-09", "0"), 6e-6, 2000)
    with pytest.raises(ProbeError):
        choose_form(float("nan"), 1200)
