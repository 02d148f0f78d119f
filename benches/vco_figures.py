#!/usr/bin/python3
"""Figures of the vco bench from the waveforms its deck writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc_measure  # noqa: E402

BANDS = range(16)
CONTROLS = ["0.45", "0.75", "0.825", "0.9", "1.2"]
VMID = "0.825"
DRIFT_BANDS = [0, 7, 15]
DRIFT_POINTS = range(5)
BAND_ERROR_PCT = 0.7
DIVIDED_RATIO_ERROR = 0.002
DIVIDED_SWING_V = 0.2
COLUMNS = ["vd", "vdiv", "vqi", "vqq", "vc", "iosc"]
# Blocks of 8 cycles keep a run near 7 ns (17 rising edges). On 20 ns runs at tt, blocks of 8
# and of 16 cycles gave band edges within 1e-4, Kvco within 0.2% and reach and drift within
# 0.004 percentage points of each other.
CYCLES = 8


class FigureError(Exception):
    pass


def read_run(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.exists():
        raise FigureError("missing waveform file %s" % path)
    with path.open() as handle:
        header = handle.readline().split()
        if header[:1] != ["time"] or any(name not in header for name in COLUMNS):
            raise FigureError("%s: columns %s, expected time and %s" % (path, header, COLUMNS))
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise FigureError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(header)))
            try:
                for name, field in zip(header, fields):
                    columns[name].append(float(field))
            except ValueError:
                raise FigureError("%s line %d: not a number" % (path, number))
    return columns


def mean_between(times, values, start, stop):
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    if not inside:
        raise FigureError("no samples between %.4g and %.4g s" % (start, stop))
    return sum(inside) / len(inside)


def measure_run(path):
    """Settled frequency, swing, mean vctrl and supply current, and whether both dividers toggle."""
    columns = read_run(path)
    times = columns["time"]
    try:
        found = osc_measure.settled(times, columns["vd"], CYCLES)
    except osc_measure.OscMeasureError as error:
        raise FigureError("%s: %s" % (path.name, error))
    start, stop = found["start"], found["stop"]
    toggles = True
    for name in ("vdiv", "vqi", "vqq"):
        ratio = osc_measure.divided_ratio(times, columns[name], start, stop, found["frequency"])
        swing = osc_measure.block_swing(times, columns[name], start, stop)
        if abs(ratio - 0.5) > DIVIDED_RATIO_ERROR or swing < DIVIDED_SWING_V:
            toggles = False
    found["vctrl"] = mean_between(times, columns["vc"], start, stop)
    found["current"] = -mean_between(times, columns["iosc"], start, stop)
    found["toggles"] = toggles
    return found


def band_step(fm, band):
    if band == 0:
        return fm[1] - fm[0]
    if band == len(fm) - 1:
        return fm[band] - fm[band - 1]
    return (fm[band + 1] - fm[band - 1]) / 2


def figures(folder):
    folder = Path(folder)
    runs = {}
    for band in BANDS:
        for control in CONTROLS:
            runs[band, control] = measure_run(folder / ("osc_b%d_v%s.dat" % (band, control)))
    drift_runs = {}
    for band in DRIFT_BANDS:
        for point in DRIFT_POINTS:
            name = "drift_b%d_p%d.dat" % (band, point)
            drift_runs[band, point] = measure_run(folder / name)

    low = [runs[band, CONTROLS[0]]["frequency"] for band in BANDS]
    mid = [runs[band, VMID]["frequency"] for band in BANDS]
    high = [runs[band, CONTROLS[-1]]["frequency"] for band in BANDS]
    for band in BANDS:
        if not low[band] < mid[band] < high[band]:
            raise FigureError("band %d does not rise with vctrl: %.4g, %.4g, %.4g Hz"
                              % (band, low[band], mid[band], high[band]))
    for band in BANDS[1:]:
        if not mid[band] > mid[band - 1]:
            raise FigureError("band %d is not above band %d at vmid" % (band, band - 1))

    out = {}
    out["f_min_ghz"] = min(low + high) / 1e9
    out["f_max_ghz"] = max(low + high) / 1e9
    out["overlap_min"] = min((high[band] - low[band + 1]) / (mid[band + 1] - mid[band])
                             for band in BANDS[:-1])

    for band in BANDS:
        below, above = runs[band, "0.75"], runs[band, "0.9"]
        kvco = osc_measure.gain(below["frequency"], above["frequency"], below["vctrl"], above["vctrl"])
        out["kvco_b%02d_mhz_v" % band] = kvco / 1e6
    gains = [out["kvco_b%02d_mhz_v" % band] for band in BANDS]
    if min(gains) <= 0:
        raise FigureError("a band's gain at vmid is not positive")
    out["kvco_spread"] = max(gains) / min(gains)

    out["reach_up_steps"] = min((high[b] - mid[b]) / band_step(mid, b) for b in BANDS)
    out["reach_down_steps"] = min((mid[b] - low[b]) / band_step(mid, b) for b in BANDS)
    out["reach_up_pct"] = min(100 * (high[b] / mid[b] - 1) for b in BANDS)
    out["reach_down_pct"] = min(100 * (1 - low[b] / mid[b]) for b in BANDS)
    drifts = []
    for band in DRIFT_BANDS:
        values = [drift_runs[key]["frequency"] for key in drift_runs if key[0] == band]
        drifts.append(100 * (max(values) / min(values) - 1))
    out["drift_pct"] = max(drifts)
    reach = min(out["reach_up_pct"], out["reach_down_pct"])
    out["reach_margin_pct"] = reach - BAND_ERROR_PCT - out["drift_pct"]

    out["swing_v"] = runs[7, VMID]["swing"]
    out["swing_min_v"] = min(run["swing"] for run in runs.values())
    out["idd_ma"] = runs[7, VMID]["current"] * 1e3
    out["toggle_bands"] = sum(1 for band in BANDS
                              if all(runs[band, control]["toggles"] for control in CONTROLS))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vco figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(folder)
    except (FigureError, osc_measure.OscMeasureError) as error:
        print("vco figures: %s" % error, file=sys.stderr)
        return 1
    for name, value in found.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
