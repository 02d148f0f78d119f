"""Settling run, transistor cycles and the whole transistor run of the loop bench."""

import bisect
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import lock_measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import osc_measure  # noqa: E402
import spice_run
from probe import choose_form, control_lines, projected_seconds

F_REF = 100e6
T_REF = 1 / F_REF
INT_WORD = 25
FRAC_WORD = 39322
ALPHA = INT_WORD + FRAC_WORD / 65536
T_VCO = T_REF / ALPHA
PHASE_ERROR = 200e-12
# First edge difference of the transistor cycles, fixed so that they start as soon as the probe
# has run. Their own zero-charge lead stays within about 10 ps of zero at every corner, while the
# settling run's offset holds the phase-domain divider's fitted delay and does not carry over.
# The modulator moves the later edges by up to 240 ps below and 70 ps above the first, so from
# 100 ps most cycles lie well beyond the sign threshold on either side of zero and every one
# within the pump's linear range.
TRANSISTOR_LEAD = 100e-12
SETTLE_TIME = 10e-6
PHASE_STEP = 100e-12
CHECK_EVERY = 0.25e-6
FIRST_CHECK = 1.0e-6
ACQUIRE_LIMIT = 8e-6
RESPONSE_SPAN = 1.5e-6
RESPONSE_LIMIT = 4e-6
TRANSISTOR_CYCLES = 10
FULL_LIMIT_S = 30 * 60
COUNT_FROM = 5e-9
PRESET_RELEASE = 20e-9
FIRST_EDGE_AFTER = 30e-9
PLACING_STOP = 45e-9
PLACING_SETTLE = 60e-9
TRANSISTOR_LIMIT = 1e-6
P_SETTLED = 2e-9
DIVIDER_LATENCY = 2
REF_EDGE = 375e-12
SIGN_THRESHOLD = 30e-12
# the pump's step is read this long after each reference edge
STEP_READ_AFTER = 4.5e-9
ROOT = Path.cwd()
HERE = Path(__file__).resolve().parent
COSIM = ROOT / "build" / "rtl"

# divider_behav's start: reset bridge switching at 1.06 ns, first cycle of 16 + 9, div high
# for 8 oscillator cycles
RESET_AT = 1.06e-9
START_MODULUS = 25
HIGH_CYCLES = 8

# d_osc edges a divider cycle in the settling deck. The d_osc reads its rate once each half
# period, so the edges sample the oscillator's frequency twice as often as this.
PHASE_EDGES = 16


# The Icarus shim cannot step back when ngspice rejects a time step, and says so. Every run that
# allows this message checks its divider periods against whole oscillator cycles instead.
SHIM_REVERSAL = ("in icarus shim vpi",)

# At the fast corner no stepping finds the operating point of the whole transistor deck, with
# every latch of the divider, PFD and gate in it, and ngspice falls back to 5 ns of transient.
# The transistor decks accept that and print that they did; the PFD is enabled only after
# 30 ns, which the bias and oscillator spend settling from it.
TRANSISTOR_ALLOWED = SHIM_REVERSAL + ("transient op started",)


def used_fallback(log_text):
    return any("transient op started" in line.lower() for line in log_text.splitlines())


class RunError(Exception):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# Decks of benches/loop, filled for the run

SESSION_SETUP = ["set num_threads=1", "optran 1 1 1 10p 5n 0", "set wr_singlescale", "set wr_vecnames"]

# The transistor deck's bridges and co-simulated modulator would cut trtol to 1 for the whole
# deck, while the oscillator fits and the vco bench run at 7 with the same 8 ps largest step.
# The settling run keeps 1, since its 1 ns largest step leaves the pump's charge to trtol.
TRANSISTOR_SETUP = ["set xtrtol=7"]


