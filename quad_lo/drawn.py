"""The schematic netlist of the core as it is drawn, for LVS.

The schematic carries estimates of the wiring and well capacitance as ideal capacitors, which
the drawn core replaces with its own, and writes each varactor as one cap_var_lvt of VM units,
which the layout draws unit by unit. Netgen adds parallel varactors' widths and signoff's LVS
multiplies only by m, so each varactor is written here as VM units of VM = 1.
"""

import re
import sys

VARACTOR = re.compile(r"sky130_fd_pr__cap_var\w*")
ESTIMATE = re.compile(r"^c\S*\s+\S+\s+\S+\s+[-+.\d]", re.I)


class NetlistError(Exception):
    pass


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


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quad_lo.drawn NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            sys.stdout.write(drawn(handle.read()))
    except (OSError, NetlistError) as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
