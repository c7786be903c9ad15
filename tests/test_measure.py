import math

import numpy as np
import pytest

from varislope import measure
from varislope.measure import MeasureError

FREQUENCY = np.logspace(5, 9, 401)


# SHAPE

def test_shelf_plus_flat_gain_has_no_shape_error():
    gain = measure.shelf_db(FREQUENCY) + 7.3
    assert measure.shape_error_db(FREQUENCY, gain) == pytest.approx(0, abs=1e-9)


def test_ripple_gives_its_amplitude():
    ripple = 0.4 * np.sin(2 * np.pi * np.log10(FREQUENCY) / 0.7)
    gain = measure.shelf_db(FREQUENCY) + ripple
    assert measure.shape_error_db(FREQUENCY, gain) == pytest.approx(0.4, abs=0.01)


def test_shape_error_catches_a_doubled_zero_and_swapped_corners():
    doubled = measure.shelf_db(FREQUENCY, fz=5e6)
    swapped = measure.shelf_db(FREQUENCY, fz=250e6, fp=2.5e6)
    assert measure.shape_error_db(FREQUENCY, doubled) > 0.8
    assert measure.shape_error_db(FREQUENCY, swapped) > 10


def test_shape_window_outside_data_fails():
    short = FREQUENCY[FREQUENCY < 50e6]
    with pytest.raises(MeasureError):
        measure.shape_error_db(short, measure.shelf_db(short))
    with pytest.raises(MeasureError):
        measure.shape_error_db(FREQUENCY, measure.shelf_db(FREQUENCY), f_low=1e8, f_high=1e6)


def test_boost_of_the_shelf_and_its_sign():
    gain = measure.shelf_db(FREQUENCY)
    s_low, s_high = 2j * np.pi * 1e6, 2j * np.pi * 100e6
    shelf = lambda s: abs((1 + np.sqrt(s / (2 * np.pi * 2.5e6))) / (1 + np.sqrt(s / (2 * np.pi * 250e6))))
    expected = 20 * np.log10(shelf(s_high) / shelf(s_low))
    assert measure.boost_db(FREQUENCY, gain) == pytest.approx(expected, abs=0.01)
    assert measure.boost_db(FREQUENCY, gain, f_low=100e6, f_high=1e6) == pytest.approx(-expected, abs=0.01)


def test_value_at_interpolates_on_log_axis():
    frequency = np.array([1e6, 1e7, 1e8])
    assert measure.value_at(frequency, [1.0, 2.0, 3.0], 10 ** 7.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.value_at(frequency, [1.0, 2.0, 3.0], 1e9)


def test_best_code_takes_the_least_error_in_either_order():
    assert measure.best_code({3: 0.9, 7: 0.4, 11: 0.6}) == 7
    assert measure.best_code({11: 0.6, 7: 0.4, 3: 0.9}) == 7
    assert measure.best_code({4: 0.5, 2: 0.5}) == 2
    with pytest.raises(MeasureError):
        measure.best_code({})
    with pytest.raises(MeasureError):
        measure.best_code({1: float("nan")})


# LINK

WIDE = np.logspace(5, 11, 241)
IDEAL = np.full(WIDE.size, 0.5 + 0j)      # v(inp,inn)/v(sp,sn) of an ideal 100 ohm termination


def two_pole_eye(first, second, bit=1e-9):
    """Worst-case eye of two real poles from their step response, found by brute force in time."""
    tau1, tau2 = 1 / (2 * np.pi * first), 1 / (2 * np.pi * second)

    def step(t):
        t = np.maximum(t, 0)
        return 1 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)

    best = -np.inf
    for phase in np.linspace(0, 2 * bit, 801):
        cursors = [step(phase + k * bit) - step(phase + (k - 1) * bit) for k in range(-1, 30)]
        main = step(phase) - step(phase - bit)
        best = max(best, main - (sum(abs(c) for c in cursors) - abs(main)))
    return 100 * best


