"""Common-mode capacitance on the I core's tank nodes and centre tap at twice the LO frequency, by block.

A block's share is the susceptance that its node loses when that block alone is taken off in one
more AC run at the operating point, its capacitors set to zero by alter, with the tank inductor
opened (1 H) so that the tank nodes and the tap are measured apart. Transistors cannot be taken
off: the cross-coupled pair is what is left on the tank nodes once every passive block is off, the
source's cascode and the coupling device's drain are left together on the tap, and what two blocks
carry through a node that they share (the wiring to the tune node and the varactors) is printed as
not separated.
"""

import argparse
import math
import os
import subprocess
import sys

from quad_lo import measure, model, netlist
from quad_lo.model import ModelError

CORE, BUFFER, INDUCTOR = "xdut.xcore", "xdut.xbuffer_i", "xdut.xtank_i"
# i_p, i_n and ct_i among qvco_core's ports, in_p and in_n among cml_buffer's
TANK_PORTS, TAP_PORT, BUFFER_PORTS = (8, 9), 10, (3, 4)
MIM = "__cap_mim"
TANK_BLOCKS = ("wiring", "varactor_branch", "bank", "inductor", "buffer")
TAP_BLOCKS = ("wiring", "coupling_gate")


def capacitor(path, name):
    """ngspice's name of a plain capacitor, or of the one capacitor (c1) inside a kit MIM."""
    return f"c.{path}.{name.lower()}.c1" if name[0] in "xX" else f"c.{path}.{name.lower()}"


def _read(text, cell):
    try:
        return netlist.subckt(text, cell)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from None


def core_blocks(text):
    """The I core's capacitors by block, as ngspice names: wiring on the tank nodes and on the tap,
    the series MIMs in front of the varactors, the bank's MIMs and the coupling gate's MIM."""
    ports, elements = _read(text, "qvco_core")
    if len(ports) != 14:
        raise ModelError(f"qvco_core has {len(ports)} ports, expected 14")
    tanks, tap = {ports[k] for k in TANK_PORTS}, ports[TAP_PORT]
    varactors = {node for _, nodes, kind in elements if netlist.VARACTOR.fullmatch(kind) for node in nodes}
    gates = {nodes[1] for _, nodes, kind in elements if netlist.TRANSISTOR.fullmatch(kind)}
    channels = {nodes[k] for _, nodes, kind in elements if netlist.TRANSISTOR.fullmatch(kind) for k in (0, 2)}

    tank = {"wiring": [], "varactor_branch": [], "bank": []}
    taps = {"wiring": [], "coupling_gate": []}
    for name, nodes, kind in elements:
        ends = set(nodes[:2])
        if name[0] in "cC":
            if ends & tanks:
                tank["wiring"].append(capacitor(CORE, name))
            elif tap in ends:
                taps["wiring"].append(capacitor(CORE, name))
        elif MIM in kind and len(ends) == 2:
            # the fixed MIM across the tank carries no common mode
            if ends <= tanks:
                continue
            if ends & tanks:
                [far] = ends - tanks
                block = "varactor_branch" if far in varactors else "bank" if far in channels else None
                if block is None:
                    raise ModelError(f"{name}: a MIM from a tank node to {far}, neither a varactor's nor a switch's node")
                tank[block].append(capacitor(CORE, name))
            elif tap in ends:
                [far] = ends - {tap}
                if far not in gates:
                    raise ModelError(f"{name}: a MIM from the tap to {far}, which is no gate")
                taps["coupling_gate"].append(capacitor(CORE, name))
    empty = [f"tank {key}" for key, found in tank.items() if not found]
    empty += [f"tap {key}" for key, found in taps.items() if not found]
    if empty:
        raise ModelError("nothing found for " + ", ".join(empty))
    return tank, taps


def buffer_block(text):
    """The capacitors on the I buffer's inputs, as ngspice names."""
    ports, elements = _read(text, "cml_buffer")
    inputs = {ports[k] for k in BUFFER_PORTS}
    found = [capacitor(BUFFER, name) for name, nodes, kind in elements
             if (name[0] in "cC" or MIM in kind) and set(nodes[:2]) & inputs]
    if not found:
        raise ModelError("no capacitor on the buffer's inputs")
    return found


def inductor_parts(text):
    """The inductor model's halves and its capacitors on the tank ends, as ngspice names."""
    ports, elements = _read(text, "tank_inductor")
    ends = set(ports[:2])
    halves = [f"l.{INDUCTOR}.{name.lower()}" for name, _, _ in elements if name[0] in "lL"]
    winding = [capacitor(INDUCTOR, name) for name, nodes, _ in elements if name[0] in "cC" and set(nodes) & ends]
    if len(halves) != 2 or not winding:
        raise ModelError(f"{len(halves)} halves and {len(winding)} capacitors in the inductor model")
    return halves, winding


