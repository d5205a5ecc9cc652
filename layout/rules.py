# ----------------------------------------------------------------------------
# rules.py
# Latch-up tie distance and wide-metal spacing measured on a built GDS
# ----------------------------------------------------------------------------
"""Latch-up tie distance and wide-metal spacing measured on a built GDS.

Rules, as "SG13G2 Layout Rules" (IHP open source PDK, Rev. 0.4, 2024-12-19)
states them:

  LU.b    sec. 7.2.2  Max. space from any portion of N+Activ inside PWell to
                      a pSD-PWell tie: 20.00 um.
  M1.e    sec. 5.16   Min. space of Metal1 lines if at least one line is wider
                      than 0.3 um and the parallel run is more than 1.0 um: 0.22 um.
  M1.f    sec. 5.16   The same beyond 10.0 um width and 10.0 um run: 0.60 um.
  Mn.e    sec. 5.17   Metal2..Metal5, wider than 0.39 um, run over 1.0 um: 0.24 um.
  Mn.f    sec. 5.17   Metal2..Metal5, wider than 10.0 um, run over 10.0 um: 0.60 um.
  TM2.bR  sec. 5.25   TopMetal2, wider than 5.0 um, run over 50.0 um: 5.00 um,
                      a recommended rule, not checked within IND (note 1, and
                      sec. 6.12).

Derived layers, sec. 4.2 (Special Layer Configuration):
  PWell          = NOT (NWell OR PWell:block) OR PWell:drawing
  nSD            = NOT (pSD OR nSD:block) OR nSD:drawing
  N+Activ        = Activ AND nSD
  Substrate tie  = (Activ AND pSD) inside PWell
No contact is asked of a tie, here as in the kit's own deck.

LU.b is read as written: every point of N+Activ in PWell lies within 20 um
of a tie. The kit's deck flags an N+ shape only when no part of it comes near
a tie; this check is the stricter one. Distances are Euclidean: the ties are
grown by a regular polygon inscribed in the circle. The worst distance is the
smallest radius, to 1 nm, whose grown ties cover all N+Activ in PWell; it is
never below the true one and at most about 3 nm above it (the polygon's
shortfall and vertex rounding). LU.b fails when it exceeds 20 um.

The spacing rules follow the kit's deck: the wide part of a layer is what
survives shrinking by half the width limit and growing back, and a violation
is a pair of facing edges, one of the layer and one of its wide part, closer
than the limit (Euclidean), whose projection on each other is more than the
run limit. Unlike the deck the check looks through shielding edges, so that
two wide lines side by side are seen as well.

Usage: python3 layout/rules.py GDS [--cell TOP]
Exit status 0 when every rule passes, 1 on a violation, 2 when the layout
cannot be measured.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

# GDS layers, named and numbered as in the kit's KLayout layer properties
# (sg13g2.lyp) and sec. 2 of the rules (Layer Table).
LAYERS = {
    "Activ.drawing": (1, 0),
    "nSD.drawing": (7, 0),
    "nSD.block": (7, 21),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "PWell.drawing": (46, 0),
    "PWell.block": (46, 21),
    "IND.drawing": (27, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

# LU.b: largest distance from N+Activ in PWell to a substrate tie (um).
LU_B_MAX = 20.0

# Largest shortfall (dbu) of the polygon that stands for a circle: 1.5 nm on
# the usual 1 nm database unit.
CIRCLE_SAGITTA = 1.5

# Worst tie distance is found to this resolution (um), well under the grid.
LU_B_RESOLUTION = 0.001


@dataclass(frozen=True)
class SpacingRule:
    """Min. space beside a line wider than `width` over a run longer than `run` (um)."""
    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: str = ""


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1.drawing", 0.22, 0.30, 1.0),
    SpacingRule("M1.f", "Metal1.drawing", 0.60, 10.0, 10.0),
    SpacingRule("M2.e", "Metal2.drawing", 0.24, 0.39, 1.0),
    SpacingRule("M2.f", "Metal2.drawing", 0.60, 10.0, 10.0),
    SpacingRule("M3.e", "Metal3.drawing", 0.24, 0.39, 1.0),
    SpacingRule("M3.f", "Metal3.drawing", 0.60, 10.0, 10.0),
    SpacingRule("M4.e", "Metal4.drawing", 0.24, 0.39, 1.0),
    SpacingRule("M4.f", "Metal4.drawing", 0.60, 10.0, 10.0),
    SpacingRule("M5.e", "Metal5.drawing", 0.24, 0.39, 1.0),
    SpacingRule("M5.f", "Metal5.drawing", 0.60, 10.0, 10.0),
    SpacingRule("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0, exclude="IND.drawing"),
)

# A passing layout still reports its closest qualifying pair out to this
# multiple of the limit.
SPACING_WINDOW = 2.0


class RulesError(Exception):
    """The layout cannot be measured."""


@dataclass
class RuleResult:
    """One rule's count of violations and worst value (um, or None)."""
    name: str
    violations: int
    worst: float
    note: str
    limit: str

    def line(self):
        worst = f"{self.worst:.3f} um" if self.worst is not None else self.note
        return f"{self.name} violations = {self.violations}  worst = {worst}  ({self.limit})"


