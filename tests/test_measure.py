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


# mixer switch overdrive

def drive_lines(peaks, bias=-0.1, step=0.5e-12):
    """Overdrive waveforms of LO lines, each a sinusoid about the bias reaching its own peak."""
    time = np.arange(0.0, 16 / F_LO, step)
    return time, [bias + (peak - bias) * np.sin(2 * math.pi * F_LO * time + k) for k, peak in enumerate(peaks)]


@pytest.mark.parametrize("peaks", [(0.35, 0.2, 0.3, 0.4), (0.4, 0.3, 0.35, 0.2)])
def test_overdrive_takes_the_weakest_line(peaks):
    time, lines = drive_lines(peaks)
    assert measure.overdrive(time, lines, 0, time[-1]) == pytest.approx(0.2, abs=1e-3)


def test_overdrive_is_the_peak_not_the_trough():
    time, lines = drive_lines([0.3] * 4, bias=-0.1)
    assert measure.overdrive(time, lines, 0, time[-1]) == pytest.approx(0.3, abs=1e-3)
    assert measure.overdrive(time, [-line for line in lines], 0, time[-1]) == pytest.approx(0.5, abs=1e-3)


def test_overdrive_command(tmp_path, capsys):
    time, lines = drive_lines((0.31, 0.45, 0.5, 0.6))
    path = write(tmp_path / "overdrive.txt", time, *lines)
    assert measure.main(["overdrive", str(path), "--from", "0"]) == 0
    assert "switch_overdrive_v = 0.31" in capsys.readouterr().out
    assert measure.main(["overdrive", str(tmp_path / "absent.txt"), "--from", "0"]) == 1
    three = write(tmp_path / "three.txt", time, *lines[:3])
    assert measure.main(["overdrive", str(three), "--from", "0"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 5))
    assert measure.main(["overdrive", str(garbled), "--from", "0"]) == 1
    assert measure.main(["overdrive", str(path), "--from", "1"]) == 1


# pushing

def tone(frequency, length=60e-9, step=2e-12, phase=0.3):
    time = np.arange(0.0, length, step)
    return time, 0.4 * np.sin(2 * math.pi * frequency * time + phase)


def first_window(time, signal):
    """The push bench's frequency: the first 40 cycles from 30 ns."""
    return measure.windowed_frequency(time, signal, 40, 30e-9)[0][0]


def test_first_window_factor_of_two():
    for frequency in (F_LO, F_LO / 2):
        time, signal = tone(frequency, length=120e-9)
        assert first_window(time, signal) == pytest.approx(frequency, rel=1e-7)


