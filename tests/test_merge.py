import pytest

from quad_lo.netlist import NetlistError, main, merge, subckt

HEAD = "* qvco_core, extracted by Magic\n.subckt qvco_core a b g vss\n"
TAIL = ".ends qvco_core\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_with_drain_and_source_swapped_become_one_device():
    text = HEAD + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.5 as=0.8 pd=6 ps=3\n"
        "X1 b g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.7 as=1.5 pd=3 ps=6\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.5 as=0.8 pd=6 ps=3\n"
    ) + TAIL
    [line] = devices(merge(text, "qvco_core"))
    assert line.split()[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=15" in line and "nf=3" in line and "l=0.15" in line
    assert "ad=3.7" in line and "as=3.1" in line and "pd=15" in line


def test_scaled_numbers_are_read():
    text = HEAD + (
        "X0 vss g vss vss sky130_fd_pr__nfet_01v8 ps=1.3184k w=4 l=0.15\n"
        "X1 vss g vss vss sky130_fd_pr__nfet_01v8 ps=2 w=4 l=0.15\n"
    ) + TAIL
    [line] = devices(merge(text, "qvco_core"))
    assert "ps=1320.4" in line and "w=8" in line


def test_fingers_that_differ_stay_apart():
    text = HEAD + (
        "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n"
        "X2 a b g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X3 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
        "X4 a g b vss sky130_fd_pr__pfet_01v8_lvt w=5 l=0.15\n"
    ) + TAIL
    assert len(devices(merge(text, "qvco_core"))) == 5


def test_varactor_units_become_one_device():
    units = "".join(f"X{n} g a vss sky130_fd_pr__cap_var_lvt w=5 l=0.25\n" for n in range(100))
    other = "X200 g b vss sky130_fd_pr__cap_var_lvt w=5 l=0.25\n"
    out = merge(HEAD + units + other + TAIL, "qvco_core").splitlines()
    assert "Xvar_g_a g a vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=100" in out
    assert "Xvar_g_b g b vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=1" in out
    assert len([line for line in out if line.startswith("X")]) == 2


def test_capacitors_mims_and_resistors_pass_through():
    lines = [
        "X11 a b sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6",
        "X12 a b vss sky130_fd_pr__res_high_po_0p35 l=22",
        "Cw0 a vss 1.2e-15",
        "Rtie0 b a 1m",
    ]
    out = merge(HEAD + "\n".join(lines) + "\n" + TAIL, "qvco_core")
    for line in lines:
        assert line in out.splitlines()


def test_multiplied_input_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n" + TAIL, "qvco_core")
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 g a vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=4\n" + TAIL, "qvco_core")


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + TAIL, "qvco_half")


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n", "qvco_core")


def test_garbled_transistor_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a g sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" + TAIL, "qvco_core")
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5\n" + TAIL, "qvco_core")
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=five l=0.15\n" + TAIL, "qvco_core")


