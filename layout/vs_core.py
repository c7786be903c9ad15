import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F401,F403

# DEVICE SIZES
# MOS entries give the kind, total width (um), length (um) and fingers as drawn. LVS compares
# the total width, so the finger count is a layout choice, but mirrors keep the finger width
# of the schematic, and interdigitated pairs need an even count.
MOS.update({
    # vs_vdta
    'XMF1': ('nmos', 32, 0.5, 4),
    'XMF2': ('nmos', 32, 0.5, 4),
    'XMFTP': ('nmos', 72, 1.0, 18),
    'XMFTN': ('nmos', 72, 1.0, 18),
    'XMS1': ('nmos', 64, 0.5, 8),
    'XMS2': ('nmos', 64, 0.5, 8),
    'XMSTP': ('nmos', 264, 1.0, 66),
    'XMSTN': ('nmos', 264, 1.0, 66),
    'XMRON': ('nmos', 7.8, 0.5, 2),
    'XMROV': ('nmos', 25.8, 1.0, 6),
    'XMROD': ('pmos', 10.5, 0.35, 3),
    'XMLOP': ('pmos', 112.2, 0.35, 17),
    'XMLON': ('pmos', 112.2, 0.35, 17),
    'XMCOP': ('pmos', 58.8, 0.35, 14),
    'XMCON': ('pmos', 58.8, 0.35, 14),
    'XMRZC': ('nmos', 10.6, 0.5, 2),
    'XMRZV': ('nmos', 24, 1.0, 6),
    'XMRZD': ('pmos', 161.95, 1.0, 41),
    'XMLZP': ('pmos', 360, 1.0, 90),
    'XMLZN': ('pmos', 360, 1.0, 90),
    'XMCZP': ('pmos', 84, 0.5, 14),
    'XMCZN': ('pmos', 84, 0.5, 14),
    'XMCCO': ('pmos', 160, 10.0, 8),
    'XMCZD': ('pmos', 102, 0.5, 17),
    'XMCZC': ('nmos', 10.6, 0.5, 2),
    'XMCZT': ('nmos', 24, 1.0, 6),
    'XPLO': ('pmos', 1, 0.13, 1),
    'XPLZ': ('pmos', 1, 0.13, 1),
    'XPCO': ('pmos', 1, 0.13, 1),
    'XPCZ': ('pmos', 1, 0.13, 1),
    # vs_core; the switches in fingers of 2.5 and 3 um, low enough for the resistor array
    'XSAP': ('pmos', 5, 0.13, 2),
    'XSAN': ('pmos', 5, 0.13, 2),
    'XSBP': ('pmos', 12, 0.13, 4),
    'XSBN': ('pmos', 12, 0.13, 4),
    'XIAN': ('nmos', 0.5, 0.13, 1),
    'XIAP': ('pmos', 1, 0.13, 1),
    'XIBN': ('nmos', 0.5, 0.13, 1),
    'XIBP': ('pmos', 1, 0.13, 1),
    'XIPN': ('nmos', 0.5, 0.13, 1),
    'XIPP': ('pmos', 1, 0.13, 1),
    'XPOP': ('nmos', 1, 0.13, 1),
    'XPON': ('nmos', 1, 0.13, 1),
    'XPZP': ('nmos', 1, 0.13, 1),
    'XPZN': ('nmos', 1, 0.13, 1),
    # vs_cmfb
    'XM1': ('nmos', 4, 2.0, 1),
    'XM2': ('nmos', 4, 2.0, 1),
    'XM3': ('nmos', 4, 2.0, 1),
    'XM4': ('nmos', 4, 2.0, 1),
    'XMT1': ('nmos', 2, 0.5, 1),
    'XMT2': ('nmos', 2, 0.5, 1),
    'XMD1': ('pmos', 15, 0.5, 5),
    'XMD2': ('pmos', 15, 0.5, 5),
    # vs_cmfbz
    'ZM1': ('nmos', 16, 1.0, 4),
    'ZM2': ('nmos', 16, 1.0, 4),
    'ZM3': ('nmos', 16, 1.0, 4),
    'ZM4': ('nmos', 16, 1.0, 4),
    'ZMT1': ('nmos', 24, 1.0, 6),
    'ZMT2': ('nmos', 24, 1.0, 6),
    'ZMD1': ('pmos', 102, 0.5, 17),
    'ZMD2': ('pmos', 102, 0.5, 17),
})

# rppd width and length (um)
RES.update({
    # vs_vdta
    'XRF': (2, 6.5),
    'XRS': (4, 7),
    'XRCO': (2, 2.8),
    'XRCZ': (1, 6),
    # vs_cmfb and vs_cmfbz
    'XRDEG': (1, 5.5),
    'ZRDEG': (1, 2.75),
    # vs_core
    'XRLP': (1, 8.4),
    'XRLN': (1, 8.4),
    'XRZP': (1, 17),
    'XRZN': (1, 17),
    'XRAP': (1, 24.18),
    'XRAN': (1, 24.18),
    'XRBP': (1, 9.02),
    'XRBN': (1, 9.02),
})

# LADDER SIZES
# The ladder is drawn from the generator's cell, so a regenerated ladder is drawn as written,
# with its chain order and the side of every bottom plate.
LADDER_CELL = 'cells/vs_ladder.spice'
LADDER_PORTS = {'a': 'zp', 'b': 'zn'}


def um(text):
    if not text.endswith('u'):
        raise ValueError('%s: size %s is not in um' % (LADDER_CELL, text))
    return float(text[:-1])


def read_ladder(path=LADDER_CELL):
    """rppd bars with their nodes in chain order from zp to zn, each section's unit count with
    its top-plate and bottom-plate nets, in section order, and the unit side (um)."""
    bars, sections, sides = {}, {}, set()
    with open(path) as handle:
        for line in handle:
            fields = line.split(';')[0].split()
            if not fields or not fields[0].startswith('X'):
                continue
            sizes = dict(field.split('=', 1) for field in fields if '=' in field)
            nets = tuple(LADDER_PORTS.get(node, node) for node in fields[1:3])
            if 'rppd' in fields:
                bars[fields[0]] = nets + (um(sizes['w']), um(sizes['l']))
            elif 'cap_cmim' in fields:
                number = int(fields[0][2:].split('_')[0])
                count, plates = sections.get(number, (0, nets))
                if plates != nets:
                    raise ValueError('%s: %s faces the other way from its section' % (path, fields[0]))
                sections[number] = (count + 1, nets)
                if sizes['w'] != sizes['l']:
                    raise ValueError('%s: %s is not square' % (path, fields[0]))
                sides.add(um(sizes['w']))
    if len(sides) != 1 or sorted(sections) != list(range(1, len(sections) + 1)):
        raise ValueError('%s: expected equal square units in numbered sections' % path)

    # bars in chain order, each with the node it shares with the previous bar first
    chain, node, remaining = [], 'zp', dict(bars)
    while node != 'zn':
        found = [name for name, (first, second, _, _) in remaining.items() if node in (first, second)]
        if len(found) != 1:
            raise ValueError('%s: the bars do not form one chain from a to b at %s' % (path, node))
        first, second, _, _ = remaining.pop(found[0])
        following = second if first == node else first
        chain.append((found[0], node, following))
        node = following
    if remaining:
        raise ValueError('%s: bars %s are off the chain' % (path, sorted(remaining)))
    return ({name: bar[2:] for name, bar in bars.items()}, chain,
            [sections[k] for k in sorted(sections)], sides.pop())


LADDER_RES, LADDER_CHAIN, LADDER_SECTIONS, CAP_SIDE = read_ladder()
SECTIONS = [count for count, _ in LADDER_SECTIONS]
LADDER_NODES = sorted({net for _, plates in LADDER_SECTIONS for net in plates} | {'zp', 'zn'})
RES.update(LADDER_RES)


# SINGLE GATES
# The mode inverters and the power-down pulls have one gate of 0.13 um, too short for a gate
# bar, so each gate ends in a poly pad with one contact (draw.gate_pad).


def strip_via(block, strip, y):
    """Via1 on a source or drain strip at height y."""
    block.box('m1', strip.cx - 0.13, y - 0.2, strip.cx + 0.13, y + 0.2)
    block.box('v1', strip.cx - 0.095, y - 0.095, strip.cx + 0.095, y + 0.095)


def strip_jog(block, strip, y_from, x_to, y_to):
    """Metal1 from a strip sideways at height y_from to x_to, then along x_to to height y_to."""
    block.box('m1', min(strip.x1, x_to - 0.15), y_from - 0.15, max(strip.x2, x_to + 0.15), y_from + 0.15)
    block.box('m1', x_to - 0.15, min(y_from, y_to) - 0.15, x_to + 0.15, max(y_from, y_to) + 0.15)


def single(block, name, x, y_centre):
    """One finger with its active area centred at height y_centre, left edge at x."""
    return Mos(block, name, x, y_centre - MOS[name][1] / 2)


