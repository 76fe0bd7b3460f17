"""Figures of the LO waveforms that ngspice writes with wrdata.

Every function raises MeasureError when its input cannot give an honest figure,
so a bench never prints a zero in place of a failure.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path, columns, more=False):
    """Columns of a wrdata file (set wr_singlescale, set wr_vecnames), the first being time.
    With more, further columns may follow the named ones."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    data = np.array(rows)
    if len(rows) < 100 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not finite")
    # ngspice can write two samples at one time at a breakpoint: keep the later of an exact repeat
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time goes back")
    data = data[np.append(steps > 0, True)]
    if len(columns) != len(names) - 1 and not (more and len(columns) < len(names) - 1):
        raise MeasureError(f"{path}: {len(names) - 1} signal columns, expected {len(columns)}")
    return {"time": data[:, 0], **{name: data[:, index + 1] for index, name in enumerate(columns)}}


def crossings(time, signal, rising):
    """Times where the signal crosses zero in one direction, linearly interpolated."""
    before, after = signal[:-1], signal[1:]
    where = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[where] / (before[where] - after[where])
    return time[where] + share * (time[where + 1] - time[where])


def _last_cycles(time, signal, cycles, start):
    """The window of the last `cycles` whole periods of the signal after `start`, ending one
    period before the data does so that every crossing inside has a next crossing of its own."""
    edges = crossings(time, signal, rising=True)
    edges = edges[edges >= start]
    if len(edges) < cycles + 2:
        raise MeasureError(f"{len(edges)} rising crossings after {start:g} s, fewer than {cycles + 2}")
    return edges[-cycles - 2], edges[-2]


def delays(time, i, q, t_from, t_to):
    """Delay from each I crossing in [t_from, t_to) to the next Q crossing of the same direction,
    as an angle of the local I period. Returns (I crossing times, angles in degrees, rising flags)."""
    found = []
    for rising in (True, False):
        i_edges = crossings(time, i, rising)
        q_edges = crossings(time, q, rising)
        for k in range(len(i_edges) - 1):
            edge = i_edges[k]
            if not t_from <= edge < t_to:
                continue
            later = q_edges[q_edges > edge]
            period = i_edges[k + 1] - edge
            # a Q that has stopped gives no crossing: an angle past a period marks it unlocked
            angle = 360.0 * (later[0] - edge) / period if len(later) else math.inf
            found.append((edge, angle, rising))
    if not found:
        raise MeasureError(f"no I crossing between {t_from:g} and {t_to:g} s")
    found.sort()
    edges, angles, rising = map(np.array, zip(*found))
    return edges, angles, rising


def locked(angles):
    """I and Q share one frequency: every delay within a period and all within 90 degrees."""
    return bool(np.all(angles < 360.0) and np.ptp(angles) <= 90.0)


def separation(delay_deg):
    """The delay folded into 0 to 180 degrees, and the lead: +1 where I leads Q."""
    lead = 1 if delay_deg < 180.0 else -1
    return (delay_deg if lead > 0 else 360.0 - delay_deg), lead


def phase(time, i, q, cycles=16, start=0.0):
    """Signed error (separation minus 90 degrees), lead and frequency over the last cycles."""
    t_from, t_to = _last_cycles(time, i, cycles, start)
    _, angles, rising = delays(time, i, q, t_from, t_to)
    if rising.sum() != cycles or (~rising).sum() != cycles:
        raise MeasureError(f"{rising.sum()} rising and {(~rising).sum()} falling delays over {cycles} cycles")
    frequency_mhz = cycles / (t_to - t_from) / 1e6
    if not locked(angles):
        # quadrature is lost: the largest error a separation can have, and no sequence
        return {"signed_error_deg": 90.0, "lead": 0, "locked": 0, "frequency_mhz": frequency_mhz,
                "t_from": t_from, "t_to": t_to}
    kept, lead = separation(float(np.mean(angles)))
    return {"signed_error_deg": kept - 90.0, "lead": lead, "locked": 1, "frequency_mhz": frequency_mhz,
            "t_from": t_from, "t_to": t_to}


