import re
import sys
from pathlib import Path

import numpy as np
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


# LUMPED REDUCTION

MIM_A = "X5 PA_D__a RFOUT cap_cmim l=10u w=10u"
MIM_B = "X6 PA_D__b RFOUT cap_cmim l=10u w=10u"


def test_star_node_becomes_delta_with_its_capacitance_split_by_conductance():
    text = merge.merge(netlist("Rw0 PA_D PA_D__s 10", "Rw1 PA_D__s PA_D__a 20", "Rw2 PA_D__s PA_D__b 40",
                               "C0 PA_D__s VSS 7e-15", MIM_A, MIM_B), lumped=True)
    assert "PA_D__s" not in text
    # 10, 20 and 40 ohm in star are 35, 70 and 140 ohm in delta
    assert wires(text) == {("PA_D", "PA_D__a"): pytest.approx(35.0), ("PA_D", "PA_D__b"): pytest.approx(70.0),
                           ("PA_D__a", "PA_D__b"): pytest.approx(140.0)}
    caps = capacitors(text)
    assert caps[("PA_D", "VSS")] == pytest.approx(4e-15)
    assert caps[("PA_D__a", "VSS")] == pytest.approx(2e-15)
    assert caps[("PA_D__b", "VSS")] == pytest.approx(1e-15)


@pytest.mark.parametrize("middle, device", [
    ("PA_D__t", "X7 PA_D__t RFOUT cap_cmim l=10u w=10u"),
    ("PA_D__t", "X7 RFOUT__x g PA_D__t VSS sg13_hv_nmos w=1u l=0.45u"),
    ("PA_D", ""),
])
def test_port_and_device_terminal_are_never_eliminated(middle, device):
    lines = [f"Rw0 PA_D__a {middle} 20", f"Rw1 {middle} PA_D__b 30", MIM_A, MIM_B]
    if middle != "PA_D":
        lines.append(f"Rw2 PA_D {middle} 5")
    text = merge.merge(netlist(*lines, *([device] if device else [])), lumped=True)
    found = wires(text)
    assert found[tuple(sorted(("PA_D__a", middle)))] == pytest.approx(20.0)
    assert found[tuple(sorted((middle, "PA_D__b")))] == pytest.approx(30.0)


def test_lumped_fingers_become_one_group_behind_their_spreading():
    text = merge.merge(netlist(
        "Rw0 PA_D PA_D__d1 10",
        "Rw1 PA_D PA_D__d2 30",
        "X0 PA_D__d1 g VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=0.45u pre_layout=0",
        "X1 VSS g PA_D__d2 VSS sg13_hv_nmos ad=3p pd=10u as=5p ps=12u w=8u l=0.45u pre_layout=0"), lumped=True)
    (line,) = devices(text, "sg13_hv_nmos")
    assert value(line, "m") == "2"
    assert wires(text) == {tuple(sorted(("PA_D", line.split()[1]))): pytest.approx(10.0)}


def resistance(text, first, second):
    """Resistance between two nodes of the netlist's wire resistors."""
    found = wires(text)
    nodes = sorted({node for pair in found for node in pair})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for (one, other), ohms in found.items():
        for a, b in ((one, other), (other, one)):
            laplacian[index[a], index[a]] += 1.0 / ohms
            laplacian[index[a], index[b]] -= 1.0 / ohms
    current = np.zeros(len(nodes))
    current[index[first]] = 1.0
    current[index[second]] = -1.0
    keep = [position for position in range(len(nodes)) if position != index[second]]
    voltage = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[first])]


def ladder():
    """Two rails of five wire nodes, rungs between them, PA_D at one end and a MIM at each node."""
    lines = ["Rw0 PA_D PA_D__a0 1", "Rw1 PA_D PA_D__b0 2"]
    for position in range(5):
        lines.append(f"Rw{10 + position} PA_D__a{position} PA_D__b{position} {3 + position}")
        lines.append(f"X{10 + position} PA_D__a{position} RFOUT cap_cmim l=10u w=10u")
        lines.append(f"X{20 + position} PA_D__b{position} RFOUT cap_cmim l=10u w=10u")
        if position:
            lines.append(f"Rw{20 + position} PA_D__a{position - 1} PA_D__a{position} 1.5")
            lines.append(f"Rw{30 + position} PA_D__b{position - 1} PA_D__b{position} 2.5")
    return netlist(*lines)


def test_large_net_becomes_a_tree_that_keeps_each_terminal_resistance_to_the_port():
    full = merge.merge(ladder())
    text = merge.merge(ladder(), lumped=True)
    found = wires(text)
    nodes = {node for pair in found for node in pair}
    assert len(found) == len(nodes) - 1
    for side in "ab":
        for position in range(5):
            terminal = f"PA_D__{side}{position}"
            ratio = resistance(text, terminal, "PA_D") / resistance(full, terminal, "PA_D")
            assert 1.0 - merge.SHARE - 1e-5 <= ratio <= 1.0 + 1e-5


@pytest.mark.parametrize("count, graded, sizes", [
    (8, [True, False], [1, 1, 2, 4]),
    (8, [False, True], [4, 2, 1, 1]),
    (16, [True, False], [1, 1, 2, 4, 8]),
    (10, [True, False], [1, 1, 2, 4, 2]),
    (4, [True, False], [1, 1, 1, 1]),
    (8, [False, False], [8]),
])
def test_grading(count, graded, sizes):
    assert merge.grading(count, graded) == sizes