def fill(template, params, stop=None, plusargs=None, interactive=False, folder=HERE):
    """A deck of benches/loop with the run's includes, .param values and stop time filled in.

    In a session the .control section is left out and its commands are sent over the pipe.
    """
    try:
        text = (Path(folder) / (template + ".spice")).read_text()
    except OSError as problem:
        raise RunError("cannot read the %s deck: %s" % (template, problem))
    for include, path in (("header.spice", os.environ.get("SIGNOFF_HEADER")),
                          ("cells.spice", os.environ.get("SIGNOFF_NETLIST")),
                          ("spice/divider.spice", ROOT / "spice" / "divider.spice"),
                          ("spice/pll.spice", ROOT / "spice" / "pll.spice")):
        line = ".include %s" % include
        if line in text.splitlines():
            if not path:
                raise RunError("%s.spice includes %s, and the run sets no path for it" % (template, include))
            text = text.replace(line, ".include %s" % path)
    text = text.replace("$ROOT", str(ROOT))
    for name, value in params.items():
        pattern = re.compile(r"^\.param %s=\S+$" % re.escape(name), re.MULTILINE)
        text, count = pattern.subn(".param %s=%s" % (name, value), text)
        if count != 1:
            raise RunError("%s.spice has no single .param %s line" % (template, name))
    for name, value in (plusargs or {}).items():
        text, count = re.subn(r'"\+%s=[^"]*"' % re.escape(name), '"+%s=%s"' % (name, value), text)
        if count != 1:
            raise RunError("%s.spice has no single +%s setting" % (template, name))
    if stop is not None:
        text, count = re.subn(r"^tran (\S+) \S+ ", r"tran \g<1> %.6g " % stop, text, flags=re.MULTILINE)
        if count != 1:
            raise RunError("%s.spice has no single tran line" % template)
    if interactive:
        text, count = re.subn(r"^\.control$.*?^\.endc$\n", "", text, flags=re.MULTILINE | re.DOTALL)
        if count != 1:
            raise RunError("%s.spice has no single .control section" % template)
    return text


def tran_line(template, stop):
    """The template's own tran line, run to stop, for a session."""
    try:
        text = (HERE / (template + ".spice")).read_text()
    except OSError as problem:
        raise RunError("cannot read the %s deck: %s" % (template, problem))
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "tran":
            return " ".join([words[0], words[1], "%.6g" % stop] + words[3:])
    raise RunError("%s.spice has no tran line" % template)


def first_cycle_phase(f_start, edges=None):
    """init_phase of the settling deck's d_osc, in degrees, that ends its first divider cycle on
    the first oscillator edge after reset, where divider_behav.sv ended it.

    divider_behav's oscillator rose at half cycles from time zero and its reset bridge switched
    at RESET_AT. The d_osc rises when its phase reaches one half, and before the first cycle
    ends it runs at edges / START_MODULUS of the oscillator's frequency.
    """
    if not f_start > 0:
        raise RunError("oscillator frequency %r at the start is not positive" % f_start)
    edges = PHASE_EDGES if edges is None else edges
    first = (math.floor(f_start * RESET_AT - 0.5) + 1.5) / f_start
    return 360 * ((0.5 - first * f_start * edges / START_MODULUS) % 1.0)


# Settling run: transistor loop core, divider phase from the fitted oscillator

def settling_deck(table, cvctrl, delay, vinit, ref_delay, enable_at, stop, interactive=False):
    if len(table) != 5:
        raise RunError("the settling deck takes a five-point oscillator table, not %d points" % len(table))
    params = {"cvctrl": "%.6g" % cvctrl, "vinit": "%.6g" % vinit, "ref_delay": "%.9g" % ref_delay,
              "enable_at": "%.9g" % enable_at, "edges": PHASE_EDGES,
              "init_phase": "%.6f" % first_cycle_phase(oscillator_at(table, vinit))}
    for k, (v, f) in enumerate(table):
        params["v_p%d" % k] = "%.6g" % v
        params["f_p%d" % k] = "%.8e" % f
    return fill("settle", params, stop=stop, interactive=interactive,
                plusargs={"delay_ps": "%.3f" % (delay * 1e12), "high_ps": "%.1f" % (HIGH_CYCLES * T_VCO * 1e12),
                          "edges": PHASE_EDGES})


def settling_tran(stop):
    return tran_line("settle", stop)


# Whole transistor deck

