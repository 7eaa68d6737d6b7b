# LU.b and wide-metal spacing on an SG13G2 GDS (see doc/rule_checks.rst)

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    db = None

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

LATCHUP_DISTANCE = 20.0
CIRCLE_SIDES = 360

# rule, layer, space, wider than, run above (um)
WIDE_SPACE_RULES = [
    ("m1_e", "Metal1", 0.22, 0.3, 1.0),
    ("m1_f", "Metal1", 0.6, 10.0, 10.0),
    ("m2_e", "Metal2", 0.24, 0.39, 1.0),
    ("m2_f", "Metal2", 0.6, 10.0, 10.0),
    ("m3_e", "Metal3", 0.24, 0.39, 1.0),
    ("m3_f", "Metal3", 0.6, 10.0, 10.0),
    ("m4_e", "Metal4", 0.24, 0.39, 1.0),
    ("m4_f", "Metal4", 0.6, 10.0, 10.0),
    ("m5_e", "Metal5", 0.24, 0.39, 1.0),
    ("m5_f", "Metal5", 0.6, 10.0, 10.0),
    ("tm2_br", "TopMetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


def kit_layers(pdk_root=None):
    """Layer and datatype of each name in LAYER_NAMES, read from the kit's layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"cannot read the kit's layer properties {path}: {error}")

    sources = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))

    missing = [kit_name for kit_name in LAYER_NAMES.values() if kit_name not in sources]
    if missing:
        raise CannotRun(f"{path} does not define {', '.join(missing)}")
    return {short: sources[kit_name] for short, kit_name in LAYER_NAMES.items()}


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no such file: {path}")

    # KLayout reads OASIS, CIF, DXF and Magic files as well, so insist on the GDS header
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CannotRun(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    cell = layout.cell(top_name)
    if cell is None:
        tops = " ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CannotRun(f"{path} has no cell {top_name} (top cells: {tops})")
    return layout, cell


def flat_regions(layout, cell, layers):
    regions = {}
    for short, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[short] = region
    return regions


# Latch-up

def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def segment_distance(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else ((point.x - start.x) * dx + (point.y - start.y) * dy) / length2
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - start.x - t * dx, point.y - start.y - t * dy)


def distance_to_ties(point, ties):
    best = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            best = min(best, segment_distance(point, edge.p1, edge.p2))
    return best


def check_latchup(regions, dbu):
    nwell = regions["NWell"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - nwell).merged()
    pplus = regions["Activ"] & regions["pSD"]
    ties = (pplus - nwell - regions["PWell.block"]).merged().interacting(regions["Cont"])

    notes = []
    violations = []
    if nplus.is_empty():
        notes.append("no N+ area outside NWell, nothing to check")
        return violations, notes

    tie_polygons = list(ties.each())
    if not tie_polygons:
        notes.append("no substrate tie (pSD Activ outside NWell with a contact) in the cell")
        for area in nplus.each():
            center = area.bbox().center()
            violations.append((center.x * dbu, center.y * dbu, "N+ area with no substrate tie in the cell"))
        return violations, notes

    reach = round(LATCHUP_DISTANCE / dbu)
    zone = ties.minkowski_sum(circle(reach)).merged()
    uncovered = nplus - zone
    for area in nplus.interacting(uncovered).each():
        pieces = uncovered & db.Region(area)
        farthest, far_point = -1.0, None
        for piece in pieces.each():
            for point in piece.each_point_hull():
                distance = distance_to_ties(point, tie_polygons)
                if distance > farthest:
                    farthest, far_point = distance, point
        violations.append((far_point.x * dbu, far_point.y * dbu,
                           f"N+ {farthest * dbu:.3f} um from the nearest tie"))
    return violations, notes


# Wide-metal spacing

def line_key(edge):
    if edge.p1.x == edge.p2.x:
        return ("x", edge.p1.x), (min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
    if edge.p1.y == edge.p2.y:
        return ("y", edge.p1.y), (min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x))
    return None, None


def merge_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def clip(intervals, low, high):
    return [(max(a, low), min(b, high)) for a, b in intervals if min(b, high) > max(a, low)]


def check_wide_space(metal, space, width, run, dbu):
    space_dbu = round(space / dbu)
    half_width = round(width / 2 / dbu)
    run_dbu = round(run / dbu)

    # An opening by half the width keeps exactly the parts wider than the threshold
    wide = metal.sized(-half_width).sized(half_width).merged()
    if wide.is_empty():
        return []

    wide_lines = {}
    for edge in wide.edges().each():
        key, interval = line_key(edge)
        if key is not None:
            wide_lines.setdefault(key, []).append(interval)
    wide_lines = {key: merge_intervals(intervals) for key, intervals in wide_lines.items()}
    wide_edges = wide.edges()

    pairs = metal.space_check(space_dbu, False, db.Metrics.Projection)

    # Gap boxes are merged per direction, so a run split by a jog or by two shapes
    # of one neighbor is measured whole and a pair of wide lines is counted once
    gaps = {"x": db.Region(), "y": db.Region()}
    gap_spaces = {"x": [], "y": []}
    violations = []
    for pair in pairs.each():
        first_key, first_span = line_key(pair.first)
        second_key, second_span = line_key(pair.second)
        if first_key is None or second_key is None or first_key[0] != second_key[0]:
            # A non-Manhattan pair is measured on its own, wide if either edge touches a wide line
            if pair.first.length() and pair.second.length():
                touches = db.Edges([pair.first, pair.second]).interacting(wide_edges)
                run_length = min(pair.first.length(), pair.second.length())
                if not touches.is_empty() and run_length > run_dbu:
                    center = pair.bbox().center()
                    violations.append((center.x * dbu, center.y * dbu, pair.distance() * dbu,
                                       run_length * dbu))
            continue

        axis = first_key[0]
        low = max(first_span[0], second_span[0])
        high = min(first_span[1], second_span[1])
        covered = clip(wide_lines.get(first_key, []), low, high)
        covered += clip(wide_lines.get(second_key, []), low, high)
        near, far = sorted((first_key[1], second_key[1]))
        for start, end in merge_intervals(covered):
            if axis == "x":
                box = db.Box(near, start, far, end)
            else:
                box = db.Box(start, near, end, far)
            gaps[axis].insert(box)
            gap_spaces[axis].append((box, far - near))

    for axis in ("x", "y"):
        for gap in gaps[axis].merged().each():
            bounds = gap.bbox()
            run_length = bounds.height() if axis == "x" else bounds.width()
            if run_length <= run_dbu:
                continue
            least = min(distance for box, distance in gap_spaces[axis] if box.touches(bounds))
            center = bounds.center()
            violations.append((center.x * dbu, center.y * dbu, least * dbu, run_length * dbu))
    return violations


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    if db is None:
        print("rules: this Python has no klayout module (use $PYTHON_EXE)", file=sys.stderr)
        return 2
    path, top_name = arguments

    try:
        layers = kit_layers()
        layout, cell = read_top(path, top_name)
    except CannotRun as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    regions = flat_regions(layout, cell, layers)
    needed = ["Activ"] + sorted({layer for _, layer, _, _, _ in WIDE_SPACE_RULES})
    if all(regions[name].is_empty() for name in needed):
        print(f"rules: cell {top_name} in {path} has no shapes on {', '.join(needed)}"
              " (layers read from the SG13G2 layer properties)", file=sys.stderr)
        return 2

    results = []
    latchup, notes = check_latchup(regions, dbu)
    results.append(("lu_b", [f"at ({x:.3f}, {y:.3f}) um: {text}" for x, y, text in latchup], notes))
    for rule, layer, space, width, run in WIDE_SPACE_RULES:
        found = check_wide_space(regions[layer], space, width, run, dbu)
        lines = [f"at ({x:.3f}, {y:.3f}) um: space {gap:.3f} um over a run of {length:.3f} um"
                 for x, y, gap, length in sorted(found)]
        results.append((rule, lines, []))

    for rule, lines, notes in results:
        print(f"{rule}_violations = {len(lines)}")
        for line in lines:
            print(f"  {rule} {line}")
        for note in notes:
            print(f"  {rule}: {note}")

    return 1 if any(lines for _, lines, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
