import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import agreement  # noqa: E402
import loop_fit  # noqa: E402
from loop_runs import ALPHA, PHASE_STEP, T_REF, T_VCO  # noqa: E402

LOOP = {"icp_a": 100e-6, "kvco_hz_v": 150e6, "modulus": ALPHA, "f_ref_hz": 1 / T_REF,
        "r1": 5670.0, "c1": 320e-12, "c2": 12e-12, "r3": 12e3, "c3": 0.8e-12}

# the table puts 25.6 f_ref at 0.886 V, inside a segment
FIGURES = {"vmid_v": 0.825, "preset_band": 7, "divider_delay_ps": 336.0, "vctrl_load_ff": 690.0,
           "icp_up_ua": 101.0, "icp_dn_ua": 99.3, "settle_vctrl_v": 0.886}
TABLE = [(0.45, 2.50e9), (0.75, 2.542e9), (0.825, 2.552e9), (1.0, 2.575e9), (1.20, 2.60e9)]


# Step error

def test_identical_responses_agree_exactly():
    response = loop_fit.sampled_step(LOOP, 150)
    assert agreement.step_error_pct(response, list(response)) == 0


def test_known_step_error_in_both_orders():
    flat = [0.0] * 100
    wavy = [0.2 if k % 2 else -0.2 for k in range(100)]
    assert agreement.step_error_pct(flat, wavy) == pytest.approx(20.0)
    assert agreement.step_error_pct(wavy, flat) == pytest.approx(20.0)


def test_twice_the_amplitude_is_caught():
    response = loop_fit.sampled_step(LOOP, 150)
    rms = math.sqrt(sum(x * x for x in response) / len(response))
    doubled = [2 * x for x in response]
    assert agreement.step_error_pct(response, doubled) == pytest.approx(100 * rms)
    assert agreement.step_error_pct(response, doubled) > 20


def test_responses_of_unequal_length_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.step_error_pct([0.0] * 100, [0.0] * 99)


# Sampled loop

def test_sampled_step_starts_at_the_step_and_returns_its_charge():
    response = loop_fit.sampled_step(LOOP, 6000)
    assert response[0] == -1
    assert abs(response[-1]) < 1e-4
    # the loop ends at the frequency it started at, so the pump's charge sums to zero
    assert abs(sum(response)) < 1e-3 * sum(abs(x) for x in response)


def test_more_pump_gain_is_a_faster_response():
    slow = loop_fit.sampled_step(LOOP, 60, gain=0.5)
    fast = loop_fit.sampled_step(LOOP, 60, gain=2.0)
    assert fast[20] > slow[20]


@pytest.mark.parametrize("gain,zero_scale", [(1.3, 0.8), (0.8, 1.3)])
def test_fit_recovers_the_loop_under_a_dying_drift(gain, zero_scale):
    free, step = loop_fit.loop_record(LOOP, 360, 200, gain, zero_scale)
    errors = [0.3 - s + 0.4 * f[3] for s, f in zip(step, free)]
    fitted = loop_fit.fit_record(errors, 200, LOOP)
    assert fitted["gain"] == pytest.approx(gain, rel=0.01)
    assert fitted["zero_scale"] == pytest.approx(zero_scale, rel=0.02)
    expected = loop_fit.sampled_step(LOOP, 160, gain, zero_scale)
    assert max(abs(a - b) for a, b in zip(fitted["response"], expected)) < 1e-3


def test_a_doubled_step_does_not_fit():
    free, step = loop_fit.loop_record(LOOP, 360, 200, 1.0, 1.0)
    right = loop_fit.fit_record([-s for s in step], 200, LOOP)
    doubled = loop_fit.fit_record([-2 * s for s in step], 200, LOOP)
    assert right["misfit"] < 1e-3
    assert doubled["misfit"] > 0.05


def test_a_step_of_the_wrong_sign_does_not_fit():
    _, step = loop_fit.loop_record(LOOP, 360, 200, 1.0, 1.0)
    assert loop_fit.fit_record(list(step), 200, LOOP)["misfit"] > 0.1


