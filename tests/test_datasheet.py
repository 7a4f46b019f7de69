import shutil
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    """A copy of the made-up project, so that a test may damage it and write into it."""
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    return copy


def run(case, **options):
    return datasheet.generate(case / "runs", "made-up run", case / "sweeps", "made-up sweeps",
                              config_path=case / "signoff" / "algtick.toml",
                              pending_path=case / "signoff" / "pending",
                              doc=case / "doc", readme=case / "README.md", **options)


def records(case):
    config = datasheet.configuration(case / "signoff" / "algtick.toml")
    spec = case / "runs" / "algtick" / "spec"
    report = datasheet.read_report(case / "runs" / "algtick" / "report.json")
    found = datasheet.row_records(config, datasheet.read_values(spec / "values.csv"), report, spec)
    return {record["row"]["name"]: record for record in found}


# worst, least and greatest

@pytest.mark.parametrize("points", [[("a", 400.0), ("b", 380.0)], [("b", 380.0), ("a", 400.0)]])
def test_worst_of_a_lower_limit_is_the_least(points):
    assert datasheet.worst_point(points, 350, None) == ("b", 380.0)


@pytest.mark.parametrize("points", [[("a", 0.44), ("b", 0.41)], [("b", 0.41), ("a", 0.44)]])
def test_worst_of_an_upper_limit_is_the_greatest(points):
    assert datasheet.worst_point(points, None, 2) == ("a", 0.44)


@pytest.mark.parametrize("points, expected", [
    ([("low", 45.0), ("high", 56.0)], ("high", 56.0)),
    ([("high", 56.0), ("low", 45.0)], ("high", 56.0)),
    ([("low", 43.0), ("high", 56.0)], ("low", 43.0)),
    ([("high", 56.0), ("low", 43.0)], ("low", 43.0)),
    ([("inside", 59.0), ("past", 61.0)], ("past", 61.0)),
])
def test_worst_of_a_range_is_nearest_either_end(points, expected):
    assert datasheet.worst_point(points, 40, 60) == expected


def test_no_limit_has_no_worst():
    assert datasheet.worst_point([("tt", 1.0)], None, None) is None


def test_rows_of_the_made_up_run():
    found = records(CASE)

    rneg = found["rneg"]["summary"]
    assert (rneg["min"], rneg["typ"], rneg["max"]) == (387.4, 506.0, 652.7)
    assert rneg["worst"] == ("slow_cold", 387.4)
    assert found["bias_line"]["summary"]["worst"] == ("slow_cold", 0.44)
    assert found["duty"]["summary"]["worst"] == ("slow_cold", 45.0)
    assert found["squarer_skew"]["summary"]["worst"] == ("fast_hot", 1.12)

    # a row of samples alone is typical at their mean, and its worst is near the upper end
    mismatch = found["duty_mismatch"]["summary"]
    assert (mismatch["min"], mismatch["max"]) == (44.0, 57.5)
    assert mismatch["typ"] == pytest.approx((52.6 + 57.5 + 44.0) / 3)
    assert mismatch["worst"] == ("tt sample 2", 57.5)

    assert "summary" not in found["ready_time"]
    assert found["rneg"]["source"] == "extracted"
    assert found["squarer_skew"]["source"] == "schematic"
    assert found["flow_setup"]["source"] == "logic"


def test_a_sweep_printed_at_one_corner_gives_its_worst():
    points = [("tt", 400.0), ("tt", 380.0), ("slow_cold", 360.0)]
    assert datasheet.at(points, "tt", 350, None) == 380.0
    assert datasheet.at(list(reversed(points)), "tt", 350, None) == 380.0
    assert datasheet.at(points, "tt", None, 500) == 400.0
    assert datasheet.at(points, "fast_hot", 350, None) is None


def test_numbers_keep_four_digits():
    assert [datasheet.number(value) for value in (506.018, 0.2367, 16.0, -1.0692, 30468.8)] == \
        ["506", "0.2367", "16", "-1.069", "30469"]


# inputs that must fail

