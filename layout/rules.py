import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, width above, parallel run above, least space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0),
]

TIE_REACH = 20.0
# the reach is a 64-gon inside the circle: exact along the axes and diagonals, and at most
# 25 nm short between them, so a point at the limit may be reported but none beyond it is missed
REACH_SIDES = 64


def read(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def latchup(dbu, regions):
    outside_wells = regions["Activ"] - regions["NWell"]
    ties = (outside_wells & regions["pSD"]).interacting(regions["Cont"])
    n_plus = outside_wells - regions["pSD"]
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / REACH_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / REACH_SIDES)))
        for k in range(REACH_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    return [part.bbox() for part in (n_plus - reach.merged()).each()]


def overlap(edge, other):
    # length of other's projection onto edge, within edge
    length = edge.length()
    if length == 0:
        return 0.0
    dx = (edge.p2.x - edge.p1.x) / length
    dy = (edge.p2.y - edge.p1.y) / length
    ends = [(point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_spacing(dbu, regions, layer, width, run, space):
    metal = regions[layer]
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    border = wide.edges()
    least_run = round(run / dbu) + 1
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, least_run)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([edge]) & border
            if any(overlap(part, other) >= least_run for part in on_wide.each()):
                found.append(pair.bbox())
                break
    return found


def measure(path, top=None):
    dbu, regions = read(path, top)
    results = {"LU.b": latchup(dbu, regions)}
    for rule, layer, width, run, space in WIDE_SPACING:
        results[rule] = wide_spacing(dbu, regions, layer, width, run, space)
    return dbu, results


def report(path, top=None):
    dbu, results = measure(path, top)
    total = 0
    for rule, boxes in results.items():
        print(f"{rule}: {len(boxes)}")
        for box in boxes[:5]:
            print(f"    at {box.to_dtype(dbu)}")
        total += len(boxes)
    return total


# each line of a case list: gds file, rule, and "fails" or "passes"
def check_cases(listing):
    wrong = 0
    count = 0
    with open(listing) as lines:
        for line in lines:
            if not line.strip():
                continue
            path, rule, verdict = line.split()
            count += 1
            _, results = measure(path)
            found = len(results[rule])
            others = sum(len(boxes) for name, boxes in results.items() if name != rule)
            right = (found > 0) == (verdict == "fails") and others == 0
            print(f"{'ok   ' if right else 'WRONG'} {path}: {rule} {verdict}, {found} found, {others} on other rules")
            wrong += not right
    print(f"{count - wrong} of {count} cases right")
    return wrong == 0 and count > 0


if __name__ == "__main__":
    if sys.argv[1] == "--cases":
        sys.exit(0 if check_cases(sys.argv[2]) else 1)
    violations = report(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    print(f"{violations} violations")
    sys.exit(1 if violations else 0)
