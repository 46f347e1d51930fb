import importlib.util
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

# design/array.py by path, because the name is taken by the standard module
_spec = importlib.util.spec_from_file_location("array_generator", ROOT / "design" / "array.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)


def test_placement_is_a_permutation_centred_at_every_code():
    row = generator.placement(31)
    assert sorted(row) == list(range(31))
    position = {line: place for place, line in enumerate(row)}
    assert position[0] == 15
    worst = 0
    for code in range(1, 32):
        offsets = [position[line] - 15 for line in range(code)]
        # a linear gradient adds at most half the code's count of cell-pitch steps at any code
        assert abs(sum(offsets)) <= (code + 1) // 2
        worst = max(worst, abs(sum(offsets)))
    in_line = max(abs(sum(place - 15 for place in range(code))) for code in range(1, 32))
    assert worst * 5 < in_line


def test_placement_pairs_straddle_the_middle():
    position = {line: place for place, line in enumerate(generator.placement(31))}
    for first in range(1, 31, 2):
        assert position[first] + position[first + 1] == 30


def test_placement_needs_an_odd_count():
    with pytest.raises(ValueError):
        generator.placement(30)


def test_plate_length_counts_bends():
    assert generator.plate_length(48.0, 0) == pytest.approx(48.0)
    assert generator.plate_length(23.5, 1) == pytest.approx(48.18)
    assert generator.plate_length(48.0, 7) == pytest.approx(392.26)
    with pytest.raises(ValueError):
        generator.plate_length(-1.0, 1)
    with pytest.raises(ValueError):
        generator.plate_length(10.0, 1.5)


def test_junctions_of_one_and_six_fingers():
    assert generator.junctions(0.5, 1) == pytest.approx((0.17, 0.17, 1.68, 1.68))
    area_s, area_d, perim_s, perim_d = generator.junctions(48.0, 6)
    assert (area_s, area_d) == pytest.approx((11.52, 9.12))
    assert (perim_s, perim_d) == pytest.approx((66.88, 50.28))
    with pytest.raises(ValueError):
        generator.junctions(10.0, 3)


@pytest.fixture(scope="module")
def netlist_text():
    return generator.netlist(2.0, generator.SPAN, generator.core_c_s())[1]


def test_netlist_and_layout_sizes_agree(netlist_text):
    text = netlist_text
    assert ".subckt hulvar_array RFOUT PA_D TH0 " in text
    assert " TH30 OFF VGATE VCAS VDRV VSS" in text
    cells = re.findall(r"^X(\d+) RFOUT PA_D TH(\d+) OFF VGATE VCAS VDRV VSS hulvar_cell (.*)$", text, re.M)
    assert len(cells) == 31
    sizes = generator.layout_sizes(2.0, generator.SPAN, generator.core_c_s())
    drain = re.search(r"^set drain \{(.*)\}$", sizes, re.M).group(1)
    triples = re.findall(r"\{(\S+) (\S+) (\S+)\}", drain)
    assert len(triples) == 31
    for (index, line, parameters), (side, width, fingers) in zip(cells, triples):
        assert index == line
        assert f"ld={side}u" in parameters
        assert f"wd={width}u" in parameters
        assert f"ngd={fingers} " in parameters
        assert "lo=30.00u" in parameters and "lrd=48.00u brd=7" in parameters
    assert "set output_plate {95.14 4}" in sizes
    assert "set drain_plate {392.26 8}" in sizes


def test_committed_netlist_is_current(netlist_text):
    assert (ROOT / "spice" / "hulvar_array.spice").read_text() == netlist_text


# C_S FROM THE CORE

def test_core_c_s_of_the_committed_core():
    # two 72.05 um units: 5191.2 um2 at 1.5 fF/um2 and 288.2 um at 40 aF/um each
    assert generator.core_c_s() == pytest.approx(2 * (7.7868e-12 + 11.53e-15), abs=2e-15)


def core_file(tmp_path, *lines):
    path = tmp_path / "core.spice"
    path.write_text("\n".join([".subckt hulvar_core PA_D RFOUT VSS", *lines, ".ends hulvar_core", ""]))
    return path


def test_core_c_s_sums_the_units_either_way_round(tmp_path):
    path = core_file(tmp_path, "Xcs1 PA_D RFOUT cap_cmim w=50u l=40u", "Xcs2 RFOUT PA_D cap_cmim w=10u l=10u",
                     "Xcsh PA_D VSS cap_cmim w=37.4u l=37.4u")
    expected = 1.5e-15 * (2000 + 100) + 40e-18 * (180 + 40)
    assert generator.core_c_s(path) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("lines, message", [
    (["Xcs1 PA_D RFOUT cap_cmim w=50u"], "not a cap_cmim"),
    (["Xcs1 PA_D RFOUT cap_cmim w=50u l=fortyu"], "not a cap_cmim"),
    (["Xcs1 PA_D VSS cap_cmim w=50u l=50u"], "not between PA_D and RFOUT"),
    (["Xcs1 PA_D RFOUT cap_cmim w=0u l=50u"], "no area"),
    (["Xcsh PA_D VSS cap_cmim w=37.4u l=37.4u"], "no C_s unit"),
])
def test_core_c_s_rejects_a_bad_core(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        generator.core_c_s(core_file(tmp_path, *lines))


def test_core_c_s_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        generator.core_c_s(tmp_path / "absent.spice")


def test_shape_c_s_where_the_network_has_zvs_and_where_not(monkeypatch):
    assert generator.shape_c_s(12e-12, 2.0) == 12e-12
    assert generator.shape_c_s(15.6e-12, 2.0) == generator.SHAPE_C_S
    monkeypatch.setattr(generator, "SHAPE_C_S", 16e-12)
    with pytest.raises(ValueError, match="larger"):
        generator.shape_c_s(15.6e-12, 2.0)


def test_main_writes_c_p_and_fails_on_a_bad_core(tmp_path, capsys):
    out, cp = tmp_path / "array.spice", tmp_path / "cp.txt"
    assert generator.main(["--out", str(out), "--cp-out", str(cp)]) == 0
    assert "C_s 15.597 pF in the core, drain steps shaped at 13.550 pF" in capsys.readouterr().out
    values = generator.classe.read_cp_file(cp)
    assert len(values) == 32
    assert values[0] == pytest.approx(generator.c_p_per_code()[0], rel=1e-6)
    assert values[0] > values[-1]
    bad = core_file(tmp_path, "Xcsh PA_D VSS cap_cmim w=37.4u l=37.4u")
    assert generator.main(["--core", str(bad), "--out", str(tmp_path / "other.spice")]) == 1
    assert "no C_s unit" in capsys.readouterr().err
