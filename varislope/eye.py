"""PRBS7 eye of the Verilog-A model behind the half-order trace, from a transient.

Each reach runs behind the inverse of its own shelf. Reach 0 takes the transistors' best code,
and the shorter reaches take the code whose model gain best fits their shelf.
"""

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from varislope import measure, search
from varislope.fit import REACHES, SHORTER_REACHES, FitError, corner_model, load_models
from varislope.measure import MeasureError


BIT_PERIOD = 1 / measure.BIT_RATE
EDGE_10_90 = 60e-12            # s, linear edges, so each ramp lasts EDGE_10_90 / 0.8
SWING = 0.2                    # V peak to peak, differential at the source EMF
SOURCE_CM = 0.6                # V
LOAD = "50f"                   # slicer input, each output to ground
PAD = "250f"                   # the chip's pad and ESD, each input to ground

SAMPLES_PER_BIT = 64
SETTLE_TOLERANCE_PCT = 0.5     # between the halves of the window, in points of the reference eye

# The source starts at mid level, and the model's input coupling (60 kHz) and the slow ends of
# both ladders then settle within about 20 pattern periods (2.5 us), see settle_pct.
SETTLE_PERIODS = 24
KEPT_PERIODS = 8


# PATTERN

def pattern(periods):
    """The PRBS7 repeated, as +1 and -1."""
    if not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"pattern periods must be a positive integer, got {periods!r}")
    return np.tile(measure.prbs(), periods)