def transistor_deck(band, vinit, ref_delay, enable_at, stop, interactive=False, preset_until=None):
    params = {"vinit": "%.6g" % vinit, "ref_delay": "%.9g" % ref_delay, "enable_at": "%.9g" % enable_at,
              "preset_on": "0" if preset_until is None else "1",
              "preset_until": "%.6g" % (PRESET_RELEASE if preset_until is None else preset_until)}
    for k, bit in enumerate(bits(band, 4)):
        params["band%d" % k] = str(bit)
    return fill("cycles", params, stop=stop, interactive=interactive)


def transistor_tran(stop):
    return tran_line("cycles", stop)


# Measurements on a run's waveforms

def value_at(times, values, when):
    i = bisect.bisect_left(times, when, 1)
    if i >= len(times):
        raise RunError("no sample at %.4g s" % when)
    t0, t1 = times[i - 1], times[i]
    share = 0.0 if t1 == t0 else (when - t0) / (t1 - t0)
    return values[i - 1] + share * (values[i] - values[i - 1])


def p_codes(columns, div_edges, vdd):
    """Modulator output p read 2 ns after each divider edge, when the buffered bits have settled."""
    times = columns["time"]
    codes = []
    for edge in div_edges:
        code = 0
        for k in range(4):
            level = value_at(times, columns["v(p%d)" % k], edge + 2e-9)
            if abs(level - vdd / 2) < vdd / 4:
                raise RunError("p%d undecided (%.3f V) after the divider edge at %.4g s" % (k, level, edge))
            code |= (1 if level > vdd / 2 else 0) << k
        codes.append(code)
    return codes


def latency_of(moduli, codes):
    """Cycles between p being read after a divider edge and the divider cycle that it sets.

    moduli[k] is the cycle ending at divider edge k + 1; codes[k] is read after edge k. The divider
    takes p one or two cycles later by design. The latency with fewer wrong counts is returned,
    with its count of wrong cycles.
    """
    best = None
    for latency in (1, 2):
        pairs = list(zip(moduli[latency - 1:], codes))
        if len(pairs) < 8:
            raise RunError("only %d divider cycles to compare with p" % len(pairs))
        wrong = sum(1 for n, c in pairs if n != 16 + c)
        if best is None or wrong < best[1]:
            best = (latency, wrong)
    return best


def edges_of(columns, name, vdd, after=0.0):
    return [t for t in lock_measure.rising_crossings(columns["time"], columns[name], vdd / 2) if t > after]


def first_edges(log_folder, name, vdd):
    columns = spice_run.read_columns(Path(log_folder) / name, ["v(refclk)", "v(divclk)"])
    return edges_of(columns, "v(refclk)", vdd), edges_of(columns, "v(divclk)", vdd)


def place_reference(ref_edges, div_edges, lead, nominal_delay):
    """Source delay that puts a reference edge at the PFD lead seconds ahead of a chosen divider edge."""
    chosen = [t for t in div_edges if t > FIRST_EDGE_AFTER]
    if not chosen or not ref_edges:
        raise RunError("no divider edge after %.0f ns in the placing run" % (FIRST_EDGE_AFTER * 1e9))
    target = chosen[0] - lead
    shift = (target - ref_edges[0]) % T_REF
    return nominal_delay + shift, target, chosen[0]


def counted_moduli(columns, div_edges):
    """Oscillator cycles counted between consecutive divider edges."""
    diff = [a - b for a, b in zip(columns["v(xpll.outp)"], columns["v(xpll.outn)"])]
    vco_edges = lock_measure.rising_crossings(columns["time"], diff, 0.0)
    return [sum(1 for t in vco_edges if first < t <= second) for first, second in zip(div_edges, div_edges[1:])]


def period_moduli(div_edges, frequency):
    """Modulus of each behavioural cycle from its period and the oscillator's frequency."""
    moduli = []
    for (first, second), f in zip(zip(div_edges, div_edges[1:]), frequency):
        cycles = (second - first) * f
        modulus = round(cycles)
        if abs(cycles - modulus) > 0.25:
            raise RunError("divider period of %.3f oscillator cycles at %.4g s" % (cycles, second))
        moduli.append(modulus)
    return moduli


