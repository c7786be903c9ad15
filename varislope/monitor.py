"""Figures of the eye monitor's comparator and threshold DAC benches, from the files each run writes."""

import sys

import numpy as np

from varislope import measure
from varislope.post import run_folder

LSB_LOW_MV = 160 / 256
LSB_HIGH_MV = 320 / 256
CODES = 256


# EDGES

def crossings(time, values, level, rising=True):
    """Times at which a trace crosses a level in one direction, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[found], values[found + 1]
    return time[found] + (level - start) / (end - start) * (time[found + 1] - time[found])


def clock_edges(time, clock, minimum):
    """Rising and falling midpoint crossings of a full-swing clock, at least `minimum` rising ones."""
    high = float(np.max(clock))
    if high <= 0.5:
        raise measure.MeasureError(f"the clock never swings (peak {high:.3g} V)")
    rising = crossings(time, clock, high / 2, rising=True)
    falling = crossings(time, clock, high / 2, rising=False)
    if len(rising) < minimum:
        raise measure.MeasureError(f"{len(rising)} rising clock edges, at least {minimum} needed")
    return rising, falling, high


def sample(time, values, at):
    """A trace at given times, by linear interpolation, inside its span only."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise measure.MeasureError("a sample time lies outside the data")
    return np.interp(at, time, values)


# THRESHOLD DAC

def transfer(path):
    """V(refp,refn) and the reference common mode at codes 0 to 255 from one sweep."""
    code, (differential, common) = measure.read_real(path, 2)
    if len(code) != CODES or not np.allclose(code, np.arange(CODES), atol=1e-6):
        raise measure.MeasureError(f"{path}: the sweep does not hold codes 0 to 255 in steps of 1")
    return differential, common


def linearity(differential, lsb_nominal):
    """Full scale over nominal, worst |DNL| in LSB, the number of steps that do not rise, and code 0's offset in LSB."""
    full_scale = differential[-1] - differential[0]
    if full_scale <= 0:
        raise measure.MeasureError("the transfer does not rise from code 0 to code 255")
    lsb = full_scale / (CODES - 1)
    steps = np.diff(differential) / lsb
    return {"fs": full_scale / ((CODES - 1) * lsb_nominal), "dnl": float(np.max(np.abs(steps - 1))),
            "reversals": int(np.count_nonzero(steps <= 0)), "offset": differential[0] / lsb_nominal}


def dac(folder):
    figures, reversals, swap, offset = {}, 0, 0.0, 0.0
    for name, lsb_mv in (("low", LSB_LOW_MV), ("high", LSB_HIGH_MV)):
        straight, common = transfer(folder / f"{name}.txt")
        swapped, swapped_common = transfer(folder / f"{name}_swapped.txt")
        found = linearity(straight, 1e-3 * lsb_mv)
        reversals += found["reversals"] + linearity(-swapped, 1e-3 * lsb_mv)["reversals"]
        swap = max(swap, float(np.max(np.abs(straight + swapped))) / (1e-3 * lsb_mv))
        offset = max(offset, abs(found["offset"]))
        both = np.concatenate([common, swapped_common])
        figures |= {f"fs_{name}": found["fs"], f"dnl_{name}_lsb": found["dnl"],
                    f"cm_{name}_v": float(np.mean(both)), f"cm_{name}_span_mv": 1e3 * float(np.ptp(both))}
    return figures | {"reversals": reversals, "offset_lsb": offset, "swap_dc_lsb": swap}


def swap_error(path):
    """Largest error of V(refp,refn) just before each clock edge, in LSB of full scale at code 255.

    The run holds sign low before the clock starts, which gives the settled value; a sign that is
    high at the sample expects the same value negated.
    """
    time, (clock, sign, differential) = measure.read_real(path, 3)
    rising, _, high = clock_edges(time, clock, 6)
    settled = float(sample(time, differential, rising[0] - 1e-9)[0])
    if abs(settled) < 1e-3:
        raise measure.MeasureError(f"{path}: the held threshold is {1e3 * settled:.3g} mV, not full scale")
    at = rising[2:] - 50e-12
    levels = sample(time, sign, at) > high / 2
    if levels.all() or not levels.any():
        raise measure.MeasureError(f"{path}: the sign never toggles between samples")
    expected = np.where(levels, -settled, settled)
    return float(np.max(np.abs(sample(time, differential, at) - expected))) / (abs(settled) / (CODES - 1))


def swap(folder):
    errors = {name: swap_error(folder / f"{name}.txt") for name in ("low", "high")}
    return {"swap_lsb": max(errors.values()), "swap_low_lsb": errors["low"], "swap_high_lsb": errors["high"]}


# COMPARATOR

def decisions(time, clock, hit, minimum):
    """For each rising clock edge but the last: the edge, hit's level before the next one, and when hit moved."""
    rising, _, high = clock_edges(time, clock, minimum)
    if np.max(hit) < high / 2:
        raise measure.MeasureError("hit never rises")
    found = []
    for edge, following in zip(rising[:-1], rising[1:]):
        inside = (time >= edge) & (time <= following - 20e-12)
        before = sample(time, hit, edge)[0] > high / 2
        after = sample(time, hit, following - 20e-12)[0] > high / 2
        moved = crossings(time[inside], hit[inside], high / 2, rising=not before)
        found.append((edge, after, moved[0] - edge if after != before and len(moved) else None))
    return found


