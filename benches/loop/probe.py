"""Run-time probe: the analysis time of a short run of the whole transistor deck projects the full run."""

import re

ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
REACHED = re.compile(r"^\s*probe_reached\s*=\s*([0-9.eE+-]+)\s*$", re.M)


class ProbeError(Exception):
    pass


def control_lines():
    """Lines for the probe deck's .control section, after its tran."""
    return ["let probe_reached = time[length(time)-1]", "print probe_reached", "rusage time"]


def projected_seconds(log_text, span, stop):
    """Analysis seconds the whole span would take at the rate of a run that went to stop."""
    analysis = ANALYSIS.findall(log_text)
    reached = REACHED.findall(log_text)
    if not analysis or not reached:
        raise ProbeError("probe log lacks its analysis time or reached time")
    seconds, end = float(analysis[-1]), float(reached[-1])
    if not (stop > 0 and end >= stop * (1 - 1e-6)):
        raise ProbeError("probe reached %g s of its %g s" % (end, stop))
    if not seconds > 0:
        raise ProbeError("probe took %g s" % seconds)
    return seconds * span / end


def choose_form(projected_s, limit_s):
    """The whole transistor run within the limit, else the two-run form."""
    if not (projected_s >= 0 and limit_s > 0):
        raise ProbeError("bad projection %r against limit %r" % (projected_s, limit_s))
    return "full" if projected_s <= limit_s else "two_run"