def pump_signs(columns, ref_edges, div_edges):
    """Sign of each pump correction, from the filter input's step across the PFD pulses,
    less the filter input's own drift before them.

    A correction is judged against the lead at which the cycles' own charge is zero, from a
    straight line through step against edge difference. The settling run's offset does not carry
    over to the transistor deck to within the threshold, and a pump of the wrong sign gives a
    falling line, so every judged cycle of it counts as wrong.
    """
    times = columns["time"]
    cp = columns["v(xpll.xcore.cp_out)"]
    diffs = lock_measure.pair_edges(ref_edges, div_edges, T_REF)
    read = []
    for t_div, d in zip(div_edges, diffs):
        t_ref = t_div - d
        if t_ref + STEP_READ_AFTER > times[-1]:
            break
        # cp_out also relaxes into C1 through R1 between the pulses, and after the start
        # from .ic that drift is larger than a small correction, so the drift over the
        # 2.5 ns before the pulses is taken off the step.
        before = value_at(times, cp, t_ref - 0.5e-9)
        drift = (before - value_at(times, cp, t_ref - 3e-9)) / 2.5e-9
        step = value_at(times, cp, t_ref + STEP_READ_AFTER) - before - drift * (STEP_READ_AFTER + 0.5e-9)
        read.append((d, step))
    zero = zero_charge_lead(read)
    errors, judged = 0, 0
    for d, step in read:
        error = d - zero
        if abs(error) > SIGN_THRESHOLD:
            judged += 1
            if (step > 0) != (error > 0):
                errors += 1
    return diffs, errors, judged, zero


def zero_charge_lead(read):
    """Edge difference at which a straight line through (difference, step) crosses zero."""
    if len(read) < 3:
        raise RunError("%d pump corrections read, at least 3 needed" % len(read))
    mean_d = sum(d for d, _ in read) / len(read)
    mean_s = sum(s for _, s in read) / len(read)
    spread = sum((d - mean_d) ** 2 for d, _ in read)
    if spread <= 0:
        raise RunError("every pump correction came at the same edge difference")
    slope = sum((d - mean_d) * (s - mean_s) for d, s in read) / spread
    if slope == 0:
        raise RunError("the pump's step does not change with the edge difference")
    return mean_d - mean_s / slope


def link_logic(folder):
    link = Path(folder) / "rtl"
    if not link.exists():
        link.symlink_to(COSIM)
    for needed in ("mash_cosim.vvp", "divider_phase.vvp"):
        if not (link / needed).exists():
            raise RunError("missing %s; run make rtl first" % (COSIM / needed))