# OUTPUT STAGE
def build_out():
    """gmS and gmF quads with their tails and degeneration in a substrate ring, the output
    loads above them in a well ring, and the rppd array on top. Left column lines carry the
    p side, right the n side."""
    block = Block('vs_core_out')
    s_units = [dummy('XMS1')] + split('A', 'XMS1', 2)[:1] + split('B', 'XMS2', 2) + \
        split('A', 'XMS1', 2)[:1] + [dummy('XMS1')]
    f_units = [dummy('XMF1')] + split('A', 'XMF1', 2)[:1] + split('B', 'XMF2', 2) + \
        split('A', 'XMF1', 2)[:1] + [dummy('XMF1')]
    # tails split over facing pairs of rows
    tail_count, t_units = fewest_rows(
        lambda count: [split('P', 'XMSTP', count)[0], split('P', 'XMFTP', count)[0],
                       split('N', 'XMFTN', count)[0], split('N', 'XMSTN', count)[0]],
        (2, 4, 6, 8), 60.0)
    load_units = interdigitated('XMCOP', 'XMCON', 2) + interdigitated('XMLOP', 'XMLON', 2)

    inner = max([row_width(r) for r in (s_units, f_units, t_units)] +
                [row_width(r, None) for r in load_units] +
                [res_length(name) for name in ('XRS', 'XRF')])
    left_nets = ['outp', 'sfp', 'ssp', 'zp', 'zgp']
    right_nets = ['outn', 'sfn', 'ssn', 'zn', 'zgn', 'ploadout']
    area_x1, rows_x1, rows_x2, area_x2, lines, centre = columns(block, inner, left_nets, right_nets)

    # SUBSTRATE PART, BOTTOM UP
    y = TIE_WIDTH + TIE_SPACE
    for name, left, right in (('XRS', 'ssp', 'ssn'), ('XRF', 'sfp', 'sfn')):
        bar = Res(block, name, centre - res_length(name) / 2, y, 1)
        for head, net in zip(bar.heads, (left, right)):
            block.via(head.cx, head.cy, 'm1', 'm2', 0.19, head.height - 0.2)
            lines.connect(net, block.hline('m2', head.cx - 0.2, head.cx + 0.2, head.cy, 0.4))
        y = bar.outline.y2 + 1.2
    y += BAR_ZONE
    tail_rows = []
    tie_rows = []
    for index in range(tail_count):
        tail_rows.append(place_row(block, t_units, centre - row_width(t_units) / 2, y))
        y = tail_rows[-1][0].active.y2 + ROW_GAP
        if index % 2:
            # a tie row after each facing pair
            tie_rows.append(tail_rows[-1][0].active.y2 + 0.8)
            y = tie_rows[-1] + TIE_WIDTH + 0.8 + BAR_ZONE
    gmf = place_row(block, f_units, centre - row_width(f_units) / 2, y)
    y = gmf[0].active.y2 + ROW_GAP + 0.2
    gms = place_row(block, s_units, centre - row_width(s_units) / 2, y)
    sub_area = Box(area_x1, TIE_WIDTH, area_x2, gms[0].active.y2 + BAR_ZONE + TIE_SPACE)
    sub_ring = tie_ring(block, sub_area, 'ptap1', rows=tie_rows)

    # QUADS
    # A gates on top, B gates below, dummies tied on top to the ring
    for row, nets in ((gms, dict(gate_a='zgp', gate_b='zgn', drain_a='outn', source_a='ssp',
                                 source_b='ssn', drain_b='outp')),
                      (gmf, dict(gate_a='outp', gate_b='outn', drain_a='zp', source_a='sfp',
                                 source_b='sfn', drain_b='zn'))):
        tie_dummies_to_ring(block, row, 'top', sub_area)
        bars_a = [gate_bar(block, m.gates, 'top') for m in row if m.role == 'A']
        bars_b = [gate_bar(block, m.gates, 'bottom') for m in row if m.role == 'B']
        lines.connect(nets['gate_a'], gate_track(block, bars_a))
        lines.connect(nets['gate_b'], gate_track(block, bars_b))
        levels = bus_levels(row, 4)
        for level, role, pick in zip(levels, 'AABB', ('drain', 'source', 'source', 'drain')):
            strips = []
            for m in row:
                if m.role == role:
                    strips += m.drains() if pick == 'drain' else m.sources()
            lines.connect(nets[pick + '_' + role.lower()], strap(block, strips, level))

    # POWER-DOWN PULL-DOWNS
    # Beside the quads, the p side mirrored on the n side at the same heights: the drain at the
    # height of the zn or outp strap, on that strap or on a stub to its own column line, the
    # source up to the dummies' ties, the gate pad on top and taken up to the pd line in Metal4.
    y_z = bus_levels(gmf, 4)[3]
    y_out = bus_levels(gms, 4)[3]
    x_left = rows_x1 + 1.0
    pd_gates = []
    for y_pull, y_tie, names, nets in ((y_z, gmf[0].active.y2 + 0.46, ('XPZP', 'XPZN'), ('zp', 'zn')),
                                       (y_out, gms[0].active.y2 + 0.46, ('XPOP', 'XPON'), ('outp', 'outn'))):
        left = single(block, names[0], x_left, y_pull)
        right = single(block, names[1], 2 * centre - x_left - left.active.width, y_pull)
        for mos, net, drain, source, inward in ((left, nets[0], left.strips[0], left.strips[1], 1),
                                                 (right, nets[1], right.strips[1], right.strips[0], -1)):
            strip_via(block, drain, y_pull)
            lines.connect(net, block.hline('m2', drain.cx - 0.25, drain.cx + 0.25, y_pull, LINE))
            strip_jog(block, source, mos.active.y2 - 0.15, source.cx + inward * 0.7, y_tie)
            pad = gate_pad(block, mos.gates[0], 'top')
            block.via(pad.cx, pad.cy, 'm1', 'm4')
            pd_gates.append((pad.cx, pad.cy))

    # TAILS
    # rows in pairs with their gate bars facing under one nvdta track, the tracks joined
    # just outside the ring
    x_join = sub_ring.x2 + 0.5
    tracks = []
    for lower, upper in zip(tail_rows[0::2], tail_rows[1::2]):
        bars = [gate_bar(block, m.gates, 'top') for m in lower]
        bars_upper = [gate_bar(block, m.gates, 'bottom') for m in upper]
        for bar in bars + bars_upper:
            bar_vias(block, bar, bar.x1 + 0.2, bar.x2 - 0.2)
        tracks.append(block.box('m2', bars[0].x1, bars[0].y1, x_join + LINE / 2,
                                bars_upper[0].y2))
    if len(tracks) > 1:
        block.vline('m2', x_join, tracks[0].cy, tracks[-1].cy, LINE)
    block.pin('nvdta', 'm2', tracks[0])
    for row in tail_rows:
        levels = bus_levels(row, 3)
        for mos, net, level in zip(row, ('ssp', 'sfp', 'sfn', 'ssn'), (0, 1, 1, 0)):
            lines.connect(net, strap(block, mos.drains(), levels[level]))
        to_ring(block, strap(block, sum((m.sources() for m in row), []), levels[2]), sub_area)

    # WELL PART, BOTTOM UP
    # rows 1 and 2 share the cmo track between them, rows 3 and 4 the ploadout track
    well_y1 = sub_ring.y2 + 2.5 + TIE_WIDTH
    y = well_y1 + TIE_SPACE + 0.8
    loads = []
    for index, units in enumerate(load_units):
        row = place_row(block, units, centre - row_width(units, None) / 2, y, None)
        loads.append(row)
        y = row[0].active.y2 + ROW_GAP
        if index == 1:
            well_tie_y = y
            y += TIE_WIDTH + ROW_GAP
    rod_width = row_width([unit('R', 'XMROD')])
    rod = Mos(block, 'XMROD', centre - rod_width / 2, loads[3][0].active.y2 + 2.0)
    well_area = Box(area_x1, well_y1, area_x2, rod.active.y2 + TIE_SPACE + 0.8)
    well_ring = tie_ring(block, well_area, 'ntap1', rows=[well_tie_y])

    for pair, net, exit_x in ((loads[0:2], 'cmo', well_ring.x1 - 0.5),
                              (loads[2:4], 'ploadout', well_ring.x2 + 0.5)):
        track = load_pair(block, pair, well_area, lines, 'outp', 'outn', exit_x)
        block.pin(net, 'm2', track)
    lines.connect('ploadout', track, track.cy)

    # XMROD DIODE
    levels = bus_levels([rod], 2)
    lines.connect('ploadout', gate_track(block, [gate_bar(block, rod.gates, 'bottom')]))
    lines.connect('ploadout', strap(block, rod.drains(), levels[0]))
    to_ring(block, strap(block, rod.sources(), levels[1]), well_area)

    # PLOADOUT PULL-UP
    # Under the ploadout track right of the loads, the source up to the upper row's vdd strap,
    # the gate pad brought down between the track and the lower row's outn strap
    pull = single(block, 'XPLO', rows_x2 - 4.0, track.cy)
    strip_via(block, pull.strips[0], track.cy)
    y_vdd = bus_levels(loads[3], 3)[1]
    block.box('m1', pull.strips[1].x1, pull.active.y2 - 0.1, pull.strips[1].x2, y_vdd)
    strip_via(block, pull.strips[1], y_vdd)
    y_gate = snap((bus_levels(loads[2], 3)[2] + LINE / 2 + track.y1) / 2)
    pad = gate_pad(block, pull.gates[0], 'bottom', stretch=pull.active.y1 - 0.46 - y_gate)
    block.via(pad.cx, y_gate, 'm1', 'm4')
    pdb_gates = [(pad.cx, y_gate)]

    # RESISTOR ARRAY
    # The sense pairs sit side by side with their midpoints between them, under the ladder's
    # bars, which are turned so that consecutive bars meet on one side.
    # Nodes alternate between the two columns along the chain, zn on the right like XRZN.
    if len(LADDER_CHAIN) % 2 == 0:
        raise ValueError('%s: an even number of bars would end the chain on the left' % LADDER_CELL)
    chain = [(name, start, end) if index % 2 == 0 else (name, end, start)
             for index, (name, start, end) in enumerate(LADDER_CHAIN)]
    path = ['zp'] + [end for _, _, end in LADDER_CHAIN]
    half = max(res_length(name) for name, _, _ in chain) / 2
    side_left = path[0::2]
    side_right = ['zn'] + path[1:-1:2]
    side_xs = dict(zip(side_left, column_x(centre - half - 0.8, len(side_left), 'left')))
    side_xs.update(zip(side_right, column_x(centre + half + 0.8, len(side_right), 'right')))
    side = Lines(block, side_xs)

    def head_via(head):
        block.via(head.cx, head.cy, 'm1', 'm2', 0.19, head.height - 0.2)

    y = well_ring.y2 + 2.0
    exits = {}
    for left_name, right_name, left_net, middle, right_net in (
            ('XRLP', 'XRLN', 'outp', 'outmid', 'outn'), ('XRZP', 'XRZN', 'zp', 'zmid', 'zn')):
        # outer heads right on the column lines
        head_left = res_geometry(left_name, 1)[2][0][0]
        head_right = res_geometry(right_name, 1)[2][1][0]
        bar_left = Res(block, left_name, lines.xs[left_net] - head_left, y, 1)
        bar_right = Res(block, right_name, lines.xs[right_net] - head_right, y, 1)
        for head in bar_left.heads + bar_right.heads:
            head_via(head)
        outer_left, inner_left = bar_left.heads
        inner_right, outer_right = bar_right.heads
        block.via(outer_left.cx, outer_left.cy, 'm2', 'm3')
        block.via(outer_right.cx, outer_right.cy, 'm2', 'm3')
        lines.reach(left_net, outer_left.cy)
        lines.reach(right_net, outer_right.cy)
        if left_net == 'outp':
            block.pin('outp', 'm3', Box(lines.xs['outp'] - 0.2, outer_left.cy - 1.0,
                                        lines.xs['outp'] + 0.2, outer_left.cy))
            block.pin('outn', 'm3', Box(lines.xs['outn'] - 0.2, outer_right.cy - 1.0,
                                        lines.xs['outn'] + 0.2, outer_right.cy))
        bridge = block.hline('m2', inner_left.cx - 0.2, inner_right.cx + 0.2, inner_left.cy, 0.4)
        block.via(bridge.cx, bridge.cy, 'm2', 'm4')
        exits[middle] = bridge
        if left_net == 'zp':
            side.connect('zp', block.hline('m2', side_xs['zp'], outer_left.cx, outer_left.cy, 0.4))
            side.connect('zn', block.hline('m2', outer_right.cx, side_xs['zn'], outer_right.cy, 0.4))
        y = max(bar_left.outline.y2, bar_right.outline.y2) + 0.8

    # REACH SEGMENTS
    # Two rows above R_z, mirrored about the centre. XRA starts on the side line of zp or zn
    # and XRB on the column line, so both end a little short of the centre, where their
    # switches share a well island. The switches' sources meet on one zmid strap, dropped to
    # the R_z bridge below, so rap and rbp stay a few um long.
    inner = {}
    pitch = res_geometry('XRAP', 1)[1] + 0.8
    for names, y_bar, left_line, right_line in ((('XRAP', 'XRAN'), y, side, side),
                                                (('XRBP', 'XRBN'), y + pitch, lines, lines)):
        bar_left = Res(block, names[0], left_line.xs['zp'] - res_geometry(names[0], 1)[2][0][0], y_bar, 1)
        bar_right = Res(block, names[1], right_line.xs['zn'] - res_geometry(names[1], 1)[2][1][0], y_bar, 1)
        for head in bar_left.heads + bar_right.heads:
            head_via(head)
        outer_left, inner[names[0]] = bar_left.heads
        inner[names[1]], outer_right = bar_right.heads
        for head, line, net in ((outer_left, left_line, 'zp'), (outer_right, right_line, 'zn')):
            block.via(head.cx, head.cy, 'm2', 'm3')
            line.reach(net, head.cy)
        band_top = bar_left.outline.y2
    y_rap, y_rbp = inner['XRAP'].cy, inner['XRBP'].cy

    # SWITCHES
    # XSB outside XSA on each side. rap crosses XSB's strips to XSA, below the zmid and rbp
    # straps.
    y_switch = y_rap - 0.4
    sb_left = Mos(block, 'XSBP', inner['XRAP'].cx + 1.6, y_switch)
    sa_left = Mos(block, 'XSAP', sb_left.active.x2 + UNIT_GAP, y_switch)
    sa_right = Mos(block, 'XSAN', 2 * centre - sa_left.active.x2, y_switch)
    sb_right = Mos(block, 'XSBN', 2 * centre - sb_left.active.x2, y_switch)
    for mos, head, x_end in ((sa_left, inner['XRAP'], 'x1'), (sa_right, inner['XRAN'], 'x2'),
                             (sb_left, inner['XRBP'], 'x1'), (sb_right, inner['XRBN'], 'x2')):
        strap(block, mos.drains(), head.cy, **{x_end: head.cx})
    y_mid = snap((y_rap + y_rbp) / 2)
    strap(block, sum((m.sources() for m in (sb_left, sa_left, sa_right, sb_right)), []), y_mid)
    block.via(exits['zmid'].cx, y_mid, 'm2', 'm3')
    block.vline('m3', exits['zmid'].cx, exits['zmid'].cy, y_mid, LINE)
    for names, side_name, net in ((('XSAP', 'XSAN'), 'bottom', 'swa'), (('XSBP', 'XSBN'), 'top', 'swb')):
        pair = [m for m in (sa_left, sa_right, sb_left, sb_right) if m.name in names]
        track = gate_track(block, [gate_bar(block, m.gates, side_name) for m in pair])
        pads = block.via(track.x1 + 0.2, track.cy, 'm2', 'm4')
        block.pin(net, 'm4', pads['m4'])

    # ISLAND WELL
    # One ntap across the centre, fed from the well ring below by two Metal3 lines either side
    # of the zmid drop
    x_vdd = [snap(centre - 1.6), snap(centre + 1.6)]
    tap_width = x_vdd[1] - x_vdd[0] + 1.0
    block.insert(pcell('ntap1', w=size(tap_width), l=size(1.0)), centre - tap_width / 2, y_switch)
    for x in x_vdd:
        block.via(x, y_switch + 0.5, 'm1', 'm3')
        block.via(x, well_ring.y2 - 0.5, 'm1', 'm3')
        block.vline('m3', x, well_ring.y2 - 0.5, y_switch + 0.5, LINE)
    island = Box(sb_left.active.x1 - 0.4, y_switch - 0.4, sb_right.active.x2 + 0.4,
                 max(m.active.y2 for m in (sa_left, sb_left)) + 0.4)
    block.box('nwell', island.x1, island.y1, island.x2, island.y2)
    y = max(band_top, island.y2) + 0.8

    # LADDER BARS
    for name, left_net, right_net in chain:
        bar = Res(block, name, centre - res_length(name) / 2, y, 1)
        for head, net in zip(bar.heads, (left_net, right_net)):
            head_via(head)
            x_line = side_xs[net]
            side.connect(net, block.hline('m2', min(x_line, head.cx), max(x_line, head.cx),
                                          head.cy, 0.4))
        y = bar.outline.y2 + 0.8
    array_top = y + 1.0

    # EXITS
    edge_left = min(well_ring.x1, min(side_xs.values()) - 2.0)
    edge_right = max(well_ring.x2, max(side_xs.values()) + 2.0)
    for net in LADDER_NODES:
        side.reach(net, array_top - 0.2)
        block.pin(net, 'm3', Box(side_xs[net] - LINE / 2, array_top - 1.0,
                                 side_xs[net] + LINE / 2, array_top))
    for net, x_edge in (('zgp', edge_left), ('zgn', edge_right)):
        y_exit = well_ring.y2 + 1.0
        lines.reach(net, y_exit)
        block.via(lines.xs[net], y_exit, 'm3', 'm4')
        block.pin(net, 'm4', block.hline('m4', min(x_edge, lines.xs[net]), max(x_edge, lines.xs[net]),
                                         y_exit, LINE))
    block.pin('outmid', 'm4', block.hline('m4', edge_left, edge_right, exits['outmid'].cy, LINE))
    block.pin('zmid', 'm4', block.hline('m4', exits['zmid'].cx, edge_right, exits['zmid'].cy, LINE))

    # POWER-DOWN LINES
    # Metal4 over the top tie row of the tails for pd and over the well's tie row for pdb, where
    # they pass over no signal strap
    for net, y_line, gates, x_end in (('pd', tie_rows[-1] + TIE_WIDTH / 2, pd_gates, None),
                                      ('pdb', well_tie_y + TIE_WIDTH / 2, pdb_gates, edge_right)):
        x_end = max(x for x, _ in gates) + LINE / 2 if x_end is None else x_end
        block.pin(net, 'm4', block.hline('m4', edge_left, x_end, y_line, LINE))
        for x, y_gate in gates:
            block.vline('m4', x, min(y_line, y_gate) - LINE / 2, max(y_line, y_gate) + LINE / 2, LINE)
    lines.draw()
    side.draw()
    supply_pins(block, well_ring, sub_ring)
    block.outline = Box(edge_left, 0, edge_right, array_top)
    return block