def test_long_rppd_chain_joins_in_groups_doubling_away_from_the_plate():
    lines = ["Rw0 VDRV VDRV__t 1", "X20 PA_D x1_pd cap_cmim l=10u w=10u"]
    nodes = ["x1_pd"] + [f"net_{position}" for position in range(1, 8)] + ["VDRV__t"]
    for position in range(8):
        lines.append(f"X{position} {nodes[position]} {nodes[position + 1]} VSS rppd l=10u w=0.5u postsim=1")
    lines.append("C0 net_1 VSS 4e-15")
    text = merge.merge(netlist(*lines).replace("RFOUT PA_D VSS", "RFOUT PA_D VDRV VSS"), lumped=True)
    legs = {(line.split()[1], line.split()[2]): value(line, "l") for line in devices(text, "rppd")}
    assert legs == {("x1_pd", "net_1"): "10u", ("net_1", "net_2"): "10u", ("net_2", "net_4"): "20u",
                    ("net_4", "VDRV__t"): "40u"}
    assert all(value(line, "postsim") == "1" for line in devices(text, "rppd"))
    assert capacitors(text)[("VSS", "net_1")] == pytest.approx(4e-15)


def test_short_rppd_chain_keeps_its_legs_apart():
    lines = ["Rw0 VCAS VCAS__t 1", "X20 RFOUT x1_po cap_cmim l=10u w=10u",
             "X0 x1_po net_1 VSS rppd l=20u w=0.5u", "X1 net_1 net_2 VSS rppd l=20u w=0.5u",
             "X2 net_2 VCAS__t VSS rppd l=20u w=0.5u"]
    text = merge.merge(netlist(*lines).replace("RFOUT PA_D VSS", "RFOUT PA_D VCAS VSS"), lumped=True)
    assert sorted(value(line, "l") for line in devices(text, "rppd")) == ["20u", "20u", "20u"]


@pytest.mark.parametrize("order", [1, -1])
def test_couplings_between_two_nets_join_into_one(order):
    items = [(("OFF__a", "PA_D__a"), 1e-15), (("OFF__a", "PA_D__b"), 2e-15), (("OFF__a", "PA_D__c"), 3e-15),
             (("OFF__b", "PA_D__a"), 4e-15), (("OFF__b", "PA_D__c"), 0.5e-15), (("OFF__a", "VSS"), 7e-15),
             (("PA_D__b", "VSS"), 8e-15), (("PA_D__a", "PA_D__c"), 9e-15)]
    caps = dict(items[::order])
    merge.gather(caps)
    # OFF__a takes 6 fF of the 10.5 fF, PA_D__a 5 fF; couplings to VSS and within PA_D stay
    assert caps == {("OFF__a", "PA_D__a"): pytest.approx(10.5e-15), ("OFF__a", "VSS"): 7e-15,
                    ("PA_D__b", "VSS"): 8e-15, ("PA_D__a", "PA_D__c"): 9e-15}


def shared_path(device):
    """Two terminals behind 10 ohm each on a 2 ohm path from VDRV shared with three more."""
    lines = ["Rw0 VDRV VDRV__hub 2"]
    for position in range(5):
        lines.append(f"Rw{1 + position} VDRV__hub VDRV__t{position} 10")
        lines.append(device.format(node=f"VDRV__t{position}", index=position))
    return netlist(*lines).replace("RFOUT PA_D VSS", "RFOUT PA_D VDRV VSS")


def test_bias_net_hangs_its_branches_higher_than_a_carrier_net():
    # 2 ohm of 12 is under BIAS and over SHARE
    bias = merge.merge(shared_path("X{index} {node} g{index} VSS VSS sg13_lv_pmos w=1u l=0.13u"), lumped=True)
    carrier = merge.merge(shared_path("X{index} {node} RFOUT cap_cmim l=10u w=10u"), lumped=True)
    for text in (bias, carrier):
        assert resistance(text, "VDRV__t0", "VDRV") == pytest.approx(12.0, rel=1e-5)
    assert resistance(bias, "VDRV__t0", "VDRV__t1") == pytest.approx(24.0, rel=1e-5)
    assert resistance(carrier, "VDRV__t0", "VDRV__t1") == pytest.approx(20.0, rel=1e-5)


@pytest.mark.parametrize("lines", [
    ["X0 PA_D__a RFOUT cap_cmim l=10u w=10u", "C0 PA_D__a VSS 1e-15"],
    ["Rw0 PA_D PA_D__a ten", MIM_A],
    ["Rw0 PA_D PA_D__a -5", MIM_A],
    ["Rw0 PA_D PA_D__a 5", "Rw1 RFOUT RFOUT__x 5", MIM_A, "X2 PA_D__z g VSS VSS sg13_hv_nmos w=1u l=0.45u",
     "X3 PA_D__y g VSS VSS sg13_hv_nmos w=1u l=0.45u"],
])
def test_garbled_resistive_netlist_fails_the_lumped_reduction(lines):
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(*lines), lumped=True)


def test_lumped_option_writes_the_netlist(tmp_path):
    source = tmp_path / "rc.spice"
    source.write_text(netlist("Rw0 PA_D PA_D__s 10", "Rw1 PA_D__s PA_D__a 20", "Rw2 PA_D__s PA_D__b 40",
                              MIM_A, MIM_B))
    assert merge.main(["--lumped", str(source), str(tmp_path / "lumped.spice")]) == 0
    assert "PA_D__s" not in (tmp_path / "lumped.spice").read_text()
    assert merge.main(["--lumped", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