def test_ideal_shelf_has_no_gap_and_an_open_eye():
    gain = measure.shelf(WIDE)
    gain_db = 20 * np.log10(np.abs(gain))
    assert measure.nyquist_gap_db(WIDE, gain_db) == pytest.approx(0, abs=1e-3)
    # Only the package pole is left, which costs 2 exp(-2 pi) of the eye.
    assert measure.eye_ac_pct(WIDE, gain, IDEAL, 0.0) == pytest.approx(100 * (1 - 2 * math.exp(-2 * math.pi)), abs=0.05)


def test_single_pole_gap_and_eye():
    pole = 500e6
    gain = 3.0 * measure.shelf(WIDE) / (1 + 1j * WIDE / pole)
    gain_db = 20 * np.log10(np.abs(gain))
    droop = 10 * np.log10(1 + (100e6 / pole) ** 2)
    expected = 10 * np.log10(2) - droop / 2
    assert measure.nyquist_gap_db(WIDE, gain_db) == pytest.approx(expected, abs=0.01)
    flat = measure.flat_gain_db(WIDE, gain_db)
    assert flat == pytest.approx(20 * np.log10(3.0) - droop / 2, abs=0.01)
    # The flat gain is the midpoint of the droop, so the pattern arrives 1 + droop/2 dB high.
    expected_eye = two_pole_eye(1e9, pole) * 10 ** (droop / 40)
    assert measure.eye_ac_pct(WIDE, gain, IDEAL, flat) == pytest.approx(expected_eye, abs=0.3)


def test_eye_removes_the_flat_gain_and_keeps_the_sign():
    gain = measure.shelf(WIDE) / (1 + 1j * WIDE / 400e6)
    reference = measure.eye_ac_pct(WIDE, gain, IDEAL, 0.0)
    assert measure.eye_ac_pct(WIDE, 2 * gain, IDEAL, 20 * np.log10(2)) == pytest.approx(reference, abs=1e-6)
    assert measure.eye_ac_pct(WIDE, 2 * gain, IDEAL, 0.0) == pytest.approx(2 * reference, abs=1e-6)
    assert measure.eye_ac_pct(WIDE, -gain, IDEAL, 0.0) < 0


def test_eye_needs_the_phase_of_the_gain():
    delayed = measure.shelf(WIDE) * np.exp(-2j * np.pi * WIDE * 0.3e-9)
    assert measure.eye_ac_pct(WIDE, delayed, IDEAL, 0.0) > 99
    conjugate = np.conj(measure.shelf(WIDE))
    assert measure.eye_ac_pct(WIDE, conjugate, IDEAL, 0.0) < 90


def test_prbs7_period():
    bits = measure.prbs()
    assert bits.size == 127
    assert np.count_nonzero(bits > 0) == 64
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([bits, bits])) != 0))
    assert runs.max() == 7


def test_link_input_faults():
    gain = measure.shelf(WIDE)
    gain_db = 20 * np.log10(np.abs(gain))
    with pytest.raises(MeasureError):
        measure.nyquist_gap_db(WIDE[::-1], gain_db[::-1])
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(WIDE[::-1], gain[::-1], IDEAL, 0.0)
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(WIDE, gain[:-1], IDEAL, 0.0)
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(WIDE[WIDE < 5e9], gain[WIDE < 5e9], IDEAL[WIDE < 5e9], 0.0)
    with pytest.raises(MeasureError):
        measure.nyquist_gap_db(WIDE[WIDE < 400e6], gain_db[WIDE < 400e6])


# TERMINATION

def channel_free(frequency, scale=1.0):
    """A circuit that undoes the trace exactly, so that the pins pass the sent pattern."""
    return scale / measure.trace(frequency)


def resistive(frequency, zin):
    """v(inp,inn)/v(sp,sn) of a resistive input behind the 2 x 50 ohm source."""
    return np.full(np.size(frequency), zin / (zin + 100) + 0j)


