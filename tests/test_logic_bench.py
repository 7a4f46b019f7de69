import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
NAMES = ("checks", "failures")


def summary(name):
    return logic.parse_summary((CASES / name).read_text(), NAMES, name)


# summary lines

def test_good_summary():
    assert summary("good.log") == {"checks": 629, "failures": 1}


def test_missing_line_fails():
    with pytest.raises(logic.BenchError, match="no summary line for failures"):
        summary("missing.log")


def test_garbled_number_fails():
    with pytest.raises(logic.BenchError, match="'failures' has no whole number: '1x'"):
        summary("garbled.log")


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError, match="'failures' printed twice"):
        summary("twice.log")


# simulator runs

def test_failing_simulator_fails_despite_its_summary(tmp_path):
    log = tmp_path / "failing.log"
    with pytest.raises(logic.BenchError, match="exited with 3") as error:
        logic.run([sys.executable, str(CASES / "failing_simulator.py")], log)
    assert "the simulation stopped" in str(error.value)
    assert "summary failures 0" in log.read_text()


def test_missing_simulator_prints_no_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert "failures" not in result.stdout


def test_bench_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0\n" in result.stdout
    assert "unknown_outputs = 0\n" in result.stdout
    assert (tmp_path / "clk_ready_reset_tb.log").is_file()
