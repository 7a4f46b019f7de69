import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import search  # noqa: E402
import spice  # noqa: E402

CURRENT = 0.54e-6
TARGET = {"xi": 0.32, "xo": 0.36, "xdut.ia": 0.09, "xdut.xreg.ga": 0.09}
# the pins' load near 7 pF at 32.768 kHz
REACTANCE = -693.8e3


class Driven:
    """Stand-in for search.driven: every slow node relaxes from its preset toward TARGET by
    `ratio` over a run, and xi - xo is the drive current through -rneg + j REACTANCE."""

    def __init__(self, ratio, rneg=lambda run: 70e3, drain=None):
        self.ratio = ratio
        self.rneg = rneg
        self.drain = drain
        self.presets = []

    def __call__(self, settings, current, presets, nodes, periods, tag):
        self.presets.append(dict(presets))
        time = np.linspace(0.0, periods * spice.PERIOD, 100 * periods + 1)
        decay = np.exp(math.log(self.ratio) * time / time[-1]) if self.ratio > 0 else 0 * time
        waves = {"time": time}
        final = {}
        for node in search.SLOW_NODES:
            level = TARGET[node] + (presets[node] - TARGET[node]) * decay
            if node == "xo" and self.drain:
                ratio, end = self.drain
                level = end + (presets[node] - end) * np.exp(math.log(ratio) * time / time[-1])
            waves[f"v({node})"] = level
            final[node] = float(level[-1])
        impedance = complex(-self.rneg(len(self.presets) - 1), REACTANCE)
        swing = np.real(impedance * -1j * current * np.exp(2j * math.pi * spice.FREQUENCY * time))
        waves["v(xi)"] = waves["v(xi)"] + swing / 2
        waves["v(xo)"] = waves["v(xo)"] - swing / 2
        return waves, final


def evaluate(monkeypatch, driven, offset, runs=12):
    monkeypatch.setattr(search, "driven", driven)
    presets = {node: TARGET[node] + offset for node in search.SLOW_NODES}
    return search.evaluate(None, CURRENT, presets, list(presets), "drive", runs=runs)


def test_settled_nodes_stop_after_two_runs(monkeypatch):
    driven = Driven(ratio=0.0)
    result = evaluate(monkeypatch, driven, offset=0.0)
    assert len(driven.presets) == 2
    assert result["periods"] == 40
    assert result["rneg"] == pytest.approx(70e3, abs=50)
    assert result["gate_pp"] == pytest.approx(abs(complex(-70e3, REACTANCE)) * CURRENT, rel=1e-3)
    assert result["dc"]["xdut.ia"] == pytest.approx(TARGET["xdut.ia"], abs=1e-9)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_geometric_drift_is_extrapolated(monkeypatch, offset):
    # halving in each run, the means of the first three runs step by 15 and 7 mV, each at a
    # share `mean` of its start; the presets then jump past the end value by (mean - 0.5) of
    # the third start, and the fourth run shows it settled
    driven = Driven(ratio=0.5)
    result = evaluate(monkeypatch, driven, offset)
    mean = 2 * (math.sqrt(0.5) - 0.5) / math.log(2)
    assert len(driven.presets) == 4
    assert driven.presets[2]["xi"] - TARGET["xi"] == pytest.approx(offset / 4, rel=1e-6)
    assert driven.presets[3]["xi"] - TARGET["xi"] == pytest.approx(offset / 4 * (0.5 - mean), rel=1e-3)
    assert max(abs(value) for value in result["drift"].values()) < search.SETTLE_LIMIT
    assert result["rneg"] == pytest.approx(70e3, abs=500)


def test_walking_drain_is_carried_over(monkeypatch):
    # xo heads for -1 V so slowly that its run means lie almost on a line. Its preset must
    # stay the last run's final value, while xi is still extrapolated.
    driven = Driven(ratio=0.5, drain=(0.95, -1.0))
    evaluate(monkeypatch, driven, offset=0.05)
    assert len(driven.presets) == 4
    start = TARGET["xo"] + 0.05
    for run, preset in enumerate(driven.presets):
        assert preset["xo"] == pytest.approx(-1.0 + (start + 1.0) * 0.95 ** run, abs=1e-9)
    mean = 2 * (math.sqrt(0.5) - 0.5) / math.log(2)
    assert driven.presets[3]["xi"] - TARGET["xi"] == pytest.approx(0.05 / 4 * (0.5 - mean), rel=1e-3)


def test_drift_without_a_geometric_approach_fails(monkeypatch):
    # a node that never moves toward its end value can't be extrapolated
    driven = Driven(ratio=1.2)
    with pytest.raises(RuntimeError, match="slow nodes still drift .* after 100 periods"):
        evaluate(monkeypatch, driven, offset=0.02, runs=5)
    assert len(driven.presets) == 5


@pytest.mark.parametrize("step", [2e3, -2e3])
def test_moving_negative_resistance_is_not_settled(monkeypatch, step):
    driven = Driven(ratio=0.0, rneg=lambda run: 70e3 + step * run)
    sign = "-" if step < 0 else ""
    with pytest.raises(RuntimeError, match=f"negative resistance moved {sign}(1999|2000) ohm"):
        evaluate(monkeypatch, driven, offset=0.0, runs=4)


def test_small_change_of_negative_resistance_is_settled(monkeypatch):
    driven = Driven(ratio=0.0, rneg=lambda run: 70e3 - 500 * run)
    result = evaluate(monkeypatch, driven, offset=0.0)
    assert len(driven.presets) == 2
    assert result["rneg"] == pytest.approx(69.5e3, abs=50)