def test_delivered_is_twice_the_pin_share_of_the_pin_gain():
    zin = 100 + 1 / (2j * np.pi * WIDE * 1e-12)
    ratio = zin / (zin + 100)
    gain = measure.shelf(WIDE)
    assert np.allclose(measure.delivered(WIDE, gain, ratio, WIDE), 2 * ratio * gain, rtol=1e-9)


def test_a_200_ohm_input_gives_four_thirds_of_the_matched_eye():
    matched = measure.eye_ac_pct(WIDE, channel_free(WIDE), resistive(WIDE, 100.0), 0.0)
    assert matched == pytest.approx(100, abs=0.05)
    high = measure.eye_ac_pct(WIDE, channel_free(WIDE), resistive(WIDE, 200.0), 0.0)
    assert high == pytest.approx(4 / 3 * matched, rel=1e-9)
    low = measure.eye_ac_pct(WIDE, channel_free(WIDE), resistive(WIDE, 50.0), 0.0)
    assert low == pytest.approx(2 / 3 * matched, rel=1e-9)


def test_a_swapped_inverted_or_missing_pin_ratio_fails():
    gain, ratio = channel_free(WIDE, 3.0), resistive(WIDE, 100.0)
    assert measure.eye_ac_pct(WIDE, gain, ratio, 20 * np.log10(3)) == pytest.approx(100, abs=0.05)
    for bad in (gain, -ratio, ratio[:-1], None):
        with pytest.raises(MeasureError):
            measure.eye_ac_pct(WIDE, gain if bad is not gain else ratio, bad, 0.0)
    garbled = ratio.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(WIDE, gain, garbled, 0.0)


# PRBS15 AND THE ALIGNMENT

LOW = np.logspace(1, 11, 401)


def harmonics(bits, samples_per_bit=32):
    return np.arange(1, bits.size * samples_per_bit // 2 + 1) * measure.BIT_RATE / bits.size


def every_alignment_pct(bits, response, samples_per_bit=32):
    """The eye by trying every delay and phase, as the measurement did before its alignment search."""
    points = bits.size * samples_per_bit
    spectrum = np.fft.rfft(np.repeat(bits, samples_per_bit))
    spectrum[0] = 0
    spectrum[1:] *= response
    received = np.fft.irfft(spectrum, n=points)
    starts = np.arange(bits.size) * samples_per_bit
    samples = received[(starts[None, :] + np.arange(points)[:, None]) % points]
    height = samples[:, bits > 0].min(axis=1) - samples[:, bits < 0].max(axis=1)
    return 100 * height.max() / 2


@pytest.mark.parametrize("order, length", [(7, 127), (15, 32767)])
def test_prbs_is_a_maximal_sequence(order, length):
    bits = measure.prbs(order)
    assert bits.size == length
    assert np.count_nonzero(bits > 0) == (length + 1) // 2
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([bits, bits])) != 0))
    assert runs.max() == order
    # An m-sequence correlates with itself to -1 at every shift but none.
    correlation = np.rint(np.fft.irfft(np.abs(np.fft.rfft(bits)) ** 2, n=length))
    assert correlation[0] == length
    assert np.all(correlation[1:] == -1)


def test_prbs7_is_the_default_and_an_unknown_order_fails():
    assert np.array_equal(measure.prbs(), measure.prbs(7))
    assert np.all(measure.prbs()[:7] == 1)
    with pytest.raises(MeasureError):
        measure.prbs(9)


@pytest.mark.parametrize("order", [7, 15])
def test_a_flat_channel_and_gain_give_the_full_eye(order):
    bits = measure.prbs(order)
    assert measure.linear_eye_pct(bits, np.ones(harmonics(bits).size)) == pytest.approx(100, abs=1e-9)


