"""Writes spice/hulvar_array.spice, and the sizes for layout/hulvar_array.tcl, from the ZVS schedule."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import classe  # noqa: E402

CELLS = 31
CORE = Path(__file__).resolve().parents[1] / "spice" / "hulvar_core.spice"
SERIES_UNIT = re.compile(r"^(Xcs\d+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")
# Where the ideal network has no ZVS point at code 0 at the core's C_s (above about 13.7 pF), the
# steps keep the shape of the schedule at 13.55 pF, the C_s on which SPAN was set and the array drawn.
SHAPE_C_S = 13.55e-12

# CELL FIGURES AT TT
# AC run of bench/char/cell.sp at tt: output branch on and off, and the drain branch at ld=10u, wd=300u
OUTPUT_ON = 0.886e-12
OUTPUT_OFF = 25.9e-15
DRAIN_REFERENCE_MIM = 150e-15
DRAIN_REFERENCE_STEP = 151.5e-15 - 67.7e-15
DRAIN_REFERENCE_WIDTH = 300.0
RFOUT_FIXED = 50e-15 + 140e-15  # detector tap and wiring
SPAN = 2.28e-12  # C_sh added from code 0 to code 31, set on the top bench

# DEVICES EQUAL IN EVERY CELL (um)
OUTPUT_MIM = 30.0  # 1.35 pF
OUTPUT_SWITCH_WIDTH = 48.0
OUTPUT_SWITCH_FINGERS = 6
OUTPUT_PLATE = 22.9  # rppd leg, 50 kohm with three bends
OUTPUT_PLATE_BENDS = 3
DRAIN_PLATE = 48.0  # rppd leg, 200 kohm with seven bends
DRAIN_PLATE_BENDS = 7
PLATE_WIDTH = 0.5
GATE_N = 0.5
GATE_P = 2.0
PULL_DOWN = 0.5

# KIT GEOMETRY
MIM_AREA = 1.5e-15  # F/um^2
MIM_PERIMETER = 40e-18  # F/um
Z1, Z2 = 0.34, 0.38  # source/drain extension, um
FINGER_MAX = 10.0  # um
RPPD_BEND_PS = 0.18  # um of length that LVS adds per bend beyond two widths


def mim_capacitance(width, length):
    """Capacitance of a cap_cmim of the given sides in um, area and perimeter terms as in the kit's model."""
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)


def core_c_s(path=CORE):
    """C_s of the core netlist: the sum of its Xcs units, each a cap_cmim between PA_D and RFOUT."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    total, units = 0.0, 0
    for number, line in enumerate(lines, 1):
        if not re.match(r"^Xcs\d+\s", line):
            continue
        match = SERIES_UNIT.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a cap_cmim with w and l in um: {line!r}")
        if {match.group(2), match.group(3)} != {"PA_D", "RFOUT"}:
            raise ValueError(f"{path}:{number}: {match.group(1)} is not between PA_D and RFOUT")
        width, length = float(match.group(4)), float(match.group(5))
        if width <= 0 or length <= 0:
            raise ValueError(f"{path}:{number}: {match.group(1)} has no area")
        total += mim_capacitance(width, length)
        units += 1
    if not units:
        raise ValueError(f"{path}: no C_s unit (Xcs1, Xcs2, ...)")
    return total


def shape_c_s(c_s, r_switch):
    """C_s whose ZVS schedule shapes the drain steps, for a core with the given C_s."""
    if classe.Network(c_s=c_s, r_switch=r_switch).zvs_c_sh(c_p_per_code()[0]):
        return c_s
    if SHAPE_C_S > c_s:
        raise ValueError(f"C_s of {c_s * 1e12:.3f} pF has no ZVS point at code 0, and the shape C_s of "
                         f"{SHAPE_C_S * 1e12:.2f} pF is larger")
    return SHAPE_C_S


def c_p_per_code():
    """C_p at RFOUT for codes 0 to 31: cell i has its output MIM on while the code is at most i."""
    return [RFOUT_FIXED + (CELLS - code) * OUTPUT_ON + code * OUTPUT_OFF for code in range(CELLS + 1)]


def mim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance."""
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def junctions(width, fingers):
    """as, ad (um^2) and ps, pd (um) of a one-finger or even-finger device, as the kit computes them."""
    if fingers == 1:
        return width * Z1, width * Z1, 2 * (width + Z1), 2 * (width + Z1)
    if fingers < 1 or fingers % 2:
        raise ValueError(f"{fingers} fingers: only one or an even number is supported")
    finger = width / fingers
    area_s = finger * (2 * Z1 + (fingers - 2) / 2 * Z2)
    area_d = finger * Z2 / 2 * fingers
    perim_s = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
    perim_d = (finger + Z2) * fingers
    return area_s, area_d, perim_s, perim_d


