"""Measurements of the vari-slope benches, computed from ngspice data files."""

import math

import numpy as np

FZ_HZ = 2.5e6
FP_HZ = 250e6

# The shelf of each reach, (fz, fp), from the reach table of the architecture. G_z grows by 1,
# 1.48, 2.25 and 2.73 times, so fz follows its square and the rise 1 + T0 falls as 1/G_z.
REACH_SHELVES = {0: (2.5e6, 250e6), 1: (5.5e6, 275e6), 2: (12.7e6, 320e6), 3: (18.6e6, 345e6)}


def reach_shelf(reach):
    """The (fz, fp) of a reach setting, 0 to 3."""
    if isinstance(reach, bool) or reach not in REACH_SHELVES:
        raise MeasureError(f"no reach {reach!r}; the reaches are 0 to 3")
    return REACH_SHELVES[reach]


class MeasureError(ValueError):
    """Raised where the data cannot give the figure."""


# DATA FILES

def read_columns(path, columns, minimum=2):
    """Read an ngspice wrdata file as an array of the given number of columns."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return parse_rows(path, lines, columns, minimum)


def parse_rows(path, lines, columns, minimum=2, first=1):
    """Rows of numbers from text lines, blank lines skipped; first is the number of lines[0]."""
    rows = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from error
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data is not finite")
    return data


def print_figures(figures):
    """Each figure as "name = value", the form in which a bench reports."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_complex(path, traces, minimum=2):
    """Read frequency and complex traces from wrdata output of complex vectors.

    ngspice writes each complex vector as three columns: frequency, real part, imaginary part.
    """
    data = read_columns(path, 3 * traces, minimum)
    frequency = data[:, 0]
    for index in range(1, traces):
        if not np.allclose(data[:, 3 * index], frequency):
            raise MeasureError(f"{path}: traces do not share one frequency axis")
    values = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(traces)]
    _check_axis(frequency, path)
    return frequency, values


def read_real(path, traces):
    """Read an axis and real traces from wrdata output of real vectors (two columns each)."""
    data = read_columns(path, 2 * traces)
    axis = data[:, 0]
    for index in range(1, traces):
        if not np.allclose(data[:, 2 * index], axis):
            raise MeasureError(f"{path}: traces do not share one axis")
    _check_axis(axis, path)
    return axis, [data[:, 2 * index + 1] for index in range(traces)]


def _check_axis(axis, name):
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name}: axis is not increasing")


# SHAPE

def shelf(frequency, fz=FZ_HZ, fp=FP_HZ):
    """The half-order shelf (1 + (s/wz)^0.5) / (1 + (s/wp)^0.5) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + np.sqrt(s / (2 * np.pi * fz))) / (1 + np.sqrt(s / (2 * np.pi * fp)))


def shelf_db(frequency, fz=FZ_HZ, fp=FP_HZ):
    """Magnitude in dB of the half-order shelf."""
    return 20 * np.log10(np.abs(shelf(frequency, fz, fp)))


def in_window(frequency, values, f_low, f_high):
    """The points of a trace, real or complex, from f_low to f_high."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    values = values.astype(complex if np.iscomplexobj(values) else float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise MeasureError("frequency and values differ in shape")
    if not f_low < f_high:
        raise MeasureError("window edges are not in order")
    _check_axis(frequency, "frequency")
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"data from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    inside = (frequency >= f_low * (1 - 1e-9)) & (frequency <= f_high * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than 10 points in the window")
    return frequency[inside], values[inside]


def shelf_difference_db(frequency, gain_db, f_low, f_high, fz=FZ_HZ, fp=FP_HZ):
    """The dB difference of a gain from the shelf inside a window."""
    frequency, gain_db = in_window(frequency, gain_db, f_low, f_high)
    return gain_db - shelf_db(frequency, fz, fp)


def shape_error_db(frequency, gain_db, f_low=1e6, f_high=100e6, fz=FZ_HZ, fp=FP_HZ):
    """Error against the shelf left after the best flat gain: half the peak-to-peak of the dB difference."""
    difference = shelf_difference_db(frequency, gain_db, f_low, f_high, fz, fp)
    return 0.5 * (difference.max() - difference.min())