TRANSISTOR_VECTORS = ["v(refclk)", "v(divclk)", "v(xpll.vctrl)", "v(xpll.xcore.cp_out)", "v(xpll.outp)",
                      "v(xpll.outn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]
SETTLE_VECTORS = ["v(refclk)", "v(divclk)", "v(vctrl)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(modulus)"]


def transistor_checks(columns, vdd, enable_at):
    """Right count and right sign on a transistor run."""
    div_edges = edges_of(columns, "v(divclk)", vdd, after=COUNT_FROM)
    moduli = counted_moduli(columns, div_edges)
    codes = p_codes(columns, div_edges, vdd)
    latency, count_errors = latency_of(moduli, codes)
    ref_edges = edges_of(columns, "v(refclk)", vdd, after=enable_at)
    used = [t for t in div_edges if t > enable_at + 1e-9]
    diffs, sign_errors, judged, zero = pump_signs(columns, ref_edges, used)
    return {"moduli": moduli, "div_edges": div_edges, "latency": latency, "count_errors": count_errors,
            "diffs": diffs,
            "sign_errors": sign_errors, "judged": judged, "zero": zero, "used": used}


def run_loop(folder, band, vmid, table, delay, emit, cvctrl):
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    link_logic(folder)

    # The settling run starts from the preset, vctrl at vmid with a phase error, and settles
    # from there. The transistor cycles start in lock, at the vctrl where the fit puts the
    # oscillator on frequency.
    v_start = lock_vctrl(table, ALPHA * F_REF)
    emit("start_vctrl_v", v_start)

    # Whole transistor deck in pipe mode, run with the PFD off up to FIRST_EDGE_AFTER. Its rate
    # there projects the full run. Beside it the settling deck places the reference and starts
    # its run, which stops at its next look if the probe chooses the full run. In the two-run
    # form the transistor session goes straight on to its ten cycles, beside the settling run.
    session = spice_run.Session(folder, "cycles", transistor_deck(band, v_start, 0.0, 1.0, TRANSISTOR_LIMIT,
                                                                  interactive=True),
                                3 * 3600, allowed=TRANSISTOR_ALLOWED)
    workers = ThreadPoolExecutor(max_workers=2)
    probe = workers.submit(probe_transistors, session)
    cycles = workers.submit(place_transistors, session, folder, TRANSISTOR_LEAD, vdd, probe)

    def keep_settling():
        return not probe.done() or probe.result()["form"] == "two_run"

    try:
        place = settling_deck(table, cvctrl, delay, vmid, 0.0, 1.0, PLACING_SETTLE)
        spice_run.run(folder, "settle_place", place, 1800, allowed=SHIM_REVERSAL)
        settle_ref, settle_div = first_edges(folder, "settle.dat", vdd)
        ref_delay, t_ref_first, _ = place_reference(settle_ref, settle_div, PHASE_ERROR, 0.0)
        enable_at = t_ref_first - 3e-9

        settled = settling_run(folder, table, cvctrl, delay, vmid, ref_delay, enable_at, vdd,
                               keep_going=keep_settling)
        decided = probe.result()
        two_run = decided["form"] == "two_run"
        emit("projected_full_min", decided["projected"] / 60)
        emit("two_run_form", 1 if two_run else 0)
        if not two_run:
            session.close()
            return full_run(folder, band, vmid, vdd, emit)

        figures, diffs = settled["figures"], settled["diffs"]
        emit("settle_latency_cycles", settled["latency"])
        emit("settle_mean_ps", figures["mean_s"] * 1e12)
        emit("settle_drift_ps", figures["drift_s"] * 1e12)
        emit("settle_stop_us", settled["stop"] * 1e6)
        if settled["step_at"] is not None:
            emit("step_at_us", settled["step_at"] * 1e6)
        emit("settle_vctrl_v", settled["vctrl"])
        emit("settled_offset_ps", sum(diffs[-32:]) / 32 * 1e12)
        enable_at, _ = cycles.result()
    except BaseException:
        # the probe or the cycles may still be running, so the session is ended at once
        session.kill()
        raise
    finally:
        session.close()
        workers.shutdown(wait=True)
    columns = spice_run.read_columns(folder / "cycles.dat", TRANSISTOR_VECTORS)
    cycles_log = (folder / "cycles.log").read_text(errors="replace")
    emit("transistor_op_fallback", 1 if used_fallback(cycles_log) else 0)
    checks = transistor_checks(columns, vdd, enable_at)
    emit("transistor_cycles", len(checks["diffs"]))
    emit("transistor_latency_cycles", checks["latency"])
    emit("transistor_count_errors", checks["count_errors"])
    emit("transistor_sign_errors", checks["sign_errors"])
    emit("transistor_sign_judged", checks["judged"])
    emit("transistor_zero_lead_ps", checks["zero"] * 1e12)
    if len(checks["diffs"]) < TRANSISTOR_CYCLES:
        raise RunError("transistor run gave %d reference cycles" % len(checks["diffs"]))
    emit("transistor_first_lead_ps", checks["diffs"][0] * 1e12)
    if abs(checks["diffs"][0] - TRANSISTOR_LEAD) > T_VCO / 4:
        raise RunError("first transistor edge difference %.0f ps, placed for %.0f ps"
                       % (checks["diffs"][0] * 1e12, TRANSISTOR_LEAD * 1e12))
    transistor_ok = checks["count_errors"] == 0 and checks["sign_errors"] == 0 and checks["judged"] >= 3
    return lock_measure.is_locked(figures, transistor_ok)


def probe_transistors(session):
    """Run the transistor session to FIRST_EDGE_AFTER, and choose the form from its rate there."""
    session.command(*SESSION_SETUP)
    session.command(*TRANSISTOR_SETUP)
    reached = session.run_to(FIRST_EDGE_AFTER, transistor_tran(TRANSISTOR_LIMIT))
    projected = projected_seconds(session.command(*control_lines()), SETTLE_TIME, FIRST_EDGE_AFTER)
    return {"form": choose_form(projected, FULL_LIMIT_S), "reached": reached, "projected": projected}


def place_transistors(session, folder, lead, vdd, probe):
    """The ten transistor cycles, once the probe has chosen the two-run form."""
    decided = probe.result()
    if decided["form"] != "two_run":
        return None
    placed = finish_transistors(session, folder, lead, vdd, decided["reached"])
    session.close()
    return placed


def next_divider_edge(columns, vdd, reached, t_vco_cycles=16):
    """Last divider edge whose p has been read, and the time of the edge after it.

    The divider takes p DIVIDER_LATENCY edges later, so the cycle after the last edge counts
    16 plus the code read after the edge before it. The oscillator period comes from its last
    t_vco_cycles cycles. Returns None while fewer than two edges have their p read.
    """
    div_edges = [t for t in edges_of(columns, "v(divclk)", vdd, after=COUNT_FROM) if t + P_SETTLED < reached]
    if len(div_edges) < DIVIDER_LATENCY:
        return None
    codes = p_codes(columns, div_edges, vdd)
    diff = [a - b for a, b in zip(columns["v(xpll.outp)"], columns["v(xpll.outn)"])]
    vco_edges = lock_measure.rising_crossings(columns["time"], diff, 0.0)
    if len(vco_edges) < t_vco_cycles + 1:
        raise RunError("%d oscillator edges before the reference is placed" % len(vco_edges))
    period = (vco_edges[-1] - vco_edges[-1 - t_vco_cycles]) / t_vco_cycles
    modulus = 16 + codes[-DIVIDER_LATENCY]
    return div_edges[-1], div_edges[-1] + modulus * period


def source_delay(ref_edges, target):
    """Delay of the reference source that puts a receiver output edge at target.

    ref_edges come from the source with no delay, so each lies its receiver delay after a
    whole reference period.
    """
    if not ref_edges:
        raise RunError("no reference edge before the reference is placed")
    return target - ref_edges[-1] % T_REF


def finish_transistors(session, folder, lead, vdd, reached):
    """Place the reference edge lead ahead of the next divider edge, enable the PFD 3 ns before
    it, and run TRANSISTOR_CYCLES reference cycles."""
    tran = transistor_tran(TRANSISTOR_LIMIT)
    vectors = "wrdata cycles.dat " + " ".join(TRANSISTOR_VECTORS)
    for _ in range(4):
        session.command(vectors)
        columns = spice_run.read_columns(Path(folder) / "cycles.dat", TRANSISTOR_VECTORS)
        found = next_divider_edge(columns, vdd, reached)
        if found is not None:
            target = found[1] - lead
            # the sources are moved while the run stands still, so the enable must lie ahead
            if target - 3e-9 > reached + 0.5e-9:
                break
            wait = found[1] + P_SETTLED + 0.2e-9
        else:
            wait = reached + T_REF
        reached = session.run_to(wait, tran)
    else:
        raise RunError("no divider edge to place the reference at by %.4g s" % reached)
    enable_at = target - 3e-9
    ref_edges = edges_of(columns, "v(refclk)", vdd)
    pulse = [0, vdd, source_delay(ref_edges, target), REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF]
    session.command("alter @Vrefsrc[pulse] = [ %s ]" % " ".join("%.6e" % v for v in pulse),
                    "alter @Vpfd[pulse] = [ 0 %.4f %.6e 1e-10 1e-10 1 2 ]" % (vdd, enable_at))
    # the last cycle is read up to its pump step, and nothing after it
    session.run_to(target + (TRANSISTOR_CYCLES - 1) * T_REF + STEP_READ_AFTER + 0.5e-9, tran)
    session.command(vectors)
    return enable_at, target


def lock_vctrl(table, frequency):
    """vctrl at which the fitted table, read as oscillator_at reads it, gives frequency."""
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if not (v1 > v0 and f1 > f0):
            raise RunError("oscillator table does not rise between %.4f and %.4f V" % (v0, v1))
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if f0 <= frequency <= f1:
            return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)
    raise RunError("%.6g Hz lies outside the fitted table (%.6g to %.6g Hz)" % (frequency, table[0][1], table[-1][1]))


