"""Headroom bench: the smallest VDS - VDsat of the core's Z stack under the HD3 row's swing.

The core may be its schematic or its extraction. Extracted devices are split by finger and
renumbered, so each is named after the schematic device with the same kind, gate and pair of
source and drain nets.
"""

import os
import sys
from pathlib import Path

import numpy as np

from varislope import measure, search

CORE = "vs_core"
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = {"vdd", "vss"}
FUNDAMENTAL_HZ = 10e6
PERIODS = 10

# Z loads, gmF and gmS with their tails, the Z load replica and the cmz sink
Z_STACK = {
    "xvdta.xmlzp", "xvdta.xmlzn", "xvdta.xmczp", "xvdta.xmczn",
    "xvdta.xmf1", "xvdta.xmf2", "xvdta.xmftp", "xvdta.xmftn",
    "xvdta.xms1", "xvdta.xms2", "xvdta.xmstp", "xvdta.xmstn",
    "xvdta.xmrzc", "xvdta.xmrzv", "xvdta.xmrzd",
    "xvdta.xmczd", "xvdta.xmczc", "xvdta.xmczt",
}


# NETLISTS

def statements(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, in lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise measure.MeasureError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def with_includes(path):
    """A netlist file's text with its .include files read in, relative to the file's folder."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines.append(with_includes(path.parent / fields[1].strip("'\"")))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Each subcircuit's ports and body statements, by name."""
    found, current = {}, None
    for line in statements(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise measure.MeasureError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            found[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise measure.MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(fields)
    if current is not None:
        raise measure.MeasureError(f"subcircuit {current} is not closed")
    return found


def flatten(cells, top=CORE):
    """MOS devices under a subcircuit as (path, kind, drain, gate, source).

    Paths and inner nets take the instance names down the hierarchy, joined by "." and "_"
    like the extraction's, and nets on the top subcircuit's ports keep their names.
    """
    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, nets, prefix):
        ports, body = cells[name]
        if len(nets) != len(ports):
            raise measure.MeasureError(f"{name} has {len(ports)} ports, {len(nets)} given")
        local = dict(zip(ports, nets))

        def net(node):
            if node in local:
                return local[node]
            return node if not prefix else prefix.replace(".", "_") + "_" + node

        for fields in body:
            if not fields[0].startswith("x"):
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise measure.MeasureError(f"instance {fields[0]} of {name} has no subcircuit")
            model, terminals = nodes[-1], [net(node) for node in nodes[:-1]]
            path = f"{prefix}.{fields[0]}" if prefix else fields[0]
            if model in MOS_MODELS:
                if len(terminals) != 4:
                    raise measure.MeasureError(f"{path} has {len(terminals)} terminals, not 4")
                devices.append((path, MOS_MODELS[model], terminals[0], terminals[1], terminals[2]))
            elif model in cells:
                walk(model, terminals, path)

    walk(top, list(cells[top][0]), "")
    return devices


def key(kind, drain, gate, source):
    return kind, frozenset((drain, source)), gate


def dummy(drain, gate, source):
    """A device whose terminals all sit on one net, or on the rails alone."""
    nets = {drain, gate, source}
    return len(nets) == 1 or nets <= RAILS


def named(extracted, schematic):
    """Each signal device of the extraction with the schematic names of its kind and nets."""
    names = {}
    for path, kind, drain, gate, source in schematic:
        names.setdefault(key(kind, drain, gate, source), []).append(path)
    result = []
    for path, kind, drain, gate, source in extracted:
        if dummy(drain, gate, source):
            continue
        match = names.get(key(kind, drain, gate, source))
        if match is None:
            raise measure.MeasureError(f"{path} ({kind} d={drain} g={gate} s={source}) has no schematic device")
        result.append((path, kind, "/".join(sorted(match))))
    return result


# MARGINS

def member(name, members):
    """Whether a name, or one of the names that share its nets, is among members."""
    return bool(set(name.split("/")) & members)


def smallest(margins, members=None):
    """The least margin over the named devices (all when members is None), with its name."""
    chosen = {name: value for name, value in margins.items() if members is None or member(name, members)}
    if not chosen:
        raise measure.MeasureError("no device of the group is in the netlist")
    for name, value in chosen.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name}: margin is not finite")
    name = min(chosen, key=lambda item: (chosen[item], item))
    return name, chosen[name]


def margins_from(time, traces, names, periods=PERIODS, fundamental=FUNDAMENTAL_HZ):
    """Least VDS - VDsat of each name over the last whole periods."""
    time = np.asarray(time, dtype=float)
    first = time[-1] - periods / fundamental
    if first < time[0] - 1e-12:
        raise measure.MeasureError(f"the run holds fewer than {periods} periods")
    inside = time >= first - 1e-12
    margins = {}
    for name, trace in zip(names, traces):
        low = float(np.min(np.asarray(trace)[inside]))
        margins[name] = min(margins.get(name, low), low)
    return margins


# BENCH
# Each side of the source swings emf, set from the pin gain for 200 mVppd across the pins.
SWING = """.param emf=0.1
VSP sp cm dc 0 ac 0.5 sin(0 {emf} 10meg)
VSN cm sn dc 0 ac 0.5 sin(0 {emf} 10meg)"""


def deck(env, devices, code):
    saves = " ".join(f"@n.xdut.xcore.{path}.n{'sg13_lv_' + kind}[vsat]" for path, kind, _ in devices)
    control = "\n".join([
        "ac lin 1 10meg 10meg",
        "let pins = abs(v(inp,inn))",
        "let emf = 0.05/pins",
        "alterparam emf = $&emf",
        "reset",
        f"save {saves}",
        "tran 0.25n 3u 0 0.5n",
        "linearize",
        f"wrdata margins.txt {saves}",
    ])
    return search.deck(env, "vari-slope headroom of the Z stack at the HD3 swing", control, code, SWING)


def bench(env, folder, code):
    extracted = flatten(subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text()))
    schematic = flatten(subcircuits(with_includes(Path.cwd() / "cells" / "vs_core.spice")))
    devices = named(extracted, schematic)
    search.run(folder, "headroom", deck(env, devices, code), ["margins.txt"])
    time, traces = measure.read_real(folder / "margins.txt", len(devices))
    margins = margins_from(time, traces, [name for _, _, name in devices])

    rows = sorted(margins.items(), key=lambda item: item[1])
    (folder / "headroom.txt").write_text("".join(f"{1e3 * value:8.1f} mV  {name}\n" for name, value in rows))
    worst, value = smallest(margins, Z_STACK)
    print(f"headroom: least margin in the Z stack {1e3 * value:.1f} mV at {worst}", file=sys.stderr)
    figures = {"margin_mv": 1e3 * value}
    figures.update({f"margin_{name.replace('.', '_').replace('/', '_')}_mv": 1e3 * margins[name]
                    for name in sorted(margins) if member(name, Z_STACK)})
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m varislope.headroom", file=sys.stderr)
        return 2

    def work(env, folder):
        code = os.environ.get("SIGNOFF_CODE")
        if code is None:
            raise search.BenchError("SIGNOFF_CODE is not set")
        return bench(env, folder, int(float(code)))

    return search.command("headroom", work)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