def test_missing_values_file_fails(case):
    (case / "runs" / "algtick" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        run(case)


@pytest.mark.parametrize("name, message", [
    ("values_not_a_number.csv", "is not a number"),
    ("values_bad_header.csv", "the first line is not"),
    ("values_short_line.csv", "3 fields, 5 expected"),
    ("values_header_only.csv", "holds no values"),
])
def test_garbled_values_file_fails(case, name, message):
    shutil.copy(case / "garbled" / name, case / "runs" / "algtick" / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match=message):
        run(case)


def test_row_unknown_to_the_configuration_fails(case):
    values = case / "runs" / "algtick" / "spec" / "values.csv"
    values.write_text(values.read_text() + "made_up_row,tt,1.0,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="made_up_row"):
        run(case)


@pytest.mark.parametrize("path", [
    "runs/algtick/spec/startup/slow_cold/envelope.csv",
    "runs/algtick/spec/model/fast_hot/regulator_curve.csv",
    "sweeps/rneg_sweep/spec/rneg_sweep/tt/run.log",
    "sweeps/steady/spec/steady/tt_vdd_1.3/command.log",
    "runs/algtick/spec/rneg/tt/run.log",
])
def test_missing_curve_fails_and_writes_nothing(case, path):
    (case / path).unlink()
    before = (case / "README.md").read_text()
    with pytest.raises(datasheet.DatasheetError, match="missing|fewer than two"):
        run(case)
    assert (case / "README.md").read_text() == before
    assert not (case / "doc").exists() or not list((case / "doc").iterdir())


def test_garbled_envelope_fails(case):
    shutil.copy(case / "garbled" / "envelope_no_comment.csv",
                case / "runs" / "algtick" / "spec" / "startup" / "tt" / "envelope.csv")
    with pytest.raises(datasheet.DatasheetError, match="not a comment"):
        run(case)


def test_startup_figure_missing_from_the_log_fails(case):
    log = case / "runs" / "algtick" / "spec" / "startup" / "fast_hot" / "command.log"
    log.write_text(log.read_text().replace("relaxation_cycles", "other_cycles"))
    with pytest.raises(datasheet.DatasheetError, match="prints no relaxation_cycles"):
        run(case)


def test_sweep_with_a_lost_point_fails(case):
    log = case / "sweeps" / "rneg_sweep" / "spec" / "rneg_sweep" / "slow_cold" / "run.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(line for line in lines if line != lines[3]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="unequal lengths"):
        run(case)


def test_leaving_out_a_curve_that_exists_fails(case):
    with pytest.raises(datasheet.DatasheetError, match="can't be left out"):
        run(case, without={"startup"})


def test_left_out_curve_is_said_and_its_old_picture_removed(case):
    run(case)
    shutil.rmtree(case / "runs" / "algtick" / "spec" / "startup")
    run(case, without={"startup"})
    assert not (case / "doc" / "startup.png").exists()
    assert "no run of the startup bench" in (case / "doc" / "startup.rst").read_text()


# outputs

def test_readme_rewrite_replaces_exactly_the_marked_block(case):
    before = (case / "README.md").read_text()
    run(case)
    after = (case / "README.md").read_text()

    head, _, rest = before.partition(datasheet.BEGIN)
    _, _, tail = rest.partition(datasheet.END)
    assert after.startswith(head + datasheet.BEGIN + "\n")
    assert after.endswith(datasheet.END + tail)
    block = after[len(head) + len(datasheet.BEGIN):len(after) - len(datasheet.END + tail)]
    assert "An old table" not in block
    assert "Figures from the made-up run." in block
    assert "each block configuration (amp) gave SIGNOFF PASS" in " ".join(block.split())
    assert "| rneg | at least 350 kohm | 506 | 387.4 | 652.7 | extracted |" in block
    assert "| duty_mismatch (3 samples at tt) | 40 to 60 % | 44 to 57.5 |  |  | extracted |" in block
    assert "| supply_current | at most 1 uA | 0.2367 | not run | not run | extracted |" in block
    assert "| amp (1234 um2) | amp_rneg, worst of its sweep | at least 350 kohm | 380 | 360 | 420 | extracted |" \
        in block

    run(case)
    assert (case / "README.md").read_text() == after


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{datasheet.BEGIN}\nonly the first\n",
    f"{datasheet.END}\n{datasheet.BEGIN}\n",
    f"{datasheet.BEGIN}\n{datasheet.END}\n{datasheet.BEGIN}\n{datasheet.END}\n",
])
def test_readme_without_one_pair_of_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.replace_marked(text, "new")


def test_datasheet_parts_name_the_run(case):
    run(case)
    doc = case / "doc"
    characteristics = (doc / "characteristics.rst").read_text()
    assert characteristics.startswith(datasheet.NOTICE)
    assert "Figures from the made-up run" in characteristics
    assert "tt sample 2" in characteristics
    assert "made-up sweeps" in (doc / "curves.rst").read_text()
    assert "     - 1234" in (doc / "layout.rst").read_text()
    opened = (doc / "open.rst").read_text()
    assert "the startup bench is not built yet" in opened
    assert "listed miss" in opened
    assert "the Verilog-A model is not built yet" in opened


def test_startup_table_has_the_four_model_rows_and_no_first_toggle(case):
    run(case)
    startup = (case / "doc" / "startup.rst").read_text()
    assert "(Verilog-A model)" in startup
    labels = [line for line in startup.splitlines() if line.startswith("   * - ")]
    assert labels == ["   * - Figure", "   * - Clock-ready after the 10 uV disturbance (s)",
                      "   * - Envelope at ready, share of steady (%)", "   * - Envelope ripple after ready (%)",
                      "   * - Relaxation cycles after ready"]
    assert "     - 0.2333" in startup
    assert "toggle" not in startup


def test_curves_are_small_pictures(case):
    run(case)
    for name in datasheet.CURVES:
        data = (case / "doc" / f"{name}.png").read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        width, height = struct.unpack(">II", data[16:24])
        assert (width, height) == (800, 500)
        assert len(data) < 100_000