def pwl_points(bits, high, low, bit_period=BIT_PERIOD, edge=EDGE_10_90):
    """Corners (time, level) of an NRZ waveform with linear edges.

    Bit k holds from k T to (k+1) T, and each change of level ramps from the start of its bit.
    The waveform starts at the mean level of the bits and ramps into the first bit.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.abs(bits) == 1):
        raise MeasureError("bits must be a non-empty sequence of +1 and -1")
    ramp = edge / 0.8
    if not 0 < ramp < bit_period:
        raise MeasureError(f"edge of {edge:g} s does not fit a bit of {bit_period:g} s")

    levels = np.where(bits > 0, high, low)
    points = [(0.0, float(levels.mean())), (ramp, levels[0])]
    for index in range(1, bits.size):
        if levels[index] != levels[index - 1]:
            start = index * bit_period
            points += [(start, levels[index - 1]), (start + ramp, levels[index])]
    points.append((bits.size * bit_period, levels[-1]))
    return points


def pwl_text(points):
    """The PWL(...) value of a source, four corners a line."""
    pairs = [f"{time:.6g} {level:.6g}" for time, level in points]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


# EYE

@dataclass
class Eye:
    ratio_pct: float           # height against the reference eye
    width_ps: float            # phases over which the eye is open
    settle_pct: float          # first half of the window less the second, same units as ratio_pct
    height: float              # V, flat gain removed
    reference_height: float    # V
    sampling_time: float       # s, a best sampling instant of the equalized waveform
    delay: float               # s, from the reference's sampling instant, within one pattern
    window_start: float        # s
    bit_period: float          # s


def _checked(time, traces, bit_period, pattern_length, periods):
    time = np.asarray(time, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if time.ndim != 1 or any(trace.shape != time.shape for trace in traces):
        raise MeasureError("time and waveforms differ in shape")
    if time.size < 16:
        raise MeasureError(f"waveform of {time.size} points is short")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(trace)) for trace in traces):
        raise MeasureError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not (np.isfinite(bit_period) and bit_period > 0):
        raise MeasureError(f"bit period must be positive, got {bit_period!r}")
    if not isinstance(pattern_length, (int, np.integer)) or pattern_length < 2:
        raise MeasureError(f"pattern length must be an integer of at least 2, got {pattern_length!r}")
    if not isinstance(periods, (int, np.integer)) or periods < 2 or periods % 2:
        raise MeasureError(f"periods must be an even integer of at least 2, got {periods!r}")

    span = periods * pattern_length * bit_period
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"waveform of {time[-1] - time[0]:g} s is shorter than {periods} pattern periods")
    inside = np.count_nonzero(time >= time[-1] - span * (1 + 1e-9))
    if inside < 4 * periods * pattern_length:
        raise MeasureError(f"{inside} points in the window, at least 4 a bit needed")
    return time, traces, span


def _reference_phase(reference, periods, pattern_length):
    """Best phase of the reference, its height there and its decisions.

    The reference decides every bit by its own sign. A phase counts only where those decisions
    repeat with the pattern and hold both levels.
    """
    best = None
    for phase in range(reference.shape[1]):
        samples = reference[:, phase]
        ones = samples > 0
        if ones.all() or not ones.any():
            continue
        if np.any(ones.reshape(periods, pattern_length) != ones[:pattern_length]):
            continue
        height = samples[ones].min() - samples[~ones].max()
        if best is None or height > best[1]:
            best = (phase, height, ones)
    if best is None:
        raise MeasureError(f"reference does not repeat with a pattern of {pattern_length} bits")
    if best[1] <= 0:
        raise MeasureError("reference eye is closed")
    return best


def _heights(samples, ones):
    """Eye height at every phase of a (bit, phase) array."""
    return samples[ones].min(axis=0) - samples[~ones].max(axis=0)


def _crossing(heights, start, step):
    """Distance in samples from start to where the height falls to zero, stepping by +1 or -1."""
    count = heights.size
    for distance in range(1, count):
        here, last = heights[(start + step * distance) % count], heights[(start + step * (distance - 1)) % count]
        if here <= 0:
            return distance - 1 + last / (last - here)
    raise MeasureError("eye is open at every phase")


def eye(time, wave, reference, bit_period, pattern_length, periods, flat_db=0.0,
        samples_per_bit=SAMPLES_PER_BIT, tolerance=SETTLE_TOLERANCE_PCT):
    """Eye height and width of an equalized waveform against a channel-free reference.

    The last periods whole patterns are resampled with samples_per_bit points a bit and taken as
    periodic. The flat gain (dB) is divided out of wave. Every phase and every bit alignment of
    wave against the reference's decisions is tried; a closed eye gives a negative ratio and no
    width. The height at the chosen phase from each half of the window must agree within
    tolerance, in points of the reference eye, else the waveform has not settled.
    """
    if not (isinstance(samples_per_bit, (int, np.integer)) and samples_per_bit >= 4):
        raise MeasureError(f"samples per bit must be an integer of at least 4, got {samples_per_bit!r}")
    if not np.isfinite(flat_db):
        raise MeasureError("flat gain is not finite")
    time, (wave, reference), span = _checked(time, (wave, reference), bit_period, pattern_length, periods)

    bits = periods * pattern_length
    step = bit_period / samples_per_bit
    start = time[-1] - span
    grid = start + step * np.arange(bits * samples_per_bit)
    wave = np.interp(grid, time, wave) / 10 ** (flat_db / 20)
    reference = np.interp(grid, time, reference)

    # REFERENCE
    phase, reference_height, ones = _reference_phase(reference.reshape(bits, samples_per_bit), periods,
                                                     pattern_length)

    # EVERY ALIGNMENT AND PHASE
    shifted = np.roll(wave, -phase).reshape(bits, samples_per_bit)
    heights = np.concatenate([_heights(np.roll(shifted, -delay, axis=0), ones) for delay in range(pattern_length)])
    offset = int(np.argmax(heights))
    height = heights[offset]
    delay, within = divmod(offset, samples_per_bit)

    # HALVES
    chosen = np.roll(shifted, -delay, axis=0)[:, within]
    halves = [_heights(part[:, None], mask)[0]
              for part, mask in zip(np.split(chosen, 2), np.split(ones, 2))]
    settle = 100 * (halves[0] - halves[1]) / reference_height
    if abs(settle) > tolerance:
        raise MeasureError(f"eye height moves by {settle:+.3f} points between the halves of the window, "
                           f"more than {tolerance:g}: not settled")

    # WIDTH
    width = 0.0
    if height > 0:
        width = step * (_crossing(heights, offset, -1) + _crossing(heights, offset, 1))

    return Eye(
        ratio_pct=float(100 * height / reference_height),
        width_ps=float(1e12 * width),
        settle_pct=float(settle),
        height=float(height),
        reference_height=float(reference_height),
        sampling_time=float(start + step * ((phase + offset) % grid.size)),
        delay=float(step * offset),
        window_start=float(start),
        bit_period=float(bit_period),
    )


def fold(time, wave, result):
    """The eye diagram over the measured window: phase in UI from 0 to 2 and the waveform.

    The phase is taken about the best sampling instant, which falls at 1.0 UI.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError("time and waveform differ in shape")
    inside = time >= result.window_start
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no data in the eye window")
    phase = np.mod((time[inside] - result.sampling_time) / result.bit_period + 1, 2)
    return phase, wave[inside]


