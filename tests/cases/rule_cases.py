import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, cell)

    def ring(self, x1, y1, x2, y2, width=1.0):
        self.tie(x1, y1, x2, y1 + width)
        self.tie(x1, y2 - width, x2, y2)
        self.tie(x1, y1, x1 + width, y2)
        self.tie(x2 - width, y1, x2, y2)

    def child(self, name, transformation):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transformation))
        return cell

    def write(self, path):
        self.layout.write(str(path))


# LU.B CASES

def lu_clean(drawing):
    drawing.box(ACTIV, 0, 0, 1, 1)
    tie_cell = drawing.child("tie", db.DTrans(db.DVector(16, 0)))
    drawing.tie(0, 0, 1, 1, tie_cell)

    # N+ in NWell is no LU.b concern
    drawing.box(NWELL, 40, -5, 50, 5)
    drawing.box(ACTIV, 44, -1, 46, 1)
    return {}


def lu_far(drawing):
    drawing.box(ACTIV, 0, 0, 1, 1)
    drawing.tie(26, 0, 27, 1)
    return {"lu_b": 1}


def lu_partial(drawing):
    drawing.tie(-1, 0, 0, 1)
    drawing.box(ACTIV, 5, 0, 35, 1)
    return {"lu_b": 1}


def lu_both_ends(drawing):
    # one N+ area counts once, however many of its parts are out of reach
    drawing.tie(29.5, 2, 30.5, 3)
    drawing.box(ACTIV, 0, 0, 60, 1)
    return {"lu_b": 1}


def lu_edge(drawing):
    drawing.tie(-1, 0, 0, 1)
    drawing.box(ACTIV, 18.5, 0, 19.5, 1)
    drawing.box(ACTIV, -21.5, 0, -20.5, 1)
    return {"lu_b": 1}


def lu_ring(drawing):
    drawing.ring(0, 0, 52, 52)
    drawing.box(ACTIV, 25.5, 25.5, 26.5, 26.5)
    drawing.ring(100, 0, 132, 32)
    drawing.box(ACTIV, 115.5, 15.5, 116.5, 16.5)
    return {"lu_b": 1}


def lu_wells(drawing):
    drawing.box(ACTIV, 0, 0, 1, 1)

    # P+ in NWell is no substrate tie
    drawing.box(NWELL, 2, -2, 6, 3)
    drawing.tie(3, 0, 4, 1)

    # Activ under nSD.block is no N+
    drawing.box(ACTIV, 50, 0, 51, 1)
    drawing.box(NSD_BLOCK, 49.5, -0.5, 51.5, 1.5)
    return {"lu_b": 1}


def lu_no_tie(drawing):
    drawing.box(ACTIV, 0, 0, 1, 1)
    return {"lu_b": 1}


# WIDE-METAL CASES

def m1_fail(drawing):
    drawing.box(METAL1, 0, 0, 0.2, 5)
    drawing.box(METAL1, 0.4, 0, 1.4, 5)
    drawing.box(METAL1, 1.6, 0, 2.6, 5)
    return {"m1_e": 2}


def m1_pass(drawing):
    drawing.box(METAL1, 0, 0, 0.2, 5)
    drawing.box(METAL1, 0.42, 0, 1.42, 5)
    drawing.box(METAL1, 1.67, 0, 1.87, 5)
    drawing.box(METAL1, 5, 0, 6, 5)
    drawing.box(METAL1, 6.3, 0, 6.5, 5)
    return {}


def m1_narrow(drawing):
    drawing.box(METAL1, 0, 0, 0.2, 5)
    drawing.box(METAL1, 0.4, 0, 0.6, 5)

    # exactly 0.3 um is not wider than 0.3 um
    drawing.box(METAL1, 2, 0, 2.3, 5)
    drawing.box(METAL1, 2.5, 0, 2.7, 5)
    return {}


def m1_run(drawing):
    drawing.box(METAL1, 0, 0, 1, 10)
    drawing.box(METAL1, 1.2, 0, 1.4, 1.2)
    drawing.box(METAL1, -0.4, 0, -0.2, 1.0)
    return {"m1_e": 1}


