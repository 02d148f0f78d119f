#!/usr/bin/env python3
"""CPU and wall time of every bench run of a sign-off run, from the figures that each run printed."""

import re
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")
FIGURE = re.compile(r"^\s*(cpu_s|wall_s)\s*=\s*(\S+)\s*$", re.M)


class RunTimeError(Exception):
    pass


def read_times(text, where):
    """The last cpu_s and wall_s printed in a log, or None for each one that is missing."""
    found = {"cpu_s": None, "wall_s": None}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise RunTimeError("%s: %s = %s is not a number" % (where, name, value))
        if not number >= 0:
            raise RunTimeError("%s: %s = %s is not a time" % (where, name, value))
        found[name] = number
    return found["cpu_s"], found["wall_s"]


def place(config_folder, log):
    """(part, bench, point) of a run's log: part is "spec" or "fault NAME"."""
    parts = log.relative_to(config_folder).parts[:-1]
    if len(parts) < 3 or parts[-3] != "spec":
        return None
    if parts[0] == "spec" and len(parts) == 3:
        return "spec", parts[1], parts[2]
    if parts[0] == "faults" and len(parts) >= 5:
        return "fault " + parts[1], parts[-2], parts[-1]
    return None


def collect(config_folder):
    """Every bench run under a configuration's sign-off folder, with its times."""
    config_folder = Path(config_folder)
    if not (config_folder / "report.json").is_file():
        raise RunTimeError("%s has no report.json, so no sign-off run finished there" % config_folder)
    runs = []
    for name in LOGS:
        for log in sorted(config_folder.rglob(name)):
            where = place(config_folder, log)
            if where is None:
                continue
            cpu, wall = read_times(log.read_text(errors="replace"), log)
            runs.append({"config": config_folder.name, "part": where[0], "bench": where[1], "point": where[2],
                         "cpu_s": cpu, "wall_s": wall})
    if not runs:
        raise RunTimeError("%s holds no bench run" % config_folder)
    return runs


def bench_totals(runs):
    """{(config, part, bench): (runs, cpu_s, wall_s, runs without times)}."""
    totals = {}
    for run in runs:
        key = (run["config"], run["part"], run["bench"])
        count, cpu, wall, missing = totals.get(key, (0, 0.0, 0.0, 0))
        if run["cpu_s"] is None or run["wall_s"] is None:
            missing += 1
        else:
            cpu += run["cpu_s"]
            wall += run["wall_s"]
        totals[key] = (count + 1, cpu, wall, missing)
    return totals


def longest(runs, count=3):
    """The runs of longest wall time, longest first."""
    timed = [run for run in runs if run["wall_s"] is not None]
    return sorted(timed, key=lambda run: run["wall_s"], reverse=True)[:count]


def table(runs):
    lines = ["%-14s %-24s %-12s %-30s %9s %9s" % ("configuration", "part", "bench", "point", "cpu_s", "wall_s")]
    for run in runs:
        cpu = "-" if run["cpu_s"] is None else "%.0f" % run["cpu_s"]
        wall = "-" if run["wall_s"] is None else "%.0f" % run["wall_s"]
        lines.append("%-14s %-24s %-12s %-30s %9s %9s" % (run["config"], run["part"], run["bench"], run["point"],
                                                          cpu, wall))
    lines.append("")
    lines.append("%-14s %-24s %-12s %5s %12s %12s %s" % ("configuration", "part", "bench", "runs", "cpu_min",
                                                         "wall_min", "without times"))
    cpu_all, missing_all = 0.0, 0
    for (config, part, bench), (count, cpu, wall, missing) in sorted(bench_totals(runs).items()):
        lines.append("%-14s %-24s %-12s %5d %12.1f %12.1f %s" % (config, part, bench, count, cpu / 60, wall / 60,
                                                                 missing or ""))
        cpu_all += cpu
        missing_all += missing
    lines.append("bench runs: %d, %.1f CPU-minutes printed by the runs themselves, %d runs printed no times"
                 % (len(runs), cpu_all / 60, missing_all))
    lines.append("longest bench runs: " + ", ".join(
        "%s %s %s %.0f s wall" % (run["bench"], run["point"], run["part"], run["wall_s"]) for run in longest(runs)))
    return "\n".join(lines)


def main(folders):
    if not folders:
        raise RunTimeError("usage: run_times.py SIGNOFF_FOLDER...")
    runs = []
    for folder in folders:
        runs += collect(folder)
    print(table(runs))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunTimeError as problem:
        print("run_times: %s" % problem, file=sys.stderr)
        sys.exit(1)