def write_fold(path, phase, volts, flat_db, command):
    lines = [f"# phase_ui volts, flat gain of {flat_db:.3f} dB divided out, written by {command}"]
    lines += [f"{x:.6f} {y:.6e}" for x, y in zip(phase, volts)]
    Path(path).write_text("\n".join(lines) + "\n")


# REACHES

def model_code(frequency, gains, reach):
    """The code whose gain, a map from code to gain, has the least shape error against the reach's shelf."""
    fz, fp = measure.reach_shelf(reach)
    errors = {code: measure.shape_error_db(frequency, 20 * np.log10(np.abs(gain)), fz=fz, fp=fp)
              for code, gain in gains.items()}
    return measure.best_code(errors)


def trace_parameters(reach):
    """The trace's instance parameters at a shorter reach: its shelf with the corners exchanged."""
    fz, fp = measure.reach_shelf(reach)
    return f" f_zero={fp:.6g} f_pole={fz:.6g}"


def reach_figures(ratios, codes):
    """The eye ratio and code of each shorter reach, and the worst ratio over every reach."""
    missing = {reach for reach in REACHES if reach not in ratios}
    missing |= {reach for reach in SHORTER_REACHES if reach not in codes}
    if missing:
        raise MeasureError(f"no eye at reach {', '.join(map(str, sorted(missing)))}")
    figures = {f"ratio_r{reach}_pct": ratios[reach] for reach in SHORTER_REACHES}
    figures.update({f"code_r{reach}": codes[reach] for reach in SHORTER_REACHES})
    figures["ratio_reach_pct"] = min(ratios[reach] for reach in REACHES)
    return figures


def read_reach_waves(path, reaches):
    """Time, the waveform of each reach and the reference from the reach deck's file."""
    time, traces = measure.read_real(path, len(reaches) + 1)
    return time, dict(zip(reaches, traces)), traces[-1]


# BENCH

def deck(links, settle_periods, kept_periods, title, output="eye.txt"):
    """The source and the reference, and one trace and model for each link (suffix, instance, trace).

    Every link hangs on the one ideal source, so each sees the same pattern.
    """
    bits = pattern(settle_periods + kept_periods)
    source = pwl_text(pwl_points(bits, SWING / 4, -SWING / 4))
    stop = bits.size * BIT_PERIOD
    start = settle_periods * measure.prbs().size * BIT_PERIOD
    step = BIT_PERIOD / SAMPLES_PER_BIT
    circuits = []
    for suffix, instance, trace in links:
        heading = f"* REACH {suffix}\n" if suffix else ""
        circuits.append(f"""{heading}RSP{suffix} sp tp{suffix} 50
RSN{suffix} sn tn{suffix} 50
NTRACE{suffix} tp{suffix} tn{suffix} rp{suffix} rn{suffix} channel{trace}
CPADP{suffix} rp{suffix} 0 {PAD}
CPADN{suffix} rn{suffix} 0 {PAD}
NEQ{suffix} rp{suffix} rn{suffix} outp{suffix} outn{suffix} eq {instance}
CLP{suffix} outp{suffix} 0 {LOAD}
CLN{suffix} outn{suffix} 0 {LOAD}
""")
    nodes = " ".join(f"outp{suffix} outn{suffix}" for suffix, _, _ in links) + " refp refn"
    differences = "\n".join(f"let out{suffix} = v(outp{suffix}) - v(outn{suffix})" for suffix, _, _ in links)
    outputs = " ".join(f"out{suffix}" for suffix, _, _ in links) + " ref"
    body = "\n".join(circuits)
    return f"""{title}
.model channel vs_trace
.model eq vari_slope_model

* SOURCE
* {SWING * 1e3:g} mVppd EMF from 2 x 50 ohm, one PWL for both halves
VCM cm 0 {SOURCE_CM}
VSP sp cm {source}
ESN cm sn sp cm 1

* TRACE AND MODEL
{body}
* REFERENCE
RRP sp refp 50
RRN sn refn 50
RREF refp refn 100

.control
save {nodes}
tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
linearize {nodes}
{differences}
let ref = v(refp) - v(refn)
wrdata {output} {outputs}
.endc
.end
"""


