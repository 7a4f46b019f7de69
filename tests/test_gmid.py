import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gmid"


@pytest.fixture
def table():
    return gmid.load("sg13_lv_nmos", CASES)


def test_grid_point(table):
    point = gmid.at_gmid(table, 5.0, 0.5, 20.0)
    assert point["vgs_v"] == pytest.approx(0.2, abs=1e-12)
    assert point["id_per_width_a_um"] == pytest.approx(4e-7, rel=1e-12)
    assert point["gm_gds"] == pytest.approx(200.0, rel=1e-12)
    assert point["cgg_per_width_f_um"] == pytest.approx(4.8e-15, rel=1e-12)
    assert point["ft_hz"] == pytest.approx(20 * 4e-7 / (2 * math.pi * 4.8e-15), rel=1e-12)
    assert point["vt_v"] == pytest.approx(0.41, abs=1e-12)
    assert gmid.width_for(point, 1e-6) == pytest.approx(2.5, rel=1e-12)


def test_between_grid_points(table):
    point = gmid.at_gmid(table, 5.0, 0.5, 15.0)
    assert point["vgs_v"] == pytest.approx(0.25, abs=1e-12)
    assert point["id_per_width_a_um"] == pytest.approx(4 * math.sqrt(1e-7 * 5e-7), rel=1e-9)

    midway = gmid.at_gmid(table, 5.0, 0.3, 20.0)
    assert midway["id_per_width_a_um"] == pytest.approx(3e-7, rel=1e-9)


def test_length_is_not_mixed_up(table):
    short = gmid.at_gmid(table, 1.0, 0.5, 18.0)
    assert short["vgs_v"] == pytest.approx(0.2, abs=1e-12)
    assert short["id_per_width_a_um"] == pytest.approx(2e-7, rel=1e-12)
    assert gmid.peak_gmid(table, 1.0, 0.5) == pytest.approx(29.0, rel=1e-12)
    assert gmid.peak_gmid(table, 5.0, 0.5) == pytest.approx(30.0, rel=1e-12)


def test_missing_table_fails():
    with pytest.raises(ValueError, match="no gm/ID table for nokit_nmos"):
        gmid.load("nokit_nmos", CASES)


@pytest.mark.parametrize("length, vds, gm_id, message", [
    (2.0, 0.5, 20.0, "not a table length"),
    (5.0, 0.9, 20.0, "outside"),
    (5.0, 0.5, 31.0, "outside"),
    (5.0, 0.5, 4.0, "outside"),
])
def test_out_of_table_fails(table, length, vds, gm_id, message):
    with pytest.raises(ValueError, match=message):
        gmid.at_gmid(table, length, vds, gm_id)


def test_width_needs_positive_current(table):
    point = gmid.at_gmid(table, 5.0, 0.5, 20.0)
    with pytest.raises(ValueError, match="positive"):
        gmid.width_for(point, 0.0)
