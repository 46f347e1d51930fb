import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def copy_tree(tmp_path, patch=None):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", tree / "tests" / "logic")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=tree, check=True)
    return tree


def run_logic(tree, out):
    return subprocess.run(["bash", str(tree / "tests" / "logic" / "run_logic.sh"), str(out)],
                          capture_output=True, text=True)


# PRODUCT
def test_bench_and_reset_test_pass(tmp_path):
    result = run_logic(ROOT, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]

    checks = figures((tmp_path / "out" / "hulvar_ctrl_tb.log").read_text())["checks"]
    samples = figures((tmp_path / "out" / "hulvar_ctrl_reset_tb.log").read_text())["samples"]
    assert int(checks) > 1000
    assert int(samples) > 100


# PLANTED BUGS
def test_decoder_off_by_one_is_caught(tmp_path):
    tree = copy_tree(tmp_path, "logic_decoder_off_by_one.patch")
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert int(figures(result.stdout)["failures"]) > 0


def test_step_level_is_caught(tmp_path):
    tree = copy_tree(tmp_path, "logic_step_level.patch")
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert int(figures(result.stdout)["failures"]) > 0


def test_skipped_startup_wait_is_caught(tmp_path):
    tree = copy_tree(tmp_path, "logic_no_startup_wait.patch")
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert int(figures(result.stdout)["failures"]) > 0


def test_missing_th_reset_is_caught(tmp_path):
    tree = copy_tree(tmp_path, "logic_th_no_reset.patch")
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == "31"


# GARBLED AND MISSING INPUT
def test_failed_compile_prints_no_figure(tmp_path):
    tree = copy_tree(tmp_path)
    out = tmp_path / "out"
    assert run_logic(tree, out).returncode == 0

    # a second run into the same folder must not pick up the first run's logs
    rtl = tree / "rtl" / "hulvar_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    result = run_logic(tree, out)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_rtl_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "rtl" / "hulvar_ctrl.sv").unlink()
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_bench_without_result_fails(tmp_path):
    tree = copy_tree(tmp_path)
    bench = tree / "tests" / "logic" / "hulvar_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    result = run_logic(tree, tmp_path / "out")
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)
    assert figures(result.stdout)["unknown_outputs"] == "0"


# CO-SIMULATION
@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    work = tmp_path_factory.mktemp("cosim")
    subprocess.run(["bash", str(ROOT / "tests" / "logic" / "build_vvp.sh"),
                    str(work / "build" / "rtl" / "hulvar_ctrl.vvp")], check=True)

    include = (ROOT / "bench" / "lib" / "hulvar_ctrl_cosim.inc").read_text()
    assert "$ROOT/build/rtl/hulvar_ctrl.vvp" in include
    (work / "hulvar_ctrl_cosim.inc").write_text(include.replace("$ROOT", str(work)))
    shutil.copy(CASES / "hulvar_ctrl_cosim.cir", work)

    result = subprocess.run(["ngspice", "-b", "hulvar_ctrl_cosim.cir"], cwd=work,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in figures(result.stdout).items()
            if re.fullmatch(r"[-+.\deE]+", value)}


@pytest.mark.parametrize("name, level", [
    ("th0_code0", 0.0), ("th7_code8", 1.2), ("th8_code8", 0.0), ("th0_code31", 1.2),
    ("th30_code31", 1.2), ("th0_back", 0.0), ("det_en_normal", 0.0), ("det_en_test", 1.2),
    ("last_normal", 0.0), ("th29_code30", 1.2), ("th30_code30", 0.0), ("last_code30", 0.0),
    ("last_code31", 1.2),
])
def test_cosim_levels(cosim, name, level):
    assert cosim[name] == pytest.approx(level, abs=1e-3)


def test_cosim_edges(cosim):
    # 10 to 90 percent of a 100 ps ramp
    assert cosim["th7_rise"] == pytest.approx(80e-12, rel=0.05)
    assert cosim["th0_fall"] == pytest.approx(80e-12, rel=0.05)

    # every line on the same edge, after the clock by the bridge and register delays
    assert cosim["th0_edge"] == pytest.approx(cosim["th7_edge"], abs=1e-12)
    assert 0.1e-9 < cosim["th7_edge"] - cosim["clk_edge"] < 0.3e-9

    # LAST rises on the edge that applies code 31
    assert cosim["last_edge"] == pytest.approx(cosim["th30_edge"], abs=1e-12)
    assert cosim["th30_edge"] == pytest.approx(2205.2e-9, abs=0.1e-9)
