import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

# DEVICE SIZES
MOS.update({
    'XMP': ('nmos', 56, 0.5, 8),
    'XMN': ('nmos', 56, 0.5, 8),
})

RES.update({
    'XRP': (8, 32),
    'XRN': (8, 32),
})

RES_GAP = 1.0      # between the two sinks
SUPPLY_WIDTH = 1.0  # vdd strip on the left edge
EDGE = 0.5         # ring to outline

block = Block('vs_buffer')
units = interdigitated('XMP', 'XMN')[0]
res_width = res_geometry('XRP')[0]
inner = max(row_width(units, None), 2 * res_width + RES_GAP)

# FLOORPLAN
# vdd strip on the left edge, then the substrate ring around the sinks and the follower row.
# inn leaves the bottom gate track up a Metal3 column right of the row.
ring_x1 = SUPPLY_WIDTH + EDGE
area_x1 = ring_x1 + TIE_WIDTH
rows_x1 = area_x1 + TIE_SPACE
rows_x2 = rows_x1 + inner
x_inn = snap(rows_x2 + 0.8 + LINE / 2)
area_x2 = x_inn + LINE / 2 + TIE_SPACE
centre = snap((rows_x1 + rows_x2) / 2)

# SINKS
y = EDGE + TIE_WIDTH + TIE_SPACE
sink_p = Res(block, 'XRP', centre - RES_GAP / 2 - res_width, y)
sink_n = Res(block, 'XRN', centre + RES_GAP / 2, y)

# FOLLOWERS
# Gate bars of XMP on top and of XMN below, so that each gate track runs on its own side.
y = sink_p.outline.y2 + 1.2 + BAR_ZONE
row = place_row(block, units, centre - row_width(units, None) / 2, y, None)
top_area = row[0].active.y2 + BAR_ZONE + TIE_SPACE
sub_area = Box(area_x1, EDGE + TIE_WIDTH, area_x2, top_area)
ring = tie_ring(block, sub_area, 'ptap1')
top = ring.y2 + EDGE
right = ring.x2 + EDGE

# The dummies' shared strip is a drain on vdd, so each dummy is tied to vdd whole and drops out
# of LVS. Their bars face away from the neighbouring unit's bar.
left_dummy, right_dummy = row[0], row[-1]
gate_bar(block, left_dummy.gates, 'bottom', left_dummy.strips)
gate_bar(block, right_dummy.gates, 'top', right_dummy.strips)

bars_p = [gate_bar(block, m.gates, 'top') for m in row if m.role == 'A']
bars_n = [gate_bar(block, m.gates, 'bottom') for m in row if m.role == 'B']
track_p = gate_track(block, bars_p)
track_n = gate_track(block, bars_n, None, x_inn + 0.2)

# STRAPS
# The middle strip of each two-finger unit, the PCell's drain, carries the output, and the
# strips shared between units carry vdd. Each output strap lies next to its own gate track.
level_p, level_vdd, level_n = reversed(bus_levels(row, 3))
strap_p = strap(block, sum((m.drains() for m in row if m.role == 'A'), []), level_p)
strap_n = strap(block, sum((m.drains() for m in row if m.role == 'B'), []), level_n)
outputs = {s.cx for m in active(row) for s in m.drains()}
shared = {s.cx: s for m in row for s in m.strips if s.cx not in outputs}
strap(block, list(shared.values()), level_vdd, 0.0)
block.box('m2', 0.0, 0.0, SUPPLY_WIDTH, top)

# OUTPUTS
# Each output runs in Metal3 from its strap down over its sink's upper head to the bottom edge.
for sink, source_strap in ((sink_p, strap_p), (sink_n, strap_n)):
    head_low, head_high = sink.heads
    block.via(head_high.cx, head_high.cy, 'm1', 'm3', 2.0, 0.19)
    block.via(head_high.cx, source_strap.cy, 'm2', 'm3')
    block.box('m1', head_low.x1, ring.y1 + TIE_WIDTH - 0.1, head_low.x2, head_low.cy)
    block.vline('m3', head_high.cx, 0.0, source_strap.cy + 0.2, LINE)

# INPUTS
x_inp = snap(track_p.x1 + 0.3)
block.via(x_inp, track_p.cy, 'm2', 'm3')
block.vline('m3', x_inp, track_p.cy - 0.2, top, LINE)
block.via(x_inn, track_n.cy, 'm2', 'm3')
block.vline('m3', x_inn, track_n.cy - 0.2, top, LINE)

# PORTS
block.label('inp', 'm3', x_inp, top - 0.3)
block.label('inn', 'm3', x_inn, top - 0.3)
block.label('outp', 'm3', sink_p.heads[1].cx, 0.3)
block.label('outn', 'm3', sink_n.heads[1].cx, 0.3)
block.label('vdd', 'm2', SUPPLY_WIDTH / 2, top - 0.5)
block.label('vss', 'm1', ring.cx, ring.y1 + TIE_WIDTH / 2)
block.outline = Box(0.0, 0.0, right, top)

# PCell variants left over from measuring
for cell in LAYOUT.top_cells():
    if cell.name != 'vs_buffer':
        LAYOUT.prune_cell(cell.cell_index(), -1)
LAYOUT.write(out)