def rate_moduli(columns, div_edges):
    """Modulus that sets the divider phase's rate in the cycle after each divider edge but the last.

    The d_osc edge that ends a cycle switches the rate's modulus, and the divider edge follows it
    by the divider delay, so the modulus is read 2 ns after the divider edge.
    """
    moduli = []
    for edge in div_edges[:-1]:
        level = value_at(columns["time"], columns["v(modulus)"], edge + 2e-9)
        modulus = round(level)
        if abs(level - modulus) > 0.05:
            raise RunError("divider rate's modulus %.3f between whole values at %.4g s" % (level, edge))
        moduli.append(modulus)
    return moduli


def settle_figures(columns, table, enable_at, vdd):
    """Lock figures of a settling run so far, with the behavioural divider checked against p.

    Each cycle's period at the fitted frequency must count the modulus that set its rate, and
    that modulus must follow p by the divider's latency.
    """
    div_all = edges_of(columns, "v(divclk)", vdd)
    frequency = [oscillator_at(table, value_at(columns["time"], columns["v(vctrl)"], t)) for t in div_all[1:]]
    moduli = period_moduli(div_all, frequency)
    rates = rate_moduli(columns, div_all)
    mismatched = sum(1 for counted, rate in zip(moduli, rates) if counted != rate)
    if mismatched:
        raise RunError("%d divider periods do not count the modulus of their rate" % mismatched)
    latency, wrong = latency_of(moduli, p_codes(columns, div_all, vdd))
    if wrong:
        raise RunError("behavioural divider counted %d cycles against p wrongly" % wrong)
    ref_edges = edges_of(columns, "v(refclk)", vdd, after=enable_at)
    div_used = [t for t in div_all[1:] if t > enable_at + 1e-9]
    moduli_used = moduli[len(moduli) - len(div_used):]
    diffs = lock_measure.pair_edges(ref_edges, div_used, T_REF)
    figures = lock_measure.lock_figures(diffs, moduli_used, ALPHA, T_VCO)
    return {"figures": figures, "diffs": diffs, "div_used": div_used, "latency": latency,
            "vctrl": columns["v(vctrl)"][-1]}


