import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

# loaded by path, so that benches/rules.py on the search path never shadows it
spec = importlib.util.spec_from_file_location("layout_rules", ROOT / "tools" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def draw(shapes, top="block"):
    """Layout with one top cell holding boxes in um, given as {layer name: [(left, bottom, right, top)]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(db.LayerInfo(*rules.LAYERS[name]))
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return layout, cell


def merge(*groups):
    merged = {}
    for group in groups:
        for name, boxes in group.items():
            merged.setdefault(name, []).extend(boxes)
    return merged


def ptap(left, bottom, right, top):
    """Substrate tie as the PDK's ptap1 draws it: Activ in pSD, contacted, under Metal1."""
    return {
        "Activ.drawing": [(left, bottom, right, top)],
        "pSD.drawing": [(left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)],
        "Cont.drawing": [(left + 0.08, bottom + 0.08, left + 0.24, bottom + 0.24)],
        "Metal1.drawing": [(left + 0.08, bottom + 0.03, right - 0.08, top - 0.03)],
    }


def nplus(left, bottom, right, top):
    return {"Activ.drawing": [(left, bottom, right, top)]}


def rule_names(found):
    return [violation.rule for violation in found]


# LU.b, tie at a corner

DIRECTIONS = [(math.sqrt(0.5), math.sqrt(0.5)), (0.8, 0.6), (0.6, 0.8)]


@pytest.mark.parametrize("direction", DIRECTIONS)
def test_tie_just_within_reach_of_the_far_corner(direction):
    # the tie's corner is at the origin, the N+ area's far corner 19.9 um away
    x, y = 19.9 * direction[0], 19.9 * direction[1]
    layout, cell = draw(merge(ptap(-1, -1, 0, 0), nplus(x - 2, y - 2, x, y)))
    assert rules.lu_b(layout, cell) == []


@pytest.mark.parametrize("direction", DIRECTIONS)
def test_tie_just_out_of_reach_of_the_far_corner(direction):
    x, y = 20.1 * direction[0], 20.1 * direction[1]
    layout, cell = draw(merge(ptap(-1, -1, 0, 0), nplus(x - 2, y - 2, x, y)))
    found = rules.lu_b(layout, cell)
    assert rule_names(found) == ["LU.b"]

    # only a sliver at the far corner is beyond the reach
    violation = found[0]
    assert violation.right == pytest.approx(x, abs=0.002)
    assert violation.top == pytest.approx(y, abs=0.002)
    assert violation.right - violation.left < 0.3
    assert violation.top - violation.bottom < 0.3


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_tie_beside_the_area(distance, count):
    layout, cell = draw(merge(ptap(-1, -5, 0, 5), nplus(distance - 2, -1, distance, 1)))
    assert len(rules.lu_b(layout, cell)) == count


def test_every_part_of_a_long_area_is_checked():
    # a 30 um strip touches the reach of its tie, but its far third is beyond it
    layout, cell = draw(merge(ptap(-1, 0, 0, 1), nplus(0.5, 0, 30.5, 1)))
    found = rules.lu_b(layout, cell)
    assert len(found) == 1
    assert found[0].left == pytest.approx(20.0, abs=0.002)
    assert found[0].right == pytest.approx(30.5)


@pytest.mark.parametrize("near, far", [((15, 16), (25, 26)), ((-17, -16), (-27, -26))])
def test_only_the_far_area_is_reported(near, far):
    layout, cell = draw(merge(ptap(-0.5, -0.5, 0.5, 0.5), nplus(near[0], 0, near[1], 1), nplus(far[0], 0, far[1], 1)))
    found = rules.lu_b(layout, cell)
    assert len(found) == 1
    assert (found[0].left, found[0].right) == pytest.approx(far)


def test_area_without_any_tie_is_a_violation():
    layout, cell = draw(nplus(0, 0, 2, 1))
    assert rule_names(rules.lu_b(layout, cell)) == ["LU.b"]


def test_area_in_nwell_needs_no_tie():
    layout, cell = draw(merge(nplus(0, 0, 2, 1), {"NWell.drawing": [(-0.5, -0.5, 2.5, 1.5)]}))
    assert rules.lu_b(layout, cell) == []


def test_area_under_pwell_block_needs_no_tie():
    layout, cell = draw(merge(nplus(0, 0, 2, 1), {"PWell.block": [(-0.5, -0.5, 2.5, 1.5)]}))
    assert rules.lu_b(layout, cell) == []


def test_activ_under_nsd_block_is_not_nplus():
    layout, cell = draw(merge(nplus(0, 0, 2, 1), {"nSD.block": [(-0.5, -0.5, 2.5, 1.5)]}))
    assert rules.lu_b(layout, cell) == []


def test_pwell_drawn_inside_nwell_needs_a_tie():
    layout, cell = draw(merge(nplus(0, 0, 2, 1), {"NWell.drawing": [(-0.5, -0.5, 2.5, 1.5)],
                                                  "PWell.drawing": [(-0.5, -0.5, 2.5, 1.5)]}))
    assert rule_names(rules.lu_b(layout, cell)) == ["LU.b"]


def test_nsd_drawn_over_nsd_block_is_nplus():
    layout, cell = draw(merge(nplus(0, 0, 2, 1), {"nSD.block": [(-0.5, -0.5, 2.5, 1.5)],
                                                  "nSD.drawing": [(-0.5, -0.5, 2.5, 1.5)]}))
    assert rule_names(rules.lu_b(layout, cell)) == ["LU.b"]


def test_pplus_without_contact_is_no_tie():
    tie = ptap(-1, 0, 0, 1)
    del tie["Cont.drawing"]
    layout, cell = draw(merge(tie, nplus(1, 0, 3, 1)))
    assert rule_names(rules.lu_b(layout, cell)) == ["LU.b"]


def test_pplus_in_nwell_is_no_tie():
    layout, cell = draw(merge(ptap(-1, 0, 0, 1), nplus(1, 0, 3, 1),
                              {"NWell.drawing": [(-1.5, -0.5, 0.3, 1.5)]}))
    assert rule_names(rules.lu_b(layout, cell)) == ["LU.b"]


@pytest.mark.parametrize("side, count", [(38, 0), (62, 1)])
def test_ring_tie_reaches_inward(side, count):
    # a guard ring with a hole; its centre is side/2 - 1 um from the ring
    ring = [(0, 0, side, 1), (0, side - 1, side, side), (0, 0, 1, side), (side - 1, 0, side, side)]
    centre = side / 2
    layout, cell = draw({
        "Activ.drawing": ring + [(centre - 0.5, centre - 0.5, centre + 0.5, centre + 0.5)],
        "pSD.drawing": ring,
        "Cont.drawing": [(0.4, 0.4, 0.56, 0.56)],
    })
    assert len(rules.lu_b(layout, cell)) == count


def test_layout_without_activ_cannot_be_decided():
    layout, cell = draw({"Metal1.drawing": [(0, 0, 1, 1)]})
    with pytest.raises(rules.RuleError, match="no Activ"):
        rules.lu_b(layout, cell)


# wide-metal spacing

def pair(layer, width, space, run, narrow=0.2, vertical=False, wide_first=True):
    """A line of the given width and a narrow one beside it, sharing a parallel run."""
    length = run + 4
    boxes = [(0, 0, width, length), (width + space, 2, width + space + narrow, 2 + run)]
    if not wide_first:
        boxes = [(0, 2, narrow, 2 + run), (narrow + space, 0, narrow + space + width, length)]
    if vertical:
        boxes = [(bottom, left, top, right) for left, bottom, right, top in boxes]
    return {layer: boxes}


@pytest.mark.parametrize("width, space, run, expected", [
    (0.31, 0.21, 1.1, ["M1.e"]),
    (0.29, 0.21, 1.1, []),
    (0.31, 0.23, 1.1, []),
    (0.31, 0.21, 0.9, []),
    (0.30, 0.21, 1.1, []),
    (0.31, 0.22, 1.1, []),
    (0.31, 0.21, 1.0, []),
])
def test_metal1_wide_line_space(width, space, run, expected):
    layout, cell = draw(pair("Metal1.drawing", width, space, run))
    assert rule_names(rules.wide_spacing(layout, cell)) == expected


def test_violation_marks_the_gap():
    layout, cell = draw(pair("Metal1.drawing", 0.31, 0.21, 1.1))
    violation = rules.wide_spacing(layout, cell)[0]
    assert (violation.left, violation.right) == pytest.approx((0.31, 0.52))
    assert (violation.bottom, violation.top) == pytest.approx((2.0, 3.1))


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("vertical", [False, True])
def test_wide_line_on_either_side(wide_first, vertical):
    layout, cell = draw(pair("Metal1.drawing", 0.31, 0.21, 1.1, vertical=vertical, wide_first=wide_first))
    assert rule_names(rules.wide_spacing(layout, cell)) == ["M1.e"]


def test_gap_between_two_wide_lines_counts_once():
    layout, cell = draw({"Metal1.drawing": [(0, 0, 0.4, 5), (0.61, 0, 1.01, 5)]})
    assert rule_names(rules.wide_spacing(layout, cell)) == ["M1.e"]


def test_notch_in_one_wide_shape():
    layout, cell = draw({"Metal1.drawing": [(0, 0, 2, 0.4), (0, 0, 0.4, 3), (0.61, 0, 2, 3)]})
    assert rule_names(rules.wide_spacing(layout, cell)) == ["M1.e"]


def test_overlap_of_two_offset_lines_is_the_run():
    # the narrow line passes the wide one's end, and only 1.1 um of it runs alongside
    layout, cell = draw({"Metal1.drawing": [(0, 0, 0.4, 5), (0.61, 3.9, 0.81, 8)]})
    assert rule_names(rules.wide_spacing(layout, cell)) == ["M1.e"]
    layout, cell = draw({"Metal1.drawing": [(0, 0, 0.4, 5), (0.61, 4.1, 0.81, 8)]})
    assert rules.wide_spacing(layout, cell) == []


UPPER_METALS = [f"Metal{n}" for n in range(2, 6)]


@pytest.mark.parametrize("metal", UPPER_METALS)
@pytest.mark.parametrize("width, space, expected", [
    (0.40, 0.23, ".e"),
    (0.38, 0.23, None),
    (0.40, 0.25, None),
])
def test_upper_metal_wide_line_space(metal, width, space, expected):
    layout, cell = draw(pair(f"{metal}.drawing", width, space, 1.1, narrow=0.2))
    wanted = [f"M{metal[-1]}{expected}"] if expected else []
    assert rule_names(rules.wide_spacing(layout, cell)) == wanted


@pytest.mark.parametrize("metal", ["Metal1"] + UPPER_METALS)
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, ".f"),
    (10.1, 0.61, 10.1, None),
    (9.9, 0.59, 10.1, None),
    (10.1, 0.59, 9.9, None),
])
def test_ten_micron_line_space(metal, width, space, run, expected):
    layout, cell = draw(pair(f"{metal}.drawing", width, space, run, narrow=0.5))
    wanted = [f"M{metal[-1]}{expected}"] if expected else []
    assert rule_names(rules.wide_spacing(layout, cell)) == wanted


