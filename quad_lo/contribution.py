"""Each device group's share of the phase error under mismatch.

Every device of the cores, the coupling network and the buffers' inputs is moved by one sigma
of the kit's own mismatch, one device a run, and the phase bench's signed error is read against
the unmoved run. A transistor is moved by a source in series with its gate (its threshold's
sigma), a MIM by its width and a varactor by its unit count (its capacitance's sigma, from a
Monte Carlo of the kit's model). The shares add as variances, so their root sum of squares
predicts the sigma of a Monte Carlo run of the whole macro.

The extracted core names its devices after Magic's order, so the runs take the core's schematic
(--core), which carries the extraction's loads between its nets.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quad_lo import measure
from quad_lo.model import Corner, ModelError, ngspice

ROOT = Path(__file__).resolve().parent.parent

# kit mismatch coefficients (sky130A continuous models)
NFET_VTH = 3.356e-3
PFET_LVT_VTH = 1.089e-2
MIM_AREA = 4.7e-3
VARACTOR = re.compile(r"sky130_fd_pr__cap_var_[hl]vt\b")

GROUPS = [
    ("cross-coupled pairs", r"^xm[iq][12]$", "qvco_core"),
    ("centre-tap sources and cascodes", r"^xm[iq][34]$", "qvco_core"),
    ("varactors", r"^xc[iq][12]$", "qvco_core"),
    ("series MIMs", r"^xc[iq]s[pn]$", "qvco_core"),
    ("fixed MIM", r"^xc[iq]3$", "qvco_core"),
    ("bank units", r"^xc[iq][4-7]$", "qvco_core"),
    ("coupling pair and gate capacitors", r"^x(mc|cc)[12]$", "qvco_core"),
    ("buffer inputs", r"^x(m[12]|c[12])$", "cml_buffer"),
]


def nfet_sigma(l, w):
    """Threshold sigma of an nfet_01v8, with the model's own geometry terms."""
    scale = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return NFET_VTH / math.sqrt(l * w) * scale


def pfet_lvt_sigma(l, w):
    return PFET_LVT_VTH / math.sqrt(l * w)


def mim_sigma(w, l):
    """Relative sigma of a MIM's capacitance."""
    return MIM_AREA / math.sqrt(w * l)


def rss(values):
    return math.sqrt(sum(v * v for v in values))


# netlists

def subckts(text):
    """Name to list of lines (continuations joined) of every subcircuit in a netlist."""
    found, name, body = {}, None, []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1], [line]
        elif name:
            body.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = body
                name = None
    return found


def parameter(line, key):
    match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
    if not match:
        raise ModelError(f"no {key} on: {line[:60]}")
    return float(match.group(1))


def shift(line):
    """The device line moved by one sigma, a line to add beside it, and the sigma."""
    words = line.split()
    name, model = words[0], next((w for w in words if w.startswith("sky130_fd_pr__")), "")
    if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
        l, w = parameter(line, "l"), parameter(line, "w")
        nfet = model.endswith("nfet_01v8")
        sigma = nfet_sigma(l, w) if nfet else pfet_lvt_sigma(l, w)
        # a higher threshold: the gate sees its node less sigma (nfet) or more (pfet)
        gate = words[2]
        words[2] = f"{gate}_shifted_{name}"
        return " ".join(words), f"vshift_{name} {words[2]} {gate} {-sigma if nfet else sigma:.6g}", sigma
    if model == "sky130_fd_pr__cap_mim_m3_1":
        w, l = parameter(line, "w"), parameter(line, "l")
        sigma = mim_sigma(w, l)
        return re.sub(r"\bW\s*=\s*[-+0-9.eE]+", f"W={w * (1 + sigma):.6g}", line, flags=re.IGNORECASE), "", sigma
    raise ModelError(f"no mismatch shift for {name} ({model or 'no kit model'})")


def varactor_line(line, sigma):
    vm = parameter(line, "vm")
    return re.sub(r"\bVM\s*=\s*[-+0-9.eE]+", f"VM={vm * (1 + sigma):.6g}", line, flags=re.IGNORECASE)


def variants(text, top, varactor):
    """(label, group, sigma, cells, top level) for every device moved, the first unmoved. The
    moved device's subcircuit is copied as NAME_moved, and the core's one instance, or the I
    buffer alone, takes the copy."""
    blocks = subckts(text)
    found = [("nominal", "", 0.0, text, top)]
    for group, pattern, cell in GROUPS:
        if cell not in blocks:
            raise ModelError(f"no subcircuit {cell} in the netlist")
        for line in blocks[cell]:
            name = line.split()[0].lower() if line.split() else ""
            if not re.match(pattern, name):
                continue
            if VARACTOR.search(line):
                moved, extra, sigma = varactor_line(line, varactor), "", varactor
            else:
                moved, extra, sigma = shift(line)
            body = [moved if entry == line else entry for entry in blocks[cell]]
            if extra:
                body.insert(len(body) - 1, extra)
            moved_cell = "\n".join(body).replace(f".subckt {cell} ", f".subckt {cell}_moved ", 1)
            instance = "xcore " if cell == "qvco_core" else "xbuffer_i "
            lines = [entry + "_moved" if entry.startswith(instance) else entry for entry in top.splitlines()]
            if sum(entry.endswith(f" {cell}_moved") for entry in lines) != 1:
                raise ModelError(f"no single instance of {cell} in the top level")
            found.append((f"{instance.strip()}.{name}", group, sigma, text + "\n" + moved_cell + "\n",
                          "\n".join(lines) + "\n"))
    if len(found) < 2:
        raise ModelError("no device was moved")
    return found


