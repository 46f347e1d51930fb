import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

EVM = {"name": "evm", "figure": "model.evm_db", "max": -16, "stretch": True}
PD = {"name": "pd_current", "figure": "pd.idd_pd_ua", "max": 2, "stretch": True}
FLOOR = {"name": "pout_top", "figure": "top.pout_top_dbm", "min": 8}


def runs(*values):
    return {f"corner{index}": [(f"corner{index}", str(value), "schematic")] for index, value in enumerate(values)}


# STRETCH ROWS

def test_stretch_met_and_missed_in_both_orders():
    assert results.status(None, EVM, runs(-27.4, -24.6)) == "stretch, met"
    assert results.status(None, PD, runs(1.04, 5.34)) == "stretch, missed"
    assert results.status(None, PD, runs(5.34, 1.04)) == "stretch, missed"


def test_stretch_limit_sign():
    assert results.status(None, EVM, runs(-15.9)) == "stretch, missed"
    assert results.status(None, EVM, runs(-16.0)) == "stretch, met"


def test_stretch_without_values_is_not_run():
    assert results.status(None, EVM, {}) == "stretch, not run"


# JUDGED ROWS

def test_judged_rows_follow_the_report():
    assert results.status(None, FLOOR) == "not run"
    assert results.status({"status": "pass"}, FLOOR) == "met"
    assert results.status({"status": "fail", "pending": "open"}, FLOOR) == "missed, pending"
    assert results.status({"status": "fail"}, FLOOR) == "missed"


# SOURCES

def test_model_rows_are_marked_as_the_model():
    assert results.source(runs(-27.4), EVM, True) == "model fitted to the transistors, array extracted with wire resistance, lumped"
    assert results.source(runs(8.1), FLOOR, True) == "transistors, array extracted with wire resistance, lumped"
    assert results.source(runs(8.1), FLOOR, False) == "schematic"


# INPUTS

def write_run(folder, netlist):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"checks": [["spec", {"items": []}]]}')
    (folder / "spec" / "values.csv").write_text(f"row,where,value,netlist\npout_top,tt,8.1,{netlist}\n")


def test_load_reads_a_run(tmp_path):
    write_run(tmp_path, "schematic")
    _, items, values = results.load(tmp_path)
    assert items == []
    assert values == {"pout_top": {"tt": [("tt", "8.1", "schematic")]}}


def test_load_rejects_an_unknown_netlist(tmp_path):
    write_run(tmp_path, "garbled")
    with pytest.raises(ValueError, match="unknown netlist"):
        results.load(tmp_path)


def test_load_without_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.load(tmp_path)
