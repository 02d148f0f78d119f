import os
import struct
import subprocess
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "layout_png.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# two solid layers side by side, diff on the left and poly on the right, 20 x 10 um
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 10000, 10000))
cell.shapes(layout.layer(66, 20)).insert(db.Box(10000, 0, 20000, 10000))
layout.write(sys.argv[1])
"""

DIFF = (0x2C, 0xA0, 0x2C)
POLY = (0xD6, 0x27, 0x28)


def paeth(a, b, c):
    p = a + b - c
    pa, pb, pc = abs(p - a), abs(p - b), abs(p - c)
    if pa <= pb and pa <= pc:
        return a
    return b if pb <= pc else c


def read_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, chunks, header = 8, [], None
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"IHDR":
            header = struct.unpack(">IIBBBBB", body)
        elif kind == b"IDAT":
            chunks.append(body)
        position += 12 + length
    width, height, depth, colour, _, _, interlace = header
    assert depth == 8 and interlace == 0 and colour in (2, 6)
    size = 3 if colour == 2 else 4
    raw = zlib.decompress(b"".join(chunks))
    stride = width * size
    rows, previous, offset = [], bytearray(stride), 0
    for _ in range(height):
        kind, line = raw[offset], bytearray(raw[offset + 1:offset + 1 + stride])
        offset += 1 + stride
        for i in range(stride):
            left = line[i - size] if i >= size else 0
            up = previous[i]
            corner = previous[i - size] if i >= size else 0
            line[i] = (line[i] + (0, left, up, (left + up) // 2, paeth(left, up, corner))[kind]) & 0xFF
        rows.append([tuple(line[x * size:x * size + 3]) for x in range(width)])
        previous = line
    return width, height, rows


def run(*args, cwd):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def probe_gds(tmp_path):
    gds = tmp_path / "probe.gds"
    done = subprocess.run([PYTHON, "-c", MAKE_GDS, str(gds)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return gds


def test_layers_land_on_their_own_side(probe_gds, tmp_path):
    out = tmp_path / "probe.png"
    done = run(probe_gds, "probe", out, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    width, height, rows = read_png(out)
    assert (width, height) == (800, 400)
    middle = rows[height // 2]
    assert middle[width // 4] == DIFF
    assert middle[3 * width // 4] == POLY


def test_width_sets_height(probe_gds, tmp_path):
    out = tmp_path / "small.png"
    done = run(probe_gds, "probe", out, "--width", 300, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert read_png(out)[:2] == (300, 150)


def test_missing_cell_fails(probe_gds, tmp_path):
    out = tmp_path / "none.png"
    done = run(probe_gds, "nocell", out, cwd=tmp_path)
    assert done.returncode != 0
    assert not out.exists()


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "none.png"
    done = run(tmp_path / "absent.gds", "probe", out, cwd=tmp_path)
    assert done.returncode != 0
    assert not out.exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n" * 10)
    out = tmp_path / "none.png"
    done = run(gds, "probe", out, cwd=tmp_path)
    assert done.returncode != 0
    assert not out.exists()