def mn_fail(drawing):
    # drawn in a turned child cell, so the lines run along x
    cell = drawing.child("lines", db.DTrans(db.DTrans.R90, 0.0, 0.0))
    for layer in (METAL2, METAL3, METAL4, METAL5):
        drawing.box(layer, 0, 0, 0.5, 5, cell)
        drawing.box(layer, 0.72, 0, 0.92, 5, cell)
    return {"m2_e": 1, "m3_e": 1, "m4_e": 1, "m5_e": 1}


def mn_pass(drawing):
    for layer in (METAL2, METAL3, METAL4, METAL5):
        drawing.box(layer, 0, 0, 0.5, 5)
        drawing.box(layer, 0.74, 0, 0.94, 5)

    # exactly 0.39 um is not wider than 0.39 um
    drawing.box(METAL3, 3, 0, 3.39, 5)
    drawing.box(METAL3, 3.61, 0, 3.81, 5)
    return {}


def big_fail(drawing):
    for layer in (METAL1, METAL4):
        drawing.box(layer, 0, 0, 10.5, 12)
        drawing.box(layer, 11, 0, 21.5, 12)
    return {"m1_f": 1, "m4_f": 1}


def big_pass(drawing):
    drawing.box(METAL1, 0, 0, 10.5, 12)
    drawing.box(METAL1, 11.2, 0, 21.7, 12)

    # exactly 10 um is not wider than 10 um
    drawing.box(METAL4, 0, 0, 10, 12)
    drawing.box(METAL4, 10.5, 0, 20.5, 12)
    return {}


def tm2_fail(drawing):
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 10, 0, 16, 60)
    return {"tm2_br": 1}


def tm2_pass(drawing):
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 11.5, 0, 17.5, 60)

    # inductor turns are left out of TM2.bR
    drawing.box(TOPMETAL2, 100, 0, 106, 60)
    drawing.box(TOPMETAL2, 110, 0, 116, 60)
    drawing.box(IND, 95, -5, 121, 65)
    return {}


def empty(drawing):
    return {}


CASES = [lu_clean, lu_far, lu_partial, lu_both_ends, lu_edge, lu_ring, lu_wells, lu_no_tie,
         m1_fail, m1_pass, m1_narrow, m1_run, mn_fail, mn_pass, big_fail, big_pass,
         tm2_fail, tm2_pass, empty]


# BROKEN FILES

def broken(folder):
    folder = Path(folder)
    paths = {}

    paths["not_gds"] = folder / "not_gds.gds"
    paths["not_gds"].write_text("HEADER 600\nBGNLIB\n")

    drawing = Drawing()
    drawing.layout.delete_cell(drawing.top.cell_index())
    paths["no_cells"] = folder / "no_cells.gds"
    drawing.write(paths["no_cells"])

    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1)
    second = drawing.layout.create_cell("other")
    second.shapes(drawing.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    paths["two_tops"] = folder / "two_tops.gds"
    drawing.write(paths["two_tops"])

    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1)
    paths["truncated"] = folder / "truncated.gds"
    drawing.write(paths["truncated"])
    data = paths["truncated"].read_bytes()
    paths["truncated"].write_bytes(data[: len(data) // 2])

    # a structure referenced but never written
    drawing = Drawing()
    ghost = drawing.child("ghost", db.DTrans())
    ghost.ghost_cell = True
    paths["ghost"] = folder / "ghost.gds"
    drawing.write(paths["ghost"])

    return paths


# PORT LABELS

def labelled(folder):
    """A top cell named case with the port labels a and b on Metal1."""
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 2, 0.5)
    drawing.box(METAL1, 0, 2, 2, 2.5)
    layer = drawing.layout.layer(METAL1[0], 25)
    drawing.top.shapes(layer).insert(db.DText("a", db.DTrans(1, 0.25)))
    drawing.top.shapes(layer).insert(db.DText("b", db.DTrans(1, 2.25)))
    path = Path(folder) / "labelled.gds"
    drawing.write(path)
    return path


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {}
    for case in CASES:
        drawing = Drawing()
        expected = case(drawing)
        path = folder / f"{case.__name__}.gds"
        drawing.write(path)
        cases[case.__name__] = (path, expected)
    return cases


if __name__ == "__main__":
    for name, (path, expected) in write_cases(sys.argv[1]).items():
        counts = ", ".join(f"{key} = {value}" for key, value in expected.items()) or "clean"
        print(f"{path}: {counts}")
