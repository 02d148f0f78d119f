#!/usr/bin/python3
"""Model bench: block runs at the corner, the model's parameter file, the model's runs and the jitter budget."""

import cmath
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "loop"))
import block_fits  # noqa: E402
import drawn_cells  # noqa: E402
import jitter_budget  # noqa: E402
import loop_fit  # noqa: E402
import osc_measure  # noqa: E402
import spice_run  # noqa: E402
import spur_measure  # noqa: E402

ROOT = Path.cwd()
MODEL = ROOT / "build" / "model" / "loop_model"

F_REF = 100e6
T_REF = 1 / F_REF
BANDS = range(16)
VCTRL_POINTS = [0.45, 0.6375, 0.825, 1.0125, 1.2]
VCTRL_MIDDLE = 0.825
PUMP_POINTS = [0.45 + 0.125 * k for k in range(7)]
ERROR_POINTS_PS = [-1000, -600, -400, -300, -200, -150, -100, -60, -30, 0, 30, 60, 100, 150, 200, 300, 400, 600, 1000]
ERROR_WARM_CYCLES = 1
ERROR_FIRST_EDGE = 2e-9
ERROR_CYCLE = 10e-9
ERROR_BEFORE = 1.5e-9
# Pacer window end after each cycle's later source edge. The pump current falls below 1% of
# its peak 1.2 ns after it at tt and 1.5 ns at slow in conventional mode, and 2.1 and 2.6 ns
# in pedestal mode.
ERROR_WINDOW_END = {"ped": 3e-9, "conv": 1.8e-9}
# every modulus in one run
MODULUS_SEQUENCE = (25, 23, 24, 26, 27, 28, 29)
DIVIDER_SETTLE = 6e-9
# the first period from start-up, then the word's two steps at the first modulus
DIVIDER_FIRST_PERIODS = 3
DIVIDER_MARGIN_CYCLES = 3
KICKS = 24
KICK_SPACING = 6
KICK_SETTLE = 8e-9
KICK_CHARGE = 20e-15
LOAD_CHARGE = 50e-15
NOISE_POINTS = 8
SWEEP_CYCLES = 8

# Lock points: every band that reaches these frequencies inside the control window
F_TARGETS = [2.5e9, 2.5625e9, 2.625e9]

# Icp R1 Kvco / N at the typical corner, the mean over its bands and lock points
# (model bench at tt on the schematic with the 5.66 kohm R1, 13 lock points, settled sweep)
TYPICAL_LOOP_GAIN_HZ = 3.058e6

# Spur sweep: k LSB above integer words 25 and 26 and below 26, where the edges cross
# slowly and the tones fall inside the loop bandwidth, and words far from an integer
# at 25 (1/2, 1/3, 1/4 and 0.6 of a step), each in both modes
SPUR_STEPS = (1, 4, 16, 64, 256, 512, 1024)
SPUR_FAR_WORDS = (32768, 21845, 16384, 39322)
SPUR_MODES = ("pedestal", "conventional")
# The record starts 2,000 reference cycles after lock (in conventional mode 1,999 after
# the PFD leaves the pedestal), about eight time constants of the filter zero at slow
SPUR_SETTLE_US = 20
SPUR_WORST_COUNT = 5
STEP_S = 100e-12
STEP_CYCLES = 1500
# three block runs at once in CI; MODEL_BENCH_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("MODEL_BENCH_WORKERS", "3"))
DECK_TIMEOUT_S = 900
MODEL_TIMEOUT_S = 300


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set; the model bench runs under signoff" % name)
    return value


# Decks

