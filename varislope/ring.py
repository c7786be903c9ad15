"""Figures of the ring oscillator benches, from the files that each run writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from varislope import measure

LOW, HIGH = 0.1, 0.9            # full swing, as shares of vdd
SETTLE_PERIODS = 3              # periods skipped after a start or a dither change
BIT_S = 1e-9
BINS = 8
COVERAGE_PERIODS = 1024
LFSR_SEED = 0xACE1
LFSR_TAPS = (15, 13, 12, 10)
OFF_AVERAGE_S = 1e-6            # the current with en low is averaged over the run's last microsecond


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


# EDGES

def crossing_indices(time, trace, level):
    """Sample before each crossing of a level, its interpolated instant and direction (+1 or -1)."""
    above = trace > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    return index, instants, np.where(above[index + 1], 1, -1)


def crossings(time, trace, level):
    """Interpolated instants at which a trace crosses a level, each with its direction (+1 or -1)."""
    _, instants, directions = crossing_indices(time, trace, level)
    return instants, directions


def full_swing_rises(time, trace, vdd):
    """Mid-supply instants of the rising edges that come from under LOW and reach HIGH."""
    marks = np.full(trace.shape, -1)
    marks[trace <= LOW * vdd] = 0
    marks[trace >= HIGH * vdd] = 1
    marked = np.nonzero(marks >= 0)[0]
    reached = marked[1:][np.diff(marks[marked]) == 1]
    index, instants, directions = crossing_indices(time, trace, vdd / 2)
    last = np.searchsorted(index, reached) - 1
    if np.any(last < 0) or np.any(directions[last] < 0):
        raise measure.MeasureError("a full-swing rise without a rising mid-supply crossing")
    return instants[last]


def level_at(time, trace, instants, vdd):
    """Logic level of a pin at each instant, 1 above half of vdd."""
    return (np.interp(instants, time, trace) > vdd / 2).astype(int)


def average(time, trace, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"fewer than 10 points from {start:.4g} to {stop:.4g} s")
    return np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# FREQUENCY

def dither_periods(time, clk, dither0, dither1, vdd):
    """Mean period of each dither state (d1 d0 as "00" to "11"), and the rising edges of each.

    A period counts when both of its edges fall in one state and at least SETTLE_PERIODS rising
    edges of that state come before it.
    """
    rises = full_swing_rises(time, clk, vdd)
    if rises.size < 2:
        raise measure.MeasureError("clk has fewer than two full-swing rising edges")
    states = 2 * level_at(time, dither1, rises, vdd) + level_at(time, dither0, rises, vdd)
    runs = np.split(np.arange(rises.size), np.nonzero(np.diff(states))[0] + 1)
    periods, edges = {}, {}
    for state in range(4):
        name = f"{state >> 1}{state & 1}"
        spans = [run[SETTLE_PERIODS:] for run in runs if states[run[0]] == state]
        spans = [span for span in spans if span.size >= 2]
        if not spans:
            raise measure.MeasureError(f"dither state {name} holds fewer than {SETTLE_PERIODS + 2} rising edges")
        span = max(spans, key=len)
        periods[name] = (rises[span[-1]] - rises[span[0]]) / (span.size - 1)
        edges[name] = rises[span]
    return periods, edges


def ringfreq(folder, vdd):
    time, (clk, dither0, dither1, supply) = measure.read_real(folder / "freq.txt", 4)
    periods, edges = dither_periods(time, clk, dither0, dither1, vdd)
    frequencies = {name: 1e-6 / period for name, period in periods.items()}
    fastest = edges["00"]
    return {
        **{f"f{name}_mhz": value for name, value in frequencies.items()},
        "fmin_mhz": min(frequencies.values()),
        "fmax_mhz": max(frequencies.values()),
        "step0_pct": 100 * (periods["01"] / periods["00"] - 1),
        "step1_pct": 100 * (periods["10"] / periods["00"] - 1),
        "step01_pct": 100 * (periods["11"] / periods["00"] - 1),
        "power_mw": 1e3 * average(time, supply, fastest[0], fastest[-1]),
    }


# PHASE COVERAGE

def lfsr_states(count, seed=LFSR_SEED):
    """The search logic's dither register before each of count clk rising edges."""
    state, states = seed, []
    for _ in range(count):
        states.append(state)
        feedback = 0
        for tap in LFSR_TAPS:
            feedback ^= state >> tap & 1
        state = (state << 1 | feedback) & 0xFFFF
    return np.array(states)


def coverage(instants, bit=BIT_S, bins=BINS):
    """Least and largest bin of the instants folded onto one bit, each over its even share."""
    instants = np.asarray(instants, dtype=float)
    if instants.size < bins:
        raise measure.MeasureError(f"{instants.size} instants for {bins} bins")
    counts = np.bincount(np.floor(np.mod(instants, bit) / bit * bins).astype(int) % bins, minlength=bins)
    share = instants.size / bins
    return counts.min() / share, counts.max() / share