@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 51, ["TM2.bR"]),
    (4.9, 4.9, 51, []),
    (5.1, 4.9, 49, []),
    (5.1, 5.1, 51, []),
])
def test_topmetal2_wide_line_space(width, space, run, expected):
    layout, cell = draw(pair("TopMetal2.drawing", width, space, run, narrow=2.0))
    assert rule_names(rules.wide_spacing(layout, cell)) == expected


def test_topmetal2_inside_inductor_is_not_checked():
    shapes = pair("TopMetal2.drawing", 5.1, 4.9, 51, narrow=2.0)
    shapes["IND.drawing"] = [(-1, -1, 13, 56)]
    layout, cell = draw(shapes)
    assert rules.wide_spacing(layout, cell) == []


def test_layout_without_metal_cannot_be_decided():
    layout, cell = draw(nplus(0, 0, 1, 1))
    with pytest.raises(rules.RuleError, match="no metal"):
        rules.wide_spacing(layout, cell)


# layer numbers against the PDK's layer table

def test_layers_match_the_pdk():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    entries = {entry.findtext("name"): entry.findtext("source")
               for entry in ElementTree.parse(table).getroot().iter("properties")}
    for name, (layer, datatype) in rules.LAYERS.items():
        assert entries.get(name) == f"{layer}/{datatype}", name


