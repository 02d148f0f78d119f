#!/usr/bin/env python3
"""Closed-loop bench: block fits, run-time probe, settling run and transistor cycles at one corner."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import agreement  # noqa: E402
import drawn_cells  # noqa: E402
import lock_measure  # noqa: E402
import osc_measure  # noqa: E402
import loop_runs  # noqa: E402
import loop_gain  # noqa: E402
import spice_run  # noqa: E402
from probe import ProbeError  # noqa: E402

from loop_runs import ALPHA, F_REF, INT_WORD, T_REF  # noqa: E402

ROOT = Path.cwd()
F_TARGET = ALPHA * F_REF
MEASURE_TRAN = "8p %g 0 8p"
MEASURE_STOP = 36e-9
MEASURE_FROM = 18e-9
VMID_NOMINAL = 0.825
LOAD_STEP_V = 0.04
LOAD_STEP_AT = 56e-9
LOAD_STOP = 92e-9
WORKERS = 3


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set; the loop bench runs under signoff" % name)
    return value


FOLDER = Path(env("SIGNOFF_DIR"))
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))


KLU = ".options klu"


def prelude(title, klu=False):
    return "\n".join([
        "* " + title,
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        ".include %s" % (ROOT / "spice" / "divider.spice"),
        ".include %s" % (ROOT / "spice" / "pll.spice"),
        ".options method=trap itl1=1000",
        KLU if klu else "",
        "Vdd vdd 0 {vdd}",
        "",
    ])


def run_block(name, text, timeout_s):
    """Run an oscillator deck with KLU, or again with the default solver where KLU's stepping
    finds no operating point.

    In 10 ns runs at fast KLU took 20% less CPU on the fit deck and 40% less on the oscillator
    bench's fixture, with oscillator edges within 0.02 ps. A transient operating point would
    leave the oscillator unsettled, so a run that fell back to one is repeated, not kept.
    """
    try:
        return spice_run.run(FOLDER, name, text, timeout_s)
    except spice_run.SpiceError as problem:
        if "transient op started" not in str(problem).lower():
            raise
    return spice_run.run(FOLDER, name, text.replace(KLU + "\n", ""), timeout_s)


def control(lines):
    # The divider's latches make the operating point hard to find at the fast corner. Dynamic
    # gmin stepping finds it there, and the transient operating point, ngspice's last resort, is
    # cut to 5 ns so that a deck fails instead of running on for ever; the fit's settling check
    # rejects an oscillator started from such a point.
    return "\n".join([".control", "set num_threads=1", "optran 1 1 1 10p 5n 0", "set wr_singlescale",
                       "set wr_vecnames"] + lines + ["shell sh %s" % (ROOT / "benches" / "run_time.sh"),
                                                     ".endc", ".end", ""])


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# Oscillator with its real loads

STIFF_FEED = ["Rctl vctl_src vctrl 1k"]


def oscillator_deck(title, band, vctrl_values, stop, control_source=None, vectors=(), tran="2p %g 0 7p",
                    feed=STIFF_FEED):
    band_bits = bits(band, 4)
    lines = [prelude(title, klu=True),
             "Xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias",
             "Xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
             "Xload_dly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
             control_source or "Vctl vctl_src 0 %g" % vctrl_values[0]] + list(feed)
    for k, bit in enumerate(band_bits):
        lines.append("Vb%d b%d 0 %s" % (k, k, "{vdd}" if bit else "0"))
    modulus_bits = bits(INT_WORD - 16, 4)
    for k, bit in enumerate(modulus_bits):
        lines.append("Vm%d m%d 0 %s" % (k, k, "{vdd}" if bit else "0"))
    lines += [
        "Xvco vdd 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco",
        "Xdiv vdd 0 ib_cml outp outn m0 m1 m2 m3 divclk divider",
        "Xquad vdd 0 ib_cml outp outn ip in qp qn quad_div",
        "Xconv0 vdd 0 ib_cml ip in c0 cml2cmos",
        "Xconv90 vdd 0 ib_cml qp qn c90 cml2cmos",
        "Xconv180 vdd 0 ib_cml in ip c180 cml2cmos",
        "Xconv270 vdd 0 ib_cml qn qp c270 cml2cmos",
        ".ic v(outp)={vdd/2+0.1} v(outn)={vdd/2-0.1}",
    ]
    commands = []
    for k, value in enumerate(vctrl_values):
        if control_source is None:
            commands.append("alter Vctl dc=%g" % value)
        commands += [("tran " + tran) % stop,
                     "wrdata %s_%d.dat %s" % (title, k, " ".join(OSCILLATOR_VECTORS + list(vectors)))]
    return "\n".join(lines) + "\n" + control(commands)


OSCILLATOR_VECTORS = ["v(outp)", "v(outn)", "v(divclk)", "v(vmid)", "v(vctrl)"]


def oscillator_frequency(columns, settle):
    diff = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    edges = [t for t in lock_measure.rising_crossings(columns["time"], diff, 0.0) if t > settle]
    if len(edges) < 8:
        raise BenchError("oscillator gave %d edges after %.1f ns" % (len(edges), settle * 1e9))
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def measure_band(band, vctrl_values, stop=14e-9, name=None, control_source=None, vectors=(),
                 tran="2p %g 0 7p", feed=STIFF_FEED):
    name = name or "osc_band%d" % band
    deck = oscillator_deck(name, band, vctrl_values, stop, control_source, vectors, tran, feed)
    run_block(name, deck, 900)
    return [spice_run.read_columns(FOLDER / ("%s_%d.dat" % (name, k)), OSCILLATOR_VECTORS + list(vectors))
            for k in range(len(vctrl_values))]


def fit_point(band, value, index):
    """Oscillator frequency against the mean vctrl in one band, at one source value."""
    columns = measure_band(band, [value], stop=MEASURE_STOP, name="osc_fit%d" % index, tran=MEASURE_TRAN)[0]
    return loop_runs.settled_point(columns, MEASURE_FROM)


def vco_bench_deck(band, values, name="vco_gain"):
    """The oscillator bench's own fixture and loads at one band, one run at each vctrl value."""
    lines = [prelude("oscillator gain in the oscillator bench's fixture", klu=True),
             "Vosc vdd_osc 0 {vdd}",
             "Xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias",
             "Xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "Xdlyload ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
             "Vctl vfilt 0 %.5f" % values[0],
             "Rfilt vfilt vctrl 1k"]
    for k, bit in enumerate(bits(band, 4)):
        lines += ["Vb%d d%d 0 %s" % (k, k, "{vdd}" if bit else "0"), "Rb%d d%d b%d 1k" % (k, k, k)]
    lines += [
        "Xdut vdd_osc 0 vctrl b0 b1 b2 b3 ib_vco outp outn vco",
        "Xdiv vdd 0 ib_cml outp outn divmod2 0 divp divn divmod div23_cml",
        "Xdiv2 vdd 0 ib_cml divp divn 0 0 div2p div2n divmod2 div23_cml_second",
        "Xquad vdd 0 ib_cml outp outn ip in qp qn quad_div",
        "Cwdivmod divmod 0 2f", "Cwdiv2p div2p 0 10f", "Cwdiv2n div2n 0 10f",
        "Cwip ip 0 20f", "Cwin in 0 20f", "Cwqp qp 0 20f", "Cwqn qn 0 20f",
        ".ic v(outp)=1.0 v(outn)=0.8",
    ]
    commands = []
    for k, value in enumerate(values):
        commands += ["alter Vctl dc=%.5f" % value, ("tran " + MEASURE_TRAN) % MEASURE_STOP,
                     "wrdata %s_%d.dat v(outp) v(outn) v(vctrl)" % (name, k)]
    return "\n".join(lines) + "\n" + control(commands)