def flat_gain_db(frequency, gain_db, f_low=1e6, f_high=100e6, fz=FZ_HZ, fp=FP_HZ):
    """The flat gain that the shape error removes: the midpoint of the dB difference from the shelf."""
    difference = shelf_difference_db(frequency, gain_db, f_low, f_high, fz, fp)
    return 0.5 * (difference.max() + difference.min())


def gain_at_db(frequency, gain_db, target):
    """Gain in dB at one frequency, interpolated on a log-frequency axis."""
    return value_at(frequency, gain_db, target)


def value_at(frequency, values, target):
    """A real trace at one frequency, interpolated on a log-frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.size < 2:
        raise MeasureError("trace and frequency differ in length or are short")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the data")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def boost_db(frequency, gain_db, f_low=1e6, f_high=100e6):
    """Gain at f_high less the gain at f_low."""
    return gain_at_db(frequency, gain_db, f_high) - gain_at_db(frequency, gain_db, f_low)


def best_code(errors):
    """Code with the least error, from a mapping of code to error."""
    if not errors:
        raise MeasureError("no codes to choose from")
    for code, error in errors.items():
        if error is None or not math.isfinite(error):
            raise MeasureError(f"code {code} has no error figure")
    return min(errors, key=lambda code: (errors[code], code))


# LINK

BIT_RATE = 1e9
PACKAGE_POLE_HZ = 1e9


def nyquist_gap_db(frequency, gain_db, f_nyquist=BIT_RATE / 2, f_low=1e6, f_high=100e6, fz=FZ_HZ, fp=FP_HZ):
    """How far the gain lies below the shelf at the Nyquist frequency, the flat gain taken out."""
    flat = flat_gain_db(frequency, gain_db, f_low, f_high, fz, fp)
    return float(shelf_db(f_nyquist, fz, fp) + flat - gain_at_db(frequency, gain_db, f_nyquist))


def trace(frequency, fz=FZ_HZ, fp=FP_HZ, package=PACKAGE_POLE_HZ):
    """The half-order trace: the shelf with its corners exchanged, then the package pole."""
    pole = 1 + 1j * np.asarray(frequency, dtype=float) / package
    return shelf(frequency, fz=fp, fp=fz) / pole


PRBS_TAPS = {7: 6, 15: 14}       # order: second tap of x^order + x^tap + 1
EYE_SEARCH_BITS = 4               # bits either side of the correlation peak that the eye search tries
EYE_EVERY_LIMIT = 10 ** 7         # samples x bits up to which every delay and phase is tried (PRBS7: 5e5)


def prbs(order=7):
    """One period of the PRBS from x^order + x^(order-1) + 1, seeded with ones, as +1 and -1.

    Orders 7 (127 bits) and 15 (32767 bits) are known.
    """
    if order not in PRBS_TAPS:
        raise MeasureError(f"no PRBS of order {order!r}; known: {sorted(PRBS_TAPS)}")
    tap = PRBS_TAPS[order]
    state = [1] * order
    bits = []
    for _ in range(2 ** order - 1):
        bit = state[order - 1] ^ state[tap - 1]
        bits.append(state[order - 1])
        state = [bit] + state[:-1]
    return 2 * np.array(bits, dtype=float) - 1


def complex_at(frequency, gain, targets):
    """A complex gain at other frequencies: magnitude in dB and unwrapped phase, both on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.ndim != 1 or frequency.size < 10:
        raise MeasureError("gain and frequency differ in length or are short")
    _check_axis(frequency, "frequency")
    if frequency[0] <= 0 or np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("gain is zero or not finite, or the axis starts at zero")
    targets = np.asarray(targets, dtype=float)
    if targets.min() < frequency[0] * (1 - 1e-9) or targets.max() > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"data from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                           f"{targets.min():g} to {targets.max():g} Hz")
    axis = np.log10(frequency)
    where = np.log10(np.clip(targets, frequency[0], frequency[-1]))
    magnitude = np.interp(where, axis, 20 * np.log10(np.abs(gain)))
    phase = np.interp(where, axis, np.unwrap(np.angle(gain)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def delivered(frequency, gain, pin_ratio, targets):
    """What the trace's 100 ohm source delivers through the circuit, at the target frequencies.

    gain is the pin gain v(outp,outn)/v(inp,inn) and pin_ratio is v(inp,inn)/v(sp,sn), both
    from one .ac of the bench, whose source is 50 ohm a side. pin_ratio is Zin/(Zin + 100),
    1/2 for an ideal 100 ohm termination, so the trace, defined into 100 ohm, delivers
    2 pin_ratio times its own response to the pins of the circuit's own input impedance. A
    pin_ratio outside the disc |r - 1/2| < 1/2 would need an input with a negative real part,
    which the passive termination cannot have: a swapped, inverted or wrong trace.
    """
    if pin_ratio is None:
        raise MeasureError("no pin ratio v(inp,inn)/v(sp,sn) was given")
    pin_ratio = np.asarray(pin_ratio, dtype=complex)
    if pin_ratio.shape != np.shape(frequency):
        raise MeasureError("pin ratio and frequency differ in length")
    share = complex_at(frequency, pin_ratio, targets)
    if not np.all(np.abs(share - 0.5) < 0.5):
        worst = share[np.argmax(np.abs(share - 0.5))]
        raise MeasureError(f"pin ratio {worst:.4g} is no passive input's Zin/(Zin + 100): "
                           "swapped or inverted traces")
    return 2 * share * complex_at(frequency, gain, targets)


def linear_eye_pct(bits, response, samples_per_bit=32, search_bits=EYE_SEARCH_BITS, every_limit=EYE_EVERY_LIMIT):
    """Eye of a repeating pattern through a linear response, against the channel-free eye.

    bits is one period of +1 and -1; response holds the complex response at the pattern's
    harmonics 1 to points/2 (points = bits x samples_per_bit). The pattern repeats, so its
    response is exact from those harmonics; the mean is left out of both. Where points x bits
    is at most every_limit (PRBS7), every delay and sampling phase is tried. A longer pattern
    takes its bit alignment from the peak of the circular cross-correlation of the received
    wave with the pattern, and tries every sampling point within search_bits bits either side
    of it. The eye height at the best one is given in percent of the channel-free eye; a closed
    eye is negative.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 2 or not np.all(np.abs(bits) == 1) or np.all(bits == bits[0]):
        raise MeasureError("bits must hold both +1 and -1")
    if not (isinstance(samples_per_bit, (int, np.integer)) and samples_per_bit >= 4):
        raise MeasureError(f"samples per bit must be an integer of at least 4, got {samples_per_bit!r}")
    points = bits.size * samples_per_bit
    response = np.asarray(response, dtype=complex)
    if response.shape != (points // 2,):
        raise MeasureError(f"response holds {response.size} harmonics, {points // 2} needed")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response is not finite")

    wave = np.repeat(bits, samples_per_bit)
    sent = np.fft.rfft(wave)
    sent[0] = 0
    spectrum = sent.copy()
    spectrum[1:] *= response
    received = np.fft.irfft(spectrum, n=points)

    # ALIGNMENT: received[n + lag] follows wave[n] best.
    reach = search_bits * samples_per_bit
    if points * bits.size <= every_limit or 2 * reach + samples_per_bit >= points:
        offsets = np.arange(points)
    else:
        lag = int(np.argmax(np.fft.irfft(spectrum * np.conj(sent), n=points)))
        offsets = (lag + np.arange(-reach, reach + samples_per_bit)) % points

    # SAMPLING POINTS
    ones, zeros = bits > 0, bits < 0
    starts = np.arange(bits.size) * samples_per_bit
    rows = max(1, 2 ** 22 // bits.size)
    best = -np.inf
    for first in range(0, offsets.size, rows):
        chunk = offsets[first:first + rows]
        samples = received[(starts[None, :] + chunk[:, None]) % points]
        height = samples[:, ones].min(axis=1) - samples[:, zeros].max(axis=1)
        best = max(best, float(height.max()))
    return 100 * best / 2


def eye_ac_pct(frequency, gain, pin_ratio, flat_db, order=7, samples_per_bit=32, bit_rate=BIT_RATE,
               fz=FZ_HZ, fp=FP_HZ):
    """Linear PRBS eye through the trace and a measured circuit, against the channel-free eye.

    gain is v(outp,outn)/v(inp,inn) and pin_ratio v(inp,inn)/v(sp,sn) from one .ac, so the
    trace drives the circuit's own input impedance (see delivered). The response is divided by
    the flat gain flat_db, the one that the shape error removes from the pin gain. order picks
    PRBS7 or PRBS15 at bit_rate; the data must cover the pattern's lowest line. fz and fp give
    the shelf whose inverse the trace is.
    """
    if not np.isfinite(flat_db):
        raise MeasureError("flat gain is not finite")
    bits = prbs(order)
    points = bits.size * samples_per_bit
    harmonics = np.arange(1, points // 2 + 1) * bit_rate / bits.size
    response = trace(harmonics, fz, fp) * delivered(frequency, gain, pin_ratio, harmonics) / 10 ** (flat_db / 20)
    return linear_eye_pct(bits, response, samples_per_bit)


# LOOP GAIN

def tian_return_ratio(voltage_run, current_run):
    """Return ratio T of a loop broken by a Tian probe, closed loop 1/(1+T).

    The probe is a series source Vprobe from the driving side x to the loaded side y, and a
    current source into x. voltage_run holds (v(x), i(Vprobe)) with the voltage source at 1,
    current_run the same with the current source at 1. A differential probe passes half the
    difference of its two sides. Negative feedback gives a positive T at low frequency.
    """
    vx1, iv1 = (np.asarray(value, dtype=complex) for value in voltage_run)
    vx2, iv2 = (np.asarray(value, dtype=complex) for value in current_run)
    if not vx1.shape == iv1.shape == vx2.shape == iv2.shape or vx1.size == 0:
        raise MeasureError("probe runs differ in length or are empty")
    closed = 2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2
    if np.any(closed == 1):
        raise MeasureError("probe data gives an infinite return ratio")
    return closed / (1 - closed)


def phase_margin_deg(frequency, ratio):
    """Worst phase margin of a return ratio T over its unity-gain crossings.

    With negative feedback the margin is 180 less the phase lag at the crossing. A loop whose
    T is negative at low frequency feeds back positively, and we print minus the margin that
    the loop would have with the right sign, so a reversed loop never reads as stable.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.size < 3:
        raise MeasureError("loop gain data is missing or short")
    _check_axis(frequency, "loop gain")
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("loop gain is not finite")
    if ratio[0].real == 0:
        raise MeasureError("sign of the low-frequency loop gain is undecided")

    negative_feedback = ratio[0].real > 0
    loop = ratio if negative_feedback else -ratio
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)

    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        if above[0]:
            raise MeasureError("loop gain stays above unity over the whole sweep")
        return 180.0 if negative_feedback else -180.0

    margins = []
    for index in crossings:
        lower, upper = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = -lower / (upper - lower)
        crossing = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 - abs(crossing))
    margin = float(min(margins))
    return margin if negative_feedback else -abs(margin)


