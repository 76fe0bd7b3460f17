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


def rational_loop(frequency, zeros, poles, gain=1000):
    """gain times the product of (1 + s/z) over that of (1 + s/p), all real and in the left half plane."""
    s = 2j * math.pi * frequency
    loop = gain * np.ones_like(s)
    for zero in zeros:
        loop = loop * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        loop = loop / (1 + s / (2 * math.pi * pole))
    return loop


def rational_margins(zeros, poles, gain=1000):
    """Every unity-gain crossing by bisection, and its phase margin from the factors' own angles."""
    def level(f):
        return abs(rational_loop(np.array([f]), zeros, poles, gain)[0]) - 1
    grid = np.logspace(0, 9, 9001)
    values = [level(f) for f in grid]
    found = []
    for low, high, a, b in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if (a > 0) != (b > 0):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if (level(middle) > 0) == (a > 0) else (low, middle)
            phase = sum(math.degrees(math.atan(low / z)) for z in zeros) - sum(math.degrees(math.atan(low / p)) for p in poles)
            found.append((low, 180 + phase))
    return found


def test_every_crossing_is_judged_when_a_later_one_is_worst():
    # back above unity from the zero pair at 3 MHz, down again above the poles at 30 MHz
    zeros, poles = [3e6, 3e6], [1e3, 30e6, 30e6]
    found = rational_margins(zeros, poles)
    assert len(found) == 3 and found[-1][1] < found[0][1] - 2
    figures = stability.margin(FREQUENCY, rational_loop(FREQUENCY, zeros, poles))
    assert figures["unity_crossings"] == 3
    assert figures["unity_gain_mhz"] == pytest.approx(found[0][0] / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(min(margin for _, margin in found), abs=0.5)


def test_every_crossing_is_judged_when_the_first_is_worst():
    zeros, poles = [3e6] * 3, [1e3, 1e6] + [100e6] * 3
    found = rational_margins(zeros, poles)
    assert len(found) == 3 and found[0][1] < min(margin for _, margin in found[1:]) - 2
    figures = stability.margin(FREQUENCY, rational_loop(FREQUENCY, zeros, poles))
    assert figures["unity_crossings"] == 3
    assert figures["phase_margin_deg"] == pytest.approx(found[0][1], abs=0.5)


def test_unstable_loop_gives_negative_margin():
    # three equal poles: the phase passes -180 degrees before unity, so only an unwrapped phase is right
    s = 2j * math.pi * FREQUENCY
    loop = 100 / (1 + s / (2 * math.pi * 1e5)) ** 3
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    figures = stability.margin(FREQUENCY, loop)
    assert figures["unity_gain_mhz"] == pytest.approx(0.1 * ratio, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.5)


def test_command_prints_four_figures(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", FREQUENCY, two_pole(1000, 1e3, 1e6))
    assert stability.main(["margin", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert sorted(printed) == ["dc_gain_db", "phase_margin_deg", "unity_crossings", "unity_gain_mhz"]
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


# double injection

def loaded_break(frequency=FREQUENCY):
    """A two-pole amplifier G driving the break through an output resistance Zo into an input of
    resistance and capacitance Zi: its true return ratio and Middlebrook's two injection ratios."""
    s = 2j * math.pi * frequency
    gain = two_pole(3000, 1e3, 2e6, frequency)
    output = 20e3 * np.ones_like(s)
    input_ = 1 / (1 / 1e9 + s * 2e-12)
    true = gain * input_ / (input_ + output)
    return true, gain + output / input_, (1 + gain) * input_ / output


def write_ratios(path, frequency, first, second):
    path.write_text("".join(f" {f:.10e}  {a.real:.10e}  {a.imag:.10e}  {b.real:.10e}  {b.imag:.10e}\n"
                            for f, a, b in zip(frequency, first, second)))
    return path


def test_return_ratio_of_a_loaded_break():
    true, voltage_ratio, current_ratio = loaded_break()
    assert np.allclose(stability.return_ratio(voltage_ratio, current_ratio), true, rtol=1e-9)
    # the voltage break alone reads the loading as extra gain
    assert not np.allclose(voltage_ratio, true, rtol=0.1)


def test_double_injection_margin_is_the_true_one(tmp_path, capsys):
    true, voltage_ratio, current_ratio = loaded_break()
    expected = stability.margin(FREQUENCY, true)["phase_margin_deg"]
    assert abs(stability.margin(FREQUENCY, voltage_ratio)["phase_margin_deg"] - expected) > 3
    path = write_ratios(tmp_path / "ratios.txt", FREQUENCY, voltage_ratio, current_ratio)
    assert stability.main(["margin", str(path), "--double"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected, abs=0.05)


def test_double_injection_with_the_current_ratio_sign_swapped_is_refused_or_differs(tmp_path):
    true, voltage_ratio, current_ratio = loaded_break()
    expected = stability.margin(FREQUENCY, true)["phase_margin_deg"]
    try:
        wrong = stability.margin(FREQUENCY, stability.return_ratio(voltage_ratio, -current_ratio))["phase_margin_deg"]
    except stability.StabilityError:
        return
    assert abs(wrong - expected) > 2


def test_double_injection_needs_five_columns(tmp_path, capsys):
    true, _, _ = loaded_break()
    path = write(tmp_path / "loop.txt", FREQUENCY, true)
    assert stability.main(["margin", str(path), "--double"]) == 1
    assert "expected frequency and 2 pairs" in capsys.readouterr().err


def test_loop_gain_file_refuses_five_columns(tmp_path, capsys):
    true, voltage_ratio, current_ratio = loaded_break()
    path = write_ratios(tmp_path / "ratios.txt", FREQUENCY, voltage_ratio, current_ratio)
    assert fails(capsys, path)
