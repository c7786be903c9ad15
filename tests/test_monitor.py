import numpy as np
import pytest

from varislope import measure, monitor


def write_real(path, axis, *traces):
    columns = []
    for trace in traces:
        columns += [axis, trace]
    np.savetxt(path, np.column_stack(columns))


def write_complex(path, frequency, *traces):
    columns = []
    for trace in traces:
        columns += [frequency, trace.real, trace.imag]
    np.savetxt(path, np.column_stack(columns))


# THRESHOLD DAC

def dac_files(folder, low=None, high=None, common=0.38):
    code = np.arange(256.0)
    low = 0.625e-3 * code if low is None else low
    high = 1.25e-3 * code if high is None else high
    for name, values in (("low", low), ("high", high)):
        write_real(folder / f"{name}.txt", code, values, np.full(256, common))
        write_real(folder / f"{name}_swapped.txt", code, -values, np.full(256, common))


def test_dac_reads_an_ideal_transfer(tmp_path):
    dac_files(tmp_path)
    figures = monitor.dac(tmp_path)
    assert figures["fs_low"] == pytest.approx(1.0)
    assert figures["fs_high"] == pytest.approx(1.0)
    assert figures["dnl_low_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["reversals"] == 0
    assert figures["cm_low_v"] == pytest.approx(0.38)


def test_dac_full_scale_is_a_ratio_to_its_own_range(tmp_path):
    code = np.arange(256.0)
    dac_files(tmp_path, low=1.1 * 0.625e-3 * code, high=0.5 * 1.25e-3 * code)
    figures = monitor.dac(tmp_path)
    assert figures["fs_low"] == pytest.approx(1.1)
    assert figures["fs_high"] == pytest.approx(0.5)


def test_dac_finds_the_carry_step_on_either_range(tmp_path):
    code = np.arange(256.0)
    bent = 0.625e-3 * (code + 0.4 * (code >= 128))
    dac_files(tmp_path, low=bent)
    figures = monitor.dac(tmp_path)
    assert figures["dnl_low_lsb"] == pytest.approx(1.4 * 255 / 255.4 - 1, rel=1e-6)
    assert figures["dnl_high_lsb"] == pytest.approx(0, abs=1e-9)
    dac_files(tmp_path, high=2 * bent)
    figures = monitor.dac(tmp_path)
    assert figures["dnl_high_lsb"] > 0.39
    assert figures["dnl_low_lsb"] == pytest.approx(0, abs=1e-9)


def test_dac_counts_a_step_down(tmp_path):
    code = np.arange(256.0)
    dac_files(tmp_path, low=0.625e-3 * (code - 1.5 * (code >= 64)))
    figures = monitor.dac(tmp_path)
    assert figures["reversals"] == 2      # the straight and the swapped sweep
    assert figures["dnl_low_lsb"] == pytest.approx(1 + 0.5 * 255 / 253.5, rel=1e-6)


def test_dac_flags_a_swap_that_is_not_a_negation(tmp_path):
    dac_files(tmp_path)
    code = np.arange(256.0)
    write_real(tmp_path / "high_swapped.txt", code, -1.25e-3 * code + 2.5e-3, np.full(256, 0.38))
    assert monitor.dac(tmp_path)["swap_dc_lsb"] == pytest.approx(2.0)


def test_dac_without_a_sweep_fails(tmp_path):
    dac_files(tmp_path)
    (tmp_path / "low_swapped.txt").unlink()
    with pytest.raises(measure.MeasureError):
        monitor.dac(tmp_path)


def test_dac_with_a_short_sweep_fails(tmp_path):
    dac_files(tmp_path)
    code = np.arange(200.0)
    write_real(tmp_path / "low.txt", code, 0.625e-3 * code, np.full(200, 0.38))
    with pytest.raises(measure.MeasureError):
        monitor.dac(tmp_path)


def test_dac_with_a_garbled_line_fails(tmp_path):
    dac_files(tmp_path)
    with open(tmp_path / "high.txt", "a") as handle:
        handle.write("256 0.32 256\n")
    with pytest.raises(measure.MeasureError):
        monitor.dac(tmp_path)


# SWAP

def swap_file(path, late_error, period=5.556e-9, full=0.3):
    """A held full-scale threshold, then a sign that flips after each fall, short of its target by late_error."""
    time = np.arange(0, 80e-9, 2e-12)
    start = 20e-9
    clock = np.where((time >= start) & ((time - start) % period < period / 2), 1.2, 0.0)
    toggled = np.floor((time - start - period / 2 - 0.1e-9) / period)
    sign = np.where((toggled >= 0) & (toggled % 2 == 0), 1.2, 0.0)
    target = np.where(sign > 0.6, -full, full)
    differential = target - np.where(toggled >= 0, np.sign(target) * late_error, 0.0)
    write_real(path, time, clock, sign, differential)


@pytest.mark.parametrize("errors", [(0.2e-3, 0.02e-3), (0.02e-3, 0.2e-3)])
def test_swap_takes_the_worse_range(tmp_path, errors):
    swap_file(tmp_path / "low.txt", errors[0], full=0.15)
    swap_file(tmp_path / "high.txt", errors[1], full=0.3)
    figures = monitor.swap(tmp_path)
    low, high = errors[0] / (0.15 / 255), errors[1] / (0.3 / 255)
    assert figures["swap_low_lsb"] == pytest.approx(low, rel=0.02)
    assert figures["swap_high_lsb"] == pytest.approx(high, rel=0.02)
    assert figures["swap_lsb"] == pytest.approx(max(low, high), rel=0.02)


def test_swap_with_a_sign_that_never_moves_fails(tmp_path):
    time = np.arange(0, 80e-9, 2e-12)
    clock = np.where((time >= 20e-9) & (((time - 20e-9) % 5.556e-9) < 2.778e-9), 1.2, 0.0)
    for name in ("low", "high"):
        write_real(tmp_path / f"{name}.txt", time, clock, np.zeros_like(time), np.full_like(time, 0.3))
    with pytest.raises(measure.MeasureError):
        monitor.swap(tmp_path)


def test_swap_without_its_file_fails(tmp_path):
    swap_file(tmp_path / "low.txt", 0)
    with pytest.raises(measure.MeasureError):
        monitor.swap(tmp_path)


# DECISION TIME

def comparator_run(delays, wrong=(), period=10e-9, count=12, step=2e-12):
    """A clock rising at 5 ns + k period, an overdrive of alternating sign and hit following after each delay."""
    time = np.arange(0, count * period + 5e-9, step)
    clock = np.where(((time - 5e-9) % period < period / 2) & (time >= 5e-9), 1.2, 0.0)
    overdrive = np.where(((time - 1e-9) // period) % 2 == 0, 0.3e-3, -0.3e-3)
    hit = np.zeros_like(time)
    level = 0.0
    for index in range(count):
        edge = 5e-9 + index * period
        wanted = 1.2 if index % 2 == 0 else 0.0
        if index in wrong:
            wanted = level
        delay = delays[index % len(delays)]
        hit[time >= edge + delay] = wanted
        level = wanted
    return time, clock, hit, overdrive


@pytest.mark.parametrize("delays", [(0.8e-9, 1.7e-9), (1.7e-9, 0.8e-9)])
def test_decide_takes_the_slower_edge(tmp_path, delays):
    time, clock, hit, overdrive = comparator_run(delays)
    write_real(tmp_path / "decide.txt", time, clock, hit, overdrive)
    figures = monitor.decide(tmp_path)
    assert figures["decide_ns"] == pytest.approx(1.7, abs=0.005)
    assert figures["missed"] == 0


def test_decide_counts_a_wrong_decision_as_a_whole_period(tmp_path):
    time, clock, hit, overdrive = comparator_run((0.8e-9,), wrong=(6,))
    write_real(tmp_path / "decide.txt", time, clock, hit, overdrive)
    figures = monitor.decide(tmp_path)
    assert figures["missed"] >= 1
    assert figures["decide_ns"] == pytest.approx(10, abs=0.01)


def test_decide_with_a_hit_that_never_rises_fails(tmp_path):
    time, clock, hit, overdrive = comparator_run((0.8e-9,))
    write_real(tmp_path / "decide.txt", time, clock, 0 * hit, overdrive)
    with pytest.raises(measure.MeasureError):
        monitor.decide(tmp_path)


def test_decide_without_enough_edges_fails(tmp_path):
    time, clock, hit, overdrive = comparator_run((0.8e-9,), count=4)
    write_real(tmp_path / "decide.txt", time, clock, hit, overdrive)
    with pytest.raises(measure.MeasureError):
        monitor.decide(tmp_path)


# KICKBACK

def kick_file(path, peaks, period=10e-9, count=10):
    time = np.arange(0, count * period + 5e-9, 2e-12)
    clock = np.where(((time - 5e-9) % period < period / 2) & (time >= 5e-9), 1.2, 0.0)
    differential = np.full_like(time, 3e-3)
    for index in range(count):
        edge = 5e-9 + index * period
        pulse = (time >= edge + 0.3e-9) & (time < edge + 0.5e-9)
        differential[pulse] += peaks[index % len(peaks)]
    write_real(path, time, clock, differential)


@pytest.mark.parametrize("peaks", [(2e-3, -4.5e-3), (-4.5e-3, 2e-3)])
def test_kick_takes_the_largest_move_of_either_sign(tmp_path, peaks):
    kick_file(tmp_path / "kick.txt", peaks)
    assert monitor.kick(tmp_path)["kick_mv"] == pytest.approx(4.5, rel=1e-6)


def test_kick_ignores_a_step_between_windows(tmp_path):
    kick_file(tmp_path / "kick.txt", (1e-3,))
    time, (clock, differential) = measure.read_real(tmp_path / "kick.txt", 2)
    differential = differential + np.where(time > 41e-9, 20e-3, 0.0)
    write_real(tmp_path / "kick.txt", time, clock, differential)
    assert monitor.kick(tmp_path)["kick_mv"] == pytest.approx(1.0, rel=1e-6)


def test_kick_without_a_clock_fails(tmp_path):
    time = np.arange(0, 100e-9, 2e-12)
    write_real(tmp_path / "kick.txt", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        monitor.kick(tmp_path)


# INPUT CAPACITANCE

@pytest.mark.parametrize("values", [(18e-15, 26e-15), (26e-15, 18e-15)])
def test_cap_takes_the_larger_state(tmp_path, values):
    for name, value in zip(("reset", "decided"), values):
        current = np.array([-2j * np.pi * 100e6 * value + 1e-9])
        write_complex(tmp_path / f"{name}.txt", np.array([100e6]), current)
    figures = monitor.cap(tmp_path)
    assert figures["cin_ff"] == pytest.approx(26, rel=1e-6)
    assert figures["cin_reset_ff"] == pytest.approx(1e15 * values[0], rel=1e-6)


def test_cap_with_the_sign_of_an_inductor_fails(tmp_path):
    for name in ("reset", "decided"):
        write_complex(tmp_path / f"{name}.txt", np.array([100e6]), np.array([2j * np.pi * 100e6 * 20e-15]))
    with pytest.raises(measure.MeasureError):
        monitor.cap(tmp_path)


def test_cap_at_the_wrong_frequency_fails(tmp_path):
    for name in ("reset", "decided"):
        write_complex(tmp_path / f"{name}.txt", np.array([1e6]), np.array([-2j * np.pi * 1e6 * 20e-15]))
    with pytest.raises(measure.MeasureError):
        monitor.cap(tmp_path)


# NOISE

def window_file(path, window):
    time = np.arange(0, 10e-9, 1e-12)
    clock = np.where(time >= 2e-9, 1.2, 0.0)
    latch = np.clip((time - 2e-9 - window) * 1.2e9 + 0.12, 0, 1.2) * (time >= 2e-9)
    write_real(path, time, clock, latch, 0.5 * latch)


def test_noise_weights_white_noise_by_the_window(tmp_path):
    window_file(tmp_path / "window.txt", 1e-9)
    frequency = np.logspace(3, 11, 4001)
    for name, density in (("stage", 10e-9), ("total", 15e-9), ("total_high", 20e-9)):
        write_real(tmp_path / f"{name}.txt", frequency, np.full_like(frequency, density))
    figures = monitor.noise(tmp_path)
    assert figures["window_ns"] == pytest.approx(1.0, abs=0.002)
    assert figures["noise_mv"] == pytest.approx(1e3 * 10e-9 * np.sqrt(1 / 2e-9), rel=0.01)
    assert figures["noise_dac_low_mv"] == pytest.approx(1.5 * figures["noise_mv"], rel=1e-6)
    assert figures["noise_dac_high_mv"] == pytest.approx(2 * figures["noise_mv"], rel=1e-6)


def test_noise_grows_as_the_window_shrinks(tmp_path):
    frequency = np.logspace(3, 11, 4001)
    for name in ("total", "total_high", "stage"):
        write_real(tmp_path / f"{name}.txt", frequency, np.full_like(frequency, 10e-9))
    window_file(tmp_path / "window.txt", 0.5e-9)
    short = monitor.noise(tmp_path)["noise_mv"]
    window_file(tmp_path / "window.txt", 2e-9)
    long = monitor.noise(tmp_path)["noise_mv"]
    assert short / long == pytest.approx(2, rel=0.02)


def test_noise_that_stops_too_low_fails(tmp_path):
    window_file(tmp_path / "window.txt", 1e-9)
    frequency = np.logspace(3, 9, 601)
    for name in ("total", "total_high", "stage"):
        write_real(tmp_path / f"{name}.txt", frequency, np.full_like(frequency, 10e-9))
    with pytest.raises(measure.MeasureError):
        monitor.noise(tmp_path)


def test_noise_without_a_latch_start_fails(tmp_path):
    time = np.arange(0, 10e-9, 1e-12)
    write_real(tmp_path / "window.txt", time, np.where(time >= 2e-9, 1.2, 0.0), 0 * time, 0 * time)
    frequency = np.logspace(3, 11, 401)
    for name in ("total", "total_high", "stage"):
        write_real(tmp_path / f"{name}.txt", frequency, np.full_like(frequency, 10e-9))
    with pytest.raises(measure.MeasureError):
        monitor.noise(tmp_path)


def test_noise_without_the_high_range_fails(tmp_path):
    window_file(tmp_path / "window.txt", 1e-9)
    frequency = np.logspace(3, 11, 401)
    for name in ("total", "stage"):
        write_real(tmp_path / f"{name}.txt", frequency, np.full_like(frequency, 10e-9))
    with pytest.raises(measure.MeasureError):
        monitor.noise(tmp_path)


# OFFSET

def ramp_file(path, trip, chatter=False, period=4e-9, count=200):
    time = np.arange(0, count * period + 2e-9, 5e-12)
    clock = np.where(((time - 2e-9) % period < period / 2) & (time >= 2e-9), 1.2, 0.0)
    ramp = -20e-3 + 40e-3 * time / time[-1]
    hit = np.zeros_like(time)
    for index in range(count):
        edge = 2e-9 + index * period
        value = np.interp(edge, time, ramp)
        level = 1.2 if value > trip else 0.0
        if chatter and index == count - 10:
            level = 0.0
        hit[time >= edge + 0.7e-9] = level
    write_real(path, time, clock, hit, ramp)


@pytest.mark.parametrize("trip", [3.3e-3, -7.1e-3])
def test_offset_finds_the_trip_point_with_its_sign(tmp_path, trip):
    ramp_file(tmp_path / "ramp.txt", trip)
    figures = monitor.offset(tmp_path)
    assert figures["vos_mv"] == pytest.approx(1e3 * trip, abs=figures["step_mv"] / 2 + 1e-6)
    assert figures["step_mv"] < 0.25


def test_offset_outside_the_ramp_fails(tmp_path):
    ramp_file(tmp_path / "ramp.txt", 30e-3)
    with pytest.raises(measure.MeasureError):
        monitor.offset(tmp_path)


def test_offset_with_decisions_that_chatter_fails(tmp_path):
    ramp_file(tmp_path / "ramp.txt", 1e-3, chatter=True)
    with pytest.raises(measure.MeasureError):
        monitor.offset(tmp_path)


# POWER

def test_power_averages_the_last_microsecond(tmp_path):
    time = np.linspace(0, 1.2e-6, 12001)
    supply = np.where(time < 0.2e-6, 1e-3, 0.3e-3 + 0.1e-3 * np.sin(2 * np.pi * 10e6 * time))
    write_real(tmp_path / "supply.txt", time, supply)
    assert monitor.power(tmp_path)["power_mw"] == pytest.approx(0.3, rel=1e-3)


def test_power_of_a_short_run_fails(tmp_path):
    time = np.linspace(0, 0.5e-6, 501)
    write_real(tmp_path / "supply.txt", time, np.full_like(time, 0.3e-3))
    with pytest.raises(measure.MeasureError):
        monitor.power(tmp_path)


@pytest.mark.parametrize("currents", [(0.1e-6, 0.4e-6), (0.4e-6, 0.1e-6)])
def test_off_takes_the_larger_pin_state(tmp_path, currents):
    time = np.linspace(0, 400e-9, 401)
    for name, current in zip(("low", "high"), currents):
        write_real(tmp_path / f"{name}.txt", time, np.where(time < 100e-9, 5e-6, current))
    assert monitor.off(tmp_path)["off_ua"] == pytest.approx(0.4, rel=1e-6)


def test_off_without_its_second_run_fails(tmp_path):
    time = np.linspace(0, 400e-9, 401)
    write_real(tmp_path / "low.txt", time, np.full_like(time, 0.1e-6))
    with pytest.raises(measure.MeasureError):
        monitor.off(tmp_path)
