import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import growth_post  # noqa: E402
import spice  # noqa: E402

F0 = spice.FREQUENCY


def sine(envelope, cycles=200, seed=11):
    steps = np.random.default_rng(seed).uniform(1.0, 3.0, 200 * cycles)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= cycles / F0 / time[-1]
    return time, envelope(time) * np.sin(2 * math.pi * F0 * time + 0.3)


def sigma_for(rneg):
    return (rneg - spice.RM) / (2 * spice.LM)


@pytest.mark.parametrize("rneg", [497e3, -87e3])
def test_fit_of_an_exponential_envelope(rneg):
    sigma = sigma_for(rneg)
    time, difference = sine(lambda t: 2e-3 * np.exp(sigma * t))
    found, start = growth_post.envelope_fit(time, difference)
    assert found == pytest.approx(sigma, abs=0.05)
    assert 2 * spice.LM * found + spice.RM == pytest.approx(rneg, abs=1e3)
    assert start == pytest.approx(2e-3 * math.exp(sigma * 20.5 / F0), rel=1e-3)


def test_envelope_that_rises_and_falls_is_refused():
    time, difference = sine(lambda t: 1e-3 * np.exp(-((t - 100 / F0) / (50 / F0)) ** 2))
    with pytest.raises(ValueError, match="no exponential"):
        growth_post.envelope_fit(time, difference)


def test_short_record_is_refused():
    time, difference = sine(lambda t: 1e-3 * np.exp(30 * t), cycles=60)
    with pytest.raises(ValueError, match="60 cycles simulated, at least 70 needed"):
        growth_post.envelope_fit(time, difference)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "growth_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_script_prints_rneg(tmp_path):
    sigma = sigma_for(497e3)
    time, difference = sine(lambda t: 2e-3 * np.exp(sigma * t))
    rows = [" time v(xi) v(xo)"]
    rows += [f" {t:.12e} {0.6 + d / 2:.10e} {0.6 - d / 2:.10e}" for t, d in zip(time, difference)]
    (tmp_path / "growth.txt").write_text("\n".join(rows) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["rneg_kohm"]) == pytest.approx(497, abs=1)
    assert float(figures["growth_sigma_per_s"]) == pytest.approx(sigma, abs=0.05)


def test_script_without_a_record_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such wrdata file" in result.stderr