def worst_cycle_error(time, i, q, t_from, t_to):
    """Largest magnitude of the error of any single cycle (its rising and falling delays averaged)."""
    edges, angles, rising = delays(time, i, q, t_from, t_to)
    if np.any(angles >= 360.0):
        return 90.0
    worst, lead = 0.0, None
    for k in np.nonzero(rising)[0]:
        falling = np.nonzero(~rising[k:])[0]
        if not len(falling):
            break
        kept, this_lead = separation(0.5 * (angles[k] + angles[k + falling[0]]))
        if lead is not None and this_lead != lead:
            raise MeasureError(f"the sequence changes near {edges[k]:g} s")
        lead = this_lead
        worst = max(worst, abs(kept - 90.0))
    if lead is None:
        raise MeasureError("no whole cycle in the window")
    return worst


def swing(time, signals, t_from, t_to):
    """Half the peak-to-peak of each differential signal over the window, the smallest, in volts."""
    inside = (time >= t_from) & (time <= t_to)
    if inside.sum() < 20:
        raise MeasureError("fewer than 20 samples in the swing window")
    return min(0.5 * np.ptp(signal[inside]) for signal in signals)


def overdrive(time, lines, t_from, t_to):
    """Gate overdrive of each switch at its LO peak, the largest of v(gate) - v(source) - vth over
    the window, and the smallest of those over the lines, in volts."""
    inside = (time >= t_from) & (time <= t_to)
    if inside.sum() < 20:
        raise MeasureError("fewer than 20 samples in the overdrive window")
    return min(float(line[inside].max()) for line in lines)


def windowed_frequency(time, signal, window=8, t_from=0.0, t_to=math.inf):
    """Frequency over every run of `window` cycles between rising crossings in [t_from, t_to],
    and the middle of each run."""
    edges = crossings(time, signal, rising=True)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < window + 2:
        raise MeasureError(f"{len(edges)} rising crossings, too few for windows of {window} cycles")
    return window / (edges[window:] - edges[:-window]), 0.5 * (edges[window:] + edges[:-window])


def pushing(low_hz, high_hz, low_v, high_v):
    """Frequency change per volt of supply between two runs, in MHz/V, either sign."""
    if high_v <= low_v:
        raise MeasureError("the high supply must lie above the low one")
    return abs(high_hz - low_hz) / 1e6 / (high_v - low_v)


def hold(time, signal, reference_time, reference, ripple_v, t_from, t_to, window=8):
    """Peak-to-peak of the windowed frequency less that of a reference run, per volt of ripple,
    in MHz/V. The reference is the same deck with the ripple held, so what both runs share, such as
    the drift after start-up, drops out."""
    if ripple_v <= 0:
        raise MeasureError("the ripple must be positive")
    frequency, middle = windowed_frequency(time, signal, window, t_from, t_to)
    held, held_middle = windowed_frequency(reference_time, reference, window, t_from, t_to)
    # the two runs' windows fall a little apart, so the ends may overhang by part of a window
    overhang = window / np.mean(held)
    if middle[0] < held_middle[0] - overhang or middle[-1] > held_middle[-1] + overhang:
        raise MeasureError("the reference run does not span the measured windows")
    return np.ptp(frequency - np.interp(middle, held_middle, held)) / 1e6 / ripple_v


