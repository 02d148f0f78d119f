"""Settling run, transistor cycles and the whole transistor run of the loop bench."""

import bisect
import math
import os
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
STEP_ERROR = 100e-12
SETTLE_TIME = 10e-6
PHASE_STEP = 100e-12
CHECK_EVERY = 0.25e-6
FIRST_CHECK = 1.0e-6
ACQUIRE_LIMIT = 8e-6
RESPONSE_SPAN = 1.5e-6
RESPONSE_LIMIT = 4e-6
TRANSISTOR_CYCLES = 10
FULL_LIMIT_S = 20 * 60
COUNT_FROM = 5e-9
PRESET_RELEASE = 20e-9
FIRST_EDGE_AFTER = 30e-9
PLACING_STOP = 45e-9
TRANSISTOR_LIMIT = 1e-6
P_SETTLED = 2e-9
DIVIDER_LATENCY = 2
REF_EDGE = 375e-12
SIGN_THRESHOLD = 30e-12
ROOT = Path.cwd()
COSIM = ROOT / "build" / "rtl"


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


def constant_words():
    """Digital constants for the words, most significant bit first as d_cosim takes a vector."""
    names, lines = [], []
    for label, value, width in (("int", INT_WORD, 5), ("frac", FRAC_WORD, 16)):
        for k, bit in reversed(list(enumerate(bits(value, width)))):
            node = "%s%d_d" % (label, k)
            names.append(node)
            lines.append("A%s%d %s %s" % (label, k, node, "one" if bit else "zero"))
    lines += [".model one d_pullup(load=0)", ".model zero d_pulldown(load=0)"]
    return names, lines


def bridges():
    return [
        ".model to_digital adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15"
        " t_rise=100e-12 t_fall=100e-12)",
    ]


def reference(delay):
    """100 MHz, 1.8 V square with 300 ps 10-90% edges from 50 ohm into 1 pF of pad and wiring."""
    high = T_REF / 2 - REF_EDGE
    return ["Vrefsrc refsrc 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" % (delay, REF_EDGE, REF_EDGE, high, T_REF),
            "Rref refsrc ref_in 50",
            "Cpad ref_in 0 1p"]


def enable(time_on, movable=False, preset_until=None):
    # A pulse source can be moved by alter in a stopped run, where a pwl cannot.
    if movable:
        pfd = "Vpfd pfd_en 0 pulse(0 {vdd} %.6g 100p 100p 1 2)" % time_on
    else:
        pfd = "Vpfd pfd_en 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (time_on, time_on + 100e-12)
    # Runs from the preset hold vctrl at vmid until just before the PFD is enabled. The
    # transistor cycles start in lock at the fitted lock vctrl, where the preset stays open.
    if preset_until is None:
        preset = "Vpre preset 0 0"
    else:
        preset = "Vpre preset 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (preset_until, preset_until + 100e-12)
    return [pfd,
            "Vped ped_en 0 {vdd}",
            preset,
            "Vrst rst 0 pwl(0 0 1n 0 1.1n {vdd})"]


# Settling run: transistor loop core, behavioural oscillator and dividers