def test_fit_needs_cycles_on_both_sides_of_the_step():
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit_record([0.0] * 100, 90, LOOP)
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit_record([0.0] * 100, 10, LOOP)
    with pytest.raises(loop_fit.FitError):
        loop_fit.fit_record([0.0] * 50 + [float("nan")] * 50, 40, LOOP)


# Filter

def test_filter_scales_are_recovered_from_a_sweep():
    design = agreement.filter_design()
    load = 0.69e-12
    truth = {"r1": design["r1"] * 1.2, "r3": design["r3"] * 1.2, "c1": design["c1"] * 0.9,
             "c2": design["c2"] * 0.9, "c3": design["c3"] * 0.9 + load}
    freqs = [1e3 * 10 ** (k / 200) for k in range(1201)]
    z21 = [loop_fit.filter_transimpedance(truth, f) for f in freqs]
    values, misfit = agreement.fit_filter(freqs, z21, design, load)
    assert misfit < 1e-3
    for name in truth:
        assert values[name] == pytest.approx(truth[name], rel=0.005)


def test_filter_transimpedance_is_the_total_capacitance_at_low_frequency():
    z = loop_fit.filter_transimpedance(LOOP, 10.0)
    total = LOOP["c1"] + LOOP["c2"] + LOOP["c3"]
    assert -1 / (2 * math.pi * 10.0 * z.imag) == pytest.approx(total, rel=1e-3)


def test_filter_deck_without_a_value_fails(tmp_path):
    deck = tmp_path / "filter.spice"
    deck.write_text(".subckt filter vss in out r1=5.67k c1=320p c2=12p c3=0.1p\n.ends filter\n")
    with pytest.raises(agreement.AgreementError):
        agreement.filter_design(deck)
    with pytest.raises(agreement.AgreementError):
        agreement.spice_value("12x")
    assert agreement.spice_value("5.67k") == pytest.approx(5670)
    assert agreement.spice_value("0.1p") == pytest.approx(1e-13)


# Pump charge behind the model's error table

def test_ideal_charge_is_linear_in_lead_with_equal_halves():
    for lead in (-2e-9, -0.5e-9, 0.0, 0.1e-9, 2e-9):
        charge = agreement.ideal_charge(lead, 100e-6, 100e-6, 300e-12, 1.3e-9, True)
        assert charge == pytest.approx(100e-6 * lead, abs=1e-24)


def test_ideal_charge_carries_a_mismatch_over_the_pulses():
    # down 10 uA short: at zero lead U, D, U_ped and D_ped all run T_ped
    charge = agreement.ideal_charge(0.0, 100e-6, 90e-6, 300e-12, 1.3e-9, True)
    assert charge == pytest.approx(10e-6 / 2 * (300e-12 + 1.3e-9))
    conventional = agreement.ideal_charge(0.0, 100e-6, 90e-6, 300e-12, 1.3e-9, False)
    assert conventional == pytest.approx(10e-6 * 300e-12)


# Run folder inputs

def test_step_file_reads_and_rejects():
    times, errors = agreement.read_step_file(CASES / "agreement_step_folder")
    assert len(times) == 30
    assert errors[0] == pytest.approx(-1.0e-10)
    with pytest.raises(agreement.AgreementError, match="line 5"):
        agreement.read_step_file(CASES / "agreement_garbled_folder")


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_step_file(tmp_path)


def test_step_file_without_its_header_fails(tmp_path):
    text = (CASES / "agreement_step_folder" / "step_response.dat").read_text()
    (tmp_path / "step_response.dat").write_text("\n".join(text.splitlines()[1:]) + "\n")
    with pytest.raises(agreement.AgreementError, match="header"):
        agreement.read_step_file(tmp_path)