def control(runs, frequency, probe):
    """ngspice lines that run each (label, capacitors taken off, inductor opened) and print the
    driving-point admittance at the probe as label_re and label_im. reset restores every value
    between runs."""
    lines = []
    for label, off, opened in runs:
        lines += ["reset", *[f"alter {name} = 1" for name in opened], *[f"alter {name} = 0" for name in off],
                  f"ac lin 1 {frequency:.9g} {frequency:.9g}", f"let y = 1/({probe})",
                  f"let {label}_re = real(y)", f"let {label}_im = imag(y)",
                  f"print {label}_re", f"print {label}_im", "destroy all"]
    return lines


def shares(found, group, blocks, frequency):
    """Capacitance of each block on one node group, in fF: the whole, each block's share, what
    is left with every block off, and the part that the shares and the rest do not account for.
    found holds {label}_re and {label}_im of the runs group_all, group_without_BLOCK and group_bare."""
    w = 2 * math.pi * frequency

    def farads(label):
        if f"{group}_{label}_im" not in found:
            raise ModelError(f"no run {group}_{label}")
        return found[f"{group}_{label}_im"] / w

    whole = farads("all")
    figures = {f"{group}_total_ff": 1e15 * whole}
    for block in blocks:
        figures[f"{group}_{block}_ff"] = 1e15 * (whole - farads(f"without_{block}"))
    left = farads("bare")
    figures[f"{group}_rest_ff"] = 1e15 * left
    figures[f"{group}_not_separated_ff"] = 1e15 * whole - sum(figures[f"{group}_{block}_ff"] for block in blocks) - 1e15 * left
    figures[f"{group}_rest_conductance_ms"] = 1e3 * found[f"{group}_bare_re"]
    return figures


def impedance(found, label):
    z = 1 / complex(found[f"{label}_re"], found[f"{label}_im"])
    return abs(z), math.degrees(math.atan2(z.imag, z.real))


def run_corner(corner, frequency):
    second = 2 * frequency
    cells = corner.netlist.read_text()
    tank, taps = core_blocks(cells)
    tank["buffer"] = buffer_block(cells)
    halves, tank["inductor"] = inductor_parts((model.ROOT / "spice" / "tank_inductor.spice").read_text())

    tank_runs = [("tank_all", [], halves)]
    tank_runs += [(f"tank_without_{block}", tank[block], halves) for block in TANK_BLOCKS]
    tank_runs += [("tank_bare", [name for block in TANK_BLOCKS for name in tank[block]], halves),
                  ("tank_again", [], halves)]
    tap_runs = [("tap_all", [], halves)]
    tap_runs += [(f"tap_without_{block}", taps[block], halves) for block in TAP_BLOCKS]
    passive = [name for block in TANK_BLOCKS for name in tank[block]]
    passive += [name for block in TAP_BLOCKS for name in taps[block]]
    tap_runs += [("tap_bare", [name for block in TAP_BLOCKS for name in taps[block]], halves),
                 ("tap_closed", [], []), ("tap_closed_bare", passive, [])]

    found = {}
    for name, runs, probe, amps in (("tank", tank_runs, "0.5*(v(xdut.tank_i_p) + v(xdut.tank_i_n))", (1, 0)),
                                    ("tap", tap_runs, "v(xdut.ct_i)", (0, 1))):
        params = {"supply": corner.vdd, "tank_probe": amps[0], "tap_probe": amps[1]}
        log = model.spice(corner, f"budget_{name}", "budget.spice", params, control(runs, second, probe))
        found.update(model.figures(log, [f"{label}_{part}" for label, _, _ in runs for part in ("re", "im")]))

    again = complex(found["tank_again_re"], found["tank_again_im"])
    if abs(again - complex(found["tank_all_re"], found["tank_all_im"])) > 1e-9 * abs(again):
        raise ModelError("the last run differs from the first: reset did not restore the values")

    figures = {"second_harmonic_ghz": second / 1e9}
    figures.update(shares(found, "tank", TANK_BLOCKS, second))
    figures.update(shares(found, "tap", TAP_BLOCKS, second))
    figures["tap_ohm"], figures["tap_phase_deg"] = impedance(found, "tap_closed")
    figures["tap_bare_ohm"], figures["tap_bare_phase_deg"] = impedance(found, "tap_closed_bare")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad_lo.budget")
    parser.add_argument("--frequency", type=float, default=float(os.environ.get("SIGNOFF_LO_FREQUENCY", 2.44e9)),
                        help="LO frequency (Hz); the runs are at twice it")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.frequency > 0:
            raise ModelError("the frequency must be positive")
        figures = run_corner(model.Corner.from_environment(), arguments.frequency)
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
