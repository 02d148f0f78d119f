import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from probe import ProbeError, choose_form, control_lines, projected_seconds  # noqa: E402

LOG = """
probe_reached = 4.500000e-08
Total analysis time (seconds) = 0
Total analysis time (seconds) = 180
"""


def test_projection_scales_with_span():
    # 180 s for 45 ns gives 40000 s for 10 us, from the last analysis time printed
    assert projected_seconds(LOG, 10e-6, 45e-9) == pytest.approx(40000.0)
    assert projected_seconds(LOG, 20e-6, 45e-9) == pytest.approx(80000.0)


def test_over_the_limit_selects_two_runs():
    assert choose_form(projected_seconds(LOG, 10e-6, 45e-9), 1200) == "two_run"
    assert choose_form(1199.0, 1200) == "full"
    assert choose_form(1201.0, 1200) == "two_run"


def test_probe_prints_what_the_projection_reads():
    lines = control_lines()
    assert "print probe_reached" in lines
    assert lines[-1] == "rusage time"


def test_missing_or_short_probe_fails():
    with pytest.raises(ProbeError):
        projected_seconds("Total analysis time (seconds) = 3.5\n", 10e-6, 45e-9)
    with pytest.raises(ProbeError):
        projected_seconds("probe_reached = 4.5e-08\n", 10e-6, 45e-9)
    with pytest.raises(ProbeError):
        # stopped short of its end
        projected_seconds(LOG.replace("4.500000e-08", "2.000000e-08"), 10e-6, 45e-9)
    with pytest.raises(ProbeError):
        projected_seconds(LOG.replace("= 180", "= 0"), 10e-6, 45e-9)
    with pytest.raises(ProbeError):
        choose_form(float("nan"), 1200)


def test_two_run_form_starts_over_thirty_minutes():
    from loop_runs import FULL_LIMIT_S
    assert FULL_LIMIT_S == 30 * 60
    assert choose_form(25 * 60, FULL_LIMIT_S) == "full"
    assert choose_form(31 * 60, FULL_LIMIT_S) == "two_run"
