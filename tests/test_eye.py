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


# REACHES

def test_the_worst_eye_over_the_reaches_is_picked_in_either_order():
    codes = {1: 6, 2: 4, 3: 3}
    for ratios, worst in (({0: 96.0, 1: 91.0, 2: 95.0, 3: 97.0}, 91.0),
                          ({0: 88.0, 1: 97.0, 2: 95.0, 3: 96.0}, 88.0),
                          ({0: 96.0, 1: 97.0, 2: 95.0, 3: 82.5}, 82.5)):
        figures = eye.reach_figures(ratios, codes)
        assert figures["ratio_reach_pct"] == worst
        assert [figures[f"ratio_r{reach}_pct"] for reach in (1, 2, 3)] == [ratios[1], ratios[2], ratios[3]]
        assert [figures[f"code_r{reach}"] for reach in (1, 2, 3)] == [6, 4, 3]
    assert "ratio_r0_pct" not in figures


@pytest.mark.parametrize("reach", [0, 1, 2, 3])
def test_a_missing_reach_eye_fails(reach):
    ratios = {0: 96.0, 1: 91.0, 2: 95.0, 3: 97.0}
    del ratios[reach]
    with pytest.raises(MeasureError, match=f"reach {reach}"):
        eye.reach_figures(ratios, {1: 6, 2: 4, 3: 3})


def test_a_missing_reach_code_fails():
    with pytest.raises(MeasureError, match="reach 2"):
        eye.reach_figures({0: 96.0, 1: 91.0, 2: 95.0, 3: 97.0}, {1: 6, 3: 3})


def test_the_model_code_is_the_one_that_fits_the_reach_shelf_in_either_order():
    frequency = np.logspace(5, 11, 241)
    shelves = {reach: 3 * measure.shelf(frequency, *measure.reach_shelf(reach)) for reach in (0, 3)}
    for near, far in ((5, 11), (11, 5)):
        gains = {code: shelves[0] * (1 + 0.02 * code) for code in range(16)}
        gains[near] = shelves[3]
        gains[far] = shelves[3] * (1 + 0.3j * frequency / (frequency + 30e6))
        assert eye.model_code(frequency, gains, 3) == near
        assert eye.model_code(frequency, gains, 0) not in (near, far)


def test_each_reach_runs_behind_the_inverse_of_its_shelf():
    links = [(f"{reach}", f"code={reach + 2} reach={reach}", eye.trace_parameters(reach)) for reach in (1, 2, 3)]
    text = eye.deck(links, 1, 2, "title", "eye_reach.txt")
    for reach in (1, 2, 3):
        fz, fp = measure.reach_shelf(reach)
        trace = next(line for line in text.splitlines() if line.startswith(f"NTRACE{reach} "))
        fields = dict(field.split("=") for field in trace.split() if "=" in field)
        assert float(fields["f_zero"]) == pytest.approx(fp) and float(fields["f_pole"]) == pytest.approx(fz)
        assert trace.split()[1:5] == [f"tp{reach}", f"tn{reach}", f"rp{reach}", f"rn{reach}"]
        model = next(line for line in text.splitlines() if line.startswith(f"NEQ{reach} "))
        assert model.split()[1:5] == [f"rp{reach}", f"rn{reach}", f"outp{reach}", f"outn{reach}"]
        assert model.endswith(f"code={reach + 2} reach={reach}")
    assert "wrdata eye_reach.txt out1 out2 out3 ref" in text
    assert text.count("\nVSP ") == 1 and text.count("\nRREF ") == 1


def test_the_deck_of_reach_zero_keeps_its_single_trace():
    text = eye.deck([("", "code=10", "")], 1, 2, "title")
    assert "NTRACE tp tn rp rn channel\n" in text
    assert "NEQ rp rn outp outn eq code=10\n" in text
    assert "wrdata eye.txt out ref" in text and "REACH" not in text


def write_reach_waves(path, columns):
    time = np.arange(40) * 1e-11
    table = []
    for column in columns:
        table += [time, column(time)]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")
    return time


def test_reach_waves_are_read_in_reach_order(tmp_path):
    time = write_reach_waves(tmp_path / "eye_reach.txt", [np.sin, np.cos, lambda t: 2 * t, lambda t: -t])
    read_time, waves, reference = eye.read_reach_waves(tmp_path / "eye_reach.txt", (1, 2, 3))
    assert np.allclose(read_time, time)
    assert np.allclose(waves[2], np.cos(time)) and np.allclose(waves[3], 2 * time)
    assert np.allclose(reference, -time)


def test_a_reach_wave_file_short_of_a_reach_fails(tmp_path):
    write_reach_waves(tmp_path / "eye_reach.txt", [np.sin, np.cos, lambda t: -t])
    with pytest.raises(MeasureError, match="columns"):
        eye.read_reach_waves(tmp_path / "eye_reach.txt", (1, 2, 3))


def test_a_garbled_reach_wave_file_fails(tmp_path):
    path = tmp_path / "eye_reach.txt"
    write_reach_waves(path, [np.sin, np.cos, lambda t: 2 * t, lambda t: -t])
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        eye.read_reach_waves(path, (1, 2, 3))
    with pytest.raises(MeasureError):
        eye.read_reach_waves(tmp_path / "missing.txt", (1, 2, 3))


# TRACE MODEL

TRACE_DECK = """half-order trace into 100 ohm
.model channel vs_trace
VCM cm 0 0.6
VSP sp cm dc 0 ac 0.5
VSN cm sn dc 0 ac 0.5
RSP sp inp 50
RSN sn inn 50
NTRACE inp inn outp outn channel{parameters}
RL outp outn 100
.control
ac dec 20 100k 5g
let gain = v(outp,outn)/v(inp,inn)
wrdata trace_gain.txt gain
.endc
.end
"""


def compiled_trace(folder, parameters=""):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = folder / "trace.osdi"
    subprocess.run(["openvaf", "model/trace.va", "-o", str(osdi)], check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "trace.sp").write_text(TRACE_DECK.format(parameters=parameters))
    subprocess.run(["ngspice", "-b", "trace.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return measure.read_complex(folder / "trace_gain.txt", 1)


def test_the_compiled_trace_follows_the_half_order_trace(tmp_path):
    frequency, (gain,) = compiled_trace(tmp_path)
    error_db = 20 * np.log10(np.abs(gain / measure.trace(frequency)))
    assert frequency[0] == pytest.approx(100e3) and frequency[-1] == pytest.approx(5e9)
    assert np.max(np.abs(error_db)) < 0.2
    # About 16 dB of shelf loss and 1 dB of package pole at the Nyquist frequency.
    loss = 20 * np.log10(np.abs(measure.complex_at(frequency, gain, np.array([500e6]))[0]))
    assert -18 < loss < -16.8


def test_the_compiled_trace_of_reach_three_follows_the_inverse_of_its_shelf(tmp_path):
    frequency, (gain,) = compiled_trace(tmp_path, eye.trace_parameters(3))
    fz, fp = measure.reach_shelf(3)
    error_db = 20 * np.log10(np.abs(gain / measure.trace(frequency, fz=fz, fp=fp)))
    assert np.max(np.abs(error_db)) < 0.2
    # At 500 MHz the reach-3 shelf has risen about 9.2 dB of its 12.7, and the package pole adds
    # 1 dB, against 17.4 dB of loss behind the specification's trace.
    loss = 20 * np.log10(np.abs(measure.complex_at(frequency, gain, np.array([500e6]))[0]))
    assert -10.8 < loss < -9.7
