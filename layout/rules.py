import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULE VALUES (um)
TIE_DISTANCE = 20.0  # LU.b

CIRCLE_POINTS = 64  # vertices of the reach polygon


class WideRule:
    def __init__(self, figure, rule, layer, width, run, space, skip=None):
        self.figure = figure  # printed name
        self.rule = rule  # kit name
        self.layer = layer
        self.width = width  # line must be wider than this
        self.run = run  # parallel run must exceed this
        self.space = space  # minimum space
        self.skip = skip  # layer whose area never counts as wide


WIDE_RULES = [
    WideRule("m1_e", "M1.e", METAL1, 0.3, 1.0, 0.22),
    WideRule("m1_f", "M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES.append(WideRule(f"m{number}_e", f"M{number}.e", layer, 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"m{number}_f", f"M{number}.f", layer, 10.0, 10.0, 0.6))

# TM2.bR is recommended only, and the kit leaves inductors out of its wide lines
WIDE_RULES.append(WideRule("tm2_br", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, skip=IND))


class RuleError(Exception):
    pass


class Violation:
    def __init__(self, rule, box, text):
        self.rule = rule
        self.box = box  # DBox in um
        self.text = text

    def __str__(self):
        box = self.box
        return (f"{self.rule}: {self.text} at ({box.left:.3f}, {box.bottom:.3f}) "
                f"to ({box.right:.3f}, {box.top:.3f}) um")


# LAYOUT LOADING

def load(path, top=None):
    if not os.path.exists(path):
        raise RuleError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise RuleError(f"{path}: not a file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")

    # a GDS stream opens with a HEADER record (length 6, type 0x00, data type 0x02)
    if header != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})")

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: needs exactly one top cell or a name, has {names}")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell named {top}")

    # a reference to a structure that the file never defines leaves an empty ghost cell
    for index in [cell.cell_index()] + list(cell.called_cells()):
        child = layout.cell(index)
        if child.is_ghost_cell():
            raise RuleError(f"{path}: cell {child.name} is referenced but not defined")

    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def boxes(layout, markers):
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in markers.each())]


# LU.B

def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)

    # PWell is everything outside NWell, PWell.block and the DigiSub outline, as in the kit
    digisub_outline = digisub - digisub.sized(-1)
    not_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + digisub_outline

    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK)) - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()

    # The reach of the ties is their Minkowski sum with a polygon inscribed in the circle,
    # so it falls short by up to 0.12% between the vertices and errs on the safe side.
    radius = TIE_DISTANCE / layout.dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]

    # Tie rings merge into one polygon with many holes, whose Minkowski sum is slow, so the
    # sum is taken over convex pieces and merged afterwards.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    reach = pieces.minkowski_sum(db.Polygon(points)).merged()

    far = (nplus - reach).merged()
    count = nplus.interacting(far).count()
    found = [Violation("LU.b", box, f"N+ farther than {TIE_DISTANCE:g} um from a substrate tie")
             for box in boxes(layout, far)]
    return count, found


# WIDE-METAL SPACING

def wide_space(layout, cell, rule):
    metal = region(layout, cell, rule.layer).merged()
    source = metal - region(layout, cell, rule.skip) if rule.skip else metal

    half = round(rule.width / 2 / layout.dbu)
    wide = source.sized(-half).sized(half)

    # Shielding is off because a wide line's own edge would shield the gap to a second wide
    # line beside it, which the kit's check misses for that reason. The run must exceed the
    # rule's value by one grid step, as in the kit.
    pairs = metal.separation_check(wide, round(rule.space / layout.dbu), False, db.Region.Euclidian,
                                   None, round(rule.run / layout.dbu) + 1, None, False)

    # each gap is met once from either side when both lines are wide, so count merged gaps
    markers = pairs.polygons(1).merged()
    text = (f"space under {rule.space:g} um beside a line wider than {rule.width:g} um "
            f"over a run above {rule.run:g} um")
    found = [Violation(rule.rule, box, text) for box in boxes(layout, markers)]
    return markers.count(), found


# MEASUREMENT

def measure(path, top=None):
    layout, cell = load(path, top)
    figures = {}
    found = []

    figures["lu_b"], violations = latchup(layout, cell)
    found += violations

    total = 0
    for rule in WIDE_RULES:
        figures[rule.figure], violations = wide_space(layout, cell, rule)
        total += figures[rule.figure]
        found += violations
    figures["wide_space"] = total

    figures["violations"] = figures["lu_b"] + total
    return figures, found


# PORTS

def subckt_ports(path, name):
    """Ports of one .subckt in a SPICE netlist, continuation lines included."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise RuleError(f"{path}: no .subckt {name}")


def check_ports(path, top, netlist):
    """The GDS must carry a label in its top cell for every port of the netlist's cell."""
    layout, cell = load(path, top)
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    missing = [port for port in subckt_ports(netlist, cell.name) if port not in labels]
    if missing:
        raise RuleError(f"{path}: top cell {cell.name} has no label for {', '.join(missing)} of {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell, if the file has more than one")
    parser.add_argument("--netlist", help="extracted netlist whose cell the GDS must be, by its port labels")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            check_ports(arguments.gds, arguments.top, arguments.netlist)
        figures, found = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for violation in found:
        print(violation, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