def ringphase(folder, vdd):
    time, (clk, dither0, dither1, enable) = measure.read_real(folder / "phase.txt", 4)
    rises = full_swing_rises(time, clk, vdd)
    states = lfsr_states(rises.size)
    wrong = np.nonzero((level_at(time, dither0, rises, vdd) != states & 1)
                       | (level_at(time, dither1, rises, vdd) != states >> 1 & 1))[0]
    if wrong.size:
        raise measure.MeasureError(f"the dither pins leave the seeded pattern at clk rising edge {wrong[0]}")
    enable_instants, directions = crossings(time, enable, vdd / 2)
    if list(directions) != [1]:
        raise measure.MeasureError("en must rise once and stay high")
    rises = rises[rises > enable_instants[0]]
    if rises.size < COVERAGE_PERIODS:
        raise measure.MeasureError(f"{rises.size} clk rising edges after en rose, {COVERAGE_PERIODS} needed")
    rises = rises[:COVERAGE_PERIODS]
    least, largest = coverage(rises)
    return {"bin_min": least, "bin_max": largest, "mean_mhz": 1e-6 * (rises.size - 1) / (rises[-1] - rises[0])}


# START AND STOP

def phases(time, clk, vdd, start, stop):
    """Width and full-swing flag of each clk phase that ends between start and stop.

    A phase runs from one mid-supply crossing to the next, and is full swing when it reaches
    HIGH (a high phase) or LOW (a low phase).
    """
    index, instants, directions = crossing_indices(time, clk, vdd / 2)
    found = []
    for number in np.nonzero((instants[1:] > start) & (instants[1:] <= stop))[0] + 1:
        inside = clk[index[number - 1] + 1:index[number] + 1]
        if directions[number - 1] > 0:
            full = inside.max() >= HIGH * vdd
        else:
            full = inside.min() <= LOW * vdd
        found.append((instants[number] - instants[number - 1], bool(full)))
    return found


def stop_figures(time, clk, vdd, fall, rise_next, half_period):
    """Shares of the clk phases that end after en falls, and the highest clk level late in the stop.

    Each share is a phase's width over half_period, and 0 for a runt. Once clk has reached LOW
    after its last crossing, any rise above LOW is a runt as well. The level is taken over the
    second half of the time from that crossing to the next start.
    """
    shares = [width / half_period if full else 0.0 for width, full in phases(time, clk, vdd, fall, rise_next)]
    instants, _ = crossings(time, clk, vdd / 2)
    later = instants[(instants > fall) & (instants < rise_next)]
    last = later[-1] if later.size else fall
    tail = clk[(time > last) & (time < rise_next)]
    low = np.nonzero(tail <= LOW * vdd)[0]
    if low.size and np.any(tail[low[0]:] > LOW * vdd):
        shares.append(0.0)
    parked = clk[(time > (last + rise_next) / 2) & (time < rise_next)]
    if parked.size == 0:
        raise measure.MeasureError(f"no clk samples in the stop after {1e9 * fall:.1f} ns")
    return shares, float(parked.max())


def ringstart(folder, vdd):
    time, (clk, enable, supply) = measure.read_real(folder / "start.txt", 3)
    instants, directions = crossings(time, enable, vdd / 2)
    if instants.size < 3 or directions[0] != 1 or np.any(directions[1:] == directions[:-1]) or directions[-1] != -1:
        raise measure.MeasureError("en must rise and fall in pairs and end low")
    if time[-1] - instants[-1] < 2 * OFF_AVERAGE_S:
        raise measure.MeasureError("en is low for less than the off current's settling and average")
    rises = full_swing_rises(time, clk, vdd)
    starts, start_shares, stop_shares, parked = [], [], [], []
    pairs = list(zip(instants[0::2], instants[1::2]))
    for number, (rise, fall) in enumerate(pairs):
        rise_next = pairs[number + 1][0] if number + 1 < len(pairs) else time[-1]
        running = rises[(rises > rise) & (rises < fall)]
        if running.size < SETTLE_PERIODS + 3:
            raise measure.MeasureError(f"en high from {1e9 * rise:.1f} ns: {running.size} full-swing clk edges")
        steady = running[SETTLE_PERIODS:]
        half_period = (steady[-1] - steady[0]) / (steady.size - 1) / 2
        starts.append((running[0] - rise, 2 * half_period))
        early = phases(time, clk, vdd, rise, running[SETTLE_PERIODS])
        start_shares.append(min(width / half_period if full else 0.0 for width, full in early))
        shares, level = stop_figures(time, clk, vdd, fall, rise_next, half_period)
        stop_shares += shares
        parked.append(level)
    if not stop_shares:
        raise measure.MeasureError("no clk phase ends after en falls")
    return {
        "start_periods": max(delay / period for delay, period in starts),
        "start_ns": 1e9 * max(delay for delay, _ in starts),
        "start_phase": min(start_shares),
        "stop_phase": min(stop_shares),
        "parked_v": max(parked),
        "stops": len(pairs),
        "off_ua": 1e6 * average(time, supply, time[-1] - OFF_AVERAGE_S, time[-1]),
    }


def main(argv):
    benches = {"ringfreq": ringfreq, "ringphase": ringphase, "ringstart": ringstart}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m varislope.ring {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](run_folder(), corner_vdd())
    except measure.MeasureError as error:
        print(f"ring {argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
