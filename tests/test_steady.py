import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import steady  # noqa: E402


def uneven(start, stop, count, seed):
    steps = np.random.default_rng(seed).uniform(1.0, 20.0, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return start + time * (stop - start) / time[-1]


@pytest.mark.parametrize("slope", [2.0e3, -2.0e3])
def test_window_mean_of_a_ramp(slope):
    time = uneven(0.0, 1e-3, 4000, seed=21)
    time = np.union1d(time, [0.2e-3, 0.6e-3])
    values = 0.3 + slope * time
    assert steady.window_mean(time, values, 0.2e-3, 0.6e-3) == pytest.approx(0.3 + slope * 0.4e-3, abs=1e-12)


def test_window_mean_weights_by_time():
    # a level held for 3 us after a short one of 1 us, sampled densely in the short part
    time = np.concatenate((np.linspace(0, 1e-6, 101), [1.0001e-6, 4e-6]))
    values = np.concatenate((np.full(101, 1.0), [0.0, 0.0]))
    assert steady.window_mean(time, values, 0.0, 4e-6) == pytest.approx(0.25, abs=1e-3)


def test_window_mean_of_a_supply_current():
    time = uneven(0.0, 1e-3, 4000, seed=22)
    current = -229.5e-9 + 40e-9 * np.sin(2 * np.pi * 32768.0 * time)
    start, stop = 0.1e-3, 0.1e-3 + 16 / 32768.0
    assert -steady.window_mean(time, current, start, stop) == pytest.approx(229.5e-9, rel=2e-3)


def test_window_mean_with_too_few_samples_fails():
    time = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(RuntimeError, match="too few samples between"):
        steady.window_mean(time, np.ones(11), 0.21e-3, 0.49e-3)


def test_window_mean_of_a_garbled_record_fails():
    time = np.linspace(0.0, 1e-3, 101)
    values = np.ones(101)
    values[40] = np.nan
    with pytest.raises(RuntimeError, match="NaN or infinite samples"):
        steady.window_mean(time, values, 0.2e-3, 0.6e-3)
