import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

# DEVICE SIZES
# The reference, the feed, the fixed half and the trim legs are all drawn as single 1u x 2u
# fingers of their own, so every leg sees the same diffusion and the same neighbours.
MOS.update({
    'XMREF': ('nmos', 16, 2.0, 16),
    'XMFEED': ('nmos', 8, 2.0, 8),
    'XMFIX': ('nmos', 8, 2.0, 8),
    'XMB0': ('nmos', 1, 2.0, 1),
    'XMB1': ('nmos', 2, 2.0, 2),
    'XMB2': ('nmos', 4, 2.0, 4),
    'XMB3': ('nmos', 8, 2.0, 8),
    'XMSF': ('nmos', 4, 0.13, 1),
    'XMS0': ('nmos', 0.5, 0.13, 1),
    'XMS1': ('nmos', 1, 0.13, 1),
    'XMS2': ('nmos', 2, 0.13, 1),
    'XMS3': ('nmos', 4, 0.13, 1),
    'XMNB': ('nmos', 4, 0.5, 1),
    'XMNV': ('nmos', 24, 1.0, 6),
    'XMREP': ('nmos', 6.25, 0.25, 1),
    'XMPB': ('pmos', 16, 1.0, 4),
    'XMPN': ('pmos', 32, 1.0, 8),
    'XMPR': ('pmos', 32, 1.0, 8),
    'XMPD': ('pmos', 32, 2.0, 8),
    'XMPV': ('pmos', 32, 2.0, 8),
    'XMDIV': ('pmos', 4, 0.13, 1),
    'XIPN': ('nmos', 0.5, 0.13, 1),
    'XIPP': ('pmos', 1, 0.13, 1),
    'XPIB': ('nmos', 1, 0.13, 1),
    'XPNB': ('nmos', 1, 0.13, 1),
    'XPNV': ('nmos', 1, 0.13, 1),
    'XPGI': ('nmos', 1, 0.13, 1),
    'XPPB': ('pmos', 1, 0.13, 1),
    'XPPD': ('pmos', 1, 0.13, 1),
})
RES.update({'XRREP': (1, 23)})

# The divider bars are bent by the PCell, and the schematic gives each the PCell's stripe
# length and bends, so that LVS and the model read the same bar. The model adds about 0.68 um
# a bend, so the bars keep lengths of 49.6, 12 and 122.7 um.
RHIGH_WIDTH = 0.5
RHIGH = {   # stripe length (um) and bends
    'XRD3': (30.165, 3),
    'XRD2': (5.66, 1),
    'XRD1': (24.44, 1),
}

DRAINS = {'XMREF': 'ibias', 'XMFEED': 'pbias', 'XMFIX': 'dfix', 'XMB0': 'd0', 'XMB1': 'd1',
          'XMB2': 'd2', 'XMB3': 'd3'}
SWITCHES = [('XMSF', 'vdd', 'dfix'), ('XMS3', 'trim3', 'd3'), ('XMS2', 'trim2', 'd2'),
            ('XMS1', 'trim1', 'd1'), ('XMS0', 'trim0', 'd0')]
CAPS = {'XCGIN': 30.0, 'XCRZ': 20.0, 'XCRO': 20.0}   # cmim side (um)

UNIT_PITCH = 3.48      # single finger with its gap
TRACK_PITCH = 0.8      # Metal2 tracks in a channel
TRACK_WIDTH = 0.4


# COMMON CENTROID
# 3 rows of 17 slots about the middle slot, which holds the single LSB finger. The outer rows
# leave their end slots empty, so 46 fingers fill 23 slot pairs that are point symmetric about
# the middle, and each device takes its pairs spread from the middle outwards.
def centroid():
    middle = (1, 8)
    pairs = [((1, c), (1, 16 - c)) for c in range(8)]
    pairs += [((0, c), (2, 16 - c)) for c in range(1, 16)]
    pairs.sort(key=lambda p: ((p[0][1] - 8) * UNIT_PITCH) ** 2 + ((p[0][0] - 1) * 9.0) ** 2)
    counts = {'XMREF': 8, 'XMFEED': 4, 'XMFIX': 4, 'XMB3': 4}
    order = ['XMB1', 'XMB2', 'XMB2']
    taken = dict.fromkeys(counts, 0)
    for _ in range(sum(counts.values())):
        name = min(counts, key=lambda n: ((taken[n] + 0.5) / counts[n], list(counts).index(n)))
        taken[name] += 1
        order.append(name)
    slots = {middle: 'XMB0'}
    for (first, second), name in zip(pairs, order):
        slots[first] = slots[second] = name
    for name, (_, width, _, fingers) in MOS.items():
        if name in DRAINS and sum(1 for n in slots.values() if n == name) != fingers:
            raise ValueError('%s: the centroid holds the wrong finger count' % name)
    return slots


