"""Draws the datasheet's curves (doc/*.png) from the run folders of a sign-off run and of the
model's records.

    python3 doc/plots.py [build/signoff/quad_lo] [build/records/model] [FIGURE ...]

FIGURE names one PNG without its suffix (ldo_loop, hold, ...); without any, every one is drawn.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quad_lo import measure, stability  # noqa: E402

runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/quad_lo") / "spec"
records = Path(sys.argv[2] if len(sys.argv) > 2 else "build/records/model") / "spec" / "model_record"
out = Path(__file__).parent
corners = ["slow_cold", "typical", "fast_hot"]
colours = {"slow_cold": "tab:blue", "typical": "tab:green", "fast_hot": "tab:red"}


def log_lines(path, pattern):
    return [match.groups() for match in map(re.compile(pattern).match, path.read_text().splitlines()) if match]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)


def record(corner):
    return json.loads((records / corner / "record.json").read_text())


# tuning: the model's curve for every code, the tune bench's ends as points
def tuning():
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axes, corner in zip(panels, corners):
        points = {(int(c), int(e)): float(f) for c, e, f in
                  log_lines(runs / "tune" / corner / "run.log", r"frequency_code(\d)_end(\d)_mhz = (\S+)")}
        for code, curve in record(corner)["tuning"].items():
            curve = np.array(curve)
            axes.plot(curve[:, 0], curve[:, 1], color=colours[corner])
            axes.annotate(code, (curve[0, 0], curve[0, 1]), fontsize=7, ha="right")
            axes.plot([0.2, 1.4], [points[int(code), 0], points[int(code), 1]], "o", ms=3, color="k")
        axes.axhspan(2400, 2483.5, color="0.85")
        axes.set(xlabel="vtune (V)", title=corner)
    panels[0].set(ylabel="frequency (MHz)")
    panels[0].plot([], [], "o", ms=3, color="k", label="tune bench")
    panels[0].plot([], [], color="0.3", label="model")
    panels[0].legend(fontsize=7)
    save(figure, "tuning.png")


# phase error against the tank offset
def offset():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        curve = np.array(record(corner)["offset"])
        axes.plot(100 * curve[:, 0], curve[:, 1], color=colours[corner], label=f"model, {corner}")
    offset = log_lines(runs / "phase" / "typical_skew_0.002" / "post.log", r"error_deg = (\S+)")
    axes.plot([0.2], [float(offset[-1][0])], "o", color="k", label="phase bench, typical")
    axes.axhline(3, color="0.5", lw=0.8)
    axes.set(xlabel="I tank capacitance above Q (%)", ylabel="phase error (deg)", title="phase error against tank offset")
    axes.legend(fontsize=8)
    save(figure, "offset.png")


# phase noise estimate
def phase_noise():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        curve = np.array(record(corner)["phase_noise"])
        axes.semilogx(curve[:, 0], curve[:, 1], color=colours[corner], label=corner)
    axes.axhline(-110, color="0.5", lw=0.8)
    axes.set(xlabel="offset (Hz)", ylabel="dBc/Hz",
             title="phase-noise estimate (Leeson, .noise at the operating point)")
    axes.legend(fontsize=8)
    save(figure, "phase_noise.png")


# frequency against supply, the model and the push bench; the bench's points from its waveforms,
# counted as its post step counts them, since its printed figures keep six digits
def pushing():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        curve = np.array(record(corner)["supply"])
        axes.plot(curve[:, 0], 1e3 * (curve[:, 1] - np.interp(1.8, curve[:, 0], curve[:, 1])),
                  color=colours[corner], label=f"model, {corner}")
        push = {}
        for volts in ("1.8", "1.62", "1.98"):
            wave = measure.load(runs / "push" / corner / f"push_{volts}", ["lo"])
            push[volts] = measure.windowed_frequency(wave["time"], wave["lo"], 40, 30e-9)[0][0]
        axes.plot([1.62, 1.98], [1e-3 * (push["1.62"] - push["1.8"]), 1e-3 * (push["1.98"] - push["1.8"])], "o", ms=4,
                  color=colours[corner], mec="k")
    axes.set(xlabel="vdd (V)", ylabel="frequency change (kHz)",
             title="pushing: model lines, push bench points (against 1.8 V)")
    axes.legend(fontsize=8)
    save(figure, "pushing.png")


# small-signal tank frequency against vtune
def varactor_cv():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        points = np.array(log_lines(runs / "varactor_cv" / corner / "run.log", r"cv (\S+) (\S+)"), float)
        axes.plot(points[:, 0], points[:, 1], color=colours[corner], label=corner)
    axes.axvspan(0.2, 1.4, color="0.9")
    axes.set(xlabel="vtune (V)", ylabel="small-signal resonance (MHz)", title="varactor_cv: code 0")
    axes.legend(fontsize=8)
    save(figure, "varactor_cv.png")


# lo at the mixer inputs
def lo():
    data = np.loadtxt(runs / "phase" / "typical" / "lo.txt", skiprows=1)
    keep = data[:, 0] > data[-1, 0] - 2e-9
    figure, axes = plt.subplots(figsize=(6, 3.0))
    axes.plot(1e9 * data[keep, 0], data[keep, 1], label="lo_i_p - lo_i_n")
    axes.plot(1e9 * data[keep, 0], data[keep, 2], label="lo_q_p - lo_q_n")
    axes.set(xlabel="time (ns)", ylabel="V", title="phase: mixer inputs at typical")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, "lo.png")


# regulator return ratio at full load, each corner and the slow transistors at the top of the supply
def ldo_loop():
    cases = [(corner, f"{corner}_load_1", colours[corner], "-") for corner in corners]
    cases.append(("slow_cold, 1.98 V", "slow_cold_load_1_temp_-40_vdd_1.98", colours["slow_cold"], "--"))
    figure, (magnitude, angle) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for label, folder, colour, style in cases:
        frequency, voltage_ratio, current_ratio = stability.load(runs / "ldo_loop" / folder / "ldo_loop.txt", ratios=2)
        gain = stability.return_ratio(voltage_ratio, current_ratio)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, label=label)
        angle.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=colour)
    magnitude.axhline(0, color="0.5", lw=0.8)
    magnitude.set(ylabel="loop gain (dB)", title="ldo_loop: full load, cores and buffers")
    angle.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    magnitude.legend(fontsize=8)
    save(figure, "ldo_loop.png")


# windowed frequency under the cpu ripple, less the held run of the same deck
def hold():
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        ripple = measure.load(runs / "lo" / corner / "lo_i.txt", ["lo"])
        held = measure.load(runs / "lo" / corner / "lo_i_held.txt", ["lo"])
        frequency, middle = measure.windowed_frequency(ripple["time"], ripple["lo"], 8, 59e-9, 123.5e-9)
        reference, reference_middle = measure.windowed_frequency(held["time"], held["lo"], 8, 59e-9, 123.5e-9)
        difference = (frequency - np.interp(middle, reference_middle, reference)) / 1e6
        axes.plot(1e9 * middle, difference, color=colours[corner], label=corner)
    for edge in (61.25, 92.5):
        axes.axvline(edge + 0.5, color="0.7", lw=0.8)
    axes.set(xlabel="time (ns)", ylabel="frequency change (MHz)",
             title="lo: 8-cycle frequency under the cpu ripple, less the held run")
    axes.legend(fontsize=8)
    save(figure, "hold.png")


figures = {"tuning": tuning, "offset": offset, "phase_noise": phase_noise, "pushing": pushing,
           "varactor_cv": varactor_cv, "lo": lo, "ldo_loop": ldo_loop, "hold": hold}
unknown = [name for name in sys.argv[3:] if name not in figures]
if unknown:
    sys.exit(f"no such figure: {', '.join(unknown)}")
for name in sys.argv[3:] or figures:
    figures[name]()
