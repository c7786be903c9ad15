"""Drawing primitives shared by the block layouts: boxes, cells of the kit's SG13_dev PCells,
via stacks, tie rings, rows of fingers and routing columns. Each block script fills MOS and RES
with its own devices and types its own placement and wiring."""
import pya

# Each block script adds its devices: MOS gives the kind, total width (um), length (um) and
# fingers as drawn; RES gives the rppd width and length (um).
MOS = {}
RES = {}

DUMMY_FINGERS = 2
TIE_WIDTH = 1.0
TIE_SPACE = 1.2    # device or wire to a tie ring
GRID = 0.005

LAYOUT = pya.Layout()
LAYOUT.technology_name = 'sg13g2'
LAYERS = {name: LAYOUT.layer(*spec) for name, spec in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0), 'psd': (14, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0),
    'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0),
    'tv2': (133, 0), 'tm2': (134, 0),
    'm1.pin': (8, 2), 'm2.pin': (10, 2), 'm3.pin': (30, 2), 'm4.pin': (50, 2), 'm5.pin': (67, 2),
    'm1.text': (8, 25), 'm2.text': (10, 25), 'm3.text': (30, 25), 'm4.text': (50, 25),
    'm5.text': (67, 25),
}.items()}

METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1', 'tm2']
CUTS = {'m1': 'v1', 'm2': 'v2', 'm3': 'v3', 'm4': 'v4', 'm5': 'tv1', 'tm1': 'tv2'}
CUT_SIZE = {'v1': 0.19, 'v2': 0.19, 'v3': 0.19, 'v4': 0.19, 'tv1': 0.42, 'tv2': 0.9}
CUT_SPACE = {'v1': 0.22, 'v2': 0.22, 'v3': 0.22, 'v4': 0.22, 'tv1': 0.42, 'tv2': 1.06}
# metal around a cut, below and above
CUT_ENCLOSURE = {'v1': (0.05, 0.05), 'v2': (0.05, 0.05), 'v3': (0.05, 0.05), 'v4': (0.05, 0.05),
                 'tv1': (0.1, 0.42), 'tv2': (0.5, 0.5)}
MIN_PAD = {'m1': 0.3, 'm2': 0.4, 'm3': 0.4, 'm4': 0.4, 'm5': 0.4, 'tm1': 1.64, 'tm2': 2.0}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def size(value):
    return ('%.4f' % value).rstrip('0').rstrip('.') + 'u'


def pcell(name, **params):
    cell = LAYOUT.create_cell(name, 'SG13_dev', params)
    if cell is None:
        raise RuntimeError('no PCell %s' % name)
    return cell


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = snap(min(x1, x2)), snap(max(x1, x2))
        self.y1, self.y2 = snap(min(y1, y2)), snap(max(y1, y2))

    @property
    def cx(self):
        return snap((self.x1 + self.x2) / 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) / 2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))


def union(boxes):
    result = boxes[0]
    for item in boxes[1:]:
        result = result.union(item)
    return result