SLOTS = centroid()


def place(block, units, x, y, gap=UNIT_GAP):
    """Units left to right from x with gap between their active areas; each unit is a role,
    a name, a width and a finger count."""
    row = []
    for role, name, width, fingers in units:
        mos = Mos(block, name, x, y, width, fingers)
        mos.role = role
        row.append(mos)
        x = mos.active.x2 + gap
    return row


def rhigh(block, name, x, y):
    """One rhigh with its bends, lower left corner of its outline at x, y. Returns the two
    Metal1 heads, left first, and the outline."""
    stripe, bends = RHIGH[name]
    cell = pcell('rhigh', w=size(RHIGH_WIDTH), l=size(stripe), b=bends)
    outline = cell.dbbox()
    trans = block.insert(cell, x - outline.left, y - outline.bottom)
    heads = [trans * s.dbbox() for s in cell.shapes(LAYERS['m1']).each()]
    heads = sorted((Box(h.left, h.bottom, h.right, h.top) for h in heads), key=lambda h: h.cx)
    placed = trans * outline
    return heads, Box(placed.left, placed.bottom, placed.right, placed.top)


def channel(block, links, y, order):
    """Metal2 tracks above a row, one for each net in order, bottom up. links pairs a Metal1
    strip with its net; every strip is stretched up to its own track. Returns the tracks."""
    tracks = {}
    for index, net in enumerate(order):
        level = snap(y + index * TRACK_PITCH)
        strips = [strip for strip, name in links if name == net]
        if not strips:
            continue
        for strip in strips:
            block.box('m1', strip.x1, strip.y2 - 0.1, strip.x2, level + 0.2)
            block.box('m1', strip.cx - 0.13, level - 0.2, strip.cx + 0.13, level + 0.2)
            block.box('v1', strip.cx - 0.095, level - 0.095, strip.cx + 0.095, level + 0.095)
        xs = [s.cx for s in strips]
        tracks[net] = block.hline('m2', min(xs) - 0.2, max(xs) + 0.2, level, TRACK_WIDTH)
    return tracks


def tap(block, strip, level):
    """Stretch a Metal1 strip to a Metal2 line at height level and drop a Via1 there."""
    if level > strip.y2 - 0.2:
        block.box('m1', strip.x1, strip.y2 - 0.1, strip.x2, level + 0.2)
    elif level < strip.y1 + 0.2:
        block.box('m1', strip.x1, level - 0.2, strip.x2, strip.y1 + 0.1)
    block.box('m1', strip.cx - 0.13, level - 0.2, strip.cx + 0.13, level + 0.2)
    block.box('v1', strip.cx - 0.095, level - 0.095, strip.cx + 0.095, level + 0.095)


def gate_link(block, gate, side):
    """Gate pad with a Via1 and a Metal2 stub, for a column line to stretch."""
    pad = gate_pad(block, gate, side)
    block.box('v1', pad.cx - 0.095, pad.cy - 0.095, pad.cx + 0.095, pad.cy + 0.095)
    return block.hline('m2', pad.cx - 0.2, pad.cx + 0.2, pad.cy, 0.4)


def channel_height(count):
    return 0.7 + count * TRACK_PITCH


def cap(block, name, x, y):
    side = CAPS[name]
    block.insert(pcell('cmim', w=size(side), l=size(side)), x, y)
    return Box(x, y, x + side, y + side)


TOP = Block('vs_bias')
block = TOP
LEFT_NETS = ['ibias', 'vddsw']
RIGHT_NETS = ['pbias', 'pdac', 'dfix', 'd3', 'd2', 'd1', 'd0', 'nbias', 'nvdta', 'vgin']