def reading(time, phase_p, phase_n, vdd, frequency_hz, scale_deg, t_to, cycles=64):
    """Test-mode reading in degrees, as the tester takes it: phase_p, phase_n and the vdd pin are
    each averaged over a whole number of LO cycles ending at t_to, and the difference of the pins
    over their summed drop below vdd is multiplied by the scale.

    The XOR's two load currents sum to its tail current, so the ratio holds whatever the tail
    current and the load resistance are."""
    if not np.isfinite(scale_deg) or scale_deg <= 0:
        raise MeasureError("the detector scale must be a positive number of degrees")
    t_from = t_to - cycles / frequency_hz
    if t_from < time[0] or t_to > time[-1]:
        raise MeasureError("the averaging window lies outside the run")
    grid = np.linspace(t_from, t_to, 20 * cycles + 1)
    p, n, supply = (np.trapezoid(np.interp(grid, time, pin), grid) / (t_to - t_from)
                    for pin in (phase_p, phase_n, vdd))
    drop = 2 * supply - p - n
    if drop < 0.01 * supply:
        raise MeasureError(f"the pins sit {1e3 * drop:.1f} mV below twice vdd in all: the detector is off")
    return scale_deg * (p - n) / drop


BAND_MHZ = (2400.0, 2483.5)


def band_margin(frequencies):
    """Margin in MHz by which the best code covers the band, from {code: (f at one end, f at the other)}.
    Returns the margin and each code's (lowest, highest) frequency."""
    if not frequencies:
        raise MeasureError("no code was measured")
    ranges = {code: (min(pair), max(pair)) for code, pair in sorted(frequencies.items())}
    margin = max(min(BAND_MHZ[0] - low, high - BAND_MHZ[1]) for low, high in ranges.values())
    return margin, ranges


