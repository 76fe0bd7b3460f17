"""Netlists of the drawn core: the schematic as drawn, for LVS, and the extraction merged, for runs.

The schematic carries estimates of the wiring and well capacitance as ideal capacitors, which the
drawn core replaces with its own, and writes each varactor as one cap_var_hvt of VM units, which
the layout draws unit by unit. Netgen adds parallel varactors' widths and signoff's LVS multiplies
only by m, so ``drawn`` writes each varactor as VM units of VM = 1.

Magic writes every finger and every varactor unit as a device of its own. ``merge`` writes fingers
that share all their nodes as one transistor of nf fingers, with its junction areas summed, and
varactor units on the same three nodes as one varactor of vm units: the model multiplies its
charge and divides its series resistance and its mismatch by vm, exactly as for vm parallel units.
It keeps one 0.15 fF well term on each terminal where the units had one each; Magic's extraction
already holds the drawn wells, so the units' terms would count them again. A merged varactor is
named after its gate and well nets (Xvar_tune_i_well_i_p), so that a bench can give its inner node a
start for the operating point.

``quiet`` writes a cell's netlist with the kit's mismatch taken off every kit device, so that a
mismatch run draws only for the cells left as they are. The kit scales each device's mismatch by
1/sqrt(mult) and uses mult for nothing else, so mult=1e12 leaves the device's nominal behaviour and
its place in the draw order as they were.

``estimates`` rewrites the extracted-load section of the core's schematic (from its heading to the
end of the file) with one capacitor for every pair of nets that the extraction joins by at least
15 fF, so that runs on the schematic see the drawn core's wiring and wells.
"""

import re
import sys
from collections import OrderedDict

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VARACTOR = re.compile(r"sky130_fd_pr__cap_var\w*")
ESTIMATE = re.compile(r"^c\S*\s+\S+\s+\S+\s+[-+.\d]", re.I)
AREAS = ("ad", "as", "pd", "ps")
# kit devices whose mismatch the model divides by sqrt(mult), and which use mult for nothing else
QUIETED = re.compile(r"sky130_fd_pr__([np]fet_01v8(_lvt)?|res_(x)?high_po_\w+|cap_mim_m3_[12])\b")
SCALES = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    return float(match[1]) * SCALES[match[2]]


def parse(line, pattern, count):
    """Name, nodes, model and values of a kit device with count nodes."""
    words = line.split()
    values = OrderedDict()
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        values[key.lower()] = value
    values = OrderedDict(reversed(values.items()))
    if len(words) != count + 2 or not pattern.fullmatch(words[-1]):
        raise NetlistError(f"not a device with {count} nodes: '{line}'")
    if "w" not in values or "l" not in values:
        raise NetlistError(f"no w or l: '{line}'")
    if any(number(values.get(key, "1")) != 1 for key in ("m", "mult", "nf", "vm")):
        raise NetlistError(f"already multiplied: '{line}'")
    return words[0], words[1:-1], words[-1], values


