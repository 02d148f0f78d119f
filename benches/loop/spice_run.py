"""Writing and running the loop bench's own ngspice decks."""

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


BAD_LINES = ("error", "fatal", "timestep too small", "no such vector", "could not find",
             "singular matrix", "unknown subckt", "measure failed")


def run(folder, name, text, timeout_s, stop_allowed=False, allowed=()):
    """Write name.spice in folder, run ngspice in batch on one thread, and return its log."""
    deck = Path(folder) / (name + ".spice")
    log = Path(folder) / (name + ".log")
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError("%s: ngspice ran past %d s" % (name, timeout_s))
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SpiceError("%s: ngspice exit %d, see %s" % (name, result.returncode, log))
    for line in output.splitlines():
        lowered = line.strip().lower()
        if any(pattern in lowered for pattern in allowed):
            continue
        if any(lowered.startswith(bad) or (" " + bad) in lowered for bad in BAD_LINES):
            raise SpiceError("%s: %s (see %s)" % (name, line.strip(), log))
        if "interrupted" in lowered and not stop_allowed:
            raise SpiceError("%s: %s (see %s)" % (name, line.strip(), log))
    return output


def figures(log_text):
    """Every 'name = number' line of a log; a later line overrides an earlier one."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError("missing waveform file %s" % path)
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] not in ("time", "frequency"):
            raise SpiceError("%s: no vector names in the first line" % path)
        index = {}
        for name in names:
            if name not in header:
                raise SpiceError("%s: no column %s (have %s)" % (path, name, " ".join(header)))
            index[name] = header.index(name)
        columns = {name: [] for name in ["time"] + list(names)}
        # an ac sweep's scale is frequency, kept under "time" to keep one reader
        for number, line in enumerate(handle, start=2):
            parts = line.split()
            if len(parts) != len(header):
                raise SpiceError("%s line %d: %d fields, expected %d" % (path, number, len(parts), len(header)))
            try:
                columns["time"].append(float(parts[0]))
                for name in names:
                    columns[name].append(float(parts[index[name]]))
            except ValueError:
                raise SpiceError("%s line %d: not a number" % (path, number))
    if len(columns["time"]) < 2:
        raise SpiceError("%s: fewer than two points" % path)
    return columns
