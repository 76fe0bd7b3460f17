import os
import shutil
import subprocess

import klayout.db as db
import pytest

from quad_lo.drc import DrcError, judge, main, marks

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(x0, y0, x1, y1):
    return db.Region(db.Box(x0 * 1000, y0 * 1000, x1 * 1000, y1 * 1000))


def test_tap_mark_on_a_channel_is_set_apart():
    apart, failing = judge([(0.1, 0.1, 0.3, 4.9, "All taps must be contacted (licon.16)")], square(0, 0, 0.4, 5), 0.001)
    assert len(apart) == 1 and not failing


def test_tap_mark_off_the_channel_fails():
    apart, failing = judge([(1.0, 0.1, 1.2, 4.9, "All taps must be contacted (licon.16)")], square(0, 0, 0.4, 5), 0.001)
    assert not apart and len(failing) == 1


def test_other_rule_on_a_channel_fails():
    apart, failing = judge([(0.1, 0.1, 0.3, 4.9, "Metal1 spacing < 0.14um (met1.2)")], square(0, 0, 0.4, 5), 0.001)
    assert not apart and len(failing) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DrcError):
        marks(str(tmp_path / "none.gds"), "top")
    assert main(["drc", str(tmp_path / "none.gds"), "top"]) == 1


def draw(folder, plant):
    folder.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "PLANT"}
    if plant:
        env["PLANT"] = "1"
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(CASES, "varactor_cell.tcl")],
                   cwd=folder, env=env, capture_output=True, timeout=120, stdin=subprocess.DEVNULL, check=True)
    return str(folder / "varactor_cell.gds")


def test_drawn_varactor_passes_and_a_spacing_error_fails(tmp_path):
    assert shutil.which("magic"), "magic is needed for this test"
    assert main(["drc", draw(tmp_path / "clean", False), "varactor_cell"]) == 0
    assert main(["drc", draw(tmp_path / "planted", True), "varactor_cell"]) == 1


def test_wrong_top_cell_fails(tmp_path):
    assert main(["drc", draw(tmp_path / "clean", False), "nokit_cell"]) == 1