class Block:
    """A cell with its own coordinates and the pins that the level above wires to."""

    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)
        self.pins = {}
        self.outline = None

    def box(self, layer, x1, y1, x2, y2):
        item = Box(x1, y1, x2, y2)
        if item.width <= 0 or item.height <= 0:
            raise ValueError('empty %s box at %g %g' % (layer, x1, y1))
        self.cell.shapes(LAYERS[layer]).insert(pya.DBox(item.x1, item.y1, item.x2, item.y2))
        return item

    def hline(self, layer, x1, x2, y, width):
        return self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        return self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pin(self, net, layer, item):
        self.pins.setdefault(net, []).append((layer, item))

    def insert(self, cell, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def cuts(self, cut, area):
        """An array of cuts filling area."""
        edge, space = CUT_SIZE[cut], CUT_SPACE[cut]
        count_x = max(1, int((area.width + space + 1e-6) // (edge + space)))
        count_y = max(1, int((area.height + space + 1e-6) // (edge + space)))
        span_x = count_x * edge + (count_x - 1) * space
        span_y = count_y * edge + (count_y - 1) * space
        x0 = snap(area.cx - span_x / 2)
        y0 = snap(area.cy - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (edge + space)
                y = y0 + j * (edge + space)
                self.box(cut, x, y, x + edge, y + edge)

    def via(self, x, y, lower, upper, width=0.0, height=0.0):
        """Cuts and pads from metal lower up to metal upper, centred on x, y."""
        first, last = METALS.index(lower), METALS.index(upper)
        pads = {}
        for index in range(first, last):
            cut = CUTS[METALS[index]]
            edge = CUT_SIZE[cut]
            area = Box(x - max(width, edge) / 2, y - max(height, edge) / 2,
                       x + max(width, edge) / 2, y + max(height, edge) / 2)
            self.cuts(cut, area)
            below, above = CUT_ENCLOSURE[cut]
            for metal, margin in ((METALS[index], below), (METALS[index + 1], above)):
                pad = area.grown(margin)
                side = MIN_PAD[metal]
                pad = pad.union(Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2))
                pads[metal] = pads[metal].union(pad) if metal in pads else pad
        for metal, pad in pads.items():
            self.box(metal, pad.x1, pad.y1, pad.x2, pad.y2)
        return pads

    def label(self, net, layer, x, y):
        self.box(layer + '.pin', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        text = pya.DText(net, pya.DTrans(snap(x), snap(y)))
        self.cell.shapes(LAYERS[layer + '.text']).insert(text)


class Mos:
    """One placed MOS PCell, with its active area, gates and source/drain strips."""

    def __init__(self, block, name, x, y, width=None, fingers=None):
        self.kind, width_, self.length, fingers_ = MOS[name]
        self.name = name
        self.fingers = fingers or fingers_
        self.width = width or width_
        finger = self.width / self.fingers
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            raise ValueError('%s: finger width %g is off the grid' % (name, finger))
        cell = pcell(self.kind, w=size(self.width), l=size(self.length), ng=self.fingers)
        block.insert(cell, x, y)
        self.block = block
        active = [Box(*self._shape(s, x, y)) for s in cell.shapes(LAYERS['activ']).each()]
        self.active = union(active)
        poly = [Box(*self._shape(s, x, y)) for s in cell.shapes(LAYERS['poly']).each()]
        self.gates = sorted({g.x1: g for g in poly}.values(), key=lambda g: g.x1)
        strips = [Box(*self._shape(s, x, y)) for s in cell.shapes(LAYERS['m1']).each()]
        strips = [s for s in strips if s.height > finger / 2]
        self.strips = sorted({s.cx: s for s in strips}.values(), key=lambda s: s.cx)
        if len(self.gates) != self.fingers or len(self.strips) != self.fingers + 1:
            raise RuntimeError('%s: unexpected PCell shapes' % name)

    @staticmethod
    def _shape(shape, x, y):
        b = shape.dbbox()
        return b.left + x, b.bottom + y, b.right + x, b.top + y

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def gate_bar(block, gates, side, strips=()):
    """Poly bar with contacts across the ends of gates, covered by a Metal1 bar.

    strips are source/drain strips of a dummy, joined to the bar in Metal1."""
    x1 = min(g.x1 for g in gates)
    x2 = max(g.x2 for g in gates)
    if side == 'top':
        edge = max(g.y2 for g in gates) - 0.18
        sign = 1
    else:
        edge = min(g.y1 for g in gates) + 0.18
        sign = -1
    block.box('poly', x1, edge + sign * 0.1, x2, edge + sign * 0.76)
    centre = edge + sign * 0.46
    count = int((x2 - x1 - 0.14 + 0.18) // 0.34)
    span = count * 0.16 + (count - 1) * 0.18
    start = snap((x1 + x2) / 2 - span / 2)
    for i in range(count):
        block.box('cont', start + i * 0.34, centre - 0.08, start + i * 0.34 + 0.16, centre + 0.08)
    m1_x1, m1_x2 = x1, x2
    for strip in strips:
        m1_x1 = min(m1_x1, strip.x1)
        m1_x2 = max(m1_x2, strip.x2)
        if side == 'top':
            block.box('m1', strip.x1, strip.y2 - 0.1, strip.x2, centre)
        else:
            block.box('m1', strip.x1, centre, strip.x2, strip.y1 + 0.1)
    return block.box('m1', m1_x1, centre - 0.2, m1_x2, centre + 0.2)


def strap(block, strips, y, x1=None, x2=None, width=0.5):
    """Via1 on each strip at height y, joined by a Metal2 bus from x1 to x2."""
    for strip in strips:
        block.box('m1', strip.cx - 0.13, y - 0.25, strip.cx + 0.13, y + 0.25)
        block.box('v1', strip.cx - 0.095, y - 0.095, strip.cx + 0.095, y + 0.095)
    xs = [s.cx for s in strips]
    x1 = min(xs) - 0.25 if x1 is None else min(x1, min(xs) - 0.25)
    x2 = max(xs) + 0.25 if x2 is None else max(x2, max(xs) + 0.25)
    return block.hline('m2', x1, x2, y, width)


def bar_vias(block, bar, x1, x2, step=1.0):
    """Via1 along a Metal1 gate bar between x1 and x2."""
    count = max(1, int((x2 - x1) // step) + 1)
    for i in range(count):
        x = snap(x1 + (x2 - x1) * (i + 0.5) / count)
        block.box('v1', x - 0.095, bar.cy - 0.095, x + 0.095, bar.cy + 0.095)


class Res:
    """One rppd bar, vertical (rotation 0) or horizontal (rotation 1, heads left and right)."""

    def __init__(self, block, name, x, y, rotation=0):
        """x, y is the lower left corner of the bar's outline."""
        width, length = RES[name]
        self.name = name
        cell = pcell('rppd', w=size(width), l=size(length), b=0)
        turned = pya.DTrans(rotation, False, 0, 0) * cell.dbbox()
        trans = block.insert(cell, x - turned.left, y - turned.bottom, rotation)
        heads = []
        for shape in cell.shapes(LAYERS['m1']).each():
            b = trans * shape.dbbox()
            heads.append(Box(b.left, b.bottom, b.right, b.top))
        heads = sorted({(h.cx, h.cy): h for h in heads}.values(), key=lambda h: (h.cx, h.cy))
        if len(heads) != 2:
            raise RuntimeError('%s: unexpected rppd shapes' % name)
        self.heads = heads   # left or bottom first
        outline = trans * cell.dbbox()
        self.outline = Box(outline.left, outline.bottom, outline.right, outline.top)


def res_length(name):
    """Outline width of a horizontal bar."""
    return res_geometry(name, 1)[0]


def res_geometry(name, rotation=0):
    """Outline width and height of a bar and the centres of its heads from the outline's
    lower left corner."""
    width, length = RES[name]
    cell = pcell('rppd', w=size(width), l=size(length), b=0)
    turn = pya.DTrans(rotation, False, 0, 0)
    outline = turn * cell.dbbox()
    heads = sorted(((turn * s.dbbox()).center() for s in cell.shapes(LAYERS['m1']).each()),
                   key=lambda p: (p.x, p.y))
    heads = sorted({(round(p.x, 3), round(p.y, 3)) for p in heads})
    return outline.width(), outline.height(), [(x - outline.left, y - outline.bottom)
                                               for x, y in heads]


def tie_ring(block, area, kind, rows=()):
    """Substrate (ptap1) or well (ntap1) ring just outside area, with extra tie rows at the
    heights in rows. Returns the ring's outer box."""
    # The strips stop short of each other, because abutted PCells put their end contacts
    # closer than Cnt.b. Metal1 and the implant are drawn across the gaps.
    w = TIE_WIDTH
    gap = 0.3
    outer = area.grown(w)
    horizontal = pcell(kind, w=size(outer.width), l=size(w))
    vertical = pcell(kind, w=size(w), l=size(area.height - 2 * gap))
    bands = []
    for y in (outer.y1, area.y2):
        block.insert(horizontal, outer.x1, y)
        bands.append(Box(outer.x1, y, outer.x2, y + w))
    if rows:
        inner = pcell(kind, w=size(area.width - 2 * gap), l=size(w))
    for y in rows:
        block.insert(inner, area.x1 + gap, y)
        bands.append(Box(outer.x1, y, outer.x2, y + w))
    for x in (outer.x1, area.x2):
        block.insert(vertical, x, area.y1 + gap)
        bands.append(Box(x, outer.y1, x + w, outer.y2))
    for band in bands:
        block.box('m1', band.x1 + 0.08, band.y1 + 0.08, band.x2 - 0.08, band.y2 - 0.08)
        if kind == 'ptap1':
            block.box('psd', band.x1 - 0.03, band.y1 - 0.03, band.x2 + 0.03, band.y2 + 0.03)
    if kind == 'ntap1':
        block.box('nwell', outer.x1 - 0.24, outer.y1 - 0.24, outer.x2 + 0.24, outer.y2 + 0.24)
    return outer



def supply_pins(block, well_ring, sub_ring=None):
    """vdd on the top band of a well ring, and vss on the bottom band of a substrate ring."""
    block.pin('vdd', 'm1', Box(well_ring.x1, well_ring.y2 - TIE_WIDTH, well_ring.x2, well_ring.y2))
    if sub_ring is not None:
        block.pin('vss', 'm1', Box(sub_ring.x1, sub_ring.y1, sub_ring.x2, sub_ring.y1 + TIE_WIDTH))


# ROWS OF DEVICES
UNIT_GAP = 0.8     # between separate units in a row
ROW_GAP = 2.2      # between the active areas of two rows
TRACK = 1.0        # pitch of the Metal3 lines in a routing column
LINE = 0.5         # signal wire width
BAR_ZONE = 0.9     # gate bar beyond the active area


def unit(role, name, width=None, fingers=None):
    kind, width_, length, fingers_ = MOS[name]
    return role, name, width or width_, fingers or fingers_


def split(role, name, parts):
    kind, width, length, fingers = MOS[name]
    if fingers % parts:
        raise ValueError('%s: %d fingers do not split in %d' % (name, fingers, parts))
    return [(role, name, width / parts, fingers // parts)] * parts


def dummy(name, fingers=DUMMY_FINGERS):
    kind, width, length, count = MOS[name]
    return 'dummy', name, width / count * fingers, fingers


def interdigitated(name_a, name_b, rows=1):
    """Two-finger units of a and b alternating, in rows that start alternately with a and b,
    and a one-finger dummy at each end of a row. An odd finger count leaves one single finger
    of each device, at the end of the first and of the last row."""
    if MOS[name_a] != MOS[name_b] or (MOS[name_a][3] % 2 and rows < 2):
        raise ValueError('%s, %s: interdigitated units need equal devices, and two rows for an '
                         'odd finger count' % (name_a, name_b))
    finger = MOS[name_a][1] / MOS[name_a][3]
    total = MOS[name_a][3] // 2 * 2
    per_row = -(-total // rows)
    result = []
    counts = {'A': 0, 'B': 0}
    for r in range(rows):
        count = min(per_row, total - r * per_row)
        order = ('A', 'B') if r % 2 == 0 else ('B', 'A')
        units = []
        for i in range(count):
            role = order[i % 2]
            counts[role] += 2
            units.append((role, name_a if role == 'A' else name_b, finger * 2, 2))
        end = [dummy(name_a, 1)]
        if MOS[name_a][3] % 2 and r in (0, rows - 1):
            # a single finger ends in its drain, so the dummy after it stands apart
            role = 'A' if r == 0 else 'B'
            counts[role] += 1
            units.append((role, name_a if role == 'A' else name_b, finger, 1))
            end = [('dummy apart',) + dummy(name_a, 1)[1:]]
        result.append([dummy(name_a, 1)] + units + end)
    if counts['A'] != MOS[name_a][3] or counts['B'] != MOS[name_b][3]:
        raise ValueError('%s, %s: %d rows leave the pair unequal' % (name_a, name_b, rows))
    return result


def place_row(block, units, x, y, gap=UNIT_GAP):
    """Units left to right from x; with gap None each unit shares its first strip with the
    previous unit's last."""
    placed = []
    for role, name, width, fingers in units:
        if role == 'dummy apart':
            x = placed[-1].active.x2 + UNIT_GAP
        mos = Mos(block, name, x, y, width, fingers)
        mos.role = role
        placed.append(mos)
        if gap is None:
            x = x + mos.strips[-1].cx - mos.strips[0].cx
        else:
            x = mos.active.x2 + gap
    return placed


def active(row):
    return [m for m in row if not m.role.startswith('dummy')]


def fewest_rows(units_for, choices, limit):
    """The first row count in choices whose units, from units_for(count), fit in limit um."""
    for count in choices:
        try:
            units = units_for(count)
        except ValueError:
            continue
        if row_width(units) <= limit:
            return count, units
    raise ValueError('no row count in %s fits %g um' % (choices, limit))


def row_width(units, gap=UNIT_GAP):
    scratch = Block('scratch')
    row = place_row(scratch, units, 0, 0, gap)
    width = row[-1].active.x2 - row[0].active.x1
    LAYOUT.prune_cell(scratch.cell.cell_index(), -1)
    return width


def bus_levels(row, count):
    """count bus heights spread over the active height of a row."""
    active = row[0].active
    step = active.height / (count + 1)
    return [snap(active.y1 + step * (i + 1)) for i in range(count)]


def column_x(block_x, count, side):
    """x of each Metal3 line of a routing column, innermost first."""
    if side == 'left':
        return [snap(block_x - LINE / 2 - i * TRACK) for i in range(count)]
    return [snap(block_x + LINE / 2 + i * TRACK) for i in range(count)]


def to_column(block, bus, x_line, y=None):
    """Stretch a Metal2 bus to the column line at x_line and drop a via there."""
    y = bus.cy if y is None else y
    if x_line < bus.x1:
        block.box('m2', x_line - 0.2, bus.y1, bus.x2, bus.y2)
    elif x_line > bus.x2:
        block.box('m2', bus.x1, bus.y1, x_line + 0.2, bus.y2)
    block.via(x_line, y, 'm2', 'm3')


def tie_dummies_to_ring(block, row, side, ring_area):
    """Each dummy joined in Metal1 to the nearer side of the ring around ring_area."""
    middle = (row[0].active.x1 + row[-1].active.x2) / 2
    for mos in row:
        if not mos.role.startswith('dummy'):
            continue
        strips = mos.strips
        if mos.kind == 'pmos' and mos.role == 'dummy':
            # an abutted dummy shares its inner strip with the source bus
            strips = strips[:-1] if mos.active.cx < middle else strips[1:]
        bar = gate_bar(block, mos.gates, side, strips)
        if mos.active.cx < middle:
            block.box('m1', ring_area.x1 - 0.5, bar.y1, bar.x2, bar.y2)
        else:
            block.box('m1', bar.x1, bar.y1, ring_area.x2 + 0.5, bar.y2)


def to_ring(block, bus, ring_area, sides=('left', 'right')):
    """Stretch a Metal2 bus onto the ring's vertical strips with Via1 there."""
    x1, x2 = bus.x1, bus.x2
    if 'left' in sides:
        x1 = ring_area.x1 - TIE_WIDTH + 0.1
        block.box('v1', ring_area.x1 - 0.595, bus.cy - 0.095, ring_area.x1 - 0.405, bus.cy + 0.095)
    if 'right' in sides:
        x2 = ring_area.x2 + TIE_WIDTH - 0.1
        block.box('v1', ring_area.x2 + 0.405, bus.cy - 0.095, ring_area.x2 + 0.595, bus.cy + 0.095)
    return block.box('m2', x1, bus.y1, x2, bus.y2)


def gate_track(block, bars, x1=None, x2=None, width=0.4):
    """Via1 along each gate bar and a Metal2 track over them."""
    for bar in bars:
        bar_vias(block, bar, bar.x1 + 0.2, bar.x2 - 0.2)
    left = min(b.x1 for b in bars) if x1 is None else min(x1, min(b.x1 for b in bars))
    right = max(b.x2 for b in bars) if x2 is None else max(x2, max(b.x2 for b in bars))
    return block.hline('m2', left, right, bars[0].cy, width)


def columns(block, inner, left_nets, right_nets, clearance=TIE_SPACE):
    """Routing columns on both sides of the device rows: the area inside the tie ring, the
    rows' span, the column lines and the rows' centre."""
    area_x1 = TIE_WIDTH
    rows_x1 = area_x1 + clearance + len(left_nets) * TRACK + 0.8
    rows_x2 = rows_x1 + inner
    area_x2 = rows_x2 + 0.8 + len(right_nets) * TRACK + clearance
    xs = dict(zip(left_nets, column_x(rows_x1 - 0.8, len(left_nets), 'left')))
    xs.update(zip(right_nets, column_x(rows_x2 + 0.8, len(right_nets), 'right')))
    return area_x1, rows_x1, rows_x2, area_x2, Lines(block, xs), (rows_x1 + rows_x2) / 2


def load_pair(block, pair, well_area, lines, drain_a, drain_b, exit_x=None):
    """Two interdigitated rows whose gate bars face each other under one Metal2 track, with
    the drains of A and B on column lines and the sources on the ring."""
    lower, upper = pair
    tie_dummies_to_ring(block, lower, 'bottom', well_area)
    tie_dummies_to_ring(block, upper, 'top', well_area)
    bar_lower = gate_bar(block, sum((m.gates for m in active(lower)), []), 'top')
    bar_upper = gate_bar(block, sum((m.gates for m in active(upper)), []), 'bottom')
    for bar in (bar_lower, bar_upper):
        bar_vias(block, bar, bar.x1 + 0.2, bar.x2 - 0.2)
    x1, x2 = min(bar_lower.x1, bar_upper.x1), max(bar_lower.x2, bar_upper.x2)
    if exit_x is not None:
        x1, x2 = min(x1, exit_x), max(x2, exit_x)
    track = block.box('m2', x1, bar_lower.y1, x2, bar_upper.y2)
    for row in pair:
        levels = bus_levels(row, 3)
        units_a = [m for m in row if m.role == 'A']
        units_b = [m for m in row if m.role == 'B']
        lines.connect(drain_a, strap(block, sum((m.drains() for m in units_a), []), levels[0]))
        to_ring(block, strap(block, sum((m.sources() for m in row), []), levels[1]), well_area)
        lines.connect(drain_b, strap(block, sum((m.drains() for m in units_b), []), levels[2]))
    return track


class Lines:
    """Vertical Metal3 lines of the routing columns, stretched over every point they reach."""

    def __init__(self, block, xs):
        self.block = block
        self.xs = xs
        self.spans = {}

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def connect(self, net, bus, y=None):
        to_column(self.block, bus, self.xs[net], y)
        self.reach(net, bus.cy if y is None else y)

    def draw(self):
        for net, (low, high) in self.spans.items():
            self.block.vline('m3', self.xs[net], low - 0.2, high + 0.2, LINE)


def gate_pad(block, gate, side, reach=0.0, stretch=0.0):
    """Metal1 pad over a poly pad with one contact beyond one end of a short gate, widened
    sideways by reach (negative to the left) and away from the device by stretch."""
    if side == 'top':
        edge, sign = gate.y2 - 0.18, 1
    else:
        edge, sign = gate.y1 + 0.18, -1
    centre = snap(edge + sign * 0.46)
    block.box('poly', gate.cx - 0.2, edge + sign * 0.1, gate.cx + 0.2, edge + sign * 0.76)
    block.box('cont', gate.cx - 0.08, centre - 0.08, gate.cx + 0.08, centre + 0.08)
    pad = block.box('m1', gate.cx - 0.2 + min(reach, 0.0), centre - 0.2, gate.cx + 0.2 + max(reach, 0.0),
                    centre + 0.2)
    if stretch:
        pad = block.box('m1', gate.cx - 0.2, min(centre, centre + sign * stretch) - 0.2, gate.cx + 0.2,
                        max(centre, centre + sign * stretch) + 0.2)
    return pad