# loading

def write(path, shapes, tops=("block",)):
    layout, cell = draw(shapes, tops[0])
    for extra in tops[1:]:
        layout.create_cell(extra)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.load(path)


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "two.gds", nplus(0, 0, 1, 1), tops=("block", "stray"))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.load(path)


# command bench

CLEAN = merge(ptap(-1, -1, 0, 0), nplus(2, 0, 4, 1),
              {"Metal1.drawing": [(0, 2, 0.4, 8), (0.62, 2, 0.82, 8)],
               "Metal2.drawing": [(0, 2, 0.5, 8), (0.74, 2, 0.94, 8)]})
DIRTY = merge(ptap(-1, -1, 0, 0), nplus(2, 0, 4, 1), nplus(25, 0, 27, 1),
              {"Metal1.drawing": [(0, 2, 0.4, 8), (0.61, 2, 0.81, 8)],
               "Metal2.drawing": [(0, 2, 0.5, 8), (0.73, 2, 0.93, 8)]})


def bench(folder, *names):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), *names],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("cpu_s = ")]
    parsed = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups() for line in lines)
    assert len(parsed) == len(lines)
    return {name: int(value) for name, value in parsed.items()}


@pytest.mark.parametrize("order", [("clean", "dirty"), ("dirty", "clean")])
def test_bench_counts_each_block_and_the_total(tmp_path, order):
    write(tmp_path / "build/gds/clean.gds", CLEAN)
    write(tmp_path / "build/gds/dirty.gds", DIRTY)
    result = bench(tmp_path, *order)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "lub_violations_clean": 0, "wide_spacing_violations_clean": 0,
        "lub_violations_dirty": 1, "wide_spacing_violations_dirty": 2,
        "lub_violations": 1, "wide_spacing_violations": 2,
    }
    assert "M1.e" in result.stderr and "M2.e" in result.stderr and "LU.b" in result.stderr