def settling_deck(prelude, control, table, cvctrl, delay, vinit, ref_delay, enable_at, stop, extra=(),
                  interactive=False):
    cntl = " ".join("%.4f" % v for v, _ in table)
    freq = " ".join("%.6e" % f for _, f in table)
    lines = [prelude("loop settling run, behavioural oscillator and dividers")]
    # KLU runs this deck about a fifth faster, with the same edges to the femtosecond. The decks
    # with the transistor divider keep the default solver, whose stepping finds their operating
    # point at the fast corner where KLU's does not.
    lines += [".options klu"]
    lines += reference(ref_delay) + enable(enable_at, preset_until=PRESET_RELEASE)
    lines += [
        "Xcore vdd 0 ref_in refclk divclk pfd_en ped_en preset vctrl win ib_vco ib_cml pll_core",
        "Xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5",
        "Xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5",
        "",
        "* behavioural oscillator fitted at this corner, with its measured vctrl load",
        "Cvco vctrl 0 %.4g" % cvctrl,
        "Aosc vctrl vco_d oscillator",
        ".model oscillator d_osc(cntl_array=[%s] freq_array=[%s] duty_cycle=0.5 init_phase=0"
        " rise_delay=1e-12 fall_delay=1e-12)" % (cntl, freq),
        "",
        "* behavioural divider with the RTL modulator",
        "Arst [rst] [rst_d] to_digital",
        "Adiv [vco_d rst_d] [div_d pd3 pd2 pd1 pd0] divider_model",
        ".model divider_model d_cosim(simulation=\"ivlng\" delay=1e-12 sim_args=[\"rtl/divider_behav.vvp\""
        " \"+int_word=%d\" \"+frac_word=%d\" \"+delay_ps=%.3f\"])" % (INT_WORD, FRAC_WORD, delay * 1e12),
        "Aout [div_d pd0 pd1 pd2 pd3] [div_a p0 p1 p2 p3] to_analog",
        "Xdivbuf div_a 0 0 vdd vdd divclk sky130_fd_sc_hd__buf_2",
    ] + bridges() + list(extra) + [
        ".ic v(vctrl)=%.5g v(xcore.cp_out)=%.5g" % (vinit, vinit),
        ".save v(refclk) v(divclk) v(vctrl) v(xcore.cp_out) v(p0) v(p1) v(p2) v(p3)",
    ]
    if interactive:
        return "\n".join(lines + [".end", ""])
    commands = [settling_tran(stop), "wrdata settle.dat " + " ".join(SETTLE_VECTORS)]
    return "\n".join(lines) + "\n" + control(commands)


def settling_tran(stop):
    return "tran 5p %.6g 0 50p" % stop


# Whole transistor deck

LANES = ["ph0", "ph90", "ph180", "ph270"]


def transistor_deck(prelude, control, band, vinit, ref_delay, enable_at, stop, probe=False, interactive=False,
                    preset_until=None):
    lines = [prelude("loop on transistors")]
    lines += reference(ref_delay) + enable(enable_at, movable=interactive, preset_until=preset_until)
    for k, bit in enumerate(bits(band, 4)):
        lines.append("Vb%d b%d 0 %s" % (k, k, "{vdd}" if bit else "0"))
    lines += ["Vlane lane_en 0 {vdd}",
              "Xpll vdd 0 ref_in rst pfd_en ped_en preset lane_en b0 b1 b2 b3 p0 p1 p2 p3"
              " refclk divclk win ph0 ph90 ph180 ph270 pll"]
    for lane in LANES:
        for k in range(4):
            lines += ["Rl_%s_%d %s l_%s_%d 100" % (lane, k, lane, lane, k),
                      "Cl_%s_%d l_%s_%d 0 150f" % (lane, k, lane, k)]
    names, word_lines = constant_words()
    lines += [
        "",
        "* RTL modulator, clocked by the transistor divider",
        "Aclk [divclk rst] [divclk_d rst_d] to_digital",
    ] + word_lines + [
        "Amash [divclk_d rst_d %s] [pd3 pd2 pd1 pd0] mash_model" % " ".join(names),
        ".model mash_model d_cosim(simulation=\"ivlng\" delay=1e-12 sim_args=[\"rtl/mash_cosim.vvp\"])",
        "Aout [pd0 pd1 pd2 pd3] [p0 p1 p2 p3] to_analog",
    ] + bridges() + [
        ".ic v(xpll.vctrl)=%.5g v(xpll.xcore.cp_out)=%.5g v(xpll.outp)={vdd/2+0.1} v(xpll.outn)={vdd/2-0.1}"
        % (vinit, vinit),
        ".save v(refclk) v(divclk) v(xpll.vctrl) v(xpll.xcore.cp_out) v(xpll.outp) v(xpll.outn)"
        " v(p0) v(p1) v(p2) v(p3) v(ph0) v(ph90)",
    ]
    if interactive:
        return "\n".join(lines + [".end", ""])
    commands = [transistor_tran(stop)]
    if probe:
        commands += control_lines()
    commands += ["wrdata cycles.dat " + " ".join(TRANSISTOR_VECTORS)]
    return "\n".join(lines) + "\n" + control(commands)