def test_run_figures_need_every_parameter(tmp_path):
    (tmp_path / "command.log").write_text("\n".join("%s = %g" % item for item in FIGURES.items()) + "\n")
    assert agreement.run_figures(tmp_path)["preset_band"] == 7
    (tmp_path / "command.log").write_text("\n".join("%s = %g" % item for item in FIGURES.items()
                                                    if item[0] != "icp_dn_ua") + "\n")
    with pytest.raises(agreement.AgreementError, match="icp_dn_ua"):
        agreement.run_figures(tmp_path)
    (tmp_path / "command.log").write_text("\n".join("%s = %g" % item for item in dict(FIGURES, preset_band=16).items()))
    with pytest.raises(agreement.AgreementError, match="band"):
        agreement.run_figures(tmp_path)
    (tmp_path / "command.log").write_text("\n".join("%s = %g" % item for item in dict(FIGURES, icp_up_ua=-1).items()))
    with pytest.raises(agreement.AgreementError, match="icp_up_ua"):
        agreement.run_figures(tmp_path)


def test_oscillator_table_must_rise(tmp_path):
    path = tmp_path / "oscillator_fit.dat"
    path.write_text("vctrl_v frequency_hz\n0.45 2.5e9\n0.8 2.49e9\n")
    with pytest.raises(agreement.AgreementError):
        agreement.oscillator_table(tmp_path)
    path.write_text("vctrl_v frequency_hz\n0.45 2.5e9\n0.8 two\n")
    with pytest.raises(agreement.AgreementError, match="line 3"):
        agreement.oscillator_table(tmp_path)


def test_enable_time_from_the_deck(tmp_path):
    deck = tmp_path / "settle.spice"
    deck.write_text("* deck\nVpfd pfd_en 0 pwl(0 0 2.80846e-08 0 2.81846e-08 {vdd})\n")
    assert agreement.enable_time(tmp_path) == pytest.approx(2.80846e-08)
    deck.write_text("* deck\nVpfd pfd_en 0 pulse(0 {vdd} 3.1e-08 100p 100p 1 2)\n")
    assert agreement.enable_time(tmp_path) == pytest.approx(3.1e-08)
    (tmp_path / "settle.log").write_text("ngspice 9 -> alter @Vpfd[pulse] = [ 0 1.8000 4.2e-08 1e-10 1e-10 1 2 ]\n")
    assert agreement.enable_time(tmp_path) == pytest.approx(4.2e-08)
    deck.write_text("* deck\nVpfd pfd_en 0 {vdd}\n")
    with pytest.raises(agreement.AgreementError):
        agreement.enable_time(tmp_path)


def test_enable_time_from_the_filled_deck_parameter(tmp_path):
    deck = tmp_path / "settle.spice"
    deck.write_text("* deck\n.param enable_at=2.80847451e-08\n"
                    "Vpfd pfd_en 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})\n")
    assert agreement.enable_time(tmp_path) == pytest.approx(2.80847451e-08)
    deck.write_text("* deck\n.param enable_at=soon\nVpfd pfd_en 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})\n")
    with pytest.raises(agreement.AgreementError):
        agreement.enable_time(tmp_path)


def test_reference_step_is_found_once():
    edges = [k * T_REF + (PHASE_STEP if k >= 40 else 0.0) for k in range(80)]
    assert agreement.reference_step_time(edges) == pytest.approx(39 * T_REF + 0.75 * T_REF)
    with pytest.raises(agreement.AgreementError):
        agreement.reference_step_time([k * T_REF for k in range(80)])
    twice = [k * T_REF + (PHASE_STEP if k >= 40 else 0.0) + (PHASE_STEP if k >= 60 else 0.0) for k in range(80)]
    with pytest.raises(agreement.AgreementError):
        agreement.reference_step_time(twice)


# Model edge record

def write_edges(path, lead, step_cycle, cycles=200):
    """Edges of a loop in lock at 25 + 39322/65536 whose divider lags by lead plus the step after it."""
    lines = ["# test edges"]
    count = 0.0
    phase_error = 0.0
    for k in range(cycles):
        t_ref = 1e-6 + k * T_REF + (PHASE_STEP if k >= step_cycle else 0.0)
        lines.append("ref %.12e" % t_ref)
        modulus = 26 if k % 5 in (1, 3, 4) else 25
        count += modulus
        phase_error += (modulus - ALPHA) * T_VCO
        lines.append("div %.12e %.1f" % (1e-6 + k * T_REF + lead + phase_error, count))
        if k == step_cycle - 1:
            lines.append("step %.12e" % t_ref)
    Path(path).write_text("\n".join(lines) + "\n")


