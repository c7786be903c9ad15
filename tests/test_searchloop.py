import numpy as np
import pytest

from varislope import measure, searchloop
from varislope.measure import MeasureError


def flat(value=1.0):
    return np.full(searchloop.harmonics().size, value, dtype=complex)


def square_wave(bits):
    return np.repeat(np.asarray(bits, dtype=float), searchloop.POINTS_PER_BIT)


# LAUNCH

def test_launch_through_a_flat_chain_is_the_nrz_pattern():
    wave = searchloop.periodic_wave(searchloop.launch_spectrum(0.4), flat())
    # The chain is AC-coupled, so the levels lose the pattern's mean of one bit in 127.
    bits = measure.prbs()
    centres = wave.reshape(-1, searchloop.POINTS_PER_BIT)[:, searchloop.POINTS_PER_BIT // 2]
    assert np.allclose(centres, 0.2 * (bits - bits.mean()), atol=1e-3)
    assert abs(wave.mean()) < 1e-12


def test_launch_scales_with_its_swing():
    small = searchloop.periodic_wave(searchloop.launch_spectrum(0.4), flat())
    large = searchloop.periodic_wave(searchloop.launch_spectrum(0.8), flat())
    assert np.allclose(large, 2 * small)


def test_launch_edges_ramp_from_the_start_of_the_bit():
    wave = searchloop.periodic_wave(searchloop.launch_spectrum(0.4), flat())
    bits = measure.prbs()
    change = next(index for index in range(1, bits.size) if bits[index] != bits[index - 1])
    start = change * searchloop.POINTS_PER_BIT
    step = searchloop.BIT_PERIOD / searchloop.POINTS_PER_BIT
    share = step / (searchloop.EDGE_10_90 / 0.8)
    before, after = 0.2 * bits[change - 1], 0.2 * bits[change]
    offset = 0.2 * bits.mean()
    assert wave[start] + offset == pytest.approx(before, abs=0.02)
    assert wave[start + 1] + offset == pytest.approx(before + share * (after - before), abs=0.02)
    assert wave[start + 4] + offset == pytest.approx(after, abs=0.01)


def test_launch_refuses_a_swing_that_is_not_positive():
    with pytest.raises(MeasureError):
        searchloop.launch_spectrum(0)


def test_wave_refuses_a_response_on_other_harmonics():
    with pytest.raises(MeasureError):
        searchloop.periodic_wave(searchloop.launch_spectrum(0.4), flat()[:-1])


# EYE OVER PEAK

def test_open_eye_is_twice_its_peak():
    assert searchloop.eye_over_peak(square_wave(measure.prbs())) == pytest.approx(200)


def test_one_low_one_sets_the_height():
    wave = square_wave(measure.prbs())
    first_one = int(np.argmax(measure.prbs() > 0))
    wave[first_one * searchloop.POINTS_PER_BIT:(first_one + 1) * searchloop.POINTS_PER_BIT] = 0.5
    assert searchloop.eye_over_peak(wave) == pytest.approx(150)


def test_overshoot_lowers_the_figure_through_the_peak():
    wave = square_wave(measure.prbs())
    wave[5] = 2.0 * np.sign(wave[5])
    assert searchloop.eye_over_peak(wave) == pytest.approx(100)


def test_eye_needs_no_phase_reference():
    wave = square_wave(measure.prbs())
    assert searchloop.eye_over_peak(np.roll(wave, 1000)) == pytest.approx(200)


def test_inverted_wave_reads_closed():
    assert searchloop.eye_over_peak(-square_wave(measure.prbs())) == pytest.approx(-200)


def test_isi_of_a_one_pole_chain_matches_its_step_response():
    # A one-pole chain far below the bit rate: each bit's sample is the settled exponential,
    # computed here in the time domain from the pattern's periodic steady state.
    corner = 150e6
    response = 1 / (1 + 1j * searchloop.harmonics() / corner)
    wave = searchloop.periodic_wave(searchloop.launch_spectrum(0.4, edge=1e-15), response)
    bits = measure.prbs().astype(float) * 0.2
    decay = np.exp(-2 * np.pi * corner * searchloop.BIT_PERIOD)
    level = 0.0
    for _ in range(20):
        ends = []
        for bit in bits:
            level = bit + (level - bit) * decay
            ends.append(level)
    ends = np.array(ends)
    expected = 100 * (ends[bits > 0].min() - ends[bits < 0].max()) / np.abs(ends).max()
    assert searchloop.eye_over_peak(wave) == pytest.approx(expected, abs=1.0)


def test_eye_refuses_a_short_nan_or_zero_wave():
    wave = square_wave(measure.prbs())
    with pytest.raises(MeasureError):
        searchloop.eye_over_peak(wave[:-1])
    wave[3] = np.nan
    with pytest.raises(MeasureError):
        searchloop.eye_over_peak(wave)
    with pytest.raises(MeasureError):
        searchloop.eye_over_peak(np.zeros(measure.prbs().size * searchloop.POINTS_PER_BIT))


# THE FIGURE RANKS REACHES

def half_order_shelf(frequency, f_zero, f_pole):
    s = 1j * frequency
    return (1 + np.sqrt(s / f_zero)) / (1 + np.sqrt(s / f_pole))


def test_matched_reach_scores_best_behind_the_inverse_reach_3_shelf():
    frequency = searchloop.harmonics()
    fz, fp = measure.reach_shelf(3)
    trace = half_order_shelf(frequency, fp, fz) / (1 + 1j * frequency / 1e9)
    launch = searchloop.launch_spectrum(0.8)
    scores = {}
    for reach in range(4):
        reach_fz, reach_fp = measure.reach_shelf(reach)
        equalizer = half_order_shelf(frequency, reach_fz, reach_fp)
        scores[reach] = searchloop.eye_over_peak(searchloop.periodic_wave(launch, trace * equalizer))
    assert max(scores, key=scores.get) == 3
    assert scores[3] - max(scores[reach] for reach in range(3)) > 5


# BENCH PARTS

def test_search_time_takes_both_dither_legs():
    assert searchloop.search_time_ms(500_000, 10_000, (0.07, 0.11)) == pytest.approx(5.9)
    assert searchloop.search_time_ms(500_000, 20_000, (0.07, 0.11)) == pytest.approx(11.8)


def test_ring_of_an_unknown_corner_fails():
    with pytest.raises(MeasureError):
        searchloop.ring("nokit_corner")


def test_loss_cases_take_the_shorter_traces_at_tt_only():
    assert searchloop.loss_cases("tt") == (0, 1, 2, 3)
    assert searchloop.loss_cases("ss_hot") == (0,)


def test_grid_figures_follow_the_setting_index():
    bits = measure.prbs()
    waves = np.tile(0.5 * square_wave(bits), (64, 1))
    open_wave = square_wave(bits)
    waves[searchloop.setting_index(2, 5)] = open_wave
    waves[searchloop.setting_index(1, 3)][7] = 1.0   # one overshoot, so its figure falls to 100
    figures = searchloop.grid_figures(waves)
    assert figures[2 * 16 + 5] == pytest.approx(200)
    assert figures[1 * 16 + 3] == pytest.approx(100)


def test_trace_parameters_invert_the_reach_shelf():
    assert searchloop.trace_text(0) == ""
    fz, fp = measure.reach_shelf(3)
    assert searchloop.trace_text(3) == f" f_zero={fp:.6g} f_pole={fz:.6g}"