# Z LOADS AND REPLICAS
def build_z():
    """Replica and cmz sinks with XRCZ in a substrate ring under the Z loads in a well ring.
    Left column lines carry the p side and ploadz, right column lines the n side and cmz."""
    block = Block('vs_core_z')
    tail_units = [unit('T', 'XMRON'), unit('T', 'XMROV'), unit('T', 'XMRZV'), unit('T', 'XMCZT')]
    cascode_units = [unit('C', 'XMRZC'), unit('C', 'XMCZC')]
    rzd_count, rzd_units = fewest_rows(lambda count: split('D', 'XMRZD', count)[:1],
                                       (1, 2, 3, 4, 5, 6), 70.0)
    diode_units = rzd_units + [unit('D', 'XMCZD')]
    cz_units = interdigitated('XMCZP', 'XMCZN', 1)
    lz_units = interdigitated('XMLZP', 'XMLZN', 8)

    inner = max([row_width(r) for r in (tail_units, cascode_units, diode_units)] +
                [row_width(r, None) for r in cz_units + lz_units])
    left_nets = ['zp', 'ploadz', 'srz']
    right_nets = ['zn', 'cmz', 'dz', 'scz']
    area_x1, rows_x1, rows_x2, area_x2, lines, centre = columns(block, inner, left_nets, right_nets)
    edge_left = area_x1 - TIE_WIDTH - 0.5
    edge_right = area_x2 + TIE_WIDTH + 0.5

    # SUBSTRATE PART
    # XRCZ stands upright at the right end of the rows, so its two heads reach the column at
    # different heights. It goes as low as its heads clear every Metal2 run to the column.
    y = TIE_WIDTH + TIE_SPACE + BAR_ZONE
    tails = place_row(block, tail_units, centre - row_width(tail_units) / 2, y)
    y = tails[0].active.y2 + ROW_GAP
    cascodes = place_row(block, cascode_units, centre - row_width(cascode_units) / 2, y)
    runs = bus_levels(tails, 3) + bus_levels(cascodes, 2) + [tails[0].active.y1 - 0.46]
    heads = [head_y for _, head_y in res_geometry('XRCZ')[2]]
    y = TIE_WIDTH + TIE_SPACE
    while any(abs(y + head_y - run) < 0.9 for head_y in heads for run in runs):
        y += GRID * 10
    bar = Res(block, 'XRCZ', rows_x2 - res_geometry('XRCZ')[0], y)
    if bar.outline.x1 < max(m.active.x2 for m in tails + cascodes) + 1.0:
        raise ValueError('XRCZ meets the replica rows')
    for head, net in zip(bar.heads, ('cmz', 'dz')):
        block.via(head.cx, head.cy, 'm1', 'm2', head.width - 0.2, 0.19)
        lines.connect(net, block.hline('m2', head.cx - 0.2, head.cx + 0.2, head.cy, 0.4))
    sub_area = Box(area_x1, TIE_WIDTH, area_x2,
                   max(cascodes[0].active.y2 + BAR_ZONE, bar.outline.y2) + TIE_SPACE)
    sub_ring = tie_ring(block, sub_area, 'ptap1')

    ron, rov, rzv, czt = tails
    nbias = gate_track(block, [gate_bar(block, ron.gates, 'bottom')], edge_left)
    nvdta = gate_track(block, [gate_bar(block, m.gates, 'bottom') for m in (rov, rzv, czt)],
                       None, edge_right)
    block.pin('nbias', 'm2', nbias)
    block.pin('nvdta', 'm2', nvdta)
    levels = bus_levels(tails, 3)
    ploadout = strap(block, ron.drains() + rov.drains(), levels[0], edge_left)
    block.pin('ploadout', 'm2', ploadout)
    lines.connect('srz', strap(block, rzv.drains(), levels[1]))
    lines.connect('scz', strap(block, czt.drains(), levels[1]))
    to_ring(block, strap(block, sum((m.sources() for m in tails), []), levels[2]), sub_area)

    rzc, czc = cascodes
    outmid = gate_track(block, [gate_bar(block, m.gates, 'top') for m in cascodes], edge_left)
    block.pin('outmid', 'm2', outmid)
    levels = bus_levels(cascodes, 2)
    lines.connect('ploadz', strap(block, rzc.drains(), levels[0]))
    lines.connect('cmz', strap(block, czc.drains(), levels[0]))
    lines.connect('srz', strap(block, rzc.sources(), levels[1]))
    lines.connect('scz', strap(block, czc.sources(), levels[1]))

    # WELL PART
    # diodes, then the cmz pair, then the ploadz pairs with a tie row before each
    well_y1 = sub_ring.y2 + 2.5 + TIE_WIDTH
    y = well_y1 + TIE_SPACE + BAR_ZONE
    diodes = place_row(block, diode_units, centre - inner / 2, y,
                       inner - row_width(diode_units) + UNIT_GAP)
    rzd_rows = [diodes[0]]
    y = max(m.active.y2 for m in diodes) + ROW_GAP
    for _ in range(rzd_count - 1):
        rzd_rows.append(place_row(block, diode_units[:1], centre - inner / 2, y)[0])
        y = rzd_rows[-1].active.y2 + ROW_GAP
    y += 0.6
    cz = place_row(block, cz_units[0], centre - row_width(cz_units[0], None) / 2, y, None)
    y = cz[0].active.y2 + BAR_ZONE + 0.8
    tie_rows = []
    pairs = []
    for index in range(0, len(lz_units), 2):
        tie_rows.append(y)
        y += TIE_WIDTH + 0.8 + BAR_ZONE
        pair = []
        for units in lz_units[index:index + 2]:
            row = place_row(block, units, centre - row_width(units, None) / 2, y, None)
            pair.append(row)
            y = row[0].active.y2 + ROW_GAP
        pairs.append(pair)
        y += BAR_ZONE + 0.8 - ROW_GAP
    well_area = Box(area_x1, well_y1, area_x2, y - 0.8 + TIE_SPACE)
    well_ring = tie_ring(block, well_area, 'ntap1', rows=tie_rows)

    rzd, czd = diodes
    shorter = min(diodes, key=lambda m: m.active.height)
    for half in rzd_rows:
        # buses of the lower row inside the shorter device, so within both
        levels = bus_levels([shorter if half is rzd else half], 2)
        lines.connect('ploadz', gate_track(block, [gate_bar(block, half.gates, 'bottom')]))
        lines.connect('ploadz', strap(block, half.drains(), levels[0]))
        to_ring(block, strap(block, half.sources(), levels[1]), well_area, ('left',))
    levels = bus_levels([shorter], 2)
    lines.connect('cmz', gate_track(block, [gate_bar(block, czd.gates, 'bottom')]))
    lines.connect('dz', strap(block, czd.drains(), levels[0]))
    to_ring(block, strap(block, czd.sources(), levels[1]), well_area, ('right',))

    tie_dummies_to_ring(block, cz, 'bottom', well_area)
    bar = gate_bar(block, sum((m.gates for m in active(cz)), []), 'top')
    lines.connect('cmz', gate_track(block, [bar]))
    levels = bus_levels(cz, 3)
    lines.connect('zp', strap(block, sum((m.drains() for m in cz if m.role == 'A'), []), levels[0]))
    to_ring(block, strap(block, sum((m.sources() for m in cz), []), levels[1]), well_area)
    lines.connect('zn', strap(block, sum((m.drains() for m in cz if m.role == 'B'), []), levels[2]))

    for pair in pairs:
        track = load_pair(block, pair, well_area, lines, 'zp', 'zn')
        lines.connect('ploadz', track, track.cy)

    # POWER-DOWN PULL-UPS
    # Between the diodes and the cmz pair, below the lowest strap of zp and zn, so neither the
    # pulls nor pdb meet a Z line. Each drain reaches its own column line on a stub, each
    # source goes up to the cmz pair's dummy ties, and pdb runs in Metal4 along the gate pads.
    y_pull = snap(rzd.active.y2 + 1.85)
    x_pulls = (rows_x1 + 3.0, cz[-1].active.x2 + 2.0)
    if x_pulls[1] + 1.0 > czd.active.x1:
        raise ValueError('no room for XPCZ between the cmz pair and XMCZD')
    gates = []
    for name, x, net in (('XPLZ', x_pulls[0], 'ploadz'), ('XPCZ', x_pulls[1], 'cmz')):
        pull = Mos(block, name, x, y_pull)
        drain = pull.strips[0] if net == 'ploadz' else pull.strips[1]
        source = pull.strips[1] if net == 'ploadz' else pull.strips[0]
        strip_via(block, drain, pull.active.cy)
        lines.connect(net, block.hline('m2', drain.cx - 0.25, drain.cx + 0.25, pull.active.cy, LINE))
        block.box('m1', source.x1, pull.active.y2 - 0.1, source.x2, cz[0].active.y1 - 0.46)
        pad = gate_pad(block, pull.gates[0], 'bottom')
        block.via(pad.cx, pad.cy, 'm1', 'm4')
        gates.append(pad)
    block.pin('pdb', 'm4', block.hline('m4', edge_left, gates[-1].cx + LINE / 2, gates[-1].cy, LINE))

    # EXITS
    top = well_ring.y2 + 1.0
    for net in ('zp', 'zn'):
        lines.reach(net, top - 0.2)
        block.pin(net, 'm3', Box(lines.xs[net] - LINE / 2, top - 1.0, lines.xs[net] + LINE / 2, top))
    block.pin('cmz', 'm3', Box(lines.xs['cmz'] - LINE / 2, well_y1, lines.xs['cmz'] + LINE / 2, well_y1 + 1))
    lines.draw()
    supply_pins(block, well_ring, sub_ring)
    block.outline = Box(edge_left, 0, edge_right, top)
    return block


