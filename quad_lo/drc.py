"""Magic's full rules on a GDS, with the one mark that the kit's rules make on every varactor set apart.

Magic's sky130A rules count a cap_var_lvt's gate region as an uncontacted tap (licon.16). Each such
mark must lie inside a varactor channel (poly over n+ diffusion in n-well); any other mark fails.
"""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

RULE = "licon.16"
SCRIPT = """drc off
gds read {gds}
if {{[cellname list exists {top}] eq 0}} {{ error "no cell {top}" }}
load {top}
select top cell
expand
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ string trimright $value um }}] $why" }}
}}
puts "DONE"
quit -noprompt
"""


class DrcError(Exception):
    pass


def marks(gds, top, magic="magic"):
    """Every mark of Magic's full rules as (x0, y0, x1, y1, why), in um."""
    if not os.path.isfile(gds):
        raise DrcError(f"no GDS at {gds}")
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    if not os.path.isfile(rc):
        raise DrcError(f"no Magic set-up at {rc}")
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "drc.tcl")
        with open(script, "w") as handle:
            handle.write(SCRIPT.format(gds=os.path.abspath(gds), top=top))
        try:
            run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, script], cwd=folder,
                                 capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise DrcError(f"Magic did not run: {error}") from None
    text = run.stdout
    if "STYLE drc(full)" not in text or "DONE" not in text:
        raise DrcError(f"Magic did not finish its full rules: {(run.stdout + run.stderr)[-400:]}")
    found = []
    for line in text.splitlines():
        if line.startswith("MARK "):
            match = re.fullmatch(r"MARK (\S+) (\S+) (\S+) (\S+) (.*)", line)
            if not match:
                raise DrcError(f"unread mark: {line}")
            found.append((*map(float, match.groups()[:4]), match[5]))
    return found


def channels(gds, top):
    """Varactor channels of top: poly over n+ tap diffusion inside n-well."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise DrcError(f"{gds} has no cell {top}")

    def region(layer, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))

    return region(66, 20) & region(65, 44) & region(64, 20) & region(93, 44), layout.dbu


def judge(found, channel, dbu):
    """(set apart, failing) marks."""
    apart, failing = [], []
    for x0, y0, x1, y1, why in found:
        box = db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
        inside = (db.Region(box) - channel).is_empty()
        (apart if RULE in why and inside else failing).append((x0, y0, x1, y1, why))
    return apart, failing


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m quad_lo.drc GDS TOP", file=sys.stderr)
        return 2
    gds, top = argv[1:]
    try:
        found = marks(gds, top)
        channel, dbu = channels(gds, top)
        apart, failing = judge(found, channel, dbu)
    except DrcError as error:
        print(f"drc: {error}")
        return 1
    print(f"drc: {len(found)} marks of Magic's full rules, {len(apart)} of them {RULE} inside varactor channels")
    for x0, y0, x1, y1, why in failing[:20]:
        print(f"drc: fail at {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}: {why}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