def vco_bench_point(band, value, index):
    name = "vco_gain%d" % index
    run_block(name, vco_bench_deck(band, [value], name), 900)
    columns = spice_run.read_columns(FOLDER / ("%s_0.dat" % name), ["v(outp)", "v(outn)", "v(vctrl)"])
    return loop_runs.settled_point(columns, MEASURE_FROM)


def search_band(vmid, measured):
    """Binary band search at vmid, as the sequencer does, then the nearer neighbour.

    A set band bit switches its capacitor out, so a higher code is a faster oscillator.
    measured holds the bands already timed at vmid.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if trial not in measured:
            measured[trial], _ = oscillator_frequency(measure_band(trial, [vmid])[0], 6e-9)
        frequency = measured[trial]
        if frequency < F_TARGET:
            code = trial
    if code not in measured:
        measured[code], _ = oscillator_frequency(measure_band(code, [vmid])[0], 6e-9)
    neighbour = code + 1 if measured[code] < F_TARGET else code - 1
    if 0 <= neighbour <= 15:
        if neighbour not in measured:
            measured[neighbour], _ = oscillator_frequency(measure_band(neighbour, [vmid])[0], 6e-9)
        if abs(measured[neighbour] - F_TARGET) < abs(measured[code] - F_TARGET):
            code = neighbour
    return code, measured


def divider_delay(columns, vco_edges):
    """Divider delay beyond whole oscillator cycles, and the count of cycles per output."""
    div_edges = [t for t in lock_measure.rising_crossings(columns["time"], columns["v(divclk)"], VDD / 2)
                 if t > vco_edges[0]]
    if len(div_edges) < 3:
        raise BenchError("divider gave %d edges at vmid" % len(div_edges))
    delays, counts = [], []
    for t_div in div_edges:
        before = [t for t in vco_edges if t < t_div]
        delays.append(t_div - before[-1])
    for first, second in zip(div_edges, div_edges[1:]):
        counts.append(sum(1 for t in vco_edges if first < t <= second))
    return sum(delays) / len(delays), counts


def divider_and_load(band, vmid):
    """Divider delay and count at vmid, and the oscillator's load on vctrl, from one run.

    The 1 kohm feed steps by LOAD_STEP_V at LOAD_STEP_AT. The charge that the step sends into the
    pin, with the ripple averaged out and the slow settling of the varactor gate bias
    extrapolated, gives the load. A transient is used because the ac operating point of the
    symmetric oscillator with the whole divider does not converge at the fast corner.

    The feed matters, because the second harmonic on vctrl changes the load. Through 1 kohm
    vctrl carries about 85 mV of ripple at tt, close to the 70 mV it carries behind the filter's
    R3 and C3, and the pin takes about half the charge it takes from an ideal source. Behind the
    filter itself vctrl settles too slowly after start-up for a short run.
    """
    low, high = vmid - LOAD_STEP_V / 2, vmid + LOAD_STEP_V / 2
    source = "Vctl vctl_src 0 pwl(0 %.5f %.4g %.5f %.4g %.5f)" % (
        low, LOAD_STEP_AT, low, LOAD_STEP_AT + 0.5e-9, high)
    columns = measure_band(band, [vmid], stop=LOAD_STOP, name="div_fit", control_source=source,
                           vectors=["i(Vctl)"])[0]
    frequency, vco_edges = oscillator_frequency(columns, 6e-9)
    current = [-i for i in columns["i(Vctl)"]]
    load, drift = loop_gain.step_capacitance(
        columns["time"], current, vco_edges,
        (LOAD_STEP_AT - 24e-9, LOAD_STEP_AT), (LOAD_STOP - 24e-9, LOAD_STOP), LOAD_STEP_V)
    if drift > 0.2:
        raise BenchError("vctrl charge far from settled around the step (%.0f%% of the step)" % (drift * 100))
    delay, counts = divider_delay(columns, vco_edges)
    return delay, counts, load, drift


# Pump and filter

def pump_currents(vmid):
    lines = [prelude("pump currents at vmid"),
             "Xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias",
             "Xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5",
             "Xload_dly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vupp upp 0 0", "Vuppb uppb 0 {vdd}",
             "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Vdnp dnp 0 0", "Vdnpb dnpb 0 {vdd}",
             "Vpre pre 0 0",
             "Vout out 0 %g" % vmid,
             "Xcp vdd 0 up upb dn dnb upp uppb dnp dnpb ib_cp pre vmid out pump"]
    commands = [
        "alter Vup dc=%g" % VDD, "alter Vupb dc=0", "alter Vupp dc=%g" % VDD, "alter Vuppb dc=0",
        "op", "let iup = i(Vout)", "print iup",
        "alter Vup dc=0", "alter Vupb dc=%g" % VDD, "alter Vupp dc=0", "alter Vuppb dc=%g" % VDD,
        "alter Vdn dc=%g" % VDD, "alter Vdnb dc=0", "alter Vdnp dc=%g" % VDD, "alter Vdnpb dc=0",
        "op", "let idn = -i(Vout)", "print idn",
    ]
    text = "\n".join(lines) + "\n" + control(commands)
    found = spice_run.figures(spice_run.run(FOLDER, "pump", text, 600))
    if "iup" not in found or "idn" not in found:
        raise BenchError("pump deck printed no currents")
    return found["iup"], found["idn"]


def filter_transimpedance(load):
    """Filter cell from pump to vctrl, loaded by the oscillator's measured vctrl capacitance."""
    lines = [prelude("filter transimpedance"),
             "Iin 0 in dc 0 ac 1",
             "Rdc in 0 1e12",
             "Xlf 0 in out filter",
             "Cvco out 0 %.4g" % load]
    commands = ["ac dec 200 1k 1g", "wrdata filter.dat real(v(out)) imag(v(out))"]
    spice_run.run(FOLDER, "filter", "\n".join(lines) + "\n" + control(commands), 600)
    columns = spice_run.read_columns(FOLDER / "filter.dat", ["real(v(out))", "imag(v(out))"])
    z = [complex(a, b) for a, b in zip(columns["real(v(out))"], columns["imag(v(out))"])]
    return columns["time"], z


