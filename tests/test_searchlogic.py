import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from varislope import searchlogic
from varislope.searchlogic import Setting

SAMPLES = 256
HOLD = 16
ROOT = Path(__file__).resolve().parent.parent


# SYNTHETIC WAVES

def prbs7():
    state = 0x7F
    bits = []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def two_taps(tap, peak):
    """The periodic PRBS7 through 1 + tap z^-1, scaled to its peak.

    |v| then takes two levels, on the bits that repeat and on those that change, each about
    half the time, so p30 / peak is (1 - |tap|) / (1 + |tap|). A positive tap is the ISI of an
    under-equalized setting and a negative one the overshoot of an over-equalized one.
    """
    symbols = 2.0 * prbs7() - 1
    levels = (symbols + tap * np.roll(symbols, 1)) * peak / (1 + abs(tap))
    return np.repeat(levels, searchlogic.POINTS // 127)


# Reach 3 is the cleanest but swings past the 320 mV range. Reach 1 is the best of the others at
# code 8 and is clean at code 11. Reaches 0 and 1 are measured on the 160 mV range.
PEAKS = (0.06, 0.10, 0.20, 0.40)
BEST = (1, 11)


def tap(reach, code):
    if reach == BEST[0]:
        return 0.08 * (code - BEST[1])
    return {0: 0.4, 2: -0.35, 3: 0.0}[reach] + 0.02 * (code - 8)


@pytest.fixture(scope="module")
def waves():
    return np.array([two_taps(tap(reach, code), PEAKS[reach])
                     for reach in range(searchlogic.REACHES) for code in range(searchlogic.CODES)])


def ideal(waves):
    """Peak and p30 codes read off the whole wave of each setting, as the logic would range them."""
    def measure_setting(reach, code):
        level = np.abs(waves[reach * 16 + code])
        coarse = level.max() >= searchlogic.FINE_BELOW * 1.25e-3
        step = 1.25e-3 if coarse else 0.625e-3
        peak = min(int(level.max() / step), searchlogic.FULL_SCALE)
        return Setting(reach, code, peak, int(np.percentile(level, 30) / step), bool(coarse))
    return measure_setting


def test_the_synthetic_case_has_its_known_answer(waves):
    settings = []
    best = searchlogic.search_order(ideal(waves), settings)
    assert (best.reach, best.code) == BEST
    assert settings[3].grade == searchlogic.OVERLOADED
    assert [setting.coarse for setting in settings[:4]] == [False, False, True, True]


# ALGORITHM

@pytest.mark.parametrize("samples, hits", [(1024, 359), (64, 23), (20, 7), (40, 14)])
def test_p30_hits_is_35_percent_rounded_up(samples, hits):
    assert searchlogic.p30_hits(samples) == hits
    assert 20 * hits >= 7 * samples > 20 * (hits - 1)


def setting(reach=0, code=8, peak=200, p30=150, coarse=True):
    return Setting(reach, code, peak, p30, coarse)


@pytest.mark.parametrize("good, poor", [
    (setting(peak=200, p30=150), setting(peak=200, p30=149)),      # same peak
    (setting(peak=100, p30=80), setting(peak=200, p30=150)),       # 0.80 against 0.75
    (setting(peak=130, p30=60, coarse=False), setting(peak=250, p30=100)),
    (setting(peak=254, p30=10), setting(peak=255, p30=250)),       # overloaded
    (setting(peak=0, p30=0, coarse=False), setting(peak=255, p30=250)),
    (setting(peak=3, p30=1, coarse=False), setting(peak=0, p30=0, coarse=False)),
    (setting(peak=255, p30=200), setting(peak=255, p30=100)),      # both overloaded
])
def test_better_in_both_orders(good, poor):
    assert searchlogic.better(good, poor)
    assert not searchlogic.better(poor, good)


@pytest.mark.parametrize("good, poor", [
    (setting(reach=1, code=3), setting(reach=2, code=8)),
    (setting(code=9, peak=100, p30=50), setting(code=5, peak=200, p30=100)),
    (setting(code=15), setting(code=0)),                           # 7 from 8 against 8
    (setting(code=7), setting(code=9)),
    (setting(reach=0, code=0, peak=0, p30=0, coarse=False), setting(reach=3, code=8, peak=0, p30=0, coarse=False)),
])
def test_ties_keep_lower_reach_then_code_nearer_8_then_lower_code(good, poor):
    assert searchlogic.better(good, poor)
    assert not searchlogic.better(poor, good)


def test_anything_beats_no_best():
    assert searchlogic.better(setting(peak=255, p30=0), None)


def test_a_setting_does_not_displace_its_equal():
    assert not searchlogic.better(setting(), setting())


def test_grades():
    assert setting(peak=255).grade == searchlogic.OVERLOADED
    assert setting(peak=255, coarse=False).grade == searchlogic.VALID
    assert setting(peak=0, p30=0, coarse=False).grade == searchlogic.EMPTY
    assert setting(peak=1).grade == searchlogic.VALID


def test_search_order_takes_the_codes_at_the_best_reach():
    scores = {(2, 8): 0.9, (0, 8): 0.5, (1, 8): 0.6, (3, 8): 0.7}
    def measure_setting(reach, code):
        ratio = scores.get((reach, code), 0.8 if code != 4 else 0.95)
        return setting(reach=reach, code=code, peak=200, p30=int(200 * ratio))
    settings = []
    best = searchlogic.search_order(measure_setting, settings)
    assert [(item.reach, item.code) for item in settings[:4]] == [(0, 8), (1, 8), (2, 8), (3, 8)]
    assert [(item.reach, item.code) for item in settings[4:]] == [(2, code) for code in range(16)]
    assert (best.reach, best.code) == (2, 4)


def test_search_cycles():
    fine = setting(coarse=False)
    assert searchlogic.search_cycles([setting()] * 20, 8, 4) == 2 + 20 * (4 + 16 * 11 + 2)
    assert searchlogic.search_cycles([fine, setting()], 1024, 1024) == 2 + 1024 * 2 + 24 * 1027 + 16 * 1027 + 4


# REPLAY

def records_for(levels, samples, order):
    """The decisions that an exact logic counts when sample i of every count sees |v| = levels[i],
    in millivolts, for the settings of order."""
    levels = np.asarray(levels)
    rows = []
    signs = np.arange(samples) % 2

    def count(trial, coarse, reach, code):
        step = 1.25 if coarse else 0.625
        beyond = (levels > trial * step).astype(int)
        hits = beyond ^ signs
        rows.extend(np.column_stack([hits, np.full(samples, trial), np.full(samples, int(coarse)), signs,
                                     np.full(samples, reach), np.full(samples, code)]).tolist())
        return int(beyond.sum())

    def measure_setting(reach, code):
        peak = 0
        for coarse in (True, False):
            found = 0
            for bit in range(7, -1, -1):
                if count(found | 1 << bit, coarse, reach, code) >= 4:
                    found |= 1 << bit
            peak = found
            if coarse and found >= 120:
                break
        found = 0
        for bit in range(7, -1, -1):
            if count(found | 1 << bit, coarse, reach, code) >= searchlogic.p30_hits(samples):
                found |= 1 << bit
        return Setting(reach, code, peak, found, coarse)

    settings = []
    order(measure_setting, settings)
    return np.array(rows), settings


def test_replay_reads_peak_and_p30_off_the_decisions():
    # 20 samples: 30 mV in 4 of them, 20 mV in 4 more, 10 mV in the rest
    levels = [30.1] * 4 + [20.1] * 4 + [10.1] * 12
    records, expected = records_for(levels, 20, searchlogic.search_order)
    result = searchlogic.replay(records, 20)
    assert result.error is None
    assert result.settings == expected
    first = result.settings[0]
    assert (first.peak, first.p30, first.coarse) == (48, 32, False)   # 30.0 and 20.0 mV on the 160 mV range
    assert (result.choice.reach, result.choice.code) == (0, 8)


def test_replay_on_the_320_mv_range():
    levels = [200.1] * 8 + [150.1] * 12
    records, _ = records_for(levels, 20, searchlogic.search_order)
    first = searchlogic.replay(records, 20).settings[0]
    assert (first.peak, first.p30, first.coarse) == (160, 160, True)


def test_a_wrong_threshold_diverges():
    records, _ = records_for([30.1] * 20, 20, searchlogic.search_order)
    records[45, 1] += 1
    result = searchlogic.replay(records, 20)
    assert "count 3" in result.error and "th" in result.error
    assert result.choice is None


@pytest.mark.parametrize("column, name", [(2, "range"), (3, "sign"), (4, "reach"), (5, "trim")])
def test_a_wrong_field_diverges(column, name):
    records, _ = records_for([30.1] * 20, 20, searchlogic.search_order)
    records[7, column] ^= 1
    assert name in searchlogic.replay(records, 20).error


def test_decisions_after_the_last_setting_are_an_error():
    records, _ = records_for([30.1] * 20, 20, searchlogic.search_order)
    result = searchlogic.replay(np.vstack([records, records[:3]]), 20)
    assert "3 decisions" in result.error


def test_a_stopped_search_ends_without_a_choice():
    records, expected = records_for([30.1] * 20, 20, searchlogic.search_order)
    result = searchlogic.replay(records[:20 * 30], 20)
    assert result.error is None and result.choice is None
    assert result.settings == expected[:1]


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        searchlogic.replay(np.zeros((10, 5)), 20)


# LOG

def log_text(*lines):
    return "\n".join(lines) + "\n"


def write_log(tmp_path, text):
    path = tmp_path / "search.log"
    path.write_text(text)
    return path


def test_read_log(tmp_path):
    path = write_log(tmp_path, log_text("run samples 20", "search 1", "1 128 1 0 0 8", "0 128 1 1 0 8",
                                        "setting 0 8 48 32 0", "done 1 11 3642", "fail a check", "end 1"))
    log = searchlogic.read_log(path)
    assert log.failures == ["a check"]
    search = log.searches[0]
    assert search.records().tolist() == [[1, 128, 1, 0, 0, 8], [0, 128, 1, 1, 0, 8]]
    assert search.settings == [Setting(0, 8, 48, 32, False)]
    assert search.done == (1, 11, 3642)


@pytest.mark.parametrize("text", [
    log_text("search 1", "1 128 1 0 0"),
    log_text("search 1", "1 128 1 2 0 8", "end 0"),
    log_text("search 1", "1 1281 1 0 0 8", "end 0"),
    log_text("1 128 1 0 0 8", "end 0"),
    log_text("search 1", "setting 0 8 48 x 0", "end 0"),
    log_text("search 1", "done 1 11", "end 0"),
    log_text("search 1", "1 128 1 0 0 8"),
    log_text("search 1", "fail one", "end 0"),
    log_text("search 1", "end 0", "search 2"),
    log_text("search 1", "", "end 0"),
    "",
])
def test_garbled_or_unfinished_logs_fail(tmp_path, text):
    with pytest.raises(searchlogic.LogicError):
        searchlogic.read_log(write_log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        searchlogic.read_log(tmp_path / "absent.log")


# MEMORY

def test_memory_words_are_twos_complement_microvolts(tmp_path):
    waves = np.zeros((64, 4064))
    waves[0, 0] = -1e-6
    waves[0, 1] = 1e-3
    waves[63, 4063] = -0.25
    path = tmp_path / "waves.hex"
    searchlogic.write_memory(waves, path)
    words = path.read_text().split()
    assert len(words) == 64 * 4064
    assert words[:3] == ["ffffffff", "000003e8", "00000000"]
    assert words[-1] == f"{(1 << 32) - 250000:08x}"


@pytest.mark.parametrize("shape", [(64, 4063), (4064, 64), (63, 4064)])
def test_memory_of_another_shape_fails(tmp_path, shape):
    with pytest.raises(searchlogic.LogicError):
        searchlogic.write_memory(np.zeros(shape), tmp_path / "waves.hex")


def test_memory_with_nan_fails(tmp_path):
    waves = np.zeros((64, 4064))
    waves[5, 5] = np.nan
    with pytest.raises(searchlogic.LogicError):
        searchlogic.write_memory(waves, tmp_path / "waves.hex")


# RESET OUTPUT

def test_read_reset():
    text = "unknown th pd 2000\nfinished after 5402 cycles\nunknowns 1 checks 900\n"
    assert searchlogic.read_reset(text) == 1
    clean = "finished after 5402 cycles\nbenches/reset_tb.sv:99: $finish called at 1 (1ps)\nunknowns 0 checks 900\n"
    assert searchlogic.read_reset(clean) == 0


@pytest.mark.parametrize("text", [
    "finished after 5402 cycles\n",
    "unknowns 0 checks 900\n",
    "finished after 5402 cycles\nunknowns 1 checks 900\n",
    "finished after 5402 cycles\nunknowns 0 checks 0\n",
    "finished after 5402 cycles\nunknowns zero checks 900\n",
    "finished after 5402 cycles\nsomething else\nunknowns 0 checks 900\n",
    "",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(searchlogic.LogicError):
        searchlogic.read_reset(text)


# ICARUS

def test_reset_leaves_no_output_unknown(tmp_path):
    assert searchlogic.reset_test(tmp_path) == 0


@pytest.fixture(scope="module")
def closed_loop(waves, tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    return folder, searchlogic.run_search(waves, seed=11, samples=SAMPLES, hold=HOLD, folder=folder)


def test_closed_loop_passes_and_finds_the_known_setting(closed_loop):
    _, result = closed_loop
    assert result.failures == []
    assert result.choice == BEST
    assert result.choices == [BEST, BEST]
    assert len(result.settings) == 20
    assert result.settings[3].grade == searchlogic.OVERLOADED
    assert [setting.coarse for setting in result.settings[:4]] == [False, False, True, True]
    assert result.cycles == searchlogic.search_cycles(result.settings, SAMPLES, HOLD)


@pytest.mark.parametrize("offset_uv, seed", [(15000, 3), (-15000, 4)])
def test_closed_loop_with_comparator_offset(waves, tmp_path, offset_uv, seed):
    result = searchlogic.run_search(waves, seed=seed, offset_uv=offset_uv, samples=SAMPLES, hold=HOLD,
                                    folder=tmp_path)
    assert result.failures == []
    assert result.choice == BEST


def test_single_search_stops_after_its_first_search(waves, tmp_path):
    result = searchlogic.run_search(waves, seed=11, samples=SAMPLES, hold=HOLD, folder=tmp_path, single=True)
    assert result.failures == []
    assert result.choice == BEST
    assert result.choices == [BEST]


def test_full_sequence_read_as_single_fails(closed_loop):
    folder, _ = closed_loop
    failures, _ = searchlogic.check_log(searchlogic.read_log(folder / "search.log"), SAMPLES, HOLD, single=True)
    assert any("searches to done" in failure for failure in failures)


def rerun(closed_loop, tmp_path, change):
    folder, _ = closed_loop
    lines = (folder / "search.log").read_text().splitlines()
    change(lines)
    path = write_log(tmp_path, log_text(*lines))
    failures, _ = searchlogic.check_log(searchlogic.read_log(path), SAMPLES, HOLD)
    return failures


def first_index(lines, prefix):
    return next(index for index, line in enumerate(lines) if line.startswith(prefix))


def test_the_check_catches_another_choice(closed_loop, tmp_path):
    def change(lines):
        index = first_index(lines, "done")
        lines[index] = lines[index].replace("done 1 11", "done 1 10")
    assert any("chose reach 1 code 10" in failure for failure in rerun(closed_loop, tmp_path, change))


def test_the_check_catches_another_cycle_count(closed_loop, tmp_path):
    def change(lines):
        index = first_index(lines, "done")
        words = lines[index].split()
        lines[index] = " ".join(words[:3] + [str(int(words[3]) + 1)])
    assert any("cycles" in failure for failure in rerun(closed_loop, tmp_path, change))


def test_the_check_catches_a_lost_decision(closed_loop, tmp_path):
    def change(lines):
        del lines[first_index(lines, "search 1") + 100]
    assert rerun(closed_loop, tmp_path, change)


def test_the_check_catches_another_setting_figure(closed_loop, tmp_path):
    def change(lines):
        index = first_index(lines, "setting")
        words = lines[index].split()
        lines[index] = " ".join(words[:3] + [str(int(words[3]) + 1)] + words[4:])
    assert any("setting 1" in failure for failure in rerun(closed_loop, tmp_path, change))


def test_the_check_counts_bench_failures_and_a_missing_search(closed_loop, tmp_path):
    def change(lines):
        start = first_index(lines, "search 2")
        stop = first_index(lines, "search 3")
        del lines[start:stop]
        lines[-1:] = ["fail a planted line", "end 1"]
    failures = rerun(closed_loop, tmp_path, change)
    assert "bench: a planted line" in failures
    assert any("1 searches to done" in failure for failure in failures)


def test_the_swapped_operands_fault_is_caught(waves, tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "search_operands.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    result = searchlogic.run_search(waves, seed=11, samples=SAMPLES, hold=HOLD, folder=tmp_path / "run",
                                    rtl=tmp_path / "rtl" / "vs_search.sv")
    assert len(result.failures) > 0
    assert result.choice != BEST


def test_waves_of_another_shape_fail_before_icarus(tmp_path):
    with pytest.raises(searchlogic.LogicError):
        searchlogic.run_search(np.zeros((64, 100)), samples=SAMPLES, hold=HOLD, folder=tmp_path)


@pytest.mark.parametrize("samples, hold", [(63, 16), (4, 16), (64, 1)])
def test_unusable_counts_fail(waves, tmp_path, samples, hold):
    with pytest.raises(searchlogic.LogicError):
        searchlogic.run_search(waves, samples=samples, hold=hold, folder=tmp_path)


def test_reset_command_prints_its_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert searchlogic.main(["searchlogic", "reset"]) == 0
    assert capsys.readouterr().out == "unknowns = 0\n"


def test_reset_command_fails_without_its_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(searchlogic, "RESET_BENCH", tmp_path / "absent_tb.sv")
    assert searchlogic.main(["searchlogic", "reset"]) == 1
    assert capsys.readouterr().out == ""


def test_reset_command_needs_its_argument():
    assert searchlogic.main(["searchlogic"]) == 2
    assert searchlogic.main(["searchlogic", "search"]) == 2