# MODE INVERTERS
MODE_PITCH = 2.4


def build_modes():
    """The inverters from pd, reach0 and reach1, each an NMOS in a substrate ring under its PMOS
    in a well ring, and XPCO in the PMOS row after the pd inverter. Inputs and outputs are
    Metal2 lines at the left and the right of each column."""
    block = Block('vs_core_modes')
    columns = [('pd', 'XIPN', 'XIPP', 'pdb'), (None, None, 'XPCO', None),
               ('reach0', 'XIAN', 'XIAP', 'swa'), ('reach1', 'XIBN', 'XIBP', 'swb')]
    xs = [index * MODE_PITCH for index in range(len(columns))]
    area_x1 = xs[0] - 0.8 - TIE_SPACE
    area_x2 = xs[-1] + 0.86 + TIE_SPACE

    # SUBSTRATE PART
    y_n = TIE_WIDTH + TIE_SPACE
    sub_area = Box(area_x1, TIE_WIDTH, area_x2, y_n + MOS['XIPN'][1] + 0.66 + TIE_SPACE)
    sub_ring = tie_ring(block, sub_area, 'ptap1')
    well_y1 = sub_ring.y2 + 2.5 + TIE_WIDTH
    y_p = well_y1 + TIE_SPACE + 0.66
    well_area = Box(area_x1, well_y1, area_x2, y_p + MOS['XIPP'][1] + TIE_SPACE)
    well_ring = tie_ring(block, well_area, 'ntap1')
    y_gap = snap((sub_ring.y2 + well_ring.y1) / 2)
    y_top = well_ring.y2 + 0.8

    outputs = {}
    for x, (net_in, name_n, name_p, net_out) in zip(xs, columns):
        pmos = Mos(block, name_p, x, y_p)
        block.box('m1', pmos.strips[0].x1, pmos.active.y1, pmos.strips[0].x2, well_ring.y2 - 0.5)
        pad_p = gate_pad(block, pmos.gates[0], 'bottom', -1.0)
        if name_n is None:
            # XPCO, gated by pdb, drain under the cmo line
            block.pin('cmo', 'm1', pmos.strips[1])
            block.box('v1', x - 0.495, pad_p.cy - 0.095, x - 0.305, pad_p.cy + 0.095)
            block.hline('m2', outputs['pdb'].x1, x - 0.2, pad_p.cy, 0.4)
            continue
        nmos = Mos(block, name_n, x, y_n)
        block.box('m1', nmos.strips[0].x1, sub_ring.y1 + 0.5, nmos.strips[0].x2, nmos.active.y2)
        pad_n = gate_pad(block, nmos.gates[0], 'top', -1.0)
        for pad in (pad_n, pad_p):
            block.box('v1', x - 0.495, pad.cy - 0.095, x - 0.305, pad.cy + 0.095)
        block.pin(net_in, 'm2', block.vline('m2', x - 0.4, pad_n.cy - 0.2, pad_p.cy + 0.2, 0.3))
        for mos in (nmos, pmos):
            strip_via(block, mos.strips[1], mos.active.cy)
        outputs[net_out] = block.vline('m2', nmos.strips[1].cx, nmos.active.cy - 0.2, y_top + 0.2, 0.3)
        block.pin(net_out, 'm2', outputs[net_out])

    block.pin('vss', 'm1', Box(sub_ring.x1, sub_ring.y1, sub_ring.x2, sub_ring.y1 + TIE_WIDTH))
    block.pin('vdd', 'm1', Box(well_ring.x1, well_ring.y2 - TIE_WIDTH, well_ring.x2, well_ring.y2))
    block.gap = y_gap
    block.outline = Box(sub_ring.x1, sub_ring.y1, sub_ring.x2, y_top)
    return block


