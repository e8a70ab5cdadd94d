import math
import os
import sys

import klayout.db as db

# KIT LAYERS
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0),
    "pwell_block": (46, 21), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}

# LU.b
LU_B_LIMIT = 20.0
CIRCLE_POINTS = 128    # inscribed, so a distance reads at most 0.03 % high

# WIDE-LINE SPACING, tiers of (wider than, run above, space)
METAL1_TIERS = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METALN_TIERS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_RULES = [
    ("m1", "metal1", METAL1_TIERS), ("m2", "metal2", METALN_TIERS),
    ("m3", "metal3", METALN_TIERS), ("m4", "metal4", METALN_TIERS),
    ("m5", "metal5", METALN_TIERS), ("tm2", "topmetal2", [(5.0, 50.0, 5.0)]),
]
NO_N_PLUS = "none, no N+ active outside an NWell"
WINDOW = 20.0          # a neighbour farther than this from a wide line is not looked for


class MarginError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MarginError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise MarginError("%s: cannot read it as a layout (%s)" % (path, str(error).split("\n")[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError("%s: %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def grown(region, radius):
    # a Minkowski sum with a polygon on the circle, because sizing keeps square corners
    if radius <= 0:
        return region.dup()
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points)).merged()


# LU.b
def lu_b_worst(layout, top, path):
    activ = shapes(layout, top, "activ")
    activ -= shapes(layout, top, "nwell") + shapes(layout, top, "pwell_block")
    psd = shapes(layout, top, "psd")
    n_plus = activ - (psd + shapes(layout, top, "nsd_block"))
    ties = activ & psd
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        raise MarginError("%s: N+ active but no substrate tie" % path)

    # bisection on the tie's reach until every N+ point is covered, to one database unit
    box = (n_plus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# WIDE-LINE SPACING
def wide_space(layout, top, name, tiers):
    # the worst (space, limit) over the tiers, or the fact that none applies
    metal = shapes(layout, top, name)
    worst = None
    wide_found = False
    for width, run, limit in tiers:
        half = int(round(width / 2 / layout.dbu))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_found = True
        # unshielded, because the wide part's edges lie on the metal's own and shield every pair
        pairs = metal.separation_check(wide, int(round(WINDOW / layout.dbu)), False,
                                       db.Metrics.Euclidian, None,
                                       int(round(run / layout.dbu)) + 1, None, False)
        for pair in pairs.each():
            space = pair.distance() * layout.dbu
            if worst is None or space - limit < worst[0] - worst[1]:
                worst = (space, limit)
    width, run, limit = tiers[0]
    if not wide_found:
        return "none, no line wider than %g um" % width
    if worst is None:
        return "none, no wide line has a run above %g um beside a shape within %g um" % (run, WINDOW)
    return worst


def wide_figures(layout, top):
    figures = []
    for short, name, tiers in WIDE_RULES:
        found = wide_space(layout, top, name, tiers)
        if isinstance(found, str):
            figures.append((short + "_wide_space", found))
        else:
            space, limit = found
            figures += [(short + "_wide_space_um", space), (short + "_wide_space_limit_um", limit),
                        (short + "_wide_space_margin_um", space - limit)]
    return figures


def lu_b_figures(layout, top, path):
    worst = lu_b_worst(layout, top, path)
    if worst is None:
        return [("lu_b", NO_N_PLUS)]
    return [("lu_b_worst_um", worst), ("lu_b_margin_um", LU_B_LIMIT - worst)]


def measure(path):
    layout, top = load(path)
    return lu_b_figures(layout, top, path) + wide_figures(layout, top)


def show(figures):
    for name, value in figures:
        print("%s = %s" % (name, value if isinstance(value, str) else "%.3f" % value))


def main(paths):
    if not paths:
        print("usage: margins.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    n_plus_found = False
    for path in paths:
        try:
            figures = measure(path)
        except MarginError as error:
            print("margins: %s" % error, file=sys.stderr)
            failed = True
            continue
        print("== %s" % path)
        show(figures)
        n_plus_found |= ("lu_b", NO_N_PLUS) not in figures

    # a cell of passives alone has no N+, but a run with none at all has read the wrong layers
    if not n_plus_found and not failed:
        print("margins: no N+ active outside an NWell in any file", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