def plate_length(leg, bends, width=PLATE_WIDTH):
    """Straight length in um that LVS equates with an rppd of the given leg and bends."""
    if leg <= 0 or width <= 0 or bends < 0 or bends != int(bends):
        raise ValueError(f"rppd leg {leg} um, width {width} um, {bends} bends: not a resistor")
    return (bends + 1) * leg + (2 * width + RPPD_BEND_PS) * bends


def drain_cell(step):
    """MIM side, switch width and fingers of a drain branch whose on-minus-off capacitance is the given step."""
    # The switch scales with the MIM, so Q and the off ratio stay those of the reference cell.
    mim = step * DRAIN_REFERENCE_MIM / DRAIN_REFERENCE_STEP
    width = DRAIN_REFERENCE_WIDTH * mim / DRAIN_REFERENCE_MIM
    fingers = 2 * math.ceil(width / FINGER_MAX / 2)
    width = round(width / fingers, 2) * fingers
    return mim_side(mim), width, fingers


def drain_cells(r_switch, span, c_s):
    """ZVS schedule points and the (MIM side, switch width, fingers) of each line's drain branch."""
    points = classe.schedule(c_p_per_code(), shape_c_s(c_s, r_switch), r_switch=r_switch)
    shape = classe.drain_mim_steps([point.network_c_sh for point in points])
    # The network sets the shape of the steps. Their sum is set on the transistor bench, because the
    # switch's loss and the cells' finite Q move the ZVS point away from the ideal network's.
    steps = [span * step / sum(shape) for step in shape]
    return points, [drain_cell(step) for step in steps]


def placement(cells=CELLS):
    """Line held at each position of the row, left to right.

    Line 0 takes the middle and each later pair of lines straddles it, so the lines switched at
    any code sit about the middle and a linear gradient along the row cancels in every C_p step.
    """
    if cells < 1 or cells % 2 == 0:
        raise ValueError(f"{cells} cells: the placement needs an odd count")
    middle = cells // 2
    position = [middle]
    for offset in range(1, middle + 1):
        position += [middle - offset, middle + offset]
    row = [0] * cells
    for line, place in enumerate(position):
        row[place] = line
    return row


def shared_parameters():
    """Instance parameters of the devices equal in every cell."""
    out_s, out_d, out_ps, out_pd = junctions(OUTPUT_SWITCH_WIDTH, OUTPUT_SWITCH_FINGERS)
    n_area, _, n_perim, _ = junctions(GATE_N, 1)
    p_area, _, p_perim, _ = junctions(GATE_P, 1)
    f_area, _, f_perim, _ = junctions(PULL_DOWN, 1)
    return [("lo", f"{OUTPUT_MIM:.2f}u"), ("wo", f"{OUTPUT_SWITCH_WIDTH:.2f}u"), ("ngo", f"{OUTPUT_SWITCH_FINGERS}"),
            ("aso", f"{out_s:.3f}p"), ("ado", f"{out_d:.3f}p"), ("pso", f"{out_ps:.2f}u"), ("pdo", f"{out_pd:.2f}u"),
            ("lro", f"{OUTPUT_PLATE:.2f}u"), ("bro", f"{OUTPUT_PLATE_BENDS}"),
            ("lrd", f"{DRAIN_PLATE:.2f}u"), ("brd", f"{DRAIN_PLATE_BENDS}"),
            ("wn", f"{GATE_N:.2f}u"), ("an", f"{n_area:.3f}p"), ("pn", f"{n_perim:.2f}u"),
            ("wp", f"{GATE_P:.2f}u"), ("ap", f"{p_area:.3f}p"), ("pp", f"{p_perim:.2f}u"),
            ("wf", f"{PULL_DOWN:.2f}u"), ("af", f"{f_area:.3f}p"), ("pf", f"{f_perim:.2f}u")]


