import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

# DEVICE SIZES
# The pair's eight fingers make one common-centroid row (A2 B4 A4 B4 A2) in which every drain
# strip is shared by two fingers of its own device.
MOS.update({
    'XM1': ('nmos', 125, 0.25, 8),
    'XM2': ('nmos', 125, 0.25, 8),
    'XMTP': ('nmos', 88, 0.5, 22),
    'XMTN': ('nmos', 88, 0.5, 22),
})

RES.update({
    'XRTP': (12, 2.05),
    'XRTN': (12, 2.05),
    'XRDEG': (10, 5.2),
})

# rhigh gate bias, bent by the PCell into four stripes with both heads at the bottom
BIAS_WIDTH = 0.5
BIAS_STRIPE = 37.99    # um a stripe, as in the schematic
BIAS_BENDS = 3

CC_SIDE = 58.0         # XCCP, XCCN
DEG_SIDE = 65.0        # XCDEG
TAP_SIDE = 30.0        # XCTAP

PLATE = 0.6            # Metal5 around a MIM
CHANNEL = 6.0          # between the coupling and peaking capacitors' plates
PLATE_SPACE = 1.0      # Metal5 island or tab to a plate of another net
ISLAND = 1.2           # MIM edge to the near edge of a top-plate island's Metal5
TM1_PAD = MIN_PAD['tm1']
TM1_SPACE = 1.64
ISLAND_PAD = CUT_SIZE['tv1'] + 2 * CUT_ENCLOSURE['tv1'][0]   # Metal5 under a TopVia1


# PLACEMENT
# Coupling capacitors in the lower corners with the bias resistors above them, the termination
# under its centre-tap capacitor at the bottom of the middle, the peaking capacitor above it
# with the degeneration resistor under it, and the pair with its tails at the top.
cc_x1 = TIE_WIDTH + TIE_SPACE + PLATE
deg_x1 = cc_x1 + CC_SIDE + PLATE + CHANNEL + PLATE
middle = deg_x1 + DEG_SIDE / 2
width = 2 * middle


def mirror(x):
    return snap(width - x)


TOP = Block('vs_input')
cc_y1 = TIE_WIDTH + TIE_SPACE + PLATE
cmim_cc = pcell('cmim', w=size(CC_SIDE), l=size(CC_SIDE))
cmim_deg = pcell('cmim', w=size(DEG_SIDE), l=size(DEG_SIDE))
cmim_tap = pcell('cmim', w=size(TAP_SIDE), l=size(TAP_SIDE))
TOP.insert(cmim_cc, cc_x1, cc_y1)
TOP.insert(cmim_cc, mirror(cc_x1 + CC_SIDE), cc_y1)
cc_top = cc_y1 + CC_SIDE
TOP.insert(cmim_tap, middle - TAP_SIDE / 2, cc_y1)
tap_top = cc_y1 + TAP_SIDE

# The tap's top-plate island sits between the two capacitors, a TopMetal1 space from the
# peaking capacitor's top plate.
y_tap_island = snap(tap_top + PLATE + PLATE_SPACE + ISLAND_PAD / 2)
deg_y1 = snap(y_tap_island + TM1_PAD / 2 + TM1_SPACE + 0.3)
TOP.insert(cmim_deg, deg_x1, deg_y1)
deg_top = deg_y1 + DEG_SIDE
y_deg_island = snap(deg_top + ISLAND + ISLAND_PAD / 2)

# TRANSISTOR RING
def fingers(role, name, count):
    return unit(role, name, MOS[name][1] / MOS[name][3] * count, count)


pair_units = [dummy('XM1'), fingers('A', 'XM1', 2), fingers('B', 'XM2', 4), fingers('A', 'XM1', 4),
              fingers('B', 'XM2', 4), fingers('A', 'XM1', 2), dummy('XM1')]
tail_units = interdigitated('XMTP', 'XMTN', 2)
inner = max([row_width(pair_units)] + [row_width(r, None) for r in tail_units])
rows_x1 = snap(middle - inner / 2)
rows_x2 = snap(middle + inner / 2)
lines = Lines(TOP, {'sp': column_x(rows_x1 - 0.8, 1, 'left')[0],
                    'sn': column_x(rows_x2 + 0.8, 1, 'right')[0],
                    'nbias': column_x(rows_x2 + 0.8, 2, 'right')[1]})
