import shutil
import subprocess

import numpy as np
import pytest

from varislope import eye, measure
from varislope.measure import MeasureError

T = eye.BIT_PERIOD
LENGTH = measure.prbs().size
RAMP = eye.EDGE_10_90 / 0.8


def pwl_wave(periods, samples_per_bit=64, high=0.05, low=-0.05):
    """The PWL source sampled on a fine grid, as ngspice would give it, over its last periods.

    The source starts one period earlier, so that its start from the mean level stays out.
    """
    points = np.array(eye.pwl_points(eye.pattern(periods + 1), high, low))
    time = (LENGTH + np.arange(periods * LENGTH * samples_per_bit + 1) / samples_per_bit) * T
    return time, np.interp(time, points[:, 0], points[:, 1])


def periodic(filtered, periods, samples_per_bit=32):
    """Rectangular bits and the same bits through a frequency response, on a periodic grid.

    The grid closes with its first sample again, so that it spans exactly the periods.
    """
    bits = eye.pattern(periods)
    reference = np.repeat(bits, samples_per_bit).astype(float)
    harmonics = np.fft.rfftfreq(reference.size, T / samples_per_bit)
    spectrum = np.fft.rfft(reference)
    wave = np.fft.irfft(spectrum * filtered(harmonics), n=reference.size)
    time = np.arange(reference.size + 1) * (T / samples_per_bit)
    return time, np.append(wave, wave[0]), np.append(reference, reference[0])


# PATTERN AND SOURCE

def test_pattern_repeats_the_prbs():
    bits = eye.pattern(3)
    assert bits.size == 3 * LENGTH
    assert np.array_equal(bits[:LENGTH], measure.prbs())
    assert np.array_equal(bits[LENGTH:2 * LENGTH], measure.prbs())


@pytest.mark.parametrize("periods", [0, -1, 1.5])
def test_a_bad_pattern_count_fails(periods):
    with pytest.raises(MeasureError):
        eye.pattern(periods)


