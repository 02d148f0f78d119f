import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
from spice_run import SpiceError, figures, read_columns  # noqa: E402


def test_columns_read_by_name(tmp_path):
    data = tmp_path / "wave.dat"
    data.write_text(" time v(a) v(b)\n 0 0.1 1.0\n 1e-9 0.2 0.9\n")
    columns = read_columns(data, ["v(b)", "v(a)"])
    assert columns["time"] == [0.0, 1e-9]
    assert columns["v(a)"] == [0.1, 0.2]
    assert columns["v(b)"] == [1.0, 0.9]


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(SpiceError):
        read_columns(tmp_path / "absent.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 0.1\n 1e-9 x\n")
    with pytest.raises(SpiceError):
        read_columns(garbled, ["v(a)"])
    ragged = tmp_path / "ragged.dat"
    ragged.write_text(" time v(a)\n 0 0.1\n 1e-9\n")
    with pytest.raises(SpiceError):
        read_columns(ragged, ["v(a)"])
    unnamed = tmp_path / "unnamed.dat"
    unnamed.write_text(" 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(SpiceError):
        read_columns(unnamed, ["v(a)"])
    with pytest.raises(SpiceError):
        read_columns(garbled, ["v(c)"])


def test_figures_take_the_last_value():
    log = "iup = 1.0e-4\nnoise line\nidn = -2e-4\niup = 1.2e-4\n"
    assert figures(log) == {"iup": 1.2e-4, "idn": -2e-4}


# Pipe-mode session

from spice_run import Session  # noqa: E402

PULSE_DECK = """* session test
V1 a 0 pulse(0 1 1n 0.3n 0.3n 4.7n 10n)
R1 a b 1k
C1 b 0 1p
.end
"""


def test_session_stops_alters_and_resumes(tmp_path):
    session = Session(tmp_path, "pulse", PULSE_DECK, 120)
    tran = "tran 10p 100n 0 50p"
    try:
        assert session.run_to(35.5e-9, tran) == pytest.approx(35.5e-9, abs=0.1e-9)
        session.command("alter @V1[pulse] = [ 0 1 1.2e-9 0.3e-9 0.3e-9 4.7e-9 10e-9 ]")
        assert session.run_to(70.5e-9, tran) == pytest.approx(70.5e-9, abs=0.1e-9)
        session.command("delete all", "resume")
        found = figures(session.command("meas tran early when v(a)=0.5 rise=3",
                                        "meas tran late when v(a)=0.5 rise=6"))
    finally:
        session.close()
    # edges after the stop at 35.5 ns come 200 ps later
    assert found["early"] == pytest.approx(21.15e-9, abs=2e-12)
    assert found["late"] == pytest.approx(51.35e-9, abs=2e-12)


def test_session_fails_on_an_error(tmp_path):
    session = Session(tmp_path, "broken", PULSE_DECK.replace("R1 a b 1k", "R1 a b 1k\nX1 a b nosuch"), 60)
    try:
        with pytest.raises(SpiceError):
            session.run_to(10e-9, "tran 10p 20n")
    finally:
        session.close()


def test_a_transient_operating_point_fails(tmp_path):
    deck = tmp_path / "x.spice"
    deck.write_text("* x\n.end\n")
    import spice_run
    original = spice_run.subprocess.run

    class Done:
        returncode = 0

    def fake_run(arguments, cwd, **_):
        (tmp_path / "x.log").write_text("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
        return Done()

    spice_run.subprocess.run = fake_run
    try:
        with pytest.raises(SpiceError):
            spice_run.run(tmp_path, "x", "* x\n.end\n", 10)
    finally:
        spice_run.subprocess.run = original