# CMFB AMPLIFIER
def build_cmfb(name, quad=('XM1', 'XM2', 'XM3', 'XM4'), tails=('XMT1', 'XMT2'), loads=('XMD1', 'XMD2'),
               degeneration='XRDEG'):
    """One CMFB amplifier with both sense gates on one net: the input quad with its tails and
    degeneration in a substrate ring, the mirror load above in a well ring."""
    block = Block(name)
    clearance = TIE_SPACE    # quad, tails and degeneration to the substrate ring
    quad_units = [dummy(quad[0]), unit('A', quad[0]), unit('B', quad[2]), unit('B', quad[3]),
                  unit('A', quad[1]), dummy(quad[0])]
    tail_units = [unit('T', tails[0]), unit('T', tails[1])]
    load_units = [unit('L', loads[0]), unit('L', loads[1])]
    inner = max(row_width(quad_units), row_width(tail_units), row_width(load_units),
                res_length(degeneration))
    left_nets = ['dsen', 's1']
    right_nets = ['ctl', 's2']
    area_x1, rows_x1, rows_x2, area_x2, lines, centre = columns(block, inner, left_nets, right_nets, clearance)
    edge_left = area_x1 - TIE_WIDTH - 0.5
    edge_right = area_x2 + TIE_WIDTH + 0.5

    # SUBSTRATE PART
    y = TIE_WIDTH + clearance
    deg = Res(block, degeneration, centre - res_length(degeneration) / 2, y, 1)
    for head, net in zip(deg.heads, ('s1', 's2')):
        block.via(head.cx, head.cy, 'm1', 'm2', 0.19, head.height - 0.2)
        lines.connect(net, block.hline('m2', head.cx - 0.2, head.cx + 0.2, head.cy, 0.4))
    y = deg.outline.y2 + 1.2 + BAR_ZONE
    tails = place_row(block, tail_units, centre - row_width(tail_units) / 2, y)
    y = tails[0].active.y2 + ROW_GAP
    quad = place_row(block, quad_units, centre - row_width(quad_units) / 2, y)
    sub_area = Box(area_x1, TIE_WIDTH, area_x2, quad[0].active.y2 + BAR_ZONE + clearance)
    sub_ring = tie_ring(block, sub_area, 'ptap1')

    nbias = gate_track(block, [gate_bar(block, m.gates, 'bottom') for m in tails], edge_left)
    block.pin('nbias', 'm2', nbias)
    levels = bus_levels(tails, 2)
    # a tail finger under 3 um leaves too little room for two straps of 0.5 um
    width = 0.5 if tails[0].active.height >= 3.0 else 0.38
    lines.connect('s1', strap(block, tails[0].drains(), levels[0], width=width))
    lines.connect('s2', strap(block, tails[1].drains(), levels[0], width=width))
    to_ring(block, strap(block, tails[0].sources() + tails[1].sources(), levels[1], width=width), sub_area)

    tie_dummies_to_ring(block, quad, 'top', sub_area)
    sen = gate_track(block, [gate_bar(block, m.gates, 'top') for m in quad if m.role == 'A'],
                     edge_left)
    vref = gate_track(block, [gate_bar(block, m.gates, 'bottom') for m in quad if m.role == 'B'],
                      None, edge_right)
    block.pin('sen', 'm2', sen)
    block.pin('vref', 'm2', vref)
    levels = bus_levels(quad, 4)
    for level, role, pick, net in zip(levels, 'AABB', ('drain', 'source', 'source', 'drain'),
                                      ('dsen', 's1', 's2', 'ctl')):
        strips = []
        for m in quad:
            if m.role == role:
                strips += m.drains() if pick == 'drain' else m.sources()
        lines.connect(net, strap(block, strips, level))

    # WELL PART
    well_y1 = sub_ring.y2 + 2.5 + TIE_WIDTH
    y = well_y1 + TIE_SPACE + BAR_ZONE
    loads = place_row(block, load_units, centre - row_width(load_units) / 2, y)
    well_area = Box(area_x1, well_y1, area_x2, loads[0].active.y2 + TIE_SPACE + 0.8)
    well_ring = tie_ring(block, well_area, 'ntap1')
    lines.connect('dsen', gate_track(block, [gate_bar(block, m.gates, 'bottom') for m in loads]))
    levels = bus_levels(loads, 2)
    lines.connect('dsen', strap(block, loads[0].drains(), levels[0]))
    lines.connect('ctl', strap(block, loads[1].drains(), levels[0]))
    to_ring(block, strap(block, loads[0].sources() + loads[1].sources(), levels[1]), well_area)

    # EXITS
    top = well_ring.y2 + 1.0
    lines.reach('ctl', top - 0.2)
    block.pin('ctl', 'm3', Box(lines.xs['ctl'] - LINE / 2, top - 1.0, lines.xs['ctl'] + LINE / 2, top))
    lines.draw()
    supply_pins(block, well_ring, sub_ring)
    block.outline = Box(edge_left, 0, edge_right, top)
    return block


