#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS with klayout.db."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, named as in the PDK's layer table
LAYERS = {
    "Activ.drawing": (1, 0),
    "Cont.drawing": (6, 0),
    "nSD.drawing": (7, 0),
    "nSD.block": (7, 21),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "pSD.drawing": (14, 0),
    "IND.drawing": (27, 0),
    "Metal3.drawing": (30, 0),
    "NWell.drawing": (31, 0),
    "PWell.drawing": (46, 0),
    "PWell.block": (46, 21),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

# SG13G2 Layout Rules, section 7.2.2
LU_B_REACH_UM = 20.0

# vertices of the circle that stands for the 20 um reach of a tie
CIRCLE_VERTICES = 256


@dataclass(frozen=True)
class WideSpacing:
    rule: str
    layer: str
    space_um: float
    width_um: float
    run_um: float


# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25. A space under space_um beside a
# line wider than width_um, over a parallel run longer than run_um, is a violation.
WIDE_SPACING = (
    WideSpacing("M1.e", "Metal1.drawing", 0.22, 0.3, 1.0),
    WideSpacing("M1.f", "Metal1.drawing", 0.6, 10.0, 10.0),
    *(WideSpacing(f"M{n}.e", f"Metal{n}.drawing", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(WideSpacing(f"M{n}.f", f"Metal{n}.drawing", 0.6, 10.0, 10.0) for n in range(2, 6)),
    WideSpacing("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    left: float
    bottom: float
    right: float
    top: float

    @property
    def center(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def __str__(self):
        return (f"{self.rule} on {self.layer} at ({self.left:.3f}, {self.bottom:.3f}) "
                f"to ({self.right:.3f}, {self.top:.3f}) um")


class RuleError(RuntimeError):
    pass


def load(path):
    """Layout and its only top cell from a GDS or OASIS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise RuleError(f"{path} cannot be read ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def shapes(layout, cell, name):
    """Merged shapes of one layer under cell, empty where the layout lacks the layer."""
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def violations(rule, layer, region, layout):
    dbu = layout.dbu
    found = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        found.append(Violation(rule, layer, box.left * dbu, box.bottom * dbu,
                               box.right * dbu, box.top * dbu))
    return sorted(found, key=lambda violation: (violation.bottom, violation.left))


def circle(radius):
    # The polygon is inscribed, so the reach falls short of the radius by under 2 nm between
    # vertices. A vertex on each axis keeps the reach of straight tie edges exact.
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(round(radius * math.cos(angle))), int(round(radius * math.sin(angle)))))
    return db.Polygon(points)


def lu_b(layout, cell):
    """Parts of N+ Activ in the p-well farther than 20 um from every contacted substrate tie (LU.b)."""
    activ = shapes(layout, cell, "Activ.drawing")
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ, so LU.b cannot be decided")

    # PWell, N+ Activ and substrate tie as the layout rules derive them
    outside_pwell = (shapes(layout, cell, "NWell.drawing") + shapes(layout, cell, "PWell.block")
                     - shapes(layout, cell, "PWell.drawing"))
    psd = shapes(layout, cell, "pSD.drawing")
    nplus = (activ - psd - shapes(layout, cell, "nSD.block")) + (activ & shapes(layout, cell, "nSD.drawing"))
    nplus -= outside_pwell
    ties = (activ & psd) - outside_pwell

    # P+ Activ without a contact reaches no supply, so it does not count as a tie
    ties = ties.interacting(shapes(layout, cell, "Cont.drawing"))

    reach = ties.minkowski_sum(circle(to_dbu(layout, LU_B_REACH_UM))).merged()
    return violations("LU.b", "Activ.drawing", nplus - reach, layout)


def wide_spacing(layout, cell, rules=WIDE_SPACING):
    """Gaps beside wide metal lines that break M1.e, M1.f, Mn.e, Mn.f or TM2.bR."""
    layers = {rule.layer for rule in rules}
    metals = {name: shapes(layout, cell, name) for name in layers}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError(f"cell {cell.name} has no metal, so the wide-metal spacing cannot be decided")

    inductors = shapes(layout, cell, "IND.drawing")
    found = []
    for rule in rules:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue

        # TM2.bR is not checked inside IND
        candidates = metal - inductors if rule.rule == "TM2.bR" else metal

        # an opening by half the width keeps the lines wider than it
        half = to_dbu(layout, rule.width_um / 2)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off because the wide lines coincide with their own metal, which
        # would otherwise hide a gap between two wide lines. The run must exceed the bound,
        # and KLayout counts a projection equal to min_projection, hence one more unit.
        pairs = metal.separation_check(
            wide, to_dbu(layout, rule.space_um), False, db.Region.Projection, None,
            to_dbu(layout, rule.run_um) + 1, None, False)
        found += violations(rule.rule, rule.layer, pairs.polygons(), layout)
    return found


CHECKS = {"lub": lu_b, "wide_spacing": wide_spacing}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on one layout.")
    parser.add_argument("gds", help="GDS or OASIS file with a single top cell")
    parser.add_argument("--check", choices=sorted(CHECKS), action="append",
                        help="run only this check (repeatable); default both")
    options = parser.parse_args(argv)

    try:
        layout, cell = load(options.gds)
        results = {name: CHECKS[name](layout, cell) for name in options.check or sorted(CHECKS)}
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, found in results.items():
        for violation in found:
            print(violation)
        print(f"{name}_violations = {len(found)}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
