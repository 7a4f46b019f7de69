import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

OUTPUT = """\
rneg tt_wcs: core_start_na=412.8, rneg_kohm=380.5
rneg tt_bcs: rneg_kohm=701
steady tt_wcs: the command of bench steady exited with 1: steady: ready rose 0 times, once expected
steady tt_bcs: duty_pct=50.2, idd_ua=0.31
row rneg, met on the schematic: 380.5 kohm (at least 350) at tt_wcs
"""


def test_parse_takes_figures_and_failures():
    runs = crossings.parse(OUTPUT, ["rneg", "steady"], ["tt_wcs", "tt_bcs"])
    assert runs[("rneg", "tt_wcs")] == ("figures", {"core_start_na": "412.8", "rneg_kohm": "380.5"})
    assert runs[("rneg", "tt_bcs")] == ("figures", {"rneg_kohm": "701"})
    assert runs[("steady", "tt_wcs")][0] == "failed"
    assert "ready rose 0 times" in runs[("steady", "tt_wcs")][1]


def test_parse_fails_when_a_run_printed_nothing():
    with pytest.raises(ValueError, match="steady tt_bcs"):
        crossings.parse(OUTPUT.replace("steady tt_bcs", "other tt_bcs"), ["rneg", "steady"], ["tt_wcs", "tt_bcs"])


@pytest.mark.parametrize("value, bound, expected", [
    (349.9, {"min": 350}, "missed"), (350.0, {"min": 350}, "met"),
    (2.1, {"max": 2}, "missed"), (1.9, {"max": 2}, "met"),
    (39.9, {"min": 40, "max": 60}, "missed"), (60.1, {"min": 40, "max": 60}, "missed"),
    (50.0, {"min": 40, "max": 60}, "met"),
])
def test_verdict_on_both_sides_of_each_bound(value, bound, expected):
    assert crossings.verdict(value, bound) == expected


def test_limits_read_every_single_run_row(tmp_path):
    first = tmp_path / "a.toml"
    first.write_text('[[spec]]\nname = "rneg"\nfigure = "rneg.rneg_kohm"\nmin = 350\n')
    second = tmp_path / "b.toml"
    second.write_text('[[spec]]\nname = "duty"\nfigure = "steady.duty_pct"\nmin = 40\nmax = 60\n'
                      '[[spec]]\nname = "duty_mismatch"\nfigure = "steady.duty_pct"\nmin = 40\nsamples = 10\n')
    assert crossings.limits(first, second) == {
        "rneg": {"min": 350.0, "figure": "rneg.rneg_kohm"},
        "duty": {"min": 40.0, "max": 60.0, "figure": "steady.duty_pct"}}


def test_write_takes_each_row_from_its_bench(tmp_path):
    runs = crossings.parse(OUTPUT, ["rneg", "steady"], ["tt_wcs", "tt_bcs"])
    bounds = {"rneg": {"min": 350.0, "figure": "rneg.rneg_kohm"},
              "duty": {"min": 40.0, "max": 60.0, "figure": "steady.duty_pct"},
              "ringing": {"max": 50.0, "figure": "reg_step.reg_ring_pct"}}
    target = tmp_path / "crossings.rst"
    crossings.write(runs, bounds, ["rneg", "steady"], ["tt_wcs", "tt_bcs"], "abc1234", target)
    text = target.read_text()
    assert "   * - rneg\n     - at least 350\n     - 380.5 (met)\n     - 701 (met)\n" in text
    assert "   * - duty\n     - 40 to 60\n     - no figure\n     - 50.2 (met)\n" in text
    assert "ringing" not in text
    assert "steady at tt_wcs: the command of bench steady exited with 1" in text
