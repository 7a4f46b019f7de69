import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "cpu_record.py"


def make_run(root, bench, corner, name, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_sums_deck_and_command_runs(tmp_path):
    make_run(tmp_path, "rneg", "tt", "run.log",
             "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 1.5\n")
    make_run(tmp_path, "rneg", "slow_cold", "run.log", "Total analysis time (seconds) = 3\n")
    make_run(tmp_path, "steady", "tt", "command.log", "duty_pct = 50\ncpu_s = 120\n")
    output = tmp_path / "cpu.rst"
    subprocess.run([sys.executable, str(TOOL), str(tmp_path), str(output)], check=True)
    text = output.read_text()
    assert "   * - rneg\n     - 2\n     - 4\n     - 7\n     - 10" in text
    assert "   * - steady\n     - 1\n     - 120\n     - 120\n     - 220" in text
    assert "took 127 CPU seconds" in text
    assert "No largest run is over the plan's figure." in text


def test_names_runs_over_plan(tmp_path):
    make_run(tmp_path, "rneg", "tt", "run.log", "Total analysis time (seconds) = 12\n")
    make_run(tmp_path, "rneg", "slow_cold", "run.log", "Total analysis time (seconds) = 9\n")
    make_run(tmp_path, "steady", "tt", "command.log", "cpu_s = 219\n")
    make_run(tmp_path, "servo_loop", "tt", "run.log", "Total analysis time (seconds) = 500\n")
    output = tmp_path / "cpu.rst"
    subprocess.run([sys.executable, str(TOOL), str(tmp_path), str(output)], check=True)
    text = output.read_text()
    assert "Largest run over the plan's figure: rneg (12 s against 10 s)." in text


def test_run_without_cpu_time_fails(tmp_path):
    make_run(tmp_path, "rneg", "tt", "run.log", "rneg_kohm = 500\n")
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path), str(tmp_path / "cpu.rst")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no CPU time" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none"), str(tmp_path / "cpu.rst")],
                            capture_output=True, text=True)
    assert result.returncode != 0