def test_a_single_pole_gives_its_worst_case_eye():
    # Sampled at the end of a bit, a pole at fc leaves a = exp(-2 pi fc T) of each step for the
    # bits after, so the worst case is 1 - 2a. The rectangle is band-limited at half the sample
    # rate, which costs 0.4 points at 32 samples a bit and 0.03 at 512.
    expected = 100 * (1 - 2 * math.exp(-math.pi))
    prbs7 = measure.prbs(7)
    pole = lambda f, fc=500e6: 1 / (1 + 1j * f / fc)
    assert measure.linear_eye_pct(prbs7, pole(harmonics(prbs7, 512)), 512) == pytest.approx(expected, abs=0.05)
    prbs15 = measure.prbs(15)
    assert measure.linear_eye_pct(prbs15, pole(harmonics(prbs15))) == pytest.approx(expected, abs=0.5)
    slower = 100 * (1 - 2 * math.exp(-math.pi / 2))
    assert measure.linear_eye_pct(prbs15, pole(harmonics(prbs15), 250e6)) == pytest.approx(slower, abs=1.2)


def test_prbs15_through_the_inverse_of_the_trace_is_the_full_eye():
    ideal = resistive(LOW, 100.0)
    assert measure.eye_ac_pct(LOW, channel_free(LOW), ideal, 0.0, order=15) == pytest.approx(100, abs=0.05)


def test_prbs15_catches_a_factor_of_two_and_a_swapped_sign():
    ideal = resistive(LOW, 100.0)
    doubled = channel_free(LOW, 2.0)
    assert measure.eye_ac_pct(LOW, doubled, ideal, 0.0, order=15) == pytest.approx(200, abs=0.1)
    assert measure.eye_ac_pct(LOW, doubled, ideal, 20 * np.log10(2), order=15) == pytest.approx(100, abs=0.05)
    assert measure.eye_ac_pct(LOW, channel_free(LOW), ideal, 20 * np.log10(2), order=15) == pytest.approx(50, abs=0.05)
    assert measure.eye_ac_pct(LOW, -channel_free(LOW), ideal, 0.0, order=15) < 0


def test_a_long_delay_is_found_by_the_alignment():
    bits = measure.prbs(15)
    delay = (12345 + 13 / 32) / measure.BIT_RATE
    shifted = np.exp(-2j * np.pi * harmonics(bits) * delay)
    assert measure.linear_eye_pct(bits, shifted) == pytest.approx(100, abs=1e-6)


def test_prbs7_tries_every_alignment_and_the_search_finds_the_same_open_eye():
    bits = measure.prbs(7)
    f = harmonics(bits)
    open_eyes = [
        1 / (1 + 1j * f / 300e6),
        measure.shelf(f) * measure.trace(f) / (1 + 1j * f / 700e6),
        (0.6 + 0.4 * np.exp(-2j * np.pi * f * 0.5e-9)) * np.exp(-2j * np.pi * f * 40.3e-9),
        np.conj(1 / (1 + 1j * f / 500e6)),
    ]
    closed = -1 / (1 + 1j * f / 400e6)
    for response in open_eyes + [closed]:
        assert measure.linear_eye_pct(bits, response) == every_alignment_pct(bits, response)
    # The correlation search, which PRBS15 takes, on the same open eyes.
    for response in open_eyes:
        assert every_alignment_pct(bits, response) > 0
        assert measure.linear_eye_pct(bits, response, every_limit=0) == every_alignment_pct(bits, response)
    assert measure.linear_eye_pct(bits, closed, every_limit=0) < 0


