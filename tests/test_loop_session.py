import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))
import spice_run  # noqa: E402

DECK = """* rc
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.end
"""


def test_a_stopped_session_resumes_where_it_stood(tmp_path):
    session = spice_run.Session(tmp_path, "rc", DECK, 120)
    try:
        reached = session.run_to(20e-9, "tran 10p 1u")
        assert 20e-9 < reached < 21e-9
        assert session.run_to(50e-9, "tran 10p 1u") > 50e-9
    finally:
        session.close()


def test_a_killed_session_ends_a_busy_run(tmp_path):
    session = spice_run.Session(tmp_path, "rc", DECK, 120)
    failed = []

    def long_run():
        try:
            session.run_to(1e-3, "tran 1p 1m")
        except spice_run.SpiceError as problem:
            failed.append(problem)

    worker = threading.Thread(target=long_run)
    worker.start()
    worker.join(timeout=2)
    assert worker.is_alive()
    session.kill()
    worker.join(timeout=30)
    assert not worker.is_alive() and failed
    assert session.process.poll() is not None
    session.close()
    with pytest.raises((spice_run.SpiceError, OSError, ValueError)):
        session.command("echo after")


def test_a_closed_session_logs_its_run_time(tmp_path):
    session = spice_run.Session(tmp_path, "rc", DECK, 120)
    session.run_to(20e-9, "tran 10p 1u")
    session.close()
    found = spice_run.figures((tmp_path / "rc.log").read_text())
    assert found["cpu_s"] >= 0 and found["wall_s"] > 0