def fill(template, params, stop=None):
    """A deck of benches/model with the run's includes and .param values filled in."""
    text = (HERE / (template + ".spice")).read_text()
    text = text.replace(".include header.spice", ".include %s" % env("SIGNOFF_HEADER"))
    text = text.replace(".include cells.spice", ".include %s" % env("SIGNOFF_NETLIST"))
    text = text.replace(".include spice/divider.spice", ".include %s" % (ROOT / "spice" / "divider.spice"))
    text = text.replace("$ROOT/", "%s/" % ROOT)
    for name, value in params.items():
        pattern = re.compile(r"^\.param %s=\S+$" % re.escape(name), re.MULTILINE)
        text, count = pattern.subn(".param %s=%s" % (name, value), text)
        if count != 1:
            raise BenchError("%s.spice has no single .param %s line" % (template, name))
    if stop is not None:
        text, count = re.subn(r"^tran (\S+) \S+ ", r"tran \g<1> %.4gn " % (stop * 1e9), text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("%s.spice has no single tran line" % template)
    return text


def run_deck(folder, template, text):
    """One deck in a worker process, so the worker's child time is this deck's alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    log = spice_run.run(folder, template, text, DECK_TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log, cpu, time.time() - started


class Deck:
    def __init__(self, runner, name, folder, future):
        self.runner = runner
        self.name = name
        self.folder = folder
        self.future = future

    def result(self):
        try:
            log, cpu, wall = self.future.result()
        except Exception:
            # the queued decks are dropped, so the bench stops soon
            self.runner.stop()
            raise
        self.runner.cpu[self.name] = cpu
        self.runner.wall[self.name] = wall
        return self.folder, log


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.pool = ProcessPoolExecutor(max_workers=WORKERS)
        self.cpu = {}
        self.wall = {}

    def submit(self, name, template, params, stop=None):
        text = fill(template, params, stop)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return Deck(self, name, folder, self.pool.submit(run_deck, folder, template, text))

    def stop(self):
        self.pool.shutdown(wait=False, cancel_futures=True)

    def close(self):
        self.pool.shutdown(wait=True)

    def report(self):
        for name in sorted(self.cpu, key=self.cpu.get, reverse=True):
            print("# deck %s: %.1f s of CPU, %.0f s wall" % (name, self.cpu[name], self.wall[name]))
        print("# decks: %.1f s of CPU in all" % sum(self.cpu.values()))


# Oscillator

def sweep_frequencies(folder):
    """Settled frequency of every band from one control point's sweep."""
    result = {}
    for band in BANDS:
        columns = block_fits.read_table(folder / ("vco_sweep_b%d.dat" % band))
        try:
            settled = osc_measure.settled(columns["_scale"], columns["vd"], SWEEP_CYCLES)
        except osc_measure.OscMeasureError as problem:
            raise BenchError("%s at band %d: %s" % (folder.name, band, problem))
        result[band] = settled["frequency"]
    return result


def band_table(sweeps):
    """Frequencies of each band at the control points, which must rise with vctrl."""
    table = {band: [sweeps[point][band] for point in VCTRL_POINTS] for band in BANDS}
    for band, result in table.items():
        for low, high in zip(result, result[1:]):
            if not high > low:
                raise BenchError("band %d: frequency does not rise with vctrl (%s)" % (band, result))
    return table


# Loop at one lock point

def divider_stop(period):
    """End of the divider run, after the first modulus's periods and one of each other."""
    cycles = DIVIDER_FIRST_PERIODS * MODULUS_SEQUENCE[0] + sum(MODULUS_SEQUENCE[1:]) + DIVIDER_MARGIN_CYCLES
    return cycles * period


def kick_stop(period):
    return KICK_SETTLE + (KICKS * (KICK_SPACING + 1.0 / KICKS) + 3) * period


def open_loop_figures(loop):
    freqs = jitter_budget.log_grid(10e3, 20e6, 1500)
    gains = [jitter_budget.open_loop(f, loop) for f in freqs]
    magnitude = [abs(g) for g in gains]
    crossover = None
    for k in range(1, len(freqs)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            crossover = k
            break
    if crossover is None:
        raise BenchError("open loop never crosses unity between 10 kHz and 20 MHz")
    margin = 180 + math.degrees(cmath.phase(gains[crossover]))
    while margin > 180:
        margin -= 360
    closed = [abs(g / (1 + g)) for g in gains]
    bandwidth = None
    for k in range(1, len(freqs)):
        if closed[k - 1] >= 1 / math.sqrt(2) > closed[k]:
            bandwidth = freqs[k]
            break
    if bandwidth is None:
        raise BenchError("closed loop never falls 3 dB below 20 MHz")
    return {"crossover_hz": freqs[crossover], "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def lock_points(table, pump):
    points = []
    for band, freqs in table.items():
        for target in F_TARGETS:
            if not freqs[0] <= target <= freqs[-1]:
                continue
            k = 0
            while k < len(freqs) - 2 and target > freqs[k + 1]:
                k += 1
            kvco = (freqs[k + 1] - freqs[k]) / (VCTRL_POINTS[k + 1] - VCTRL_POINTS[k])
            vctrl = VCTRL_POINTS[k] + (target - freqs[k]) / kvco
            up = block_fits.interpolate(pump["v"], pump["up1"], vctrl) + block_fits.interpolate(pump["v"], pump["up2"], vctrl)
            down = block_fits.interpolate(pump["v"], pump["dn1"], vctrl) + block_fits.interpolate(pump["v"], pump["dn2"], vctrl)
            points.append({"band": band, "f_vco_hz": target, "vctrl_v": vctrl, "kvco_hz_v": kvco,
                           "icp_a": (up + down) / 2})
    if not points:
        raise BenchError("no band reaches %s Hz inside the control window" % F_TARGETS)
    return points


# Model

# Endings of a model run that never locked, lost lock or left its PFD mode, which are results of the design
UNLOCKED_MESSAGES = ("no lock at N", "lock lost in the", "the PFD left")


def model_process(arguments, name, folder):
    """Output and CPU seconds of one model run; raises BenchError when it fails."""
    command = [str(MODEL)] + arguments
    log = folder / (name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=MODEL_TIMEOUT_S, text=True)
    except subprocess.TimeoutExpired:
        raise BenchError("model %s ran past %d s" % (name, MODEL_TIMEOUT_S))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-5:])
        raise BenchError("model %s exit %d, see %s:\n%s" % (name, result.returncode, log, tail))
    return result.stdout, cpu


def unlocked(problem):
    return any(message in str(problem) for message in UNLOCKED_MESSAGES)


def run_model(arguments, name, folder):
    text, cpu = model_process(arguments, name, folder)
    print("# model %s: %.2f s of CPU" % (name, cpu), flush=True)
    return text


def run_model_locking(arguments, name, folder):
    """A model run that needs lock; None when the loop does not lock or loses lock, which is a result."""
    try:
        return run_model(arguments, name, folder)
    except BenchError as problem:
        if unlocked(problem):
            print("# %s: the model did not lock, so this run gives no figure" % name)
            return None
        raise


# Spur sweep

def spur_words():
    """(int_word, frac_word) of every word of the sweep."""
    words = []
    for steps in SPUR_STEPS:
        words += [(25, steps), (26, steps), (25, spur_measure.FRACTION_STEPS - steps)]
    return words + [(25, word) for word in SPUR_FAR_WORDS]


def word_name(int_word, frac_word):
    return "%d + %d/%d" % (int_word, frac_word, spur_measure.FRACTION_STEPS)


def spur_record(params_path, folder, mode, int_word, frac_word):
    """One record in a worker: the model's run and its largest tone, or why there is none."""
    started = time.time()
    used = resource.getrusage(resource.RUSAGE_SELF)
    name = "spur_%s_%d_%d" % (mode, int_word, frac_word)
    record = folder / (name + ".txt")
    cycles = spur_measure.record_cycles(frac_word)
    floor = spur_measure.lowest_tone_hz(frac_word, F_REF)
    result = {"mode": mode, "int_word": int_word, "frac_word": frac_word, "cycles": cycles, "floor_hz": floor,
              "record": str(record)}
    try:
        _, model_cpu = model_process(["+params=%s" % params_path, "+run=spur", "+out=%s" % record,
                                      "+int_word=%d" % int_word, "+frac_word=%d" % frac_word, "+mode=%s" % mode,
                                      "+cycles=%d" % cycles, "+settle_us=%g" % SPUR_SETTLE_US], name, folder)
    except BenchError as problem:
        if not unlocked(problem):
            raise
        log = folder / (name + ".log")
        result.update(failure="the loop did not lock or did not hold lock in its mode (%s)" % log, unlocked=True)
        return result
    try:
        frequency, level = spur_measure.largest_tone(spur_measure.read_phase(record), F_REF, floor)
    except spur_measure.SpurError as problem:
        result.update(failure="the record was not resolved: %s" % problem, unlocked=False)
        return result
    done = resource.getrusage(resource.RUSAGE_SELF)
    result.update(frequency_hz=frequency, level_dbc=level, model_cpu_s=model_cpu,
                  measure_cpu_s=done.ru_utime + done.ru_stime - used.ru_utime - used.ru_stime,
                  wall_s=time.time() - started)
    return result


def run_spur_sweep(params_path, folder):
    """Every word in both modes, longest records first, WORKERS at a time."""
    jobs = [(mode, int_word, frac_word) for mode in SPUR_MODES for int_word, frac_word in spur_words()]
    jobs.sort(key=lambda job: -spur_measure.record_cycles(job[2]))
    pool = ProcessPoolExecutor(max_workers=WORKERS)
    try:
        futures = [pool.submit(spur_record, params_path, folder, *job) for job in jobs]
        results = [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    order = {job: k for k, job in enumerate((mode, i, f) for mode in SPUR_MODES for i, f in spur_words())}
    results.sort(key=lambda result: order[(result["mode"], result["int_word"], result["frac_word"])])
    return results


def describe_tone(result):
    return "%.2f dBc at %.6g Hz, %s mode, word %s" % (result["level_dbc"], result["frequency_hz"], result["mode"],
                                                       word_name(result["int_word"], result["frac_word"]))


def report_spur_sweep(results, emit, wall):
    """Every record's tone, the worst five and the sweep's figures; the row's figure only when every word resolved."""
    for result in results:
        head = "# %s mode, word %s, %d cycles from %.4g Hz:" % (result["mode"], word_name(result["int_word"],
                                                                 result["frac_word"]), result["cycles"],
                                                                 result["floor_hz"])
        if result.get("failure"):
            print("%s failed, %s" % (head, result["failure"]))
        else:
            print("%s largest tone %.2f dBc at %.6g Hz (%.1f s of model CPU)" % (head, result["level_dbc"],
                                                                                result["frequency_hz"],
                                                                                result["model_cpu_s"]))
    summary = spur_measure.sweep_summary(results, SPUR_MODES, SPUR_WORST_COUNT)
    print("# spur sweep: %d records, %d cycles, %.1f s of model CPU, %.1f s of measure CPU, %.0f s wall"
          % (len(results), sum(r["cycles"] for r in results), sum(r.get("model_cpu_s", 0.0) for r in results),
             sum(r.get("measure_cpu_s", 0.0) for r in results), wall))
    for rank, result in enumerate(summary["worst"], start=1):
        print("# spur worst %d: %s" % (rank, describe_tone(result)))
    for result in summary["failed"]:
        print("spur word failed: %s mode, word %s (frac_word %d), %s" % (result["mode"], word_name(
            result["int_word"], result["frac_word"]), result["frac_word"], result["failure"]))

    failed_modes = {result["mode"] for result in summary["failed"]}
    emit("spur_unlocked_runs", sum(1 for result in summary["failed"] if result["unlocked"]))
    emit("spur_unresolved_runs", sum(1 for result in summary["failed"] if not result["unlocked"]))
    if "pedestal" not in failed_modes:
        emit("frac_spur_ped_dbc", summary["by_mode"]["pedestal"]["level_dbc"], 4)
    if "conventional" not in failed_modes:
        emit("frac_spur_conv_dbc", summary["by_mode"]["conventional"]["level_dbc"], 4)
    if not failed_modes:
        emit("frac_spur_dbc", summary["worst"][0]["level_dbc"], 4)
        emit("pedestal_spur_gain_db", summary["by_mode"]["conventional"]["level_dbc"]
             - summary["by_mode"]["pedestal"]["level_dbc"], 4)

    # Records are large (about 50 MB at 2^20 cycles), so only the worst and the failed stay
    kept = {result["record"] for result in summary["worst"] + summary["failed"]}
    for result in results:
        if result["record"] not in kept:
            Path(result["record"]).unlink(missing_ok=True)


def model_figures(text, names):
    found = spice_run.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("model printed no %s" % ", ".join(missing))
    return found


def main():
    started = time.time()
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    env("SIGNOFF_HEADER")
    drawn_cells.require_extracted(env("SIGNOFF_NETLIST"), drawn_cells.drawn_cells())
    if not (MODEL.is_file() and os.access(MODEL, os.X_OK)):
        raise BenchError("no model binary at %s; build it with make model first" % MODEL)

    def emit(name, value, digits=6):
        print("%s = %.*g" % (name, digits, value), flush=True)

    # block runs, up to three at once
    runner = Runner(folder)
    middle = runner.submit("vco_v%g" % VCTRL_MIDDLE, "vco_sweep", {"vctrl": VCTRL_MIDDLE})
    error_settings = {"tcycle": "%gn" % (ERROR_CYCLE * 1e9)}
    error_stop = ERROR_FIRST_EDGE + (ERROR_WARM_CYCLES + len(ERROR_POINTS_PS)) * ERROR_CYCLE
    error_ped = runner.submit("pump_error_ped", "pump_error",
                              dict(error_settings, ped=1, wend="%gn" % (ERROR_WINDOW_END["ped"] * 1e9)), error_stop)
    error_conv = runner.submit("pump_error_conv", "pump_error",
                               dict(error_settings, ped=0, wend="%gn" % (ERROR_WINDOW_END["conv"] * 1e9)), error_stop)
    controls = {point: runner.submit("vco_v%g" % point, "vco_sweep", {"vctrl": point})
                for point in VCTRL_POINTS if point != VCTRL_MIDDLE}
    middle_folder, _ = middle.result()
    sweeps = {VCTRL_MIDDLE: sweep_frequencies(middle_folder)}
    t_vco = 1 / sweeps[VCTRL_MIDDLE][7]

    settings = {"band": 7, "vctrl": 0.825}
    settings.update({"m%d" % (k + 1): m for k, m in enumerate(MODULUS_SEQUENCE)})
    stop = divider_stop(t_vco)
    divider = runner.submit("divider", "divider_delay", settings, stop)
    kick_settings = {"band": 7, "vctrl": 0.825, "tset": "%gn" % (KICK_SETTLE * 1e9), "spacing": KICK_SPACING}
    kicks_reference = runner.submit("kicks_ref", "vco_kicks", dict(kick_settings, charge="0f",
                                                                   tvco="%.5gp" % (t_vco * 1e12)), kick_stop(t_vco))
    load = runner.submit("vctrl_load", "vctrl_load", {"band": 7, "vctrl": 0.825, "charge": "%gf" % (LOAD_CHARGE * 1e15)})
    pump_dc = runner.submit("pump_dc", "pump_dc", {})
    filter_ac = runner.submit("filter_ac", "filter_ac", {})
    noise = runner.submit("block_noise", "block_noise", {})
    edge_noise = runner.submit("edge_noise", "edge_noise", {})

    # impulse sensitivity, then the oscillator's noise at points of its cycle
    # The kick runs start from the operating point, so their period is still shorter than
    # the settled one. The kicks are spaced at the reference run's own mean period, so that
    # they step once round the cycle.
    reference_folder, _ = kicks_reference.result()
    columns = block_fits.read_table(reference_folder / "vco_kicks.dat")
    t_kick = block_fits.mean_period(columns["_scale"], columns["vd"], KICK_SETTLE)
    kicks = runner.submit("kicks", "vco_kicks", dict(kick_settings, charge="%gf" % (KICK_CHARGE * 1e15),
                                                     tvco="%.5gp" % (t_kick * 1e12)), kick_stop(t_kick))
    kick_at = block_fits.kick_times(KICK_SETTLE, t_kick, KICKS, KICK_SPACING)
    unkicked = block_fits.kick_steps(columns["_scale"], columns["vd"], kick_at)
    kicks_folder, _ = kicks.result()
    columns = block_fits.read_table(kicks_folder / "vco_kicks.dat")
    kicked = block_fits.kick_steps(columns["_scale"], columns["vd"], kick_at)
    isf = block_fits.impulse_sensitivity(kicked, unkicked, KICK_CHARGE)
    points = block_fits.cycle_points(columns["_scale"], columns["v(outp)"], columns["v(outn)"], columns["vd"],
                                     NOISE_POINTS, KICK_SETTLE - 2 * t_vco)
    vco_noise = [runner.submit("vco_noise_%d" % k, "vco_noise", {"band": 7, "vctrl": 0.825,
                                                                 "vp": "%.5f" % vp, "vn": "%.5f" % vn})
                 for k, (_, vp, vn) in enumerate(points)]

    for point, job in controls.items():
        control_folder, _ = job.result()
        sweeps[point] = sweep_frequencies(control_folder)
    table = band_table(sweeps)

    # pump
    pump_folder, pump_log = pump_dc.result()
    vmid = spice_run.figures(pump_log).get("vmid_v")
    if vmid is None:
        raise BenchError("pump_dc printed no vmid_v")
    columns = block_fits.read_table(pump_folder / "pump_dc.dat")
    pump = {"v": columns["_scale"], "up1": columns["up1"], "up2": columns["up2"],
            "dn1": columns["dn1"], "dn2": columns["dn2"]}
    if len(pump["v"]) != len(PUMP_POINTS):
        raise BenchError("pump sweep gave %d points, expected %d" % (len(pump["v"]), len(PUMP_POINTS)))

    errors = {}
    widths = {}
    for mode, job in (("ped", error_ped), ("conv", error_conv)):
        error_folder, _ = job.result()
        columns = block_fits.read_table(error_folder / "pump_error.dat")
        times = columns["_scale"]
        cycles = ERROR_WARM_CYCLES + len(ERROR_POINTS_PS)
        charges = block_fits.cycle_charges(times, columns["i(vmeas)"], columns["v(ref)"], columns["v(div)"], vdd,
                                           cycles, ERROR_CYCLE, ERROR_FIRST_EDGE, ERROR_BEFORE)
        errors[mode] = charges[ERROR_WARM_CYCLES:]
        zero = ERROR_FIRST_EDGE + (ERROR_WARM_CYCLES + ERROR_POINTS_PS.index(0)) * ERROR_CYCLE
        window = (zero - 0.5e-9, zero + 2.5e-9)
        t_up = block_fits.pulse_width(times, columns["v(up)"], vdd, *window)
        t_down = block_fits.pulse_width(times, columns["v(dn)"], vdd, *window)
        widths[mode] = {"t_d": min(t_up, t_down)}
        if mode == "ped":
            t_upp = block_fits.pulse_width(times, columns["v(upp)"], vdd, *window)
            t_dnp = block_fits.pulse_width(times, columns["v(dnp)"], vdd, *window)
            widths[mode]["t_ped"] = (t_upp + t_dnp) / 2
    for mode in errors:
        leads = [lead for lead, _ in errors[mode]]
        for first, second in zip(leads, leads[1:]):
            if not second > first:
                raise BenchError("pump error leads do not rise in %s mode: %s" % (mode, leads))

    # filter and its load
    filter_folder, _ = filter_ac.result()
    columns = block_fits.read_table(filter_folder / "filter_ac.dat")
    y_in = [complex(a, b) for a, b in zip(columns["real(ya)"], columns["imag(ya)"])]
    y_out = [complex(a, b) for a, b in zip(columns["real(yb)"], columns["imag(yb)"])]
    lf = block_fits.filter_values(columns["_scale"], y_in, y_out)
    _, load_log = load.result()
    step = spice_run.figures(load_log).get("vctrl_step_v")
    if step is None or not step > 0:
        raise BenchError("vctrl load run printed no positive step")
    vctrl_load = LOAD_CHARGE / step

    # divider
    divider_folder, _ = divider.result()
    divider_columns = block_fits.read_table(divider_folder / "divider_delay.dat")
    found, _, _ = block_fits.divider_delays(divider_columns["_scale"], divider_columns["vd"],
                                            divider_columns["v(divclk)"], vdd, MODULUS_SEQUENCE, DIVIDER_SETTLE)
    delays = dict(zip(MODULUS_SEQUENCE, found))

    # parameter file
    lines = ["# Model parameters measured by the model bench at corner %s (schematic)" % env("SIGNOFF_CORNER"),
             "f_ref_hz %.10g" % F_REF, "vdd_v %.6g" % vdd, "vmid_v %.6g" % vmid, "",
             "vco_points %d" % len(VCTRL_POINTS)]
    lines += ["vco_v_p%d %.6g" % (k, v) for k, v in enumerate(VCTRL_POINTS)]
    for band in BANDS:
        lines += ["vco_f_b%02d_p%d %.10g" % (band, k, f) for k, f in enumerate(table[band])]
    lines += ["", "pump_points %d" % len(pump["v"])]
    for m, v in enumerate(pump["v"]):
        lines += ["pump_v_p%d %.6g" % (m, v)]
        lines += ["pump_%s_p%d %.6e" % (name, m, pump[name][m]) for name in ("up1", "up2", "dn1", "dn2")]
    lines += ["", "pump_err_points %d" % len(ERROR_POINTS_PS)]
    for e in range(len(ERROR_POINTS_PS)):
        # the pedestal run's measured lead names the point; the conventional run's is within a picosecond
        lines += ["pump_err_t_p%d %.6e" % (e, errors["ped"][e][0]),
                  "pump_err_q_p%d %.6e" % (e, errors["ped"][e][1]),
                  "pump_err_conv_q_p%d %.6e" % (e, errors["conv"][e][1])]
    lines += ["", "pfd_t_d_s %.6e" % widths["ped"]["t_d"], "pfd_t_ped_s %.6e" % widths["ped"]["t_ped"],
              "pfd_t_d_conv_s %.6e" % widths["conv"]["t_d"], "",
              "filter_r1_ohm %.6g" % lf["r1"], "filter_c1_f %.6e" % lf["c1"], "filter_c2_f %.6e" % lf["c2"],
              "filter_r3_ohm %.6g" % lf["r3"], "filter_c3_f %.6e" % lf["c3"], "vctrl_load_f %.6e" % vctrl_load, ""]
    lines += ["div_delay_m%d_s %.6e" % (m, delays[m]) for m in sorted(delays)]
    params_path = folder / "model.params"
    params_path.write_text("\n".join(lines) + "\n")

    # block figures
    emit("vmid_v", vmid)
    emit("icp_up_ua", (block_fits.interpolate(pump["v"], pump["up1"], vmid)
                       + block_fits.interpolate(pump["v"], pump["up2"], vmid)) * 1e6)
    emit("icp_dn_ua", (block_fits.interpolate(pump["v"], pump["dn1"], vmid)
                       + block_fits.interpolate(pump["v"], pump["dn2"], vmid)) * 1e6)
    emit("t_d_ps", widths["ped"]["t_d"] * 1e12)
    emit("t_ped_ps", widths["ped"]["t_ped"] * 1e12)
    emit("t_d_conv_ps", widths["conv"]["t_d"] * 1e12)
    emit("filter_r1_kohm", lf["r1"] / 1e3)
    emit("filter_c1_pf", lf["c1"] * 1e12)
    emit("filter_c2_pf", lf["c2"] * 1e12)
    emit("filter_r3_kohm", lf["r3"] / 1e3)
    emit("filter_c3_ff", lf["c3"] * 1e15)
    emit("vctrl_load_ff", vctrl_load * 1e15)
    emit("div_delay_min_ps", min(delays.values()) * 1e12)
    emit("div_delay_max_ps", max(delays.values()) * 1e12)
    emit("f_b00_vmid_ghz", table[0][VCTRL_POINTS.index(0.825)] / 1e9)
    emit("f_b15_vmid_ghz", table[15][VCTRL_POINTS.index(0.825)] / 1e9)

    # loop at every band and lock point
    locks = lock_points(table, pump)
    base = {"f_ref_hz": F_REF, "r1_ohm": lf["r1"], "c1_f": lf["c1"], "c2_f": lf["c2"], "r3_ohm": lf["r3"],
            "c3_f": lf["c3"] + vctrl_load}
    gains, margins = [], []
    for point in locks:
        loop = dict(base, f_vco_hz=point["f_vco_hz"], kvco_hz_v=point["kvco_hz_v"], icp_a=point["icp_a"])
        point["loop"] = loop
        point["loop_gain_hz"] = point["icp_a"] * lf["r1"] * point["kvco_hz_v"] / (point["f_vco_hz"] / F_REF)
        point["figures"] = open_loop_figures(loop)
        gains.append(point["loop_gain_hz"])
        margins.append(point["figures"]["phase_margin_deg"])
    emit("lock_points", len(locks))
    emit("kvco_min_mhz_v", min(p["kvco_hz_v"] for p in locks) / 1e6)
    emit("kvco_max_mhz_v", max(p["kvco_hz_v"] for p in locks) / 1e6)
    emit("loop_gain_mean_hz", sum(gains) / len(gains))
    if TYPICAL_LOOP_GAIN_HZ is not None:
        emit("loop_gain_ratio_max", max(gains) / TYPICAL_LOOP_GAIN_HZ)
        emit("loop_gain_ratio_min", min(gains) / TYPICAL_LOOP_GAIN_HZ)
    emit("phase_margin_min_deg", min(margins))
    emit("ac_bandwidth_min_khz", min(p["figures"]["bandwidth_hz"] for p in locks) / 1e3)
    emit("ac_bandwidth_max_khz", max(p["figures"]["bandwidth_hz"] for p in locks) / 1e3)

    # noise sources
    noise_folder, _ = noise.result()
    pump_all = block_fits.spectrum(block_fits.read_table(noise_folder / "pump_noise_all.dat"), "onoise_spectrum")
    pump_ped = block_fits.spectrum(block_fits.read_table(noise_folder / "pump_noise_ped.dat"), "onoise_spectrum")
    t_d, t_ped = widths["ped"]["t_d"], widths["ped"]["t_ped"]
    pump_density = [[f, (t_d * a + max(t_ped - t_d, 0.0) * b) / T_REF]
                    for f, a, b in zip(pump_all["freqs"], pump_all["density"], pump_ped["density"])]
    filter_density = block_fits.spectrum(block_fits.read_table(noise_folder / "filter_noise.dat"), "onoise_spectrum")

    edge_folder, _ = edge_noise.result()
    ref_columns = block_fits.read_table(edge_folder / "ref_rx_noise.dat")
    edge = block_fits.read_table(edge_folder / "ref_edge.dat")
    ref_slope_out = block_fits.slope_at(edge["_scale"], edge["v(refout)"], vdd / 2, after=0.5e-9)
    ref_slope_in = block_fits.slope_at(edge["_scale"], edge["v(refpad)"], vdd / 2, after=0.5e-9)
    ref_timing = block_fits.phase_stage_time(block_fits.spectrum(ref_columns, "onoise_spectrum"),
                                             block_fits.spectrum(ref_columns, "inoise_spectrum"),
                                             ref_slope_in, ref_slope_out, F_REF)
    columns = divider_columns
    late = DIVIDER_SETTLE
    conv_in = block_fits.slope_at(columns["_scale"], columns["vq2"], 0.0, after=late) / 2
    conv_out = block_fits.slope_at(columns["_scale"], columns["v(xdiv.clk3)"], vdd / 2, after=late)
    buffer_in = block_fits.slope_at(columns["_scale"], columns["v(xdiv.sync)"], vdd / 2, after=late)
    buffer_out = block_fits.slope_at(columns["_scale"], columns["v(divclk)"], vdd / 2, after=late)
    conv_columns = block_fits.read_table(edge_folder / "converter_noise.dat")
    buffer_columns = block_fits.read_table(edge_folder / "div_buffer_noise.dat")
    conv_timing = block_fits.phase_stage_time(block_fits.spectrum(conv_columns, "onoise_spectrum"),
                                              block_fits.spectrum(conv_columns, "inoise_spectrum"),
                                              conv_in, conv_out, F_REF)
    buffer_timing = block_fits.phase_stage_time(block_fits.spectrum(buffer_columns, "onoise_spectrum"),
                                                block_fits.spectrum(buffer_columns, "inoise_spectrum"),
                                                buffer_in, buffer_out, F_REF)
    divider_timing = [[f, a + b] for (f, a), (_, b) in zip(conv_timing, buffer_timing)]

    # oscillator phase noise from the impulse sensitivity and the noise at points of its cycle
    gamma_dc = sum(g for _, g in isf) / len(isf)
    gamma_rms = math.sqrt(sum(g * g for _, g in isf) / len(isf))
    f_vco = 1 / t_vco
    # White noise is taken at the carrier, weighted by the squared sensitivity at each point.
    # The slow excess over the floor (flicker) moves with the cycle, so it is weighted by the
    # cycle's mean of sensitivity times its amplitude, which the DC part of the ISF carries.
    white, coherent = 0.0, None
    for (phase, _, _), job in zip(points, vco_noise):
        point_folder, _ = job.result()
        high = block_fits.spectrum(block_fits.read_table(point_folder / "vco_noise_hf.dat"), "onoise_spectrum")
        low = block_fits.spectrum(block_fits.read_table(point_folder / "vco_noise_lf.dat"), "onoise_spectrum")
        gamma = block_fits.periodic_value(isf, phase)
        white += gamma ** 2 * block_fits.interpolate(high["freqs"], high["density"], f_vco) / len(points)
        floor = low["density"][-1]
        share = [gamma * math.sqrt(max(d - floor, 0.0)) / len(points) for d in low["density"]]
        coherent = share if coherent is None else [a + b for a, b in zip(coherent, share)]
    vco_phase = [[f, (white + x * x) / (2 * math.pi * f) ** 2] for f, x in zip(low["freqs"], coherent)]
    emit("isf_rms_rad_per_fc", gamma_rms * 1e-15)
    emit("isf_dc_rad_per_fc", gamma_dc * 1e-15)
    emit("vco_phase_noise_1mhz_dbc_hz", 10 * math.log10(block_fits.interpolate(
        [r[0] for r in vco_phase], [r[1] for r in vco_phase], 1e6) / 2))

    # jitter at the lock point with the largest loop gain, which carries the most quantisation noise
    sources = {"pump_current_a2_hz": pump_density,
               "vco_phase_rad2_hz": vco_phase,
               "ref_timing_s2_hz": ref_timing,
               "filter_voltage_v2_hz": [[f, d] for f, d in zip(filter_density["freqs"], filter_density["density"])],
               "divider_timing_s2_hz": divider_timing}
    worst, worst_seconds = None, None
    for point in locks:
        seconds = jitter_budget.budget({"loop": point["loop"], "sources": sources})
        if worst_seconds is None or seconds["rms"] > worst_seconds["rms"]:
            worst, worst_seconds = point, seconds
    (folder / "budget_inputs.json").write_text(json.dumps({"loop": worst["loop"], "sources": sources}))
    jitter_budget.write_sources(folder / "jitter_sources.dat", {"loop": worst["loop"], "sources": sources})
    emit("jitter_band", worst["band"])
    jitter_budget.report(worst_seconds)
    sys.stdout.flush()

    runner.close()
    runner.report()

    # the model
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    text = run_model(["+params=%s" % params_path, "+run=scenarios"], "scenarios", model_folder)
    found = model_figures(text, ["lock_time_us", "ped_margin_ps", "invariant_failures", "scenario_failures"])
    for name in ("lock_time_us", "ped_margin_ps", "invariant_failures", "scenario_failures"):
        emit(name, found[name])

    # A word that does not lock or cannot be resolved has no tone, so the row reads no value
    sweep_started = time.time()
    results = run_spur_sweep(params_path, model_folder)
    report_spur_sweep(results, emit, time.time() - sweep_started)

    record = model_folder / "step.txt"
    if run_model_locking(["+params=%s" % params_path, "+run=step", "+out=%s" % record, "+step_s=%g" % STEP_S,
                          "+cycles=%d" % STEP_CYCLES], "step", model_folder) is None:
        emit_time(started)
        return
    # The record holds the oscillator's phase at each reference edge, which jumps by the
    # step at the first late edge and decays as the loop follows, so the loop's own
    # response is the step less that.
    cycles, _ = loop_fit.read_response(record, 0, 1)
    times, phases = loop_fit.read_response(record, 1, 4)
    starts = [t for t, k in zip(times, cycles) if k == 0]
    if len(starts) != 1:
        raise BenchError("step record has no single cycle 0")
    response = [STEP_S - p if k >= 0 else p for k, p in zip(cycles, phases)]
    fitted = loop_fit.fit(times, response, STEP_S, starts[0])
    emit("bandwidth_khz", fitted["bandwidth_hz"] / 1e3)
    emit("phase_margin_deg", fitted["phase_margin_deg"])
    emit_time(started)


def emit_time(started):
    """CPU of the bench itself and of every deck and model run, which all have ended by now."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    print("cpu_s = %.1f" % used)
    print("wall_s = %.1f" % (time.time() - started), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, block_fits.FitError, spice_run.SpiceError, osc_measure.OscMeasureError,
            jitter_budget.BudgetError, spur_measure.SpurError, loop_fit.FitError, drawn_cells.DrawnError,
            OSError) as problem:
        print("model bench failed: %s" % problem, file=sys.stderr)
        sys.exit(1)