def cell_lines(cells):
    shared = " ".join(f"{key}={value}" for key, value in shared_parameters())
    lines = []
    for index, (side, width, fingers) in enumerate(cells):
        area_s, area_d, perim_s, perim_d = junctions(width, fingers)
        lines.append(f"X{index} RFOUT PA_D TH{index} OFF VGATE VCAS VDRV VSS hulvar_cell ld={side:.2f}u wd={width:.2f}u "
                     f"ngd={fingers} asd={area_s:.3f}p add={area_d:.3f}p psd={perim_s:.2f}u pdd={perim_d:.2f}u "
                     f"{shared}")
    return lines


def netlist(r_switch, span, c_s):
    points, cells = drain_cells(r_switch, span, c_s)
    lines_th = " ".join(f"TH{index}" for index in range(CELLS))
    head = [f"* Generated by design/array.py (ZVS schedule, {r_switch:g} ohm switch, {span * 1e12:g} pF in all);"
            " edit the generator, not this file.",
            f".subckt hulvar_array RFOUT PA_D {lines_th} OFF VGATE VCAS VDRV VSS", "",
            "* CELLS",
            "* drain MIMs follow the shape of the network's ZVS steps, scaled to the span above"]
    tail = [".ends hulvar_array", ""]
    return points, "\n".join(head + cell_lines(cells) + tail)


def layout_sizes(r_switch, span, c_s):
    """The same sizes as Tcl for layout/hulvar_array.tcl."""
    _, cells = drain_cells(r_switch, span, c_s)
    drain = " ".join(f"{{{side:.2f} {width:.2f} {fingers}}}" for side, width, fingers in cells)
    text = ["# Generated by design/array.py; edit the generator, not this file.",
            f"set cells {CELLS}",
            f"set placement {{{' '.join(str(line) for line in placement())}}}",
            f"set drain {{{drain}}}",
            f"set output_mim {OUTPUT_MIM:.2f}",
            f"set output_switch {{{OUTPUT_SWITCH_WIDTH:.2f} {OUTPUT_SWITCH_FINGERS}}}",
            f"set output_plate {{{plate_length(OUTPUT_PLATE, OUTPUT_PLATE_BENDS):.2f} {OUTPUT_PLATE_BENDS + 1}}}",
            f"set drain_plate {{{plate_length(DRAIN_PLATE, DRAIN_PLATE_BENDS):.2f} {DRAIN_PLATE_BENDS + 1}}}",
            f"set plate_width {PLATE_WIDTH:.2f}",
            f"set gate_n {GATE_N:.2f}",
            f"set gate_p {GATE_P:.2f}",
            f"set pull_down {PULL_DOWN:.2f}",
            ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r-switch", type=float, default=2.0, help="switch on-resistance in the network solve")
    parser.add_argument("--span", type=float, default=SPAN, help="sum of the drain steps in F")
    parser.add_argument("--core", default=str(CORE), help="core netlist that holds the C_s units")
    parser.add_argument("--out", default="spice/hulvar_array.spice")
    parser.add_argument("--tcl", help="also write the sizes for the layout script here")
    parser.add_argument("--cp-out", help="also write C_p per code, code 0 first, for design/classe.py --cp-file")
    args = parser.parse_args(argv)
    try:
        c_s = core_c_s(args.core)
        shape = shape_c_s(c_s, args.r_switch)
        points, text = netlist(args.r_switch, args.span, c_s)
    except ValueError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    if args.tcl:
        Path(args.tcl).write_text(layout_sizes(args.r_switch, args.span, c_s))
    if args.cp_out:
        Path(args.cp_out).write_text("".join(f"{c_p:.6e}\n" for c_p in c_p_per_code()))
    print(f"# C_s {c_s * 1e12:.3f} pF in the core, drain steps shaped at {shape * 1e12:.3f} pF")
    for point in points:
        print(f"{point.code:2d} C_p {point.c_p * 1e12:6.3f} pF  C_sh {point.network_c_sh * 1e12:6.3f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
