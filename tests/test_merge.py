import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402

HEAD = ".subckt hulvar_array RFOUT PA_D VSS"
TAIL = ".ends hulvar_array"


def netlist(*lines):
    return "\n".join([HEAD, *lines, TAIL]) + "\n"


def devices(text, model):
    return [line for line in text.splitlines() if f" {model} " in line]


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            found[tuple(sorted((first, second)))] = float(value)
    return found


def value(line, key):
    return re.search(rf"\b{key}=(\S+)", line).group(1)


def test_parallel_fingers_become_m_copies_of_one_finger():
    text = merge.merge(netlist(
        "X0 PA_D g VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0",
        "X1 VSS g PA_D VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=8u l=0.45u pre_layout=0"))
    (line,) = devices(text, "sg13_hv_nmos")
    assert line.startswith("X0 PA_D g VSS VSS ")
    assert value(line, "w") == "8u" and value(line, "m") == "2" and "ng=" not in line
    # the second finger's source is on PA_D, so its as counts as drain area
    assert value(line, "ad") == "3p" and value(line, "as") == "2.5p"
    assert value(line, "pd") == "8u" and value(line, "ps") == "8u"


def test_fingers_on_other_gates_stay_apart():
    text = merge.merge(netlist(
        "X0 PA_D g1 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.45u",
        "X1 PA_D g2 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.45u"))
    assert len(devices(text, "sg13_hv_nmos")) == 2


def test_resistor_legs_join_and_their_joint_capacitance_moves_to_the_ends():
    text = merge.merge(netlist(
        "X0 a joint VSS rppd l=20u w=0.5u",
        "X1 joint b VSS rppd l=30u w=0.5u",
        "X2 a PA_D VSS sg13_hv_nmos w=1u l=0.45u",
        "X3 b RFOUT VSS sg13_hv_nmos w=1u l=0.45u",
        "C0 joint VSS 4e-15"))
    (line,) = devices(text, "rppd")
    assert {line.split()[1], line.split()[2]} == {"a", "b"}
    assert value(line, "l") == "50u"
    caps = capacitors(text)
    assert caps[("VSS", "a")] == pytest.approx(2e-15)
    assert caps[("VSS", "b")] == pytest.approx(2e-15)
    assert "joint" not in text


def test_floating_metal_becomes_series_load_to_ground():
    text = merge.merge(netlist(
        "Rfloat0 island 0 1e15",
        "C0 PA_D island 1e-15",
        "C1 island VSS 3e-15"))
    caps = capacitors(text)
    assert caps == {("PA_D", "VSS"): pytest.approx(0.75e-15)}
    assert "island" not in text


def test_small_coupling_goes_to_ground_at_both_ends():
    caps = capacitors(merge.merge(netlist("C0 PA_D RFOUT 5e-17", "C1 PA_D RFOUT 2e-17", "C2 PA_D VSS 1e-15")))
    assert caps == {("PA_D", "VSS"): pytest.approx(1.07e-15), ("RFOUT", "VSS"): pytest.approx(0.07e-15)}


def test_large_coupling_is_kept():
    caps = capacitors(merge.merge(netlist("C0 PA_D RFOUT 2e-15")))
    assert caps == {("PA_D", "RFOUT"): pytest.approx(2e-15)}


