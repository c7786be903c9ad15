"""Trim-code search benches: shape and noise at the corner's best code.

Each bench writes its decks in $SIGNOFF_DIR around the netlist that signoff gives, with the
project's root as the working folder, and runs ngspice on one thread there.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from varislope import measure

CODES = range(16)
SPOT_HZ = 10e6
LOW_START_HZ = 10              # the PRBS15 eye's .ac: its lowest line is 30.5 kHz, the input corner about 69 kHz
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    values["reach"] = reach_setting(os.environ.get("SIGNOFF_REACH", "0"))
    return values


def reach_setting(text):
    """The reach of a run, 0 where a row does not set it; signoff gives it as a number such as 3.0."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"reach {text!r} is not a number") from None
    if not value.is_integer():
        raise BenchError(f"reach {text!r} is not a whole number")
    reach = int(value)
    try:
        measure.reach_shelf(reach)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return reach


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


QUIET_SOURCES = "VSP sp cm dc 0 ac 0.5\nVSN cm sn dc 0 ac 0.5"


def top_level(netlist, root):
    """The include of the schematic top level, or nothing where the netlist is the drawn macro."""
    text = Path(netlist).read_text()
    names = [name.lower() for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.I | re.M)]
    if not names:
        raise BenchError(f"{netlist} holds no subcircuit")
    if "vari_slope" in names:
        return ""
    return f".include {root / 'cells' / 'vari_slope.spice'}"


def deck(env, title, control, code, sources=QUIET_SOURCES):
    root = Path.cwd()
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{top_level(env['SIGNOFF_NETLIST'], root)}
.param vdd={env['SIGNOFF_VDD']}
.param code={code}
.param reach={env['reach']}
.include {root / 'benches' / 'fixture.spice'}
{sources}