def bounds(lines, cell):
    """Line numbers of a .subckt's header and of its .ends."""
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell}")
    end = next((n for n in range(start, len(lines)) if re.match(r"\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")
    return start, end


def merge(text, cell):
    lines = text.splitlines()
    start, end = bounds(lines, cell)
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not read")

    fingers, units, kept = OrderedDict(), OrderedDict(), []
    for line in body:
        if TRANSISTOR.search(line):
            name, (drain, gate, source, bulk), model, values = parse(line, TRANSISTOR, 4)
            key = (model, gate, bulk, tuple(sorted((drain, source))), number(values["l"]), number(values["w"]))
            fingers.setdefault(key, []).append((name, drain, source, values))
        elif VARACTOR.search(line):
            name, nodes, model, values = parse(line, VARACTOR, 3)
            key = (model, *nodes, number(values["l"]), number(values["w"]))
            units.setdefault(key, []).append((name, values))
        else:
            kept.append(line)

    merged = []
    for (model, gate, bulk, _, length, width), group in fingers.items():
        name, drain, source, values = group[0]
        out = OrderedDict(values)
        out.update(l=f"{length:g}", w=f"{width * len(group):g}", nf=str(len(group)))
        for key in AREAS:
            if key in values:
                out[key] = f"{sum(number(finger[3][key]) for finger in group):.6g}"
        merged.append(" ".join([name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in out.items()]))

    for (model, gate, well, bulk, length, width), group in units.items():
        name, values = group[0]
        name = re.sub(r"\W", "_", f"Xvar_{gate}_{well}")
        out = OrderedDict(values)
        out.update(l=f"{length:g}", w=f"{width:g}", vm=str(len(group)))
        merged.append(" ".join([name, gate, well, bulk, model] + [f"{key}={value}" for key, value in out.items()]))

    devices = sum(map(len, fingers.values())) + sum(map(len, units.values()))
    written = sum(int(re.search(r"\b(nf|vm)=(\d+)", line)[2]) for line in merged)
    if written != devices:
        raise NetlistError(f"{devices} devices read, {written} written")
    return "\n".join(lines[:start + 1] + merged + kept + lines[end:]) + "\n"


def drawn(text):
    lines = text.replace("\n+", " ").splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt")
    out = []
    for line in lines:
        if ESTIMATE.match(line):
            continue
        if VARACTOR.search(line):
            match = re.search(r"\bVM=(\S+)", line, re.I)
            if not match or not re.fullmatch(r"\d+", match[1]) or int(match[1]) < 1:
                raise NetlistError(f"a varactor without a whole VM: '{line}'")
            name, rest = line.split(None, 1)
            rest = re.sub(r"\bVM=\S+", "VM=1", rest, flags=re.I)
            out += [f"{name}_{unit} {rest}" for unit in range(int(match[1]))]
            continue
        out.append(line)
    return "\n".join(out) + "\n"


LOADS_HEADING = "T {extracted loads, every net pair of 15 ff or more in the drawn core}"
LOADS_SMALLEST = 15e-15


def loads(extraction):
    """Capacitance between each pair of nets of an extraction, summed, largest first."""
    total = OrderedDict()
    for line in extraction.splitlines():
        words = line.split()
        if len(words) < 4 or not re.fullmatch(r"c\S*", words[0], re.I):
            continue
        pair = tuple(sorted(words[1:3]))
        total[pair] = total.get(pair, 0.0) + number(words[3])
    if not total:
        raise NetlistError("no capacitors in the extraction")
    return sorted(total.items(), key=lambda item: -item[1])


def estimates(schematic, extraction):
    lines = schematic.splitlines()
    start = next((n for n, line in enumerate(lines) if line.startswith(LOADS_HEADING)), None)
    if start is None:
        raise NetlistError("no extracted-load section in the schematic")
    kept = lines[:start]
    out = [lines[start]]
    pairs = [(pair, value) for pair, value in loads(extraction) if value >= LOADS_SMALLEST]
    for n, ((a, b), value) in enumerate(pairs):
        x, y = 140 + 340 * (n % 5), 2470 + 260 * (n // 5)
        top, bottom = (b, a) if a == "vss" else (a, b)
        out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=cpar{n + 1}\nm=1\nvalue={value * 1e15:.1f}f\n"
                   f"footprint=1206\ndevice=\"ceramic capacitor\"}}")
        out.append(f"C {{devices/lab_pin.sym}} {x} {y - 30} 0 1 {{name=l{2000 + 2 * n} sig_type=std_logic lab={top}}}")
        out.append(f"C {{devices/lab_pin.sym}} {x} {y + 30} 0 1 {{name=l{2001 + 2 * n} sig_type=std_logic lab={bottom}}}")
    return "\n".join(kept + out) + "\n"


def quiet(text):
    devices = 0
    lines = []
    for line in text.replace("\n+", "\0").split("\n"):
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            flat = line.replace("\0", " ")
            found = len(re.findall(r"(?<=\s)mult=1(?=\s|$)", flat))
            if found == 1:
                line = re.sub(r"(?<=\s)mult=1(?=\s|$)", "mult=1e12", line)
            elif found == 0 and re.search(r"\smult=", flat) is None and QUIETED.search(flat):
                line = line.rstrip() + " mult=1e12"
            else:
                raise NetlistError(f"{line.split()[0]}: no plain mult=1 on a device whose model scales its mismatch by mult")
            devices += 1
        lines.append(line)
    if not devices:
        raise NetlistError("no kit device")
    return "\n".join(lines).replace("\0", "\n+")


def subckt(text, cell):
    """Ports and elements of one .subckt: each element as (name, nodes, model), the model being a
    kit device's subcircuit or, for a plain element, its value."""
    lines = text.replace("\n+", " ").splitlines()
    start, end = bounds(lines, cell)
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    elements = []
    for line in lines[start + 1:end]:
        # parameters follow the model, and their values may hold spaces
        words = line.split("=", 1)[0].split()
        if "=" in line:
            words = words[:-1]
        if not words or not re.match(r"[xcrl]", words[0], re.I):
            continue
        if words[0][0] in "xX":
            if len(words) < 4:
                raise NetlistError(f"unreadable instance: '{line}'")
            elements.append((words[0], words[1:-1], words[-1]))
        else:
            if len(words) not in (3, 4):
                raise NetlistError(f"unreadable element: '{line}'")
            elements.append((words[0], words[1:3], words[3] if len(words) == 4 else ""))
    return ports, elements


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv):
    # each command: its function and how each argument after the first netlist is read
    commands = {"drawn": (drawn, []), "quiet": (quiet, []), "merge": (merge, [str]), "estimates": (estimates, [read])}
    if len(argv) < 3 or argv[1] not in commands or len(argv) != len(commands[argv[1]][1]) + 3:
        print("usage: python3 -m quad_lo.netlist drawn NETLIST | quiet NETLIST | merge NETLIST CELL | estimates SCHEMATIC EXTRACTION",
              file=sys.stderr)
        return 2
    command, readers = commands[argv[1]]
    try:
        extra = [reader(argument) for reader, argument in zip(readers, argv[3:])]
        sys.stdout.write(command(read(argv[2]), *extra))
    except (OSError, NetlistError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
