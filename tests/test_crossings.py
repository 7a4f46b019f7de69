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


def test_limits_read_every_spec_row(tmp_path):
    first = tmp_path / "a.toml"
    first.write_text('[[spec]]\nname = "rneg"\nfigure = "rneg.rneg_kohm"\nmin = 350\n')
    second = tmp_path / "b.toml"
    second.write_text('[[spec]]\nname = "duty"\nfigure = "steady.duty_pct"\nmin = 40\nmax = 60\n')
    assert crossings.limits(first, second) == {"rneg": {"min": 350.0}, "duty": {"min": 40.0, "max": 60.0}}


def test_values_file_missing_or_empty_fails(tmp_path):
    with pytest.raises(ValueError, match="no values"):
        crossings.read_values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError, match="no rows"):
        crossings.read_values(empty)
