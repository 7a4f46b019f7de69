import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "regulator_start.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice"
START_SINK_NA = 0.5


def run(tmp_path, cells=None, **params):
    """Log of the start-up deck on the stand-in regulator at tt, 1.2 V, with its .params overridden."""
    if cells is None:
        cells = (CASES / "regulator_start_standin.spice").read_text()
        for name, value in params.items():
            cells, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", cells, flags=re.M)
            assert count == 1, name
    (tmp_path / "cells.spice").write_text(cells)

    kit = Path(os.environ["PDK_ROOT"]) / MODELS
    osdi = ["psp103.osdi", "r3_cmc.osdi"]
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {kit}/osdi/{name}\n" for name in osdi))
    title, body = DECK.read_text().split("\n", 1)
    header = [title, f".lib {kit}/models/cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".include cells.spice"]
    deck = "\n".join(header) + "\n" + body
    return spice.run({"dir": tmp_path}, "regulator_start", deck)


@pytest.mark.parametrize("branch, expected", [("40n", 40.0), ("80n", 80.0)])
def test_branch_current_is_pb_current(tmp_path, branch, expected):
    log = run(tmp_path, branch=branch, late=branch)
    found = spice.values(log, ["branch_na", "return_na", "sb_mv"])
    assert found["branch_na"] == pytest.approx(expected + START_SINK_NA, rel=0.01)
    assert found["return_na"] == pytest.approx(found["branch_na"], rel=0.02)
    assert found["sb_mv"] == pytest.approx(expected * 1e-9 * 1e6 * 1e3, rel=1e-3)


def test_point_that_moves_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no equilibrium"):
        run(tmp_path, branch="40n", late="60n")


def test_regulator_without_sb_fails(tmp_path):
    cells = (CASES / "regulator_start_standin.spice").read_text().replace("sb", "mb")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path, cells=cells)


def test_missing_regulator_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path, cells="* no cells\n")
