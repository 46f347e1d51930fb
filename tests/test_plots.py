import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402
import post  # noqa: E402

OMEGA = 2 * math.pi * post.CARRIER


def sweep_folder(tmp_path, corner="tt"):
    folder = tmp_path / "spec" / "sweep" / corner
    folder.mkdir(parents=True)
    return folder


def write_traces(folder):
    # the gate rises where the sine crosses zero upwards, with the drain there at 0.55 V + 20 mV per code
    time = np.arange(0.0, post.SWEEP_FIRST + post.CELLS * post.SWEEP_DWELL + 1e-9, 10e-12)
    code = np.clip(np.floor((time - post.SWEEP_FIRST) / post.SWEEP_DWELL) + 1, 0, post.CELLS)
    code[time < post.SWEEP_FIRST] = 0
    columns = {"time": time, "v(pa_d)": 0.05 + 0.5 * (1 - np.sin(OMEGA * time)) + 0.02 * code,
               "v(xcore.gate)": np.where(np.sin(OMEGA * time) > 0, 1.2, 0.0), "v(vdrv_b)": 1.2 + 0 * time}
    data = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    (folder / "sweep.dat").write_text("\n".join(lines) + "\n")


def test_turn_on_from_post_log(tmp_path):
    folder = sweep_folder(tmp_path)
    lines = ["pout_code0_dbm = 1.0"] + [f"zvs_von_code{code}_v = {1.5 - 0.03 * code:.6g}" for code in range(32)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    values = plots.turn_on_curve(tmp_path, "tt")
    assert values[0] == pytest.approx(1.5)
    assert values[31] == pytest.approx(1.5 - 0.93)


def test_turn_on_of_an_older_run_from_its_traces(tmp_path):
    folder = sweep_folder(tmp_path, "ss_hot")
    (folder / "post.log").write_text("pout_code0_dbm = 1.0\nzvs_von_max_v = 1.17\n")
    write_traces(folder)
    values = plots.turn_on_curve(tmp_path, "ss_hot")
    assert len(values) == 32
    for code, value in enumerate(values):
        assert value == pytest.approx(0.55 + 0.02 * code, abs=0.02)


def test_turn_on_missing_code_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    lines = [f"zvs_von_code{code}_v = 0.5" for code in range(32) if code != 17]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    write_traces(folder)
    with pytest.raises(ValueError, match="code 17"):
        plots.turn_on_curve(tmp_path, "tt")


def test_turn_on_without_figures_or_traces_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    (folder / "post.log").write_text("zvs_von_max_v = 1.17\n")
    with pytest.raises(ValueError, match="no sweep.dat"):
        plots.turn_on_curve(tmp_path, "tt")


def test_turn_on_without_post_log_fails(tmp_path):
    sweep_folder(tmp_path)
    with pytest.raises(OSError):
        plots.turn_on_curve(tmp_path, "tt")
