import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# KIT LAYERS
# Layers and rule values are those of the SG13G2 layout rules, sections 5.16,
# 5.17, 5.25 and 7.2.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP RULE
LATCHUP_RULE = "LU.b"
TIE_REACH_UM = 20.0
REACH_VERTICES = 64

# A GDSII stream opens with a HEADER record, six bytes long.
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float
    outside_inductor: bool = False


# WIDE-LINE SPACING RULES
# A line is wide when it is wider than width_um, and the rule holds where the
# parallel run is longer than run_um. TM2.bR does not judge lines inside the
# inductor marker.
WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule
      for number in range(2, 6)
      for rule in (WideRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   WideRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, outside_inductor=True),
)


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    # Stream header
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from error
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDSII stream")
    # Layout and top cell
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, top
    tops = sorted(cell.name for cell in layout.top_cells())
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{path} has the top cells {' '.join(tops)}, so name one")
    return layout, layout.cell(tops[0])


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, um):
    return round(um / layout.dbu)


def place(layout, box):
    centre = box.center()
    return (centre.x * layout.dbu, centre.y * layout.dbu)


def latchup_places(layout, top):
    # Wells, N+ and ties
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = (db.Region(top.bbox())
             - region(layout, top, PWELL_BLOCK)
             - region(layout, top, NWELL))
    n_active = activ - (psd + region(layout, top, NSD_BLOCK))
    n_in_pwell = n_active & pwell
    ties = activ & psd & pwell

    # Reach of the ties
    # The polygon lies inside the circle, so its reach falls short of the rule
    # by at most 25 nm along a diagonal, which errs on the safe side.
    radius = to_dbu(layout, TIE_REACH_UM)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / REACH_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / REACH_VERTICES)))
        for k in range(REACH_VERTICES)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()

    # N+ out of reach
    # The rule holds for every part of the N+, so a long shape with a tie near
    # one end fails at its other end.
    far = (n_in_pwell - reach).merged()
    return n_active, [place(layout, polygon.bbox()) for polygon in far.each()]


def wide_spacing_places(layout, metal, inductor, rule):
    half_width = to_dbu(layout, rule.width_um / 2)
    candidates = metal - inductor if rule.outside_inductor else metal
    # Opening by half the width keeps what is strictly wider than the width.
    wide = candidates.sized(-half_width).sized(half_width)
    rest = metal - wide
    options = dict(
        metrics=db.Metrics.Projection,
        min_projection=to_dbu(layout, rule.run_um) + 1,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    space = to_dbu(layout, rule.space_um)
    # Wide against wide, then wide against the rest
    # A single check of the layer against its wide part would let each wide
    # edge shield itself and miss two wide lines side by side.
    pairs = wide.space_check(space, **options)
    pairs += wide.separation_check(rest, space, **options)
    # Adjoining pairs along one gap count once
    markers = pairs.polygons(1).merged()
    return [place(layout, polygon.bbox()) for polygon in markers.each()]


def check(path, top_name=None):
    layout, top = load(path, top_name)
    n_active, latchup = latchup_places(layout, top)
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    if n_active.is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise LayoutError(f"{path} cell {top.name} has no N+ active and no metal to judge")
    # Rules in turn
    inductor = region(layout, top, INDUCTOR)
    results = [(LATCHUP_RULE, latchup)]
    for rule in WIDE_RULES:
        results.append((rule.name, wide_spacing_places(layout, metals[rule.layer], inductor, rule)))
    return top.name, results


def report(top_name, results):
    lines = []
    for name, places in results:
        where = " ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
        lines.append(f"{name:<7} {len(places):>4}  {where}".rstrip())
    total = sum(len(places) for _, places in results)
    verdict = "PASS" if total == 0 else "FAIL"
    lines.append(f"{top_name}: {total} violations in {len(results)} rules, {verdict}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 layout/rules.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        top_name, results = check(*argv)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(report(top_name, results))
    return 0 if all(not places for _, places in results) else 1


if __name__ == "__main__":
    sys.exit(main())