def test_first_window_resolves_a_kilohertz():
    # the deck's own meas kept 7 digits of each crossing time, about 1.5 kHz at 40 cycles
    time, low = tone(F_LO)
    _, high = tone(F_LO + 1e3)
    assert first_window(time, high) - first_window(time, low) == pytest.approx(1e3, rel=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pushing_per_volt_either_sign(order):
    low_hz, high_hz = np.array([F_LO, F_LO + 0.36e6])[list(order)]
    assert measure.pushing(low_hz, high_hz, 1.62, 1.98) == pytest.approx(1.0, rel=1e-6)
    assert measure.pushing(low_hz, high_hz, 1.62, 1.80) == pytest.approx(2.0, rel=1e-6)


def test_pushing_needs_the_supplies_in_order():
    with pytest.raises(measure.MeasureError):
        measure.pushing(F_LO, F_LO, 1.98, 1.62)


def test_push_command(tmp_path, capsys):
    paths = {}
    for name, frequency in (("nominal", F_LO), ("low", F_LO - 0.18e6), ("high", F_LO + 0.54e6)):
        paths[name] = str(write(tmp_path / f"{name}.txt", *tone(frequency)))
    args = ["--low-v", "1.62", "--high-v", "1.98", "--from", "30e-9"]
    assert measure.main(["push", paths["nominal"], paths["low"], paths["high"], *args]) == 0
    out = capsys.readouterr().out
    assert float(out.split("pushing_mhz_per_v = ")[1].split()[0]) == pytest.approx(2.0, rel=1e-3)
    assert "nominal_frequency_mhz = 2440" in out
    assert "low_supply_frequency_mhz = 2439.82" in out
    assert measure.main(["push", paths["nominal"], paths["low"], str(tmp_path / "absent.txt"), *args]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(Path(paths["high"]).read_text().replace("e-", "x-", 5))
    assert measure.main(["push", paths["nominal"], paths["low"], str(garbled), *args]) == 1
    assert measure.main(["push", paths["nominal"], paths["low"], paths["high"],
                         "--low-v", "1.62", "--high-v", "1.98", "--from", "50e-9"]) == 1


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
    held_time, held = stepped([pair[0]] * 3)
    assert measure.hold(time, signal, held_time, held, 0.1, 0, time[-1]) == pytest.approx(2.0, rel=0.05)
    assert measure.hold(time, signal, held_time, held, 0.2, 0, time[-1]) == pytest.approx(1.0, rel=0.05)


def test_steady_signal_holds():
    time, signal = stepped([F_LO, F_LO])
    assert measure.hold(time, signal, time, signal, 0.1, 0, time[-1]) < 0.05


def test_drift_in_both_runs_drops_out():
    drift = [F_LO + k * 0.05e6 for k in range(6)]
    time, signal = stepped(drift, cycles_each=20)
    assert measure.hold(time, signal, time, signal, 0.1, 0, time[-1]) < 0.05
    stepped_drift = list(drift)
    stepped_drift[3] += 0.1e6
    ripple_time, ripple = stepped(stepped_drift, cycles_each=20)
    assert measure.hold(ripple_time, ripple, time, signal, 0.1, 0, time[-1]) == pytest.approx(1.0, rel=0.1)


def test_hold_against_the_wrong_sign():
    time, signal = stepped([F_LO, F_LO + 0.2e6, F_LO])
    held_time, held = stepped([F_LO, F_LO - 0.2e6, F_LO])
    assert measure.hold(time, signal, held_time, held, 0.1, 0, time[-1]) == pytest.approx(4.0, rel=0.05)


def test_short_reference_fails():
    time, signal = stepped([F_LO, F_LO + 0.2e6, F_LO])
    short_time, short = stepped([F_LO, F_LO])
    with pytest.raises(measure.MeasureError):
        measure.hold(time, signal, short_time, short, 0.1, 0, time[-1])


def test_hold_command(tmp_path, capsys):
    time, signal = stepped([F_LO, F_LO + 0.2e6, F_LO])
    held_time, held = stepped([F_LO] * 3)
    ripple_file, held_file = write(tmp_path / "ripple.txt", time, signal), write(tmp_path / "held.txt", held_time, held)
    arguments = ["hold", str(ripple_file), "--reference", str(held_file), "--ripple", "0.1", "--from", "0",
                 "--to", str(time[-1]), "--figure", "floor_mhz_per_v"]
    assert measure.main(arguments) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "floor_mhz_per_v" and float(value) == pytest.approx(2.0, rel=0.05)
    assert measure.main(arguments[:3] + [str(tmp_path / "absent.txt")] + arguments[4:]) == 1


# test-mode reading

def detector_pins(error_deg, tail=1e-3, load=575.0, top=75.0, vdd=1.8, cycles=80):
    """Pins of an ideal XOR: the tail splits between the two loads by the error, under a shared
    top resistor, with a ripple at twice the LO on phase_p and on the supply."""
    time, _, _ = quadrature(90, cycles=cycles)
    share = error_deg / 90.0
    supply = vdd + 0.002 * np.sin(2 * math.pi * 2 * F_LO * time)
    phase_p = supply - top * tail - load * tail * (1 - share) / 2 + 0.001 * np.sin(2 * math.pi * 2 * F_LO * time)
    phase_n = supply - top * tail - load * tail * (1 + share) / 2
    return time, phase_p, phase_n, supply


def test_known_ratio_gives_a_known_reading():
    time, _, _ = quadrature(90, cycles=80)
    supply = np.full_like(time, 1.8)
    phase_p, phase_n = np.full_like(time, 1.35), np.full_like(time, 1.25)
    assert measure.reading(time, phase_p, phase_n, supply, F_LO, 100.0, time[-1]) == pytest.approx(10.0, rel=1e-6)
    assert measure.reading(time, phase_p, phase_n, supply, F_LO, 50.0, time[-1]) == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("error", [3.0, -3.0])
def test_reading_follows_the_error(error):
    time, phase_p, phase_n, supply = detector_pins(error)
    scale = 90.0 * (575.0 + 2 * 75.0) / 575.0
    assert measure.reading(time, phase_p, phase_n, supply, F_LO, scale, time[-1]) == pytest.approx(error, abs=0.01)


def test_swapped_pins_give_the_opposite_sign():
    time, phase_p, phase_n, supply = detector_pins(2.0)
    forward = measure.reading(time, phase_p, phase_n, supply, F_LO, 113.5, time[-1])
    assert forward > 1.0
    assert measure.reading(time, phase_n, phase_p, supply, F_LO, 113.5, time[-1]) == pytest.approx(-forward, rel=1e-3)


@pytest.mark.parametrize("tail, load", [(2e-3, 575.0), (1e-3, 1150.0), (0.5e-3, 575.0)])
def test_tail_current_and_load_do_not_move_the_reading(tail, load):
    time, phase_p, phase_n, supply = detector_pins(4.0)
    nominal = measure.reading(time, phase_p, phase_n, supply, F_LO, 113.5, time[-1])
    time, phase_p, phase_n, supply = detector_pins(4.0, tail=tail, load=load, top=75.0 * load / 575.0)
    assert measure.reading(time, phase_p, phase_n, supply, F_LO, 113.5, time[-1]) == pytest.approx(nominal, abs=0.005)


def test_reading_of_a_dead_detector_fails():
    time, _, _ = quadrature(90, cycles=80)
    supply = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.reading(time, supply, supply, supply, F_LO, 113.5, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.reading(time, supply - 0.3, supply - 0.4, supply, F_LO, 0.0, time[-1])


def test_reading_window_outside_the_run_fails():
    time, phase_p, phase_n, supply = detector_pins(2.0, cycles=40)
    with pytest.raises(measure.MeasureError):
        measure.reading(time, phase_p, phase_n, supply, F_LO, 113.5, time[-1])


def _reading_file(tmp_path, error=2.0, delay=92):
    time, i, q = quadrature(delay, cycles=80)
    _, phase_p, phase_n, supply = detector_pins(error)
    return write(tmp_path / "lo.txt", time, i, q, phase_p, phase_n, supply, np.full_like(time, 1.75))


def test_reading_command(tmp_path, capsys):
    path = _reading_file(tmp_path, error=2.5, delay=92)
    scale = 90.0 * (575.0 + 2 * 75.0) / 575.0
    assert measure.main(["reading", str(path), "--scale", str(scale)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["reading_deg"]) == pytest.approx(2.5, abs=0.01)
    assert float(printed["signed_error_deg"]) == pytest.approx(2.0, abs=0.02)
    assert float(printed["agreement_deg"]) == pytest.approx(0.5, abs=0.03)
    assert float(printed["reading_error_deg"]) == pytest.approx(0.5, abs=0.03)


def test_reading_error_keeps_its_sign(tmp_path, capsys):
    path = _reading_file(tmp_path, error=1.5, delay=92)
    scale = 90.0 * (575.0 + 2 * 75.0) / 575.0
    assert measure.main(["reading", str(path), "--scale", str(scale)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["reading_error_deg"]) == pytest.approx(-0.5, abs=0.03)
    assert float(printed["agreement_deg"]) == pytest.approx(0.5, abs=0.03)


def test_reading_command_fails_on_missing_or_garbled_input(tmp_path):
    assert measure.main(["reading", str(tmp_path / "absent.txt"), "--scale", "113.5"]) == 1
    assert measure.main(["reading", str(CASES / "garbled.txt"), "--scale", "113.5"]) == 1
    time, i, q = quadrature(92, cycles=80)
    short = write(tmp_path / "short.txt", time, i, q, i + 1.3, q + 1.3)
    assert measure.main(["reading", str(short), "--scale", "113.5"]) == 1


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


def test_repeated_time_is_taken_once(tmp_path):
    time, i, q = quadrature(92)
    repeat = 200
    rows = np.insert(np.column_stack([time, i, q]), repeat, [time[repeat], i[repeat] + 1e-6, q[repeat]], axis=0)
    path = write(tmp_path / "lo.txt", *rows.T)
    data = measure.load(path, ["i", "q"])
    assert len(data["time"]) == len(time)
    assert measure.phase(data["time"], data["i"], data["q"])["signed_error_deg"] == pytest.approx(2, abs=0.02)


def test_time_going_back_fails(tmp_path):
    time, i, q = quadrature(92)
    time = time.copy()
    time[200] = time[198]
    with pytest.raises(measure.MeasureError, match="goes back"):
        measure.load(write(tmp_path / "lo.txt", time, i, q), ["i", "q"])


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


@pytest.mark.parametrize("delay", [90.0, 270.0])
@pytest.mark.parametrize("tail", [0.0, 0.3, 0.6, 0.9])
def test_settle_does_not_depend_on_where_the_record_ends(delay, tail):
    """Q lagging or leading by a quarter period; the record ends anywhere within a period."""
    period = 1.0 / F_LO
    time = np.arange(0.0, 40e-9 + tail * period, 1e-12)
    omega = 2 * math.pi * F_LO
    late = np.where(time < 20e-9, 150.0 if delay == 90.0 else 330.0, delay)
    i, q = 0.45 * np.sin(omega * time), 0.45 * np.sin(omega * time - np.radians(late))
    assert measure.settle(time, i, q) == pytest.approx(20e-9, abs=period)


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


# antiphase kick of the centre taps

def kicked_taps(tau, at=20e-9, end=45e-9, relax=300e6, step=4e-12):
    time = np.arange(0, end, step)
    lo = 0.4 * np.sin(2 * np.pi * F_LO * time)
    after = np.clip(time - at, 0, None)
    deviation = np.where(time >= at, 0.1 * np.exp(-after / tau) * np.cos(2 * np.pi * relax * after), 0.0)
    second = 0.05 * np.sin(4 * np.pi * F_LO * time)
    return time, lo, 0.8 + second + deviation / 2, 0.8 - second - deviation / 2


@pytest.mark.parametrize("tau, expected", [(5e-9, math.exp(-2)), (10e-9, math.exp(-1))])
def test_kick_decay_of_a_known_loop(tau, expected):
    time, lo, ct_i, ct_q = kicked_taps(tau)
    # the period average lowers the early peak by some 10%
    decay, peak = measure.kick_decay(time, lo, ct_i, ct_q, 20e-9)
    assert decay == pytest.approx(expected, rel=0.15)
    assert peak == pytest.approx(0.1, rel=0.15)


def test_kick_decay_ignores_the_taps_order():
    time, lo, ct_i, ct_q = kicked_taps(5e-9)
    assert measure.kick_decay(time, lo, ct_q, ct_i, 20e-9)[0] == pytest.approx(
        measure.kick_decay(time, lo, ct_i, ct_q, 20e-9)[0], rel=1e-9)


def test_growing_taps_decay_over_one():
    time, lo, ct_i, ct_q = kicked_taps(-8e-9)
    assert measure.kick_decay(time, lo, ct_i, ct_q, 20e-9)[0] > 2


def test_kick_record_too_short_fails():
    time, lo, ct_i, ct_q = kicked_taps(5e-9, end=35e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_decay(time, lo, ct_i, ct_q, 20e-9)


def test_kick_without_lo_fails():
    time, lo, ct_i, ct_q = kicked_taps(5e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_decay(time, np.ones_like(lo), ct_i, ct_q, 20e-9)


def test_kick_file_missing_fails(tmp_path):
    assert measure.main(["kick", str(tmp_path / "taps.txt"), "--at", "50e-9"]) == 1


# series nodes

def series_record(distances_mv, length=20e-9, step=1e-12, settle_at=None, early_mv=None):
    """LO and four series-node differences: each its distance in mV plus a large swing at the LO
    and its second harmonic; before settle_at each sits at early_mv instead."""
    time = np.arange(0.0, length, step)
    omega = 2 * math.pi * F_LO
    lo = 0.4 * np.sin(omega * time + 0.7)
    nodes = []
    for k, distance in enumerate(distances_mv):
        level = np.full_like(time, 1e-3 * distance)
        if settle_at is not None:
            level[time < settle_at] = 1e-3 * early_mv[k]
        nodes.append(level + 0.3 * np.sin(omega * time + k) + 0.05 * np.sin(2 * omega * time + 2 * k))
    return time, lo, nodes


def series_figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.strip().splitlines())}


@pytest.mark.parametrize("distance", [5.0, 10.0, -5.0])
def test_cycle_mean_removes_the_swing(distance):
    time, lo, nodes = series_record([distance] * 4)
    for node in nodes:
        assert measure.cycle_mean(time, lo, node, 3e-9) == pytest.approx(1e-3 * distance, abs=2e-5)


def test_cycle_mean_starts_at_its_time():
    time, lo, nodes = series_record([2.0] * 4, settle_at=10e-9, early_mv=[20.0] * 4)
    assert measure.cycle_mean(time, lo, nodes[0], 4e-9) == pytest.approx(20e-3, abs=2e-5)
    assert measure.cycle_mean(time, lo, nodes[0], 11e-9) == pytest.approx(2e-3, abs=2e-5)


def test_cycle_mean_past_the_record_fails():
    time, lo, nodes = series_record([2.0] * 4)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, lo, nodes[0], 19e-9)


def test_cycle_mean_without_lo_fails():
    time, lo, nodes = series_record([2.0] * 4)
    lo[time > 5e-9] = 0.1
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, lo, nodes[0], 4e-9)


@pytest.mark.parametrize("distances", [(1.0, -4.0, 2.0, 3.0), (3.0, 2.0, 1.0, -4.0)])
def test_series_takes_the_worst_node(tmp_path, capsys, distances):
    path = write(tmp_path / "wells.txt", *series_record(distances)[:2], *series_record(distances)[2])
    assert measure.main(["series", str(path), "--from", "5e-9", "--each"]) == 0
    figures = series_figures(capsys.readouterr().out)
    assert figures["series_distance_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["well_i_n_5ns_mv"] == pytest.approx(distances[1], abs=0.02)
    assert figures["well_q_n_5ns_mv"] == pytest.approx(distances[3], abs=0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_series_takes_the_worst_file_and_time(tmp_path, capsys, order):
    small = series_record([1.0] * 4)
    large = series_record([1.0] * 4, settle_at=10e-9, early_mv=[1.0, 1.0, 6.0, 1.0])
    paths = [str(write(tmp_path / f"wells{k}.txt", record[0], record[1], *record[2]))
             for k, record in enumerate((small, large))]
    paths = [paths[k] for k in order]
    assert measure.main(["series", *paths, "--from", "12e-9"]) == 0
    assert series_figures(capsys.readouterr().out)["series_distance_mv"] == pytest.approx(1.0, abs=0.02)
    assert measure.main(["series", *paths, "--from", "2e-9", "12e-9"]) == 0
    assert series_figures(capsys.readouterr().out)["series_distance_mv"] == pytest.approx(6.0, abs=0.02)


def test_series_fails_on_missing_or_garbled_input(tmp_path):
    time, lo, nodes = series_record([1.0] * 4)
    path = write(tmp_path / "wells.txt", time, lo, *nodes)
    assert measure.main(["series", str(tmp_path / "absent.txt"), "--from", "5e-9"]) == 1
    assert measure.main(["series", str(path), str(tmp_path / "absent.txt"), "--from", "5e-9"]) == 1
    three = write(tmp_path / "three.txt", time, lo, *nodes[:3])
    assert measure.main(["series", str(three), "--from", "5e-9"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 5))
    assert measure.main(["series", str(garbled), "--from", "5e-9"]) == 1
    assert measure.main(["series", str(path), "--from", "30e-9"]) == 1


# frequency at a time

def test_frequency_before_a_time_and_at_the_end(tmp_path, capsys):
    time, signal = stepped([F_LO, F_LO / 2], cycles_each=80)
    middle = 80 / F_LO
    assert measure.frequency_before(time, signal, middle) == pytest.approx(F_LO, rel=1e-5)
    assert measure.frequency_before(time, signal, time[-1]) == pytest.approx(F_LO / 2, rel=1e-5)
    path = write(tmp_path / "lo.txt", time, signal, -signal)
    assert measure.main(["frequency", str(path), "--at", f"{middle:.6e}"]) == 0
    figures = series_figures(capsys.readouterr().out)
    assert figures[f"frequency_{1e9 * middle:.0f}ns_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-5)
    assert figures["frequency_end_mhz"] == pytest.approx(F_LO / 2e6, rel=1e-5)


def test_frequency_too_early_or_missing_fails(tmp_path):
    time, signal = stepped([F_LO])
    with pytest.raises(measure.MeasureError):
        measure.frequency_before(time, signal, 5e-9)
    assert measure.main(["frequency", str(tmp_path / "absent.txt"), "--at", "1e-8"]) == 1


# band code step

def settling(step_at, jump_hz, tau, length=400e-9, drift_hz=0.0, step=1e-12, start_hz=F_LO):
    """A tone at start_hz that jumps at step_at to within jump_hz of F_LO and closes the gap with
    time constant tau, on a common drift of drift_hz over the record."""
    time = np.arange(0.0, length, step)
    after = np.clip(time - step_at, 0.0, None)
    rate = np.where(time < step_at, start_hz, F_LO + jump_hz * np.exp(-after / tau)) + drift_hz * time / length
    return time, np.sin(2 * math.pi * np.cumsum(rate) * step)


def settled_after(jump_hz, tau, tolerance_hz):
    return tau * math.log(abs(jump_hz) / tolerance_hz)


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
@pytest.mark.parametrize("jump", [10e6, -10e6])
def test_step_settles_after_a_known_time(tau, jump):
    time, signal = settling(100e-9, jump, tau, start_hz=0.95 * F_LO)
    reference_time, reference = settling(100e-9, 0.0, tau)
    found = measure.step_settle(time, signal, reference_time, reference, 100e-9, 1e6)
    assert found == pytest.approx(settled_after(jump, tau, 1e6), abs=4e-9)


def test_step_drift_of_both_runs_drops_out():
    time, signal = settling(100e-9, 10e6, 30e-9, drift_hz=8e6, start_hz=0.95 * F_LO)
    reference_time, reference = settling(100e-9, 0.0, 30e-9, drift_hz=8e6)
    found = measure.step_settle(time, signal, reference_time, reference, 100e-9, 1e6)
    assert found == pytest.approx(settled_after(10e6, 30e-9, 1e6), abs=4e-9)


def test_step_not_settled_or_not_seen_fails():
    time, signal = settling(100e-9, 10e6, 200e-9, start_hz=0.95 * F_LO)
    reference_time, reference = settling(100e-9, 0.0, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_settle(time, signal, reference_time, reference, 100e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.step_settle(reference_time, reference, reference_time, reference, 100e-9, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.step_settle(time, signal, reference_time[:len(time) // 2], reference[:len(time) // 2], 100e-9, 1e6)


def test_step_command(tmp_path, capsys):
    time, signal = settling(100e-9, 10e6, 30e-9, start_hz=0.95 * F_LO)
    reference_time, reference = settling(100e-9, 0.0, 30e-9)
    step_file, final_file = write(tmp_path / "step.txt", time, signal), write(tmp_path / "final.txt", reference_time, reference)
    arguments = ["step", str(step_file), "--reference", str(final_file), "--at", "100e-9", "--tolerance", "1e6"]
    assert measure.main(arguments) == 0
    figures = series_figures(capsys.readouterr().out)
    assert figures["settle_ns"] == pytest.approx(1e9 * settled_after(10e6, 30e-9, 1e6), abs=4)
    assert figures["before_mhz"] == pytest.approx(0.95 * F_LO / 1e6, rel=1e-5)
    assert figures["final_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-5)
    assert measure.main(arguments[:3] + [str(tmp_path / "absent.txt")] + arguments[4:]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(step_file.read_text().replace("e-", "x-", 5))
    assert measure.main(["step", str(garbled), *arguments[2:]]) == 1
