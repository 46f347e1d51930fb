"""Model bench: block runs at the corner, the fitted model per code, and its check against the core."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import evm  # noqa: E402
import hulvar_model  # noqa: E402
import measure  # noqa: E402
from measure import WaveformError  # noqa: E402

CARRIER = 900e6
PERIOD = 1.0 / CARRIER
LOAD = 50.0
CELLS = 31
CODES = CELLS + 1
BOND_WIRE = 2e-9  # bench/lib/fixture.inc
BOND_WIRE_Q = 60.0

# ARRAY RUN
HARMONICS = 3  # the array's admittance is taken at the carrier and its next two harmonics
BRANCH_TIMES = np.logspace(-13.0, -9.0, 801)  # s, time constants tried for a port's series branch

# SWITCH RUN
DRAIN_SWEEP = (-0.6, 3.4, 0.05)  # V, DC sweep of PA_D in the cascode table
MIDDLE_SWEEP = (-0.6, 1.8, 0.05)  # V, MID levels of the cascode table and DC sweep of the lower device
GATE_LEVELS = 13  # from 0 to VDRV
CAPACITANCE_SWEEP = (0.0, 3.2, 0.05)  # V, DC level of PA_D and MID together for the AC runs with the gate low
STEP_START = 0.2e-9  # gate steps of the lag run, PA_D held at VPA
STEP_HOLD = 2e-9
STEP_TAIL = 1e-9  # the lag is fitted over this long after each edge
STEP_MARGIN = 0.1e-9
LAGS = np.arange(0.0, 600e-12, 1e-12)  # s, time constants tried
MIDDLE_STEP = 0.25e-12  # s, longest step of MID in the lag fit
SWITCH_KEYS = {
    "drain_voltage": "V, PA_D levels of each cascode_current row",
    "middle_voltage": "V, MID levels: one cascode_current row each, and the levels of each lower_current row",
    "cascode_current": "A from PA_D to MID through the cascode, gate on VCAS, one row per middle_voltage",
    "gate_voltage": "V at the switch gate, one lower_current row each",
    "lower_current": "A from MID to VSS through the lower device, one row per gate_voltage",
    "capacitance_voltage": "V, PA_D and MID together, of both capacitance lists",
    "drain_capacitance": "F at PA_D with MID held, gate low, 900 MHz",
    "middle_capacitance": "F at MID with PA_D held, gate low, 900 MHz",
    "turn_on_lag": "s, time constant of the cascode's conductance behind its table while it rises",
    "turn_off_lag": "s, the same while it falls",
}

# DRIVER RUN
DRIVER_LOAD = 10.0  # ohm from VPA to PA_D, so the switch carries about its working current
DRIVER_START = 1e-9
DRIVER_CYCLES = 3
DRIVER_STOP = DRIVER_START + 12 * PERIOD

# CORE RUN
CORE_START = 1e-9  # EN and the carrier start here
CORE_STOP = 30e-9
CORE_CYCLES = 6  # whole periods that end 0.2 ns before the stop
CORE_RUNS = 5  # ngspice runs at once, one thread each
SPREAD = (0, 4, 9, 13, 18, 22, 27, 31)  # compared at every corner, with the smallest fitted step

# SWING RUN
FIRST_SEGMENTS = 128  # of the first model pass, which only sets the swing
SWING_FIRST = 5e-9  # end of code 31's window
SWING_DWELL = 4.5e-9  # per code after it
SWING_EDGE = 0.1e-9
SWING_GUARD = 0.1e-9  # each window's measure ends this far ahead of the next step
SWING_CYCLES = 2

TH_LINE = "Vth{line} th{line}_s 0 {{code > {line} ? vdd : 0}}\nRth{line} th{line}_s th{line} 1k"
CORE_PINS = ("rfin en det_en " + " ".join(f"th{line}" for line in range(CELLS))
             + " pa_d rfout det vdrv vcas 0 hulvar_core")
ERROR_LINE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# RUNS

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VPA",
             "SIGNOFF_VCAS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VPA", "SIGNOFF_VCAS"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {settings[name]!r}") from None
    return settings


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    deck.write_text(text)

    # stderr goes to a file of its own, because its warnings would land inside the echoed lines
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    lines = log.read_text(errors="replace").splitlines()
    found = [line.strip() for line in lines + messages.read_text(errors="replace").splitlines()
             if ERROR_LINE.search(line)]
    if result.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(found[:3]) or 'no message'}")
    return lines


def carrier(start):
    """RFIN from the carrier buffer of bench/lib/carrier.inc, fed with 50 ps edges from start."""
    return ["* CARRIER",
            f"VRF rfin_s 0 pulse(0 {{vdd}} {start} 50p 50p 0.50556n 1.11111n)",
            "Rrf rfin_s rfin_a 50",
            f".include {ROOT / 'bench' / 'lib' / 'carrier.inc'}"]


def head(title, settings, core=False):
    lines = [f"* hulvar model: {title}",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}"]
    if core:
        lines.append(f".include {ROOT / 'spice' / 'hulvar_core.spice'}")
    return lines


# SWITCH

def middle_subcircuit(netlist):
    """hulvar_switch from the netlist text, copied as hulvar_switch_mid with MID as a fifth pin."""
    match = re.search(r"^\.subckt\s+hulvar_switch\s+(.*?)$(.*?)^\.ends\b", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("netlist has no hulvar_switch subcircuit")
    pins = match.group(1).split()
    if [pin.upper() for pin in pins] != ["PA_D", "GATE", "VCAS", "VSS"]:
        raise BenchError(f"hulvar_switch pins are {pins}, expected PA_D GATE VCAS VSS")
    body = [line for line in match.group(2).splitlines() if line.strip()]
    nodes = {token.upper() for line in body if not line.lstrip().startswith("*") for token in line.split()[1:3]}
    if "MID" not in nodes:
        raise BenchError("hulvar_switch has no MID node")
    return "\n".join([".subckt hulvar_switch_mid PA_D GATE VCAS VSS MID"] + body + [".ends hulvar_switch_mid"])


def switch_deck(settings, gate):
    vdd = settings["SIGNOFF_VDD"]
    rise, fall = gate["rise"] / 0.8, gate["fall"] / 0.8
    gate_step = vdd / (GATE_LEVELS - 1)
    drain_low, drain_high, drain_step = DRAIN_SWEEP
    middle_low, middle_high, middle_step = MIDDLE_SWEEP
    try:
        netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"{settings['SIGNOFF_NETLIST']}: cannot read ({error.strerror})") from None
    lines = head("switch devices' currents against MID, and capacitances at PA_D and MID", settings)
    lines += ["",
              "* the switch again, with its middle node brought out",
              middle_subcircuit(netlist),
              "",
              "* CASCODE",
              "Vd pa_d 0 0",
              "Vm mid 0 0",
              "Vcas vcas 0 {vcas}",
              "Xcascode pa_d 0 vcas 0 mid hulvar_switch_mid",
              "",
              "* LOWER DEVICE",
              "* PA_D follows MID, so the cascode carries no current and its drain junction is not counted",
              "Vl mid_l 0 0",
              "El pa_l 0 mid_l 0 1",
              "Vg gate 0 0",
              "Xlower pa_l gate vcas 0 mid_l hulvar_switch_mid",
              "",
              "* CAPACITANCE",
              "Vcd pa_c 0 dc 0 ac 1",
              "Vcm mid_c 0 dc 0 ac 0",
              "Xdrain pa_c 0 vcas 0 mid_c hulvar_switch_mid",
              "Vmd pa_m 0 dc 0 ac 0",
              "Vmm mid_m 0 dc 0 ac 1",
              "Xmiddle pa_m 0 vcas 0 mid_m hulvar_switch_mid",
              "",
              "* LAG",
              "* gate steps with the driver's edges, so the current's build-up after each edge can be timed",
              "Vs pa_s 0 {vpa}",
              f"Vsg gate_s 0 pulse(0 {{vdd}} {STEP_START} {rise:.6g} {fall:.6g} {STEP_HOLD} {4 * STEP_HOLD})",
              "Xstep pa_s gate_s vcas 0 hulvar_switch",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12"]
    for index, level in enumerate(middle_levels()):
        lines += [f"alter vm dc = {level:.6g}",
                  f"dc vd {drain_low} {drain_high} {drain_step}",
                  f"wrdata switch_cascode{index}.dat i(vd)"]
    for level in range(GATE_LEVELS):
        lines += [f"alter vg dc = {level * gate_step:.6g}",
                  f"dc vl {middle_low} {middle_high} {middle_step}",
                  f"wrdata switch_lower{level}.dat i(vl)"]
    for level in capacitance_levels():
        lines += [f"alter {source} dc = {level:.6g}" for source in ("vcd", "vcm", "vmd", "vmm")]
        lines += ["ac lin 1 900meg 900meg",
                  "let bd = imag(-i(vcd))",
                  "let bm = imag(-i(vmm))",
                  f"echo \"modelsw {level:.6g} $&bd $&bm\""]
    lines += [f"tran 1p {STEP_START + rise + fall + STEP_HOLD + STEP_TAIL + STEP_MARGIN:.6g} 0 2p",
              "wrdata switch_step.dat i(vs) v(gate_s)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def sweep_levels(sweep):
    low, high, step = sweep
    return np.round(np.arange(low, high + 0.5 * step, step), 9)


def middle_levels():
    return sweep_levels(MIDDLE_SWEEP)


def capacitance_levels():
    return sweep_levels(CAPACITANCE_SWEEP)


SWITCH_LINE = re.compile(r"^modelsw (\S+) (\S+) (\S+)\s*$")


def switch_capacitances(lines):
    """Capacitance at PA_D and at MID against their common DC level, from the deck's echo lines."""
    omega = 2.0 * math.pi * CARRIER
    rows = []
    for line in lines:
        if not line.startswith("modelsw"):
            continue
        match = SWITCH_LINE.match(line.strip())
        if not match:
            raise BenchError(f"switch: garbled line {line.strip()!r}")
        try:
            values = [float(group) for group in match.groups()]
        except ValueError:
            raise BenchError(f"switch: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"switch: not finite in {line.strip()!r}")
        rows.append(values)
    expected = capacitance_levels()
    if len(rows) != len(expected) or np.abs(np.array([row[0] for row in rows]) - expected).max() > 1e-6:
        raise BenchError(f"switch: {len(rows)} capacitance levels, expected {len(expected)}")
    drain = [row[1] / omega for row in rows]
    middle = [row[2] / omega for row in rows]
    if min(drain) < 0.0 or min(middle) <= 0.0:
        raise BenchError("switch: capacitance at PA_D or MID not positive")
    return {"capacitance_voltage": [float(value) for value in expected],
            "drain_capacitance": drain,
            "middle_capacitance": middle}


def sweep_rows(folder, prefix, count, vector, sweep):
    """The swept levels, and the current into the switch at each for every file of a set of DC sweeps."""
    expected = sweep_levels(sweep)
    rows = []
    for index in range(count):
        trace = measure.read_wrdata(folder / f"{prefix}{index}.dat", ["v-sweep", vector])
        if len(trace["v-sweep"]) != len(expected) or np.abs(trace["v-sweep"] - expected).max() > 1e-6:
            raise BenchError(f"{prefix}{index}.dat: sweep differs from {sweep}")
        rows.append([float(-value) for value in trace[vector]])
    return [float(value) for value in expected], rows


def switch_tables(folder, settings, gate, lines):
    """The switch's parameters from the switch run."""
    vdd = settings["SIGNOFF_VDD"]
    drain, cascode = sweep_rows(folder, "switch_cascode", len(middle_levels()), "i(vd)", DRAIN_SWEEP)
    middle, lower = sweep_rows(folder, "switch_lower", GATE_LEVELS, "i(vl)", MIDDLE_SWEEP)
    table = {"about": SWITCH_KEYS,
             "drain_voltage": drain,
             "middle_voltage": middle,
             "cascode_current": cascode,
             "gate_voltage": [level * vdd / (GATE_LEVELS - 1) for level in range(GATE_LEVELS)],
             "lower_current": lower}
    table.update(switch_capacitances(lines))

    # LAGS
    model = hulvar_model.parse_switch(dict(table, turn_on_lag=0.0, turn_off_lag=0.0))
    step = measure.read_wrdata(folder / "switch_step.dat", ["i(vs)", "v(gate_s)"])
    rise, fall = gate["rise"] / 0.8, gate["fall"] / 0.8
    response = held_drain_response(model, settings["SIGNOFF_VPA"], step["time"], step["v(gate_s)"])
    current = -step["i(vs)"]
    on_end = STEP_START + rise
    off_end = on_end + STEP_HOLD + fall
    table["turn_on_lag"] = lag_constant(step["time"], current, response, on_end, on_end + STEP_TAIL)
    table["turn_off_lag"] = lag_constant(step["time"], current, response, off_end, off_end + STEP_TAIL)
    return table


def held_drain_response(switch, drain, time, gate):
    """response(constants): PA_D current of the switch model against time with PA_D held and the gate
    trace applied, one row for each time constant of the cascode's lag.

    MID is carried on its own capacitance between the two devices in steps no longer than
    MIDDLE_STEP, from the level at which both carry the same current.
    """
    time, gate = measure._trace(time, gate)

    def response(constants):
        constants = np.asarray(constants, dtype=float)
        drains = np.full(len(constants), float(drain))
        middle = np.full(len(constants), balanced_middle(switch, drain, gate[0]))
        conductance = switch.cascode_conductance(drains, middle)
        currents = np.empty((len(constants), len(time)))
        currents[:, 0] = conductance * (drains - middle)
        for index in range(1, len(time)):
            span = time[index] - time[index - 1]
            substeps = max(1, int(math.ceil(span / MIDDLE_STEP)))
            length = span / substeps
            keep = np.where(constants > 0.0, np.exp(-length / np.where(constants > 0.0, constants, 1.0)), 0.0)
            for substep in range(substeps):
                share = (substep + 0.5) / substeps
                level = (1.0 - share) * gate[index - 1] + share * gate[index]
                conductance = keep * conductance + (1.0 - keep) * switch.cascode_conductance(drains, middle)
                inflow = conductance * (drains - middle) - switch.lower(middle, level)
                _, capacitance = switch.capacitances(middle, middle)
                middle = middle + length * inflow / capacitance
            currents[:, index] = conductance * (drains - middle)
        return currents
    return response


def balanced_middle(switch, drain, gate):
    """MID at which the cascode and the lower device carry the same current, by bisection."""
    low, high = float(switch.middle_voltage[0]), min(float(drain), float(switch.middle_voltage[-1]))

    def excess(middle):
        return float(switch.cascode(drain, middle)[0] - switch.lower(middle, gate)[0])

    if excess(high) > 0.0:
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def held_admittance(switch, drain, frequencies):
    """The switch model's small-signal admittance at PA_D, held at drain with the gate low, per frequency.

    The cascode's secant conductance is its slope here, because MID sits within a few mV of PA_D.
    """
    middle = balanced_middle(switch, drain, 0.0)
    cascode = float(switch.cascode_conductance(drain, middle)[0])
    lower = float(switch.lower_conductance(middle, 0.0)[0])
    drain_capacitance, middle_capacitance = (float(value) for value in switch.capacitances(drain, middle))
    admittances = []
    for frequency in frequencies:
        to_ground = lower + 2j * math.pi * frequency * middle_capacitance
        admittances.append(2j * math.pi * frequency * drain_capacitance + cascode * to_ground / (cascode + to_ground))
    return admittances


def on_resistance(switch, drain, gate):
    """PA_D over the switch's current with PA_D held at drain and the gate at gate."""
    return drain / float(switch.lower(balanced_middle(switch, drain, gate), gate)[0])


def first_order_lag(time, values, constants):
    """values through a first-order lag for each time constant, one row per constant."""
    time, values = measure._trace(time, values)
    constants = np.asarray(constants, dtype=float)
    if constants.ndim != 1 or len(constants) == 0 or np.any(constants < 0.0) or not np.all(np.isfinite(constants)):
        raise BenchError("lag time constants must be a list of finite values of at least zero")
    output = np.empty((len(constants), len(time)))
    output[:, 0] = values[0]
    safe = np.where(constants > 0.0, constants, 1.0)
    for index in range(1, len(time)):
        keep = np.where(constants > 0.0, np.exp(-(time[index] - time[index - 1]) / safe), 0.0)
        output[:, index] = keep * output[:, index - 1] + (1.0 - keep) * values[index]
    return output



def lag_constant(time, current, response, start, stop, constants=LAGS):
    """Time constant with which response(constants), one row against time per constant, best matches
    the current over [start, stop]."""
    time, current = measure._trace(time, current)
    measure._inside(time, start, stop)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError(f"lag: fewer than ten samples between {start:g} and {stop:g}")
    modelled = np.asarray(response(constants))
    if modelled.shape != (len(constants), len(time)):
        raise BenchError(f"lag: response has shape {modelled.shape}, expected {(len(constants), len(time))}")
    error = np.sqrt(np.mean((modelled[:, window] - current[window]) ** 2, axis=1))
    best = int(np.argmin(error))
    if best == len(constants) - 1:
        raise BenchError(f"lag: best fit at the longest time constant tried ({constants[-1]:g} s)")
    return float(constants[best])


# DRIVER

def driver_deck(settings):
    lines = head("switch gate from RFIN through the enable gate and the driver", settings)
    lines += [""] + carrier(DRIVER_START)
    lines += ["",
              "* RAILS AND LOAD",
              "VEN en_s 0 {vdd}",
              "Ren en_s en 1k",
              "VDRV vdrv 0 {vdd}",
              "VCAS vcas 0 {vcas}",
              "VPA vpa 0 {vpa}",
              f"Rpa vpa pa_d {DRIVER_LOAD}",
              "",
              "Xen rfin en 0 gate_in vgate off det_on vdrv 0 hulvar_enable",
              "Xdrv gate_in gate vdrv 0 hulvar_driver",
              "Xsw pa_d gate vcas 0 hulvar_switch",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save v(rfin) v(gate)",
              f"tran 2p {DRIVER_STOP:.6g} 0 2p",
              "wrdata driver.dat v(rfin) v(gate)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def gate_timing(folder, settings):
    vdd = settings["SIGNOFF_VDD"]
    trace = measure.read_wrdata(folder / "driver.dat", ["v(rfin)", "v(gate)"])
    time, gate = trace["time"], trace["v(gate)"]
    start = DRIVER_STOP - DRIVER_CYCLES * PERIOD - 0.1e-9
    stop = start + DRIVER_CYCLES * PERIOD
    reference = measure.fundamental(time, trace["v(rfin)"], CARRIER, start, DRIVER_CYCLES)

    up = measure.crossing_time(time, gate, 0.5 * vdd, start, stop, rising=True)
    down = measure.crossing_time(time, gate, 0.5 * vdd, up, stop, rising=False)
    rise = (measure.crossing_time(time, gate, 0.9 * vdd, up - 0.5 * PERIOD, stop, rising=True)
            - measure.crossing_time(time, gate, 0.1 * vdd, up - 0.5 * PERIOD, stop, rising=True))
    fall = (measure.crossing_time(time, gate, 0.1 * vdd, up, stop, rising=False)
            - measure.crossing_time(time, gate, 0.9 * vdd, up, stop, rising=False))
    high = measure.window_peak(time, gate, start, stop)
    duty = (down - up) / PERIOD
    if not (0.0 < rise < 0.5 * PERIOD and 0.0 < fall < 0.5 * PERIOD and 0.0 < duty < 1.0):
        raise BenchError(f"driver: rise {rise:g} s, fall {fall:g} s, duty {duty:g} out of range")

    # RFIN's fundamental peaks at wt = 0 in the model
    middle = 0.5 * (up + down)
    lag = (2.0 * math.pi * CARRIER * middle + math.atan2(reference.imag, reference.real)) % (2.0 * math.pi)
    return {"high": high, "duty": duty, "rise": rise, "fall": fall, "lag": lag}


# ARRAY IN THE CORE

def array_deck(settings):
    # The array is characterised inside the core, so a wiring slip between the core and the array
    # shows in the fitted table. With equal AC drive on both ports C_s carries no AC current, so each
    # port current is its own shunt admittance; C_s is taken once with RFOUT driven alone.
    vdd = settings["SIGNOFF_VDD"]
    lines = head("PA_D and RFOUT admittance of the core at 900 MHz at every code, carrier stopped", settings,
                 core=True)
    lines += ["",
              "* STOPPED CARRIER AND RAILS",
              "VRF rfin_s 0 0",
              "Rrf rfin_s rfin 50",
              "VEN en_s 0 {vdd}",
              "Ren en_s en 1k",
              "VDE det_en 0 0",
              "VDRV vdrv 0 {vdd}",
              "VCAS vcas 0 {vcas}",
              "Cdet det 0 5p",
              "",
              "* PORTS",
              "VP pa_d 0 dc {vpa} ac 1",
              "VO rfout 0 dc 0 ac 1",
              "",
              "* CODE"]
    lines += [f"Vth{line} th{line}_s 0 0\nRth{line} th{line}_s th{line} 1k" for line in range(CELLS)]
    lines += ["",
              "X" + "core " + CORE_PINS,
              "",
              ".control",
              "set num_threads=1",
              "save i(vp) i(vo)"]
    for code in range(CODES):
        for line in range(CELLS):
            if code == 0 or line == code - 1:
                lines.append(f"alter vth{line} dc = {vdd if code > line else 0}")
        lines.append(f"ac lin {HARMONICS} {CARRIER:.6g} {HARMONICS * CARRIER:.6g}")
        for index in range(HARMONICS):
            lines += [f"let gp = real(-i(vp)[{index}])", f"let bp = imag(-i(vp)[{index}])",
                      f"let go = real(-i(vo)[{index}])", f"let bo = imag(-i(vo)[{index}])",
                      f"echo \"modelac shunt {code} {index + 1} $&gp $&bp $&go $&bo\""]
    lines += ["alter vp acmag = 0",
              "ac lin 1 900meg 900meg",
              "let gs = real(i(vp))", "let bs = imag(i(vp))",
              f"echo \"modelac series {CODES - 1} 1 $&gs $&bs 0 0\"",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


AC_LINE = re.compile(r"^modelac (shunt|series) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")


def array_admittances(lines):
    """Shunt admittance at PA_D and RFOUT per code and harmonic, and that of C_s, from the deck's echo lines.

    Each code's entry is a list of (PA_D, RFOUT) admittances, carrier first.
    """
    shunt, series = {}, None
    for line in lines:
        if not line.startswith("modelac"):
            continue
        match = AC_LINE.match(line.strip())
        if not match:
            raise BenchError(f"array: garbled line {line.strip()!r}")
        try:
            values = [float(match.group(index)) for index in range(4, 8)]
        except ValueError:
            raise BenchError(f"array: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"array: non-finite admittance in {line.strip()!r}")
        harmonic = int(match.group(3))
        if not 1 <= harmonic <= HARMONICS:
            raise BenchError(f"array: harmonic {harmonic} out of range in {line.strip()!r}")
        if match.group(1) == "series":
            series = complex(values[0], values[1])
        else:
            key = (int(match.group(2)), harmonic)
            if key in shunt or key[0] >= CODES:
                raise BenchError(f"array: code {key[0]} harmonic {harmonic} printed twice or out of range")
            shunt[key] = (complex(values[0], values[1]), complex(values[2], values[3]))
    missing = sorted({code for code in range(CODES) for harmonic in range(1, HARMONICS + 1)
                      if (code, harmonic) not in shunt})
    if missing or series is None:
        raise BenchError(f"array: no admittance at codes {missing}" if missing else "array: no C_s admittance")
    return [[shunt[code, harmonic] for harmonic in range(1, HARMONICS + 1)] for code in range(CODES)], series


# RFOUT SWING IN THE CORE

def swing_windows():
    """(code, start, end) of each code's window in the swing run, code 31 first."""
    windows = []
    end = SWING_FIRST
    for code in range(CODES - 1, -1, -1):
        windows.append((code, end - SWING_DWELL if code < CODES - 1 else 0.0, end))
        end += SWING_DWELL
    return windows


def swing_deck(settings, amplitudes):
    # The output cells' switches conduct far better under the RFOUT swing than at their DC point
    # (at ss_hot the small-signal C_p at code 18 is a third of the swung one), so C_p is taken
    # at each code's own amplitude. The codes step down, because a cell that opens leaves its
    # plate below ground for tens of nanoseconds, and one that closes settles in one.
    vdd = settings["SIGNOFF_VDD"]
    windows = swing_windows()
    amplitude = []
    for code, start, end in windows:
        amplitude += [f"{start + SWING_EDGE:.6g} {amplitudes[code]:.6g}", f"{end:.6g} {amplitudes[code]:.6g}"]
    lines = head("RFOUT current of the core under its swing at every code, carrier stopped", settings, core=True)
    lines += ["",
              "* STOPPED CARRIER AND RAILS",
              "VRF rfin_s 0 0",
              "Rrf rfin_s rfin 50",
              "VEN en_s 0 {vdd}",
              "Ren en_s en 1k",
              "VDE det_en 0 0",
              "VDRV vdrv 0 {vdd}",
              "VCAS vcas 0 {vcas}",
              "Cdet det 0 5p",
              "",
              "* PORTS",
              "VP pa_d 0 {vpa}",
              f"VA amplitude 0 pwl(0 0 {' '.join(amplitude)})",
              f"BO swing 0 V = v(amplitude) * sin({2.0 * math.pi * CARRIER:.10g} * time)",
              "VO swing rfout 0",
              "",
              "* CODE"]
    for line in range(CELLS):
        fall = SWING_FIRST + (CELLS - 1 - line) * SWING_DWELL
        lines += [f"Vth{line} th{line}_s 0 pwl(0 {vdd} {fall:.6g} {vdd} {fall + SWING_EDGE:.6g} 0)",
                  f"Rth{line} th{line}_s th{line} 1k"]
    lines += ["",
              "Xcore " + CORE_PINS,
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save i(vo) v(rfout)",
              f"tran 5p {windows[-1][2]:.6g} 0 10p",
              "wrdata swing.dat i(vo) v(rfout)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def swing_admittances(folder, series):
    """RFOUT shunt admittance per code under the swing, code 0 first; C_s is taken off."""
    trace = measure.read_wrdata(folder / "swing.dat", ["i(vo)", "v(rfout)"])
    time = trace["time"]
    found = {}
    for code, _, end in swing_windows():
        start = end - SWING_GUARD - SWING_CYCLES * PERIOD
        current = measure.fundamental(time, trace["i(vo)"], CARRIER, start, SWING_CYCLES)
        voltage = measure.fundamental(time, trace["v(rfout)"], CARRIER, start, SWING_CYCLES)
        if abs(voltage) == 0.0:
            raise BenchError(f"swing: no RFOUT swing at code {code}")
        found[code] = current / voltage - series
    return [found[code] for code in range(CODES)]


# FIT

def port_fit(conductances, carrier):
    """A port as parallel G and C with a series R and C branch beside it.

    conductances: the port's conductance at the carrier and each harmonic after it (an AC run);
    carrier: its admittance at the carrier, which the fitted port matches exactly. The branch
    (capacitance C_b behind resistance tau / C_b) adds C_b w^2 tau / (1 + w^2 tau^2) of conductance,
    so it carries the rise of the loss from the carrier to the harmonics. For each time constant
    tried, C_b is the least-squares fit of that rise, held so that neither the parallel G nor the
    parallel C goes negative; the time constant with the smallest residual is kept.
    """
    omega = 2.0 * math.pi * CARRIER
    if len(conductances) < 2:
        raise BenchError("a port fit needs the carrier and at least one harmonic")
    rise = np.array(conductances[1:]) - conductances[0]
    frequencies = omega * np.arange(2, len(conductances) + 1)
    total_g, total_c = carrier.real, carrier.imag / omega
    best = None
    for tau in BRANCH_TIMES:
        at_carrier = omega ** 2 * tau / (1.0 + (omega * tau) ** 2)
        shape = frequencies ** 2 * tau / (1.0 + (frequencies * tau) ** 2) - at_carrier
        branch = max(0.0, float(shape @ rise / (shape @ shape)))
        branch = min(branch, max(0.0, total_g / at_carrier), max(0.0, total_c * (1.0 + (omega * tau) ** 2)))
        residual = float(((rise - branch * shape) ** 2).sum())
        if best is None or residual < best[0]:
            best = (residual, tau, branch)
    _, tau, branch = best
    if branch == 0.0:
        return {"capacitance": total_c, "conductance": total_g, "branch_capacitance": 0.0, "branch_resistance": 0.0}
    # a branch held at a bound leaves a rounding residue of either sign, so that is taken as 0
    return {"capacitance": max(0.0, total_c - branch / (1.0 + (omega * tau) ** 2)),
            "conductance": max(0.0, total_g - branch * omega ** 2 * tau / (1.0 + (omega * tau) ** 2)),
            "branch_capacitance": branch,
            "branch_resistance": tau / branch}


def fit(settings, switch, gate, shunt, series, output=None):
    """Parameter file from the block runs; output, when given, replaces the AC run's RFOUT admittances."""
    omega = 2.0 * math.pi * CARRIER
    vpa = settings["SIGNOFF_VPA"]
    # The switch model's own admittance at VPA is taken off the array run's PA_D port, and what
    # the run's switch loses beyond it stays in the port.
    switch_admittance = held_admittance(hulvar_model.parse_switch(switch), vpa,
                                        CARRIER * np.arange(1, HARMONICS + 1))
    codes = []
    for code, harmonics in enumerate(shunt):
        # At ff_cold the switch model loses a little more at VPA than the run's switch does, which
        # would leave a negative conductance at the codes whose array loses least, so it is held at 0
        drain = [complex(max(0.0, (pair[0] - admittance).real), (pair[0] - admittance).imag)
                 for pair, admittance in zip(harmonics, switch_admittance)]
        small_signal = [pair[1] for pair in harmonics]
        at_output = small_signal[0] if output is None else output[code]
        # the harmonics give only the rise of each port's loss with frequency
        entry = {"drain": port_fit([value.real for value in drain], drain[0]),
                 "output": port_fit([value.real for value in small_signal], at_output)}
        for side, port in entry.items():
            for key, value in port.items():
                if value < 0.0:
                    raise BenchError(f"code {code}: fitted {side} {key} is negative ({value:.4g})")
        codes.append(entry)
    if series.imag <= 0.0 or series.real < 0.0:
        raise BenchError(f"C_s admittance {series:.4g} is not that of a capacitor")
    return {"source": f"bench/model.py, block runs at {settings['SIGNOFF_CORNER']}",
            "frequency": CARRIER,
            "supply": vpa,
            "feed_inductance": BOND_WIRE,
            "feed_quality": BOND_WIRE_Q,
            "load_resistance": LOAD,
            "series_capacitance": series.imag / omega,
            "series_conductance": series.real,
            "series_inductance": 0.0,
            "switch": switch,
            "gate": gate,
            "codes": codes}


def smallest_step(table):
    """The fitted table's smallest step between adjacent codes, and the lower code of that step."""
    steps = np.diff(table["pout_dbm"])
    worst = int(np.argmin(steps))
    return float(steps[worst]), worst


def compared_codes(table):
    _, worst = smallest_step(table)
    return sorted(set(SPREAD) | {worst, worst + 1}), worst


# CORE ON TRANSISTORS

def core_deck(settings, code):
    lines = head(f"output power and phase of the core at code {code}", settings, core=True)
    lines += [f".include {ROOT / 'bench' / 'lib' / 'fixture.inc'}",
              f".param code={code}",
              ""]
    lines += carrier(CORE_START)
    lines += ["",
              "* ENABLE AND CODE",
              f"VEN en_s 0 pwl(0 0 {CORE_START} 0 {CORE_START + 0.1e-9:.4g} {{vdd}})",
              "Ren en_s en 1k",
              "VDE det_en 0 0"]
    lines += [TH_LINE.format(line=line) for line in range(CELLS)]
    lines += ["",
              "Xcore " + CORE_PINS,
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save v(rfout) v(rfin) v(vpa_b) vpa#branch",
              f"tran 5p {CORE_STOP:.6g} 0 10p",
              f"wrdata core{code}.dat v(rfout) v(rfin) v(vpa_b) vpa#branch",
              ".endc", ".end", ""]
    return "\n".join(lines)


def core_figures(folder, code):
    trace = measure.read_wrdata(folder / f"core{code}.dat", ["v(rfout)", "v(rfin)", "v(vpa_b)", "vpa#branch"])
    time = trace["time"]
    start = CORE_STOP - 0.2e-9 - CORE_CYCLES * PERIOD
    stop = start + CORE_CYCLES * PERIOD
    output = measure.fundamental(time, trace["v(rfout)"], CARRIER, start, CORE_CYCLES)
    reference = measure.fundamental(time, trace["v(rfin)"], CARRIER, start, CORE_CYCLES)
    power = abs(output) ** 2 / (2.0 * LOAD)
    supply = -measure.window_mean(time, trace["v(vpa_b)"], start, stop) * measure.window_mean(
        time, trace["vpa#branch"], start, stop)
    if supply <= 0.0:
        raise BenchError(f"core at code {code}: drain supply power {supply:g} W is not positive")
    phase = math.atan2((output / reference).imag, (output / reference).real)
    return {"pout_dbm": measure.power_dbm(power), "phase": phase, "efficiency": power / supply}


def largest_error(model_dbm, transistor_dbm):
    """Largest |model - transistor| over the codes that both hold, in dB."""
    codes = sorted(transistor_dbm)
    if not codes:
        raise BenchError("no transistor codes to compare")
    for code in codes:
        if code not in model_dbm:
            raise BenchError(f"code {code} has no model figure")
    return max(abs(model_dbm[code] - transistor_dbm[code]) for code in codes)


# OUTPUT

def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def fitted_figures(table):
    """The fitted table's smallest step between adjacent codes, where it lies, and its range."""
    step, worst = smallest_step(table)
    emit("model_step_min_db", step)
    emit("model_step_min_code", worst)
    emit("model_range_db", table["pout_dbm"][-1] - table["pout_dbm"][0])


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the model from block runs and compares it with the core.",
                                     allow_abbrev=False)
    parser.add_argument("--fit-only", action="store_true",
                        help="stop after the fit and print the fitted table's figures, with no core runs")
    arguments = parser.parse_args(argv)
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # BLOCK RUNS
    run_deck(folder, "driver", driver_deck(settings))
    gate = gate_timing(folder, settings)
    switch = switch_tables(folder, settings, gate, run_deck(folder, "switch", switch_deck(settings, gate)))
    shunt, series = array_admittances(run_deck(folder, "array", array_deck(settings)))

    # MODEL
    # a first table from the AC run, on a coarser grid, gives each code's RFOUT swing for the swing run
    first = hulvar_model.code_table(hulvar_model.parse_parameters(fit(settings, switch, gate, shunt, series)),
                                    segments=FIRST_SEGMENTS)
    run_deck(folder, "swing", swing_deck(settings, first["amplitude"]))
    output = swing_admittances(folder, series)
    data = fit(settings, switch, gate, shunt, series, output)
    path = folder / "parameters.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    table = hulvar_model.code_table(hulvar_model.load_parameters(path))
    model_dbm = dict(enumerate(table["pout_dbm"]))
    if arguments.fit_only:
        fitted_figures(table)
        return 0
    codes, _ = compared_codes(table)

    # TRANSISTORS
    # the compared codes are independent runs, so a few go side by side to shorten the bench
    with ThreadPoolExecutor(max_workers=CORE_RUNS) as pool:
        list(pool.map(lambda code: run_deck(folder, f"core{code}", core_deck(settings, code)), codes))
    transistor = {code: core_figures(folder, code) for code in codes}

    # FIGURES
    emit("pout_error_db", largest_error(model_dbm, {code: figures["pout_dbm"] for code, figures in transistor.items()}))
    fitted_figures(table)
    modulation = evm.evm_figures(table["amplitude"], table["phase"])
    emit("evm_db", modulation["evm_db"])
    emit("acpr_db", modulation["acpr_db"])
    emit("switch_ron_ohm", on_resistance(hulvar_model.parse_switch(switch), 0.05, settings["SIGNOFF_VDD"]))
    emit("gate_duty_pct", 100.0 * gate["duty"])
    emit("gate_rise_ps", 1e12 * gate["rise"])
    emit("gate_fall_ps", 1e12 * gate["fall"])
    emit("switch_turn_on_lag_ps", 1e12 * switch["turn_on_lag"])
    emit("switch_turn_off_lag_ps", 1e12 * switch["turn_off_lag"])
    emit("cs_pf", 1e12 * data["series_capacitance"])
    for code in range(CODES):
        emit(f"model_pout_dbm_{code}", table["pout_dbm"][code])
        emit(f"model_phase_deg_{code}", math.degrees(table["phase"][code]))
        emit(f"model_eta_pct_{code}", 100.0 * table["efficiency"][code])
    for code in codes:
        emit(f"tran_pout_dbm_{code}", transistor[code]["pout_dbm"])
        emit(f"tran_phase_deg_{code}", math.degrees(transistor[code]["phase"]))
        emit(f"tran_eta_pct_{code}", 100.0 * transistor[code]["efficiency"])

    write_csv(folder / "model_table.csv", ["code", "amplitude_v", "phase_deg", "pout_dbm", "eta_pct"],
              [[code, f"{table['amplitude'][code]:.6g}", f"{math.degrees(table['phase'][code]):.6g}",
                f"{table['pout_dbm'][code]:.6g}", f"{100.0 * table['efficiency'][code]:.6g}"]
               for code in range(CODES)])
    write_csv(folder / "model_transistor.csv", ["code", "pout_dbm", "phase_deg", "eta_pct", "model_pout_dbm"],
              [[code, f"{transistor[code]['pout_dbm']:.6g}", f"{math.degrees(transistor[code]['phase']):.6g}",
                f"{100.0 * transistor[code]['efficiency']:.6g}", f"{model_dbm[code]:.6g}"] for code in codes])
    write_csv(folder / "model_constellation.csv", ["received_i", "received_q", "reference_i", "reference_q"],
              [[f"{received.real:.6g}", f"{received.imag:.6g}", f"{reference.real:.6g}", f"{reference.imag:.6g}"]
               for received, reference in zip(modulation["received"], modulation["reference"])])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, ValueError, ArithmeticError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
