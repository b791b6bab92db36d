"""SG13G2 latch-up tie distance (LU.b) and wide-metal space (M1.e/f, Mn.e/f, TM2.bR) of a GDS"""
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
LATCHUP_UM = 20.0

# layer, name, wider than, parallel run above, least space (um)
WIDE_SPACE = [
    ((8, 0), "Metal1", 0.3, 1.0, 0.22),
    ((8, 0), "Metal1", 10.0, 10.0, 0.6),
    *[(layer, name, width, run, space)
      for layer, name in [((10, 0), "Metal2"), ((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5")]
      for width, run, space in [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]],
    ((134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Unreadable(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells; name one with --top")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disc(radius_dbu, sides=64):
    # Inscribed, so a tie never seems nearer than it is.
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                                round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


# LU.b
def latchup(layout, cell):
    """Largest distance in um from any part of N+ Activ outside NWell to a contacted pSD tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    n_active = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - nwell
    ties = ((activ & region(layout, cell, PSD)) - nwell).interacting(region(layout, cell, CONT))
    if n_active.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu

    def covered(distance_um):
        reach = ties.minkowski_sum(disc(distance_um / dbu)) + ties
        return (n_active - reach).is_empty()

    # Bisection to 5 nm, after the upper bound has been doubled past the worst part.
    low, high = 0.0, LATCHUP_UM
    for _ in range(40):
        if covered(high):
            break
        low, high = high, 2 * high
    else:
        return math.inf
    for _ in range(40):
        if high - low <= 0.005:
            break
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space(layout, cell, pair, width, run, reach):
    """Least space in um beside the wide parts of a layer over a run above `run`; None when
    nothing lies within `reach`."""
    metal = region(layout, cell, pair)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # A two-layer separation check skips layers that overlap, so every space and notch of the
    # layer is taken and kept where one of its edges lies on a wide part.
    grown = list(wide.sized(2).each())

    def on_wide(edge):
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        return any(polygon.bbox().contains(middle) and polygon.inside(middle) for polygon in grown)

    pairs = metal.space_check(round(reach / dbu), min_projection=round(run / dbu) + 1)
    distances = [found.distance() * dbu for found in pairs.each() if on_wide(found.first) or on_wide(found.second)]
    return min(distances) if distances else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has several")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failed = False
    worst = latchup(layout, cell)
    if worst is None:
        print(f"LU.b {cell.name}: no N+ Activ outside NWell")
    else:
        bad = worst > LATCHUP_UM
        failed |= bad
        figure = "no tie" if math.isinf(worst) else f"{worst:.3f} um"
        print(f"LU.b {cell.name}: farthest N+ Activ from a substrate tie {figure} (at most {LATCHUP_UM:g} um)"
              + " VIOLATION" * bad)

    for pair, name, width, run, space in WIDE_SPACE:
        label = f"{name} wider than {width:g} um, run over {run:g} um"
        closest = wide_space(layout, cell, pair, width, run, 2 * space + 1.0)
        if closest is None:
            print(f"{label}: nothing within {2 * space + 1.0:g} um (at least {space:g} um)")
            continue
        bad = closest < space - 1e-9
        failed |= bad
        print(f"{label}: closest {closest:.3f} um (at least {space:g} um)" + " VIOLATION" * bad)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