ring_x1 = rows_x1 - 0.8 - 2 * TRACK - TIE_SPACE
ring_x2 = rows_x2 + 0.8 + 2 * TRACK + TIE_SPACE
ring_y1 = snap(y_deg_island + TM1_PAD / 2 + 0.6 + TIE_WIDTH)

y = ring_y1 + TIE_SPACE + BAR_ZONE
tails = []
for units in tail_units:
    row = place_row(TOP, units, middle - row_width(units, None) / 2, y, None)
    tails.append(row)
    y = row[0].active.y2 + ROW_GAP
pair_y = y + BAR_ZONE
pair = place_row(TOP, pair_units, middle - row_width(pair_units) / 2, pair_y)
ring_area = Box(ring_x1, ring_y1, ring_x2, pair[0].active.y2 + BAR_ZONE + TIE_SPACE)
ring = tie_ring(TOP, ring_area, 'ptap1')

height = ring.y2 + TIE_SPACE + TIE_WIDTH
outline = Box(0, 0, width, height)
tie_ring(TOP, outline.grown(-TIE_WIDTH), 'ptap1')

# The transistor ring's top band joins the outer ring's across the gap between them.
for x in (ring.x1, ring.x2 - TIE_WIDTH):
    TOP.box('m1', x + 0.08, ring.y2 - 0.5, x + TIE_WIDTH - 0.08, height - 0.5)

# GATE LINES
# gp and gn run up the channels from the coupling capacitors' top-plate islands to the pair.
x_gp = snap(cc_x1 + CC_SIDE + ISLAND + ISLAND_PAD / 2)
x_gn = mirror(x_gp)
y_cc_island = snap(cc_top - 2.0)

# TAILS
nbias_track = load_pair(TOP, tails, ring_area, lines, 'sp', 'sn', lines.xs['nbias'])
lines.connect('nbias', nbias_track, nbias_track.cy)

# PAIR
# The left dummy is tied below and the right one above, on the sides that the gp and gn
# tracks leave free, so that neither gate track runs over a dummy's bar.
left_dummy, right_dummy = pair[0], pair[-1]
for dummy_mos, side, x_ring in ((left_dummy, 'bottom', ring_area.x1 - 0.5),
                                (right_dummy, 'top', ring_area.x2 + 0.5)):
    dummy_bar = gate_bar(TOP, dummy_mos.gates, side, dummy_mos.strips)
    TOP.box('m1', min(x_ring, dummy_bar.x1), dummy_bar.y1, max(x_ring, dummy_bar.x2), dummy_bar.y2)
bars_a = [gate_bar(TOP, m.gates, 'top') for m in pair if m.role == 'A']
bars_b = [gate_bar(TOP, m.gates, 'bottom') for m in pair if m.role == 'B']
gp_track = gate_track(TOP, bars_a, x_gp - 0.2)
gn_track = gate_track(TOP, bars_b, None, x_gn + 0.2)
levels = bus_levels(pair, 4)
straps = {}
for level, role, pick, net in zip(levels, 'ABBA', ('source', 'source', 'drain', 'drain'),
                                  ('sp', 'sn', 'outp', 'outn')):
    strips = []
    for m in pair:
        if m.role == role:
            strips += m.drains() if pick == 'drain' else m.sources()
    straps[net] = strap(TOP, strips, level)
lines.connect('sp', straps['sp'])
lines.connect('sn', straps['sn'])

