import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

# BLOCK LAYOUTS
# Each block is read from its own GDS and copied in, so that the PCell variants of different
# blocks keep cells of their own.
FOLDER = os.path.dirname(out)
TEXT_LAYERS = {(8, 25): 'm1', (10, 25): 'm2', (30, 25): 'm3', (50, 25): 'm4', (67, 25): 'm5'}


class Drawn:
    """A block placed by the offset of its own origin, with its outline and labelled ports."""

    def __init__(self, name, dx=0.0, dy=0.0):
        source = pya.Layout()
        source.read(os.path.join(FOLDER, name + '.gds'))
        top = source.cell(name)
        if top is None:
            raise RuntimeError('%s.gds has no cell %s' % (name, name))
        self.cell = LAYOUT.create_cell(name)
        self.cell.copy_tree(top)
        box = top.dbbox()
        self.own = Box(box.left, box.bottom, box.right, box.top)
        self.ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            metal = TEXT_LAYERS.get((info.layer, info.datatype))
            if metal is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.ports.setdefault(text.string, (metal, text.x, text.y))
        self.place(dx, dy)

    def place(self, dx, dy):
        self.dx, self.dy = snap(dx), snap(dy)
        self.outline = self.own.moved(self.dx, self.dy)

    def x(self, net):
        return snap(self.ports[net][1] + self.dx)

    def y(self, net):
        return snap(self.ports[net][2] + self.dy)

    def layer(self, net):
        return self.ports[net][0]

    def draw(self):
        TOP.insert(self.cell, self.dx, self.dy)


TOP = Block('vari_slope')
LINE = 0.5


def wire(layer, x1, y1, x2, y2, width=LINE):
    """A straight wire between two points on one axis, its ends covered."""
    if x1 == x2:
        TOP.vline(layer, x1, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)
    elif y1 == y2:
        TOP.hline(layer, min(x1, x2) - width / 2, max(x1, x2) + width / 2, y1, width)
    else:
        raise ValueError('wire from %g %g to %g %g is not straight' % (x1, y1, x2, y2))


def down(x, y, upper, lower):
    """A via stack between two metals, either way round."""
    if METALS.index(upper) < METALS.index(lower):
        upper, lower = lower, upper
    if upper != lower:
        TOP.via(x, y, lower, upper)


# PLACEMENT
# The core keeps its own coordinates. Below it a channel carries the bias lines, then the
# buffer and the bias block share a row, and the input stage sits at the bottom. The output
# pair drops straight from the core past the buffer to the input stage, and both pairs are
# mirror images about the axis between the core's output lines.
core = Drawn('vs_core')
buffer = Drawn('vs_buffer')
bias = Drawn('vs_bias')
stage = Drawn('vs_input')

AXIS = snap((core.x('outp') + core.x('outn')) / 2)
# The core's output lines run in Metal3 from y 61.7 up; Metal4 and Metal5 are free above them
# up to the gate lines at y 121.
Y_DROP = 64.0
CHANNEL = {'reach0': -2.0, 'reach1': -3.0, 'pd': -4.0, 'nbias': -5.0, 'nvdta': -6.0, 'vgin': -7.0, 'vrefo': -8.0,
           'vrefz': -9.0}
Y_TAP = -10.5
ROW_TOP = -12.5

buffer.place(AXIS - (buffer.ports['inp'][1] + buffer.ports['inn'][1]) / 2, ROW_TOP - buffer.own.y2)
bias.place(core.x('outn') + 6.0 - bias.own.x1, ROW_TOP - bias.own.y2)
Y_BIAS_PINS = [snap(bias.outline.y1 - 1.5 - i * 1.0) for i in range(6)]
Y_OUT = snap(Y_BIAS_PINS[-1] - 1.5)
Y_JOG = snap(Y_OUT - 1.7)
stage_top = snap(Y_JOG - 1.5)
stage.place(AXIS - (stage.ports['outp'][1] + stage.ports['outn'][1]) / 2, stage_top - stage.own.y2)
for block in (core, buffer, bias, stage):
    block.draw()

