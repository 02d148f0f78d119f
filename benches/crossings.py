#!/usr/bin/python3
"""Runs one deck bench at one corner crossing outside CI, and gathers the runs into one summary."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/coil_pedestal.toml"
OUT = Path("build/crossings")

# The passive crossings need their own corners, because signoff takes res and cap
# only from a corner: --at res=low becomes a deck parameter, which no deck uses.
PASSIVES = OUT / "passives.toml"
PASSIVE_CORNERS = """include = "signoff/coil_pedestal.toml"

[[corner]]
name = "slow_low_rc"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "fast_high_rc"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
"""

CROSSINGS = {
    "slow_cold": (CONFIG, ["--corner", "slow", "--at", "temp=-40", "--at", "vdd=1.71"]),
    "fast_hot_low": (CONFIG, ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.71"]),
    "slow_low_rc": (str(PASSIVES), ["--corner", "slow_low_rc"]),
    "fast_high_rc": (str(PASSIVES), ["--corner", "fast_high_rc"]),
}

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
MORE = re.compile(r" and (\d+) more$")


def parse(bench, text, returncode):
    """Reads what signoff sim printed for one run; any doubt makes the run a crash."""
    runs, rows, problems = [], [], []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                problems.append("unparsed row line: " + line)
                continue
            name, status, rest = match.groups()
            rows.append({"row": name, "status": status, "detail": rest.lstrip(" :")})
        elif line.startswith(bench + " ") and ": " in line:
            head, body = line.split(": ", 1)
            figures, hidden = {}, 0
            # signoff shortens a long line to its first figures and "and N more"
            more = MORE.search(body)
            if more:
                hidden = int(more.group(1))
                body = body[:more.start()]
            for item in body.split(", "):
                match = FIGURE.match(item.strip())
                if not match:
                    problems.append("no figures: " + body[:300])
                    break
                # a vector is printed as its least and greatest value
                try:
                    values = [float(value) for value in match.group(2).split("..")]
                except ValueError:
                    problems.append("figure not a number: " + item)
                    break
                if len(values) > 2:
                    problems.append("figure not a number: " + item)
                    break
                figures[match.group(1)] = values[0] if len(values) == 1 else values
            runs.append({"where": head[len(bench) + 1:], "figures": figures, "not_printed": hidden})

    if not runs and not problems:
        problems.append("no figure line for bench " + bench)
    if any(row["status"] == "not measured" for row in rows):
        problems.append("a row was not measured")
    missed = [row for row in rows if row["status"] == "missed"]
    if returncode not in (0, 1):
        problems.append("signoff exit %d" % returncode)
    elif returncode == 1 and not missed and not problems:
        problems.append("signoff exit 1 without a missed row")
    elif returncode == 0 and missed:
        problems.append("signoff exit 0 with a missed row")

    return {
        "bench": bench,
        "runs": runs,
        "rows": rows,
        "crashed": bool(problems),
        "problems": problems,
    }


def show(value):
    if isinstance(value, list):
        return "%g..%g" % tuple(value)
    return "%g" % value


def summary_line(record):
    met = [row["row"] for row in record["rows"] if row["status"] == "met"]
    missed = [row["row"] for row in record["rows"] if row["status"] == "missed"]
    parts = [record["bench"], record["crossing"]]
    if record["crashed"]:
        parts.append("CRASHED: " + "; ".join(record["problems"]))
    parts.append("met: " + (" ".join(met) or "-"))
    parts.append("missed: " + (" ".join(missed) or "-"))
    for run in record["runs"]:
        figures = ", ".join("%s=%s" % (name, show(value)) for name, value in run["figures"].items())
        if run["not_printed"]:
            figures += " (%d more not printed)" % run["not_printed"]
        parts.append("figures at %s: %s" % (run["where"], figures or "-"))
    if not record["runs"]:
        parts.append("figures: -")
    return " | ".join(parts)


def read_log(path, bench, crossing):
    """Reads a run's log: the command, what signoff printed, and its exit line."""
    lines = path.read_text().splitlines()
    match = re.match(r"^exit (-?\d+)$", lines[-1]) if len(lines) >= 2 else None
    if not match:
        record = parse(bench, "", 0)
        record["problems"] = ["log without its exit line: " + str(path)]
        record["crashed"] = True
    else:
        record = parse(bench, "\n".join(lines[1:-1]), int(match.group(1)))
    record["crossing"] = crossing
    return record


def split_name(name):
    for crossing in CROSSINGS:
        if name.endswith("_" + crossing):
            return name[:-len(crossing) - 1], crossing
    sys.exit("no crossing in run name " + name)


def run(bench, crossing):
    if crossing not in CROSSINGS:
        sys.exit("unknown crossing " + crossing)
    OUT.mkdir(parents=True, exist_ok=True)
    if crossing in ("slow_low_rc", "fast_high_rc"):
        PASSIVES.write_text(PASSIVE_CORNERS)
    config, options = CROSSINGS[crossing]
    folder = OUT / ("%s_%s" % (bench, crossing))
    log = OUT / ("%s_%s.log" % (bench, crossing))
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", config, bench, *options,
               "--samples", "0", "-j", "1", "--out", str(folder)]

    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr
                   + "exit %d\n" % result.returncode)

    record = read_log(log, bench, crossing)
    print(summary_line(record))
    return 1 if record["crashed"] else 0


def summary(names):
    commit = subprocess.run(["git", "log", "-1", "--format=%h %s"],
                            capture_output=True, text=True).stdout.strip()
    lines = ["commit " + (commit or "unknown")]
    failures = 0
    for name in names:
        bench, crossing = split_name(name)
        log = OUT / (name + ".log")
        if not log.exists():
            lines.append("%s | %s | NOT RUN: no log %s" % (bench, crossing, log))
            failures += 1
            continue
        record = read_log(log, bench, crossing)
        lines.append(summary_line(record))
        failures += record["crashed"]
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print("%d of %d crossing runs crashed or are missing" % (failures, len(names)))
    return 1 if failures else 0


def main(argv):
    if len(argv) == 3 and argv[0] == "run":
        return run(argv[1], argv[2])
    if len(argv) >= 2 and argv[0] == "summary":
        return summary(argv[1:])
    sys.exit("usage: crossings.py run BENCH CROSSING | summary BENCH_CROSSING ...")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
