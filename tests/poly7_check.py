# Source and drain length check (poly.7)
#
# Checks that diffusion reaches at least 0.25 um past each side of every gate,
# rule poly.7 of the SkyWater SKY130 periphery rules. It runs the rule as the
# kit's full KLayout deck writes it (libs.tech/klayout/drc/sky130A.lydrc):
#
#     diff.enclosing(gate, 0.25, projection).polygons.without_area(0)
#
# with gate = diff & poly. That deck runs it only with FEOL switched on, and
# the manufacturing deck and Magic rules that signoff runs leave it out for
# pfet_01v8_hvt, so this check stands in until signoff covers it
# (plan:drc:poly7 in signoff/pending).

import argparse
import sys
from pathlib import Path

import klayout.db as db

from template_check import InputError, read_gds

DIFF = (65, 20)
POLY = (66, 20)
LENGTH_UM = 0.25


def short_places(layout, top):
    """Return the gate count and the places where diffusion is short of LENGTH_UM."""
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY))).merged()
    gate = diff & poly
    length = round(LENGTH_UM / layout.dbu)

    # Run the deck's enclosing check and drop the zero-area pairs where edges meet
    pairs = diff.enclosing_check(gate, length, False, db.Metrics.Projection)
    places = []
    for pair in pairs.each():
        shape = pair.normalized().polygon(0)
        if shape.area() == 0:
            continue
        box = shape.bbox()
        places.append((pair.distance() * layout.dbu, box.center().x * layout.dbu, box.center().y * layout.dbu))
    places.sort(key=lambda place: (place[1], place[2]))
    return gate.count(), places


def main():
    parser = argparse.ArgumentParser(description="Check source and drain lengths (poly.7) in cell layouts.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS files, each with a top cell named as the file")
    arguments = parser.parse_args()

    # Check each cell
    failed = 0
    errors = 0
    for path in arguments.gds:
        name = path.stem
        try:
            layout, top = read_gds(path)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        gates, places = short_places(layout, top)
        if places:
            failed += 1
            where = "; ".join(f"{length:.3f} um at ({x:.3f}, {y:.3f})" for length, x, y in places)
            count = f"{len(places)} place" + ("s" if len(places) != 1 else "")
            print(f"FAIL {name} poly.7: {count} with less than {LENGTH_UM} um of diffusion beside "
                  f"a gate, of {gates} gates: {where}", flush=True)
        else:
            print(f"PASS {name} poly.7: {gates} gates, each with {LENGTH_UM} um or more on both sides",
                  flush=True)

    print(f"poly.7 check: {len(arguments.gds)} cells, {failed} failed, {errors} input errors", flush=True)
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