# OUTPUT PAIR
# Each side is one Metal5 line from the core's output line down to the jog above the input
# stage, with a tap across to the buffer under the channel.
for side, buffer_pin in (('outp', 'inp'), ('outn', 'inn')):
    x_core = core.x(side)
    down(x_core, Y_DROP, 'm3', 'm5')
    wire('m5', x_core, Y_DROP, x_core, Y_JOG)
    x_stage = stage.x(side)
    wire('m5', x_core, Y_JOG, x_stage, Y_JOG)
    down(x_stage, Y_JOG, 'm5', stage.layer(side))
    wire(stage.layer(side), x_stage, Y_JOG, x_stage, stage.y(side))
    x_buffer = buffer.x(buffer_pin)
    wire('m5', x_core, Y_TAP, x_buffer, Y_TAP)
    down(x_buffer, Y_TAP, 'm5', buffer.layer(buffer_pin))
    wire(buffer.layer(buffer_pin), x_buffer, Y_TAP, x_buffer, buffer.y(buffer_pin))

# Z AND COMMON-MODE JOINS
# The core's loop-break ports are joined here. zp and zn step down from their Metal3 buses in
# Metal4, cross the gate lines in Metal5 and land on zgp and zgn; the Metal5 supply rail at
# y 157.5 to 159.5 is passed in Metal4.
for x_join, bus, gate in ((103.0, 'zp', 'zgp'), (180.0, 'zn', 'zgn')):
    y_bus, y_gate = core.y(bus), core.y(gate)
    down(x_join, y_bus, 'm3', 'm4')
    wire('m4', x_join, y_bus, x_join, 140.0)
    down(x_join, 140.0, 'm4', 'm5')
    wire('m5', x_join, 140.0, x_join, y_gate)
    down(x_join, y_gate, 'm5', 'm4')
x_cmoa = core.x('cmoa')
down(x_cmoa, 29.0, 'm3', 'm5')
wire('m5', x_cmoa, 29.0, x_cmoa, core.y('cmo'))
down(x_cmoa, core.y('cmo'), 'm5', 'm4')
down(core.x('cmz'), 30.0, 'm3', 'm5')
wire('m5', core.x('cmz'), 30.0, core.x('cmza'), 30.0)
down(core.x('cmza'), 30.0, 'm5', 'm3')

# BIAS LINES
# Metal4 lines in the channel. The core's bias and mode inputs are reached by Metal5 drops, the
# bias block's pins and the input stage's by Metal3.
CORE_DROPS = {'nbias': AXIS, 'nvdta': core.x('nvdta'), 'vrefo': core.x('vrefo'), 'vrefz': core.x('vrefz'),
              'reach0': core.x('reach0'), 'reach1': core.x('reach1'), 'pd': core.x('pd')}
MODE_NETS = ('reach0', 'reach1', 'pd')
STAGE_NETS = ('vgin', 'nbias')
for net, y_line in CHANNEL.items():
    xs = [] if net in MODE_NETS else [bias.x(net)]
    if net in CORE_DROPS:
        x = CORE_DROPS[net]
        xs.append(x)
        down(x, y_line, 'm4', 'm5')
        y_pin = core.y(net)
        wire('m5', x, y_line, x, y_pin)
        down(x, y_pin, 'm5', core.layer(net))
    if net in STAGE_NETS:
        x = stage.x(net)
        xs.append(x)
        down(x, y_line, 'm4', 'm3')
        wire('m3', x, y_line, x, stage.y(net))
        down(x, stage.y(net), 'm3', stage.layer(net))
    if net not in MODE_NETS:
        x = bias.x(net)
        down(x, y_line, 'm4', bias.layer(net))
        wire(bias.layer(net), x, y_line, x, bias.y(net))
    wire('m4', min(xs), y_line, max(xs), y_line)

