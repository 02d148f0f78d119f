#!/usr/bin/python3
"""Model against transistors on the settling run's phase step.

Run by the loop bench once the loop is locked, or by hand on a loop run folder:
python3 benches/loop/agreement.py FOLDER
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "model"))
import lock_measure  # noqa: E402
import loop_fit  # noqa: E402
import loop_gain  # noqa: E402
import loop_runs  # noqa: E402
import spice_run  # noqa: E402
from loop_runs import ALPHA, FRAC_WORD, INT_WORD, PHASE_STEP, T_REF, T_VCO  # noqa: E402

ROOT = Path.cwd()
MODEL = (ROOT / "build" / "model" / "loop_model").resolve()
FILTER_DECK = ROOT / "spice" / "filter.spice"
F_REF = 1 / T_REF

# The loop bench does not time the PFD, so the model takes the typed typical T_D and T_ped of
# tests/cases/model_tt.params. In the linear range of the pedestal pump the charge does not
# depend on either.
T_D = 300e-12
T_PED = 1.3e-9

# The model locks, settles for STEP_AFTER_US and records BEFORE_CYCLES ahead of the step, which
# covers the fit's WINDOW, and AFTER_CYCLES past it, which covers the settling run's longest
# response.
STEP_AFTER_US = 20
BEFORE_CYCLES = 320
AFTER_CYCLES = 600
MODEL_TIMEOUT_S = 300

# The fit takes the record from WINDOW before the step, but from no sooner than SETTLED_AFTER
# past the PFD's enable, where the acquisition may still run beyond the pump's linear range. A
# step sooner than twice that after the enable leaves the later half of the time between them.
WINDOW = 2e-6
SETTLED_AFTER = 0.5e-6
FILTER_FIT_LIMIT = 0.05
MATCH_LIMIT = 1e-12

NEEDED = ["vmid_v", "preset_band", "divider_delay_ps", "vctrl_load_ff", "icp_up_ua", "icp_dn_ua",
          "settle_vctrl_v"]


class AgreementError(Exception):
    pass


# Inputs from the loop run folder

def run_figures(folder):
    path = Path(folder) / "command.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as problem:
        raise AgreementError("cannot read %s: %s" % (path, problem))
    found = spice_run.figures(text)
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise AgreementError("%s holds no %s" % (path, ", ".join(missing)))
    for name in ("vmid_v", "vctrl_load_ff", "icp_up_ua", "icp_dn_ua", "settle_vctrl_v", "divider_delay_ps"):
        if not found[name] > 0:
            raise AgreementError("%s: %s = %g is not positive" % (path, name, found[name]))
    if found["preset_band"] not in range(16):
        raise AgreementError("%s: preset_band = %g is not a band" % (path, found["preset_band"]))
    return found


def supply(folder):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    path = Path(folder) / "header.spice"
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", path.read_text() if path.exists() else "", re.MULTILINE)
    if not match:
        raise AgreementError("no SIGNOFF_VDD and no .param vdd in %s" % path)
    return float(match.group(1))


def oscillator_table(folder):
    path = Path(folder) / "oscillator_fit.dat"
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise AgreementError("cannot read %s: %s" % (path, problem))
    if not lines or lines[0].split() != ["vctrl_v", "frequency_hz"]:
        raise AgreementError("%s has no vctrl_v frequency_hz header" % path)
    table = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            v, f = (float(x) for x in line.split())
        except ValueError:
            raise AgreementError("%s line %d: not a voltage and a frequency" % (path, number))
        table.append((v, f))
    if len(table) < 2 or any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(table, table[1:])):
        raise AgreementError("%s: the fit needs points rising in vctrl and frequency" % path)
    return table


def spice_value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise AgreementError("%s is not a SPICE value" % text)
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def filter_design(path=FILTER_DECK):
    """R1, C1, C2, R3 and C3 from the filter cell's own parameters."""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt filter "):
            values = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
            try:
                return {name: spice_value(values[name]) for name in ("r1", "c1", "c2", "r3", "c3")}
            except KeyError as missing:
                raise AgreementError("%s: the filter cell has no parameter %s" % (path, missing))
    raise AgreementError("%s holds no .subckt filter line" % path)


