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
    return generator.netlist(2.0, generator.SPAN)[1]


def test_netlist_and_layout_sizes_agree(netlist_text):
    text = netlist_text
    assert ".subckt hulvar_array RFOUT PA_D TH0 " in text
    assert " TH30 OFF VGATE VCAS VDRV VSS" in text
    cells = re.findall(r"^X(\d+) RFOUT PA_D TH(\d+) OFF VGATE VCAS VDRV VSS hulvar_cell (.*)$", text, re.M)
    assert len(cells) == 31
    sizes = generator.layout_sizes(2.0, generator.SPAN)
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