# OUTPUTS
# Up in Metal4 from the drain straps, each over a drain strip of its own net (outp over the
# left B unit, outn over the right end A unit), then across over the ring's top band to pins
# placed evenly about the centre line.
drain_left = [m for m in pair if m.role == 'B'][0].drains()[0].cx
drain_right = [m for m in pair if m.role == 'A'][-1].drains()[0].cx
half_pitch = snap((drain_right - drain_left) / 2)
y_jog = ring.y2 - TIE_WIDTH / 2
for net, x, x_pin in (('outp', drain_left, middle - half_pitch), ('outn', drain_right, middle + half_pitch)):
    TOP.via(x, straps[net].cy, 'm2', 'm4')
    TOP.vline('m4', x, straps[net].cy - 0.25, y_jog + LINE / 2, LINE)
    TOP.hline('m4', min(x, x_pin) - LINE / 2, max(x, x_pin) + LINE / 2, y_jog, LINE)
    TOP.vline('m4', x_pin, y_jog - LINE / 2, height, LINE)
    TOP.pin(net, 'm4', Box(x_pin - LINE / 2, height - 1.0, x_pin + LINE / 2, height))

# DEGENERATION
# XRDEG lies under the peaking capacitor, with its heads on the sp and sn lines.
deg_res_width, deg_res_height, _ = res_geometry('XRDEG', 1)
bar = Res(TOP, 'XRDEG', middle - deg_res_width / 2, deg_top - 1.0 - deg_res_height, 1)
for head, net in zip(bar.heads, ('sp', 'sn')):
    TOP.via(head.cx, head.cy, 'm1', 'm2', 0.19, head.height - 0.2)
    x_line = lines.xs[net]
    lines.connect(net, TOP.hline('m2', min(x_line, head.cx), max(x_line, head.cx), head.cy, 1.0))

# Top plate (sp) up a TopMetal1 tab to an island on the sp line, bottom plate (sn) up a
# Metal5 tab to the sn line.
x_sp = lines.xs['sp']
TOP.box('tm1', x_sp - TM1_PAD / 2, deg_top - 3.0, x_sp + TM1_PAD / 2, y_deg_island + TM1_PAD / 2)
TOP.via(x_sp, y_deg_island, 'm3', 'tm1')
lines.reach('sp', y_deg_island)
x_sn = lines.xs['sn']
TOP.box('m5', x_sn - 0.5, deg_top + PLATE - 0.2, x_sn + 0.5, y_deg_island + ISLAND_PAD / 2)
TOP.via(x_sn, y_deg_island, 'm3', 'm5')
lines.reach('sn', y_deg_island)
lines.draw()

# COUPLING AND GATE BIAS
bias = pcell('rhigh', w=size(BIAS_WIDTH), l=size(BIAS_STRIPE), b=str(BIAS_BENDS), ps='0.18u')
bias_box = bias.dbbox()
bias_heads = sorted((s.dbbox().center() for s in bias.shapes(LAYERS['m1']).each()), key=lambda p: p.x)
y_bias = snap(cc_top + PLATE + TIE_SPACE - bias_box.bottom)
x_bias = snap(x_gp - ISLAND_PAD / 2 - PLATE_SPACE - 0.8 - bias_box.right)
TOP.insert(bias, x_bias, y_bias)
TOP.cell.insert(pya.DCellInstArray(bias.cell_index(),
                                   pya.DTrans(pya.DTrans.M90, mirror(x_bias), y_bias)))
y_head = snap(y_bias + bias_heads[0].y)
y_vgin = snap(y_head - 1.0)
for sign, x_line, gate in ((1, x_gp, 'gp'), (-1, x_gn, 'gn')):
    x_vgin = snap(x_bias + bias_heads[0].x) if sign > 0 else mirror(x_bias + bias_heads[0].x)
    x_gate = snap(x_bias + bias_heads[1].x) if sign > 0 else mirror(x_bias + bias_heads[1].x)
    TOP.via(x_gate, y_head, 'm1', 'm3')
    TOP.hline('m3', min(x_gate, x_line) - 0.2, max(x_gate, x_line) + 0.2, y_head, LINE)
    TOP.via(x_vgin, y_head, 'm1', 'm2')
    TOP.vline('m2', x_vgin, y_vgin - 0.2, y_head + 0.2, 0.4)

    # top plate through a TopMetal1 tab to an island in the channel
    x_edge = cc_x1 + CC_SIDE if sign > 0 else mirror(cc_x1 + CC_SIDE)
    TOP.box('tm1', x_edge - sign * 3.0, y_cc_island - TM1_PAD / 2, x_line + sign * TM1_PAD / 2,
            y_cc_island + TM1_PAD / 2)
    TOP.via(x_line, y_cc_island, 'm3', 'tm1')
    track = gp_track if gate == 'gp' else gn_track
    TOP.via(x_line, track.cy, 'm2', 'm3')
    TOP.vline('m3', x_line, y_cc_island, track.cy + 0.2, LINE)

