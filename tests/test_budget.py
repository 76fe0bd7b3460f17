import math

import pytest

from quad_lo import budget
from quad_lo.model import ROOT, ModelError

CORE = """* qvco_core
.subckt qvco_core vreg vss vbp vbpc vbc vtune band1 band0 i_p i_n ct_i q_p q_n ct_q
XMi1 i_p i_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XCi1 tune_i well_i_p vss sky130_fd_pr__cap_var_hvt W=5 L=1 VM=120
XCisp i_p well_i_p sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
XRixp well_i_p i_p vss sky130_fd_pr__res_high_po_0p35 L=3.3 mult=1 m=1
XCi3 i_p i_n sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
XCi4 i_p ai0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMi5 ai0 on0 bi0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6
XCq4 q_p aq0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMc2 ct_i gate_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=128 nf=32
XMc1 ct_q gate_i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=128 nf=32
XCc1 ct_i gate_i sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
cpar6 i_p vss 164.3f m=1
cpar21 i_p tune_i 39.6f m=1
cpar16 ct_i vss 46.9f m=1
cpar7 q_p vss 164.3f m=1
cpar23 tune_i vss 39.5f m=1
.ends
"""

BUFFER = """.subckt cml_buffer vss vreg vbn in_p in_n out_p out_n
XC1 in_p gate_p sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
XR1 vcm gate_p vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
cwire1 in_p vss 4f m=1
cwire3 out_p vss 6f m=1
.ends
"""


def test_core_blocks_by_connection():
    tank, tap = budget.core_blocks(CORE)
    assert tank == {"wiring": ["c.xdut.xcore.cpar6", "c.xdut.xcore.cpar21"],
                    "varactor_branch": ["c.xdut.xcore.xcisp.c1"], "bank": ["c.xdut.xcore.xci4.c1"]}
    assert tap == {"wiring": ["c.xdut.xcore.cpar16"], "coupling_gate": ["c.xdut.xcore.xcc1.c1"]}


def test_core_blocks_refuse_what_they_cannot_place():
    # a MIM from a tank node to a node of no varactor and no switch
    with pytest.raises(ModelError):
        budget.core_blocks(CORE.replace("XCi4 i_p ai0", "XCi4 i_p loose"))
    # varactors on the tank nodes leave the varactor branch empty
    with pytest.raises(ModelError):
        budget.core_blocks(CORE.replace("XCisp i_p well_i_p", "XCisp i_p i_n"))
    with pytest.raises(ModelError):
        budget.core_blocks(CORE.replace("qvco_core", "qvco"))
    with pytest.raises(ModelError):
        budget.core_blocks(CORE.replace(" ct_q\n", "\n", 1))


def test_buffer_block_takes_the_inputs_only():
    assert budget.buffer_block(BUFFER) == ["c.xdut.xbuffer_i.xc1.c1", "c.xdut.xbuffer_i.cwire1"]
    with pytest.raises(ModelError):
        budget.buffer_block(BUFFER.replace("in_p gate_p", "gate_p x").replace("cwire1 in_p", "cwire1 out_n"))


def test_inductor_parts_of_the_project_model():
    halves, winding = budget.inductor_parts((ROOT / "spice" / "tank_inductor.spice").read_text())
    assert halves == ["l.xdut.xtank_i.l1", "l.xdut.xtank_i.l2"]
    assert winding == ["c.xdut.xtank_i.c1", "c.xdut.xtank_i.c2"]
    with pytest.raises(ModelError):
        budget.inductor_parts(".subckt tank_inductor p n ct\nl1 p ct 1n\nc1 p 0 60f\n.ends\n")


def _susceptance(farads, f):
    return 2 * math.pi * f * farads


def test_shares_of_known_capacitances():
    # 1000 fF in all: 300 fF of wiring and 100 fF of bank, 500 fF left, 100 fF not separated
    f = 4.88e9
    found = {"tank_all_re": 0.03, "tank_all_im": _susceptance(1000e-15, f),
             "tank_without_wiring_re": 0.03, "tank_without_wiring_im": _susceptance(700e-15, f),
             "tank_without_bank_re": 0.03, "tank_without_bank_im": _susceptance(900e-15, f),
             "tank_bare_re": 0.035, "tank_bare_im": _susceptance(500e-15, f)}
    figures = budget.shares(found, "tank", ("wiring", "bank"), f)
    assert figures["tank_total_ff"] == pytest.approx(1000, rel=1e-9)
    assert figures["tank_wiring_ff"] == pytest.approx(300, rel=1e-9)
    assert figures["tank_bank_ff"] == pytest.approx(100, rel=1e-9)
    assert figures["tank_rest_ff"] == pytest.approx(500, rel=1e-9)
    assert figures["tank_not_separated_ff"] == pytest.approx(100, rel=1e-9)
    assert figures["tank_rest_conductance_ms"] == pytest.approx(35, rel=1e-9)
    del found["tank_without_bank_im"]
    with pytest.raises(ModelError):
        budget.shares(found, "tank", ("wiring", "bank"), f)


def test_impedance_of_a_known_admittance():
    # 50 mS in parallel with 50 mS of capacitive susceptance: 14.14 ohm at -45 deg
    ohms, degrees = budget.impedance({"tap_re": 0.05, "tap_im": 0.05}, "tap")
    assert ohms == pytest.approx(14.1421, rel=1e-5)
    assert degrees == pytest.approx(-45, abs=1e-9)
    ohms, degrees = budget.impedance({"tap_re": 0.05, "tap_im": -0.05}, "tap")
    assert degrees == pytest.approx(45, abs=1e-9)


def test_control_resets_before_every_run():
    lines = budget.control([("tank_all", [], ["l.x.l1"]), ("tank_bare", ["c.x.c1"], ["l.x.l1"])], 4.88e9, "v(a)")
    assert lines.count("reset") == 2
    assert lines.index("alter c.x.c1 = 0") > lines.index("reset", 1)
    assert "ac lin 1 4.88e+09 4.88e+09" in lines
    assert "print tank_bare_im" in lines
