"""Figures of the arrayac bench from the admittances that its deck prints in run.log."""

import math
import os
import re
import sys
from pathlib import Path

FREQ = 900e6
CODES = 32
DRAIN_CODES = (0, CODES - 1)  # PA_D is driven at the two ends of the code range only

LINE = re.compile(r"^\s*arrayac code\s+(\S+)\s+(rfout|pa_d)\s+(\S+)\s+(\S+)\s*$")


class AdmittanceError(ValueError):
    pass


def read_admittances(log_path):
    """RFOUT admittance at every code, code 0 first, and PA_D admittance at codes 0 and 31."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise AdmittanceError(f"{log_path}: cannot read ({error.strerror})") from None
    found = {"rfout": {}, "pa_d": {}}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("arrayac"):
            continue
        match = LINE.match(line)
        if not match:
            raise AdmittanceError(f"{log_path}:{number}: garbled line {line.strip()!r}")
        try:
            code = float(match.group(1))
            value = complex(float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise AdmittanceError(f"{log_path}:{number}: not a number in {line.strip()!r}") from None
        if code != int(code) or not 0 <= code < CODES:
            raise AdmittanceError(f"{log_path}:{number}: code {match.group(1)} out of range")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AdmittanceError(f"{log_path}:{number}: non-finite admittance")
        port = found[match.group(2)]
        if int(code) in port:
            raise AdmittanceError(f"{log_path}:{number}: code {int(code)} at {match.group(2)} printed twice")
        port[int(code)] = value
    for port, codes in (("rfout", range(CODES)), ("pa_d", DRAIN_CODES)):
        missing = [code for code in codes if code not in found[port]]
        if missing:
            raise AdmittanceError(f"{log_path}: no {port} admittance at codes {missing}")
    extra = sorted(set(found["pa_d"]) - set(DRAIN_CODES))
    if extra:
        raise AdmittanceError(f"{log_path}: pa_d admittance at codes {extra}, expected only {DRAIN_CODES}")
    return [found["rfout"][code] for code in range(CODES)], [found["pa_d"][code] for code in DRAIN_CODES]


def capacitances(admittances, freq=FREQ):
    return [value.imag / (2 * math.pi * freq) for value in admittances]


def dnl(levels):
    """Each step between adjacent codes less the mean step, in mean steps, code 1 first.

    The steps may run either way, but every one is measured in the direction of the whole span.
    """
    if len(levels) < 3:
        raise AdmittanceError("need at least three codes for a step's nonlinearity")
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean == 0.0:
        raise AdmittanceError("no span between the first and last code")
    return [(later - earlier) / mean - 1.0 for earlier, later in zip(levels, levels[1:])]


def step_q(admittances):
    """Q of what each code step adds, as the magnitudes of its susceptance over its conductance."""
    values = []
    for earlier, later in zip(admittances, admittances[1:]):
        step = later - earlier
        if step.real == 0.0:
            raise AdmittanceError("a code step adds no conductance, so its Q is not finite")
        values.append(abs(step.imag / step.real))
    return values


def figures(rfout, pa_d):
    """Figures from the RFOUT admittance per code and the PA_D admittance at codes 0 and 31.

    The output cells' Q is the lowest over the code steps; the drain cells' Q is that of the
    whole span from code 0 to 31, a mean over the cells.
    """
    c_p = capacitances(rfout)
    c_sh = capacitances(pa_d)
    steps = dnl(c_p)
    return {
        "cp_dnl_min_lsb": min(steps),
        "cp_dnl_max_lsb": max(steps),
        "cp_code0_pf": c_p[0] * 1e12,
        "cp_code31_pf": c_p[-1] * 1e12,
        "csh_code0_pf": c_sh[0] * 1e12,
        "csh_code31_pf": c_sh[-1] * 1e12,
        "q_output_min": min(step_q(rfout)),
        "q_drain_span": step_q(pa_d)[0],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise AdmittanceError("SIGNOFF_DIR is not set")
    for name, value in figures(*read_admittances(Path(folder) / "run.log")).items():
        if not math.isfinite(value):
            raise AdmittanceError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except AdmittanceError as error:
        print(f"arrayac: {error}", file=sys.stderr)
        sys.exit(1)