def test_prbs15_short_or_garbled_input_fails():
    ideal = resistive(LOW, 100.0)
    gain = channel_free(LOW)
    # Data from 100 kHz misses PRBS15's lowest line at 30.5 kHz.
    with pytest.raises(MeasureError, match="does not cover"):
        measure.eye_ac_pct(WIDE, channel_free(WIDE), IDEAL, 0.0, order=15)
    garbled = gain.copy()
    garbled[200] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(LOW, garbled, ideal, 0.0, order=15)
    with pytest.raises(MeasureError):
        measure.eye_ac_pct(LOW, gain, ideal, float("nan"), order=15)
    bits = measure.prbs(15)
    with pytest.raises(MeasureError):
        measure.linear_eye_pct(bits, np.ones(harmonics(bits).size - 1))
    with pytest.raises(MeasureError):
        measure.linear_eye_pct(np.where(bits > 0, 1.0, 0.0), np.ones(harmonics(bits).size))
    with pytest.raises(MeasureError):
        measure.linear_eye_pct(np.ones(bits.size), np.ones(harmonics(bits).size))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("1e6 0.5\n2e6 0.4\n3e6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_complex(path, 1)


# LOOP GAIN

def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain=1000.0, first=1e3, second=1e6):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def probe_runs(forward, output_impedance, input_admittance):
    """Both Tian probe runs for a loop with a loaded output and input, as derived by nodal analysis."""
    total = 1 + forward + output_impedance * input_admittance
    voltage_run = ((forward + output_impedance * input_admittance) / total, -input_admittance / total)
    current_run = (output_impedance / total, input_admittance * output_impedance / total)
    return voltage_run, current_run


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 4001)
    margin = measure.phase_margin_deg(frequency, two_pole(frequency))
    assert margin == pytest.approx(expected_margin(), abs=0.3)
    assert 45 < margin < 60


def test_reversed_loop_prints_a_negative_margin():
    frequency = np.logspace(1, 9, 4001)
    margin = measure.phase_margin_deg(frequency, -two_pole(frequency))
    assert margin == pytest.approx(-expected_margin(), abs=0.3)


def test_a_later_crossing_that_is_worse_is_kept():
    frequency = np.logspace(1, 9, 8001)
    s = 2j * np.pi * frequency
    resonance = 2 * np.pi * 3e6
    base = 1e3 / (1 + s / (2 * np.pi * 1e3))
    peaked = base * resonance**2 / (s**2 + s * resonance / 40 + resonance**2)
    magnitude = np.abs(peaked)
    assert np.count_nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1)) == 3
    assert measure.phase_margin_deg(frequency, base) == pytest.approx(90, abs=0.5)
    assert measure.phase_margin_deg(frequency, peaked) < 0


def test_tian_probe_recovers_the_loaded_loop():
    frequency = np.logspace(1, 9, 2001)
    forward = two_pole(frequency)
    output_impedance, input_admittance = 2e3, 1 / (8e3) + 2j * np.pi * frequency * 1e-13
    voltage_run, current_run = probe_runs(forward, output_impedance, input_admittance)
    ratio = measure.tian_return_ratio(voltage_run, current_run)
    expected = forward / (1 + output_impedance * input_admittance)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert ratio[0].real > 0


def test_tian_probe_keeps_the_sign_of_a_reversed_loop():
    frequency = np.logspace(1, 9, 2001)
    voltage_run, current_run = probe_runs(-two_pole(frequency), 1e3, 1e-4)
    ratio = measure.tian_return_ratio(voltage_run, current_run)
    assert ratio[0].real < 0
    assert measure.phase_margin_deg(frequency, ratio) < 0


def test_loop_gain_input_faults():
    frequency = np.logspace(1, 9, 11)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, np.full(11, 10.0 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency[:5], two_pole(frequency))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency[::-1], two_pole(frequency))
    with pytest.raises(MeasureError):
        measure.tian_return_ratio(([1, 2], [1]), ([1, 2], [1, 2]))


# DISTORTION

def sine_record(third, second=0.0, periods=20, points_per_period=200, phase=0.3):
    time = np.arange(periods * points_per_period + 1) / (points_per_period * 10e6)
    angle = 2 * np.pi * 10e6 * time
    return time, np.sin(angle) + second * np.sin(2 * angle) + third * np.sin(3 * angle + phase)


def test_third_harmonic_level():
    time, value = sine_record(0.01)
    assert measure.harmonic_dbc(time, value, 10e6) == pytest.approx(-40, abs=0.05)
    time, value = sine_record(0.02)
    assert measure.harmonic_dbc(time, value, 10e6) == pytest.approx(-33.98, abs=0.05)


