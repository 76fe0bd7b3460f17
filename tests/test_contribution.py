import math

import pytest

from quad_lo import contribution
from quad_lo.model import ModelError

CORE = """.subckt qvco_core vreg vss i_p i_n
XMi1 i_p i_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 m=1
XMi3 mid_i vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1050 nf=50 m=1
XCi1 tune_i well_i_p vss sky130_fd_pr__cap_var_hvt W=5 L=1 VM=120
XCisp i_p well_i_p sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
XRixp i_p well_i_p vss sky130_fd_pr__res_high_po_0p35 L=3.3 mult=1 m=1
XCi3 i_p i_n sky130_fd_pr__cap_mim_m3_1 W=20.6 L=20.6 MF=1 m=1
XRi1 tune_i vtune vss sky130_fd_pr__res_high_po_0p35 L=2.2 mult=1 m=1
.ends
.subckt cml_buffer vdd vss in_p in_n
XM1 out_n gate_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1
.ends
"""
TOP = """.subckt quad_lo vdd vss
xcore vreg vss i_p i_n qvco_core
xbuffer_i vdd vss i_p i_n cml_buffer
xbuffer_q vdd vss q_p q_n cml_buffer
.ends quad_lo
"""


def test_nfet_sigma_with_the_model_terms():
    # 3.356 mV / sqrt(0.15 * 60) with the length, width and area terms: 1.546 mV
    assert contribution.nfet_sigma(0.15, 60) == pytest.approx(1.546e-3, rel=1e-3)
    assert contribution.nfet_sigma(0.15, 240) < contribution.nfet_sigma(0.15, 60) / 1.9


def test_pfet_and_mim_sigma():
    assert contribution.pfet_lvt_sigma(0.5, 1050) == pytest.approx(1.089e-2 / math.sqrt(525))
    assert contribution.mim_sigma(20.6, 20.6) == pytest.approx(4.7e-3 / 20.6)


def test_shift_moves_an_nfet_gate_down_and_a_pfet_gate_up():
    line, extra, sigma = contribution.shift("XMi1 i_p i_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 m=1")
    assert line.split()[2] == "i_n_shifted_XMi1"
    assert extra.split()[:3] == ["vshift_XMi1", "i_n_shifted_XMi1", "i_n"]
    assert float(extra.split()[3]) == pytest.approx(-sigma)
    _, extra, sigma = contribution.shift("XMi3 mid_i vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1050 nf=50 m=1")
    assert float(extra.split()[3]) == pytest.approx(sigma)


def test_shift_widens_a_mim():
    line, extra, sigma = contribution.shift("XCi3 i_p i_n sky130_fd_pr__cap_mim_m3_1 W=20.6 L=20.6 MF=1 m=1")
    assert extra == ""
    assert contribution.parameter(line, "w") == pytest.approx(20.6 * (1 + sigma), rel=1e-5)
    assert contribution.parameter(line, "l") == 20.6


def test_shift_of_an_unknown_device_fails():
    with pytest.raises(ModelError):
        contribution.shift("XRi1 tune_i vtune vss sky130_fd_pr__res_high_po_0p35 L=2.2 mult=1 m=1")


def test_varactor_units_scale():
    line = contribution.varactor_line("XCi1 tune_i i_p vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=100", 0.01)
    assert contribution.parameter(line, "vm") == pytest.approx(101)


def test_either_varactor_type_moves_by_its_units():
    for kind in ("lvt", "hvt"):
        runs = contribution.variants(CORE.replace("cap_var_hvt", f"cap_var_{kind}"), TOP, 0.01)
        moved = next(run for run in runs if run[0] == "xcore.xci1")
        assert "VM=121.2" in moved[3]


def test_variants_move_one_device_each_and_retarget_one_instance():
    runs = contribution.variants(CORE, TOP, 0.01)
    labels = [run[0] for run in runs]
    assert labels == ["nominal", "xcore.xmi1", "xcore.xmi3", "xcore.xci1", "xcore.xcisp", "xcore.xci3", "xbuffer_i.xm1"]
    assert [run[2] for run in runs[3:5]] == [0.01, pytest.approx(contribution.mim_sigma(28, 28))]
    assert runs[0][3] == CORE and runs[0][4] == TOP
    _, _, _, cells, top = runs[-1]
    assert ".subckt cml_buffer_moved " in cells
    assert "xbuffer_i vdd vss i_p i_n cml_buffer_moved" in top
    assert "xbuffer_q vdd vss q_p q_n cml_buffer\n" in top
    assert "xcore vreg vss i_p i_n qvco_core_moved" in runs[1][4]


def test_variants_without_the_core_fail():
    with pytest.raises(ModelError):
        contribution.variants(CORE.replace("qvco_core", "other"), TOP, 0.01)


def test_table_shares_in_both_orders():
    rows = [("a", "pairs", 0.0, 3.0), ("b", "pairs", 0.0, -4.0), ("c", "mim", 0.0, 5.0)]
    for order in (rows, rows[::-1]):
        groups, predicted = contribution.table(order)
        found = {group: (count, value, share) for group, count, value, share in groups}
        assert found["pairs"] == (2, pytest.approx(5.0), pytest.approx(50.0))
        assert found["mim"] == (1, pytest.approx(5.0), pytest.approx(50.0))
        assert predicted == pytest.approx(math.sqrt(50))


def test_table_without_any_move_fails():
    with pytest.raises(ModelError):
        contribution.table([("a", "pairs", 0.0, 0.0)])


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert contribution.main([]) == 1


def test_with_core_replaces_only_the_core():
    from quad_lo.contribution import with_core
    text = ".subckt bias a b\nr1 a b 1k\n.ends\n.subckt qvco_core a b\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1\n.ends\n"
    core = ".subckt qvco_core a b\nXMi1 a b\n+ vss vss sky130_fd_pr__nfet_01v8 w=2\n.ends\n"
    out = with_core(text, core)
    assert "r1 a b 1k" in out and "X1 a b" not in out
    assert any(line.split() == "XMi1 a b vss vss sky130_fd_pr__nfet_01v8 w=2".split() for line in out.splitlines())
    with pytest.raises(ModelError):
        with_core(text, ".subckt bias a b\n.ends\n")