@pytest.mark.parametrize("lines", [
    ["C0 PA_D 1e-15"],
    ["C0 PA_D RFOUT one"],
    ["X0 a b VSS rppd l=20u w=0.5u m=2"],
    ["X0 PA_D g VSS VSS sg13_hv_nmos w=8u"],
    ["X0 PA_D g VSS VSS sg13_hv_nmos w=8u l=0.45u", "+ ad=1p"],
    ["Rfloat0 island VSS 1e15"],
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(*lines))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge("C0 PA_D VSS 1e-15\n")


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


# RESISTIVE EXTRACTION

def wires(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Rm"):
            _, first, second, ohms = line.split()
            found[tuple(sorted((first, second)))] = float(ohms)
    return found


DRAIN = "X0 RFOUT__end g VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=0.45u"


def test_series_chain_folds_to_the_summed_resistance_with_half_the_capacitance_at_each_end():
    text = merge.merge(netlist("Rw0 RFOUT RFOUT__a 20", "Rw1 RFOUT__a RFOUT__end 20", "C0 RFOUT__a VSS 4e-15",
                               DRAIN))
    assert wires(text) == {("RFOUT", "RFOUT__end"): pytest.approx(40.0)}
    caps = capacitors(text)
    assert caps[("RFOUT", "VSS")] == pytest.approx(2e-15)
    assert caps[("RFOUT__end", "VSS")] == pytest.approx(2e-15)
    assert "RFOUT__a" not in text


def test_uneven_chain_gives_the_nearer_end_the_larger_share():
    caps = capacitors(merge.merge(netlist("Rw0 RFOUT RFOUT__a 10", "Rw1 RFOUT__a RFOUT__end 30",
                                          "C0 RFOUT__a VSS 4e-15", DRAIN)))
    assert caps[("RFOUT", "VSS")] == pytest.approx(3e-15)
    assert caps[("RFOUT__end", "VSS")] == pytest.approx(1e-15)


def test_parallel_wires_combine():
    text = merge.merge(netlist("Rw0 RFOUT RFOUT__end 10", "Rw1 RFOUT__end RFOUT 30", DRAIN))
    assert wires(text) == {("RFOUT", "RFOUT__end"): pytest.approx(7.5)}


@pytest.mark.parametrize("middle, extra", [
    ("RFOUT__tap", "X1 RFOUT__tap g VSS VSS sg13_lv_nmos w=1u l=0.13u"),
    ("RFOUT__tap", "X1 RFOUT__tap PA_D cap_cmim l=10u w=10u"),
    ("PA_D", ""),
    ("x3_po", ""),
])
def test_terminal_port_and_named_node_are_never_folded(middle, extra):
    lines = [f"Rw0 RFOUT {middle} 20", f"Rw1 {middle} RFOUT__end 20", f"C0 {middle} VSS 4e-15", DRAIN]
    text = merge.merge(netlist(*lines, *([extra] if extra else [])))
    assert wires(text) == {tuple(sorted(("RFOUT", middle))): pytest.approx(20.0),
                           tuple(sorted((middle, "RFOUT__end"))): pytest.approx(20.0)}
    assert capacitors(text)[tuple(sorted((middle, "VSS")))] == pytest.approx(4e-15)


def test_short_wire_joins_its_nodes():
    text = merge.merge(netlist("Rw0 RFOUT RFOUT__end 0.001", DRAIN))
    assert wires(text) == {}
    (line,) = devices(text, "sg13_hv_nmos")
    assert line.split()[1] == "RFOUT"


def test_fingers_on_their_own_nodes_become_m_copies_behind_their_mean_spreading():
    text = merge.merge(netlist(
        "Rw0 PA_D PA_D__d1 10",
        "Rw1 PA_D PA_D__d2 30",
        "X0 PA_D__d1 g VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0",
        "X1 VSS g PA_D__d2 VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=8u l=0.45u pre_layout=0"))
    (line,) = devices(text, "sg13_hv_nmos")
    drain = line.split()[1]
    assert value(line, "w") == "8u" and value(line, "m") == "2" and "ng=" not in line
    # the second finger's source is on PA_D, so its as counts as drain area
    assert value(line, "ad") == "3p" and value(line, "as") == "2.5p"
    assert value(line, "pd") == "8u" and value(line, "ps") == "8u"
    # half the current in each finger: the mean drain voltage is (10 + 30) / 4 ohm per ampere
    assert wires(text) == {tuple(sorted(("PA_D", drain))): pytest.approx(10.0)}


def test_repeat_writes_one_instance_per_finger_with_no_m():
    lines = ["Rw0 PA_D PA_D__d1 10", "Rw1 PA_D PA_D__d2 30",
             "X0 PA_D__d1 g VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0",
             "X1 VSS g PA_D__d2 VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=8u l=0.45u pre_layout=0",
             "X2 PA_D__d1 g VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.45u pre_layout=0"]
    copied = merge.merge(netlist(*lines))
    repeated = merge.merge(netlist(*lines), repeat=True)
    assert len(devices(copied, "sg13_hv_nmos")) == 2
    found = devices(repeated, "sg13_hv_nmos")
    assert len(found) == 3
    assert all(" m=" not in line for line in found)
    names = sorted(line.split()[0] for line in found)
    assert len(set(names)) == 3
    assert sorted(value(line, "w") for line in found) == ["4u", "8u", "8u"]
    assert wires(repeated) == wires(copied)


def test_resistor_legs_stay_apart_with_their_heads_joined():
    text = merge.merge(netlist(
        "X0 x1_po VCAS__t0 VSS__b0 rppd l=20u w=0.5u postsim=1",
        "X1 net_7__a x1_po__t1 VSS__b1 rppd l=30u w=0.5u postsim=1",
        "Rw0 net_7 net_7__a 30",
        "Rw1 x1_po x1_po__t1 1",
        "Rw2 VCAS VCAS__t0 1",
        "Rw3 VSS VSS__b0 1",
        "Rw4 VSS VSS__b1 1",
        "X2 x1_po g VSS VSS sg13_hv_nmos w=1u l=0.45u"))
    legs = devices(text, "rppd")
    assert len(legs) == 2
    assert {line.split()[1] for line in legs} | {line.split()[2] for line in legs} >= {"net_7"}
    assert all(value(line, "postsim") == "1" for line in legs)


@pytest.mark.parametrize("line", [
    "Rw0 RFOUT RFOUT__end",
    "Rw0 RFOUT RFOUT__end ten",
    "Rw0 RFOUT RFOUT__end -5",
    "Rw0 RFOUT RFOUT__end r=5",
])
def test_garbled_wire_fails(line):
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(line, DRAIN))


def test_fingers_on_separate_pieces_fail():
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(
            "Rw0 PA_D PA_D__d1 10",
            "Rw1 RFOUT RFOUT__x 10",
            "X0 PA_D__d1 g VSS VSS sg13_hv_nmos w=8u l=0.45u",
            "X1 PA_D__d2 g VSS VSS sg13_hv_nmos w=8u l=0.45u"))
