"""Route loads of the top level, from the extraction of the drawn macro.

The macro's extraction holds every block's own parasitics as well as the routes between the
blocks. Each coupling capacitor of the macro is matched to the same pair of nets in the
extraction of every block that the pair reaches, and what the blocks do not account for is the
routes' share. Shares between two top-level signal nets stay couplings; every other share of a
top-level signal net goes to vss.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = "vari_slope"
ROUTES = "vari_slope_routes"
GROUND = "vss"
SUPPLIES = ("vdd", "vss")
SMALLEST_F = 0.05e-15          # shares under this are left out of the file

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WireError(ValueError):
    """A netlist that cannot be read as expected."""


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise WireError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WireError("a continuation line starts the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Each subcircuit's ports and body lines, by lower-case name."""
    result, current = {}, None
    for line in lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            result[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            result[current][1].append(fields)
    return result


def couplings(body):
    """Capacitance between each pair of nets, summed over the capacitors of a body."""
    pairs = defaultdict(float)
    for fields in body:
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise WireError(f"capacitor line too short: {' '.join(fields)}")
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            pairs[frozenset((first, second))] += number(fields[3])
    return pairs


def read_cell(path, name):
    found = subcircuits(Path(path).read_text())
    if name not in found:
        raise WireError(f"{path} holds no subcircuit {name}")
    return found[name]


def instances(top_body, blocks):
    """Instance name, block and the top-level net of each block port, for every block of the top."""
    result = []
    for fields in top_body:
        if not fields[0].upper().startswith("X"):
            continue
        block = fields[-1].lower()
        if block not in blocks:
            continue
        nets = [net.lower() for net in fields[1:-1]]
        ports = blocks[block][0]
        if len(nets) != len(ports):
            raise WireError(f"{fields[0]} joins {len(nets)} nets to the {len(ports)} ports of {block}")
        result.append((fields[0].lower(), block, dict(zip(ports, nets))))
    return result


def block_nets(net, instance, top_nets):
    """The nets of one block instance that a net of the macro stands for."""
    name, _, port_nets = instance
    if net in top_nets:
        return [port for port, joined in port_nets.items() if joined == net]
    prefix = name + "_"
    if net.startswith(prefix):
        return [net[len(prefix):]]
    return []


def route_shares(macro_pairs, leaf_pairs, placed, top_nets):
    """What each coupling of the macro keeps once every block's own coupling is taken off."""
    shares = {}
    for pair, value in macro_pairs.items():
        first, second = sorted(pair)
        for instance in placed:
            leaf = leaf_pairs[instance[1]]
            for a in block_nets(first, instance, top_nets):
                for b in block_nets(second, instance, top_nets):
                    if a != b:
                        value -= leaf.get(frozenset((a, b)), 0.0)
        shares[(first, second)] = value
    return shares


def route_loads(shares, signals):
    """Capacitance of each signal net to vss and between signal nets, from the shares."""
    ground, coupled = defaultdict(float), defaultdict(float)
    for (first, second), value in shares.items():
        if first in signals and second in signals:
            coupled[(first, second)] += value
        elif first in signals:
            ground[first] += value
        elif second in signals:
            ground[second] += value
    return dict(ground), dict(coupled)


def capacitors(ground, coupled):
    """Capacitor lines, the shares under SMALLEST_F left out and negative ones held at zero."""
    result, dropped = [], []
    items = [((net, GROUND), value) for net, value in sorted(ground.items())] + sorted(coupled.items())
    for (first, second), value in items:
        if value <= -SMALLEST_F:
            dropped.append(f"{first}-{second} {value * 1e15:.2f}f")
        if value < SMALLEST_F:
            continue
        result.append(f"C{len(result) + 1} {first} {second} {value * 1e15:.2f}f")
    return result, dropped


def write(macro_path, leaf_paths, top_path, run, out):
    top_ports, top_body = read_cell(top_path, TOP)
    leaves = {name: read_cell(path, name) for name, path in leaf_paths.items()}
    placed = instances(top_body, leaves)
    missing = sorted(set(leaves) - {block for _, block, _ in placed})
    if missing:
        raise WireError(f"{top_path}: no instance of {', '.join(missing)}")
    top_nets = {net for _, _, ports in placed for net in ports.values()} | set(top_ports)
    route_ports = read_cell(Path(top_path).parent / "vari_slope_macro.spice", ROUTES)[0]
    signals = [net for net in route_ports if net not in SUPPLIES]

    _, macro_body = read_cell(macro_path, TOP)
    shares = route_shares(couplings(macro_body),
                          {name: couplings(body) for name, (_, body) in leaves.items()},
                          placed, top_nets)
    ground, coupled = route_loads(shares, set(signals))
    lines_out, dropped = capacitors(ground, coupled)

    text = [
        "* Routes between the blocks of vari_slope: what the macro's extraction adds to the",
        "* extraction of each block on its own, a coupling to a net outside this list taken to vss.",
        f"* Written by python3 -m varislope.wires from {run}.",
    ]
    if dropped:
        text.append("* Negative shares held at zero: " + ", ".join(dropped) + ".")
    text.append(f".subckt {ROUTES} {' '.join(route_ports)}")
    text += lines_out
    text.append(f".ends {ROUTES}")
    Path(out).write_text("\n".join(text) + "\n")
    return ground, coupled


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the top level's route loads from the macro's extraction.")
    parser.add_argument("--macro", required=True, help="extracted netlist of the drawn macro")
    parser.add_argument("--leaf", action="append", required=True, metavar="CELL=PATH",
                        help="extracted netlist of one block")
    parser.add_argument("--top", default="cells/vari_slope.spice")
    parser.add_argument("--run", required=True, help="the run that made the extractions, for the file's header")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    leaves = {}
    for item in arguments.leaf:
        name, _, path = item.partition("=")
        if not path:
            parser.error(f"--leaf {item}: expected CELL=PATH")
        leaves[name.lower()] = path
    try:
        ground, coupled = write(arguments.macro, leaves, arguments.top, arguments.run, arguments.out)
    except (WireError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(ground.items()):
        print(f"{net} to vss = {value * 1e15:.2f} fF")
    for (first, second), value in sorted(coupled.items()):
        if abs(value) >= SMALLEST_F:
            print(f"{first} to {second} = {value * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