# FLOORPLAN
# Substrate ring at the bottom: the trim switches, the three centroid rows, a tie row, and
# the diodes. Well ring on top: the nvdta mirror, then the pbias mirror. Routing columns of
# Metal3 run left and right of the rows, and the rhigh divider stands at the right of the
# substrate part under the lines of its taps. The capacitors stand in a column outside the
# rings. The power-down devices fill the free ends of the rows: the pull-downs beside the
# trim switches and beside XRREP, the pull-ups and the pdb inverter right of the well rows,
# and the divider switch above the divider.
area_x1 = TIE_WIDTH
left_xs = column_x(area_x1 + TIE_SPACE, len(LEFT_NETS), 'right')
x_dummy = left_xs[-1] + LINE / 2 + 1.0
dummy_width = row_width([dummy('XMREF')])
x_col0 = x_dummy + dummy_width + UNIT_GAP
rows_x2 = x_col0 + 16 * UNIT_PITCH + 2.68 + UNIT_GAP + dummy_width
right_xs = column_x(rows_x2 + 1.0, len(RIGHT_NETS), 'right')
lines = Lines(block, dict(zip(LEFT_NETS, left_xs)))
lines.xs.update(zip(RIGHT_NETS, right_xs))
# pd runs up in the gap before the divider, so the block keeps its width
lines.xs['pd'] = snap(right_xs[-1] + TRACK)

# SWITCHES
y = TIE_WIDTH + TIE_SPACE + BAR_ZONE
x = x_col0
switches = []
for name, gate, source in SWITCHES:
    mos = Mos(block, name, x, y)
    switches.append((mos, gate, source))
    x = mos.active.x2 + 2.0
switch_top = max(m.active.y2 for m, _, _ in switches)
order = ['dfix', 'd3', 'd2', 'd1', 'd0', 'pdac']
links = []
for mos, gate, source in switches:
    links += [(mos.sources()[0], source), (mos.drains()[0], 'pdac')]
tracks = channel(block, links, switch_top + 0.7, order)
for net, track in tracks.items():
    lines.connect(net, track)
trim_pins = {}
for mos, gate, source in switches:
    pad = gate_pad(block, mos.gates[0], 'bottom')
    if gate == 'vdd':
        block.via(pad.cx, pad.cy, 'm1', 'm2')
        lines.connect('vddsw', block.hline('m2', lines.xs['vddsw'], pad.cx + 0.2, pad.cy, 0.4))
    else:
        block.via(pad.cx, pad.cy, 'm1', 'm3')
        trim_pins[gate] = block.vline('m3', pad.cx, 0.0, pad.cy + 0.2, 0.4)

# IBIAS PULL-DOWN AND PD PIN
# XPIB follows the trim switches with its gate pad on top, so pd enters from the bottom edge
# like a trim pin. Its strips drop below the row: the source onto the ring, the drain to an
# ibias track under the switches' gate pads.
pull = Mos(block, 'XPIB', x, y)
drain, source = pull.strips
block.box('m1', source.x1, TIE_WIDTH - 0.2, source.x2, source.y1 + 0.1)
y_ibias = snap(TIE_WIDTH + 0.8)
tap(block, drain, y_ibias)
lines.connect('ibias', block.hline('m2', drain.cx - 0.2, drain.cx + 0.2, y_ibias, 0.4))
pad = gate_pad(block, pull.gates[0], 'top')
block.via(pad.cx, pad.cy, 'm1', 'm3')
pd_pin = block.vline('m3', pad.cx, 0.0, pad.cy + 0.2, 0.4)
lines.connect('pd', block.hline('m2', pad.cx - 0.2, pad.cx + 0.2, pad.cy, 0.4))

y = switch_top + channel_height(len(order)) + 0.6 + BAR_ZONE

