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
