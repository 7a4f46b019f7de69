import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import amplitude_search  # noqa: E402

FREQUENCY = 32768.0
REACTANCE = -693.8e3
ROOT_CURRENT = 0.41e-6
REST = {"xi": 0.58, "xo": 0.59, "ia": 0.39, "nregulator#ga": 0.39, "bp": 0.76, "vdd": 1.2}
PARAMETERS = {"amp": {"c1": 9e-12}, "regulator": {"rb": 1e6}, "squarer": {"delay": 5e-6},
              "mirror": {"ratio": 8.0, "start": 0.5e-9, "diode": 0.4, "compliance": 0.05}}


def rneg(current):
    return 70e3 * (ROOT_CURRENT / current) ** 2


class Driven:
    """Stand-in for amplitude_search.driven: xi - xo is the drive current through -rneg + j
    REACTANCE, and ia steps toward 0.26 V by `ratio` a run."""

    def __init__(self, ratio=0.1):
        self.ratio = ratio
        self.calls = []

    def __call__(self, settings, parameters, vdd, current, presets, periods, tag):
        self.calls.append((current, dict(presets)))
        time = np.linspace(0, periods / FREQUENCY, periods * 100 + 1)
        impedance = -rneg(current) + 1j * REACTANCE
        # v = Re(Z I (-j) e^(j w t)) for a current I sin(w t)
        swing = np.real(impedance * current * -1j * np.exp(2j * math.pi * FREQUENCY * time))
        ia = 0.26 + (presets["ia"] - 0.26) * self.ratio
        waves = {"time": time, "v(xi)": 0.42 + swing / 3, "v(xo)": 0.43 - 2 * swing / 3,
                 "v(ia)": np.full_like(time, ia), "v(bp)": np.full_like(time, 0.7),
                 "v(nregulator#ga)": np.full_like(time, ia)}
        final = {"xi": waves["v(xi)"][-1], "xo": waves["v(xo)"][-1], "ia": ia, "nregulator#ga": ia}
        return waves, final


def test_search_finds_the_root(monkeypatch):
    driven = Driven()
    monkeypatch.setattr(amplitude_search, "driven", driven)
    monkeypatch.setattr(amplitude_search, "rest_state", lambda settings, parameters, vdd: dict(REST))
    result = amplitude_search.steady_amplitude({"corner": "tt"}, PARAMETERS, 1.2)
    assert result["drive_current"] == pytest.approx(ROOT_CURRENT, rel=0.01)
    assert abs(result["rneg"] - 70e3) < 1.5e3
    expected = 2 * abs(-rneg(result["drive_current"]) + 1j * REACTANCE) * result["drive_current"] / 3
    assert result["gate_pp"] == pytest.approx(expected, rel=0.01)
    assert result["dc"]["xi"] == pytest.approx(0.42, abs=1e-3)
    # a second point starts from the first one's state, not the rest state
    assert driven.calls[-1][1]["ia"] < 0.3


def test_search_reports_nodes_that_never_settle(monkeypatch):
    class Drifting(Driven):
        def __call__(self, *arguments):
            waves, final = super().__call__(*arguments)
            shift = 1e-3 * len(self.calls)
            waves["v(ia)"] = waves["v(ia)"] + shift
            return waves, final

    monkeypatch.setattr(amplitude_search, "driven", Drifting(ratio=1.0))
    monkeypatch.setattr(amplitude_search, "rest_state", lambda settings, parameters, vdd: dict(REST))
    with pytest.raises(RuntimeError):
        amplitude_search.steady_amplitude({"corner": "tt"}, PARAMETERS, 1.2)


def test_core_current_of_the_mirror():
    mirror = dict(PARAMETERS["mirror"], sense=1e6)
    current = amplitude_search.core_current(mirror, 1.2, 0.76, 0.45)
    expected = 8.0 * ((1.2 - 0.76 - 0.4) / 1e6 + 0.5e-9) * (1 - math.exp(-0.75 / 0.05))
    assert current == pytest.approx(expected)
    # xo at the rail leaves the output no headroom
    assert amplitude_search.core_current(mirror, 1.2, 0.76, 1.2) == pytest.approx(0.0, abs=1e-15)