# CENTROID ROWS
# Gate bars below the rows carry ibias, and the reference's drains drop onto them. Sources,
# the other drains and the dummies rise to the tracks above each row.
array_rows = []
vss_tracks = []
for r in range(3):
    units = []
    first, last = (0, 16) if r == 1 else (1, 15)
    x_first = x_col0 + first * UNIT_PITCH
    row = place(block, [('dummy', 'XMREF', 2, 2)], x_first - UNIT_GAP - dummy_width, y)
    for c in range(first, last + 1):
        mos = Mos(block, SLOTS[(r, c)], x_col0 + c * UNIT_PITCH, y, 1, 1)
        mos.role = 'unit'
        row.append(mos)
    row += place(block, [('dummy', 'XMREF', 2, 2)], row[-1].active.x2 + UNIT_GAP, y)
    units = [m for m in row if m.role == 'unit']
    reference = sum((m.drains() for m in units if m.name == 'XMREF'), [])
    bar = gate_bar(block, sum((m.gates for m in units), []), 'bottom', reference)
    lines.connect('ibias', gate_track(block, [bar]))
    links = []
    for mos in row:
        if mos.role == 'dummy':
            gate_bar(block, mos.gates, 'bottom', mos.strips)
            links += [(strip, 'vss') for strip in mos.strips]
        else:
            links.append((mos.sources()[0], 'vss'))
            if mos.name != 'XMREF':
                links.append((mos.drains()[0], DRAINS[mos.name]))
    nets = [net for net in ('vss', 'pbias', 'dfix', 'd3', 'd2', 'd1', 'd0')
            if any(name == net for _, name in links)]
    top = row[0].active.y2
    tracks = channel(block, links, top + 0.7, nets)
    for net, track in tracks.items():
        if net == 'vss':
            vss_tracks.append(track)
        else:
            lines.connect(net, track)
    array_rows.append(row)
    y = top + channel_height(len(nets)) + 0.6 + BAR_ZONE
tie_y = y - BAR_ZONE + 0.6

# RHIGH DIVIDER
# Three bars with both heads at the bottom, chained vss, XRD3, vrefo, XRD2, vrefz, XRD1, dtop.
x = right_xs[-1] + LINE / 2 + 1.5
y_bars = TIE_WIDTH + TIE_SPACE + 0.8
heads = {}
for name in ('XRD3', 'XRD2', 'XRD1'):
    pair, outline = rhigh(block, name, x, y_bars)
    heads[name] = pair
    x = outline.x2 + 1.6
    if outline.y2 > tie_y - TIE_SPACE:
        raise ValueError('%s runs into the tie row' % name)
rows_right = x - 1.6
divider_xs = {}
for net, left, right in (('vrefo', heads['XRD3'][1], heads['XRD2'][0]),
                         ('vrefz', heads['XRD2'][1], heads['XRD1'][0])):
    bridge = block.box('m1', left.cx, min(left.y1, right.y1), right.cx, max(left.y2, right.y2))
    divider_xs[net] = bridge.cx
    block.via(bridge.cx, bridge.cy, 'm1', 'm3')
top_head = heads['XRD1'][1]
divider_xs['dtop'] = top_head.cx
block.via(top_head.cx, top_head.cy, 'm1', 'm3')
vss_head = heads['XRD3'][0]
block.box('m1', vss_head.x1, TIE_WIDTH - 0.2, vss_head.x2, vss_head.y2)
divider_y = vss_head.cy
area_x2 = rows_right + TIE_SPACE

# DIODES
# XMNB, XMNV and XMREP with XRREP beside them. Each diode ties its drains to its gate bar,
# and each bar sits at its own height so that the three gate tracks pass each other.
y = tie_y + TIE_WIDTH + TIE_SPACE + BAR_ZONE
diodes = place(block, [('D', 'XMNB', 4, 1), ('D', 'XMNV', 24, 6), ('D', 'XMREP', 6.25, 1)],
               x_col0, y, 1.6)
