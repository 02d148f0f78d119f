import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import spur_measure  # noqa: E402

F_REF = 100e6
COUNT = 65536


def tones(*pairs, drift=0.0, noise=0.0, count=COUNT):
    # phase in oscillator cycles with tones of (frequency, dBc), an offset ramp and noise
    k = numpy.arange(count)
    phase = drift * k
    for frequency, level in pairs:
        peak_rad = 2 * 10 ** (level / 20)
        phase = phase + peak_rad / (2 * math.pi) * numpy.sin(2 * math.pi * frequency * k / F_REF + 0.3)
    if noise:
        phase = phase + numpy.random.default_rng(5).normal(0, noise, count)
    return phase


# 8 periods of 20 kHz fit in 65,536 cycles
FLOOR = 20e3


def test_single_tone_between_bins():
    frequency = 1.5625e6 + 0.37 * F_REF / COUNT
    found, level = spur_measure.largest_tone(tones((frequency, -50.0), drift=3e-4), F_REF, FLOOR)
    assert found == pytest.approx(frequency, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(-50.0, abs=0.5)


def test_double_amplitude_reads_6db_more():
    _, low = spur_measure.largest_tone(tones((2e6, -56.0)), F_REF, FLOOR)
    _, high = spur_measure.largest_tone(tones((2e6, -56.0 + 20 * math.log10(2))), F_REF, FLOOR)
    assert low == pytest.approx(-56.0, abs=0.5)
    assert high - low == pytest.approx(6.02, abs=0.2)


@pytest.mark.parametrize("first, second", [(-48.0, -60.0), (-60.0, -48.0)])
def test_two_tones_both_orders(first, second):
    found, level = spur_measure.largest_tone(tones((781.25e3, first), (3.1e6, second), noise=1e-7), F_REF, FLOOR)
    expected_frequency = 781.25e3 if first > second else 3.1e6
    assert found == pytest.approx(expected_frequency, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(max(first, second), abs=0.5)


def test_tone_below_the_floor_is_left_out():
    found, level = spur_measure.largest_tone(tones((5e3, -30.0), (1e6, -55.0)), F_REF, FLOOR)
    assert found == pytest.approx(1e6, abs=2 * F_REF / COUNT)
    assert level == pytest.approx(-55.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "spur.txt"
    lines = ["# cycle phase_cycles lead_s vctrl_v"] + ["%d %.6e 0 0.8" % (k, 0.0) for k in range(2000)]
    lines[700] = "699 1.0e-3x 0 0.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(path)


def test_short_file_fails(tmp_path):
    path = tmp_path / "spur.txt"
    path.write_text("".join("%d 0.0 0 0.8\n" % k for k in range(100)))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_phase(path)
    assert spur_measure.main(["spur_measure.py", str(path), "1e8", "1024"]) == 1


def mash_output(frac_word, cycles):
    # the RTL's two 17-bit accumulators on 2 * frac_word, without the dither
    size = 1 << 17
    first = second = carry_last = 0
    result = []
    for _ in range(cycles):
        first += 2 * frac_word
        carry1, first = first >= size, first % size
        second += first
        carry2, second = second >= size, second % size
        result.append(int(carry1) + int(carry2) - carry_last)
        carry_last = int(carry2)
    return result


@pytest.mark.parametrize("word", [1024, 16384, 32768, 64512, 40960])
def test_mash_period_is_that_of_the_accumulators(word):
    period = spur_measure.mash_period(word)
    sequence = mash_output(word, 3 * period)
    assert sequence[period:] == sequence[:-period]
    # the first accumulator's own period is not one of the output
    half = period // 2
    assert half == (1 << 16) // math.gcd(word, 1 << 16)
    assert sequence[half:] != sequence[:-half]


def test_lowest_tone_and_record_lengths():
    assert spur_measure.lowest_tone_hz(1, F_REF) == pytest.approx(762.939, abs=1e-3)
    assert spur_measure.lowest_tone_hz(4, F_REF) == pytest.approx(3051.76, abs=1e-2)
    assert spur_measure.lowest_tone_hz(32768, F_REF) == pytest.approx(25e6)
    expected = {1: 1 << 20, 4: 1 << 18, 16: 1 << 16, 64: 1 << 16, 1024: 1 << 16, 65535: 1 << 20,
                21845: 1 << 20, 39322: 1 << 19, 16384: 1 << 16}
    for word, cycles in expected.items():
        assert spur_measure.record_cycles(word) == cycles
        # 16 periods of the first accumulator's tone
        assert cycles * spur_measure.lowest_tone_hz(word, F_REF) * 2 >= 16 * F_REF


@pytest.mark.parametrize("word", [0, 65536, -1, 1.5, True, "1024"])
def test_word_outside_the_fraction_fails(word):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.mash_period(word)


@pytest.mark.parametrize("word, tone_hz", [(1, 1e8 / 65536), (4, 4e8 / 65536)])
def test_tone_below_the_old_10khz_floor_is_counted(word, tone_hz):
    count = spur_measure.record_cycles(word)
    floor = spur_measure.lowest_tone_hz(word, F_REF)
    bin_hz = F_REF / count
    found, level = spur_measure.largest_tone(tones((tone_hz, -36.0), (2e6, -60.0), count=count), F_REF, floor)
    assert found == pytest.approx(tone_hz, abs=bin_hz)
    assert level == pytest.approx(-36.0, abs=0.2)
    _, double = spur_measure.largest_tone(tones((tone_hz, -36.0 + 20 * math.log10(2)), count=count), F_REF, floor)
    assert double - level == pytest.approx(6.02, abs=0.2)
    found, _ = spur_measure.largest_tone(tones((2 * tone_hz, -36.0), count=count), F_REF, floor)
    assert found == pytest.approx(2 * tone_hz, abs=bin_hz)


def test_tone_at_the_mash_fundamental_is_counted():
    count = spur_measure.record_cycles(1)
    floor = spur_measure.lowest_tone_hz(1, F_REF)
    found, level = spur_measure.largest_tone(tones((floor, -40.0), (2 * floor, -46.0), count=count), F_REF, floor)
    assert found == pytest.approx(floor, abs=F_REF / count)
    assert level == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("count, floor", [(1 << 19, 1e8 / 131072), (65536, 10e3), (65536, 12e3)])
def test_record_too_short_for_its_floor_fails(count, floor):
    with pytest.raises(spur_measure.SpurError, match="periods"):
        spur_measure.largest_tone(tones((2e6, -40.0), count=count), F_REF, floor)


@pytest.mark.parametrize("floor", [0.0, -1e3, float("nan"), None])
def test_floor_must_be_a_frequency(floor):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.largest_tone(tones((2e6, -40.0)), F_REF, floor)


def result(mode, word, level):
    return {"mode": mode, "int_word": 25, "frac_word": word, "frequency_hz": 1e6, "level_dbc": level}


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_summary_picks_the_worst_in_either_order(reverse):
    results = [result("pedestal", 1, -40.0), result("conventional", 4, -35.5), result("pedestal", 16, -50.0),
               result("conventional", 64, -38.0)]
    if reverse:
        results.reverse()
    summary = spur_measure.sweep_summary(results, ("pedestal", "conventional"), 3)
    assert [r["level_dbc"] for r in summary["worst"]] == [-35.5, -38.0, -40.0]
    assert summary["by_mode"]["pedestal"]["frac_word"] == 1
    assert summary["by_mode"]["conventional"]["frac_word"] == 4
    assert summary["failed"] == []


def test_sweep_summary_keeps_failures_apart():
    failed = dict(result("conventional", 1, None), failure="no lock")
    summary = spur_measure.sweep_summary([result("pedestal", 1, -45.0), failed], ("pedestal", "conventional"))
    assert summary["failed"] == [failed]
    assert [r["level_dbc"] for r in summary["worst"]] == [-45.0]
    assert "conventional" not in summary["by_mode"]


@pytest.mark.parametrize("level", [None, float("nan"), "-40"])
def test_sweep_summary_refuses_a_result_without_level(level):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.sweep_summary([result("pedestal", 1, level)], ("pedestal",))


def test_sweep_summary_needs_every_mode():
    with pytest.raises(spur_measure.SpurError, match="conventional"):
        spur_measure.sweep_summary([result("pedestal", 1, -45.0)], ("pedestal", "conventional"))


def test_command_line_takes_the_words_floor(tmp_path, capsys):
    path = tmp_path / "spur.txt"
    phase = tones((1.5625e6, -48.0))
    path.write_text("# cycle phase_cycles lead_s vctrl_v\n" + "".join("%d %.12e 0 0.8\n" % (k, value)
                                                                       for k, value in enumerate(phase)))
    assert spur_measure.main(["spur_measure.py", str(path), "1e8", "1024"]) == 0
    printed = capsys.readouterr().out
    assert "spur_floor_hz = 781250" in printed
    assert "spur_dbc = -48.0" in printed
    assert spur_measure.main(["spur_measure.py", str(path), "1e8", "0"]) == 1
    assert spur_measure.main(["spur_measure.py", str(path), "1e8", "word"]) == 1