def preset_voltage():
    lines = [prelude("vmid at the corner"),
             "Xbias vdd 0 ib_cp ib_vco ib_cml ib_dly vmid bias",
             "Xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5",
             "Xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5",
             "Xload_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5",
             "Xload_dly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5"]
    found = spice_run.figures(spice_run.run(FOLDER, "vmid", "\n".join(lines) + "\n" + control(
        ["op", "let vmid_op = v(vmid)", "print vmid_op"]), 600))
    if "vmid_op" not in found:
        raise BenchError("bias deck printed no vmid")
    return found["vmid_op"]


def main():
    started = time.time()

    def emit(name, value):
        print("%s = %.6g" % (name, value), flush=True)

    drawn_cells.require_extracted(NETLIST, drawn_cells.drawn_cells())

    # bias and band preset, with the pump beside the search
    vmid = preset_voltage()
    emit("vmid_v", vmid)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pump = pool.submit(pump_currents, vmid)
        band, _ = search_band(vmid, {})
        emit("preset_band", band)

        # Oscillator fit in the preset band, its gain by both benches' fixtures, the divider
        # delay and count and the vctrl load, side by side. The longest run goes first.
        gain_points = [VMID_NOMINAL - osc_measure.GAIN_STEP_V, VMID_NOMINAL + osc_measure.GAIN_STEP_V]
        divider = pool.submit(divider_and_load, band, vmid)
        fits = [pool.submit(fit_point, band, value, k)
                for k, value in enumerate([0.45, gain_points[0], vmid, gain_points[1], 1.20])]
        gains = [pool.submit(vco_bench_point, band, value, k) for k, value in enumerate(gain_points)]
        table = [job.result() for job in fits]
        bench_points = [job.result() for job in gains]
        delay, counts, cvctrl, drift = divider.result()
        i_up, i_down = pump.result()

    with open(FOLDER / "oscillator_fit.dat", "w") as handle:
        handle.write("vctrl_v frequency_hz\n")
        handle.writelines("%.5f %.6e\n" % pair for pair in table)
    kvco = osc_measure.gain(table[1][1], table[3][1], table[1][0], table[3][0])
    if kvco <= 0:
        raise BenchError("oscillator gain is not positive at vmid: %g Hz/V" % kvco)
    emit("kvco_mhz_v", kvco / 1e6)
    emit("f_vmid_ghz", loop_runs.oscillator_at(table, vmid) / 1e9)
    kvco_vco_bench = osc_measure.gain(bench_points[0][1], bench_points[1][1], bench_points[0][0], bench_points[1][0])
    emit("kvco_vco_bench_mhz_v", kvco_vco_bench / 1e6)
    emit("kvco_agree_pct", abs(kvco - kvco_vco_bench) / kvco_vco_bench * 100)

    if any(c != INT_WORD for c in counts):
        raise BenchError("divider counted %s at modulus %d" % (counts, INT_WORD))
    emit("divider_delay_ps", delay * 1e12)
    emit("vctrl_load_ff", cvctrl * 1e15)
    emit("vctrl_load_settling_pct", drift * 100)

    # pump and loaded filter, and the loop's gain and phase
    icp = (i_up + i_down) / 2
    emit("icp_up_ua", i_up * 1e6)
    emit("icp_dn_ua", i_down * 1e6)
    freqs, z21 = filter_transimpedance(cvctrl)
    emit("filter_c_total_pf", loop_gain.low_frequency_capacitance(freqs, z21) * 1e12)
    gain = loop_gain.loop_figures(freqs, z21, icp, kvco, ALPHA, T_REF)
    emit("ac_crossover_khz", gain["crossover_hz"] / 1e3)
    emit("ac_bandwidth_khz", gain["bandwidth_hz"] / 1e3)
    emit("ac_phase_margin_deg", gain["phase_margin_deg"])

    result = loop_runs.run_loop(FOLDER, band, vmid, table, delay, emit, cvctrl)
    emit("locked", 1 if result else 0)
    if result:
        agreement.run(FOLDER, emit)

    # CPU time of the simulators, which a loaded machine does not stretch as it does wall time
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", children.ru_utime + children.ru_stime)
    emit("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice_run.SpiceError, lock_measure.MeasureError, loop_gain.GainError,
            loop_runs.RunError, ProbeError, osc_measure.OscMeasureError, agreement.AgreementError,
            drawn_cells.DrawnError) as problem:
        print("loop bench failed: %s" % problem, file=sys.stderr)
        sys.exit(1)
