"""Headroom bench: the smallest VDS - VDsat of the core's Z stack and CMFB amplifiers under the
HD3 row's swing at 300 kHz, 1 MHz and 10 MHz.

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

# The input coupling (corner near 69 kHz, time constant up to 3.9 us at ss_cold) starts every
# run with an offset at the gates of about 69 kHz / tone of the swing. The low tones settle
# until Z is within 0.2 mV of its steady state, and their waveform repeats from then on, so two
# periods are measured. They take at most 100 steps a period, which moved no margin by more
# than 0.07 mV against 200 at ss_hot.
TONES = {                           # Hz: SPICE name, settling in s, periods measured, steps a period
    FUNDAMENTAL_HZ: ("10meg", 2e-6, PERIODS, 200),
    1e6: ("1meg", 16e-6, 2, 100),
    300e3: ("300k", 20e-6, 2, 100),
}

# Z loads, gmF and gmS with their tails, the Z load replica and the cmz sink
Z_STACK = {
    "xvdta.xmlzp", "xvdta.xmlzn", "xvdta.xmczp", "xvdta.xmczn",
    "xvdta.xmf1", "xvdta.xmf2", "xvdta.xmftp", "xvdta.xmftn",
    "xvdta.xms1", "xvdta.xms2", "xvdta.xmstp", "xvdta.xmstn",
    "xvdta.xmrzc", "xvdta.xmrzv", "xvdta.xmrzd",
    "xvdta.xmczd", "xvdta.xmczc", "xvdta.xmczt",
}
CMFB = {"xcmfbo", "xcmfbz"}         # every device of both amplifiers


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
    """Whether one of the devices that share a name, or an instance above it, is among members."""
    for device in name.split("/"):
        parts = device.split(".")
        if any(".".join(parts[:end]) in members for end in range(1, len(parts) + 1)):
            return True
    return False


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


def least(by_tone, members):
    """The least margin of a group over the tones, as (tone, name, value)."""
    if not by_tone:
        raise measure.MeasureError("no tone to read")
    found = []
    for hz, margins in by_tone.items():
        name, value = smallest(margins, members)
        found.append((value, name, hz))
    value, name, hz = min(found)
    return hz, name, value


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


def tone_margins(folder, hz, names):
    """Each name's margin from the tone's own run in folder, over that tone's measured periods."""
    spice_name, _, periods, _ = TONES[hz]
    time, traces = measure.read_real(Path(folder) / f"margins_{spice_name}.txt", len(names))
    return margins_from(time, traces, names, periods, hz)


def label(hz):
    return f"{hz / 1e6:g} MHz" if hz >= 1e6 else f"{hz / 1e3:g} kHz"


def table(by_tone):
    """Every device's margin in mV at each tone, lowest first."""
    tones = sorted(by_tone)
    names = set(by_tone[tones[0]])
    for hz in tones[1:]:
        if set(by_tone[hz]) != names:
            raise measure.MeasureError(f"the devices at {label(hz)} differ from those at {label(tones[0])}")
    rows = sorted(names, key=lambda name: (min(by_tone[hz][name] for hz in tones), name))
    lines = ["".join(f"{label(hz):>9}" for hz in tones) + "   least VDS - VDsat in mV"]
    lines += ["".join(f"{1e3 * by_tone[hz][name]:9.1f}" for hz in tones) + f"   {name}" for name in rows]
    return "\n".join(lines) + "\n"


# BENCH
# Each side of the source swings emf, set from the pin gain for 200 mVppd across the pins.
SWING = """.param emf=0.1
VSP sp cm dc 0 ac 0.5 sin(0 {{emf}} {tone})
VSN cm sn dc 0 ac 0.5 sin(0 {{emf}} {tone})"""


def deck(env, devices, code, hz):
    spice_name, settling, periods, steps = TONES[hz]
    step = 1 / hz / steps
    stop = settling + periods / hz
    saves = " ".join(f"@n.xdut.xcore.{path}.n{'sg13_lv_' + kind}[vsat]" for path, kind, _ in devices)
    control = "\n".join([
        f"ac lin 1 {spice_name} {spice_name}",
        "let pins = abs(v(inp,inn))",
        "let emf = 0.05/pins",
        "alterparam emf = $&emf",
        "reset",
        f"save {saves}",
        f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
        "linearize",
        f"wrdata margins_{spice_name}.txt {saves}",
    ])
    title = f"vari-slope headroom of the Z stack and CMFB amplifiers at the HD3 swing, {label(hz)}"
    return search.deck(env, title, control, code, SWING.format(tone=spice_name))


def bench(env, folder, code):
    extracted = flatten(subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text()))
    schematic = flatten(subcircuits(with_includes(Path.cwd() / "cells" / "vs_core.spice")))
    devices = named(extracted, schematic)
    names = [name for _, _, name in devices]
    by_tone = {}
    for hz, (spice_name, *_) in TONES.items():
        search.run(folder, f"headroom_{spice_name}", deck(env, devices, code, hz), [f"margins_{spice_name}.txt"])
        by_tone[hz] = tone_margins(folder, hz, names)
    (folder / "headroom.txt").write_text(table(by_tone))

    margins = by_tone[FUNDAMENTAL_HZ]
    worst, value = smallest(margins, Z_STACK)
    print(f"headroom: least margin in the Z stack at {label(FUNDAMENTAL_HZ)} {1e3 * value:.1f} mV at {worst}",
          file=sys.stderr)
    low_hz, low_worst, low_value = least({hz: by_tone[hz] for hz in by_tone if hz != FUNDAMENTAL_HZ}, Z_STACK)
    print(f"headroom: least margin in the Z stack below {label(FUNDAMENTAL_HZ)} {1e3 * low_value:.1f} mV "
          f"at {low_worst}, {label(low_hz)}", file=sys.stderr)
    cmfb_hz, cmfb_worst, cmfb_value = least(by_tone, CMFB)
    print(f"headroom: least margin in the CMFB amplifiers {1e3 * cmfb_value:.1f} mV at {cmfb_worst}, "
          f"{label(cmfb_hz)}", file=sys.stderr)

    figures = {"margin_mv": 1e3 * value, "margin_lf_mv": 1e3 * low_value, "cmfb_margin_mv": 1e3 * cmfb_value}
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