def bench(env, folder, corner_model, settle_periods=SETTLE_PERIODS, kept_periods=KEPT_PERIODS):
    model = corner_model(env, folder)
    load_models(folder, ["trace"])
    title = f"vari-slope PRBS7 eye through the trace, model at code {model.code}"
    search.run(folder, "eye", deck([("", model.instance, "")], settle_periods, kept_periods, title), ["eye.txt"])

    time, (out, reference) = measure.read_real(folder / "eye.txt", 2)
    length = measure.prbs().size
    result = eye(time, out, reference, BIT_PERIOD, length, kept_periods, model.flat_db)
    phase, volts = fold(time, out / 10 ** (model.flat_db / 20), result)
    write_fold(folder / "eye_fold.txt", phase, volts, model.flat_db, "python3 -m varislope.eye")

    gain_db = 20 * np.log10(np.abs(model.gain))
    figures = {
        "ratio_pct": result.ratio_pct,
        "width_ps": result.width_ps,
        "settle_pct": result.settle_pct,
        "eye_ac_pct": measure.eye_ac_pct(model.frequency, model.gain, model.pin_ratio,
                                         measure.flat_gain_db(model.frequency, gain_db)),
        "code": model.code,
    }

    # SHORTER REACHES
    # The three share one transient, which takes about 1.7 times as long as one alone.
    codes = {reach: model_code(model.frequency, {code: model.reach_models[(reach, code)] for code in search.CODES},
                               reach)
             for reach in SHORTER_REACHES}
    links = [(f"{reach}", model.reach_instance(reach, codes[reach]), trace_parameters(reach))
             for reach in SHORTER_REACHES]
    title = "vari-slope PRBS7 eye of the shorter reaches, each behind the inverse of its shelf"
    search.run(folder, "eye_reach", deck(links, settle_periods, kept_periods, title, "eye_reach.txt"),
               ["eye_reach.txt"])
    time, waves, reference = read_reach_waves(folder / "eye_reach.txt", SHORTER_REACHES)
    ratios = {0: result.ratio_pct}
    for reach in SHORTER_REACHES:
        fz, fp = measure.reach_shelf(reach)
        gain_db = 20 * np.log10(np.abs(model.reach_models[(reach, codes[reach])]))
        flat_db = measure.flat_gain_db(model.frequency, gain_db, fz=fz, fp=fp)
        try:
            ratios[reach] = eye(time, waves[reach], reference, BIT_PERIOD, length, kept_periods, flat_db).ratio_pct
        except MeasureError as error:
            raise MeasureError(f"reach {reach}: {error}") from error
    figures.update(reach_figures(ratios, codes))
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m varislope.eye", file=sys.stderr)
        return 2
    # The eye needs no transistor gain at the shorter reaches.
    model = functools.partial(corner_model, reach_gains=False)
    return search.command("eye", lambda env, folder: bench(env, folder, model), (FitError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