def table(rows):
    """Per group: devices, the root sum of squares of their one-sigma moves, and the share of
    the variance; and the predicted sigma."""
    groups = {}
    for _, group, _, delta in rows:
        groups.setdefault(group, []).append(delta)
    total = sum(d * d for deltas in groups.values() for d in deltas)
    if total <= 0:
        raise ModelError("no device moved the phase error")
    return [(group, len(deltas), rss(deltas), 100 * sum(d * d for d in deltas) / total)
            for group, deltas in groups.items()], math.sqrt(total)


# runs

def varactor_sigma(corner, line, folder, count=64):
    """Relative sigma of one varactor instance's capacitance at the tank's bias, from count
    copies in one deck with the kit's mismatch switched on."""
    header = corner.header.read_text()
    if not re.search(r"MC_MM_SWITCH\s*=\s*0", header):
        raise ModelError("the header does not set MC_MM_SWITCH to 0")
    header = re.sub(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", header)
    device = " ".join(line.split()[4:])
    lines = ["* varactor mismatch", header, ".param vtune=0.72"]
    for k in range(count):
        lines += [f"x{k} g{k} w{k} 0 {device}", f"vg{k} g{k} 0 dc {{vtune}}", f"vw{k} w{k} 0 dc 0.8 ac 1"]
    lines += [".control", "ac lin 1 2.44e9 2.44e9"]
    lines += [f"let c{k} = imag(-i(vw{k}))/(2*pi*2.44e9)" for k in range(count)]
    lines += [f"echo cap {k} $&c{k}" for k in range(count)] + [".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    log = ngspice(folder, "run", "\n".join(lines))
    values = np.array([float(v) for v in re.findall(r"^cap \d+ (\S+)", log, re.MULTILINE)])
    if len(values) != count or not np.all(values > 0):
        raise ModelError(f"{folder}: {len(values)} varactor capacitances of {count}")
    return float(np.std(values) / np.mean(values))


def phase_deck(corner, folder):
    fixture = (ROOT / "tb" / "fixture.spice").read_text()
    fixture = fixture.replace(".include ../spice/quad_lo.spice", f".include {folder / 'quad_lo.spice'}")
    fixture = re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include {ROOT / 'tb' / m.group(1)}", fixture,
                     flags=re.MULTILINE)
    (folder / "fixture.spice").write_text(fixture)
    return "\n".join([
        "* contribution", f".include {corner.header}", f".include {folder / 'cells.spice'}",
        f".include {folder / 'fixture.spice'}", f".include {ROOT / 'tb' / 'kick.spice'}",
        f".include {ROOT / 'tb' / 'skew.spice'}", "vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 0.5",
        ".tran 4p 80n 0 4p", ".control", "set num_threads=1", "save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)",
        "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)", ".endc", ".end", ""])


def signed_error(folder):
    data = measure.load(folder / "lo.txt", ["i", "q"])
    return measure.phase(data["time"], data["i"], data["q"])["signed_error_deg"]


def with_core(text, core_text):
    """The netlist with its qvco_core replaced by the one in core_text."""
    old, new = subckts(text).get("qvco_core"), subckts(core_text).get("qvco_core")
    if not old or not new:
        raise ModelError("no qvco_core to replace")
    lines = text.replace("\n+", " ").splitlines()
    start = lines.index(old[0])
    return "\n".join(lines[:start] + new + lines[start + len(old):]) + "\n"


def contributions(corner, workers=8, core_netlist=None):
    text = corner.netlist.read_text()
    if core_netlist:
        text = with_core(text, Path(core_netlist).read_text())
    core = subckts(text).get("qvco_core")
    if not core:
        raise ModelError("no qvco_core in the netlist")
    varactor = varactor_sigma(corner, next(line for line in core if VARACTOR.search(line)),
                              corner.folder / "varactor")
    runs = variants(text, (ROOT / "spice" / "quad_lo.spice").read_text(), varactor)

    def one(index):
        _, _, _, cells, top = runs[index]
        where = corner.folder / f"run_{index:02d}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "cells.spice").write_text(cells)
        (where / "quad_lo.spice").write_text(top)
        ngspice(where, "run", phase_deck(corner, where), timeout=1200)
        return signed_error(where)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        errors = list(pool.map(one, range(len(runs))))
    rows = [(label, group, sigma, error - errors[0])
            for (label, group, sigma, _, _), error in zip(runs[1:], errors[1:])]
    return errors[0], varactor, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad_lo.contribution")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--core", help="a netlist whose qvco_core takes the place of the one simulated")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        nominal, varactor, rows = contributions(corner, arguments.workers, arguments.core)
        groups, predicted = table(rows)
    except (ModelError, measure.MeasureError, OSError, StopIteration, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(corner.folder / "contribution.txt", "w") as out:
        for label, group, sigma, delta in rows:
            out.write(f"{label:24s} {group:36s} sigma {sigma:.4g} error {delta:+.4f} deg\n")
        for group, count, value, share in groups:
            out.write(f"group {group:36s} {count:2d} devices {value:.3f} deg {share:5.1f}%\n")
    figures = {}
    for group, count, value, share in groups:
        key = re.sub(r"\W+", "_", group).strip("_")
        figures[f"{key}_deg"], figures[f"{key}_share_pct"] = value, share
    figures.update(nominal_error_deg=nominal, varactor_sigma_pct=100 * varactor, predicted_sigma_deg=predicted)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
