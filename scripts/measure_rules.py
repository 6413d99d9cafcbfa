# ==============================================================================
# measure_rules.py   Latch-up tie distance and wide-metal spacing
# ==============================================================================
#
# $PYTHON_EXE scripts/measure_rules.py LAYOUT.gds [TOPCELL]

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

TIE_REACH = 20.0

# layer, line wider than, run longer than, space
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Spaces are searched this far beyond each rule, so that the worst space
# found is printed even when it passes.
SEARCH_MARGIN = 1.0


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# ==============================================================================
# LU.b
# ==============================================================================

def circle(layout, radius):
    points = []
    steps = 128
    # circumscribed polygon, so that reach is never understated
    scale = radius / math.cos(math.pi / steps)
    for k in range(steps):
        angle = 2 * math.pi * (k + 0.5) / steps
        points.append(db.Point(um(layout, scale * math.cos(angle)), um(layout, scale * math.sin(angle))))
    return db.Polygon(points)


def reach(layout, ties, distance):
    return ties.minkowski_sum(circle(layout, distance)).merged()


def tie_distance(layout, top):
    """Largest distance from any part of N+ Activ outside NWell to a tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # bisection on the reach that covers every part of N+
    low, high = 0.0, 1.0
    while not (nplus - reach(layout, ties, high)).is_empty():
        low, high = high, 2.0 * high
        if high > 10000.0:
            return math.inf, nplus.count()
    while high - low > 0.005:
        middle = 0.5 * (low + high)
        if (nplus - reach(layout, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    outside = (nplus - reach(layout, ties, TIE_REACH)).merged()
    return high, outside.count()


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

def wide_part(layout, metal, width):
    half = um(layout, width / 2.0) + 1
    return metal.sized(-half).sized(half) & metal


def wide_spacing(layout, top, name, layer, width, run, rule):
    """Smallest space beside a line wider than width over a run above run."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, 0
    wide = wide_part(layout, metal, width)
    if wide.is_empty():
        return None, 0
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(
        um(layout, rule + SEARCH_MARGIN), False, db.Metrics.Projection, None,
        um(layout, run) + 1, None)
    worst = None
    violations = 0
    for pair in pairs.each():
        first, second = pair.first, pair.second
        touches_wide = False
        for edge in (first, second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                touches_wide = True
        if not touches_wide:
            continue
        space = pair.distance() * layout.dbu
        if worst is None or space < worst:
            worst = space
        if space < rule - 1e-6:
            violations += 1
    return worst, violations


# ==============================================================================
# Main
# ==============================================================================

def measure(path, top_name=None):
    layout, top = load(path, top_name)
    figures = []
    violations = 0

    distance, far = tie_distance(layout, top)
    figures.append(("lu_b_worst_um", distance, TIE_REACH))
    if far or distance > TIE_REACH:
        violations += max(far, 1)

    worst_margin = None
    for name, layer, width, run, rule in WIDE_RULES:
        space, count = wide_spacing(layout, top, name, layer, width, run, rule)
        violations += count
        key = f"wide_space_{name.lower()}_{str(width).replace('.', 'p')}_um"
        if space is None:
            continue
        figures.append((key, space, rule))
        margin = space - rule
        if worst_margin is None or margin < worst_margin[0]:
            worst_margin = (margin, name, width, space, rule)

    for key, value, limit in figures:
        print(f"{key} = {value:.3f}    (rule {limit:g})")
    if worst_margin is None:
        print("wide_space_margin_um = none    (no wide line with a neighbour in reach)")
    else:
        margin, name, width, space, rule = worst_margin
        print(f"wide_space_margin_um = {margin:.3f}    ({name} beside a line wider than {width:g} um: {space:.3f} against {rule:g})")
    print(f"rule_violations = {violations}")
    return violations


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: measure_rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        violations = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"measure_rules: {error}", file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
