"""Writes the code-stepping decks bench/sweep.sp, bench/sweepdown_high.sp and bench/sweepdown_low.sp."""

import argparse
import sys
from pathlib import Path

CELLS = 31
PLATES = 0.2  # plate level that an open output plate must stay above

# TIMING
# Code 0 (or code 31 going down) covers the carrier's and the detector's start-up up to FIRST, and
# every later code is held for DWELL. bench/post.py reads its windows from these.
FIRST = 110e-9
DWELL = 25e-9
START = 12e-9  # plate and peak measures start once the carrier has run 10 ns
SETTLED = 20e-9  # an output plate's settled minimum starts this long after its line rises
FLOOR = 10e-9  # and its floor for the recovery rows this long after
LOW_ENTRY = 60e-9  # code 16, stepped to from code 31, is held this long before its first read
HOLD = 150e-9  # code 0 is held this long after its first read

HEAD = """* Written by bench/steps.py; change the generator, not this deck.
.include spice/hulvar_array.spice
.include spice/hulvar_core.spice
.include bench/lib/fixture.inc
.include bench/lib/carrier.inc
.param trf=2n
.option method=gear reltol=1e-3

* CARRIER
* 900 MHz into the carrier buffer through 50 ohm with 50 ps edges, low until trf
VRF rfin_s 0 pulse(0 {vdd} {trf} 50p 50p 0.50556n 1.11111n)
Rrf rfin_s rfin_a 50

* ENABLE, TEST MODE AND CODE
"""

ENABLE = """VEN en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_s en 1k
VDE de_s 0 pwl(0 0 2n 0 2.1n {vdd})
Rde de_s det_en 1k
"""

OBSERVER = ("\n* CODE OBSERVER\nBcode code 0 v=("
            + "+".join(f"v(th{line})" for line in range(CELLS)) + ")/{vdd}\n\n"
            + "Xcore rfin en det_en " + " ".join(f"th{line}" for line in range(CELLS))
            + " pa_d rfout det vdrv vcas 0 hulvar_core\n\n")

CONTROL = """.control
{note}set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
tran 10p {stop} 0 20p
wrdata {name}.dat {written}
"""

DETECTOR_NODES = ("v(xcore.xdet.ven) v(xcore.xdet.fd) v(xcore.xdet.gate) v(xcore.xdet.hold) v(xcore.xdet.nb) "
                  "v(xcore.xdet.filt) v(xcore.xdet.pb)")


def ns(seconds):
    """SPICE time in nanoseconds, to 0.1 ps."""
    text = f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def step(level, edges, start):
    """PWL source of one thermometer line from level start, toggled at each edge with a 100 ps ramp."""
    if not edges:
        return "{vdd}" if start else "0"
    levels = ("0", "{vdd}")
    points = [f"0 {levels[start]}"]
    state = start
    for edge in edges:
        points += [f"{ns(edge)} {levels[state]}", f"{ns(edge + 0.1e-9)} {levels[1 - state]}"]
        state = 1 - state
    return f"pwl({' '.join(points)})"


def lines(edges, start):
    text = ""
    for line in range(CELLS):
        text += f"Vth{line} th{line}_s 0 {step(line, edges[line], start)}\n"
        text += f"Rth{line} th{line}_s th{line} 1k\n"
    return text


def sweep_edges():
    return [[FIRST + line * DWELL] for line in range(CELLS)]


def sweep_stop():
    return FIRST + CELLS * DWELL


def picoseconds(seconds):
    return round(seconds, 15)


def high_ends():
    """End of each read window and its code, from code 31 down to code 16."""
    return tuple((picoseconds(FIRST + (31 - code) * DWELL), code) for code in range(31, 15, -1))


def low_ends():
    """Code 16 read LOW_ENTRY after its step from code 31, each code down to 0, code 0 held, then code 1."""
    entry = FIRST + LOW_ENTRY
    ends = [(picoseconds(entry + (16 - code) * DWELL), code) for code in range(16, -1, -1)]
    held = ends[-1][0] + HOLD
    return tuple(ends + [(picoseconds(held), 0), (picoseconds(held + DWELL), 1)])


