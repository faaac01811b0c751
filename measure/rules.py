"""Latch-up tie distance (LU.b) and wide-metal spacing on a GDS, measured by the project."""

import argparse
import heapq
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, with the search tolerance in database units
TIE_LIMIT = 20.0
LATCHUP_LAYERS = ("Activ", "pSD", "NWell")
TOLERANCE = 0.5
MAX_CELLS = 2_000_000

# wide-metal spacing: name, layer, width and run that must both be exceeded, least space
SPACING_RULES = [
    ("m1e", "Metal1", 0.30, 1.0, 0.22),
    ("m1f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"m{index}{kind}", f"Metal{index}", width, run, space)
      for index in range(2, 6)
      for kind, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("tm2br", "TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH_FACTOR = 10


class RuleError(Exception):
    """A rule that can't be measured on this layout."""


class Parser(argparse.ArgumentParser):
    # usage errors exit 1 on one line, like every other failure
    def error(self, message):
        raise RuleError(message)


def load(path, top_name):
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't read it ({error})") from None
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: expected one top cell, found {names} (use --top)")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    return layout, top


def read_layers(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


# LU.b distance search

def segment_distance(x, y, segment):
    x1, y1, x2, y2 = segment
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


def nearest(x, y, segments):
    return min(segment_distance(x, y, segment) for segment in segments)


def box_distance(box, segment):
    x1, y1, x2, y2 = segment
    left, bottom, right, top = box
    dx = max(min(x1, x2) - right, left - max(x1, x2), 0.0)
    dy = max(min(y1, y2) - top, bottom - max(y1, y2), 0.0)
    return math.hypot(dx, dy)


def cell_bound(cell, segments):
    # Distance to one segment is convex, so its largest value over a cell is at a corner.
    # The least of those corner maxima bounds the distance to the nearest tie over the cell.
    left, bottom, right, top = cell
    corners = ((left, bottom), (left, top), (right, bottom), (right, top))
    return min(max(segment_distance(x, y, segment) for x, y in corners) for segment in segments)


def split(cell, across):
    left, bottom, right, top = cell
    if across == "x":
        middle = (left + right) / 2
        return (left, bottom, middle, top), (middle, bottom, right, top)
    middle = (bottom + top) / 2
    return (left, bottom, right, middle), (left, middle, right, top)


def farthest_point(polygon, segments):
    """Largest distance in dbu from any point of `polygon` to the nearest of `segments`.

    Branch and bound over boxes. Lower bounds come from points inside the polygon and upper
    bounds from cell_bound, so the result is within TOLERANCE of the exact figure.
    """
    shape = db.DPolygon(polygon)
    box = polygon.bbox()
    cell = (float(box.left), float(box.bottom), float(box.right), float(box.top))
    bound = cell_bound(cell, segments)
    segments = [segment for segment in segments if box_distance(cell, segment) <= bound]

    best, best_point = -1.0, None
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    for point in points:
        distance = nearest(point.x, point.y, segments)
        if distance > best:
            best, best_point = distance, (point.x, point.y)

    queue = [(-bound, 0, cell, segments)]
    count = 0
    while queue:
        negative_bound, _, cell, segments = heapq.heappop(queue)
        if -negative_bound <= best + TOLERANCE:
            break

        # A ridge between two parallel ties needs several cuts across it before the bound
        # drops, so on a tie we take the cut that lowers the two halves together the most.
        options = []
        for across in ("x", "y"):
            halves = []
            for half in split(cell, across):
                bound = cell_bound(half, segments)
                halves.append((bound, half, [segment for segment in segments
                                             if box_distance(half, segment) <= bound]))
            bounds = [bound for bound, _, _ in halves]
            wider = (cell[2] - cell[0] >= cell[3] - cell[1]) == (across == "x")
            options.append(((max(bounds), sum(bounds), not wider), halves))
        halves = min(options, key=lambda option: option[0])[1]

        for bound, half, near in halves:
            left, bottom, right, top = half
            if not shape.touches(db.DBox(left, bottom, right, top)):
                continue
            for x, y in ((left, bottom), (left, top), (right, bottom), (right, top),
                         ((left + right) / 2, (bottom + top) / 2)):
                if shape.inside(db.DPoint(x, y)):
                    distance = nearest(x, y, near)
                    if distance > best:
                        best, best_point = distance, (x, y)
            if bound > best + TOLERANCE and max(right - left, top - bottom) > TOLERANCE:
                count += 1
                if count > MAX_CELLS:
                    raise RuleError("LU.b: distance search did not converge")
                heapq.heappush(queue, (-bound, count, half, near))

    return best, best_point


def latchup(regions, dbu):
    missing = [name for name in LATCHUP_LAYERS if regions[name].is_empty()]
    if missing:
        raise RuleError(f"LU.b: layer {', '.join(missing)} not drawn")

    # tie is Activ in pSD, N+ is Activ out of pSD and nSD:block, both out of NWell and PWell:block
    outside_well = regions["NWell"] + regions["PWell:block"]
    ties = ((regions["Activ"] & regions["pSD"]) - outside_well).merged()
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD:block"] - outside_well).merged()
    if ties.is_empty():
        raise RuleError("LU.b: no substrate tie (P+ Activ outside NWell)")
    if nplus.is_empty():
        raise RuleError("LU.b: no N+ Activ outside a well")

    segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges()]
    limit = TIE_LIMIT / dbu
    worst, worst_point, beyond = -1.0, None, 0
    for polygon in nplus.each():
        distance, point = farthest_point(polygon, segments)
        if distance > limit:
            beyond += 1
        if distance > worst:
            worst, worst_point = distance, point

    figures = [
        ("lub_nplus_areas", nplus.count()),
        ("lub_ties", ties.count()),
        ("lub_worst_distance_um", round(worst * dbu, 3)),
        ("lub_worst_x_um", round(worst_point[0] * dbu, 3)),
        ("lub_worst_y_um", round(worst_point[1] * dbu, 3)),
        ("lub_limit_um", TIE_LIMIT),
        ("lub_areas_beyond_limit", beyond),
    ]
    problems = []
    if beyond:
        problems.append(f"LU.b: {beyond} N+ area(s) reach beyond {TIE_LIMIT:g} um from a tie, "
                        f"worst {worst * dbu:.3f} um at ({worst_point[0] * dbu:.3f}, "
                        f"{worst_point[1] * dbu:.3f})")
    return figures, problems


# wide-metal spacing

def wide_spacing(regions, dbu, rule):
    name, layer, width, run, space = rule
    metal = regions[layer]
    if metal.is_empty():
        return [(f"{name}_least_space_um", f"not measured ({layer} is not drawn)"),
                (f"{name}_required_um", space)], []

    # TM2.bR leaves inductors out of the wide part, as the kit deck does
    source = metal - regions["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    figures = [(f"{name}_wide_parts", wide.count())]
    if wide.is_empty():
        return figures + [(f"{name}_least_space_um",
                           f"not measured (no {layer} part wider than {width:g} um)"),
                          (f"{name}_required_um", space)], []

    # Shielding is off because a wide part's edges lie on the metal's own edges, and with
    # it on two wide lines hide each other. The run limit is strict, as in the kit deck.
    window = space * SEARCH_FACTOR
    pairs = metal.separation_check(wide, round(window / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return figures + [(f"{name}_least_space_um", f"over {window:g}"),
                          (f"{name}_required_um", space)], []

    least = min(pairs.each(), key=lambda pair: pair.distance())
    center = least.bbox().center()
    distance = round(least.distance() * dbu, 3)
    x, y = round(center.x * dbu, 3), round(center.y * dbu, 3)
    # each place comes back from either side, so places are counted after merging
    broken = pairs.with_distance(0, round(space / dbu), False).polygons().merged().count()
    figures += [
        (f"{name}_least_space_um", distance),
        (f"{name}_x_um", x),
        (f"{name}_y_um", y),
        (f"{name}_required_um", space),
        (f"{name}_violations", broken),
    ]
    problems = []
    if broken:
        problems.append(f"{name}: {layer} space {distance:g} um beside a part wider than "
                        f"{width:g} um, {space:g} um required, at ({x:g}, {y:g})")
    return figures, problems


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    regions = read_layers(layout, top)
    figures, problems = [], []
    try:
        found, broken = latchup(regions, layout.dbu)
        figures += found
        problems += broken
    except RuleError as error:
        problems.append(str(error))
    for rule in SPACING_RULES:
        found, broken = wide_spacing(regions, layout.dbu, rule)
        figures += found
        problems += broken
    return figures, problems


def show(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = Parser(prog="python3 -m measure.rules")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", metavar="CELL")
    try:
        arguments = parser.parse_args(argv)
        figures, problems = measure(arguments.gds, arguments.top)
    except RuleError as error:
        figures, problems = [], [str(error)]

    for name, value in figures:
        print(f"{name} = {show(value)}")
    if problems:
        print("measure rules: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
