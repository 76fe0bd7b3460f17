"""quad_lo model: frequency, phase error, pushing and a Leeson phase-noise estimate.

The tank is the inductor model beside the capacitance that the core shows at the amplitude
where its conductance cancels the tank's loss (a describing function, from runs of the macro
with its tanks driven by sines and the varactors' bias settled). Every parameter comes from
simulations of the listed cells at the corner that signoff names; none is typed in here.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quad_lo import measure, netlist

BOLTZMANN = 1.380649e-23
STEP = 4e-12
ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"


class ModelError(Exception):
    pass


# tank

@dataclass
class Inductor:
    r: float
    l: float
    c: float


def inductor_from_ac(f_low, z_low, f_high, y_high):
    """Series resistance and differential inductance from the impedance well below resonance,
    winding capacitance from what the admittance near the band holds beyond them."""
    r = z_low.real
    l = z_low.imag / (2 * math.pi * f_low)
    w = 2 * math.pi * f_high
    c = (y_high - 1 / complex(r, w * l)).imag / w
    if not (r > 0 and l > 0 and c >= 0):
        raise ModelError(f"inductor R {r:g}, L {l:g}, C {c:g} is not a lossy inductor")
    return Inductor(r, l, c)


def inductor_admittance(inductor, f):
    w = 2 * math.pi * f
    return 1 / complex(inductor.r, w * inductor.l) + 1j * w * inductor.c


def resonance(inductor, c_core):
    """Frequency where the series-lossy inductor resonates with the winding and core capacitance:
    w^2 = 1/(L C) - (R/L)^2."""
    c = c_core + inductor.c
    w2 = 1 / (inductor.l * c) - (inductor.r / inductor.l) ** 2
    if w2 <= 0:
        raise ModelError("the tank is overdamped")
    return math.sqrt(w2) / (2 * math.pi)


# core

def last_periods(time, f, most=10):
    """The samples of the last whole drive periods of a record, up to `most` and at least 4."""
    period = 1 / f
    cycles = math.floor((time[-1] - time[0]) / period)
    if cycles < 4:
        raise ModelError(f"{cycles} drive periods in the record, fewer than 4")
    return time >= time[-1] - min(cycles, most) * period


def fundamental(time, signal, f):
    """Complex amplitude X of the component Re(X exp(jwt)), over whole periods ending with the data."""
    inside = last_periods(time, f)
    t, x = time[inside], signal[inside]
    return 2 / (t[-1] - t[0]) * np.trapezoid(x * np.exp(-2j * math.pi * f * t), t)


def period_mean(time, signal, f):
    """Mean over the same whole periods as the fundamental, so that the drive and its harmonics
    drop out."""
    inside = last_periods(time, f)
    t, x = time[inside], signal[inside]
    return np.trapezoid(x, t) / (t[-1] - t[0])


def core_admittance(volts, amps, inductor, f):
    """What the core adds to the inductor, seen by a drive whose source current is amps
    (ngspice's sign: into the positive terminal)."""
    return -amps / volts - inductor_admittance(inductor, f)


def balance(amplitudes, conductances):
    """Amplitude where the tank's net conductance crosses zero, by linear interpolation between
    the bracketing drives; the core's conductance rises with amplitude as its pairs limit."""
    order = np.argsort(amplitudes)
    a, g = np.asarray(amplitudes)[order], np.asarray(conductances)[order]
    for k in range(len(a) - 1):
        if g[k] <= 0 <= g[k + 1]:
            return a[k] + (a[k + 1] - a[k]) * (-g[k]) / (g[k + 1] - g[k])
    raise ModelError(f"no zero of the net conductance between {a[0]:g} and {a[-1]:g} V")


# phase error

def phase_error_deg(f, delta_c, slope):
    """Deviation from quadrature that a tank offset delta_c needs: the coupling must make up a
    susceptance w delta_c between the tanks, and gives slope siemens of it per radian."""
    if slope == 0:
        raise ModelError("the coupling gives no susceptance against phase")
    return math.degrees(2 * math.pi * f * delta_c / abs(slope))


def injection_ratio(g_loss, slope):
    """Coupling current against the tank's own, m: a phase step moves each tank's susceptance by
    m g_loss per radian and the two apart by twice that."""
    return abs(slope) / (2 * g_loss)


# pushing

def pushing_mhz_per_v(f, c_tank, dc_dv):
    """df/dV = -(f/2C) dC/dV."""
    return abs(f / (2 * c_tank) * dc_dv) / 1e6


# phase noise

def leeson_dbc(offset, f, amplitude, c_tank, g_loss, noise, temp_c):
    """Leeson: L = (2 F k T / Ps) (1 + (f0 / (2 Q df))^2), with Ps = A^2 g / 2 the power lost in
    the tank, Q = w C / g, and F the short-circuit noise current density of the running tank
    against 4 k T g, all differential."""
    kt = BOLTZMANN * (temp_c + 273.15)
    q = 2 * math.pi * f * c_tank / g_loss
    power = amplitude ** 2 * g_loss / 2
    factor = noise / (4 * kt * g_loss)
    return 10 * math.log10(2 * factor * kt / power * (1 + (f / (2 * q * offset)) ** 2)), factor, q, power


# time step

def trapezoidal_frequency(f, step):
    """Frequency at which the trapezoidal rule at a fixed step makes every reactance act while the
    waveforms run at f: j w becomes j tan(w h / 2) 2 / h. A drive at f therefore meets the circuit
    at this frequency, and a free-running tank that runs at f in the simulation resonates here."""
    if not 0 < f * step < 1 / 8:
        raise ModelError(f"a step of {step:g} s gives fewer than 8 points a period at {f:g} Hz")
    return math.tan(math.pi * f * step) / (math.pi * step)


def effective_step(time):
    """The step that gives a record of uneven steps its phase error under the trapezoidal rule:
    the error of a step grows with its cube, so h^2 = sum(h^3) / sum(h)."""
    steps = np.diff(time)
    if len(steps) < 1 or np.any(steps <= 0):
        raise ModelError("the record's time does not advance")
    return math.sqrt(np.sum(steps ** 3) / np.sum(steps))


def settled_frequency(time, signal, cycles):
    """Frequency over the last `cycles` whole periods of a free-running record and over the
    `cycles` before them, each corrected for the trapezoidal rule at the record's own step there;
    both, and the bounds of the last window."""
    if not np.all(np.isfinite(signal)):
        raise ModelError("the record holds a value that is not finite")
    edges = measure.crossings(time, signal, rising=True)
    if len(edges) < 2 * cycles + 1:
        raise ModelError(f"{len(edges)} rising crossings, fewer than {2 * cycles + 1} for two windows")
    periods = np.diff(edges[-2 * cycles - 1:])
    if np.ptp(periods) > 0.1 * np.median(periods):
        raise ModelError("the periods of the two windows differ by more than 10%: a crossing is missing or extra")
    found = []
    for first, last in ((edges[-cycles - 1], edges[-1]), (edges[-2 * cycles - 1], edges[-cycles - 1])):
        inside = (time >= first) & (time <= last)
        found.append(trapezoidal_frequency(cycles / (last - first), effective_step(time[inside])))
    return found[0], found[1], edges[-cycles - 1], edges[-1]


def drift_pct(late, early):
    """How far the frequency still moves from one window to the next, against the later one."""
    if not late > 0 or not early > 0:
        raise ModelError("a window's frequency is not positive")
    return 100 * abs(late - early) / late


# simulation

@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError("not set: " + ", ".join(missing))
        corner = cls(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        return corner


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(log, names):
    """The 'name = value' lines that ngspice's print writes for each of names, every one present
    and finite. The decks print at 15 digits (numdgt), since echo's $& keeps 6, too few for the
    differences that pushing takes."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no figure " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ModelError("not finite: " + ", ".join(bad))
    return found


def ngspice(folder, name, deck, timeout=900):
    """Runs deck as folder/name.sp in batch, its log beside it; the log's text. Any error line,
    an aborted simulation or a non-zero exit fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*simulation\(s\) aborted)", line)]
    if done.returncode != 0 or errors:
        raise ModelError(f"{path}: ngspice failed: " + (errors[0].strip() if errors else f"exit {done.returncode}"))
    return log


def spice(corner, name, body, params, control):
    """Runs one deck in the corner's folder through its header and netlist; the log's text."""
    lines = [f"* model {name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += [f".include {TB / body}", ".control", "set num_threads=1", "set numdgt=15", *control, ".endc", ".end", ""]
    return ngspice(corner.folder, name, "\n".join(lines))


def tank_run(corner, f_high):
    control = []
    for key, f in (("low", 10e6), ("high", f_high)):
        control += [f"ac lin 1 {f:g} {f:g}", "let y = -i(vp)/(v(p) - v(n))",
                    f"let {key}_re = real(y)", f"let {key}_im = imag(y)",
                    f"print {key}_re", f"print {key}_im"]
    found = figures(spice(corner, "tank", "model_tank.spice", {}, control),
                    ["low_re", "low_im", "high_re", "high_im"])
    return inductor_from_ac(10e6, 1 / complex(found["low_re"], found["low_im"]),
                            f_high, complex(found["high_re"], found["high_im"]))


def small_signal_run(corner, supplies, f):
    """I tank's admittance at the operating point, Q tank shorted, at each supply."""
    control = []
    for k, supply in enumerate(supplies):
        control += [f"alterparam supply = {supply:.6g}", "reset", "op", f"let vreg{k} = v(xdut.vreg)",
                    f"print vreg{k}", f"ac lin 1 {f:g} {f:g}",
                    "let y = -i(vtest_i)", f"let re{k} = real(y)", f"let im{k} = imag(y)",
                    f"print re{k}", f"print im{k}", "destroy all"]
    names = [f"{kind}{k}" for k in range(len(supplies)) for kind in ("re", "im", "vreg")]
    found = figures(spice(corner, "small_signal", "model_small_signal.spice", {"supply": supplies[0]}, control), names)
    return [(complex(found[f"re{k}"], found[f"im{k}"]), found[f"vreg{k}"]) for k in range(len(supplies))]


def release_times(f, q_phase, after):
    """First peaks of the I and Q drives at or after `after`. I's sine peaks a quarter period
    from zero and every half period on, and Q's source is delayed by -q_phase/360 of a period."""
    half = 0.5 / f
    release_i = 0.25 / f + math.ceil((after - 0.25 / f) / half) * half
    return release_i, release_i - q_phase / 360 / f


# the varactors' series nodes and tune nodes, and the dc level that each settles to
BIAS_NODES = {"well_i_p": "xdut.tank_i_p", "well_i_n": "xdut.tank_i_n", "well_q_p": "xdut.tank_q_p",
              "well_q_n": "xdut.tank_q_n", "tune_i": "vtune_source", "tune_q": "vtune_source"}


def drive_run(corner, name, f, amplitude, q_phase, alter=None, settle=50e-9, cycles=10):
    """Admittance that each drive sees, core and inductor, with both tanks driven by sines of the
    given amplitude, Q at q_phase degrees from I, over the cycles after the varactors' bias is
    released from its speed-up (tb/model_drive.spice); and the largest distance of a series node
    from its tank node or of a tune node from vtune over those cycles."""
    release_i, release_q = release_times(f, q_phase, settle)
    stop = max(release_i, release_q) + (cycles + 2) / f
    saved = " ".join(sorted({*(f"v(xdut.xcore.{node})" for node in BIAS_NODES),
                             *(f"v({level})" for level in BIAS_NODES.values())}))
    offsets = " ".join(f"v(xdut.xcore.{node})-v({level})" for node, level in BIAS_NODES.items())
    control = [f"alterparam {key} = {value:g}" for key, value in (alter or {}).items()]
    control += ["reset"] if alter else []
    control += [f"save {saved} i(vdrive_i) i(vdrive_q)",
                f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
                f"linearize {saved} i(vdrive_i) i(vdrive_q)",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                f"wrdata {name}.txt v(xdut.tank_i_p)-v(xdut.tank_i_n) i(vdrive_i) v(xdut.tank_q_p)-v(xdut.tank_q_n) "
                f"i(vdrive_q) {offsets}"]
    values = {"supply": corner.vdd, "drive": amplitude, "fdrive": f, "qphase": q_phase,
              "release_i": release_i, "release_q": release_q}
    spice(corner, name, "model_drive.spice", values, control)
    data = measure.load(corner.folder / f"{name}.txt", ["vi", "ii", "vq", "iq", *BIAS_NODES])
    found = {tank: fundamental(data["time"], data["i" + tank], f) / fundamental(data["time"], data["v" + tank], f) * -1
             for tank in ("i", "q")}
    found["bias_offset"] = bias_offset(data, f)
    return found


def bias_offset(data, f):
    """Largest distance over the last drive periods of a series node from its tank node or of a
    tune node from vtune, either sign, from a record holding each of BIAS_NODES as that distance."""
    missing = [node for node in BIAS_NODES if node not in data]
    if missing:
        raise ModelError("no record of " + ", ".join(missing))
    offsets = [abs(period_mean(data["time"], data[node], f)) for node in BIAS_NODES]
    if not all(math.isfinite(offset) for offset in offsets):
        raise ModelError("a bias node's mean is not finite")
    return max(offsets)


def noise_run(corner, f):
    """Short-circuit noise current density of the I tank, both tanks shorted at the operating
    point, in A^2/Hz, and the contribution of each resistor."""
    control = [f"noise v(noise_out) vtest_i lin 1 {f:g} {f:g} 1", "setplot noise1", "print all"]
    log = spice(corner, "noise", "model_small_signal.spice", {"supply": corner.vdd}, control)
    if "Using SPARSE" not in log:
        raise ModelError("the noise run did not use the sparse solver")
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(onoise\S*) = (\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "onoise_spectrum" not in values:
        raise ModelError("the noise run printed no onoise_spectrum")
    bad = [name for name, value in values.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise ModelError("noise that is negative or not finite: " + ", ".join(bad[:3]))
    return values


def transistor_run(corner, stop=160e-9, cycles=48):
    """The whole macro free-running from its kick at the corner's code and vtune, run on until the
    varactors' series and tune nodes have settled: the frequency over the last cycles, that over
    the cycles before them, and the swing."""
    control = ["save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)",
               f"tran {STEP:g} {stop:g} 0 {STEP:g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "wrdata transistor.txt v(xdut.tank_i_p)-v(xdut.tank_i_n) v(xdut.tank_q_p)-v(xdut.tank_q_n)"]
    spice(corner, "transistor", "model_transistor.spice", {"supply": corner.vdd}, control)
    data = measure.load(corner.folder / "transistor.txt", ["i", "q"])
    try:
        late, early, t_from, t_to = settled_frequency(data["time"], data["i"], cycles)
        amplitude = measure.swing(data["time"], [data["i"]], t_from, t_to)
        locked = measure.phase(data["time"], data["i"], data["q"], cycles)["locked"]
    except (ModelError, measure.MeasureError) as error:
        raise ModelError(f"transistor run: {error}") from None
    if not locked:
        raise ModelError("transistor run: I and Q do not share one frequency")
    return late, early, amplitude


# the model at one corner

def resistor_noise_check(noise, inductor, f, temp_c):
    """Every resistor of the kit and the inductor's series resistance must make thermal noise;
    the inductor's must match 4 k T Re(Y_L) within 10%."""
    thermal = {name: value for name, value in noise.items() if name.startswith("onoise_r.") and name.endswith("_thermal")}
    if not thermal:
        raise ModelError("the noise run lists no resistor")
    silent = [name for name, value in thermal.items() if value <= 0]
    if silent:
        raise ModelError("resistors silent in .noise: " + ", ".join(silent[:3]))
    series = [value ** 2 for name, value in thermal.items() if ".xtank_i.r" in name]
    if len(series) != 2:
        raise ModelError(f"{len(series)} series resistors of the I inductor in the noise run, expected 2")
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * inductor_admittance(inductor, f).real
    ratio = sum(series) / expected
    if not 0.9 < ratio < 1.1:
        raise ModelError(f"the inductor's noise is {ratio:.3f} of 4kT Re(Y_L)")
    return ratio


# the tank nodes among qvco_core's ports: i_p, i_n, q_p, q_n
TANK_PORTS = (8, 9, 11, 12)


def bias_resistors(text):
    """The series nodes' bias resistors in the core's netlist: kit resistors across a MIM with one
    end on a tank node. Exactly four."""
    try:
        ports, elements = netlist.subckt(text, "qvco_core")
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from None
    if len(ports) != 14:
        raise ModelError(f"qvco_core has {len(ports)} ports, expected 14")
    tanks = {ports[k] for k in TANK_PORTS}
    mims = [set(nodes) for _, nodes, model in elements if "__cap_mim" in model and len(set(nodes)) == 2]
    found = [name for name, nodes, model in elements
             if "__res_" in model and set(nodes[:2]) in mims and set(nodes[:2]) & tanks]
    if len(found) != 4:
        raise ModelError(f"{len(found)} resistors across a MIM from a tank node in qvco_core, expected 4")
    return found


def noise_share(noise, instances, path="xdut.xcore"):
    """Share of the noise run's output density that the instances make. Each must be listed with
    thermal noise."""
    total = noise.get("onoise_spectrum", 0.0)
    if not total > 0:
        raise ModelError("the noise run gave no output density")
    power = 0.0
    for instance in instances:
        base = f"onoise_r.{path}.{instance.lower()}"
        parts = {name: value for name, value in noise.items()
                 if name.startswith((base + ".", base + "_")) and name.endswith(("_thermal", "_1overf"))}
        if not any(name.endswith("_thermal") and value > 0 for name, value in parts.items()):
            raise ModelError(f"{instance} makes no thermal noise in the noise run")
        power += sum(value ** 2 for value in parts.values())
    return power / total ** 2


def find_balance(corner, f, inductor, start, step, label, alter=None, tries=6):
    """Drives up and down from start until the net conductance changes sign; the amplitude, and
    the drives made on the way as (amplitude, core admittance of I and Q)."""
    runs = {}

    def net(amplitude):
        if amplitude not in runs:
            runs[amplitude] = drive_run(corner, f"{label}_{len(runs)}", f, amplitude, -90.0, alter)
        y = runs[amplitude]
        return 0.5 * (y["i"] + y["q"]).real

    low, high = start - step / 2, start + step / 2
    for _ in range(tries):
        g_low, g_high = net(low), net(high)
        if g_low <= 0 <= g_high:
            break
        if g_low > 0:
            low, high = max(low - step, 0.05), low
        else:
            low, high = high, high + step
    else:
        raise ModelError(f"no balance amplitude found from {start:g} V in {tries} steps")
    amplitudes = sorted(runs)
    return balance(amplitudes, [net(a) for a in amplitudes]), runs


def core_at(runs, amplitude, inductor, f):
    """Core admittance, the mean of I and Q, interpolated to the amplitude."""
    amplitudes = sorted(runs)
    ys = [0.5 * (runs[a]["i"] + runs[a]["q"]) - inductor_admittance(inductor, f) for a in amplitudes]
    return complex(np.interp(amplitude, amplitudes, np.real(ys)), np.interp(amplitude, amplitudes, np.imag(ys)))


def tank_capacitance(corner, f, inductor, start, step, label, alter=None):
    """Core capacitance at the balance amplitude: the amplitude, the capacitance, and the drives.
    The drives' record meets the circuit's reactances at the trapezoidal rule's frequency, not at
    the drive's, so the inductor is taken off there and the susceptance divided by it."""
    amplitude, runs = find_balance(corner, f, inductor, start, step, label, alter)
    seen = trapezoidal_frequency(f, STEP)
    return amplitude, core_at(runs, amplitude, inductor, seen).imag / (2 * math.pi * seen), runs


def run_corner(corner, supply_span=(1.62, 1.98)):
    """The model at one corner: its figures, and the values that the records build on."""
    state = {"offset": 0.002, "noise_offset": 1e6}
    inductor = tank_run(corner, 2.44e9)
    state["inductor"] = inductor

    # small signal at the operating point, and its change over the supply range
    supplies = [corner.vdd, *supply_span]
    small = small_signal_run(corner, supplies, 2.44e9)
    c_small = [(y - inductor_admittance(inductor, 2.44e9)).imag / (2 * math.pi * 2.44e9) for y, _ in small]
    f_small = resonance(inductor, c_small[0])
    state.update(f_drive=f_small, c_small=c_small[0])

    # large signal: amplitude where the core's conductance cancels the tank's loss
    amplitude, c_core, drives = tank_capacitance(corner, f_small, inductor, 0.8, 0.4, "drive")
    f_model = resonance(inductor, c_core)
    c_tank = c_core + inductor.c
    g_loss = inductor_admittance(inductor, f_model).real
    state.update(amplitude=amplitude, c_core=c_core, f=f_model, c_tank=c_tank, g_loss=g_loss)

    # coupling: susceptance between the tanks against the I-to-Q phase
    step = 2.0
    sides = [drive_run(corner, f"slope_{k}", f_small, amplitude, -90.0 + sign * step) for k, sign in enumerate((1, -1))]
    difference = [(y["i"] - y["q"]).imag for y in sides]
    slope = (difference[0] - difference[1]) / math.radians(2 * step)
    state["slope"] = slope
    settled_within = max(run["bias_offset"] for run in [*drives.values(), *sides])

    # phase noise: the running tank's loss and the core's device noise at the operating point
    noise = noise_run(corner, f_model)
    ratio = resistor_noise_check(noise, inductor, f_model, corner.temp)
    bias_share = noise_share(noise, bias_resistors(corner.netlist.read_text()))
    density = noise["onoise_spectrum"] ** 2
    state["noise"] = density
    phase_noise, factor, q, power = leeson_dbc(state["noise_offset"], f_model, amplitude, c_tank, g_loss,
                                               density, corner.temp)

    # pushing from the small-signal capacitance's change with the supply
    span = supply_span[1] - supply_span[0]
    dc_dv = (c_small[2] - c_small[1]) / span
    dvreg_dv = (small[2][1] - small[1][1]) / span

    f_transistor, f_earlier, a_transistor = transistor_run(corner)
    result = {
        "frequency_mhz": f_model / 1e6,
        "transistor_frequency_mhz": f_transistor / 1e6,
        "frequency_error_pct": 100 * abs(f_model / f_transistor - 1),
        "transistor_earlier_frequency_mhz": f_earlier / 1e6,
        "transistor_drift_pct": drift_pct(f_transistor, f_earlier),
        "small_signal_frequency_mhz": f_small / 1e6,
        "amplitude_v": amplitude,
        "transistor_amplitude_v": a_transistor,
        "drive_bias_offset_mv": 1e3 * settled_within,
        "inductor_nh": inductor.l * 1e9,
        "inductor_series_ohm": inductor.r,
        "winding_capacitance_ff": inductor.c * 1e15,
        "core_capacitance_pf": c_core * 1e12,
        "small_signal_capacitance_pf": c_small[0] * 1e12,
        "tank_q": q,
        "coupling_slope_ms_per_rad": abs(slope) * 1e3,
        "injection_ratio": injection_ratio(g_loss, slope),
        "offset_phase_error_deg": phase_error_deg(f_model, state["offset"] * c_tank, slope),
        "phase_noise_1mhz_dbc": phase_noise,
        "bias_resistor_noise_pct": 100 * bias_share,
        "noise_factor": factor,
        "tank_power_uw": power * 1e6,
        "inductor_noise_ratio": ratio,
        "pushing_mhz_per_v": pushing_mhz_per_v(f_model, c_tank, dc_dv),
        "vreg_line_mv_per_v": 1e3 * dvreg_dv,
    }
    return result, state


def record_corner(corner, codes=(0, 1, 2, 3), tunes=(0.2, 0.5, 0.8, 1.1, 1.4),
                  offsets=(0.0, 0.001, 0.002, 0.003, 0.004, 0.005)):
    """The curves too long for CI: frequency against vtune for every code, phase error against
    tank offset, phase noise against offset, and frequency against supply."""
    result, state = run_corner(corner)
    inductor = state["inductor"]
    curves = {"figures": result}

    # a point whose run fails is listed in the record and fails the command once the rest is done
    tuning, failed = {}, []
    for code in codes:
        for tune in tunes:
            alter = {"code": code, "vtune": tune}
            try:
                amplitude, c_core, _ = tank_capacitance(corner, state["f_drive"], inductor, state["amplitude"], 0.3,
                                                        f"tune_{code}_{tune:g}", alter)
            except (ModelError, measure.MeasureError) as error:
                failed.append(f"code {code}, vtune {tune:g}: {error}")
                continue
            tuning.setdefault(str(code), []).append([tune, resonance(inductor, c_core) / 1e6, amplitude])
    curves["tuning"], curves["failed"] = tuning, failed

    curves["offset"] = [[offset, phase_error_deg(state["f"], offset * state["c_tank"], state["slope"])]
                        for offset in offsets]

    curves["phase_noise"] = [[offset, leeson_dbc(offset, state["f"], state["amplitude"], state["c_tank"],
                                                 state["g_loss"], state["noise"], corner.temp)[0]]
                             for offset in np.logspace(4, 7, 13)]

    supplies = [1.62, 1.68, 1.74, 1.8, 1.86, 1.92, 1.98]
    small = small_signal_run(corner, [corner.vdd] + supplies, 2.44e9)
    w = 2 * math.pi * 2.44e9
    at_vdd = (small[0][0] - inductor_admittance(inductor, 2.44e9)).imag / w
    curves["supply"] = [[supply, resonance(inductor, state["c_core"] + (y - inductor_admittance(inductor, 2.44e9)).imag / w
                                           - at_vdd) / 1e6, vreg] for supply, (y, vreg) in zip(supplies, small[1:])]
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad_lo.model")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("bench", help="the model at the corner that signoff's environment names")
    verbs.add_parser("record", help="the bench and the model's curves, into record.json")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if arguments.verb == "bench":
            result, _ = run_corner(corner)
        else:
            curves = record_corner(corner)
            (corner.folder / "record.json").write_text(json.dumps(curves, indent=1))
            result = curves["figures"]
            if curves["failed"]:
                raise ModelError("tune points that gave no value: " + "; ".join(curves["failed"]))
    except (ModelError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