def sweep_deck():
    stop = sweep_stop()
    edges = sweep_edges()
    text = "* hulvar sweep: drain peak, efficiency, detector level and stress, and plate extremes over all 32 codes\n"
    text += HEAD
    text += (f"* code k is held from {ns(FIRST)} + (k-1)*{ns(DWELL)}; code 0 also covers the detector's start-up, "
             f"up to {(FIRST - 20e-9) * 1e9:.0f} ns\n")
    text += ENABLE + lines(edges, 0) + OBSERVER
    plates = " ".join(f"v(xcore.xarr.x{line}_po) v(xcore.xarr.x{line}_pd)" for line in range(CELLS))
    text += CONTROL.format(
        note="* 20 ps maximum step, 55 points a carrier period: against 10 ps at tt the peaks read up to 11 mV\n"
             "* lower, output power 0.02 to 0.04 dB lower at every code and detector steps 0.01 mV lower (design\n"
             "* notes, CI time)\n",
        saved=("v(rfout) v(pa_d) v(xcore.xsw.mid) v(det) v(code) v(xcore.gate) v(vdrv_b) vpa#branch v(vpa_b) "
               f"{DETECTOR_NODES} {plates}"),
        stop=ns(stop), name="sweep",
        written=f"v(rfout) v(pa_d) v(det) v(code) v(xcore.gate) v(vdrv_b) vpa#branch v(vpa_b) {DETECTOR_NODES}")
    text += "* each plate is judged while its switch is open: output plates after their line rises, drain plates before\n"
    for line in range(CELLS):
        rise = edges[line][0]
        plate = f"v(xcore.xarr.x{line}_po)"
        drain = f"v(xcore.xarr.x{line}_pd)"
        text += f"meas tran po_min_{line} min {plate} from={ns(rise)} to={ns(stop)}\n"
        text += f"meas tran po_max_{line} max {plate} from={ns(rise)} to={ns(stop)}\n"
        text += f"meas tran po_settled_min_{line} min {plate} from={ns(rise + SETTLED)} to={ns(stop)}\n"
        text += f"meas tran pd_min_{line} min {drain} from={ns(START)} to={ns(rise)}\n"
        text += f"meas tran pd_max_{line} max {drain} from={ns(START)} to={ns(rise)}\n"
    text += f"meas tran lv_drain_max max v(xcore.xsw.mid) from={ns(START)} to={ns(stop)}\n"
    text += ("* each output plate's recovery after its line rises: the last 0.2 V crossing of the run, and its\n"
             f"* lowest point from {FLOOR * 1e9:.0f} ns after the edge\n")
    for line in range(CELLS):
        rise = edges[line][0]
        plate = f"v(xcore.xarr.x{line}_po)"
        text += f"meas tran po_up_{line} when {plate}={PLATES} cross=LAST\n"
        text += f"meas tran po_floor_{line} min {plate} from={ns(rise + FLOOR)} to={ns(stop)}\n"
    return text + ".endc\n.end\n"


def down_deck(name, title, comment, edges, stop, note):
    text = f"* hulvar {name}: {title}\n" + HEAD + comment + ENABLE + lines(edges, 1) + OBSERVER
    text += CONTROL.format(note=note, saved="v(rfout) v(det) v(code)", stop=ns(stop), name=name,
                           written="v(rfout) v(det) v(code)")
    return text + ".endc\n.end\n"


def high_deck():
    edges = [[] for _ in range(CELLS)]
    for line in range(16, CELLS):
        edges[line] = [FIRST + (30 - line) * DWELL]
    comment = (f"* code 31 covers the detector's start-up to {ns(FIRST)}, then code k is held from "
               f"{ns(FIRST)} + (30-k)*{ns(DWELL)}\n")
    note = ("* 20 ps maximum step, 55 points a carrier period, as in sweepdown_low, whose detector steps moved\n"
            "* by 0.011 mV against 10 ps at tt; this deck was not run at both steps (design notes, CI time)\n")
    return down_deck("sweepdown_high", "detector level stepping down from code 31 to code 16", comment, edges,
                     high_ends()[-1][0], note)


def low_deck():
    ends = low_ends()
    entry = FIRST + LOW_ENTRY
    held, back = ends[-2][0], ends[-1][0]
    edges = [[] for _ in range(CELLS)]
    for line in range(16, CELLS):
        edges[line] = [FIRST]
    for line in range(16):
        edges[line] = [entry + (15 - line) * DWELL]
    edges[0].append(held)
    comment = ("* The detector starts at code 31, because a start at code 16 doubles the run time. Code 16 follows\n"
               f"* from {ns(FIRST)} to {ns(entry)}, then code k is held from {ns(entry)} + (15-k)*{ns(DWELL)}, "
               f"code 0 to {ns(held)} and code 1 from {ns(held)}.\n")
    note = ("* 20 ps maximum step, 55 points a carrier period: against 10 ps at tt the detector steps read\n"
            "* 0.011 mV lower and the hold drift moved by 0.001 mV (design notes, CI time)\n")
    return down_deck("sweepdown_low", "detector level stepping down from code 16 to code 0, held, then one step up",
                     comment, edges, back, note)


DECKS = {"sweep": sweep_deck, "sweepdown_high": high_deck, "sweepdown_low": low_deck}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).resolve().parent),
                        help="folder for the decks (default: bench/)")
    parser.add_argument("--check", action="store_true", help="fail if a deck in the folder differs")
    args = parser.parse_args(argv)
    stale = []
    for name, deck in DECKS.items():
        path = Path(args.folder) / f"{name}.sp"
        text = deck()
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    if stale:
        print("steps: out of date, run python3 bench/steps.py: " + " ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
