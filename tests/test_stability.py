import math

import numpy as np
import pytest

from quad_lo import stability

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def write(path, frequency, loop):
    path.write_text("".join(f" {f:.10e}  {t.real:.10e}  {t.imag:.10e}\n" for f, t in zip(frequency, loop)))
    return path


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_crossing(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain/((1+s/p1)(1+s/p2)), from the quadratic in f^2."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


# a known two-pole loop

@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 1e6), (3000, 200, 2e6), (100, 1e4, 0.3e6)])
def test_two_pole_loop(tmp_path, gain, pole1, pole2):
    crossing, phase_margin = two_pole_crossing(gain, pole1, pole2)
    figures = stability.margin(*stability.load(write(tmp_path / "loop.txt", FREQUENCY, two_pole(gain, pole1, pole2))))
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_margin_moves_with_the_second_pole():
    low = stability.margin(FREQUENCY, two_pole(1000, 1e3, 0.5e6))["phase_margin_deg"]
    high = stability.margin(FREQUENCY, two_pole(1000, 1e3, 1e6))["phase_margin_deg"]
    assert high - low > 10


def zero_pair_loop(frequency):
    """Unity near 1.15 MHz, back above unity from the zero pair at 3 MHz, down again above the poles at 30 MHz."""
    s = 2j * math.pi * frequency
    return 1000 * (1 + s / (2 * math.pi * 3e6)) ** 2 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 30e6)) ** 2)


def test_first_crossing_is_taken():
    loop = zero_pair_loop(FREQUENCY)
    level = 20 * np.log10(np.abs(loop))
    assert np.count_nonzero((level[:-1] >= 0) & (level[1:] < 0)) == 2

    low, high = 0.5e6, 2e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(zero_pair_loop(np.array([middle]))[0]) > 1 else (low, middle)
    expected_phase = math.degrees(np.angle(zero_pair_loop(np.array([low]))[0]))

    figures = stability.margin(FREQUENCY, loop)
    assert figures["unity_gain_mhz"] == pytest.approx(low / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(180 + expected_phase, abs=0.5)


def test_unstable_loop_gives_negative_margin():
    # three equal poles: the phase passes -180 degrees before unity, so only an unwrapped phase is right
    s = 2j * math.pi * FREQUENCY
    loop = 100 / (1 + s / (2 * math.pi * 1e5)) ** 3
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    figures = stability.margin(FREQUENCY, loop)
    assert figures["unity_gain_mhz"] == pytest.approx(0.1 * ratio, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.5)


def test_command_prints_three_figures(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", FREQUENCY, two_pole(1000, 1e3, 1e6))
    assert stability.main(["margin", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert sorted(printed) == ["dc_gain_db", "phase_margin_deg", "unity_gain_mhz"]
    assert float(printed["phase_margin_deg"]) == pytest.approx(two_pole_crossing(1000, 1e3, 1e6)[1], abs=0.5)


# inputs that must fail

def fails(capsys, path):
    code = stability.main(["margin", str(path)])
    captured = capsys.readouterr()
    return code == 1 and captured.out == "" and captured.err.startswith("error:")


def test_missing_file_fails(tmp_path, capsys):
    assert fails(capsys, tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", FREQUENCY, two_pole(1000, 1e3, 1e6))
    lines = path.read_text().split("\n")
    lines[100] = " 3.2e+02  1.0e+03#x  -4.1e+01"
    path.write_text("\n".join(lines))
    assert fails(capsys, path)


def test_truncated_file_fails(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", FREQUENCY, two_pole(1000, 1e3, 1e6))
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit("  ", 1)[0] + "\n")
    assert fails(capsys, path)


def test_not_a_number_fails(tmp_path, capsys):
    loop = two_pole(1000, 1e3, 1e6)
    loop[50] = complex(math.nan, 0)
    assert fails(capsys, write(tmp_path / "loop.txt", FREQUENCY, loop))


def test_no_unity_crossing_fails(tmp_path, capsys):
    assert fails(capsys, write(tmp_path / "loop.txt", FREQUENCY[:200], two_pole(1000, 1e3, 1e6, FREQUENCY[:200])))


def test_loop_below_unity_fails(tmp_path, capsys):
    assert fails(capsys, write(tmp_path / "loop.txt", FREQUENCY, two_pole(0.5, 1e3, 1e6)))


def test_positive_feedback_fails(tmp_path, capsys):
    assert fails(capsys, write(tmp_path / "loop.txt", FREQUENCY, -two_pole(1000, 1e3, 1e6)))