def plateau_after(when, ref_delay):
    """First time after when at which the reference source sits in its low plateau."""
    k = math.ceil((when - ref_delay - 0.75 * T_REF) / T_REF)
    return ref_delay + k * T_REF + 0.75 * T_REF


def settling_run(folder, table, cvctrl, delay, vmid, ref_delay, enable_at, vdd, keep_going=None):
    """Settling run in pipe mode: acquire, phase step once locked, stop once locked again.

    The run is looked at every CHECK_EVERY from FIRST_CHECK. Once the last 32 cycles meet the
    lock measure, the reference is delayed by PHASE_STEP in its low plateau. Once the response
    has run RESPONSE_SPAN and the last 32 cycles meet the lock measure again, the run stops. A run
    that does not lock within ACQUIRE_LIMIT, or again within RESPONSE_LIMIT of the step, stops
    there with its figures. keep_going, if given, stops the run at a look where it returns false.
    """
    text = settling_deck(table, cvctrl, delay, vmid, ref_delay, enable_at, SETTLE_TIME, interactive=True)
    session = spice_run.Session(folder, "settle", text, 3 * 3600, allowed=SHIM_REVERSAL)
    tran = settling_tran(ACQUIRE_LIMIT + RESPONSE_LIMIT + 1e-6)
    step_at, result = None, None
    try:
        session.command(*SESSION_SETUP)
        check = plateau_after(enable_at + FIRST_CHECK, ref_delay)
        while True:
            reached = session.run_to(check, tran)
            session.command("wrdata settle.dat " + " ".join(SETTLE_VECTORS))
            columns = spice_run.read_columns(Path(folder) / "settle.dat", SETTLE_VECTORS)
            result = settle_figures(columns, table, enable_at, vdd)
            figures = result["figures"]
            locked = lock_measure.is_locked(figures, True)
            if keep_going is not None and not keep_going():
                break
            if step_at is None:
                if locked:
                    pulse = [0, vdd, ref_delay + PHASE_STEP, REF_EDGE, REF_EDGE, T_REF / 2 - REF_EDGE, T_REF]
                    session.command("alter @Vrefsrc[pulse] = [ %s ]" % " ".join("%.6e" % v for v in pulse))
                    step_at = reached
                    check = plateau_after(step_at + RESPONSE_SPAN, ref_delay)
                    continue
                if reached >= enable_at + ACQUIRE_LIMIT:
                    break
            else:
                if locked or reached >= step_at + RESPONSE_LIMIT:
                    break
            check = plateau_after(reached + CHECK_EVERY, ref_delay)
    finally:
        session.close()
    result["step_at"] = step_at
    result["stop"] = reached
    if step_at is not None:
        write_step_response(Path(folder) / "step_response.dat", result, step_at)
    return result


