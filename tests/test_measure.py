import math
from pathlib import Path

import numpy as np
import pytest

from quad_lo import measure

CASES = Path(__file__).parent / "cases"
F_LO = 2.44e9


def write(path, time, *columns):
    names = ["time", *(f"v(c{k})" for k in range(len(columns)))]
    rows = np.column_stack([time, *columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def quadrature(delay_deg, frequency=F_LO, cycles=24, amplitude=0.45, step=0.5e-12):
    """I and Q where each Q crossing follows its I crossing by delay_deg."""
    time = np.arange(0.0, cycles / frequency, step)
    omega = 2 * math.pi * frequency
    return time, amplitude * np.sin(omega * time), amplitude * np.sin(omega * time - math.radians(delay_deg))


# phase error and lead

@pytest.mark.parametrize("delay, signed, lead", [(92, 2, 1), (88, -2, 1), (268, 2, -1), (272, -2, -1)])
def test_signed_error_and_lead(delay, signed, lead):
    time, i, q = quadrature(delay)
    found = measure.phase(time, i, q)
    assert found["signed_error_deg"] == pytest.approx(signed, abs=0.02)
    assert found["lead"] == lead


def test_swapped_outputs_change_lead():
    time, i, q = quadrature(92)
    assert measure.phase(time, i, q)["lead"] == 1
    assert measure.phase(time, q, i)["lead"] == -1


def test_swapped_pair_changes_sign():
    time, i, q = quadrature(92)
    assert measure.phase(time, i, q)["signed_error_deg"] == pytest.approx(2, abs=0.02)
    assert measure.phase(time, i, -q)["signed_error_deg"] == pytest.approx(-2, abs=0.02)


def test_frequency_factor_of_two():
    for frequency in (F_LO, F_LO / 2):
        time, i, q = quadrature(90, frequency)
        assert measure.phase(time, i, q)["frequency_mhz"] == pytest.approx(frequency / 1e6, rel=1e-4)


@pytest.mark.parametrize("ratio", [1.05, 0.95])
def test_unlocked_pair_reports_the_largest_error(ratio):
    time, i, _ = quadrature(90)
    q = 0.45 * np.sin(2 * math.pi * ratio * F_LO * time)
    found = measure.phase(time, i, q)
    assert (found["signed_error_deg"], found["lead"], found["locked"]) == (90.0, 0, 0)


def test_locked_pair_says_so():
    time, i, q = quadrature(93)
    assert measure.phase(time, i, q)["locked"] == 1


def test_too_short_fails():
    time, i, q = quadrature(90, cycles=10)
    with pytest.raises(measure.MeasureError):
        measure.phase(time, i, q, cycles=16)


# single-cycle error

@pytest.mark.parametrize("glitch_cycle", [4, 15])
def test_worst_cycle_finds_one_bad_cycle(glitch_cycle):
    time, i, _ = quadrature(90)
    period = 1 / F_LO
    extra = np.where((time > glitch_cycle * period) & (time < (glitch_cycle + 1) * period), 12.0, 0.0)
    q = 0.45 * np.sin(2 * math.pi * F_LO * time - np.radians(90 + extra))
    worst = measure.worst_cycle_error(time, i, q, 2 * period, 22 * period)
    assert worst == pytest.approx(12, abs=1.5)
    assert abs(measure.phase(time, i, q)["signed_error_deg"]) < 1.5


# swing

@pytest.mark.parametrize("small, large", [(0.15, 0.3), (0.3, 0.15)])
def test_swing_takes_the_smaller(small, large):
    time, i, q = quadrature(90)
    assert measure.swing(time, [i / 0.45 * small, q / 0.45 * large], 0, time[-1]) == pytest.approx(min(small, large), rel=1e-3)


# frequency hold

def stepped(frequencies, cycles_each=40, step=0.5e-12):
    """A sinusoid whose frequency takes each value in turn, phase continuous."""
    length = sum(cycles_each / f for f in frequencies)
    time = np.arange(0.0, length, step)
    edges = np.cumsum([0] + [cycles_each / f for f in frequencies])
    rate = np.array(frequencies)[np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(frequencies) - 1)]
    return time, np.sin(2 * math.pi * np.cumsum(rate) * step)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hold_per_volt(order):
    pair = np.array([F_LO, F_LO + 0.2e6])[list(order)]
    time, signal = stepped([pair[0], pair[1], pair[0]])
    assert measure.hold(time, signal, 0.1, 0, time[-1]) == pytest.approx(2.0, rel=0.05)
    assert measure.hold(time, signal, 0.2, 0, time[-1]) == pytest.approx(1.0, rel=0.05)


def test_steady_signal_holds():
    time, signal = stepped([F_LO, F_LO])
    assert measure.hold(time, signal, 0.1, 0, time[-1]) < 0.05


# test-mode reading

@pytest.mark.parametrize("volts, expected", [(0.02, 2.0), (-0.02, -2.0)])
def test_reading_sign_and_gain(volts, expected):
    time, _, _ = quadrature(90, cycles=80)
    phase_p = 1.5 + volts / 2 + 0.001 * np.sin(2 * math.pi * 2 * F_LO * time)
    phase_n = 1.5 - volts / 2 + np.zeros_like(time)
    assert measure.reading(time, phase_p, phase_n, F_LO, 10.0, time[-1]) == pytest.approx(expected, abs=0.01)
    assert measure.reading(time, phase_p, phase_n, F_LO, 5.0, time[-1]) == pytest.approx(2 * expected, abs=0.02)


# files and the command line

def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "lo.txt", *quadrature(272))
    assert measure.main(["phase", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["error_deg"]) == pytest.approx(2, abs=0.02)
    assert float(printed["signed_error_deg"]) == pytest.approx(-2, abs=0.02)
    assert float(printed["lead"]) == -1
    assert float(printed["swing_mv"]) == pytest.approx(450, rel=1e-3)


def test_missing_file_fails(tmp_path):
    assert measure.main(["phase", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "no_header.txt"])
def test_garbled_file_fails(name):
    assert measure.main(["phase", str(CASES / name)]) == 1


def test_wrong_column_count_fails(tmp_path):
    time, i, q = quadrature(90)
    path = write(tmp_path / "lo.txt", time, i)
    with pytest.raises(measure.MeasureError):
        measure.load(path, ["i", "q"])


# tuning range

@pytest.mark.parametrize("codes", [{0: (2380, 2500), 1: (2300, 2420)}, {1: (2380, 2500), 0: (2300, 2420)}])
def test_band_margin_picks_the_best_code(codes):
    margin, ranges = measure.band_margin(codes)
    assert margin == pytest.approx(16.5)
    assert ranges[0] in ((2380, 2500), (2300, 2420))


def test_band_margin_negative_when_no_code_covers():
    margin, _ = measure.band_margin({0: (2410, 2500), 1: (2300, 2470)})
    assert margin == pytest.approx(-10)
    assert measure.band_margin({0: (2500, 2410)})[0] == pytest.approx(-10)


def test_band_from_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    ends = {0: (2600, 2380), 1: (2520, 2310), 2: (2440, 2240), 3: (2370, 2170)}
    log.write_text("".join(f"frequency_code{c}_end{e}_mhz = {f}\n" for c, pair in ends.items() for e, f in enumerate(pair)))
    assert measure.main(["band", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["band_margin_mhz"]) == pytest.approx(36.5)
    assert float(printed["code1_low_mhz"]) == 2310


def test_band_with_a_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("frequency_code0_end0_mhz = 2500\nfrequency_code0_end1_mhz = 2300\n")
    assert measure.main(["band", str(log)]) == 1
    log.write_text("frequency_code0_end0_mhz = failed\n")
    assert measure.main(["band", str(log)]) == 1
    assert measure.main(["band", str(tmp_path / "absent.log")]) == 1


# start-up

def starting(settle_at, total=60e-9, step=1e-12, frequency=F_LO):
    """I grows from nothing; Q follows 150 degrees late until settle_at, then 90 degrees."""
    time = np.arange(0.0, total, step)
    envelope = 0.45 * np.minimum(1.0, time / 10e-9)
    delay = np.where(time < settle_at, 150.0, 90.0)
    omega = 2 * math.pi * frequency
    return time, envelope * np.sin(omega * time), envelope * np.sin(omega * time - np.radians(delay))


@pytest.mark.parametrize("settle_at", [20e-9, 40e-9])
def test_settle_time(settle_at):
    time, i, q = starting(settle_at)
    assert measure.settle(time, i, q) == pytest.approx(settle_at, abs=1.0 / F_LO)


def test_settle_waits_for_swing():
    time, i, q = starting(5e-9)
    assert measure.settle(time, i, q, swing_limit_v=0.3) == pytest.approx(0.3 / 0.45 * 10e-9, abs=1.0 / F_LO)


def test_never_settled_fails():
    time, i, q = starting(70e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle(time, i, q)


# lead pin

@pytest.mark.parametrize("delay, volts, agrees", [(90, 1.75, 1), (270, 0.05, 1), (90, 0.05, 0), (270, 1.75, 0)])
def test_lead_pin_against_sequence(tmp_path, capsys, delay, volts, agrees):
    path = write(tmp_path / "lo.txt", *quadrature(delay))
    log = tmp_path / "run.log"
    log.write_text(f"lead_v = {volts}\n")
    assert measure.main(["lead", str(path), "--log", str(log), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert int(printed["lead_agrees"]) == agrees
    assert int(printed["lead_sequence"]) == (1 if delay == 90 else -1)


def test_lead_pin_halfway_fails(tmp_path):
    path = write(tmp_path / "lo.txt", *quadrature(90))
    log = tmp_path / "run.log"
    log.write_text("lead_v = 0.9\n")
    assert measure.main(["lead", str(path), "--log", str(log), "--vdd", "1.8"]) == 1
    log.write_text("something else = 1\n")
    assert measure.main(["lead", str(path), "--log", str(log), "--vdd", "1.8"]) == 1


# c-v transition

def _cv_log(path, centre, reverse=False):
    tune = np.arange(0, 2.45, 0.1)
    if reverse:
        tune = tune[::-1]
    frequency = 2400 - 150 * np.tanh((tune - centre) / 0.2)
    path.write_text("".join(f"cv {v:.2f} {f:.4f}\n" for v, f in zip(tune, frequency)) + "other line\n")
    return path


@pytest.mark.parametrize("centre", [0.55, 0.93, 1.27])
def test_transition_finds_the_middle_of_the_step(tmp_path, centre):
    log = _cv_log(tmp_path / "run.log", centre)
    assert measure.main(["transition", str(log)]) == 0
    points = measure.cv_points(log)
    assert measure.transition(points[:, 0], points[:, 1]) == pytest.approx(centre, abs=0.02)


def test_transition_ignores_the_sweep_order(tmp_path):
    points = measure.cv_points(_cv_log(tmp_path / "run.log", 0.93, reverse=True))
    assert measure.transition(points[:, 0], points[:, 1]) == pytest.approx(0.93, abs=0.02)


def test_transition_rejects_a_rising_curve():
    tune = np.arange(0, 2.45, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.transition(tune, 2400 + 150 * np.tanh((tune - 0.9) / 0.2))


def test_transition_fails_on_missing_or_garbled_logs(tmp_path):
    assert measure.main(["transition", str(tmp_path / "missing.log")]) == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text("cv 0.1 abc\n")
    assert measure.main(["transition", str(garbled)]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("nothing here\n")
    assert measure.main(["transition", str(empty)]) == 1


def test_phase_window_ending_just_after_a_rising_crossing():
    frequency = 2.44e9
    time = np.arange(0, 20.02 / frequency, 1e-12)
    i = np.sin(2 * np.pi * frequency * time)
    q = np.sin(2 * np.pi * frequency * time - np.radians(92.0))
    found = measure.phase(time, i, q)
    assert found["signed_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["lead"] == 1


def test_stopped_q_reports_the_largest_error():
    time, i, q = quadrature(90)
    q[time > 10 / F_LO] = 0.01
    found = measure.phase(time, i, q)
    assert (found["signed_error_deg"], found["locked"]) == (90.0, 0)