def test_model_edges_give_the_step_and_a_flat_record(tmp_path):
    write_edges(tmp_path / "edges.txt", 40e-12, 100)
    used, corrected, step_at = agreement.model_edge_errors(tmp_path / "edges.txt")
    errors = agreement.record(used, corrected, step_at, 50, 60)
    assert step_at == pytest.approx(1e-6 + 99.75 * T_REF)
    before, after = errors[:50], errors[50:]
    assert max(before) - min(before) < 1e-6
    # the reference is late by the step, so the edge error drops by one step
    assert after[0] - before[-1] == pytest.approx(-1.0, abs=1e-6)


def test_model_edges_garbled_or_without_a_step_fail(tmp_path):
    write_edges(tmp_path / "edges.txt", 40e-12, 100)
    text = (tmp_path / "edges.txt").read_text()
    (tmp_path / "no_step.txt").write_text("\n".join(line for line in text.splitlines()
                                                    if not line.startswith("step")) + "\n")
    with pytest.raises(agreement.AgreementError, match="step"):
        agreement.read_edges(tmp_path / "no_step.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("div ", "dvi ", 1))
    with pytest.raises(agreement.AgreementError, match="not an edge"):
        agreement.read_edges(tmp_path / "garbled.txt")


def test_record_needs_its_cycles(tmp_path):
    write_edges(tmp_path / "edges.txt", 40e-12, 100)
    used, corrected, step_at = agreement.model_edge_errors(tmp_path / "edges.txt")
    with pytest.raises(agreement.AgreementError):
        agreement.record(used, corrected, step_at, 150, 60)
    with pytest.raises(agreement.AgreementError):
        agreement.record(used, corrected, step_at, 50, 150)


# The model's one-band step run

@pytest.fixture
def model():
    assert agreement.MODEL.exists(), "build the model with make model first"
    return agreement.MODEL


def one_band_file(folder):
    values = dict(LOOP, c3=0.1e-12)
    path = folder / "loop_agree.params"
    path.write_text(agreement.parameter_text(FIGURES, TABLE, dict(values, c3=values["c3"] + 0.69e-12), 1.8, "tt"))
    return path


def test_model_step_run_follows_the_sampled_loop(tmp_path, model):
    edges = agreement.run_model(tmp_path, one_band_file(tmp_path))
    used, corrected, step_at = agreement.model_edge_errors(edges)
    errors = agreement.record(used, corrected, step_at, 200, 150)
    loop = agreement.loop_of(dict(LOOP, c3=0.79e-12), FIGURES, TABLE)
    fitted = loop_fit.fit_record(errors, 200, loop)
    assert fitted["gain"] == pytest.approx(1.0, rel=0.1)
    assert fitted["zero_scale"] == pytest.approx(1.0, rel=0.1)
    assert fitted["misfit"] < 0.03


def test_model_rejects_a_garbled_one_band_file(tmp_path, model):
    path = one_band_file(tmp_path)
    path.write_text(path.read_text().replace("filter_r1_ohm ", "filter_r1_ohm x", 1))
    with pytest.raises(agreement.AgreementError, match="exit"):
        agreement.run_model(tmp_path, path)


def test_one_band_file_serves_the_step_run_only(tmp_path, model):
    import subprocess
    path = one_band_file(tmp_path)
    result = subprocess.run([str(model), "+params=%s" % path, "+run=scenarios"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    assert result.returncode != 0
    assert "step run only" in result.stdout


def test_one_band_file_without_its_band_table_fails(tmp_path, model):
    path = one_band_file(tmp_path)
    path.write_text(path.read_text().replace("vco_band 7", "vco_band 8"))
    with pytest.raises(agreement.AgreementError, match="exit"):
        agreement.run_model(tmp_path, path)