# SUPPLY RINGS
# vdd inside, vss outside, both in Metal5. Straps cross the vdd ring in TopMetal1.
RING = 4.0
RING_SPACE = 2.0
content = union([block.outline for block in (core, buffer, bias, stage)])
x_out_p = snap(stage.outline.x1 - 6.5)
content = content.union(Box(x_out_p - 1.0, content.y1, content.x2, content.y2))
vdd_inner = content.grown(3.0)
vdd_outer = vdd_inner.grown(RING)
vss_inner = vdd_outer.grown(RING_SPACE)
vss_outer = vss_inner.grown(RING)


def ring(inner, outer):
    TOP.box('m5', outer.x1, outer.y1, outer.x2, inner.y1)
    TOP.box('m5', outer.x1, inner.y2, outer.x2, outer.y2)
    TOP.box('m5', outer.x1, inner.y1, inner.x1, inner.y2)
    TOP.box('m5', inner.x2, inner.y1, outer.x2, inner.y2)


ring(vdd_inner, vdd_outer)
ring(vss_inner, vss_outer)
X_VDD_LEFT = snap((vdd_inner.x1 + vdd_outer.x1) / 2)
X_VDD_RIGHT = snap((vdd_inner.x2 + vdd_outer.x2) / 2)
X_VSS_LEFT = snap((vss_inner.x1 + vss_outer.x1) / 2)
X_VSS_RIGHT = snap((vss_inner.x2 + vss_outer.x2) / 2)
Y_VSS_BOTTOM = snap((vss_inner.y1 + vss_outer.y1) / 2)


def vss_bridge(x, y, x_ring=None, y_ring=None):
    """TopMetal1 from a Metal5 point across the vdd ring to the vss ring."""
    TOP.via(x, y, 'm5', 'tm1')
    if x_ring is not None:
        TOP.hline('tm1', min(x, x_ring) - 1.0, max(x, x_ring) + 1.0, y, 2.0)
        TOP.via(x_ring, y, 'm5', 'tm1')
    else:
        TOP.vline('tm1', x, min(y, y_ring) - 1.0, max(y, y_ring) + 1.0, 2.0)
        TOP.via(x, y_ring, 'm5', 'tm1')


# Core: the Metal5 vdd rail runs out to the right, the Metal5 vss line on the left is bridged.
TOP.hline('m5', 319.0, X_VDD_RIGHT, 158.5, 2.0)
for y in (60.0, 140.0):
    vss_bridge(-5.53, y, x_ring=X_VSS_LEFT)

# Buffer: vdd strip on its left edge, vss on its ring, both out to the left in TopMetal1.
y_buffer_vdd = snap(buffer.outline.cy)
TOP.via(buffer.outline.x1 + 0.5, y_buffer_vdd, 'm2', 'tm1')
TOP.hline('tm1', X_VDD_LEFT - 1.0, buffer.outline.x1 + 1.5, y_buffer_vdd, 2.0)
TOP.via(X_VDD_LEFT, y_buffer_vdd, 'm5', 'tm1')
y_buffer_vss = snap(buffer.outline.y1 + 1.0)
TOP.via(buffer.outline.x1 + 3.0, y_buffer_vss, 'm1', 'tm1')
TOP.hline('tm1', X_VSS_LEFT - 1.0, buffer.outline.x1 + 4.0, y_buffer_vss, 2.0)
TOP.via(X_VSS_LEFT, y_buffer_vss, 'm5', 'tm1')

# Bias: vdd from its top band to the right at the tap row, vss from its bottom band.
x_bias_supply = snap(bias.outline.x1 + 30.0)
TOP.via(x_bias_supply, bias.outline.y2 - 0.5, 'm1', 'm5')
wire('m5', x_bias_supply, bias.outline.y2 - 0.5, x_bias_supply, Y_TAP)
TOP.hline('m5', x_bias_supply - 0.25, X_VDD_RIGHT, Y_TAP, LINE)
# The strap runs under the block, clear of the TopMetal1 plates of its capacitor column.
y_bias_vss = snap(bias.outline.y1 + 0.5)
y_bias_strap = snap(bias.outline.y1 - 1.5)
TOP.via(x_bias_supply, y_bias_vss, 'm1', 'tm1')
TOP.vline('tm1', x_bias_supply, y_bias_strap - 1.0, y_bias_vss + 1.0, 2.0)
TOP.hline('tm1', x_bias_supply - 1.0, X_VSS_RIGHT + 1.0, y_bias_strap, 2.0)
TOP.via(X_VSS_RIGHT, y_bias_strap, 'm5', 'tm1')