def test_command_line_needs_its_command_and_files(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" + TAIL)
    assert main(["netlist", "merge", str(netlist), "qvco_core"]) == 0
    assert main(["netlist", "merge", str(netlist)]) == 2
    assert main(["netlist", "shuffle", str(netlist), "qvco_core"]) == 2
    assert main(["netlist", "drawn", str(tmp_path / "none.spice")]) == 1


SCHEMATIC = "v {xschem version=3.4.5}\nC {devices/res.sym} 0 0 0 0 {name=r1}\nT {extracted loads, every net pair of 15 ff or more in the drawn core} 40 2360 0 0 0.4 0.4 {}\nC {devices/capa.sym} 140 2470 0 0 {name=cpar1\nm=1\nvalue=1f}\n"


def test_estimates_sum_each_pair_of_nets_and_drop_small_ones():
    from quad_lo.netlist import estimates
    extraction = HEAD + "C0 a vss 10f\nC1 vss a 12f\nC2 a b 16f\nC3 b g 14.9f\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" + TAIL
    out = estimates(SCHEMATIC, extraction)
    assert "{name=r1}" in out and "value=1f" not in out
    values = [line for line in out.splitlines() if line.startswith("value=")]
    assert values == ["value=22.0f", "value=16.0f"]
    assert "lab=a}" in out and "lab=vss}" in out and "lab=g}" not in out
    # vss goes on the lower pin
    pins = [line for line in out.splitlines() if "lab_pin" in line]
    assert pins[0].endswith("lab=a}") and pins[1].endswith("lab=vss}")


def test_estimates_need_the_section_and_some_capacitance():
    from quad_lo.netlist import estimates
    with pytest.raises(NetlistError):
        estimates(SCHEMATIC.replace("extracted loads", "wire loads"), HEAD + "C0 a vss 20f\n" + TAIL)
    with pytest.raises(NetlistError):
        estimates(SCHEMATIC, HEAD + TAIL)


def test_estimates_from_the_command_line(tmp_path):
    schematic, extraction = tmp_path / "core.sch", tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    extraction.write_text(HEAD + "C0 a vss 20f\n" + TAIL)
    assert main(["netlist", "estimates", str(schematic), str(extraction)]) == 0
    assert main(["netlist", "estimates", str(schematic), str(tmp_path / "none.spice")]) == 1
    assert main(["netlist", "estimates", str(schematic)]) == 2


CELL = ".subckt cell a b vss\n"


def test_quiet_takes_the_mismatch_off_every_kit_device_and_nothing_else():
    from quad_lo.netlist import quiet
    text = (CELL + "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'\n"
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 mult=1 m=1\n"
            "XR1 a b vss sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1 m=1\n"
            "XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1\n"
            "cwire1 a vss 10f m=1\n.ends\n")
    out = quiet(text)
    assert out.count("mult=1e12") == 3
    assert "mult=1 " not in out and "cwire1 a vss 10f m=1" in out
    assert "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 mult=1e12 m=1" in out
    assert out.replace("mult=1e12", "mult=1").replace("MF=1 m=1 mult=1", "MF=1 m=1") == text


def test_quiet_refuses_a_device_it_cannot_quiet():
    from quad_lo.netlist import quiet
    with pytest.raises(NetlistError):
        quiet(CELL + "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 mult=2 m=1\n.ends\n")
    with pytest.raises(NetlistError):
        quiet(CELL + "Xvar a b vss sky130_fd_pr__cap_var_lvt W=5 L=0.25 VM=60\n.ends\n")
    with pytest.raises(NetlistError):
        quiet(CELL + "cwire1 a vss 10f m=1\n.ends\n")


def test_quiet_command_line(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL + "XR1 a b vss sky130_fd_pr__res_high_po_5p73 L=2.3 mult=1 m=1\n.ends\n")
    assert main(["netlist", "quiet", str(netlist)]) == 0
    assert "mult=1e12" in capsys.readouterr().out
    assert main(["netlist", "quiet", str(tmp_path / "none.spice")]) == 1
    assert main(["netlist", "quiet"]) == 2


def test_subckt_reads_ports_elements_and_continuations():
    text = (".subckt top a b\nX1 a b sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2) * W'\n+ w=5 l=0.15\n"
            "c1 a 0 60f\nc2 b 0 c=1p\nk12 l1 l2 0.5\n.ends\n.subckt other a\nc9 a 0 1f\n.ends\n")
    ports, elements = subckt(text, "top")
    assert ports == ["a", "b"]
    assert elements == [("X1", ["a", "b"], "sky130_fd_pr__nfet_01v8"), ("c1", ["a", "0"], "60f"), ("c2", ["b", "0"], "")]
    with pytest.raises(NetlistError):
        subckt(text.replace("c1 a 0 60f", "c1 a"), "top")
    with pytest.raises(NetlistError):
        subckt(text, "missing")