# CMO COMPENSATION
def build_cco():
    """XMCCO in two rows in a well ring, and XRCO below it."""
    block = Block('vs_core_cco')
    rows_units = [split('C', 'XMCCO', 2)[:1], split('C', 'XMCCO', 2)[1:]]
    inner = max(max(row_width(r) for r in rows_units), res_length('XRCO'))
    area_x1 = TIE_WIDTH + 2.0
    centre = area_x1 + TIE_SPACE + 0.8 + inner / 2
    area_x2 = centre + inner / 2 + 0.8 + TIE_SPACE
    x_ccomp = area_x1 - TIE_WIDTH - 1.0

    y = 1.2
    bar = Res(block, 'XRCO', centre - res_length('XRCO') / 2, y, 1)
    for head in bar.heads:
        block.via(head.cx, head.cy, 'm1', 'm2', 0.19, head.height - 0.2)
    ccomp_head, cmo_head = bar.heads
    edge_right = area_x2 + TIE_WIDTH + 0.5
    block.pin('cmo', 'm2', block.hline('m2', cmo_head.cx - 0.2, edge_right, cmo_head.cy, 0.4))
    block.hline('m2', x_ccomp - 0.2, ccomp_head.cx + 0.2, ccomp_head.cy, 0.4)
    block.via(x_ccomp, ccomp_head.cy, 'm2', 'm3')

    well_y1 = bar.outline.y2 + 2.5 + TIE_WIDTH
    y = well_y1 + TIE_SPACE + BAR_ZONE
    lower = place_row(block, rows_units[0], centre - row_width(rows_units[0]) / 2, y)
    tie_y = lower[0].active.y2 + 1.2
    y = tie_y + TIE_WIDTH + 1.2
    upper = place_row(block, rows_units[1], centre - row_width(rows_units[1]) / 2, y)
    well_area = Box(area_x1, well_y1, area_x2, upper[0].active.y2 + BAR_ZONE + TIE_SPACE)
    well_ring = tie_ring(block, well_area, 'ntap1', rows=[tie_y])
    for row, side in ((lower, 'bottom'), (upper, 'top')):
        track = gate_track(block, [gate_bar(block, row[0].gates, side)], x_ccomp - 0.2)
        block.via(x_ccomp, track.cy, 'm2', 'm3')
    block.vline('m3', x_ccomp, ccomp_head.cy - 0.2, track.cy + 0.2, LINE)
    for row in (lower, upper):
        levels = bus_levels(row, 2)
        to_ring(block, strap(block, row[0].sources(), levels[0]), well_area)
        to_ring(block, strap(block, row[0].drains(), levels[1]), well_area)

    supply_pins(block, well_ring)
    block.outline = Box(0, 0, edge_right, well_ring.y2 + 0.5)
    return block


# LADDER
PLATE = 0.6    # Metal5 around a MIM
CAP_PITCH = snap(CAP_SIDE + 2 * PLATE + 0.61)   # plates 0.61 apart, the wide Metal5 space
ACTIVE_COLUMNS = 7


def ladder_span():
    """x extent of the ladder block, from the bottom plate of its first column."""
    return -PLATE - 4.0, (ACTIVE_COLUMNS + 1) * CAP_PITCH + CAP_SIDE + PLATE + 4.0


