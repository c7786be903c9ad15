import numpy as np
import pytest

from varislope import measure, ring

VDD = 1.2
EDGE = 50e-12
STEP = 10e-12


def pin(time, toggles, start=0, edge=EDGE, high=VDD):
    """A logic pin that starts at level start and toggles at each instant, with linear edges."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    levels = (start + np.arange(toggles.size + 1)) % 2
    corners = np.column_stack([toggles - edge / 2, toggles + edge / 2]).ravel()
    values = np.column_stack([levels[:-1], levels[1:]]).ravel()
    return high * np.interp(time, corners, values, left=start, right=levels[-1]) if toggles.size else high * start + 0 * time


def write(path, time, *traces):
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def clock_toggles(first, halves):
    """Toggle instants of a clock that rises at first and then holds each half period in turn."""
    return first + np.concatenate([[0], np.cumsum(halves)])


# EDGES

def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 1e-6, 1001)
    trace = np.sin(2 * np.pi * 3e6 * time + 0.3)
    instants, directions = ring.crossings(time, trace, 0.0)
    exact = (np.arange(1, 7) * np.pi - 0.3) / (2 * np.pi * 3e6)
    assert instants == pytest.approx(exact, abs=1e-11)
    assert list(directions) == [-1, 1, -1, 1, -1, 1]


def test_full_swing_rises_skip_a_runt():
    time = np.arange(0, 100e-9, STEP)
    clean = pin(time, [10e-9, 15e-9, 30e-9, 35e-9])
    runt = np.where((time > 20e-9) & (time < 22e-9), 0.7, 0.0)
    rises = ring.full_swing_rises(time, clean + runt, VDD)
    assert rises == pytest.approx([10e-9, 30e-9], abs=1e-12)


# FREQUENCY

def freq_file(folder, periods, power_w=40e-6):
    """Four 500 ns dither states 00, 01, 10 and 11 with the given periods, and a supply trace."""
    time = np.arange(0, 2050e-9, STEP)
    toggles, instant = [], 60e-9
    for number, period in enumerate(periods):
        end = 50e-9 + 500e-9 * (number + 1)
        while instant < end - 0.2e-9:
            toggles += [instant, instant + period / 2]
            instant += period
    changes0 = [550e-9, 1050e-9, 1550e-9]
    dither0 = pin(time, changes0)
    dither1 = pin(time, [1050e-9])
    supply = np.full(time.shape, power_w)
    write(folder / "freq.txt", time, pin(time, toggles), dither0, dither1, supply)


def test_ringfreq_reads_each_state(tmp_path):
    freq_file(tmp_path, [10e-9, 10.7e-9, 11.1e-9, 11.9e-9])
    figures = ring.ringfreq(tmp_path, VDD)
    assert figures["f00_mhz"] == pytest.approx(100, rel=1e-3)
    assert figures["f01_mhz"] == pytest.approx(1e3 / 10.7, rel=1e-3)
    assert figures["f10_mhz"] == pytest.approx(1e3 / 11.1, rel=1e-3)
    assert figures["f11_mhz"] == pytest.approx(1e3 / 11.9, rel=1e-3)
    assert figures["step0_pct"] == pytest.approx(7, abs=0.05)
    assert figures["step1_pct"] == pytest.approx(11, abs=0.05)
    assert figures["step01_pct"] == pytest.approx(19, abs=0.05)
    assert figures["fmax_mhz"] == pytest.approx(100, rel=1e-3)
    assert figures["fmin_mhz"] == pytest.approx(1e3 / 11.9, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.04, rel=1e-6)


def test_ringfreq_takes_the_extremes_in_either_order(tmp_path):
    freq_file(tmp_path, [12e-9, 8e-9, 9e-9, 10e-9])
    figures = ring.ringfreq(tmp_path, VDD)
    assert figures["fmax_mhz"] == pytest.approx(125, rel=1e-3)
    assert figures["fmin_mhz"] == pytest.approx(1e3 / 12, rel=1e-3)
    assert figures["step0_pct"] == pytest.approx(-100 / 3, abs=0.05)


def test_ringfreq_fails_without_a_state(tmp_path):
    time = np.arange(0, 600e-9, STEP)
    toggles = np.arange(60e-9, 590e-9, 5e-9)
    write(tmp_path / "freq.txt", time, pin(time, toggles), 0 * time, 0 * time, 0 * time + 1e-5)
    with pytest.raises(measure.MeasureError):
        ring.ringfreq(tmp_path, VDD)


def test_ringfreq_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring.ringfreq(tmp_path, VDD)
    (tmp_path / "freq.txt").write_text("0 0 0 0 0 0 0 0\n1e-9 1.2 1e-9 x 1e-9 0 1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        ring.ringfreq(tmp_path, VDD)


# PHASE COVERAGE

def test_lfsr_known_answer_and_length():
    states = ring.lfsr_states(65536)
    assert [hex(state) for state in states[:3]] == ["0xace1", "0x59c3", "0xb387"]
    assert states[65535] == 0xACE1
    assert 0xACE1 not in states[1:65535]


def test_coverage_of_even_and_bunched_instants():
    even = np.arange(1024) * 10.125e-9 + 0.06e-9
    assert ring.coverage(even) == pytest.approx((1.0, 1.0))
    bunched = np.concatenate([np.arange(512) * 10e-9 + 0.05e-9, np.arange(512) * 10e-9 + 0.3e-9])
    assert ring.coverage(bunched) == pytest.approx((0.0, 4.0))


def test_coverage_least_and_largest_in_either_order():
    counts = [100, 156, 128, 128, 128, 128, 128, 128]
    instants = np.concatenate([bin_ * 0.125e-9 + 0.06e-9 + np.arange(count) * 1e-9 for bin_, count in enumerate(counts)])
    assert ring.coverage(instants) == pytest.approx((100 / 128, 156 / 128))
    assert ring.coverage(instants[::-1]) == pytest.approx((100 / 128, 156 / 128))
    counts = counts[::-1]
    instants = np.concatenate([bin_ * 0.125e-9 + 0.06e-9 + np.arange(count) * 1e-9 for bin_, count in enumerate(counts)])
    assert ring.coverage(instants) == pytest.approx((100 / 128, 156 / 128))


def phase_file(folder, periods, pattern=None):
    """A clock whose periods follow the dither pins, which follow the LFSR after each rise."""
    states = ring.lfsr_states(len(periods) + 1) if pattern is None else pattern
    rises = 60e-9 + np.concatenate([[0], np.cumsum(periods)])
    time = np.arange(0, rises[-1] + 20e-9, 2 * STEP)
    clk = pin(time, np.sort(np.concatenate([rises, rises[:-1] + np.asarray(periods) / 2])))
    changes0 = [rise + 0.2e-9 for number, rise in enumerate(rises[:-1]) if (states[number] ^ states[number + 1]) & 1]
    changes1 = [rise + 0.2e-9 for number, rise in enumerate(rises[:-1]) if (states[number] ^ states[number + 1]) & 2]
    write(folder / "phase.txt", time, clk, pin(time, changes0, start=states[0] & 1),
          pin(time, changes1, start=states[0] >> 1 & 1), pin(time, [50e-9]))


def test_ringphase_folds_the_dithered_rises(tmp_path):
    states = ring.lfsr_states(1100)
    periods = 10e-9 * (1 + 0.07 * (states[:1099] & 1) + 0.11 * (states[:1099] >> 1 & 1))
    phase_file(tmp_path, periods)
    figures = ring.ringphase(tmp_path, VDD)
    rises = 60e-9 + np.concatenate([[0], np.cumsum(periods)])[:1024]
    assert (figures["bin_min"], figures["bin_max"]) == pytest.approx(ring.coverage(rises))
    assert 0.5 < figures["bin_min"] < 1 < figures["bin_max"] < 2


def test_ringphase_fails_off_the_seeded_pattern(tmp_path):
    phase_file(tmp_path, np.full(1030, 8e-9), pattern=np.zeros(1031, dtype=int))
    with pytest.raises(measure.MeasureError, match="seeded pattern"):
        ring.ringphase(tmp_path, VDD)


def test_ringphase_needs_1024_periods(tmp_path):
    states = ring.lfsr_states(600)
    phase_file(tmp_path, 10e-9 * (1 + 0.07 * (states[:599] & 1)))
    with pytest.raises(measure.MeasureError, match="1024"):
        ring.ringphase(tmp_path, VDD)


# START AND STOP

def start_file(folder, runs, tail=2.2e-6, supply_off=20e-9):
    """Runs of en high, each (rise, fall, delay, halves, runt).

    The clock rises delay after en, runs at 100 MHz until en falls, and then rises once more and
    holds each phase in halves before its next edge, if halves is not empty. runt adds a pulse
    to 0.3 V 20 ns after the last edge.
    """
    end = runs[-1][1] + tail
    time = np.arange(0, end, STEP)
    toggles, enable, runts = [], [], np.zeros(time.shape)
    for rise, fall, delay, halves, runt in runs:
        enable += [rise, fall]
        instant = rise + delay
        while instant < fall:
            toggles += [instant, instant + 5e-9]
            instant += 10e-9
        if halves:
            toggles += list(instant + np.concatenate([[0], np.cumsum(halves)]))
        if runt:
            start = toggles[-1] + 20e-9
            runts += np.where((time > start) & (time < start + 1e-9), 0.3, 0.0)
    clk = pin(time, toggles) + runts
    supply = np.where(time > runs[-1][1] + 50e-9, supply_off, 30e-6)
    write(folder / "start.txt", time, clk, pin(time, enable), supply)


def test_ringstart_reads_a_clean_start_and_stop(tmp_path):
    start_file(tmp_path, [(100e-9, 243e-9, 12e-9, [], False), (400e-9, 547e-9, 17e-9, [], False)])
    figures = ring.ringstart(tmp_path, VDD)
    assert figures["start_ns"] == pytest.approx(17, abs=0.01)
    assert figures["start_periods"] == pytest.approx(1.7, abs=1e-3)
    assert figures["stop_phase"] == pytest.approx(1.0, abs=1e-3)
    assert figures["start_phase"] == pytest.approx(1.0, abs=1e-3)
    assert figures["parked_v"] == pytest.approx(0, abs=1e-9)
    assert figures["off_ua"] == pytest.approx(0.02, rel=1e-6)
    assert figures["stops"] == 2


def test_ringstart_finds_a_short_phase_at_either_stop(tmp_path):
    for order in ((None, 2e-9), (2e-9, None)):
        runs = [(100e-9, 241e-9, 12e-9, [], False), (400e-9, 541e-9, 12e-9, [], False)]
        runs = [(rise, fall, delay, [], False) if short is None else (rise, rise + 150e-9, delay, [short], False)
                for (rise, fall, delay, _, _), short in zip(runs, order)]
        start_file(tmp_path, runs)
        assert ring.ringstart(tmp_path, VDD)["stop_phase"] == pytest.approx(0.4, abs=1e-3)


def test_ringstart_counts_a_runt_as_zero(tmp_path):
    start_file(tmp_path, [(100e-9, 243e-9, 12e-9, [], True), (400e-9, 547e-9, 12e-9, [], False)])
    assert ring.ringstart(tmp_path, VDD)["stop_phase"] == 0


def test_ringstart_counts_a_runt_before_the_first_edge(tmp_path):
    start_file(tmp_path, [(100e-9, 243e-9, 12e-9, [], False), (400e-9, 547e-9, 12e-9, [], False)])
    time, (clk, enable, supply) = measure.read_real(tmp_path / "start.txt", 3)
    clk = clk + np.where((time > 405e-9) & (time < 406e-9), 0.7, 0.0)
    write(tmp_path / "start.txt", time, clk, enable, supply)
    figures = ring.ringstart(tmp_path, VDD)
    assert figures["start_phase"] == 0
    assert figures["stop_phase"] == pytest.approx(1.0, abs=1e-3)


def test_ringstart_sees_clk_parked_high(tmp_path):
    start_file(tmp_path, [(100e-9, 243e-9, 12e-9, [], False), (400e-9, 547e-9, 12e-9, [6e-9, 5e-9], False)])
    assert ring.ringstart(tmp_path, VDD)["parked_v"] == pytest.approx(VDD)


def test_ringstart_fails_on_en_left_high_or_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        ring.ringstart(tmp_path, VDD)
    time = np.arange(0, 3e-6, STEP)
    write(tmp_path / "start.txt", time, pin(time, np.arange(20e-9, 2.9e-6, 5e-9)), pin(time, [10e-9]), 0 * time)
    with pytest.raises(measure.MeasureError, match="en"):
        ring.ringstart(tmp_path, VDD)


def test_main_needs_the_corner_supply(tmp_path, monkeypatch):
    freq_file(tmp_path, [10e-9, 10.7e-9, 11.1e-9, 11.9e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert ring.main(["ring", "ringfreq"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert ring.main(["ring", "ringfreq"]) == 0
