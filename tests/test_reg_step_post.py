import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import reg_step_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "reg_step_post.py"
REST = 0.201
STEP = 100.05e-6
HALF = 50e-6


def record(response, stop=1.1e-3):
    """Uneven time grid, the gate source of the deck and ia = REST + response(t - STEP)."""
    steps = np.random.default_rng(7).uniform(1.0, 20.0, 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= stop / time[-1]
    gate = np.interp(time, [0, 100e-6, 100.1e-6, stop], [0.3, 0.3, 0.305, 0.305])
    since = time - STEP
    ia = REST + np.where(since > 0, response(np.maximum(since, 0.0)), 0.0)
    return time, ia, gate


def lobes(*peaks):
    """Half sines of HALF seconds each, one after the other, with the signed peaks given."""
    def response(since):
        index = np.floor(since / HALF).astype(int)
        height = np.array(peaks + (0.0,))[np.minimum(index, len(peaks))]
        return height * np.sin(math.pi * (since - index * HALF) / HALF)
    return response


def second_order(change, overshoot):
    """Step of ia by `change` through a second-order response with the given overshoot."""
    damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
    ringing = 2 * math.pi / (2 * HALF)
    decay = damping * ringing / math.sqrt(1 - damping**2)

    def response(since):
        envelope = np.exp(-decay * since)
        return change * (1 - envelope * (np.cos(ringing * since)
                                         + decay / ringing * np.sin(ringing * since)))
    return response


def measure_ring(response, **options):
    time, ia, gate = record(response, **options)
    start = reg_step_post.step_time(time, gate)
    first, second = reg_step_post.ring_peaks(time, ia, start)
    return first, second, reg_step_post.ring_pct(first, second)


def write_record(folder, time, ia, gate):
    rows = [" time v(xdut.ia) v(hold)"]
    rows += [f" {t:.10e} {v:.10e} {g:.10e}" for t, v, g in zip(time, ia, gate)]
    (folder / "reg_step.txt").write_text("\n".join(rows) + "\n")


def run_script(folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known rings

def test_step_time_is_the_middle_of_the_gate_ramp():
    time, _, gate = record(lobes(-1e-3))
    assert reg_step_post.step_time(time, gate) == pytest.approx(STEP, abs=0.1e-6)
    assert reg_step_post.step_time(time, 0.61 - gate) == pytest.approx(STEP, abs=0.1e-6)


def test_decaying_ring():
    first, second, ratio = measure_ring(lobes(-3.5e-3, 1.05e-3, -0.315e-3, 0.0945e-3))
    assert first == pytest.approx(-3.5e-3, rel=1e-3)
    assert second == pytest.approx(1.05e-3, rel=1e-3)
    assert ratio == pytest.approx(30.0, abs=0.1)


def test_growing_ring_reads_above_100():
    first, second, ratio = measure_ring(lobes(-1e-3, 1.3e-3, -1.69e-3))
    assert first == pytest.approx(-1e-3, rel=1e-3)
    assert second == pytest.approx(1.3e-3, rel=1e-3)
    assert ratio == pytest.approx(130.0, abs=0.2)


def test_first_peak_of_either_sign():
    first, second, ratio = measure_ring(lobes(2e-3, -0.6e-3, 0.18e-3))
    assert (first, second) == (pytest.approx(2e-3, rel=1e-3), pytest.approx(-0.6e-3, rel=1e-3))
    assert ratio == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("change", [5e-3, -5e-3])
def test_step_up_and_down(change):
    first, second, ratio = measure_ring(second_order(change, 0.3))
    assert first == pytest.approx(-change, rel=1e-3)
    assert second == pytest.approx(0.3 * change, rel=1e-2)
    assert ratio == pytest.approx(30.0, abs=0.3)


def test_step_without_overshoot_reads_zero():
    first, second, ratio = measure_ring(lambda since: 4e-3 * (1 - np.exp(-since / 30e-6)))
    assert first == pytest.approx(-4e-3, rel=2e-2)
    assert second == 0.0
    assert ratio == 0.0


def test_pulse_without_overshoot_reads_zero():
    def pulse(since):
        return -2e-3 * since / 20e-6 * np.exp(1 - since / 20e-6)
    first, second, ratio = measure_ring(pulse)
    assert first == pytest.approx(-2e-3, rel=1e-3)
    assert ratio == 0.0


def test_settled_level_is_the_last_window():
    time, ia, _ = record(second_order(5e-3, 0.3))
    assert reg_step_post.settled_level(time, ia) == pytest.approx(REST + 5e-3, abs=1e-9)


# records that can't give a figure

def test_flat_response_fails():
    time, ia, gate = record(lambda since: 0.0 * since)
    with pytest.raises(ValueError, match="no response"):
        reg_step_post.ring_peaks(time, ia, reg_step_post.step_time(time, gate))


def test_gate_without_step_fails():
    time, _, gate = record(lobes(-1e-3))
    with pytest.raises(ValueError, match="no step found"):
        reg_step_post.step_time(time, np.full_like(gate, 0.3))


def test_runaway_after_the_first_peak_fails():
    def runaway(since):
        growth = 1e-4 * np.expm1(np.maximum(since - HALF, 0.0) / 100e-6)
        return lobes(-1e-3)(since) + growth
    time, ia, _ = record(runaway)
    with pytest.raises(ValueError, match="ends before the second peak"):
        reg_step_post.ring_peaks(time, ia, STEP)


def test_record_shorter_than_the_settled_window_fails():
    time, ia, _ = record(lobes(-1e-3))
    keep = time < STEP + 50e-6
    with pytest.raises(ValueError, match="shorter than the settled window"):
        reg_step_post.ring_peaks(time[keep], ia[keep], STEP)


def test_time_running_backwards_fails():
    time, ia, _ = record(lobes(-1e-3, 0.3e-3))
    time[500], time[501] = time[501], time[500]
    with pytest.raises(ValueError, match="not strictly increasing"):
        reg_step_post.ring_peaks(time, ia, STEP)


# the script in a run folder

def test_script_prints_the_figures(tmp_path):
    write_record(tmp_path, *record(lobes(-3.5e-3, 1.05e-3, -0.315e-3)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "reg_first_peak_mv = -3.5", "reg_second_peak_mv = 1.05", "reg_ring_pct = 30"]


@pytest.mark.parametrize("source, message", [
    (None, "no such wrdata file"),
    ("reg_step_garbled.wrdata", "line 4 is not numeric"),
    ("reg_step_no_gate.wrdata", r"no vector 'v\(hold\)'"),
])
def test_script_fails_on_a_bad_record(tmp_path, source, message):
    if source:
        (tmp_path / "reg_step.txt").write_text((CASES / source).read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr)


def test_script_fails_outside_a_run():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR unset" in result.stderr
