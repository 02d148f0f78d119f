import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "loop_model"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

# The typed pump offset of -2.8 fC at 100 uA of gain settles the loop with the
# reference 28 ps ahead of the divider
SETTLED_LEAD_S = 28e-12


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    assert MODEL.exists()
    return MODEL


def run(model, *arguments):
    return subprocess.run([str(model)] + list(arguments), cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def params_with(tmp_path, changes, drop=()):
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in drop:
            continue
        lines.append("%s %s" % (name, changes[name]) if name in changes else line)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_record(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        rows.append([float(x) for x in line.split()])
    return rows


def test_missing_parameter_is_fatal_and_named(model, tmp_path):
    result = run(model, "+params=%s" % params_with(tmp_path, {}, drop={"div_delay_m27_s"}), "+run=scenarios")
    assert result.returncode != 0
    assert "div_delay_m27_s" in result.stdout + result.stderr


def test_garbled_value_is_fatal(model, tmp_path):
    result = run(model, "+params=%s" % params_with(tmp_path, {"pfd_t_ped_s": "1.3ns"}), "+run=scenarios")
    assert result.returncode != 0
    assert "not a name and a number" in result.stdout + result.stderr


def test_missing_file_and_run_are_fatal(model, tmp_path):
    assert run(model, "+params=%s" % (tmp_path / "none.params"), "+run=scenarios").returncode != 0
    assert run(model, "+params=%s" % PARAMS).returncode != 0
    assert run(model, "+params=%s" % PARAMS, "+run=spur").returncode != 0


def test_scenarios_pass_at_typical(model):
    result = run(model, "+params=%s" % PARAMS, "+run=scenarios")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["invariant_failures"] == 0
    assert found["scenario_failures"] == 0
    assert len(re.findall(r"^PASS scenario ", result.stdout, re.M)) == 19
    # Bias wait, four decisions, verify and the lock count alone take 18.7 us
    assert 18.7 < found["lock_time_us"] < 40
    assert 0 < found["ped_margin_ps"] < 1000


@pytest.mark.parametrize("t_ped, t_d", [(1.3e-9, 300e-12), (1.4e-9, 300e-12), (1.3e-9, 350e-12)])
def test_margin_is_t_ped_less_lead_less_t_d(model, tmp_path, t_ped, t_d):
    params = params_with(tmp_path, {"pfd_t_ped_s": "%g" % t_ped, "pfd_t_d_s": "%g" % t_d})
    found = figures(run(model, "+params=%s" % params, "+run=scenarios", "+scenario=cold_start").stdout)
    assert 100 < found["largest_lead_ps"] < 1000
    assert found["ped_margin_ps"] == pytest.approx((t_ped - t_d) * 1e12 - found["largest_lead_ps"], abs=0.2)


def test_gate_counts_only_the_cut_pulse(model):
    # The clear at 13.7 ns cuts phase 0 (up since 13.6 ns) and phase 270 (up
    # since 13.4 ns) to 0.125 and 0.375 of the 800 ps period; every earlier
    # pulse was whole
    result = run(model, "+params=%s" % PARAMS, "+run=gate_check")
    found = figures(result.stdout)
    assert found["gate_runts"] == 2
    assert found["gate_narrowest"] == pytest.approx(0.125, abs=1e-6)
    assert "lane 3 pulse 300.0 ps, 0.375" in result.stdout
    assert "lane 0 pulse 100.0 ps, 0.125" in result.stdout


def test_filter_keeps_charge_and_settles(model):
    # 100 uA for 1 us is 100 pC; C1 + C2 + C3 + load is 391.1 pF
    found = figures(run(model, "+params=%s" % PARAMS, "+run=filter_check").stdout)
    assert found["filter_charge_c"] == pytest.approx(1e-10, rel=1e-9)
    assert found["filter_final_v"] == pytest.approx(1e-10 / 391.1e-12, rel=1e-9)
    assert found["filter_expected_v"] == pytest.approx(1e-10 / 391.1e-12, rel=1e-9)
    # The first picosecond charges C2 alone
    assert found["filter_first_step_v"] == pytest.approx(100e-6 * 1e-12 / 14.6e-12, rel=1e-3)
    assert found["filter_integral_vs"] == pytest.approx(found["filter_integral_sum_vs"], rel=1e-6)
    # -50 uA over 2 us takes vctrl from +0.26 V to about -0.26 V, so a lost
    # current term would leave the integral near +5.6e-7
    assert found["filter_integral_vs"] < -5e-8


def test_spur_record_locks_at_the_word(model, tmp_path):
    record = tmp_path / "spur.txt"
    result = run(model, "+params=%s" % PARAMS, "+run=spur", "+out=%s" % record, "+frac_word=16384", "+cycles=4096")
    assert result.returncode == 0
    header = record.read_text().splitlines()[0]
    assert "N = 25.2500000000" in header
    rows = read_record(record)
    assert [row[0] for row in rows] == list(range(4096))
    phase = [row[1] for row in rows]
    lead = [row[2] for row in rows]
    # Locked: the phase neither drifts nor wanders more than a cycle
    assert abs(sum(phase[-512:]) / 512 - sum(phase[:512]) / 512) < 0.01
    assert max(phase) - min(phase) < 1.0
    assert sum(lead) / len(lead) == pytest.approx(SETTLED_LEAD_S, abs=3e-12)
    # The largest lead counts both signs
    assert min(lead) < 0 < max(lead)
    largest = figures(result.stdout)["largest_lead_ps"]
    assert largest == pytest.approx(max(-min(lead), max(lead)) * 1e12, abs=0.01)


def test_step_record_follows_the_reference(model, tmp_path):
    record = tmp_path / "step.txt"
    result = run(model, "+params=%s" % PARAMS, "+run=step", "+out=%s" % record, "+step_s=200e-12",
                 "+cycles=1500", "+before=20")
    assert result.returncode == 0
    rows = read_record(record)
    assert rows[0][0] == -20 and rows[-1][0] == 1499
    by_cycle = {int(row[0]): row for row in rows}
    # The first late reference edge sees the oscillator 200 ps early, and the
    # loop takes that back within 15 us
    assert by_cycle[0][4] - by_cycle[-1][4] == pytest.approx(200e-12, abs=5e-12)
    assert abs(by_cycle[1499][4] - by_cycle[-1][4]) < 5e-12
    assert by_cycle[1][1] - by_cycle[0][1] == pytest.approx(10e-9, abs=1e-15)


def test_logic_bench_fails_without_its_model(tmp_path):
    bench = ROOT / "benches" / "logic" / "logic_bench.sh"
    result = subprocess.run([str(bench)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={"PATH": "/nonexistent", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def fake_model_bench(tmp_path, body):
    fake = tmp_path / "fake_model"
    fake.write_text("#!/bin/bash\n" + body)
    fake.chmod(0o755)
    bench = ROOT / "benches" / "logic" / "logic_bench.sh"
    return subprocess.run([str(bench)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path),
                               "LOGIC_BENCH_MODEL": str(fake)})


def test_logic_bench_counts_missing_and_failed_scenarios(tmp_path):
    result = fake_model_bench(tmp_path, "echo 'PASS scenario cold_start (x)'\necho 'FAIL scenario lanes (x)'\n"
                                        "echo 'invariant_failures = 2'\necho 'scenario_failures = 1'\n")
    assert result.returncode == 0
    assert "failures = 20" in result.stdout.splitlines()
    assert "FAIL scenario relock: no result" in result.stdout


def test_logic_bench_fails_on_garbled_or_crashed_model(tmp_path):
    assert fake_model_bench(tmp_path, "echo 'invariant_failures = none'\n").returncode != 0
    assert fake_model_bench(tmp_path, "echo 'invariant_failures = 0'\necho 'scenario_failures = 0'\nexit 3\n").returncode != 0


def test_typed_parameters_match_their_generator(tmp_path):
    written = tmp_path / "model_tt.params"
    subprocess.run(["/usr/bin/python3", str(ROOT / "tests" / "cases" / "model_tt_params.py"), str(written)], check=True)
    assert written.read_text() == PARAMS.read_text()