@dataclass
class Report:
    cell: str
    results: list

    @property
    def passed(self):
        return all(r.violations == 0 for r in self.results)

    def lines(self):
        out = [r.line() for r in self.results]
        out.append("rules: PASS" if self.passed else "rules: FAIL")
        return out


# Reading

class Shapes:
    """The layers of one top cell, read as hierarchical regions."""

    def __init__(self, path, cell=None):
        self.layout, self.top = read_layout(path, cell)
        self.dbu = self.layout.dbu
        self.store = kdb.DeepShapeStore()
        self.store.threads = os.cpu_count() or 1
        self.cache = {}

    def region(self, name):
        """All shapes of a named layer under the top cell (hierarchical)."""
        if name not in self.cache:
            index = self.layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
            if index is None:
                self.cache[name] = kdb.Region()
            else:
                self.cache[name] = kdb.Region(self.layout.begin_shapes(self.top, index), self.store)
        return self.cache[name]

    def to_dbu(self, um):
        return int(round(um / self.dbu))


def read_layout(path, cell=None):
    """Layout and top cell of a GDS; RulesError when either is missing."""
    if not os.path.isfile(path):
        raise RulesError(f"no such GDS: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RulesError(f"cannot read GDS {path}: {err}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RulesError(f"no cell {cell} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops)[:10])
        raise RulesError(f"{len(tops)} top cells in {path} ({names}...): name one with --cell")
    return layout, tops[0]


def flat(region):
    """A merged flat copy of a region."""
    out = kdb.Region()
    out.insert(region)
    return out.merged()


# LU.b

def circle(radius, sagitta=None):
    """Regular polygon inscribed in a circle of `radius` (dbu) about the origin.

    It has enough vertices to fall short of the circle by at most `sagitta`
    dbu (CIRCLE_SAGITTA when not given), a multiple of 4 so that a vertex
    sits on each axis. Vertices are rounded toward the centre, so the polygon
    stays inside the circle. Returns the polygon and its largest shortfall
    (dbu), rounding included.
    """
    sagitta = max(sagitta or CIRCLE_SAGITTA, CIRCLE_SAGITTA)
    turn = math.acos(1.0 - sagitta / radius) if radius > sagitta else math.pi / 2
    count = max(8, 4 * math.ceil(math.pi / turn / 4))
    points = [kdb.Point(inward(radius * math.cos(2 * math.pi * k / count)),
                        inward(radius * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return kdb.Polygon(points), radius * (1.0 - math.cos(math.pi / count)) + math.sqrt(2.0)


def inward(value):
    """A coordinate rounded toward the origin, unless it is whole already."""
    whole = round(value)
    return int(whole) if abs(value - whole) < 1e-6 else int(value)


def uncovered(nplus, ties, radius, sagitta=None):
    """Parts of `nplus` not within `radius` (dbu) of a tie, and the shortfall.

    What is left is farther than `radius` less the shortfall from every tie;
    what is covered is within `radius`.
    """
    if radius <= 0:
        return nplus - ties, 0.0
    disc, shortfall = circle(radius, sagitta)
    near = ties.interacting(nplus.sized(radius, radius, 5))
    if near.is_empty():
        return nplus.dup(), 0.0
    return nplus - near.minkowski_sum(disc).merged(), shortfall


def latchup_regions(shapes):
    """N+Activ inside PWell and the substrate ties (flat, merged), by sec. 4.2."""
    r = shapes.region
    activ = r("Activ.drawing")
    psd = r("pSD.drawing")
    pwell_out = r("NWell.drawing") + r("PWell.block")
    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing, taken within Activ
    def in_pwell(region):
        return (region - pwell_out) + (region & r("PWell.drawing"))
    nsd_activ = (activ - (psd + r("nSD.block"))) + (activ & r("nSD.drawing"))
    nplus = flat(in_pwell(nsd_activ))
    ties = flat(in_pwell(activ & psd))
    return nplus, ties


def worst_tie_distance(nplus, ties, step):
    """Smallest radius (dbu) that brings every N+ point within reach of a tie.

    Found to `step`, and never below the true distance (at most CIRCLE_SAGITTA
    and rounding above it). The search keeps only the parts still uncovered
    at its lower bound and uses coarse circles while the bounds are far apart.
    """
    rest, _ = uncovered(nplus, ties, 0)
    if rest.is_empty():
        return 0
    lo, hi = 0, None
    radius = step
    while hi is None:
        left, shortfall = uncovered(rest, ties, radius, radius / 8)
        if left.is_empty():
            hi = radius
        else:
            lo, rest = max(lo, int(radius - shortfall)), left
            radius *= 2
    while hi - lo > step:
        mid = (lo + hi) // 2
        sagitta = (hi - lo) / 16
        left, shortfall = uncovered(rest, ties, mid, sagitta)
        if left.is_empty():
            hi = mid
        elif sagitta > CIRCLE_SAGITTA:
            lo, rest = max(lo, int(mid - shortfall)), left
        else:
            lo, rest = mid, left
    return hi


def check_lu_b(shapes):
    nplus, ties = latchup_regions(shapes)
    limit = f"max {LU_B_MAX:g} um from N+Activ in PWell to a substrate tie"
    if nplus.is_empty():
        return RuleResult("LU.b", 0, None, "none (no N+Activ in PWell)", limit)
    if ties.is_empty():
        return RuleResult("LU.b", nplus.count(), None, "no substrate tie", limit)
    limit_dbu = shapes.to_dbu(LU_B_MAX)
    worst = worst_tie_distance(nplus, ties, max(1, shapes.to_dbu(LU_B_RESOLUTION)))
    violations = 0
    if worst > limit_dbu:
        residue, _ = uncovered(nplus, ties, limit_dbu)
        violations = max(1, nplus.interacting(residue).count())
    return RuleResult("LU.b", violations, worst * shapes.dbu, "", limit)


# Wide-metal spacing

def wide_part(region, width_dbu):
    """What survives shrinking by half the width and growing back: lines wider than it."""
    if width_dbu % 2:
        raise RulesError(f"width limit of {width_dbu} dbu cannot be halved on this grid")
    half = width_dbu // 2
    return region.sized(-half).sized(half)


def spacing_pairs(metal, wide, space_dbu, run_dbu):
    """Facing edge pairs closer than `space_dbu` with a projection above `run_dbu`."""
    return metal.separation_check(wide, space_dbu, False, kdb.Region.Euclidian, None,
                                  run_dbu + 1, None, False)


def check_spacing(shapes, rule):
    metal = shapes.region(rule.layer)
    limit = (f"min {rule.space:g} um where width > {rule.width:g} um"
             f" and run > {rule.run:g} um")
    if rule.exclude:
        limit += f", outside {rule.exclude.split('.')[0]}"
    window = rule.space * SPACING_WINDOW
    none = f"none within {window:g} um"
    counted = metal - shapes.region(rule.exclude) if rule.exclude else metal
    wide = wide_part(counted, shapes.to_dbu(rule.width))
    if wide.is_empty():
        return RuleResult(rule.name, 0, None, none, limit)

    # The projection test reads whole edges, so pairs found out to the window
    # are those of the limit plus the ones farther apart.
    space_dbu = shapes.to_dbu(rule.space)
    run_dbu = shapes.to_dbu(rule.run)
    near = spacing_pairs(metal, wide, shapes.to_dbu(window), run_dbu)
    if near.is_empty():
        return RuleResult(rule.name, 0, None, none, limit)
    worst = min(p.distance() for p in near.each())
    violations = 0
    if worst < space_dbu:
        # Two wide lines give the same pair from either side: count places.
        pairs = spacing_pairs(metal, wide, space_dbu, run_dbu)
        violations = max(1, flat(pairs.polygons(1)).count())
    return RuleResult(rule.name, violations, worst * shapes.dbu, "", limit)


# All rules

def measure(path, cell=None):
    """Report of every rule on the GDS at `path`; RulesError when it cannot be measured."""
    shapes = Shapes(path, cell)
    if all(shapes.region(name).is_empty() for name in LAYERS):
        raise RulesError(f"cell {shapes.top.name} of {path} has no shape on any layer these rules read")
    results = [check_lu_b(shapes)]
    results += [check_spacing(shapes, rule) for rule in SPACING_RULES]
    return Report(shapes.top.name, results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file to measure")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        report = measure(args.gds, args.cell)
    except RulesError as err:
        print(f"rules: {err}", file=sys.stderr)
        print("rules: FAIL")
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
