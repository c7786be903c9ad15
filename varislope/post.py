"""Figures of the deck benches, from the files that each run writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from varislope import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def gain_db(path):
    frequency, (gain,) = measure.read_complex(path, 1)
    if np.any(gain == 0):
        raise measure.MeasureError(f"{path}: zero gain")
    return frequency, 20 * np.log10(np.abs(gain))


# BENCHES

def ac(folder):
    frequency, gain = gain_db(folder / "gain.txt")
    return {
        "err_db": measure.shape_error_db(frequency, gain),
        "boost_db": measure.boost_db(frequency, gain),
    }


def harmonics(path, fundamental):
    """Third and second harmonic and the pin swing over the last ten periods of a sine run."""
    time, (output, pins) = measure.read_real(path, 2)
    inside = time >= time[-1] - 10 / fundamental - 1e-12
    return {
        "hd3_dbc": measure.harmonic_dbc(time, output, fundamental, harmonic=3, periods=10),
        "hd2_dbc": measure.harmonic_dbc(time, output, fundamental, harmonic=2, periods=10),
        "pins_mvpp": 1e3 * (pins[inside].max() - pins[inside].min()),
    }


def hd3(folder):
    figures = harmonics(folder / "hd3.txt", 10e6)
    figures["node_mvpp"] = swing_mvpp(folder / "node.txt", 10e6)
    return figures


def swing_mvpp(path, fundamental, periods=10):
    """Peak-to-peak of a trace over its last periods, in mV."""
    time, (trace,) = measure.read_real(path, 1)
    inside = time >= time[-1] - periods / fundamental - 1e-12
    if time[-1] - time[0] < periods / fundamental:
        raise measure.MeasureError(f"{path}: shorter than {periods} periods")
    return 1e3 * (trace[inside].max() - trace[inside].min())


HD3_300M_HZ = 300e6
HD3_300M_STEPS_MVPP = (50, 75, 100, 125, 150, 175, 200, 250, 300, 350, 400)   # as in benches/hd3_300m.sp
HD3_300M_PERIODS = 12
HD3_LIMIT_DBC = -36            # the hd3 row's limit
PIN_SWING_TOLERANCE = 0.1      # measured pin swing against the step's own


def hd3_300m(folder):
    """Largest pin swing at 300 MHz whose third harmonic stays at or under HD3_LIMIT_DBC."""
    swings, levels, figures = [], [], {}
    for step in HD3_300M_STEPS_MVPP:
        time, (output, pins) = measure.read_real(folder / f"hd3_300m_{step}.txt", 2)
        swing = 1e3 * measure.fundamental_pp(time, pins, HD3_300M_HZ, periods=HD3_300M_PERIODS)
        if abs(swing / step - 1) > PIN_SWING_TOLERANCE:
            raise measure.MeasureError(f"hd3_300m_{step}.txt: {swing:.4g} mVppd on the pins, "
                                       f"not the step's {step} mVppd")
        level = measure.harmonic_dbc(time, output, HD3_300M_HZ, harmonic=3, periods=HD3_300M_PERIODS)
        swings.append(swing)
        levels.append(level)
        figures[f"hd3_{step}mv_dbc"] = level
    return {"in300_mvppd": measure.largest_input(swings, levels, HD3_LIMIT_DBC), **figures}


def probed_margin(folder, loop):
    """Phase margin of a loop from the two runs of its Tian probe."""
    frequency, (vx1, iv1) = measure.read_complex(folder / f"{loop}_voltage.txt", 2)
    check, (vx2, iv2) = measure.read_complex(folder / f"{loop}_current.txt", 2)
    if not np.allclose(check, frequency):
        raise measure.MeasureError(f"{loop} probe runs differ in frequency")
    ratio = measure.tian_return_ratio((vx1, iv1), (vx2, iv2))
    return measure.phase_margin_deg(frequency, ratio)


def cmfb(folder):
    return {f"pm_{loop}_deg": probed_margin(folder, loop) for loop in ("out", "z")}


def corecmfb(folder):
    return {"pm_z_deg": probed_margin(folder, "z")}


def dmloop(folder):
    return {"pm_deg": probed_margin(folder, "dm")}


def offset(folder):
    frequency, (output, gates) = measure.read_complex(folder / "gates.txt", 2, minimum=1)
    gain = output[0] / gates[0]
    differential = float(measure.read_columns(folder / "dc.txt", 2, minimum=1)[0, 1])
    return {"vos_mv": 1e3 * measure.referred(differential, gain), "gain_gates": abs(gain)}


def power(folder):
    time, (supply,) = measure.read_real(folder / "supply.txt", 1)
    window = time >= time[-1] - 2e-6
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("fewer than 10 points in the last 2 us")
    average = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    return {"power_mw": 1e3 * average}


def startup_bands(label, traces, operating):
    """The start-up criteria: (name, values, target, tolerance) for measure.settle_time.

    traces are the output CM, vrefo, Z CM, vrefz, gate CM, vgin, supply current, nbias, nvdta
    and both input tail sources; operating holds the last five at the operating point.
    """
    outcm, vrefo, zcm, vrefz, gatecm, vgin, current, bias, vdta, source_p, source_n = traces
    supply, nbias, nvdta, tail_p, tail_n = operating
    return [
        (f"{label} output CM", outcm - vrefo, 0.0, 0.010),
        (f"{label} Z CM", zcm - vrefz, 0.0, 0.010),
        (f"{label} gate CM", gatecm - vgin, 0.0, 0.010),
        (f"{label} supply current", current, supply, 0.10 * abs(supply)),
        (f"{label} nbias", bias, nbias, 0.010),
        (f"{label} nvdta", vdta, nvdta, 0.010),
        (f"{label} input tail p", source_p, tail_p, 0.010),
        (f"{label} input tail n", source_n, tail_n, 0.010),
    ]


def startup(folder):
    operating = measure.read_columns(folder / "op.txt", 10, minimum=1)[0, 1::2]
    latest = 0.0
    for run in ("zero", "rail"):
        time, traces = measure.read_real(folder / f"{run}.txt", 11)
        latest = max(latest, measure.settle_time(time, startup_bands(run, traces, operating)))
    return {"settle_us": 1e6 * latest}


PD_AVERAGE_S = 1e-6            # the supply current in power-down is averaged over its last microsecond


def edges(time, pin):
    """Times at which a logic pin crosses half its swing, each with its new level (0 or 1)."""
    pin = np.asarray(pin, dtype=float)
    high = pin.max()
    if high <= 0:
        return []
    level = (pin > high / 2).astype(int)
    changes = np.nonzero(np.diff(level))[0] + 1
    return [(float(time[index]), int(level[index])) for index in changes]


def modes(folder):
    """Return to the start-up criteria after each reach change and each power-down exit.

    The events are read off the pins' own waveforms: a reach change is any edge of reach0 or
    reach1, and power-down spans pd's rising edge to its falling edge. Each window runs from
    its event to the next event or the end of the run.
    """
    operating = measure.read_columns(folder / "op.txt", 10, minimum=1)[0, 1::2]
    time, columns = measure.read_real(folder / "modes.txt", 14)
    traces, (reach0, reach1, pd) = columns[:11], columns[11:]
    reach_events = sorted(edges(time, reach0) + edges(time, reach1))
    pd_events = edges(time, pd)
    if len(reach_events) < 2:
        raise measure.MeasureError("the reach pins never change and change back")
    if len(pd_events) < 2 or [level for _, level in pd_events] != [1, 0] * (len(pd_events) // 2):
        raise measure.MeasureError("pd does not rise and fall in pairs")
    boundaries = sorted({start for start, _ in reach_events + pd_events}) + [np.inf]

    def settle(start, label):
        window = (time >= start) & (time < boundaries[boundaries.index(start) + 1])
        return measure.settle_time(time[window], startup_bands(label, [trace[window] for trace in traces],
                                                               operating))

    reach_settle = max(settle(start, f"reach change at {1e6 * start:.2f} us") for start, _ in reach_events)
    reach_windows = (time >= reach_events[0][0]) & (time < boundaries[boundaries.index(reach_events[-1][0]) + 1])
    outcm, vrefo, zcm, vrefz = traces[:4]
    reach_step = max(np.abs(outcm - vrefo)[reach_windows].max(), np.abs(zcm - vrefz)[reach_windows].max())
    wakes, currents = [], []
    for (rise, _), (fall, _) in zip(pd_events[0::2], pd_events[1::2]):
        held = (time >= fall - PD_AVERAGE_S) & (time < fall)
        if fall - PD_AVERAGE_S < rise or np.count_nonzero(held) < 10:
            raise measure.MeasureError(f"power-down from {1e6 * rise:.2f} us is too short to average")
        current = traces[6][held]
        currents.append(np.trapezoid(current, time[held]) / (time[held][-1] - time[held][0]))
        wakes.append(settle(fall, f"wake at {1e6 * fall:.2f} us"))
    return {"reach_settle_us": 1e6 * reach_settle, "reach_step_mv": 1e3 * reach_step, "wake_us": 1e6 * max(wakes),
            "pd_current_ua": 1e6 * max(currents), "cycles": len(wakes)}


# The switches' share of their rppd segments at tt: switch_a over segment_a and switch_b over
# segment_b from `signoff sim signoff/vari_slope.toml reachswitch --corner tt`, on the sizes that
# cells/vs_core.spice has held since commit c6a0907. The segments were sized with that share
# counted in, so only the share's spread over the corners moves the shelf.
SWITCH_SHARE_TT = {"a": 754.18 / 6282.3, "b": 315.28 / 2387.4}
SEGMENT_SHARE = {"a": 0.48, "b": 1.25}            # of G_z at reach 0, from the reach table
REACH_SEGMENTS = {1: ("a",), 2: ("b",), 3: ("a", "b")}
T0_REACH_0 = 9.0


def reach_shelf_moved(reach, shift):
    """The (fz, fp) of a reach whose G_z is (1 + shift) times its nominal value.

    fz follows G_z squared and T0 falls as 1/G_z, with sqrt(fp) = (1 + T0) sqrt(fz).
    """
    fz, _ = measure.reach_shelf(reach)
    ratio = 1 + sum(SEGMENT_SHARE[name] for name in REACH_SEGMENTS[reach])
    moved_fz = fz * (1 + shift) ** 2
    t0 = T0_REACH_0 / (ratio * (1 + shift))
    return moved_fz, moved_fz * (1 + t0) ** 2


def switch_cost_db(resistances):
    """Largest shape error over reaches 1 to 3 that the switches' spread from tt costs.

    resistances holds switch_a, switch_b, segment_a and segment_b in ohm at one corner. Each
    segment's conductance is compared with that of the same segment whose switch kept its tt
    share of the rppd, and the reach's G_z moves by the difference.
    """
    errors = {}
    for name in ("a", "b"):
        switch, segment = resistances[f"switch_{name}"], resistances[f"segment_{name}"]
        if switch <= 0 or segment <= 0:
            raise measure.MeasureError(f"segment {name}: resistances must be positive")
        errors[name] = segment * (1 + SWITCH_SHARE_TT[name]) / (segment + switch) - 1
    frequency = np.logspace(5, 9, 401)
    worst = 0.0
    for reach, names in REACH_SEGMENTS.items():
        ratio = 1 + sum(SEGMENT_SHARE[name] for name in names)
        shift = sum(SEGMENT_SHARE[name] * errors[name] for name in names) / ratio
        moved = 20 * np.log10(np.abs(measure.shelf(frequency, *reach_shelf_moved(reach, shift))))
        fz, fp = reach_shelf_moved(reach, 0.0)
        worst = max(worst, measure.shape_error_db(frequency, moved, fz=fz, fp=fp))
    return worst


def reachswitch(folder):
    names = ("switch_a", "switch_b", "segment_a", "segment_b", "sense")
    resistances = read_printed(folder / "run.log", names)
    return {"cost_db": switch_cost_db(resistances),
            "switch_a_pct": 100 * resistances["switch_a"] / (resistances["switch_a"] + resistances["segment_a"]),
            "switch_b_pct": 100 * resistances["switch_b"] / (resistances["switch_b"] + resistances["segment_b"])}


def read_printed(path, names):
    """Values that an ngspice print wrote as 'name = value', each exactly once."""
    if not Path(path).is_file():
        raise measure.MeasureError(f"{path} is missing")
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in names:
            name = fields[0].strip()
            if name in values:
                raise measure.MeasureError(f"{path}: {name} printed twice")
            try:
                values[name] = float(fields[1])
            except ValueError:
                raise measure.MeasureError(f"{path}: {name} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def cmhold(folder):
    outcm, vrefo, zcm, vrefz, cmo, cmz = measure.read_columns(folder / "cm.txt", 12, minimum=1)[0, 1::2]
    _, deviation = measure.worst_deviation([("output", outcm, vrefo), ("Z", zcm, vrefz)])
    return {"cm_err_mv": 1e3 * deviation, "cmo_v": cmo, "cmz_v": cmz}


def hd3lf(folder):
    return harmonics(folder / "hd3lf.txt", 1e6)


BUFFER_PINS_MVPP = 200     # as in benches/bufferhd3.sp


def bufferhd3(folder):
    figures = harmonics(folder / "bufferhd3.txt", 10e6)
    if abs(figures["pins_mvpp"] - BUFFER_PINS_MVPP) > PIN_SWING_TOLERANCE * BUFFER_PINS_MVPP:
        raise measure.MeasureError(f"input swing {figures['pins_mvpp']:.1f} mVppd, not {BUFFER_PINS_MVPP}")
    return figures


SPOT_HZ = 10e6
OUTPUT_CM_V = 0.8              # as in benches/inputnoise.sp
OUTPUT_CM_TOLERANCE_V = 0.02


def inputnoise(folder):
    """Noise of the input stage alone at SPOT_HZ, referred to its pins by the gain of the same run."""
    outp, outn = measure.read_columns(folder / "op.txt", 4, minimum=1)[0, 1::2]
    for name, level in (("outp", outp), ("outn", outn)):
        if abs(level - OUTPUT_CM_V) > OUTPUT_CM_TOLERANCE_V:
            raise measure.MeasureError(f"{name} sits at {level:.4g} V, not at the loads' {OUTPUT_CM_V} V")
    frequency, (gain,) = measure.read_complex(folder / "gain.txt", 1)
    noise_frequency, (density,) = measure.read_real(folder / "noise.txt", 1)
    output = measure.value_at(noise_frequency, density, SPOT_HZ)
    gain_db = measure.value_at(frequency, 20 * np.log10(np.abs(gain)), SPOT_HZ)
    return {"in_nv": 1e9 * measure.referred(output, 10 ** (gain_db / 20)), "gain_db": gain_db}


def main(argv):
    benches = {"ac": ac, "hd3": hd3, "hd3_300m": hd3_300m, "cmfb": cmfb, "corecmfb": corecmfb, "dmloop": dmloop, "offset": offset, "power": power,
               "startup": startup, "modes": modes, "reachswitch": reachswitch, "cmhold": cmhold, "hd3lf": hd3lf, "bufferhd3": bufferhd3,
               "inputnoise": inputnoise}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m varislope.post {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](run_folder())
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
