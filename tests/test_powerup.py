import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import powerup  # noqa: E402

CASES = ROOT / "tests" / "cases"
REST = {"xi": 0.62, "xdut.ia": 0.2, "xdut.vbp": 0.79, "xdut.vcn": 0.55}


def standin(tmp_path, **params):
    """Settings of a run whose netlist holds the stand-in regulator, with its .params overridden."""
    cells = (CASES / "regulator_standin.spice").read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", cells, flags=re.M)
        assert count == 1, name
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* no models needed by the stand-in\n")
    return {"dir": tmp_path, "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice"), "vdd": 1.2, "corner": "tt"}


# guard arithmetic

def test_expected_current_at_room_temperature():
    # 8 x 25.865 mV x ln 8 / 2.71 Mohm
    assert powerup.UNITS == 8 and powerup.RATIO == 8
    assert powerup.expected_current(2.71e6, 27.0) == pytest.approx(158.8e-9, rel=1e-3)


@pytest.mark.parametrize("resistance, temperature, current", [
    (2.71e6, 125.0, 210.6e-9),
    (2.71e6, -40.0, 123.3e-9),
    (1.355e6, 27.0, 317.5e-9),
])
def test_expected_current_follows_temperature_and_rb(resistance, temperature, current):
    assert powerup.expected_current(resistance, temperature) == pytest.approx(current, rel=1e-3)


@pytest.mark.parametrize("resistance, temperature", [
    (0.0, 27.0), (-2.7e6, 27.0), (math.nan, 27.0), (2.7e6, -300.0), (2.7e6, math.nan)])
def test_expected_current_bad_input_fails(resistance, temperature):
    with pytest.raises(RuntimeError):
        powerup.expected_current(resistance, temperature)


# rb from the simulation

@pytest.mark.parametrize("rbias, ohms", [("2.71meg", 2.71e6), ("1.36meg", 1.36e6)])
def test_bias_resistance_is_simulated(tmp_path, rbias, ohms):
    settings = standin(tmp_path, rbias=rbias)
    assert powerup.bias_resistance(settings, REST) == pytest.approx(ohms, rel=1e-4)
    assert (tmp_path / "rb.log").is_file()


def test_reversed_branch_fails(tmp_path):
    settings = standin(tmp_path, sign=-1)
    with pytest.raises(RuntimeError, match="MB branch at rest carries -2e-08 A"):
        powerup.bias_resistance(settings, REST)


def test_branch_without_current_fails(tmp_path):
    settings = standin(tmp_path)
    with pytest.raises(RuntimeError, match="MB branch at rest carries -?0 A at 0 V"):
        powerup.bias_resistance(settings, dict(REST, **{"xdut.ia": 0.0}))


def test_missing_regulator_fails(tmp_path):
    settings = standin(tmp_path)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        powerup.bias_resistance(settings, REST)