def build_ladder(keep_out=()):
    """cap_cmim units in a ring of dummies. Sections run down and up the columns in the order
    of their numbers, which the generator gives largest first, so the smallest sit at the
    bottom. Units of one section are joined by Metal5 and TopMetal1 bridges. Each section brings its top plate down a
    TopMetal2 line and its bottom plate down a Metal4 line under the array, to pins below the
    ring, at least 2 um from every x in keep_out."""
    block = Block('vs_core_ladder')
    total = sum(SECTIONS)
    rows = -(-total // ACTIVE_COLUMNS)
    owner = {}
    index = 0
    for section, count in enumerate(SECTIONS):
        for _ in range(count):
            column, step = divmod(index, rows)
            row = rows - 1 - step if column % 2 == 0 else step
            owner[(column + 1, row + 1)] = section
            index += 1
    columns_all, rows_all = ACTIVE_COLUMNS + 2, rows + 2
    cap = pcell('cmim', w=size(CAP_SIDE), l=size(CAP_SIDE))
    for column in range(columns_all):
        for row in range(rows_all):
            block.insert(cap, column * CAP_PITCH, row * CAP_PITCH)
            owner.setdefault((column, row), 'dummy')

    # BRIDGES
    plate = PLATE
    for (column, row), group in owner.items():
        x, y = column * CAP_PITCH, row * CAP_PITCH
        if owner.get((column + 1, row)) == group:
            block.box('m5', x + CAP_SIDE + plate - 0.1, y - plate, x + CAP_PITCH - plate + 0.1,
                      y + CAP_SIDE + plate)
            block.box('tm1', x + CAP_SIDE - 1.0, y + CAP_SIDE / 2 - 5, x + CAP_PITCH + 1.0,
                      y + CAP_SIDE / 2 + 5)
        if owner.get((column, row + 1)) == group:
            block.box('m5', x - plate, y + CAP_SIDE + plate - 0.1, x + CAP_SIDE + plate,
                      y + CAP_PITCH - plate + 0.1)
            block.box('tm1', x + CAP_SIDE / 2 - 5, y + CAP_SIDE - 1.0, x + CAP_SIDE / 2 + 5,
                      y + CAP_PITCH + 1.0)
        corner = [owner.get((column + i, row + j)) for i in (0, 1) for j in (0, 1)]
        if corner.count(group) == 4:
            block.box('m5', x + CAP_SIDE, y + CAP_SIDE, x + CAP_PITCH, y + CAP_PITCH)

    # DUMMY TIES
    # Each corner dummy joins its top plate to its bottom plate on a pad outside the ring.
    far_x = (columns_all - 1) * CAP_PITCH + CAP_SIDE
    far_y = (rows_all - 1) * CAP_PITCH
    for x_plate, y in ((0, 0), (0, far_y), (far_x, 0), (far_x, far_y)):
        outward = -1 if x_plate == 0 else 1
        x_edge = x_plate + outward * plate
        x_pad = x_edge + outward * 4.0
        block.box('m5', x_edge, y + 10, x_pad, y + 25)
        block.box('tm1', x_plate - outward * 1.0, y + 10, x_pad, y + 25)
        block.cuts('tv1', Box(x_edge + outward * 0.8, y + 11, x_pad - outward * 0.8, y + 24))
    block.pin('vss', 'm5', Box(-plate - 4.0, 10, -plate, 25))

    # EXITS
    # a section leaves from its lowest unit nearest the middle, over the resistor array
    middle = (columns_all - 1) / 2
    exits = {}
    for (column, row), group in owner.items():
        if group == 'dummy':
            continue
        key = (row, abs(column - middle))
        if group not in exits or key < (exits[group][1], abs(exits[group][0] - middle)):
            exits[group] = (column, row)
    y_pin = -plate - 2.5
    by_column = {}
    for section in sorted(exits):
        by_column.setdefault(exits[section][0], []).append(section)
    for column, sections in by_column.items():
        tops, runs = [], []
        # exits keep 3 um inside the unit, so that their vias land on its own plates
        candidates = [column * CAP_PITCH + 3.0 + 0.5 * k for k in range(int((CAP_SIDE - 6.0) / 0.5) + 1)]
        for section in sections:
            _, row = exits[section]
            free = [x for x in candidates if all(abs(x - k) >= 2.0 for k in keep_out)]
            x_top = next((x for x in free if all(abs(x - t) >= 5.5 for t in tops)
                          and all(abs(x - r) >= 1.5 for r in runs)), None)
            if x_top is None:
                raise ValueError('no room for the exits of section %d' % (section + 1))
            tops.append(x_top)
            runs.append(x_top)
            x_bottom = next((x for x in reversed(free) if all(abs(x - r) >= 1.5 for r in runs)),
                            None)
            if x_bottom is None:
                raise ValueError('no room for the exits of section %d' % (section + 1))
            runs.append(x_bottom)
            y_unit = row * CAP_PITCH
            top_net, bottom_net = LADDER_SECTIONS[section][1]
            block.via(x_top, y_unit + CAP_SIDE / 2, 'tm1', 'tm2', 2.0, 2.0)
            block.vline('tm2', x_top, y_pin - 1.0, y_unit + CAP_SIDE / 2 + 1.0, 3.0)
            pads = block.via(x_top, y_pin, 'm4', 'tm2')
            block.pin(top_net, 'm4', pads['m4'])
            block.via(x_bottom, y_unit - plate / 2, 'm4', 'm5')
            line = block.vline('m4', x_bottom, y_pin - 0.3, y_unit - 0.1, 0.6)
            block.pin(bottom_net, 'm4', Box(line.x1, y_pin - 0.3, line.x2, y_pin + 0.3))
    span = ladder_span()
    block.outline = Box(span[0], y_pin - 1.0, span[1], far_y + CAP_SIDE + plate)
    return block


# TOP
class Placed:
    """A block placed in the top cell, mirrored left to right if flip."""

    def __init__(self, block, x, y, flip=False):
        self.block = block
        self.flip = flip
        outline = block.outline
        if flip:
            self.dx = x + outline.x2
            TOP.cell.insert(pya.DCellInstArray(block.cell.cell_index(),
                                               pya.DTrans(pya.DTrans.M90, snap(self.dx), snap(y))))
        else:
            self.dx = x - outline.x1
            TOP.insert(block.cell, self.dx, y)
        self.dy = y
        self.outline = self.place(outline)

    def place(self, item):
        if self.flip:
            return Box(self.dx - item.x2, item.y1 + self.dy, self.dx - item.x1, item.y2 + self.dy)
        return item.moved(self.dx, self.dy)

    def pins(self, net):
        return [(layer, self.place(item)) for layer, item in self.block.pins[net]]

    def pin(self, net):
        return self.pins(net)[0][1]


TOP = Block('vs_core')
GAP = 4.0
cco_block = build_cco()
cmfb_block = build_cmfb('vs_core_cmfb')
cmfbz_block = build_cmfb('vs_core_cmfbz', ('ZM1', 'ZM2', 'ZM3', 'ZM4'), ('ZMT1', 'ZMT2'), ('ZMD1', 'ZMD2'), 'ZRDEG')
out_block = build_out()
z_block = build_z()

# PLACEMENT
# The O amplifier is mirrored so that its sense and bias inputs face the output stage.
placed = {}
x = 0.0
for name, block, flip in (('cco', cco_block, False), ('cmfbo', cmfb_block, True),
                          ('out', out_block, False), ('z', z_block, False),
                          ('cmfbz', cmfbz_block, False)):
    placed[name] = Placed(block, x, 0.0, flip)
    x = placed[name].outline.x2 + GAP
cco, cmfbo, out_p, z_p, cmfbz = (placed[n] for n in ('cco', 'cmfbo', 'out', 'z', 'cmfbz'))
circuits_top = max(item.outline.y2 for item in placed.values())
circuits_x1 = cco.outline.x1
circuits_x2 = cmfbz.outline.x2

# CHANNEL
# Each ladder node has a Metal3 bus under the ladder. Metal4 lines come down from the
# ladder's pins and up from the resistor array and the Z loads, and the ladder places its
# exits clear of the lines from below.
channel_nets = ['zp', 'n1', 'n2', 'n3', 'n4', 'n5', 'n6', 'n7', 'zn']
bus_y = {net: snap(circuits_top + 2.0 + 1.2 * i) for i, net in enumerate(channel_nets)}
starts = [(net, item) for net in channel_nets for source in (out_p, z_p)
          if net in source.block.pins for layer, item in source.pins(net)]
span = ladder_span()
ladder_dx = snap((circuits_x1 + circuits_x2) / 2 - (span[0] + span[1]) / 2)
ladder = build_ladder([item.cx - ladder_dx for net, item in starts])
ladder_y = bus_y[channel_nets[-1]] + 2.0 - min(
    item.y1 for items in ladder.pins.values() for layer, item in items if layer == 'm4')
ladder_p = Placed(ladder, ladder_dx + ladder.outline.x1, ladder_y)
drops = {net: [] for net in channel_nets}

# Z BALANCE
# zn carries the top plate of the ladder's last section, which couples about 24 fF to the
# plates and exits around it, while zp meets only R_a. A Metal4 plate under the lower left
# dummy, where no exit runs, adds as much to zp, so the two nets' extracted totals match. The
# size was set on the extraction with layout/balance.py; rerun it after moving anything near
# the last section or on the Z routes.
BALANCE_PLATE = (11.0, 11.0)   # um
corner = ladder_p.place(Box(-PLATE, -PLATE, CAP_SIDE + PLATE, CAP_SIDE + PLATE))
x_balance = corner.cx
balance = TOP.box('m4', x_balance - BALANCE_PLATE[0] / 2, corner.cy - BALANCE_PLATE[1] / 2,
                  x_balance + BALANCE_PLATE[0] / 2, corner.cy + BALANCE_PLATE[1] / 2)
TOP.vline('m4', x_balance, bus_y['zp'] - 0.3, balance.y1 + 0.3, 0.6)
drops['zp'].append(x_balance)
for net in channel_nets:
    for layer, item in ladder_p.pins(net) if net in ladder.pins else []:
        TOP.vline('m4', item.cx, bus_y[net] - 0.3, item.y2, 0.6)
        drops[net].append(item.cx)
for net, item in starts:
    TOP.via(item.cx, item.y2 - 0.3, 'm3', 'm4')
    TOP.vline('m4', item.cx, item.y2 - 0.5, bus_y[net] + 0.3, 0.6)
    drops[net].append(item.cx)
for net, xs_drop in drops.items():
    for x_drop in xs_drop:
        TOP.via(x_drop, bus_y[net], 'm3', 'm4')
    TOP.hline('m3', min(xs_drop) - 0.3, max(xs_drop) + 0.3, bus_y[net], 0.6)


def lane(left, right, index):
    """x of the index-th Metal3 lane in the gap between two placed blocks."""
    x = snap(left.outline.x2 + 1.0 + index * TRACK)
    if x + LINE / 2 > right.outline.x1 - 0.3:
        raise ValueError('no room for lane %d between blocks' % index)
    return x


def wire(layer, x1, y1, x2, y2, width=LINE):
    """A straight wire between two points on one axis."""
    if x1 == x2:
        TOP.vline(layer, x1, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)
    else:
        TOP.hline(layer, min(x1, x2) - width / 2, max(x1, x2) + width / 2, y1, width)


def stub(pin, x, layer='m2'):
    """A horizontal wire from a pin at a block edge to x, with a via up to Metal3 at x."""
    if x < pin.x1:
        TOP.hline(layer, x - 0.25, pin.x1 + 0.5, pin.cy, 0.4)
    else:
        TOP.hline(layer, pin.x2 - 0.5, x + 0.25, pin.cy, 0.4)
    TOP.via(x, pin.cy, layer, 'm3')


def crossing(x1, y1, x2, y2, y_low):
    """Metal3 at x1 from y1 to y_low, Metal4 across to x2, and Metal3 at x2 up to y2."""
    wire('m3', x1, y1, x1, y_low)
    TOP.via(x1, y_low, 'm3', 'm4')
    wire('m4', x1, y_low, x2, y_low)
    TOP.via(x2, y_low, 'm3', 'm4')
    wire('m3', x2, y_low, x2, y2)


# Lanes in the gaps between blocks and under the resistor array's overhang carry the
# vertical runs in Metal3. nvdta, nbias and zmid cross the blocks in Metal4 low down, where
# no block uses Metal4.
Y_NVDTA = 8.0
Y_NBIAS = 6.5
Y_ZMID = 9.5
overhang_left = snap((out_p.outline.x1 + out_p.pin('vss').x1) / 2)
overhang_right = snap(out_p.pin('ploadout').x2 + 2.0)

# OUTMID
# resistor array to the O amplifier and the replica cascodes
outmid = out_p.pin('outmid')
sen_o = cmfbo.pin('sen')
TOP.via(overhang_left, outmid.cy, 'm3', 'm4')
wire('m3', overhang_left, outmid.cy, overhang_left, sen_o.cy)
stub(sen_o, overhang_left)
z_outmid = z_p.pin('outmid')
x_outmid = lane(out_p, z_p, 0)
wire('m4', outmid.x2 - 0.5, outmid.cy, x_outmid, outmid.cy)
TOP.via(x_outmid, outmid.cy, 'm3', 'm4')
wire('m3', x_outmid, outmid.cy, x_outmid, z_outmid.cy)
stub(z_outmid, x_outmid)

# ZMID
# resistor array to the Z amplifier, down beside the output stage and across the Z loads
zmid = out_p.pin('zmid')
sen_z = cmfbz.pin('sen')
x_down = lane(out_p, z_p, 2)
x_zmid = lane(z_p, cmfbz, 0)
wire('m4', zmid.x2 - 0.5, zmid.cy, x_down, zmid.cy)
TOP.via(x_down, zmid.cy, 'm3', 'm4')
crossing(x_down, zmid.cy, x_zmid, sen_z.cy, Y_ZMID)
stub(sen_z, x_zmid)

# PLOADOUT
# replica sinks to the output loads' gates
track = out_p.pin('ploadout')
sink = z_p.pin('ploadout')
stub(track, overhang_right)
wire('m3', overhang_right, track.cy, overhang_right, sink.cy)
stub(sink, overhang_right)

# NVDTA
# gm tails, replica tails and the Z amplifier's tails
tails_out = out_p.pin('nvdta')
tails_z = z_p.pin('nvdta')
tails_amp = cmfbz.pin('nbias')
x_nvdta = snap(overhang_right + TRACK)
x_nvdta_z = lane(z_p, cmfbz, 1)
stub(tails_out, x_nvdta)
wire('m3', x_nvdta, tails_out.cy, x_nvdta, Y_NVDTA)
TOP.via(x_nvdta, Y_NVDTA, 'm3', 'm4')
wire('m4', x_nvdta, Y_NVDTA, x_nvdta_z, Y_NVDTA)
TOP.via(x_nvdta_z, Y_NVDTA, 'm3', 'm4')
wire('m3', x_nvdta_z, min(Y_NVDTA, tails_z.cy, tails_amp.cy), x_nvdta_z,
     max(Y_NVDTA, tails_z.cy, tails_amp.cy))
stub(tails_z, x_nvdta_z)
stub(tails_amp, x_nvdta_z)

# NBIAS
# replica sink and the output amplifier's tails
bias_z = z_p.pin('nbias')
bias_o = cmfbo.pin('nbias')
x_nbias = lane(out_p, z_p, 1)
x_nbias_o = lane(cmfbo, out_p, 0)
stub(bias_z, x_nbias)
crossing(x_nbias, bias_z.cy, x_nbias_o, bias_o.cy, Y_NBIAS)
stub(bias_o, x_nbias_o)

# CMO
# CMFB gates of the output loads to the compensation, in Metal4 over the O amplifier
gates = out_p.pin('cmo')
comp = cco.pin('cmo')
x_cmo = lane(cco, cmfbo, 0)
x_gates = snap(gates.x1 + 0.3)
TOP.via(x_gates, gates.cy, 'm2', 'm4')
wire('m4', x_gates, gates.cy, x_cmo, gates.cy)
TOP.via(x_cmo, gates.cy, 'm3', 'm4')
wire('m3', x_cmo, gates.cy, x_cmo, comp.cy)
stub(comp, x_cmo)

# SUPPLIES
# Metal1 along the bottom joins the substrate rings, and a Metal5 strap at the left reaches
# the ladder's dummies. A Metal5 rail over the circuits joins the top corners of every well
# ring.
TOP.box('m1', circuits_x1, 0.08, circuits_x2, 0.92)
ladder_vss = ladder_p.pin('vss')
x_vss = ladder_vss.cx
TOP.via(x_vss, 0.5, 'm1', 'm5', 1.0, 0.5)
TOP.box('m1', x_vss - 0.7, 0.08, circuits_x1 + 0.5, 0.92)
TOP.vline('m5', x_vss, 0.0, ladder_vss.y2, 2.0)
y_rail = snap(circuits_top + 1.5)
TOP.hline('m5', x_vss + 3.0, circuits_x2, y_rail, 2.0)
for item in placed.values():
    ring = item.pin('vdd')
    for x_tap in (ring.x1 + 0.5, ring.x2 - 0.5):
        TOP.via(x_tap, ring.cy, 'm1', 'm5')
        TOP.vline('m5', x_tap, ring.cy, y_rail, 1.0)

# MODES
# The mode inverters sit over the O amplifier, left of its vdd strap, with XPCO right under the
# cmo line. Their pins come up in Metal5 from the core's lower edge. pd goes on in Metal4 to
# the pull-downs, pdb over the output stage's well and down the lane to the Z block, and swa
# and swb up in Metal5 and across in Metal4 to the switches.
modes_block = build_modes()
x_strap = cmfbo.pin('vdd').x2 - 0.5
y_xpco = modes_block.pins['cmo'][0][1].cy
modes = Placed(modes_block, x_strap - 1.5 - modes_block.outline.width, gates.cy - y_xpco)
drain = modes.pin('cmo')
TOP.via(drain.cx, gates.cy, 'm1', 'm4')
vdd_band = modes.pin('vdd')
TOP.box('m1', vdd_band.x2 - 0.5, vdd_band.y1 + 0.08, x_strap + 0.5, vdd_band.y2 - 0.08)
TOP.via(x_strap, vdd_band.cy, 'm1', 'm5')
vss_band = modes.pin('vss')
x_ground = snap(vss_band.x1 + 0.5)
TOP.via(x_ground, vss_band.cy, 'm1', 'm4')
wire('m4', x_ground, vss_band.cy, x_ground, 0.5)
TOP.via(x_ground, 0.5, 'm1', 'm4')

y_gap = snap(modes.dy + modes_block.gap)
for net in ('pd', 'reach0', 'reach1'):
    x = modes.pin(net).cx
    TOP.vline('m5', x, 0.0, y_gap + 0.25, LINE)
    TOP.via(x, y_gap, 'm2', 'm5')
pd_line = out_p.pin('pd')
x = modes.pin('pd').cx
TOP.via(x, pd_line.cy, 'm4', 'm5')
wire('m4', x, pd_line.cy, pd_line.x1 + 0.5, pd_line.cy)

pdb_line = out_p.pin('pdb')
line = modes.pin('pdb')
TOP.vline('m2', line.cx, line.y2 - 0.2, pdb_line.cy + 0.2, 0.3)
TOP.via(line.cx, pdb_line.cy, 'm2', 'm4')
wire('m4', line.cx, pdb_line.cy, pdb_line.x1 + 0.5, pdb_line.cy)
pdb_z = z_p.pin('pdb')
x_pdb = lane(out_p, z_p, 1)
wire('m4', pdb_line.x2 - 0.5, pdb_line.cy, x_pdb, pdb_line.cy)
wire('m4', x_pdb, pdb_line.cy, x_pdb, pdb_z.cy)
wire('m4', x_pdb, pdb_z.cy, pdb_z.x1 + 0.5, pdb_z.cy)

y_up = snap(pdb_line.cy + 2.3)
for net in ('swa', 'swb'):
    line = modes.pin(net)
    gate = out_p.pin(net)
    TOP.vline('m2', line.cx, line.y2 - 0.2, y_up + 0.2, 0.3)
    TOP.via(line.cx, y_up, 'm2', 'm5')
    wire('m5', line.cx, y_up, line.cx, gate.cy)
    TOP.via(line.cx, gate.cy, 'm4', 'm5')
    wire('m4', line.cx, gate.cy, gate.cx, gate.cy)

# PORTS
labels = [
    ('outp', out_p.pin('outp'), 'm3'), ('outn', out_p.pin('outn'), 'm3'),
    ('zgp', out_p.pin('zgp'), 'm4'), ('zgn', out_p.pin('zgn'), 'm4'),
    ('cmo', Box(x_cmo - 0.2, gates.cy - 0.2, x_cmo + 0.2, gates.cy + 0.2), 'm4'),
    ('cmoa', cmfbo.pin('ctl'), 'm3'), ('cmz', z_p.pin('cmz'), 'm3'),
    ('cmza', cmfbz.pin('ctl'), 'm3'),
    ('vrefo', cmfbo.pin('vref'), 'm2'), ('vrefz', cmfbz.pin('vref'), 'm2'),
]
for net, item, layer in labels:
    TOP.label(net, layer, item.cx, item.cy)
for net in ('zp', 'zn'):
    TOP.label(net, 'm3', min(drops[net]), bus_y[net])
for net in ('reach0', 'reach1', 'pd'):
    TOP.label(net, 'm5', modes.pin(net).cx, 0.5)
TOP.label('nvdta', 'm4', snap((x_nvdta + x_nvdta_z) / 2), Y_NVDTA)
TOP.label('nbias', 'm4', snap((x_nbias_o + x_nbias) / 2), Y_NBIAS)
TOP.label('vdd', 'm5', circuits_x2 - 2.0, y_rail)
TOP.label('vss', 'm1', circuits_x2 - 2.0, 0.5)

# PCell variants left over from measuring
for cell in LAYOUT.top_cells():
    if cell.name != 'vs_core':
        LAYOUT.prune_cell(cell.cell_index(), -1)
LAYOUT.write(out)