# DISTORTION

def _periods_spectrum(time, value, fundamental, harmonic, periods):
    """Spectrum of the last whole periods, resampled uniformly, over the number of samples.

    Returns the spectrum and the number of periods, which is the fundamental's bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 16:
        raise MeasureError("waveform is missing or short")
    _check_axis(time, "waveform")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform is not finite")
    period = 1 / fundamental
    available = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    count = available if periods is None else periods
    if count < 1 or count > available:
        raise MeasureError(f"waveform holds {available} whole periods, {count} needed")

    start = time[-1] - count * period
    samples = 64 * harmonic * count
    grid = start + np.arange(samples) * (count * period / samples)
    uniform = np.interp(grid, time, value)
    return np.fft.rfft(uniform - uniform.mean()) / samples, count


def harmonic_dbc(time, value, fundamental, harmonic=3, periods=None):
    """Level of one harmonic against the fundamental, from the last whole periods of a waveform."""
    spectrum, count = _periods_spectrum(time, value, fundamental, harmonic, periods)
    first = abs(spectrum[count])
    # a tone at another frequency leaves only leakage in the fundamental's bin
    if first == 0 or first ** 2 < 0.5 * np.sum(np.abs(spectrum[1:]) ** 2):
        raise MeasureError("the fundamental carries less than half of the waveform's power")
    return float(20 * np.log10(max(abs(spectrum[harmonic * count]), 1e-30) / first))


def fundamental_pp(time, value, fundamental, periods=None):
    """Peak-to-peak amplitude of the fundamental alone, from the last whole periods of a waveform."""
    spectrum, count = _periods_spectrum(time, value, fundamental, 3, periods)
    return float(4 * abs(spectrum[count]))


def largest_input(amplitudes, levels, limit):
    """The amplitude at which a level first rises above its limit, interpolated on log amplitude.

    amplitudes and levels are pairs of steps in any order; the steps are taken in order of
    amplitude, and the first crossing from at-or-below the limit to above it is interpolated
    linearly in level against the amplitude in dB. Every input below the figure meets the
    limit. The smallest step must meet the limit and some step must exceed it, or the steps do
    not bracket the figure.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != levels.shape or amplitudes.size < 2:
        raise MeasureError("amplitudes and levels differ in length, or fewer than two steps")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(levels)) and math.isfinite(limit)):
        raise MeasureError("amplitudes, levels or limit are not finite")
    if np.any(amplitudes <= 0):
        raise MeasureError("amplitudes must be positive")
    order = np.argsort(amplitudes, kind="stable")
    amplitudes, levels = amplitudes[order], levels[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasureError("two steps share one amplitude")
    above = np.flatnonzero(levels > limit)
    if above.size == 0:
        raise MeasureError(f"the level stays at or below {limit:g} up to {amplitudes[-1]:g}")
    first = int(above[0])
    if first == 0:
        raise MeasureError(f"the level is above {limit:g} already at the smallest step, {amplitudes[0]:g}")
    low, high = np.log10(amplitudes[first - 1:first + 1])
    share = (limit - levels[first - 1]) / (levels[first] - levels[first - 1])
    return float(10 ** (low + share * (high - low)))


# OFFSET AND NOISE

def referred(output, gain):
    """An output quantity referred to the input by the magnitude of a gain."""
    gain = abs(complex(gain))
    if not math.isfinite(gain) or gain == 0:
        raise MeasureError("gain is zero or not finite")
    return output / gain


def worst_deviation(pairs):
    """Largest magnitude of value less target over (name, value, target) triples, with its name."""
    if not pairs:
        raise MeasureError("nothing to compare")
    worst = None
    for name, value, target in pairs:
        if not (math.isfinite(value) and math.isfinite(target)):
            raise MeasureError(f"{name} is not finite")
        deviation = abs(value - target)
        if worst is None or deviation > worst[1]:
            worst = (name, deviation)
    return worst


# START-UP

def settle_time(time, traces):
    """Time after which every trace stays within its band for the rest of the run.

    traces is a list of (name, values, target, tolerance). A trace outside its band at the end
    of the run never settled, and the error names it.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not traces:
        raise MeasureError("no start-up data")
    _check_axis(time, "start-up")
    latest = time[0]
    for name, values, target, tolerance in traces:
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{name}: trace and time differ in length")
        if tolerance <= 0:
            raise MeasureError(f"{name}: tolerance must be positive")
        outside = np.nonzero(np.abs(values - target) > tolerance)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == time.size - 1:
            raise MeasureError(f"{name} never settled: {values[-1]:.4g} against {target:.4g}")
        latest = max(latest, time[last + 1])
    return float(latest - time[0])