def transistor_tran(stop):
    return "tran 2p %.6g 0 7p" % stop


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
        if t_ref + 4.5e-9 > times[-1]:
            break
        # cp_out also relaxes into C1 through R1 between the pulses, and after the start
        # from .ic that drift is larger than a small correction, so the drift over the
        # 2.5 ns before the pulses is taken off the step.
        before = value_at(times, cp, t_ref - 0.5e-9)
        drift = (before - value_at(times, cp, t_ref - 3e-9)) / 2.5e-9
        step = value_at(times, cp, t_ref + 4.5e-9) - before - drift * 5e-9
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
    for needed in ("mash_cosim.vvp", "divider_behav.vvp"):
        if not (link / needed).exists():
            raise RunError("missing %s; run make rtl first" % (COSIM / needed))


TRANSISTOR_VECTORS = ["v(refclk)", "v(divclk)", "v(xpll.vctrl)", "v(xpll.xcore.cp_out)", "v(xpll.outp)",
                      "v(xpll.outn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]
SETTLE_VECTORS = ["v(refclk)", "v(divclk)", "v(vctrl)", "v(xcore.cp_out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]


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


def run_loop(folder, prelude, control, band, vmid, table, delay, emit, cvctrl):
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    link_logic(folder)

    # The settling run starts from the preset, vctrl at vmid with a phase error, and settles
    # from there. The transistor cycles start in lock, at the vctrl where the fit puts the
    # oscillator on frequency.
    v_start = lock_vctrl(table, ALPHA * F_REF)
    emit("start_vctrl_v", v_start)

    # Whole transistor deck in pipe mode, run with the PFD off up to FIRST_EDGE_AFTER. Its rate
    # there projects the full run. It waits, stopped, through the settling run, then gets its
    # reference edge and PFD enable from the settled offset.
    session, reached, probe_text = start_transistors(folder, prelude, control, band, v_start)
    try:
        projected = projected_seconds(probe_text, SETTLE_TIME, FIRST_EDGE_AFTER)
        form = choose_form(projected, FULL_LIMIT_S)
        emit("projected_full_min", projected / 60)
        emit("two_run_form", 1 if form == "two_run" else 0)
        if form == "full":
            session.close()
            return full_run(folder, prelude, control, band, vmid, vdd, emit)

        # place the first reference edge from a short run of the settling deck
        place = settling_deck(prelude, control, table, cvctrl, delay, vmid, 0.0, 1.0, 60e-9)
        spice_run.run(folder, "settle_place", place, 1800, allowed=SHIM_REVERSAL)
        settle_ref, settle_div = first_edges(folder, "settle.dat", vdd)
        ref_delay, t_ref_first, _ = place_reference(settle_ref, settle_div, PHASE_ERROR, 0.0)
        enable_at = t_ref_first - 3e-9

        # settling run, stopped once the lock measure is decided. The transistor cycles need only
        # the settled offset, so they start at the first lock and run beside the step response.
        cycles = ThreadPoolExecutor(max_workers=1)
        started = {}

        def first_lock(diffs):
            started["offset"] = sum(diffs[-32:]) / 32
            started["job"] = cycles.submit(finish_transistors, session, folder,
                                           started["offset"] + STEP_ERROR, vdd, reached)

        try:
            settled = settling_run(folder, prelude, control, table, cvctrl, delay, vmid, ref_delay, enable_at,
                                   vdd, on_first_lock=first_lock)
            figures, diffs = settled["figures"], settled["diffs"]
            emit("settle_latency_cycles", settled["latency"])
            emit("settle_mean_ps", figures["mean_s"] * 1e12)
            emit("settle_drift_ps", figures["drift_s"] * 1e12)
            emit("settle_stop_us", settled["stop"] * 1e6)
            if settled["step_at"] is not None:
                emit("step_at_us", settled["step_at"] * 1e6)
            emit("settle_vctrl_v", settled["vctrl"])

            # a run that never locked still gets its transistor cycles, from its last offset
            if "job" not in started:
                first_lock(diffs)
            lead = started["offset"] + STEP_ERROR
            enable_at, target = started["job"].result()
        except BaseException:
            # a failed settling run ends the transistor cycles too, through their session
            session.close()
            raise
        finally:
            cycles.shutdown(wait=True)
        emit("transistor_placed_offset_ps", started["offset"] * 1e12)
        emit("settled_offset_ps", sum(diffs[-32:]) / 32 * 1e12)
    finally:
        session.close()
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
    if abs(checks["diffs"][0] - lead) > T_VCO / 4:
        raise RunError("first transistor edge difference %.0f ps, placed for %.0f ps"
                       % (checks["diffs"][0] * 1e12, lead * 1e12))
    transistor_ok = checks["count_errors"] == 0 and checks["sign_errors"] == 0 and checks["judged"] >= 3
    return lock_measure.is_locked(figures, transistor_ok)


def session_setup(control):
    """The batch decks' control lines that apply to a session (thread count, transient op, wrdata)."""
    return [line for line in control([]).splitlines() if line and not line.startswith(".")]


def start_transistors(folder, prelude, control, band, vinit):
    text = transistor_deck(prelude, control, band, vinit, 0.0, 1.0, TRANSISTOR_LIMIT, interactive=True)
    session = spice_run.Session(folder, "cycles", text, 3 * 3600, allowed=TRANSISTOR_ALLOWED)
    try:
        session.command(*session_setup(control))
        reached = session.run_to(FIRST_EDGE_AFTER, transistor_tran(TRANSISTOR_LIMIT))
        probe_text = session.command(*control_lines())
    except BaseException:
        session.close()
        raise
    return session, reached, probe_text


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
    session.run_to(target + (TRANSISTOR_CYCLES + 0.6) * T_REF, tran)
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


def settle_figures(columns, table, enable_at, vdd):
    """Lock figures of a settling run so far, with the behavioural divider checked against p."""
    div_all = edges_of(columns, "v(divclk)", vdd)
    frequency = [oscillator_at(table, value_at(columns["time"], columns["v(vctrl)"], t)) for t in div_all[1:]]
    moduli = period_moduli(div_all, frequency)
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


def settling_run(folder, prelude, control, table, cvctrl, delay, vmid, ref_delay, enable_at, vdd,
                 on_first_lock=None):
    """Settling run in pipe mode: acquire, phase step once locked, stop once locked again.

    The run is looked at every CHECK_EVERY from FIRST_CHECK. Once the last 32 cycles meet the
    lock measure, the reference is delayed by PHASE_STEP in its low plateau. Once the response
    has run RESPONSE_SPAN and the last 32 cycles meet the lock measure again, the run stops. A run
    that does not lock within ACQUIRE_LIMIT, or again within RESPONSE_LIMIT of the step, stops
    there with its figures. Each look costs a few seconds, against minutes for each
    microsecond of the run. on_first_lock, if given, gets the edge differences at the first lock.
    """
    text = settling_deck(prelude, control, table, cvctrl, delay, vmid, ref_delay, enable_at,
                         SETTLE_TIME, interactive=True)
    session = spice_run.Session(folder, "settle", text, 3 * 3600, allowed=SHIM_REVERSAL)
    tran = settling_tran(ACQUIRE_LIMIT + RESPONSE_LIMIT + 1e-6)
    step_at, result = None, None
    try:
        session.command("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        check = plateau_after(enable_at + FIRST_CHECK, ref_delay)
        while True:
            reached = session.run_to(check, tran)
            session.command("wrdata settle.dat " + " ".join(SETTLE_VECTORS))
            columns = spice_run.read_columns(Path(folder) / "settle.dat", SETTLE_VECTORS)
            result = settle_figures(columns, table, enable_at, vdd)
            figures = result["figures"]
            locked = lock_measure.is_locked(figures, True)
            if step_at is None:
                if locked:
                    if on_first_lock is not None:
                        on_first_lock(result["diffs"])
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


def full_run(folder, prelude, control, band, vinit, vdd, emit):
    placing = transistor_deck(prelude, control, band, vinit, 0.0, 1.0, PLACING_STOP, preset_until=PRESET_RELEASE)
    spice_run.run(folder, "cycles_place", placing, 3600, allowed=TRANSISTOR_ALLOWED)
    ref_edges, div_edges = first_edges(folder, "cycles.dat", vdd)
    ref_delay, t_ref_first, _ = place_reference(ref_edges, div_edges, PHASE_ERROR, 0.0)
    enable_at = t_ref_first - 3e-9
    text = transistor_deck(prelude, control, band, vinit, ref_delay, enable_at, SETTLE_TIME,
                           preset_until=PRESET_RELEASE)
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