# Input stage: its substrate ring down to the vss ring, mirrored about the centre line in the
# two gaps between its capacitors' TopMetal1 plates, 75 um in from each side.
y_stage_vss = snap(stage.outline.y1 + 0.5)
for x in (snap(stage.outline.x1 + 75.0), snap(stage.outline.x2 - 75.0)):
    TOP.via(x, y_stage_vss, 'm1', 'tm1')
    TOP.vline('tm1', x, Y_VSS_BOTTOM - 1.0, y_stage_vss + 1.0, 2.0)
    TOP.via(x, Y_VSS_BOTTOM, 'm5', 'tm1')

# PORTS
# Signal ports end on the macro's edge in Metal4, under the rings.
ports = []
for net in ('inp', 'inn'):
    x = stage.x(net)
    wire('m4', x, stage.y(net), x, vss_outer.y1 + 0.25)
    ports.append((net, x, vss_outer.y1 + 0.25))

# The buffer's outputs leave the row as a mirrored pair of equal length.
x_out = {'outp': x_out_p}
x_out['outn'] = snap(buffer.x('outn') + buffer.x('outp') - x_out_p)
for net in ('outp', 'outn'):
    x_pin = buffer.x(net)
    wire(buffer.layer(net), x_pin, buffer.y(net), x_pin, Y_OUT)
    down(x_pin, Y_OUT, buffer.layer(net), 'm4')
    wire('m4', x_pin, Y_OUT, x_out[net], Y_OUT)
    wire('m4', x_out[net], Y_OUT, x_out[net], vss_outer.y1 + 0.25)
    ports.append((net, x_out[net], vss_outer.y1 + 0.25))
if x_out['outn'] < stage.outline.x2 + 2.0:
    raise ValueError('the outn route runs into the input stage')

for net, y_line in zip(('ibias', 'trim3', 'trim2', 'trim1', 'trim0', 'pd'), Y_BIAS_PINS):
    x_pin = bias.x(net)
    wire(bias.layer(net), x_pin, bias.y(net), x_pin, y_line)
    down(x_pin, y_line, bias.layer(net), 'm4')
    wire('m4', x_pin, y_line, vss_outer.x2 - 0.25, y_line)
    ports.append((net, vss_outer.x2 - 0.25, y_line))

# The reach pins leave along the channel. pd's channel line drops in Metal3 beside the bias
# block onto the bias block's pd line, which carries the port.
for net in ('reach0', 'reach1'):
    wire('m4', core.x(net), CHANNEL[net], vss_outer.x2 - 0.25, CHANNEL[net])
    ports.append((net, vss_outer.x2 - 0.25, CHANNEL[net]))
x_pd = snap(bias.outline.x2 + 1.5)
y_pd = Y_BIAS_PINS[5]
wire('m4', core.x('pd'), CHANNEL['pd'], x_pd, CHANNEL['pd'])
down(x_pd, CHANNEL['pd'], 'm4', 'm3')
wire('m3', x_pd, CHANNEL['pd'], x_pd, y_pd)
down(x_pd, y_pd, 'm3', 'm4')

for net, x, y in ports:
    TOP.label(net, 'm4', x, y)
TOP.label('vdd', 'm5', X_VDD_RIGHT, snap(vdd_inner.cy))
TOP.label('vss', 'm5', X_VSS_RIGHT, snap(vss_inner.cy))

print('vari_slope outline %.2f x %.2f um' % (vss_outer.width, vss_outer.height))
LAYOUT.write(out)