def decide(folder):
    """Worst time from a rising clock edge to hit's new level, skipping the first two decisions.

    A decision with the wrong level, or one that is late past the next edge, is counted as missed
    and given the whole period.
    """
    time, (clock, hit, overdrive) = measure.read_real(folder / "decide.txt", 3)
    found = decisions(time, clock, hit, 8)[2:]
    period = float(np.median(np.diff([edge for edge, _, _ in found])))
    worst, missed = 0.0, 0
    for edge, level, delay in found:
        wanted = sample(time, overdrive, edge)[0] > 0
        if level != wanted or delay is None:
            missed += 1
            delay = period
        worst = max(worst, delay)
    return {"decide_ns": 1e9 * worst, "missed": missed, "decisions": len(found)}


def kick(folder):
    """Largest move of V(outp,outn) from its value just before each rising clock edge, until 0.8 ns past the fall."""
    time, (clock, differential) = measure.read_real(folder / "kick.txt", 2)
    rising, falling, _ = clock_edges(time, clock, 8)
    worst = 0.0
    for edge in rising:
        later = falling[falling > edge]
        if not len(later):
            break
        end = min(later[0] + 0.8e-9, time[-1])
        base = sample(time, differential, edge - 50e-12)[0]
        inside = (time >= edge - 50e-12) & (time <= end)
        worst = max(worst, float(np.max(np.abs(differential[inside] - base))))
    return {"kick_mv": 1e3 * worst}


INPUT_HZ = 100e6               # as in benches/moncap.sp


def capacitance_ff(path):
    """Capacitance that a unit AC source sees, from its current at INPUT_HZ."""
    frequency, (current,) = measure.read_complex(path, 1, minimum=1)
    if not np.isclose(frequency[0], INPUT_HZ):
        raise measure.MeasureError(f"{path}: read at {frequency[0]:g} Hz, not {INPUT_HZ:g}")
    value = -current[0].imag / (2 * np.pi * INPUT_HZ)
    if value <= 0:
        raise measure.MeasureError(f"{path}: the source sees no capacitance ({1e15 * value:.3g} fF)")
    return 1e15 * value


def cap(folder):
    reset, decided = (capacitance_ff(folder / f"{name}.txt") for name in ("reset", "decided"))
    return {"cin_ff": max(reset, decided), "cin_reset_ff": reset, "cin_decided_ff": decided}


def integration_window(path):
    """Time from the first rising clock midpoint until a latch output reaches 10% of the clock's swing."""
    time, (clock, first, second) = measure.read_real(path, 3)
    rising, _, high = clock_edges(time, clock, 1)
    latch = np.maximum(first, second)
    started = crossings(time, latch, 0.1 * high)
    started = started[started > rising[0]]
    if not len(started):
        raise measure.MeasureError(f"{path}: the latch never starts")
    return started[0] - rising[0]


def integrated_noise(frequency, density, window):
    """RMS of an input-referred density seen through an integration over `window` seconds (sinc squared)."""
    if frequency[-1] < 20 / window:
        raise measure.MeasureError(f"the noise data ends at {frequency[-1]:g} Hz, under 20 over the window")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(weighted, frequency)))


def noise(folder):
    """The input stage alone with ideal thresholds, and with the DAC's network on each range."""
    window = integration_window(folder / "window.txt")
    figures = {"window_ns": 1e9 * window}
    for name, label in (("stage", "noise_mv"), ("total", "noise_dac_low_mv"), ("total_high", "noise_dac_high_mv")):
        frequency, (density,) = measure.read_real(folder / f"{name}.txt", 1)
        figures[label] = 1e3 * integrated_noise(frequency, density, window)
    return figures


def offset(folder):
    """Trip point of the ramp: the midpoint of the inputs at the last decision low and the first high."""
    time, (clock, hit, ramp) = measure.read_real(folder / "ramp.txt", 3)
    found = decisions(time, clock, hit, 20)[2:]
    levels = np.array([level for _, level, _ in found])
    inputs = sample(time, ramp, [edge for edge, _, _ in found])
    if np.any(np.diff(inputs) <= 0):
        raise measure.MeasureError("the input does not ramp up")
    changes = np.nonzero(np.diff(levels.astype(int)))[0]
    if len(changes) != 1 or levels[0]:
        raise measure.MeasureError(f"the decisions change {len(changes)} times, not once from low to high")
    trip = 0.5 * (inputs[changes[0]] + inputs[changes[0] + 1])
    return {"vos_mv": 1e3 * trip, "step_mv": 1e3 * (inputs[changes[0] + 1] - inputs[changes[0]])}


def average(time, values, span):
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"fewer than 10 points in the last {1e9 * span:g} ns")
    return np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0])


def power(folder):
    time, (supply,) = measure.read_real(folder / "supply.txt", 1)
    if time[-1] < 1.1e-6:
        raise measure.MeasureError("the run is shorter than 1.1 us")
    return {"power_mw": 1e3 * average(time, supply, 1e-6)}


def off(folder):
    currents = {}
    for name in ("low", "high"):
        time, (current,) = measure.read_real(folder / f"{name}.txt", 1)
        currents[name] = 1e6 * average(time, current, 200e-9)
    return {"off_ua": max(currents.values()), "off_pins_low_ua": currents["low"], "off_pins_high_ua": currents["high"]}


def main(argv):
    benches = {"dac": dac, "swap": swap, "decide": decide, "kick": kick, "cap": cap, "noise": noise,
               "offset": offset, "power": power, "off": off}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m varislope.monitor {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](run_folder())
    except measure.MeasureError as error:
        print(f"monitor {argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