def step_response(div_used, corrected, step_at, before=lock_measure.WINDOW * T_REF):
    """Edge error after the phase step, less its mean over the lock window before it."""
    baseline = [c for t, c in zip(div_used, corrected) if step_at - before <= t < step_at]
    if len(baseline) < 16:
        raise RunError("%d cycles before the phase step to take its baseline from" % len(baseline))
    level = sum(baseline) / len(baseline)
    return [(t - step_at, c - level) for t, c in zip(div_used, corrected) if t >= step_at]


def write_step_response(path, result, step_at):
    rows = step_response(result["div_used"], result["figures"]["corrected"], step_at)
    with open(path, "w") as handle:
        handle.write("time_after_step_s edge_error_s\n")
        for t, e in rows:
            handle.write("%.6e %.6e\n" % (t, e))


def full_run(folder, band, vinit, vdd, emit):
    placing = transistor_deck(band, vinit, 0.0, 1.0, PLACING_STOP, preset_until=PRESET_RELEASE)
    spice_run.run(folder, "cycles_place", placing, 3600, allowed=TRANSISTOR_ALLOWED)
    ref_edges, div_edges = first_edges(folder, "cycles.dat", vdd)
    ref_delay, t_ref_first, _ = place_reference(ref_edges, div_edges, PHASE_ERROR, 0.0)
    enable_at = t_ref_first - 3e-9
    text = transistor_deck(band, vinit, ref_delay, enable_at, SETTLE_TIME, preset_until=PRESET_RELEASE)
    spice_run.run(folder, "full", text, 3 * 3600, allowed=TRANSISTOR_ALLOWED)
    columns = spice_run.read_columns(folder / "cycles.dat", TRANSISTOR_VECTORS)
    checks = transistor_checks(columns, vdd, enable_at)
    moduli_used = checks["moduli"][len(checks["moduli"]) - len(checks["used"]):]
    figures = lock_measure.lock_figures(checks["diffs"], moduli_used[:len(checks["diffs"])], ALPHA, T_VCO)
    emit("settle_mean_ps", figures["mean_s"] * 1e12)
    emit("settle_drift_ps", figures["drift_s"] * 1e12)
    emit("settle_vctrl_v", columns["v(xpll.vctrl)"][-1])
    emit("transistor_latency_cycles", checks["latency"])
    emit("transistor_count_errors", checks["count_errors"])
    return lock_measure.is_locked(figures, checks["count_errors"] == 0)


def settled_point(columns, measure_from):
    """Frequency and the mean vctrl over the timed cycles, by the oscillator bench's method."""
    times = [t for t in columns["time"] if t >= measure_from]
    first = len(columns["time"]) - len(times)
    diff = [p - n for p, n in zip(columns["v(outp)"][first:], columns["v(outn)"][first:])]
    found = osc_measure.settled(times, diff)
    inside = [v for t, v in zip(times, columns["v(vctrl)"][first:]) if found["start"] <= t <= found["stop"]]
    if not inside:
        raise RunError("no vctrl samples in the timed cycles")
    return sum(inside) / len(inside), found["frequency"]


def oscillator_at(table, vctrl):
    """The fitted table, linear between points and held at its ends, as d_osc reads it."""
    if vctrl <= table[0][0]:
        return table[0][1]
    for (v0, f0), (v1, f1) in zip(table, table[1:]):
        if vctrl <= v1:
            return f0 + (vctrl - v0) * (f1 - f0) / (v1 - v0)
    return table[-1][1]