def fit_filter(freqs, z21, design, load):
    """The filter cell's values with one scale on its resistors and one on its capacitors,
    fitted to the loaded transimpedance that the loop bench measured.

    Returns the values (c3 with the oscillator's load) and the RMS misfit of |Z| over the sweep.
    """
    def values(resistor, capacitor):
        return {"r1": design["r1"] * resistor, "r3": design["r3"] * resistor, "c1": design["c1"] * capacitor,
                "c2": design["c2"] * capacitor, "c3": design["c3"] * capacitor + load}

    def misfit(resistor, capacitor):
        trial = values(resistor, capacitor)
        total = 0.0
        for f, z in zip(freqs, z21):
            total += math.log(abs(loop_fit.filter_transimpedance(trial, f)) / abs(z)) ** 2
        return math.sqrt(total / len(freqs))

    points = [(f, z) for f, z in zip(freqs, z21) if 1e3 <= f <= 100e6]
    if len(points) < 20 or any(z == 0 for _, z in points):
        raise AgreementError("filter sweep holds too few points from 1 kHz to 100 MHz")
    freqs = [f for f, _ in points][::4]
    z21 = [z for _, z in points][::4]
    best = None
    low_r, high_r, low_c, high_c = math.log(0.6), math.log(1.6), math.log(0.7), math.log(1.4)
    for _ in range(5):
        for i in range(9):
            for j in range(9):
                r = math.exp(low_r + (high_r - low_r) * i / 8)
                c = math.exp(low_c + (high_c - low_c) * j / 8)
                error = misfit(r, c)
                if best is None or error < best[2]:
                    best = (r, c, error)
        step_r, step_c = (high_r - low_r) / 8, (high_c - low_c) / 8
        low_r, high_r = math.log(best[0]) - 1.5 * step_r, math.log(best[0]) + 1.5 * step_r
        low_c, high_c = math.log(best[1]) - 1.5 * step_c, math.log(best[1]) + 1.5 * step_c
    if best[2] > FILTER_FIT_LIMIT:
        raise AgreementError("the filter cell's values fit the measured sweep only to %.1f%% RMS" % (best[2] * 100))
    return values(best[0], best[1]), best[2]


def measured_filter(folder):
    columns = spice_run.read_columns(Path(folder) / "filter.dat", ["real(v(out))", "imag(v(out))"])
    return columns["time"], [complex(a, b) for a, b in zip(columns["real(v(out))"], columns["imag(v(out))"])]


# Model parameters and run

def ideal_charge(lead, up, down, t_d, t_ped, pedestal):
    """Charge of one PFD cycle from equal half currents, as the model's pump reckons it."""
    ref_late = -lead if lead < 0 else 0.0
    div_late = lead if lead > 0 else 0.0
    up_time, down_time = div_late + t_d, ref_late + t_d
    up_ped, down_ped = up_time, down_time
    if pedestal:
        up_ped = max(up_ped, t_ped - ref_late)
        down_ped = max(down_ped, t_ped - div_late)
    return up / 2 * (up_time + up_ped) - down / 2 * (down_time + down_ped)


def parameter_text(figures, table, values, vdd, corner):
    band = int(figures["preset_band"])
    up, down = figures["icp_up_ua"] * 1e-6, figures["icp_dn_ua"] * 1e-6
    lines = ["# One-band model parameters from the loop bench at corner %s (schematic), written by"
             " benches/loop/agreement.py" % corner,
             "f_ref_hz %.10g" % F_REF, "vdd_v %.6g" % vdd, "vmid_v %.6g" % figures["vmid_v"], "",
             "vco_band %d" % band, "vco_points %d" % len(table)]
    lines += ["vco_v_p%d %.6g" % (k, v) for k, (v, _) in enumerate(table)]
    lines += ["vco_f_b%02d_p%d %.10g" % (band, k, f) for k, (_, f) in enumerate(table)]

    # half currents at vmid, held over the whole range
    lines += ["", "pump_points 2"]
    for point, volts in enumerate((0.0, vdd)):
        lines += ["pump_v_p%d %.6g" % (point, volts), "pump_up1_p%d %.6e" % (point, up / 2),
                  "pump_up2_p%d %.6e" % (point, up / 2), "pump_dn1_p%d %.6e" % (point, down / 2),
                  "pump_dn2_p%d %.6e" % (point, down / 2)]

    # The error table is the half currents' own charge at the breaks of that charge, so the
    # model's error term is zero at every lead.
    leads = [-3e-9, -(T_PED - T_D), 0.0, T_PED - T_D, 3e-9]
    lines += ["", "pump_err_points %d" % len(leads)]
    for point, lead in enumerate(leads):
        lines += ["pump_err_t_p%d %.6e" % (point, lead),
                  "pump_err_q_p%d %.9e" % (point, ideal_charge(lead, up, down, T_D, T_PED, True)),
                  "pump_err_conv_q_p%d %.9e" % (point, ideal_charge(lead, up, down, T_D, T_PED, False))]

    lines += ["", "pfd_t_d_s %.6e" % T_D, "pfd_t_ped_s %.6e" % T_PED, "pfd_t_d_conv_s %.6e" % T_D, "",
              "filter_r1_ohm %.6g" % values["r1"], "filter_c1_f %.6e" % values["c1"],
              "filter_c2_f %.6e" % values["c2"], "filter_r3_ohm %.6g" % values["r3"],
              "filter_c3_f %.6e" % (values["c3"] - figures["vctrl_load_ff"] * 1e-15),
              "vctrl_load_f %.6e" % (figures["vctrl_load_ff"] * 1e-15), "",
              "div_delay_s %.6e" % (figures["divider_delay_ps"] * 1e-12), ""]
    return "\n".join(lines)