def test_second_harmonic_is_not_taken_for_the_third():
    time, value = sine_record(0.001, second=0.03)
    assert measure.harmonic_dbc(time, value, 10e6) == pytest.approx(-60, abs=0.1)
    assert measure.harmonic_dbc(time, value, 10e6, harmonic=2) == pytest.approx(-30.46, abs=0.1)


def test_distortion_input_faults():
    time, value = sine_record(0.01, periods=2)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time, value, 10e6, periods=5)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time[:8], value[:8], 10e6)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(time, np.zeros_like(time), 10e6)


def test_fundamental_swing_of_a_distorted_sine():
    time, value = sine_record(0.05, second=0.03)
    assert measure.fundamental_pp(time, value, 10e6) == pytest.approx(2.0, rel=1e-3)
    assert measure.fundamental_pp(time, 0.1 * value, 10e6, periods=4) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.fundamental_pp(time, value, 10e6, periods=40)
    garbled = value.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        measure.fundamental_pp(time, garbled, 10e6)


STEPS = np.array([50.0, 75, 100, 125, 150, 175, 200, 250, 300, 350, 400])


def cubic_law(amplitudes, crossing=137.0, limit=-36.0):
    """A third harmonic that rises 40 dB a decade and meets the limit at crossing."""
    return limit + 40 * np.log10(np.asarray(amplitudes) / crossing)


def test_largest_input_of_a_cubic_law_in_any_order():
    levels = cubic_law(STEPS)
    assert measure.largest_input(STEPS, levels, -36) == pytest.approx(137.0, rel=1e-9)
    assert measure.largest_input(STEPS[::-1], levels[::-1], -36) == pytest.approx(137.0, rel=1e-9)
    shuffle = np.random.default_rng(seed=3).permutation(STEPS.size)
    assert measure.largest_input(STEPS[shuffle], levels[shuffle], -36) == pytest.approx(137.0, rel=1e-9)
    assert measure.largest_input(STEPS, cubic_law(STEPS, 274.0), -36) == pytest.approx(274.0, rel=1e-9)


def test_largest_input_takes_the_first_crossing_in_either_order():
    amplitudes = np.array([50.0, 100, 150, 200, 250])
    levels = np.array([-50.0, -40, -30, -38, -20])
    expected = 10 ** (2 + 0.4 * np.log10(1.5))
    assert measure.largest_input(amplitudes, levels, -36) == pytest.approx(expected, rel=1e-9)
    assert measure.largest_input(amplitudes[::-1], levels[::-1], -36) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("amplitudes, levels", [
    ([50, 100, 150], [-60, -50, -40]),             # never crosses
    ([50, 100, 150], [-30, -25, -20]),             # above at the smallest step
    ([50, 100, 150], [-60, float("nan"), -20]),
    ([50, 100, 150], [-60, -50]),
    ([50, 100, 100], [-60, -50, -20]),
    ([-50, 100, 150], [-60, -50, -20]),
    ([100], [-20]),
    ([], []),
])
def test_largest_input_of_bad_steps_fails(amplitudes, levels):
    with pytest.raises(MeasureError):
        measure.largest_input(amplitudes, levels, -36)


# OFFSET AND NOISE

def test_referred_divides_by_the_gain_magnitude():
    assert measure.referred(0.01, 2.5) == pytest.approx(0.004)
    assert measure.referred(0.01, -2.5 + 0j) == pytest.approx(0.004)
    assert measure.referred(-0.01, 5.0) == pytest.approx(-0.002)
    with pytest.raises(MeasureError):
        measure.referred(0.01, 0)
    with pytest.raises(MeasureError):
        measure.referred(0.01, float("nan"))