def test_pwl_ramps_from_the_start_of_each_changing_bit():
    points = eye.pwl_points(np.array([1, -1, -1, 1]), 0.5, -0.5, bit_period=1e-9, edge=80e-12)
    expected = [(0.0, 0.0), (100e-12, 0.5), (1e-9, 0.5), (1.1e-9, -0.5),
                (3e-9, -0.5), (3.1e-9, 0.5), (4e-9, 0.5)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_pwl_text_holds_every_corner():
    points = [(0.0, 0.0), (1e-10, 0.05), (1e-9, 0.05), (1.1e-9, -0.05), (2e-9, -0.05)]
    text = eye.pwl_text(points)
    numbers = [float(x) for x in text.replace("PWL(", "").replace(")", "").replace("+", "").split()]
    assert np.allclose(np.reshape(numbers, (-1, 2)), points)


@pytest.mark.parametrize("bits", [[], [1, 0, -1], [2, -2]])
def test_pwl_of_bad_bits_fails(bits):
    with pytest.raises(MeasureError):
        eye.pwl_points(np.array(bits), 0.05, -0.05)


def test_an_edge_longer_than_a_bit_fails():
    with pytest.raises(MeasureError):
        eye.pwl_points(np.array([1, -1]), 0.05, -0.05, bit_period=1e-9, edge=0.9e-9)


# EYE: KNOWN ANSWERS

def test_the_reference_against_itself_is_a_full_eye():
    time, source = pwl_wave(4)
    result = eye.eye(time, source, source, T, LENGTH, 4)
    assert result.ratio_pct == pytest.approx(100, abs=1e-6)
    assert result.reference_height == pytest.approx(0.1, rel=1e-6)


def test_the_width_of_linear_edges_is_one_bit():
    # Height at phase t into a bit's ramp: -2 + 4 t / ramp per unit level, so the eye opens at
    # half the ramp; sampled t into the next bit's ramp it is 2 - 4 t / ramp, closed again at
    # half that ramp: one bit period in all.
    time, source = pwl_wave(4)
    result = eye.eye(time, source, source, T, LENGTH, 4)
    assert result.width_ps == pytest.approx(1e12 * T, abs=0.5)


def test_a_two_tap_wave_opens_after_its_second_edge():
    # Half the source and half of it 500 ps later: a new bit opens once the late half starts to
    # move, at 500 ps, and the eye closes half the ramp into the next bit's ramp of the early
    # half, at the ramp. Width: one bit and the ramp, less 500 ps. Between the early half's ramp
    # and the late half's the height is zero, so the opening edge is known to one sample step.
    late = 0.5 * T
    points = np.array(eye.pwl_points(eye.pattern(5), 0.05, -0.05))
    time, source = pwl_wave(4)
    wave = 0.5 * source + 0.5 * np.interp(time - late, points[:, 0], points[:, 1])
    result = eye.eye(time, wave, source, T, LENGTH, 4)
    assert result.ratio_pct == pytest.approx(100, abs=1e-6)
    assert result.width_ps == pytest.approx(1e12 * (T + RAMP - late), abs=1e12 * T / eye.SAMPLES_PER_BIT)


def test_a_delayed_copy_is_found_at_its_delay():
    time, source = pwl_wave(4)
    delay = 3.25 * T
    delayed = np.interp(time - delay, time, source, period=time[-1] - time[0])
    result = eye.eye(time, delayed, source, T, LENGTH, 4)
    assert result.ratio_pct == pytest.approx(100, abs=0.1)
    assert result.delay == pytest.approx(delay, abs=T / eye.SAMPLES_PER_BIT)


def test_flat_gain_is_divided_out_and_its_error_is_seen():
    time, source = pwl_wave(4)
    doubled = 2 * source
    assert eye.eye(time, doubled, source, T, LENGTH, 4, flat_db=20 * np.log10(2)).ratio_pct == pytest.approx(100, abs=1e-6)
    assert eye.eye(time, doubled, source, T, LENGTH, 4).ratio_pct == pytest.approx(200, abs=1e-6)
    assert eye.eye(time, source, source, T, LENGTH, 4, flat_db=6.0).ratio_pct == pytest.approx(50.1, abs=0.1)


def test_an_inverted_wave_reads_as_a_closed_eye():
    time, source = pwl_wave(4)
    result = eye.eye(time, -source, source, T, LENGTH, 4)
    assert result.ratio_pct < 0
    assert result.width_ps == 0


def test_a_filtered_pattern_agrees_with_the_linear_eye():
    # A single pole at 300 MHz closes the eye in part; the linear eye of measure gets the same
    # response as a gain behind its own trace, so both see the pole alone.
    def single_pole(f):
        return 1 / (1 + 1j * f / 300e6)

    time, wave, reference = periodic(single_pole, 2)
    transient = eye.eye(time, wave, reference, T, LENGTH, 2, samples_per_bit=32).ratio_pct
    frequency = np.logspace(6, 11, 2001)
    linear = measure.eye_ac_pct(frequency, single_pole(frequency) / measure.trace(frequency),
                                np.full(frequency.size, 0.5 + 0j), 0.0)
    assert 20 < transient < 90
    assert transient == pytest.approx(linear, abs=0.3)


def test_a_slower_pole_gives_a_smaller_eye():
    results = []
    for pole in (600e6, 200e6):
        time, wave, reference = periodic(lambda f: 1 / (1 + 1j * f / pole), 2)
        results.append(eye.eye(time, wave, reference, T, LENGTH, 2, samples_per_bit=32).ratio_pct)
    assert results[0] > results[1] + 10


# EYE: SETTLING AND BAD INPUT

def test_a_drifting_wave_is_not_settled():
    time, source = pwl_wave(4)
    drift = 0.02 * np.exp(-(time - time[0]) / (2 * LENGTH * T))
    with pytest.raises(MeasureError, match="not settled"):
        eye.eye(time, source + drift, source, T, LENGTH, 4)


def test_a_drift_within_the_tolerance_passes():
    time, source = pwl_wave(4)
    drift = 1e-5 * np.exp(-(time - time[0]) / (2 * LENGTH * T))
    assert eye.eye(time, source + drift, source, T, LENGTH, 4).ratio_pct == pytest.approx(100, abs=0.1)


def test_waves_of_different_lengths_fail():
    time, source = pwl_wave(2)
    with pytest.raises(MeasureError):
        eye.eye(time, source[:-1], source, T, LENGTH, 2)


def test_a_short_wave_fails():
    time, source = pwl_wave(2)
    with pytest.raises(MeasureError, match="shorter"):
        eye.eye(time, source, source, T, LENGTH, 4)


def test_nan_in_the_wave_fails():
    time, source = pwl_wave(2)
    wave = source.copy()
    wave[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        eye.eye(time, wave, source, T, LENGTH, 2)


def test_time_that_goes_back_fails():
    time, source = pwl_wave(2)
    time = time.copy()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError, match="increasing"):
        eye.eye(time, source, source, T, LENGTH, 2)


def test_an_odd_period_count_fails():
    time, source = pwl_wave(3)
    with pytest.raises(MeasureError, match="even"):
        eye.eye(time, source, source, T, LENGTH, 3)


def test_a_reference_that_does_not_repeat_fails():
    time, source = pwl_wave(2)
    rng = np.random.default_rng(seed=7)
    bits = np.repeat(rng.choice([-1.0, 1.0], size=2 * LENGTH), 64)
    noise = np.append(bits, bits[-1])
    with pytest.raises(MeasureError, match="repeat"):
        eye.eye(time, source, noise, T, LENGTH, 2)


def test_a_fold_puts_the_sampling_instant_at_one_ui():
    time, source = pwl_wave(4)
    result = eye.eye(time, source, source, T, LENGTH, 4)
    phase, volts = eye.fold(time, source, result)
    assert phase.min() >= 0 and phase.max() < 2
    at_sample = np.abs(phase - 1.0) < 1e-3
    assert np.all(np.abs(np.abs(volts[at_sample]) - 0.05) < 1e-6)


def test_a_fold_of_mismatched_arrays_fails():
    time, source = pwl_wave(4)
    result = eye.eye(time, source, source, T, LENGTH, 4)
    with pytest.raises(MeasureError):
        eye.fold(time, source[:-3], result)


# TRACE MODEL

def test_the_compiled_trace_follows_the_half_order_trace(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "trace.osdi"
    subprocess.run(["openvaf", "model/trace.va", "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "trace.sp").write_text("""half-order trace into 100 ohm
.model channel vs_trace
VCM cm 0 0.6
VSP sp cm dc 0 ac 0.5
VSN cm sn dc 0 ac 0.5
RSP sp inp 50
RSN sn inn 50
NTRACE inp inn outp outn channel
RL outp outn 100
.control
ac dec 20 100k 5g
let gain = v(outp,outn)/v(inp,inn)
wrdata trace_gain.txt gain
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "trace.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequency, (gain,) = measure.read_complex(tmp_path / "trace_gain.txt", 1)
    error_db = 20 * np.log10(np.abs(gain / measure.trace(frequency)))
    assert frequency[0] == pytest.approx(100e3) and frequency[-1] == pytest.approx(5e9)
    assert np.max(np.abs(error_db)) < 0.2
    # About 16 dB of shelf loss and 1 dB of package pole at the Nyquist frequency.
    loss = 20 * np.log10(np.abs(measure.complex_at(frequency, gain, np.array([500e6]))[0]))
    assert -18 < loss < -16.8