nb, nv, rep = diodes
bar = gate_bar(block, nb.gates, 'bottom', nb.drains())
nbias_track = gate_track(block, [bar])
lines.connect('nbias', nbias_track)
bar = gate_bar(block, nv.gates, 'top', nv.drains())
nvdta_track = gate_track(block, [bar])
lines.connect('nvdta', nvdta_track)
pad = gate_pad(block, rep.gates[0], 'top')
drain = rep.drains()[0]
block.box('m1', pad.x1, pad.y1, drain.x2, pad.y2)
block.box('m1', drain.x1, drain.y2 - 0.1, drain.x2, pad.y2)
block.box('v1', pad.cx - 0.095, pad.cy - 0.095, pad.cx + 0.095, pad.cy + 0.095)
vgin_track = block.hline('m2', pad.cx - 0.2, pad.cx + 0.2, pad.cy, 0.4)
lines.connect('vgin', vgin_track)
level = snap(nb.active.y1 + 1.0)
vss_diodes = strap(block, nb.sources() + nv.sources(), level)
level_rep = snap(rep.active.y1 + 2.0)
srep = strap(block, rep.sources(), level_rep)
x_res = rep.active.x2 + 2.0
length, height, res_heads = res_geometry('XRREP', 1)
resistor = Res(block, 'XRREP', x_res, level_rep - res_heads[0][1], 1)
left_head, right_head = resistor.heads
block.via(left_head.cx, left_head.cy, 'm1', 'm2', 0.19, left_head.height - 0.2)
block.hline('m2', srep.x1, left_head.cx + 0.2, level_rep, 0.5)
# the far head drops in Metal1 onto the tie row below
block.box('m1', right_head.x1, tie_y + 0.1, right_head.x2, right_head.cy)
if resistor.outline.x2 > right_xs[0] - 1.0:
    raise ValueError('XRREP runs into the right column')

# PULL-DOWNS
# Beside XRREP, with their gate pads down on a pd track 0.5 um over the nbias track. The
# drains rise to the nvdta and vgin tracks that pass over them and to a second nbias track,
# and the sources to the ring. XIPN stands under XIPP in the well, and its drain carries pdb
# up to it in Metal3.
x_inverter = snap(rows_x2 - 6.0)
x = resistor.outline.x2 + 2.0
y = snap(nbias_track.y2 + 0.5 + 0.66)
pulls = []
for name in ('XPNB', 'XPNV', 'XPGI'):
    pulls.append(Mos(block, name, x, y))
    x = pulls[-1].active.x2 + 2.0
if x > x_inverter:
    raise ValueError('the pull-downs run into XIPN')
inverter_n = Mos(block, 'XIPN', x_inverter, y)
pulls.append(inverter_n)
stubs = [gate_link(block, mos.gates[0], 'bottom') for mos in pulls]
lines.connect('pd', block.hline('m2', stubs[0].x1, stubs[-1].x2, stubs[0].cy, 0.4))
level = snap((nvdta_track.y2 + vgin_track.y1) / 2)
tap(block, pulls[0].strips[0], level)
lines.connect('nbias', block.hline('m2', pulls[0].strips[0].cx - 0.2,
                                   pulls[0].strips[0].cx + 0.2, level, 0.4))
tap(block, pulls[1].strips[0], nvdta_track.cy)
tap(block, pulls[2].strips[0], vgin_track.cy)
x_pdb = inverter_n.strips[0].cx
block.via(x_pdb, inverter_n.active.cy, 'm1', 'm3')
lines.xs['pdb'] = x_pdb
lines.reach('pdb', inverter_n.active.cy)
diode_top = max(max(m.active.y2 for m in diodes) + BAR_ZONE, resistor.outline.y2)
sub_area = Box(area_x1, TIE_WIDTH, area_x2, diode_top + TIE_SPACE)
sub_ring = tie_ring(block, sub_area, 'ptap1', rows=[tie_y])
for mos in pulls:
    source = mos.strips[1]
    block.box('m1', source.x1, source.y2 - 0.1, source.x2, sub_area.y2 + 0.5)
to_ring(block, vss_diodes, sub_area, ('left',))
for track in vss_tracks:
    to_ring(block, track, sub_area, ('left',))

# WELL PART
# The nvdta mirror interdigitated, then XMPB between the halves of XMPN and XMPR.
well_y1 = sub_ring.y2 + 2.5 + TIE_WIDTH
centre = (x_col0 + rows_x2) / 2
units = interdigitated('XMPD', 'XMPV')[0]
y = well_y1 + TIE_SPACE + BAR_ZONE
mirror = place_row(block, units, centre - row_width(units, None) / 2, y, None)
y = mirror[0].active.y2 + 2 * BAR_ZONE + 1.0
units = [('dummy apart',) + dummy('XMPN')[1:]] + split('N', 'XMPN', 2)[:1] + \
    split('B', 'XMPB', 2)[:1] + split('R', 'XMPR', 2) + split('B', 'XMPB', 2)[:1] + \
    split('N', 'XMPN', 2)[:1] + [('dummy apart',) + dummy('XMPN')[1:]]