def test_worst_deviation_in_either_order():
    pairs = [("output", 0.805, 0.800), ("Z", 0.738, 0.750)]
    assert measure.worst_deviation(pairs) == ("Z", pytest.approx(0.012))
    assert measure.worst_deviation(pairs[::-1]) == ("Z", pytest.approx(0.012))
    assert measure.worst_deviation([("Z", 0.762, 0.750)]) == ("Z", pytest.approx(0.012))
    with pytest.raises(MeasureError):
        measure.worst_deviation([])
    with pytest.raises(MeasureError):
        measure.worst_deviation([("output", float("nan"), 0.8)])


# START-UP

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 50e-6, 5001)
    value = 0.8 * (1 - np.exp(-time / 4e-6))
    settled = measure.settle_time(time, [("cm", value, 0.8, 0.01)])
    assert settled == pytest.approx(4e-6 * math.log(80), rel=0.01)


def test_settle_time_takes_the_latest_trace_in_either_order():
    time = np.linspace(0, 50e-6, 5001)
    fast = ("fast", 0.8 * (1 - np.exp(-time / 2e-6)), 0.8, 0.01)
    slow = ("slow", 0.75 * (1 - np.exp(-time / 6e-6)), 0.75, 0.01)
    expected = 6e-6 * math.log(75)
    assert measure.settle_time(time, [fast, slow]) == pytest.approx(expected, rel=0.01)
    assert measure.settle_time(time, [slow, fast]) == pytest.approx(expected, rel=0.01)


def test_latched_trace_never_settles():
    time = np.linspace(0, 50e-6, 501)
    latched = ("cmz", np.full_like(time, 1.2), 0.75, 0.01)
    with pytest.raises(MeasureError, match="never settled"):
        measure.settle_time(time, [latched])


# DATA FILES

def test_read_columns_rejects_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2\n3 4\n5 6\n")
    assert measure.read_columns(good, 2).shape == (3, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled, 2)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("1 2\n3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(ragged, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 2)


def test_read_complex_pairs_real_and_imaginary_parts(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2 1e6 3 4\n1e7 5 6 1e7 7 8\n")
    frequency, (first, second) = measure.read_complex(path, 2)
    assert list(frequency) == [1e6, 1e7]
    assert first[1] == 5 + 6j
    assert second[0] == 3 + 4j


# REACH
def test_reach_shelves_follow_the_table_of_g_z():
    ratios = {0: 1.0, 1: 1.48, 2: 2.25, 3: 2.73}
    fz0, fp0 = measure.reach_shelf(0)
    for reach, ratio in ratios.items():
        fz, fp = measure.reach_shelf(reach)
        assert fz / fz0 == pytest.approx(ratio ** 2, rel=0.01)
        assert 20 * np.log10(np.sqrt(fp / fz)) == pytest.approx(20 * np.log10(1 + 9 / ratio), abs=0.1)  # 1 + T0


@pytest.mark.parametrize("reach", [-1, 4, "x", None, 1.5])
def test_an_unknown_reach_fails(reach):
    with pytest.raises(measure.MeasureError):
        measure.reach_shelf(reach)


def test_a_reach_shelf_is_judged_against_its_own_shelf():
    fz, fp = measure.reach_shelf(3)
    gain = measure.shelf(WIDE, fz, fp)
    gain_db = 20 * np.log10(np.abs(gain))
    assert measure.shape_error_db(WIDE, gain_db, fz=fz, fp=fp) == pytest.approx(0, abs=1e-6)
    assert measure.nyquist_gap_db(WIDE, gain_db, fz=fz, fp=fp) == pytest.approx(0, abs=1e-3)
    assert measure.shape_error_db(WIDE, gain_db) > 2
    # Behind the inverse of its own shelf only the package pole is left, as at reach 0.
    assert measure.eye_ac_pct(WIDE, gain, IDEAL, 0.0, fz=fz, fp=fp) == pytest.approx(
        100 * (1 - 2 * math.exp(-2 * math.pi)), abs=0.05)
    assert measure.eye_ac_pct(WIDE, gain, IDEAL, 0.0) < 80