.control
{control}
.endc
.end
"""


def run(folder, name, text, outputs):
    path = folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=1800)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{path} wrote no {output}")


def sweep_codes(env, folder):
    """Shape error from 1 to 100 MHz against the reach's shelf at every code, with the gain traces.

    Each code writes its pin gain v(outp,outn)/v(inp,inn) to gain_CODE.txt and, from the same
    .ac, the share of the source at the pins v(inp,inn)/v(sp,sn) to pins_CODE.txt. The traces
    map each code to (frequency, (pin gain, pin ratio)).
    """
    steps = []
    for code in CODES:
        steps += [f"alterparam code={code}", "reset", "ac dec 40 100k 100g",
                  "let gain = v(outp,outn)/v(inp,inn)", "let pins = v(inp,inn)/v(sp,sn)",
                  f"wrdata gain_{code}.txt gain", f"wrdata pins_{code}.txt pins"]
    outputs = [f"{name}_{code}.txt" for code in CODES for name in ("gain", "pins")]
    run(folder, "codes", deck(env, "vari-slope gain at every trim code", "\n".join(steps), 8), outputs)

    traces = {}
    for code in CODES:
        traces[code] = pin_traces(folder, f"gain_{code}.txt", f"pins_{code}.txt")
    fz, fp = measure.reach_shelf(env["reach"])
    errors = {code: measure.shape_error_db(frequency, 20 * np.log10(np.abs(gain)), fz=fz, fp=fp)
              for code, (frequency, (gain, _)) in traces.items()}
    return traces, errors


def pin_traces(folder, gain_name, pins_name):
    """Frequency, pin gain and pin ratio from two files of one .ac, which must share its axis."""
    frequency, (gain,) = measure.read_complex(folder / gain_name, 1)
    check, (pins,) = measure.read_complex(folder / pins_name, 1)
    if check.shape != frequency.shape or not np.allclose(check, frequency):
        raise measure.MeasureError(f"{gain_name} and {pins_name} differ in frequency")
    return frequency, (gain, pins)


def low_sweep(env, folder, code):
    """Pin gain and pin ratio of one code from LOW_START_HZ, for the PRBS15 eye."""
    control = "\n".join([
        f"ac dec 40 {LOW_START_HZ:g} 100g",
        "let gain = v(outp,outn)/v(inp,inn)",
        "let pins = v(inp,inn)/v(sp,sn)",
        "wrdata low_gain.txt gain",
        "wrdata low_pins.txt pins",
    ])
    run(folder, "low", deck(env, f"vari-slope gain from {LOW_START_HZ:g} Hz at the best trim code", control, code),
        ["low_gain.txt", "low_pins.txt"])
    return pin_traces(folder, "low_gain.txt", "low_pins.txt")


def linear_eye(frequency, gain, pins, order, fz=measure.FZ_HZ, fp=measure.FP_HZ):
    """The linear PRBS eye of one .ac behind the inverse of the shelf (fz, fp), divided by the
    flat gain of its own pin gain against that shelf."""
    flat = measure.flat_gain_db(frequency, 20 * np.log10(np.abs(gain)), fz=fz, fp=fp)
    return measure.eye_ac_pct(frequency, gain, pins, flat, order=order, fz=fz, fp=fp)


def shape(env, folder):
    traces, errors = sweep_codes(env, folder)
    code = measure.best_code(errors)
    frequency, (gain, pins) = traces[code]
    gain_db = 20 * np.log10(np.abs(gain))
    fz, fp = measure.reach_shelf(env["reach"])
    figures = {
        "err_db": errors[code],
        "err200_db": measure.shape_error_db(frequency, gain_db, f_high=200e6, fz=fz, fp=fp),
        "boost_db": measure.boost_db(frequency, gain_db),
        "code": code,
        "reach": env["reach"],
        "gap500_db": measure.nyquist_gap_db(frequency, gain_db, fz=fz, fp=fp),
        "eye_ac_pct": linear_eye(frequency, gain, pins, 7, fz, fp),
    }
    # The PRBS15 eye is judged at reach 0 only, so the other reaches skip its long sweep.
    if env["reach"] == 0:
        low_frequency, (low_gain, low_pins) = low_sweep(env, folder, code)
        figures["eye_ac15_pct"] = linear_eye(low_frequency, low_gain, low_pins, 15, fz, fp)
    return figures


def noise(env, folder):
    _, errors = sweep_codes(env, folder)
    code = measure.best_code(errors)
    control = "\n".join([
        "ac dec 40 1meg 100meg",
        "let pins = v(outp,outn)/v(inp,inn)",
        "let emf = v(outp,outn)/v(sp,sn)",
        "wrdata spot_gain.txt pins emf",
        "noise v(outp,outn) vsp dec 40 1meg 100meg",
        "setplot noise1",
        "wrdata spot_noise.txt onoise_spectrum",
    ])
    run(folder, "spot", deck(env, "vari-slope noise at the best trim code", control, code),
        ["spot_gain.txt", "spot_noise.txt"])

    frequency, (pins, emf) = measure.read_complex(folder / "spot_gain.txt", 2)
    noise_frequency, (density,) = measure.read_real(folder / "spot_noise.txt", 1)
    output = measure.value_at(noise_frequency, density, SPOT_HZ)
    pins_gain = 10 ** (measure.value_at(frequency, 20 * np.log10(np.abs(pins)), SPOT_HZ) / 20)
    emf_gain = 10 ** (measure.value_at(frequency, 20 * np.log10(np.abs(emf)), SPOT_HZ) / 20)
    return {
        "in_nv": 1e9 * measure.referred(output, pins_gain),
        "in_emf_nv": 1e9 * measure.referred(output, emf_gain),
        "code": code,
    }


def command(name, work, errors=()):
    """Run a command bench's work(env, folder) in $SIGNOFF_DIR and print its figures.

    Returns the exit status: 0, or 1 with the reason on stderr where the bench cannot give
    its figures.
    """
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        write_spiceinit(folder, env["PDK_ROOT"])
        figures = work(env, folder)
    except (BenchError, measure.MeasureError, OSError, subprocess.TimeoutExpired) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


def main(argv):
    benches = {"shape": shape, "noise": noise}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m varislope.search {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    return command(f"search {argv[1]}", benches[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
