import pytest

from quad_lo.netlist import NetlistError, drawn

HEAD = ".subckt qvco_core a b t vss\n"
TAIL = ".ends\n"


def test_varactor_becomes_its_units():
    out = drawn(HEAD + "XCi1 t a vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=3\n" + TAIL).splitlines()
    assert out[1:4] == [f"XCi1_{n} t a vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=1" for n in range(3)]
    assert len(out) == 5


def test_estimates_are_dropped_and_devices_kept():
    lines = [
        "XCi3 a b sky130_fd_pr__cap_mim_m3_1 W=20.6 L=20.6 MF=1 m=1",
        "XMi1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12",
    ]
    out = drawn(HEAD + "\n".join(lines) + "\ncwire1 a vss 10f m=1\ncwell2 b vss 100f m=1\n" + TAIL).splitlines()
    assert out == [HEAD.strip()] + lines + [".ends"]


def test_continuation_lines_are_joined():
    out = drawn(HEAD + "XMi1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15\n+ W=60 nf=12\n" + TAIL)
    assert "XMi1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=60 nf=12" in out


def test_garbled_input_fails():
    with pytest.raises(NetlistError):
        drawn("XCi1 t a vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=3\n")
    with pytest.raises(NetlistError):
        drawn(HEAD + "XCi1 t a vss sky130_fd_pr__cap_var_lvt W=5 L=0.25\n" + TAIL)
    with pytest.raises(NetlistError):
        drawn(HEAD + "XCi1 t a vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=2.5\n" + TAIL)
