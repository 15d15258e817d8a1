import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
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


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def tie(x, y):
    return [("Activ", x, y, x + 0.5, y + 0.6), ("pSD", x - 0.1, y - 0.1, x + 0.6, y + 0.7),
            ("Cont", x + 0.17, y + 0.22, x + 0.33, y + 0.38)]


def latchup_cases(folder):
    cases = []
    # an N+ strip whose far end lies just beyond or just within reach, along x and on a diagonal
    for name, far_end, verdict in (("lu_b_fails", 20.01, "fails"), ("lu_b_passes", 19.99, "passes")):
        shapes = tie(0, 0) + [("Activ", 0.5 + 1.0, 0.0, 0.5 + far_end, 0.6)]
        cases.append((write(folder, name, shapes), "LU.b", verdict))
    step = 20.0 / 2 ** 0.5
    for name, extra, verdict in (("lu_b_diagonal_fails", 0.02, "fails"), ("lu_b_diagonal_passes", -0.02, "passes")):
        corner = step + extra / 2 ** 0.5
        shapes = tie(0, 0) + [("Activ", 0.5 + corner - 1.0, 0.6 + corner - 1.0, 0.5 + corner, 0.6 + corner)]
        cases.append((write(folder, name, shapes), "LU.b", verdict))
    # the same strip inside an NWell needs no tie
    shapes = tie(0, 0) + [("Activ", 1.5, 0.0, 30.0, 0.6), ("NWell", 5.0, -1.0, 31.0, 1.6)]
    cases.append((write(folder, "lu_b_in_well_passes", shapes), "LU.b", "passes"))
    return cases


def spacing_cases(folder):
    cases = []
    for rule, layer, width, run, space in WIDE_SPACING:
        stem = rule.lower().replace(".", "_")
        narrow = 0.2 if width < 1 else width / 2
        length = run + 0.5

        def pair(wide_width, gap, overlap):
            return [(layer, 0.0, 0.0, wide_width, length),
                    (layer, wide_width + gap, length - overlap, wide_width + gap + narrow, 2 * length - overlap)]

        step = 0.01 if space < 1 else 0.02
        cases.append((write(folder, stem + "_fails", pair(width + 0.02, space - step, run + 0.02)), rule, "fails"))
        cases.append((write(folder, stem + "_passes", pair(width + 0.02, space + step, run + 0.02)), rule, "passes"))
        cases.append((write(folder, stem + "_narrow_passes", pair(width, space - step, run + 0.02)), rule, "passes"))
        cases.append((write(folder, stem + "_short_passes", pair(width + 0.02, space - step, run)), rule, "passes"))
    return cases


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cases.txt"), "w") as listing:
        for path, rule, verdict in latchup_cases(folder) + spacing_cases(folder):
            listing.write(f"{path} {rule} {verdict}\n")