width = sum(row_width([('P',) + u[1:]]) for u in units) + UNIT_GAP * (len(units) - 1)
feeds = place(block, units, centre - width / 2, y)
# the well ring reaches as high as the capacitor column, so vdd lies on the top edge
PLATE = 0.6
cap_top = 2 * PLATE + 0.5 + sum(CAPS.values()) + (len(CAPS) - 1) * (2 * PLATE + 0.61)
well_area = Box(area_x1, well_y1, area_x2,
                max(feeds[0].active.y2 + BAR_ZONE + TIE_SPACE, cap_top - TIE_WIDTH))
well_ring = tie_ring(block, well_area, 'ntap1')

tie_dummies_to_ring(block, mirror, 'bottom', well_area)
diode_drains = sum((m.drains() for m in mirror if m.role == 'A'), [])
bar = gate_bar(block, sum((m.gates for m in active(mirror)), []), 'top', diode_drains)
pdac_track = gate_track(block, [bar])
lines.connect('pdac', pdac_track)
levels = bus_levels(mirror, 2)
vdd_low = to_ring(block, strap(block, sum((m.sources() for m in mirror), []), levels[0]),
                  well_area)
lines.connect('nvdta', strap(block, sum((m.drains() for m in mirror if m.role == 'B'), []),
                             levels[1]))

tie_dummies_to_ring(block, feeds, 'bottom', well_area)
diode_drains = sum((m.drains() for m in feeds if m.role == 'B'), [])
bar = gate_bar(block, sum((m.gates for m in active(feeds)), []), 'top', diode_drains)
pbias_track = gate_track(block, [bar])
lines.connect('pbias', pbias_track)
levels = bus_levels(feeds, 3)
lines.connect('nbias', strap(block, sum((m.drains() for m in feeds if m.role == 'N'), []),
                             levels[0]))
vdd_high = to_ring(block, strap(block, sum((m.sources() for m in active(feeds)), []), levels[1]),
                   well_area)
lines.connect('vgin', strap(block, sum((m.drains() for m in feeds if m.role == 'R'), []),
                            levels[2]))

# PULL-UPS
# XPPD sits on the lower vdd strap under the pdac track, XPPB and XIPP over the pbias track.
# XIPP's drain lands on the pdb line that rises from XIPN.
x_pull_up = snap(x_inverter - 3.0)
pull_up = Mos(block, 'XPPD', x_pull_up, snap(vdd_low.cy - 0.4))
tap(block, pull_up.strips[0], pdac_track.cy)
tap(block, pull_up.strips[1], vdd_low.cy)
lines.connect('pdb', gate_link(block, pull_up.gates[0], 'bottom'))
y = snap(pbias_track.y2 + 1.0)
pull_up = Mos(block, 'XPPB', x_pull_up, y)
tap(block, pull_up.strips[0], pbias_track.cy)
tap(block, pull_up.strips[1], vdd_high.cy)
lines.connect('pdb', gate_link(block, pull_up.gates[0], 'top'))
inverter_p = Mos(block, 'XIPP', x_inverter, y)
if abs(inverter_p.strips[0].cx - x_pdb) > 0.001:
    raise ValueError('XIPP and XIPN drains are not aligned')
block.via(x_pdb, inverter_p.active.cy, 'm1', 'm3')
lines.reach('pdb', inverter_p.active.cy)
source = inverter_p.strips[1]
block.box('m1', source.x1, source.y2 - 0.1, source.x2, well_area.y2 + 0.5)
lines.connect('pd', gate_link(block, inverter_p.gates[0], 'bottom'))

# DIVIDER SWITCH
# XMDIV stands over the divider's top head, its source on the lower vdd strap and its drain
# on the dtop line.
switch = Mos(block, 'XMDIV', divider_xs['dtop'] - 0.66, snap(vdd_low.cy - 0.9))
if abs(switch.strips[1].cx - divider_xs['dtop']) > 0.001:
    raise ValueError('XMDIV drain is off the dtop line')
tap(block, switch.strips[0], vdd_low.cy)
y_dtop = snap(switch.active.y2 - 1.0)
block.via(divider_xs['dtop'], y_dtop, 'm1', 'm3')
block.vline('m3', divider_xs['dtop'], divider_y - 0.2, y_dtop + 0.2, LINE)
lines.connect('pd', gate_link(block, switch.gates[0], 'top'))