def test_bench_on_a_clean_block(tmp_path):
    write(tmp_path / "build/gds/clean.gds", CLEAN)
    result = bench(tmp_path, "clean")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lub_violations_clean": 0, "wide_spacing_violations_clean": 0,
                                      "lub_violations": 0, "wide_spacing_violations": 0}


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    return lines[0]


def test_bench_fails_on_a_missing_gds(tmp_path):
    write(tmp_path / "build/gds/clean.gds", CLEAN)
    assert "absent.gds does not exist" in failure(bench(tmp_path, "clean", "absent"))


def test_bench_fails_on_a_garbled_gds(tmp_path):
    (tmp_path / "build/gds").mkdir(parents=True)
    (tmp_path / "build/gds/garbled.gds").write_text("garbled\n" * 20)
    assert "cannot be read" in failure(bench(tmp_path, "garbled"))


def test_bench_fails_on_an_empty_gds(tmp_path):
    (tmp_path / "build/gds").mkdir(parents=True)
    (tmp_path / "build/gds/empty.gds").write_bytes(b"")
    assert "empty.gds" in failure(bench(tmp_path, "empty"))


def test_bench_fails_on_two_top_cells(tmp_path):
    write(tmp_path / "build/gds/two.gds", CLEAN, tops=("two", "stray"))
    assert "2 top cells" in failure(bench(tmp_path, "two"))


def test_bench_fails_without_activ(tmp_path):
    write(tmp_path / "build/gds/metal.gds", {"Metal1.drawing": [(0, 0, 1, 1)]})
    assert "no Activ" in failure(bench(tmp_path, "metal"))


def test_bench_fails_without_metal(tmp_path):
    write(tmp_path / "build/gds/bare.gds", nplus(0, 0, 1, 1))
    assert "no metal" in failure(bench(tmp_path, "bare"))


def test_bench_fails_without_a_block(tmp_path):
    assert "no block" in failure(bench(tmp_path))
