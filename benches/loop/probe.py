"""Run-time probe: a fixed count of time steps of the whole transistor deck projects the full run."""

import re

ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
REACHED = re.compile(r"^\s*probe_reached\s*=\s*([0-9.eE+-]+)\s*$", re.M)
POINTS = re.compile(r"^\s*probe_points\s*=\s*([0-9.eE+-]+)\s*$", re.M)


class ProbeError(Exception):
    pass


def control_lines(steps):
    """Lines for the probe deck's .control section, before and after its tran."""
    return (["stop after %d" % steps],
            ["let probe_points = length(time)", "print probe_points",
             "let probe_reached = time[length(time)-1]", "print probe_reached", "rusage time"])


def projected_seconds(log_text, span, steps):
    """Analysis seconds the whole span would take at the probe's rate of simulated time."""
    analysis = ANALYSIS.findall(log_text)
    reached = REACHED.findall(log_text)
    points = POINTS.findall(log_text)
    if not analysis or not reached or not points:
        raise ProbeError("probe log lacks its analysis time, reached time or point count")
    seconds, end, count = float(analysis[-1]), float(reached[-1]), float(points[-1])
    if count < 0.9 * steps:
        raise ProbeError("probe stopped after %d of %d steps" % (count, steps))
    if not (end > 0 and seconds > 0):
        raise ProbeError("probe reached %g s of simulated time in %g s" % (end, seconds))
    return seconds * span / end


def choose_form(projected_s, limit_s):
    """The whole transistor run within the limit, else the two-run form."""
    if not (projected_s >= 0 and limit_s > 0):
        raise ProbeError("bad projection %r against limit %r" % (projected_s, limit_s))
    return "full" if projected_s <= limit_s else "two_run"