# SUPPLY TAPS
# vdd comes down from the bottom band of the well ring to XMSF's gate.
y_well = well_ring.y1 + TIE_WIDTH / 2
block.via(lines.xs['vddsw'], y_well, 'm1', 'm3')
lines.reach('vddsw', y_well)
top_edge = well_ring.y2

# CAPACITORS
# One column outside the rings, XCRO at the bottom. The top plates leave to the left through
# a via stack to Metal4, which crosses to the line of their net, and the bottom plates are
# joined in Metal5 and taken down to the corner of the substrate ring.
x_cap = sub_ring.x2 + 4.0
y = PLATE + 0.5
plates = []
exits = {}
for name, net in (('XCRO', 'vrefo'), ('XCRZ', 'vrefz'), ('XCGIN', 'vgin')):
    mim = cap(block, name, x_cap, y)
    plates.append(mim.grown(PLATE))
    x_exit = snap(mim.x1 - PLATE - 2.0)
    y_exit = snap(mim.y1 + min(6.0, CAPS[name] / 2))
    block.box('tm1', x_exit - 0.82, y_exit - 2.0, mim.x1 + 2.0, y_exit + 2.0)
    block.via(x_exit, y_exit, 'm4', 'tm1')
    exits[net] = (x_exit, y_exit)
    y = mim.y2 + 2 * PLATE + 0.61
for lower, upper in zip(plates, plates[1:]):
    block.box('m5', lower.x1, lower.y2 - 0.1, lower.x2, upper.y1 + 0.1)
x_vss = sub_ring.x2 - TIE_WIDTH / 2
block.via(x_vss, TIE_WIDTH / 2, 'm1', 'm5')
block.box('m5', x_vss - 0.3, 0.0, plates[0].x1 + 0.5, 1.0)
block.box('m5', plates[0].x1, 0.0, plates[0].x2, plates[0].y1 + 0.1)
if abs(plates[-1].y2 - cap_top) > 0.01:
    raise ValueError('the capacitor column ends at %g, not %g' % (plates[-1].y2, cap_top))
right_edge = max(plate.x2 for plate in plates)

# EXITS
line_xs = {'vrefo': divider_xs['vrefo'], 'vrefz': divider_xs['vrefz'], 'vgin': lines.xs['vgin']}
for net, (x_exit, y_exit) in exits.items():
    x_line = line_xs[net]
    block.hline('m4', x_line - 0.3, x_exit + 0.3, y_exit, 0.6)
    block.via(x_line, y_exit, 'm3', 'm4')
top_edge = max(top_edge, cap_top)
for net in ('vrefo', 'vrefz'):
    block.vline('m3', divider_xs[net], divider_y - 0.2, top_edge, LINE)
for net in ('nbias', 'nvdta', 'vgin'):
    lines.reach(net, top_edge - 0.2)
lines.reach('vgin', exits['vgin'][1])
lines.reach('ibias', 0.25)
lines.draw()
block.vline('m3', lines.xs['ibias'], 0.0, 1.0, LINE)

# PORTS
for net in ('nbias', 'nvdta', 'vgin'):
    block.label(net, 'm3', lines.xs[net], top_edge - 0.5)
for net in ('vrefo', 'vrefz'):
    block.label(net, 'm3', divider_xs[net], top_edge - 0.5)
block.label('ibias', 'm3', lines.xs['ibias'], 0.5)
block.label('pd', 'm3', pd_pin.cx, 0.5)
for net, line in trim_pins.items():
    block.label(net, 'm3', line.cx, 0.5)
block.label('vdd', 'm1', well_ring.cx, well_ring.y2 - TIE_WIDTH / 2)
block.label('vss', 'm1', sub_ring.cx, TIE_WIDTH / 2)
block.outline = Box(0, 0, right_edge, top_edge)
print('vs_bias outline %.2f x %.2f um' % (block.outline.width, block.outline.height))

for cell in LAYOUT.top_cells():
    if cell.name != 'vs_bias':
        LAYOUT.prune_cell(cell.cell_index(), -1)
LAYOUT.write(out)