x_vgin = snap(x_bias + bias_heads[0].x)
TOP.hline('m2', x_vgin - 0.2, mirror(x_vgin) + 0.2, y_vgin, 0.4)
TOP.via(x_vgin, y_vgin, 'm2', 'm4')
TOP.vline('m4', x_vgin, y_vgin - 0.2, height, LINE)
TOP.pin('vgin', 'm4', Box(x_vgin - LINE / 2, height - 1.0, x_vgin + LINE / 2, height))

x_nbias = lines.xs['nbias']
TOP.vline('m3', x_nbias, nbias_track.cy, height, LINE)
TOP.pin('nbias', 'm3', Box(x_nbias - LINE / 2, height - 1.0, x_nbias + LINE / 2, height))

# TERMINATION
# The two 50 ohm bars stand side by side under the centre-tap capacitor, the input heads below.
term_width = res_geometry('XRTP')[0]
y_term = cc_y1 - PLATE + 0.2
terms = [Res(TOP, 'XRTP', middle - 1.2 - term_width, y_term),
         Res(TOP, 'XRTN', middle + 1.2, y_term)]
x_in = snap(cc_x1 + CC_SIDE + PLATE + 1.8)
IN_WIDTH = 2.0         # the signal path into the termination
for sign, term, net in ((1, terms[0], 'inp'), (-1, terms[1], 'inn')):
    low, high = term.heads
    TOP.via(low.cx, low.cy, 'm1', 'm4', low.width - 0.2, 0.19)
    TOP.via(high.cx, high.cy, 'm1', 'm2', high.width - 0.2, 0.19)
    x_pin = x_in if sign > 0 else mirror(x_in)
    TOP.hline('m4', min(x_pin, low.cx), max(x_pin, low.cx), low.cy, IN_WIDTH)

    # bottom plate through a Metal5 tab beside the capacitor's lower inner corner
    x_edge = cc_x1 + CC_SIDE + PLATE if sign > 0 else mirror(cc_x1 + CC_SIDE + PLATE)
    TOP.box('m5', x_edge - sign * 0.5, cc_y1 - PLATE, x_pin + sign * 1.0, low.cy + 1.0)
    TOP.via(x_pin, low.cy, 'm4', 'm5', 1.0, 1.0)
    TOP.vline('m4', x_pin, 0, low.cy, 1.0)
    TOP.pin(net, 'm4', Box(x_pin - 0.5, 0, x_pin + 0.5, 1.0))
tap_bridge = TOP.hline('m2', terms[0].heads[1].x1, terms[1].heads[1].x2, terms[0].heads[1].cy, 0.6)
TOP.box('tm1', middle - TM1_PAD / 2, tap_top - 3.0, middle + TM1_PAD / 2, y_tap_island + TM1_PAD / 2)
TOP.via(middle, y_tap_island, 'm2', 'tm1')
TOP.vline('m2', middle, tap_bridge.cy, y_tap_island, LINE)

# Centre-tap bottom plate to the outer ring's bottom band
TOP.box('m5', middle - 1.5, 0.2, middle + 1.5, cc_y1)
TOP.via(middle, 0.5, 'm1', 'm5', 2.0, 0.19)

# PORTS
for net, items in TOP.pins.items():
    layer, item = items[0]
    TOP.label(net, layer, item.cx, item.cy)
TOP.label('vss', 'm1', outline.x2 - 3.0, 0.5)
TOP.outline = outline

# PCell variants left over from measuring
for cell in LAYOUT.top_cells():
    if cell.name != 'vs_input':
        LAYOUT.prune_cell(cell.cell_index(), -1)
LAYOUT.write(out)
