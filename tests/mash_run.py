"""Modulus sequence of the RTL modulator, from Icarus, for the measurement tests."""

import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def mash_moduli(int_word, frac_word, cycles):
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "mash_sequence.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "mash.sv"),
                        str(ROOT / "tests" / "mash_sequence_tb.sv")], check=True)
        result = subprocess.run(["vvp", "-n", str(binary), "+cycles=%d" % cycles, "+int=%d" % int_word,
                                 "+frac=%d" % frac_word], check=True, capture_output=True, text=True)
    moduli = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("modulus ")]
    if len(moduli) != cycles:
        raise RuntimeError("modulator gave %d of %d cycles" % (len(moduli), cycles))
    return moduli
