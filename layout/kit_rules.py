#!/usr/bin/env python3
# ==========================================================================
# kit_rules.py    LU.b and wide-line spacing margins of a GDS
# ==========================================================================
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# --------------------------------------------------------------------------
# Kit layers, drawing purpose (sg13g2.lyp)
# --------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# --------------------------------------------------------------------------
# Rule values (drc/rule_decks/sg13g2_tech_default.json, drc/docs/main_rules.md)
# --------------------------------------------------------------------------
LU_B_UM = 20.0

# Wide-line classes per layer: rule, width above, parallel run above, space.
# The kit deck skips TM2.bR inside IND. IND is not read here, so an inductor is judged too.
WIDE_RULES = {
    "Metal1":    [("M1.e",   0.30,  1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
    "Metal2":    [("M2.e",   0.39,  1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)],
    "Metal3":    [("M3.e",   0.39,  1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)],
    "Metal4":    [("M4.e",   0.39,  1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)],
    "Metal5":    [("M5.e",   0.39,  1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)],
    "TopMetal2": [("TM2.bR", 5.0,  50.0, 5.00)],
}

# Spaces are measured up to this far beyond the rule; farther ones never set the margin.
SEARCH_UM = 2.0

# Polygon that stands for a circle when the ties are grown
DISC_POINTS = 360


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------
def load(path, cell_name=None):
    if not Path(path).is_file():
        raise MeasureError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise MeasureError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def centre_um(box, dbu):
    centre = box.center()
    return centre.x * dbu, centre.y * dbu


# --------------------------------------------------------------------------
# LU.b: every part of N+Activ outside NWell within 20 um of a pSD tie
# --------------------------------------------------------------------------
def n_plus_and_ties(layers):
    activ, nwell = layers["Activ"], layers["NWell"]

    # nSD drawn over pSD counts as N+ and not as a tie, to err on the strict side.
    n_plus = ((activ - layers["pSD"]) + (activ & layers["nSD"])) - nwell
    p_plus = ((activ & layers["pSD"]) - layers["nSD"]) - nwell
    contacts = layers["Cont"] & layers["Metal1"]
    return n_plus.merged(), p_plus.interacting(contacts)


def disc(radius):
    angles = [2 * math.pi * k / DISC_POINTS for k in range(DISC_POINTS)]
    points = [db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in angles]
    return db.Polygon(points)


def grown(region, radius):
    return region if radius == 0 else region.minkowski_sum(disc(radius))


def farthest_distance(areas, ties):
    """Largest distance in dbu from a point of areas to ties, and a box around that point."""
    # Bisect on the radius that just covers every area. The disc is inscribed in its circle,
    # so coverage at a radius proves that distance and the result errs high, by under 1 nm at 20 um.
    box = areas.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (areas - grown(ties, low)).bbox()


def lu_b(layers, dbu):
    # The kit deck passes an N+ area once any part of it is in reach of a tie. Here the
    # farthest point of every area is judged.
    n_plus, ties = n_plus_and_ties(layers)
    result = {"areas": n_plus.count(), "ties": ties.count(), "margin": None, "place": None}
    if n_plus.is_empty():
        return result
    if ties.is_empty():
        result["margin"] = -math.inf
        result["place"] = centre_um(n_plus.bbox(), dbu)
        return result

    distance, place = farthest_distance(n_plus, ties)
    result["margin"] = LU_B_UM - distance * dbu
    result["place"] = centre_um(place, dbu)
    return result


# --------------------------------------------------------------------------
# Wide-line spacing: M1.e/f, M2.e/f to M5.e/f, TM2.bR
# --------------------------------------------------------------------------
def wide_space(layers, dbu):
    result = {"lines": 0, "margin": None, "place": None, "layer": None, "rule": None, "space": None}
    worst = None

    for layer, rules in WIDE_RULES.items():
        metal = layers[layer]
        for index, (rule, width, run, space) in enumerate(rules):
            half = to_dbu(width / 2, dbu)
            wide = metal.sized(-half).sized(half)
            if index == 0:
                result["lines"] += wide.count()
            if wide.is_empty():
                continue

            # Shielding stays off. The wide part's edges lie on the metal's own edges and
            # would hide every pair between two wide lines.
            required = to_dbu(space, dbu)
            pairs = metal.separation_check(wide, required + to_dbu(SEARCH_UM, dbu),
                                           metrics=db.Metrics.Projection,
                                           min_projection=to_dbu(run, dbu) + 1, shielded=False)
            for pair in pairs.each():
                centre = pair.bbox().center()
                case = (pair.distance() - required, centre.x, centre.y, layer, rule, space)
                if worst is None or case[:3] < worst[:3]:
                    worst = case

    if worst is not None:
        margin, x, y, result["layer"], result["rule"], result["space"] = worst
        result["margin"] = margin * dbu
        result["place"] = (x * dbu, y * dbu)
    return result


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------
def place_text(place):
    return f"({place[0]:.3f}, {place[1]:.3f})"


def report(cell_name, lu, wide):
    print(f"cell                 = {cell_name}")

    print(f"lu_b_n_plus_areas    = {lu['areas']}")
    print(f"lu_b_ties            = {lu['ties']}")
    if lu["margin"] is None:
        print("lu_b_margin_um       = none  (no N+ Activ outside NWell, nothing to judge)")
    elif lu["margin"] == -math.inf:
        print("lu_b_margin_um       = -inf  (N+ Activ outside NWell but no substrate tie)")
        print(f"lu_b_worst_at_um     = {place_text(lu['place'])}")
    else:
        print(f"lu_b_margin_um       = {lu['margin']:.3f}")
        print(f"lu_b_worst_at_um     = {place_text(lu['place'])}")

    print(f"wide_lines           = {wide['lines']}")
    if wide["lines"] == 0:
        print("wide_space_margin_um = none  (no wide line, nothing to judge)")
    elif wide["margin"] is None:
        print(f"wide_space_margin_um = none  (no space within {SEARCH_UM:g} um beyond the rule "
              "over a long enough run, nothing to judge)")
    else:
        print(f"wide_space_margin_um = {wide['margin']:.3f}")
        print(f"wide_space_worst     = {wide['layer']} {wide['rule']} {wide['space']:.2f} um "
              f"at {place_text(wide['place'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing margins of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        layers = flat_regions(layout, cell)
        lu = lu_b(layers, layout.dbu)
        wide = wide_space(layers, layout.dbu)
    except (MeasureError, RuntimeError) as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    report(cell.name, lu, wide)
    margins = [result["margin"] for result in (lu, wide) if result["margin"] is not None]
    return 1 if any(margin < 0 for margin in margins) else 0


if __name__ == "__main__":
    sys.exit(main())
