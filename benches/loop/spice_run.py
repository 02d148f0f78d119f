"""Writing and running the loop bench's own ngspice decks."""

import os
import re
import select
import subprocess
import time
from pathlib import Path

RUN_TIME = Path(__file__).resolve().parents[1] / "run_time.sh"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


# An operating point from the transient fallback leaves the bias and oscillator unsettled, so a
# deck that needed it fails.
BAD_LINES = ("error", "fatal", "timestep too small", "no such vector", "could not find",
             "singular matrix", "unknown subckt", "measure failed", "transient op started")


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


class Session:
    """ngspice in pipe mode, for a transient that is stopped, looked at and resumed.

    Every command is followed by an echo of a marker, and the output up to the marker is checked
    for the same error lines as a batch run. Stops print 'interrupted', which is expected here.
    """

    def __init__(self, folder, name, text, timeout_s, allowed=()):
        self.folder = Path(folder)
        deck = self.folder / (name + ".spice")
        deck.write_text(text)
        self.log = (self.folder / (name + ".log")).open("w")
        self.allowed = tuple(allowed)
        self.deadline = time.time() + timeout_s
        self.count = 0
        self.started = False
        self.name = name
        self.closing = False
        self.pending = ""
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)

    def command(self, *lines):
        self.count += 1
        marker = "end_of_command_%d" % self.count
        for line in list(lines) + ["echo " + marker]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self._line()
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        for line in output:
            lowered = line.strip().lower()
            if "->" in lowered:
                # the prompt echoes the command itself
                continue
            if any(pattern in lowered for pattern in self.allowed):
                continue
            if any(lowered.startswith(bad) or (" " + bad) in lowered for bad in BAD_LINES):
                self.close()
                raise SpiceError("%s: %s (see %s.log)" % (self.name, line.strip(), self.name))
        return "".join(output)

    def _line(self):
        """Next whole line of output. The pipe is read raw, because select cannot see what a
        buffered reader has already taken from it."""
        while "\n" not in self.pending:
            remaining = self.deadline - time.time()
            if remaining <= 0:
                self.close()
                raise SpiceError("%s: ngspice ran past its time limit" % self.name)
            ready, _, _ = select.select([self.process.stdout], [], [], min(remaining, 60))
            if not ready:
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.close()
                raise SpiceError("%s: ngspice ended unexpectedly" % self.name)
            self.pending += chunk.decode(errors="replace")
        line, self.pending = self.pending.split("\n", 1)
        return line + "\n"

    def run_to(self, stop_time, tran):
        """Run the transient given by tran until just past stop_time, and return the time reached."""
        self.command("delete all", "stop when time > %.6e" % stop_time)
        self.command("resume" if self.started else tran)
        self.started = True
        found = figures(self.command("let time_reached = time[length(time)-1]", "print time_reached"))
        if "time_reached" not in found:
            raise SpiceError("%s: no time reached after the stop at %.4g s" % (self.name, stop_time))
        return found["time_reached"]

    def kill(self):
        """End ngspice at once, for a run that is being given up while it may be busy."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def close(self):
        if self.process.poll() is None and not self.closing:
            # the session's CPU and wall time go into its log, as a batch deck prints them
            self.closing = True
            try:
                self.command("shell sh %s" % RUN_TIME)
            except (SpiceError, OSError, ValueError):
                pass
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()
