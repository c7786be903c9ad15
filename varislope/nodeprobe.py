"""The core's output node split by device on the drawn macro's extraction, at 500 MHz.

Every element of the flat extraction that touches op or on gets a 0 V sense source in series
with that terminal. A differential ac current drives op against on with the inputs quiet and
the gyrator opened: zp and zn are held to vss by 1 F, which leaves their operating point alone.
Each side's admittance is the sum of its devices' currents over the node's voltage,
Y = I / V, so C = Im(Y) / (2 pi f) and G = Re(Y). Devices are grouped by what they are and
where their gates go.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from varislope import measure, search, wires

TOP = "vari_slope"
NODES = ("op", "on")
HELD = ("zp", "zn")            # the gyrator's Z nodes, held to vss at ac
GROUND = "vss"
PROBE_HZ = 500e6
PROBE_CODE = 8                 # mid-range; the node's load moves little with the code
DRIVE_A = 1e-6
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class ProbeError(ValueError):
    """A netlist or a result that the probe cannot read."""


def nodes_of(fields):
    """Node fields of one element line: two for R, C and V, up to the model for a subcircuit."""
    name = fields[0].lower()
    if name[0] in "rcv":
        return 1, 3
    if name[0] == "x":
        last = len(fields)
        while last > 1 and "=" in fields[last - 1]:
            last -= 1
        return 1, last - 1
    raise ProbeError(f"no rule for the element {fields[0]}")


def split(text, nodes=NODES):
    """The netlist with a sense source in series with every terminal on a probed node.

    Continuation lines are joined and comments dropped first, so every terminal is seen.
    Returns the new text and, per node, a list of (sense source, element line fields).
    """
    out, senses, inside, found = [], {node: [] for node in nodes}, False, False
    for line in wires.lines(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == TOP:
            inside, found = True, True
            out.append(line)
            continue
        if inside and keyword.startswith(".ends"):
            inside = False
        if not inside or keyword[0] == ".":
            out.append(line)
            continue
        first, end = nodes_of(fields)
        touched = {field.lower() for field in fields[first:end]} & set(nodes)
        for node in sorted(touched):
            sense = f"VPRB{node.upper()}{len(senses[node])}"
            inner = f"{node}_prb{len(senses[node])}"
            fields = fields[:first] + [inner if field.lower() == node else field for field in fields[first:end]] + fields[end:]
            out.append(f"{sense} {node} {inner} 0")
            senses[node].append((sense, line.split()))
        out.append(" ".join(fields))
    if not found:
        raise ProbeError(f"the netlist defines no subcircuit {TOP}")
    for node in nodes:
        if not senses[node]:
            raise ProbeError(f"nothing in {TOP} touches {node}")
    return "\n".join(out) + "\n", senses


def label(fields, node):
    """What one element on the node is, for grouping."""
    name = fields[0].lower()
    if name[0] == "c":
        return "wiring capacitance"
    if name[0] == "r":
        return "wiring resistance"
    first, end = nodes_of(fields)
    terminals = [field.lower() for field in fields[first:end]]
    model = fields[end].lower()
    if model in MOS:
        drain, gate, source = terminals[:3]
        kind = model.split("_")[-1]
        if gate == node:
            low, high = sorted((drain, source))
            return f"{kind} gates, channel from {low} to {high}"
        other = source if drain == node else drain
        return f"{kind} drains, gate on {gate}, source on {other}"
    others = [terminal for terminal in terminals if terminal != node]
    return f"{model} to {' '.join(others)}"


def groups(senses, currents, voltage, hz):
    """Capacitance in fF and conductance in uS per label, from each sense current and the node voltage."""
    table = defaultdict(lambda: [0.0, 0.0, 0])
    for node, entries in senses.items():
        for sense, fields in entries:
            admittance = currents[sense] / voltage[node]
            row = table[(node, label(fields, node))]
            row[0] += admittance.imag / (2 * np.pi * hz) * 1e15
            row[1] += admittance.real * 1e6
            row[2] += 1
    return dict(table)


def deck(env, text):
    root = Path.cwd()
    held = "\n".join([f"CHOLD{node.upper()} {node} {GROUND} 1" for node in HELD]
                     + [f"IPRB {NODES[1]} {NODES[0]} dc 0 ac {DRIVE_A}"])
    text = text.replace(f".ends {TOP}", f"{held}\n.ends {TOP}", 1) if f".ends {TOP}" in text else None
    if text is None:
        raise ProbeError(f"the netlist does not close {TOP} by name")
    return text, f"""vari-slope output node split by device
.include {env['SIGNOFF_HEADER']}
.include probed.spice
.param vdd={env['SIGNOFF_VDD']}
.param code={PROBE_CODE}
.include {root / 'benches' / 'fixture.spice'}
{search.QUIET_SOURCES.replace('ac 0.5', 'ac 0')}
"""


def work(env, folder):
    original = Path(env["SIGNOFF_NETLIST"]).read_text()
    text, senses = split(original)
    text, head = deck(env, text)
    (folder / "probed.spice").write_text(text)
    names = [sense for node in NODES for sense, _ in senses[node]]
    vectors = [f"v(xdut.{node})" for node in NODES] + [f"i(v.xdut.{name.lower()})" for name in names]
    control = f"ac lin 3 {0.8 * PROBE_HZ:g} {1.2 * PROBE_HZ:g}\nwrdata node.txt " + " ".join(vectors)
    search.run(folder, "node", f"{head}\n.control\n{control}\n.endc\n.end\n", ["node.txt"])
    frequency, traces = measure.read_complex(folder / "node.txt", len(vectors))
    at = int(np.argmin(np.abs(frequency - PROBE_HZ)))
    if abs(frequency[at] - PROBE_HZ) > 1.0:
        raise ProbeError(f"no point at {PROBE_HZ:g} Hz")
    voltage = {node: traces[index][at] for index, node in enumerate(NODES)}
    currents = {name: traces[len(NODES) + index][at] for index, name in enumerate(names)}
    table = groups(senses, currents, voltage, PROBE_HZ)
    write_table(folder / "nodeprobe.txt", table)
    figures = {}
    for node in NODES:
        rows = [value for (where, _), value in table.items() if where == node]
        figures[f"{node}_ff"] = sum(row[0] for row in rows)
        figures[f"{node}_us"] = sum(row[1] for row in rows)
    return figures


def write_table(path, table):
    lines = [f"{'node':4} {'fF':>8} {'uS':>8} {'n':>3}  devices"]
    for (node, what), (farad, siemens, count) in sorted(table.items(), key=lambda item: (item[0][0], -item[1][0])):
        lines.append(f"{node:4} {farad:8.2f} {siemens:8.2f} {count:3d}  {what}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m varislope.nodeprobe", file=sys.stderr)
        return 2
    return search.command("nodeprobe", work, errors=(ProbeError, wires.WireError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
