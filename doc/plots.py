#!/usr/bin/env python3
"""Plots for the datasheet from a loop bench run folder: python3 doc/plots.py RUN_FOLDER CORNER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import lock_measure  # noqa: E402
import loop_runs  # noqa: E402
import spice_run  # noqa: E402


def tuning(folder, corner):
    lines = (folder / "oscillator_fit.dat").read_text().split("\n")
    if not lines[0].startswith("vctrl_v"):
        raise SystemExit("%s/oscillator_fit.dat has no header line" % folder)
    points = [tuple(float(x) for x in line.split()) for line in lines[1:] if line.strip()]
    if len(points) < 5:
        raise SystemExit("%s/oscillator_fit.dat holds %d points" % (folder, len(points)))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], "o-")
    axes.axhline(loop_runs.ALPHA * 0.1, linestyle=":", color="grey")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Preset band, schematic, loop bench at %s" % corner, fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / ("tuning_%s.png" % corner), dpi=100)
    return points


def printed(folder, name):
    for line in (folder / "command.log").read_text().splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def lock_transient(folder, corner, table):
    vdd = {"tt": 1.8, "slow": 1.71, "fast": 1.89}[corner]
    columns = spice_run.read_columns(folder / "settle.dat", loop_runs.SETTLE_VECTORS)
    div = loop_runs.edges_of(columns, "v(divclk)", vdd)
    frequency = [loop_runs.oscillator_at(table, loop_runs.value_at(columns["time"], columns["v(vctrl)"], t))
                 for t in div[1:]]
    moduli = loop_runs.period_moduli(div, frequency)
    ref = loop_runs.edges_of(columns, "v(refclk)", vdd, after=25e-9)
    used = [t for t in div[1:] if t > ref[0] - 1e-9]
    moduli = moduli[len(moduli) - len(used):]
    diffs = lock_measure.pair_edges(ref, used, loop_runs.T_REF)
    term = lock_measure.mash_term(moduli, loop_runs.ALPHA, loop_runs.T_VCO)
    corrected = [(d - m) * 1e12 for d, m in zip(diffs, term)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    step = max(1, len(columns["time"]) // 4000)
    top.plot([t * 1e6 for t in columns["time"][::step]], columns["v(vctrl)"][::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Settling run, transistor core with fitted oscillator and divider, %s" % corner,
                  fontsize=9)
    bottom.plot([t * 1e6 for t in used], corrected, lw=0.8)
    step_at = printed(folder, "step_at_us")
    if step_at is not None:
        for axes in (top, bottom):
            axes.axvline(step_at, linestyle=":", color="grey")
    bottom.set_ylabel("edge difference\nless MASH term (ps)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / ("lock_transient_%s.png" % corner), dpi=100)


if __name__ == "__main__":
    run_folder, corner_name = Path(sys.argv[1]), sys.argv[2]
    lock_transient(run_folder, corner_name, tuning(run_folder, corner_name))