def log_figures(path, pattern):
    """{match groups: value} of the lines 'name = number' in a log whose name matches the pattern."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        name, equals, value = line.partition(" = ")
        match = re.fullmatch(pattern, name.strip())
        if equals and match:
            try:
                found[match.groups()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: {line.strip()!r} holds no number") from None
    return found


def settle(time, i, q, error_limit_deg=3.0, swing_limit_v=0.3):
    """End of the last cycle in which the error exceeds its limit or the swing is short of its limit.
    Every cycle after it holds both. Raises where the last cycle itself fails."""
    edges = crossings(time, i, rising=True)
    # a cycle is judged only where the record runs a period past it, so that its q crossings,
    # up to a period late, fall inside whichever sequence the lo took
    while len(edges) >= 2 and edges[-1] + (edges[-1] - edges[-2]) > time[-1]:
        edges = edges[:-1]
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} rising crossings of I: the oscillator did not start")
    rising_q, falling_i, falling_q = crossings(time, q, True), crossings(time, i, False), crossings(time, q, False)
    failed_until = time[0]
    for start, stop in zip(edges[:-1], edges[1:]):
        period = stop - start
        inside = (time >= start) & (time <= stop)
        swing_v = min(0.5 * np.ptp(i[inside]), 0.5 * np.ptp(q[inside])) if inside.sum() > 2 else 0.0
        angles = []
        for edge, q_edges in ((start, rising_q), (falling_i[(falling_i > start) & (falling_i < stop)], falling_q)):
            for one in np.atleast_1d(edge)[:1]:
                later = q_edges[q_edges > one]
                if len(later) and later[0] - one < period:
                    angles.append(360.0 * (later[0] - one) / period)
        good = len(angles) == 2 and swing_v >= swing_limit_v
        if good:
            kept, _ = separation(float(np.mean(angles)))
            good = abs(kept - 90.0) <= error_limit_deg
        if not good:
            failed_until = stop
    if failed_until >= edges[-1]:
        raise MeasureError("the last cycle of the run is not yet within the limits")
    return failed_until


def lead_pin(volts, vdd):
    """The lead pin as +1 (high) or -1 (low); a level between the thirds of the supply is no answer."""
    if volts > 2 * vdd / 3:
        return 1
    if volts < vdd / 3:
        return -1
    raise MeasureError(f"the lead pin sits at {volts:.3f} V, neither high nor low")


def kick_decay(time, lo, ct_i, ct_q, at, settle=10e-9, span=10e-9):
    """Antiphase deviation of the centre taps, averaged over one LO period so that the LO and its
    second harmonic drop out, from settle to settle + span after a kick at `at`, against its peak
    in the first 3 ns after the kick. A decay under one is a stable low-frequency loop."""
    edges = crossings(time, lo, rising=True)
    before = edges[edges < at]
    if len(before) < 9:
        raise MeasureError(f"{len(before)} LO periods before the kick, fewer than 9")
    period = float(np.median(np.diff(before[-9:])))
    if time[-1] < at + settle + span:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {at + settle + span:g} s")
    step = period / 64
    grid = np.arange(at - 2 * period, at + settle + span, step)
    deviation = np.interp(grid, time, ct_i - ct_q)
    mean = np.convolve(deviation, np.ones(64) / 64, mode="valid")
    middle = grid[32:32 + len(mean)]
    reference = np.median(mean[middle < at])
    early = np.abs(mean[(middle >= at) & (middle <= at + 3e-9)] - reference)
    late = np.abs(mean[middle >= at + settle] - reference)
    if not len(early) or not len(late):
        raise MeasureError("no samples in the windows after the kick")
    if early.max() <= 0:
        raise MeasureError("the kick moved the taps by nothing")
    return float(late.max() / early.max()), float(early.max())


SERIES_NODES = ("well_i_p", "well_i_n", "well_q_p", "well_q_n")


def cycle_mean(time, lo, signal, t_from, cycles=4):
    """Mean of a signal over `cycles` whole LO periods from the first rising LO crossing at or after
    t_from, so that the swing at the LO and its harmonics drops out."""
    edges = crossings(time, lo, rising=True)
    edges = edges[edges >= t_from]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising LO crossings after {t_from:g} s, fewer than {cycles + 1}")
    start, stop = edges[0], edges[cycles]
    if start - t_from > 2 * (stop - start) / cycles:
        raise MeasureError(f"no LO crossing within two periods of {t_from:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def frequency_before(time, signal, at, cycles=40):
    """Frequency over the last `cycles` whole periods that end at or before `at`, in Hz."""
    edges = crossings(time, signal, rising=True)
    edges = edges[edges <= at]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings before {at:g} s, fewer than {cycles + 1}")
    if at - edges[-1] > 2 * (edges[-1] - edges[-2]):
        raise MeasureError(f"the signal stops crossing before {at:g} s")
    return cycles / (edges[-1] - edges[-cycles - 1])


def step_settle(time, signal, reference_time, reference, step_at, tolerance_hz, window=8, tail=20e-9):
    """Time from step_at until the windowed frequency stays within tolerance_hz of a reference run
    that started at the final code, in s. The reference is taken at the same times, so that the
    macro's own drift after its start drops out. The end of the last window outside the tolerance
    counts; the record must run on for `tail` after it, and some window after the step must lie
    outside, or the step was not seen."""
    if tolerance_hz <= 0:
        raise MeasureError("the tolerance must be positive")
    frequency, middle = windowed_frequency(time, signal, window, step_at)
    final, final_middle = windowed_frequency(reference_time, reference, window, step_at)
    overhang = window / np.mean(final)
    if middle[0] < final_middle[0] - overhang or middle[-1] > final_middle[-1] + overhang:
        raise MeasureError("the reference run does not span the stepped run after the step")
    error = frequency - np.interp(middle, final_middle, final)
    ends = middle + 0.5 * window / frequency
    outside = np.nonzero(np.abs(error) > tolerance_hz)[0]
    if not len(outside):
        raise MeasureError("no window after the step lies outside the tolerance: the step was not seen")
    last = ends[outside[-1]]
    if ends[-1] - last < tail:
        raise MeasureError(f"outside the tolerance until {last:g} s, less than {tail:g} s before the record ends, "
                           f"and {abs(error[-1]) / 1e6:.3g} MHz off in its last window")
    return last - step_at

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def transition(tune_v, frequency_mhz):
    """Tuning voltage where the frequency falls fastest, the middle of the varactor's C-V step:
    the largest central difference, refined by a parabola through it and its neighbours."""
    order = np.argsort(tune_v)
    tune_v, frequency_mhz = np.asarray(tune_v, float)[order], np.asarray(frequency_mhz, float)[order]
    if len(tune_v) < 5 or np.any(np.diff(tune_v) <= 0):
        raise MeasureError("a C-V sweep needs five or more distinct tuning voltages")
    slope = -np.gradient(frequency_mhz, tune_v)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise MeasureError("the frequency does not fall with vtune")
    if peak in (0, len(slope) - 1):
        return float(tune_v[peak])
    left, middle, right = slope[peak - 1:peak + 2]
    step = tune_v[peak + 1] - tune_v[peak]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return float(tune_v[peak] + shift * step)


def cv_points(path):
    """The 'cv VTUNE MHZ' lines of a log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    points = []
    for line in lines:
        if line.startswith("cv "):
            fields = line.split()
            try:
                points.append((float(fields[1]), float(fields[2])))
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: unreadable line {line!r}")
    if not points or not all(np.isfinite(points).ravel()):
        raise MeasureError(f"{path}: no usable cv lines")
    return np.array(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad_lo.measure")
    verbs = parser.add_subparsers(dest="verb", required=True)
    lo = verbs.add_parser("phase", help="file with time, I, Q: error, lead, swing and frequency")
    lo.add_argument("file")
    lo.add_argument("--cycles", type=int, default=16)
    lo.add_argument("--from", dest="start", type=float, default=0.0, help="first time to consider (s)")
    lo.add_argument("--worst-from", type=float, help="also the worst single cycle from this time (s)")
    ripple = verbs.add_parser("hold", help="files with time and one LO signal, with the ripple and held: "
                                           "windowed frequency difference per volt")
    ripple.add_argument("file")
    ripple.add_argument("--reference", required=True, help="the same run with the ripple held")
    ripple.add_argument("--figure", default="hold_mhz_per_v", help="name of the printed figure")
    ripple.add_argument("--ripple", type=float, required=True, help="peak-to-peak ripple (V)")
    ripple.add_argument("--from", dest="start", type=float, required=True)
    ripple.add_argument("--to", dest="stop", type=float, required=True)
    ripple.add_argument("--window", type=int, default=8)
    test = verbs.add_parser("reading", help="file with time, I, Q, phase_p, phase_n, vdd: test-mode reading against the direct error")
    test.add_argument("file")
    test.add_argument("--scale", type=float, required=True, help="detector scale (deg per unit of the pin ratio)")
    test.add_argument("--cycles", type=int, default=16)
    test.add_argument("--from", dest="start", type=float, default=0.0)
    tune = verbs.add_parser("band", help="log with frequency_code<C>_end<E>_mhz lines: band margin and code ranges")
    tune.add_argument("file")
    start = verbs.add_parser("settle", help="file with time, I, Q from the supply ramp: settling time")
    start.add_argument("file")
    start.add_argument("--error", type=float, default=3.0, help="error limit (deg)")
    start.add_argument("--swing", type=float, default=0.3, help="swing limit (V)")
    pin = verbs.add_parser("lead", help="file with time, I, Q (more may follow) and a log with lead_v: the pin against the sequence")
    pin.add_argument("file")
    pin.add_argument("--log", required=True)
    pin.add_argument("--vdd", type=float, required=True)
    pin.add_argument("--cycles", type=int, default=16)
    kick = verbs.add_parser("kick", help="file with time, LO, ct_i, ct_q around an antiphase kick of the taps: its decay")
    kick.add_argument("file")
    kick.add_argument("--at", type=float, required=True, help="time of the kick (s)")
    drive = verbs.add_parser("overdrive", help="file with time and each mixer line's gate overdrive: the smallest peak")
    drive.add_argument("file")
    drive.add_argument("--lines", type=int, default=4)
    drive.add_argument("--from", dest="start", type=float, required=True)
    drive.add_argument("--to", dest="stop", type=float, default=math.inf)
    push = verbs.add_parser("push", help="files with time and one LO signal at the nominal, low and high supply: "
                                          "frequencies and pushing")
    push.add_argument("nominal")
    push.add_argument("low")
    push.add_argument("high")
    push.add_argument("--low-v", type=float, required=True)
    push.add_argument("--high-v", type=float, required=True)
    push.add_argument("--cycles", type=int, default=40)
    push.add_argument("--from", dest="start", type=float, required=True)
    cv = verbs.add_parser("transition", help="log with 'cv VTUNE MHZ' lines: middle of the C-V step")
    cv.add_argument("file")
    series = verbs.add_parser("series", help="files with time, LO and each series node less its tank node: "
                                             "the nodes' mean distance over whole cycles from each time")
    series.add_argument("files", nargs="+")
    series.add_argument("--from", dest="starts", type=float, nargs="+", required=True)
    series.add_argument("--cycles", type=int, default=4)
    series.add_argument("--each", action="store_true", help="also each node's signed distance at each time")
    frequency = verbs.add_parser("frequency", help="file with time and one LO signal (more may follow): "
                                                   "frequency before each time and at the end")
    frequency.add_argument("file")
    frequency.add_argument("--at", type=float, nargs="+", required=True)
    frequency.add_argument("--cycles", type=int, default=40)
    step = verbs.add_parser("step", help="file with time and one LO signal across a band code step, and a run "
                                         "at the final code: settling time of the frequency")
    step.add_argument("file")
    step.add_argument("--reference", required=True, help="the same deck started at the final code")
    step.add_argument("--at", type=float, required=True, help="time of the step (s)")
    step.add_argument("--tolerance", type=float, required=True, help="settled within this many Hz")
    step.add_argument("--cycles", type=int, default=40, help="cycles of the printed frequencies")
    arguments = parser.parse_args(argv)

    try:
        if arguments.verb == "phase":
            data = load(arguments.file, ["i", "q"])
            found = phase(data["time"], data["i"], data["q"], arguments.cycles, arguments.start)
            figures = {"error_deg": abs(found["signed_error_deg"]), "signed_error_deg": found["signed_error_deg"],
                       "lead": found["lead"], "locked": found["locked"], "frequency_mhz": found["frequency_mhz"],
                       "swing_mv": 1e3 * swing(data["time"], [data["i"], data["q"]], found["t_from"], found["t_to"])}
            if arguments.worst_from is not None:
                figures["worst_cycle_error_deg"] = worst_cycle_error(data["time"], data["i"], data["q"],
                                                                     arguments.worst_from, found["t_to"])
        elif arguments.verb == "hold":
            data, held = load(arguments.file, ["lo"]), load(arguments.reference, ["lo"])
            figures = {arguments.figure: hold(data["time"], data["lo"], held["time"], held["lo"], arguments.ripple,
                                              arguments.start, arguments.stop, arguments.window)}
        elif arguments.verb == "push":
            found = {}
            for name in ("nominal", "low", "high"):
                data = load(getattr(arguments, name), ["lo"])
                frequency, _ = windowed_frequency(data["time"], data["lo"], arguments.cycles, arguments.start)
                found[name] = frequency[0]
            figures = {"nominal_frequency_mhz": found["nominal"] / 1e6, "low_supply_frequency_mhz": found["low"] / 1e6,
                       "high_supply_frequency_mhz": found["high"] / 1e6,
                       "pushing_mhz_per_v": pushing(found["low"], found["high"], arguments.low_v, arguments.high_v)}
        elif arguments.verb == "band":
            points = log_figures(arguments.file, r"frequency_code(\d)_end(\d)_mhz")
            codes = sorted({int(code) for code, _ in points})
            if len(points) != 2 * len(codes) or len(codes) != 4:
                raise MeasureError(f"{len(points)} tune points, expected both ends of 4 codes")
            margin, ranges = band_margin({code: (points[(str(code), "0")], points[(str(code), "1")]) for code in codes})
            figures = {"band_margin_mhz": margin}
            for code, (low, high) in ranges.items():
                figures[f"code{code}_low_mhz"], figures[f"code{code}_high_mhz"] = low, high
            steps = [ranges[code][1] / ranges[code + 1][1] - 1 for code in codes[:-1]]
            figures["largest_step_pct"] = 100 * max(abs(step) for step in steps)
        elif arguments.verb == "series":
            figures, worst = {}, 0.0
            for path in arguments.files:
                data = load(path, ["lo", *SERIES_NODES])
                for start in arguments.starts:
                    for node in SERIES_NODES:
                        distance = cycle_mean(data["time"], data["lo"], data[node], start, arguments.cycles)
                        worst = max(worst, abs(distance))
                        if arguments.each:
                            figures[f"{node}_{1e9 * start:.0f}ns_mv"] = 1e3 * distance
            figures["series_distance_mv"] = 1e3 * worst
        elif arguments.verb == "frequency":
            data = load(arguments.file, ["lo"], more=True)
            figures = {f"frequency_{1e9 * at:.0f}ns_mhz": frequency_before(data["time"], data["lo"], at,
                                                                          arguments.cycles) / 1e6
                       for at in arguments.at}
            figures["frequency_end_mhz"] = frequency_before(data["time"], data["lo"], data["time"][-1],
                                                            arguments.cycles) / 1e6
        elif arguments.verb == "step":
            data, final = load(arguments.file, ["lo"]), load(arguments.reference, ["lo"])
            settled = step_settle(data["time"], data["lo"], final["time"], final["lo"], arguments.at,
                                  arguments.tolerance)
            figures = {"before_mhz": frequency_before(data["time"], data["lo"], arguments.at, arguments.cycles) / 1e6,
                       "end_mhz": frequency_before(data["time"], data["lo"], data["time"][-1], arguments.cycles) / 1e6,
                       "final_mhz": frequency_before(final["time"], final["lo"], final["time"][-1], arguments.cycles) / 1e6,
                       "settle_ns": 1e9 * settled}
        elif arguments.verb == "transition":
            points = cv_points(arguments.file)
            figures = {"transition_vtune_v": transition(points[:, 0], points[:, 1])}
        elif arguments.verb == "overdrive":
            names = [f"line{index}" for index in range(arguments.lines)]
            data = load(arguments.file, names)
            figures = {"switch_overdrive_v": overdrive(data["time"], [data[name] for name in names],
                                                       arguments.start, arguments.stop)}
        elif arguments.verb == "kick":
            data = load(arguments.file, ["lo", "ct_i", "ct_q"])
            decay, peak = kick_decay(data["time"], data["lo"], data["ct_i"], data["ct_q"], arguments.at)
            figures = {"kick_decay": decay, "kick_peak_mv": 1e3 * peak}
        elif arguments.verb == "settle":
            data = load(arguments.file, ["i", "q"])
            figures = {"settle_ns": 1e9 * settle(data["time"], data["i"], data["q"], arguments.error, arguments.swing)}
        elif arguments.verb == "lead":
            data = load(arguments.file, ["i", "q"], more=True)
            sequence = phase(data["time"], data["i"], data["q"], arguments.cycles)["lead"]
            levels = log_figures(arguments.log, r"(lead_v)")
            if not levels:
                raise MeasureError(f"{arguments.log}: no lead_v")
            pin = lead_pin(levels[("lead_v",)], arguments.vdd)
            figures = {"lead_pin": pin, "lead_sequence": sequence, "lead_agrees": int(pin == sequence)}
        else:
            data = load(arguments.file, ["i", "q", "phase_p", "phase_n", "vdd"], more=True)
            found = phase(data["time"], data["i"], data["q"], arguments.cycles, arguments.start)
            value = reading(data["time"], data["phase_p"], data["phase_n"], data["vdd"],
                            1e6 * found["frequency_mhz"], arguments.scale, found["t_to"])
            figures = {"reading_deg": value, "signed_error_deg": found["signed_error_deg"],
                       "reading_error_deg": value - found["signed_error_deg"],
                       "agreement_deg": abs(value - found["signed_error_deg"]), "lead_measured": found["lead"]}
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
