import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_check  # noqa: E402

PORTS = "RFOUT PA_D " + " ".join(f"TH{index}" for index in range(31)) + " OFF VGATE VCAS VDRV VSS"


def admittances(scale=None):
    found = {(code, port): complex(1e-3 * (code + 1), 1e-2) for code in merge_check.CODES
             for port in merge_check.PORTS}
    for key, factor in (scale or {}).items():
        found[key] = complex(found[key].real * factor[0], found[key].imag * factor[1])
    return found


def log(path, values, extra=()):
    lines = [f"mergecheck code {code} {port} {value.real:.9g} {value.imag:.9g}" for (code, port), value in values.items()]
    path.write_text("Note: a line ngspice prints\n" + "\n".join([*lines, *extra]) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_errors_in_both_orders(order):
    full = admittances()
    reduced = admittances({(16, "pa_d"): (1.0, 1.02), (31, "rfout"): (0.99, 1.0), (0, "rfout"): (1.03, 1.0)})
    full = dict(list(full.items())[::order])
    reduced = dict(list(reduced.items())[::order])
    result = merge_check.figures(full, reduced)
    admittance, where = result["admittance"]
    # 2 % of the susceptance at code 16 outweighs 1 % of the larger conductance at code 31
    assert where == (16, "pa_d")
    assert admittance == pytest.approx(0.02 * 1e-2 / abs(full[(16, "pa_d")]))
    conductance, where = result["conductance"]
    assert where == (0, "rfout") and conductance == pytest.approx(0.03)


def test_equal_netlists_give_no_error():
    result = merge_check.figures(admittances(), admittances())
    assert result["admittance"][0] == 0.0 and result["conductance"][0] == 0.0


def test_log_is_read(tmp_path):
    values = admittances()
    assert merge_check.read_admittances(log(tmp_path / "run.log", values)) == pytest.approx(values)


@pytest.mark.parametrize("extra", [
    ["mergecheck code 0 rfout 1e-3"],
    ["mergecheck code 0 rfout one 1e-3"],
    ["mergecheck code 5 rfout 1e-3 1e-2"],
    ["mergecheck code 0 vss 1e-3 1e-2"],
    ["mergecheck code 0 rfout nan 1e-2"],
    ["mergecheck code 0 rfout 1e-3 1e-2"],
])
def test_garbled_log_fails(tmp_path, extra):
    with pytest.raises(merge_check.CheckError):
        merge_check.read_admittances(log(tmp_path / "run.log", admittances(), extra))


def test_missing_point_fails(tmp_path):
    values = admittances()
    del values[(31, "pa_d")]
    with pytest.raises(merge_check.CheckError):
        merge_check.read_admittances(log(tmp_path / "run.log", values))


def test_missing_log_fails(tmp_path):
    with pytest.raises(merge_check.CheckError):
        merge_check.read_admittances(tmp_path / "absent.log")


def array(path, capacitance):
    path.write_text(f".subckt hulvar_array {PORTS}\nR1 RFOUT n 20\nC1 n VSS {capacitance}\n"
                    "R2 PA_D m 5\nC2 m VSS 2p\n.ends hulvar_array\n")
    return path


def test_tiny_array_in_ngspice(tmp_path, capsys):
    full = array(tmp_path / "full.spice", "1p")
    assert merge_check.main([str(full), str(array(tmp_path / "same.spice", "1p")), str(tmp_path / "same")]) == 0
    assert "same: worst admittance error 0.000 %" in capsys.readouterr().out
    # twice the capacitance behind 20 ohm at RFOUT
    assert merge_check.main([str(full), str(array(tmp_path / "double.spice", "2p")), str(tmp_path / "double")]) == 1


def test_missing_netlist_fails(tmp_path):
    full = array(tmp_path / "full.spice", "1p")
    assert merge_check.main([str(full), str(tmp_path / "absent.spice"), str(tmp_path / "runs")]) == 1


def test_every_reduced_netlist_is_judged_against_one_run_of_the_extraction(tmp_path, capsys):
    full = array(tmp_path / "full.spice", "1p")
    same, double = array(tmp_path / "same.spice", "1p"), array(tmp_path / "double.spice", "2p")
    for order in ([same, double], [double, same]):
        assert merge_check.main([str(full), *map(str, order), str(tmp_path / "both")]) == 1
        out = capsys.readouterr().out
        assert "same: worst admittance error 0.000 %" in out and "double: worst admittance error" in out
    assert merge_check.main([str(full), str(same), str(same), str(tmp_path / "twice")]) == 1


class Run:
    def __init__(self, log, name, code):
        self.log, self.name, self.code, self.polls = log, name, code, 0
        self.returncode = None

    def poll(self):
        self.polls += 1
        if self.polls > 2:
            self.returncode = self.code
            self.log.append(("end", self.name))
        return self.returncode


def test_runs_never_exceed_the_job_limit(tmp_path):
    log = []

    def start(netlist, folder):
        log.append(("start", folder.name))
        return Run(log, folder.name, 0)

    merge_check.run_all([(name, name) for name in ("full", "a", "b", "c", "d")], tmp_path, start, jobs=2)
    running, most = 0, 0
    for event, _ in log:
        running += 1 if event == "start" else -1
        most = max(most, running)
    assert most == 2 and sum(event == "start" for event, _ in log) == 5


def test_failed_run_fails_the_check(tmp_path):
    def start(netlist, folder):
        return Run([], folder.name, 1 if folder.name == "b" else 0)

    with pytest.raises(merge_check.CheckError, match="b netlist"):
        merge_check.run_all([("full", "full"), ("a", "a"), ("b", "b")], tmp_path, start)