def run_model(folder, params_path):
    if not (MODEL.is_file() and os.access(MODEL, os.X_OK)):
        raise AgreementError("no model binary at %s; build it with make model first" % MODEL)
    record, edges = folder / "step.txt", folder / "edges.txt"
    command = [str(MODEL), "+params=%s" % params_path, "+run=step", "+out=%s" % record, "+edges=%s" % edges,
               "+step_s=%g" % PHASE_STEP, "+step_after_us=%g" % STEP_AFTER_US, "+before=%d" % BEFORE_CYCLES,
               "+cycles=%d" % AFTER_CYCLES, "+int_word=%d" % INT_WORD, "+frac_word=%d" % FRAC_WORD]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=MODEL_TIMEOUT_S, text=True)
    except subprocess.TimeoutExpired:
        raise AgreementError("model step run ran past %d s" % MODEL_TIMEOUT_S)
    (folder / "step.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-5:])
        raise AgreementError("model step run exit %d, see %s:\n%s" % (result.returncode, folder / "step.log", tail))
    return edges


# Edge errors, by the settling run's own measure

def read_edges(path):
    """Reference edges, divider edges with the count at each, and the step from a model edge record."""
    refs, divs, counts, steps = [], [], [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise AgreementError("cannot read %s: %s" % (path, problem))
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if words[0] == "ref" and len(words) == 2:
                refs.append(float(words[1]))
            elif words[0] == "div" and len(words) == 3:
                divs.append(float(words[1]))
                counts.append(float(words[2]))
            elif words[0] == "step" and len(words) == 2:
                steps.append(float(words[1]))
            else:
                raise ValueError
        except ValueError:
            raise AgreementError("%s line %d: not an edge: %s" % (path, number, line))
    if len(steps) != 1:
        raise AgreementError("%s holds %d step lines, not one" % (path, len(steps)))
    if len(divs) < 64 or len(refs) < 64:
        raise AgreementError("%s holds %d reference and %d divider edges" % (path, len(refs), len(divs)))
    return refs, divs, counts, steps[0]


def model_edge_errors(path):
    """Corrected edge differences of the model's record, and the time of its step.

    The step falls in the reference's low plateau after the edge named in the record, as in the
    settling run. The first divider edge has no count before it, so it is left out, and so is a
    divider edge whose reference edge came after the record closed.
    """
    refs, divs, counts, shifted_after = read_edges(path)
    inside = [k for k, t in enumerate(divs) if t <= refs[-1] + T_REF / 2]
    divs, counts = [divs[k] for k in inside], [counts[k] for k in inside]
    moduli = []
    for first, second in zip(counts, counts[1:]):
        modulus = round(second - first)
        if abs(second - first - modulus) > 1e-6:
            raise AgreementError("model divider count of %.4f cycles" % (second - first))
        moduli.append(modulus)
    used = divs[1:]
    diffs = lock_measure.pair_edges(refs, used, T_REF)
    figures = lock_measure.lock_figures(diffs, moduli, ALPHA, T_VCO)
    return used, figures["corrected"], shifted_after + 0.75 * T_REF


def reference_step_time(ref_edges):
    """Low plateau ahead of the one reference period that the phase step lengthened."""
    late = [k for k in range(1, len(ref_edges))
            if abs(ref_edges[k] - ref_edges[k - 1] - T_REF - PHASE_STEP) < PHASE_STEP / 4]
    if len(late) != 1:
        raise AgreementError("%d reference periods lengthened by the phase step, not one" % len(late))
    return ref_edges[late[0] - 1] + 0.75 * T_REF


def enable_time(folder):
    """Time at which the settling run enables the PFD: the deck's enable_at, or the last alter
    of its pfd_en source in the run's log."""
    path = Path(folder) / "settle.spice"
    try:
        text = path.read_text()
    except OSError as problem:
        raise AgreementError("cannot read %s: %s" % (path, problem))
    match = (re.search(r"^\.param enable_at=([0-9.eE+-]+)\s*$", text, re.MULTILINE)
             or re.search(r"^Vpfd pfd_en 0 pwl\(0 0 ([0-9.eE+-]+) 0 ", text, re.MULTILINE)
             or re.search(r"^Vpfd pfd_en 0 pulse\(0 \S+ ([0-9.eE+-]+) ", text, re.MULTILINE))
    if not match:
        raise AgreementError("%s has no enable_at parameter and no pfd_en source of pwl or pulse form" % path)
    enable_at = float(match.group(1))
    log = Path(folder) / "settle.log"
    moved = re.findall(r"alter @Vpfd\[pulse\] = \[ \S+ \S+ ([0-9.eE+-]+) ", log.read_text(errors="replace")
                       if log.exists() else "")
    return float(moved[-1]) if moved else enable_at


def transistor_edge_errors(folder, table, vdd):
    """Corrected edge differences of the settling run from the PFD's enable, and the step time."""
    columns = spice_run.read_columns(Path(folder) / "settle.dat", loop_runs.SETTLE_VECTORS)
    step_at = reference_step_time(loop_runs.edges_of(columns, "v(refclk)", vdd))
    enable_at = enable_time(folder)
    result = loop_runs.settle_figures(columns, table, enable_at, vdd)
    return result["div_used"], result["figures"]["corrected"], step_at, enable_at


def read_step_file(folder):
    """Time after the step and edge error of the settling run's step record."""
    path = Path(folder) / "step_response.dat"
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise AgreementError("cannot read %s: %s" % (path, problem))
    if not lines or lines[0].split() != ["time_after_step_s", "edge_error_s"]:
        raise AgreementError("%s has no time_after_step_s edge_error_s header" % path)
    times, errors = [], []
    for number, line in enumerate(lines[1:], start=2):
        try:
            t, e = (float(x) for x in line.split())
        except ValueError:
            raise AgreementError("%s line %d: not a time and an edge error" % (path, number))
        if not (math.isfinite(t) and math.isfinite(e)):
            raise AgreementError("%s line %d: not finite" % (path, number))
        times.append(t)
        errors.append(e)
    if len(times) < 20:
        raise AgreementError("%s holds %d cycles" % (path, len(times)))
    return times, errors


def check_step_file(folder, div_used, corrected, step_at):
    """The edge errors taken here must be the settling run's own, up to its baseline."""
    _, recorded = read_step_file(folder)
    again = loop_runs.step_response(div_used, corrected, step_at)
    if len(again) != len(recorded):
        raise AgreementError("%d cycles after the step in settle.dat, %d in step_response.dat"
                             % (len(again), len(recorded)))
    offsets = [e - r for (_, e), r in zip(again, recorded)]
    if max(offsets) - min(offsets) > MATCH_LIMIT:
        raise AgreementError("edge errors from settle.dat differ from step_response.dat by %.3g to %.3g s"
                             % (min(offsets), max(offsets)))


def record(div_used, corrected, step_at, before, after):
    """Edge errors over the step size from before cycles ahead of the step to after cycles past it."""
    first = next((k for k, t in enumerate(div_used) if t >= step_at), None)
    if first is None or first < before or len(div_used) - first < after:
        raise AgreementError("the record holds %s cycles before the step and %s after; %d and %d are needed"
                             % (first, None if first is None else len(div_used) - first, before, after))
    times = div_used[first - before:first + after]
    for one, two in zip(times, times[1:]):
        if abs(two - one - T_REF) > 0.1 * T_REF:
            raise AgreementError("divider edges %.4g s apart at %.4g s" % (two - one, two))
    return [c / PHASE_STEP for c in corrected[first - before:first + after]]


# Comparison

def step_error_pct(transistor, model):
    """RMS difference of the two unit step responses, cycle by cycle, in percent of the step."""
    if len(transistor) != len(model) or len(transistor) < 20:
        raise AgreementError("responses of %d and %d cycles" % (len(transistor), len(model)))
    return 100 * math.sqrt(sum((a - b) ** 2 for a, b in zip(transistor, model)) / len(transistor))


def loop_of(values, figures, table):
    """Nominal sampled loop: the filter as fitted, the mean pump current, the table's gain at lock."""
    icp = (figures["icp_up_ua"] + figures["icp_dn_ua"]) / 2 * 1e-6
    v = figures["settle_vctrl_v"]
    segment = 0
    while segment < len(table) - 2 and v > table[segment + 1][0]:
        segment += 1
    (v0, f0), (v1, f1) = table[segment], table[segment + 1]
    return dict(values, icp_a=icp, kvco_hz_v=(f1 - f0) / (v1 - v0), modulus=ALPHA, f_ref_hz=F_REF)


def fit_side(loop, errors, step_index):
    """Sampled loop fitted to one side's record, with its closed-loop bandwidth and phase margin."""
    fitted = loop_fit.fit_record(errors, step_index, loop)
    values = dict(loop, r1=loop["r1"] * fitted["zero_scale"])
    freqs = [1e3 * 10 ** (k / 200) for k in range(1201)]
    z21 = [loop_fit.filter_transimpedance(values, f) for f in freqs]
    ac = loop_gain.loop_figures(freqs, z21, loop["icp_a"] * fitted["gain"], loop["kvco_hz_v"], ALPHA, T_REF)
    return dict(fitted, bandwidth_hz=ac["bandwidth_hz"], phase_margin_deg=ac["phase_margin_deg"])


def compare(folder, emit, corner=None):
    folder = Path(folder).resolve()
    corner = corner or os.environ.get("SIGNOFF_CORNER", folder.name)
    figures = run_figures(folder)
    vdd = supply(folder)
    table = oscillator_table(folder)
    freqs, z21 = measured_filter(folder)
    values, filter_misfit = fit_filter(freqs, z21, filter_design(), figures["vctrl_load_ff"] * 1e-15)
    loop = loop_of(values, figures, table)

    # transistor side, from WINDOW before the step but no sooner than SETTLED_AFTER past the enable
    used, corrected, step_at, enable_at = transistor_edge_errors(folder, table, vdd)
    check_step_file(folder, used, corrected, step_at)
    start = max(enable_at + min(SETTLED_AFTER, (step_at - enable_at) / 2), step_at - WINDOW)
    before = sum(1 for t in used if start <= t < step_at)
    after = sum(1 for t in used if t >= step_at)
    transistor = record(used, corrected, step_at, before, after)

    # model side over the same cycles about its step
    work = folder / "agree"
    work.mkdir(exist_ok=True)
    params_path = work / "loop_agree.params"
    params_path.write_text(parameter_text(figures, table, values, vdd, corner))
    used, corrected, step_at = model_edge_errors(run_model(work, params_path))
    model = record(used, corrected, step_at, before, after)

    print("agreement: transistor side from settle.spice (settle.dat, step_response.dat), model side from"
          " the model's step run with agree/loop_agree.params", file=sys.stderr, flush=True)
    sides = {"transistor": fit_side(loop, transistor, before), "model": fit_side(loop, model, before)}
    emit("agree_filter_misfit_pct", filter_misfit * 100)
    emit("agree_cycles_before", before)
    emit("agree_cycles_after", after)
    for side, fit in sides.items():
        emit("agree_%s_gain" % side, fit["gain"])
        emit("agree_%s_zero_scale" % side, fit["zero_scale"])
        emit("agree_%s_misfit_pct" % side, fit["misfit"] * 100)
        emit("agree_%s_drift_ps" % side, abs(fit["drift_at_step"]) * PHASE_STEP * 1e12)
        emit("agree_%s_bandwidth_khz" % side, fit["bandwidth_hz"] / 1e3)
        emit("agree_%s_phase_margin_deg" % side, fit["phase_margin_deg"])
    transistor_fit, model_fit = sides["transistor"], sides["model"]
    emit("step_error_pct", step_error_pct(transistor_fit["response"], model_fit["response"]))
    emit("bandwidth_error_pct", abs(transistor_fit["bandwidth_hz"] - model_fit["bandwidth_hz"])
         / model_fit["bandwidth_hz"] * 100)
    emit("phase_margin_error_pct", abs(transistor_fit["phase_margin_deg"] - model_fit["phase_margin_deg"])
         / model_fit["phase_margin_deg"] * 100)


ERRORS = (AgreementError, loop_fit.FitError, loop_gain.GainError, lock_measure.MeasureError, loop_runs.RunError,
          spice_run.SpiceError, OSError)


def run(folder, emit):
    """The comparison for the loop bench, with every failure as an AgreementError."""
    try:
        compare(folder, emit)
    except ERRORS as problem:
        if isinstance(problem, AgreementError):
            raise
        raise AgreementError(str(problem)) from problem


def main(arguments):
    if len(arguments) != 1:
        print("usage: agreement.py LOOP_RUN_FOLDER", file=sys.stderr)
        return 2

    def emit(name, value):
        print("%s = %.6g" % (name, value), flush=True)

    try:
        run(arguments[0], emit)
    except AgreementError as problem:
        print("agreement failed: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
