import numpy as np
import pytest

from varislope import measure, post


def write_complex(path, frequency, *traces):
    columns = []
    for trace in traces:
        columns += [frequency, trace.real, trace.imag]
    np.savetxt(path, np.column_stack(columns))


def write_real(path, axis, *traces):
    columns = []
    for trace in traces:
        columns += [axis, trace]
    np.savetxt(path, np.column_stack(columns))


def test_ac_reads_a_shelf_trace(tmp_path):
    frequency = np.logspace(5, 9, 161)
    s = 2j * np.pi * frequency
    shelf = 0.7 * (1 + np.sqrt(s / (2 * np.pi * 2.5e6))) / (1 + np.sqrt(s / (2 * np.pi * 250e6)))
    write_complex(tmp_path / "gain.txt", frequency, shelf)
    figures = post.ac(tmp_path)
    assert figures["err_db"] == pytest.approx(0, abs=1e-6)
    assert figures["boost_db"] == pytest.approx(measure.boost_db(frequency, 20 * np.log10(abs(shelf))))
    assert 10 < figures["boost_db"] < 14


def test_ac_without_its_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.ac(tmp_path)


def test_power_averages_the_last_two_microseconds(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    supply = np.where(time < 5e-6, 20e-3, 6e-3)
    write_real(tmp_path / "supply.txt", time, supply)
    assert post.power(tmp_path)["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_cmhold_takes_the_worse_loop(tmp_path):
    (tmp_path / "cm.txt").write_text(" ".join(f"1.2 {value}" for value in (0.803, 0.800, 0.738, 0.750, 0.5, 0.6)))
    assert post.cmhold(tmp_path)["cm_err_mv"] == pytest.approx(12, abs=1e-6)
    (tmp_path / "cm.txt").write_text(" ".join(f"1.2 {value}" for value in (0.812, 0.800, 0.753, 0.750, 0.5, 0.6)))
    assert post.cmhold(tmp_path)["cm_err_mv"] == pytest.approx(12, abs=1e-6)


def hd3_file(folder, second, third, periods=12):
    time = np.arange(periods * 400 + 1) / (400 * 10e6)
    angle = 2 * np.pi * 10e6 * time
    output = 0.3 * (np.sin(angle) + second * np.cos(2 * angle + 0.4) + third * np.sin(3 * angle + 0.2))
    pins = 0.1 * np.sin(angle)
    write_real(folder / "hd3.txt", time, output, pins)
    write_real(folder / "node.txt", time, 0.18 * np.sin(angle + 0.3))


@pytest.mark.parametrize("sign", [1, -1])
def test_hd3_reads_a_planted_second_harmonic(tmp_path, sign):
    hd3_file(tmp_path, sign * 10 ** (-50 / 20), 10 ** (-40 / 20))
    figures = post.hd3(tmp_path)
    assert figures["hd2_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["pins_mvpp"] == pytest.approx(200, abs=0.1)
    assert figures["node_mvpp"] == pytest.approx(360, abs=0.5)


def test_hd3_keeps_the_second_and_third_harmonics_apart(tmp_path):
    hd3_file(tmp_path, 10 ** (-35 / 20), 10 ** (-70 / 20))
    figures = post.hd3(tmp_path)
    assert figures["hd2_dbc"] == pytest.approx(-35, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.5)


def test_hd3_with_a_short_or_garbled_file_fails(tmp_path):
    hd3_file(tmp_path, 0.01, 0.01, periods=5)
    with pytest.raises(measure.MeasureError):
        post.hd3(tmp_path)
    hd3_file(tmp_path, 0.01, 0.01)
    lines = (tmp_path / "hd3.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "hd3.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        post.hd3(tmp_path)


def test_hd3_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.hd3(tmp_path)


def bufferhd3_file(folder, third, pins_scale=1.0):
    time = np.arange(12 * 400 + 1) / (400 * 10e6)
    angle = 2 * np.pi * 10e6 * time
    output = 0.08 * (np.sin(angle) + 10 ** (-60 / 20) * np.cos(2 * angle) + third * np.sin(3 * angle + 0.3))
    pins = pins_scale * 0.1 * np.sin(angle)
    write_real(folder / "bufferhd3.txt", time, output, pins)


def test_bufferhd3_reads_a_planted_third_harmonic(tmp_path):
    bufferhd3_file(tmp_path, 10 ** (-45 / 20))
    figures = post.bufferhd3(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["pins_mvpp"] == pytest.approx(200, abs=0.1)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_bufferhd3_with_the_wrong_input_swing_fails(tmp_path, scale):
    bufferhd3_file(tmp_path, 10 ** (-45 / 20), pins_scale=scale)
    with pytest.raises(measure.MeasureError, match="input swing"):
        post.bufferhd3(tmp_path)


def test_bufferhd3_without_its_file_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.bufferhd3(tmp_path)
    bufferhd3_file(tmp_path, 10 ** (-45 / 20))
    lines = (tmp_path / "bufferhd3.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "bufferhd3.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        post.bufferhd3(tmp_path)


def startup_files(folder, tau_rail):
    time = np.linspace(0, 60e-6, 6001)
    rise = lambda tau: 1 - np.exp(-time / tau)
    (folder / "op.txt").write_text(" ".join(f"1.2 {value}" for value in (5e-3, 0.45, 0.47, 0.3, 0.3)))
    for run, tau in (("zero", 2e-6), ("rail", tau_rail)):
        traces = [0.8 * rise(tau), np.full_like(time, 0.8), 0.75 * rise(tau), np.full_like(time, 0.75),
                  0.7 * rise(tau), np.full_like(time, 0.7), 5e-3 * rise(tau), 0.45 * rise(tau),
                  0.47 * rise(tau), 0.3 * rise(tau), 0.3 * rise(tau)]
        write_real(folder / f"{run}.txt", time, *traces)


def test_startup_takes_the_slower_start(tmp_path):
    startup_files(tmp_path, 5e-6)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(5 * np.log(80), rel=0.02)


def test_startup_with_a_latched_node_fails(tmp_path):
    startup_files(tmp_path, 1.0)
    with pytest.raises(measure.MeasureError, match="never settled"):
        post.startup(tmp_path)


def write_probe(folder, loop, forward):
    frequency = np.logspace(1, 9, 2001)
    total = 1 + forward(frequency)
    write_complex(folder / f"{loop}_voltage.txt", frequency, forward(frequency) / total, np.zeros(frequency.size) + 0j)
    write_complex(folder / f"{loop}_current.txt", frequency, 1 / total, np.zeros(frequency.size) + 0j)


def two_pole(frequency, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))


def test_corecmfb_margin_of_a_known_loop_and_of_its_reverse(tmp_path):
    expected = measure.phase_margin_deg(np.logspace(1, 9, 2001), two_pole(np.logspace(1, 9, 2001)))
    assert 45 < expected < 60
    write_probe(tmp_path, "z", two_pole)
    assert post.corecmfb(tmp_path)["pm_z_deg"] == pytest.approx(expected, abs=0.1)
    write_probe(tmp_path, "z", lambda frequency: two_pole(frequency, -1.0))
    assert post.corecmfb(tmp_path)["pm_z_deg"] == pytest.approx(-expected, abs=0.1)


def test_corecmfb_without_its_current_run_fails(tmp_path):
    write_probe(tmp_path, "z", two_pole)
    (tmp_path / "z_current.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.corecmfb(tmp_path)


def hd3_300m_files(folder, crossing=137.0, pins_scale=1.0):
    """Pin and output waves at each step, whose third harmonic rises 40 dB a decade to -36 dBc at crossing."""
    frequency = post.HD3_300M_HZ
    time = np.arange(0, 100e-9 + 1e-15, 20e-12)
    angle = 2 * np.pi * frequency * time
    for step in post.HD3_300M_STEPS_MVPP:
        third = 10 ** ((-36 + 40 * np.log10(step / crossing)) / 20)
        pins = pins_scale * step * 1e-3 / 2 * np.sin(angle)
        output = 4.7 * step * 1e-3 / 2 * (np.sin(angle) + third * np.sin(3 * angle + 0.4))
        write_real(folder / f"hd3_300m_{step}.txt", time, output, pins)


def test_hd3_300m_finds_the_crossing_of_a_cubic_law(tmp_path):
    hd3_300m_files(tmp_path)
    figures = post.hd3_300m(tmp_path)
    assert figures["in300_mvppd"] == pytest.approx(137.0, rel=2e-3)
    assert figures["hd3_200mv_dbc"] == pytest.approx(-36 + 40 * np.log10(200 / 137), abs=0.05)
    hd3_300m_files(tmp_path, crossing=274.0)
    assert post.hd3_300m(tmp_path)["in300_mvppd"] == pytest.approx(274.0, rel=2e-3)


def test_hd3_300m_with_a_missing_step_or_wrong_pins_fails(tmp_path):
    hd3_300m_files(tmp_path, pins_scale=2.0)
    with pytest.raises(measure.MeasureError, match="on the pins"):
        post.hd3_300m(tmp_path)
    hd3_300m_files(tmp_path)
    (tmp_path / "hd3_300m_150.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.hd3_300m(tmp_path)


def test_hd3_300m_deck_steps_are_the_measured_ones():
    deck = open("benches/hd3_300m.sp").read()
    steps = [line.split()[2:] for line in deck.splitlines() if line.strip().startswith("foreach mvpp")]
    assert len(steps) == 1
    assert tuple(int(step) for step in steps[0]) == post.HD3_300M_STEPS_MVPP


def test_hd3lf_reads_a_known_third_harmonic(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    tone = 2 * np.pi * 1e6 * time
    output = 0.3 * np.sin(tone) + 0.003 * np.sin(3 * tone)
    write_real(tmp_path / "hd3lf.txt", time, output, 0.1 * np.sin(tone))
    figures = post.hd3lf(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["pins_mvpp"] == pytest.approx(200, rel=1e-3)


def test_hd3lf_is_not_read_at_ten_megahertz(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    tone = 2 * np.pi * 10e6 * time
    write_real(tmp_path / "hd3lf.txt", time, 0.3 * np.sin(tone) + 0.003 * np.sin(3 * tone), 0.1 * np.sin(tone))
    with pytest.raises(measure.MeasureError):
        post.hd3lf(tmp_path)


def test_hd3lf_fails_on_a_short_or_garbled_file(tmp_path):
    write_real(tmp_path / "hd3lf.txt", np.linspace(0, 2e-6, 101), np.zeros(101), np.zeros(101))
    with pytest.raises(measure.MeasureError):
        post.hd3lf(tmp_path)
    (tmp_path / "hd3lf.txt").write_text("0 1 0 x\n")
    with pytest.raises(measure.MeasureError):
        post.hd3lf(tmp_path)


def inputnoise_files(folder, gain, density, outp=0.8, outn=0.8):
    frequency = np.logspace(6, 8, 41)
    write_complex(folder / "gain.txt", frequency, gain * np.exp(-1j * frequency / 1e8) * np.ones(41))
    write_real(folder / "noise.txt", frequency, density * (1 + 1e6 / frequency))
    (folder / "op.txt").write_text(f"1.2 {outp} 1.2 {outn}\n")


def test_inputnoise_refers_the_output_to_the_pins(tmp_path):
    inputnoise_files(tmp_path, 4.0, 20e-9)
    figures = post.inputnoise(tmp_path)
    assert figures["in_nv"] == pytest.approx(20 * 1.1 / 4, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
    inputnoise_files(tmp_path, 2.0, 20e-9)
    assert post.inputnoise(tmp_path)["in_nv"] == pytest.approx(20 * 1.1 / 2, rel=1e-3)


@pytest.mark.parametrize("outp, outn", [(0.85, 0.8), (0.8, 0.75)])
def test_inputnoise_with_an_output_off_its_common_mode_fails(tmp_path, outp, outn):
    inputnoise_files(tmp_path, 4.0, 20e-9, outp, outn)
    with pytest.raises(measure.MeasureError):
        post.inputnoise(tmp_path)


@pytest.mark.parametrize("name", ["op.txt", "gain.txt", "noise.txt"])
def test_inputnoise_without_a_file_fails(tmp_path, name):
    inputnoise_files(tmp_path, 4.0, 20e-9)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        post.inputnoise(tmp_path)


def test_inputnoise_with_a_garbled_or_short_file_fails(tmp_path):
    inputnoise_files(tmp_path, 4.0, 20e-9)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(lines[:20] + ["1e7 nan"] + lines[21:]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.inputnoise(tmp_path)
    inputnoise_files(tmp_path, 4.0, 20e-9)
    (tmp_path / "noise.txt").write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.inputnoise(tmp_path)


# MODES
BASE = [0.8, 0.8, 0.75, 0.75, 0.7, 0.7, 5e-3, 0.45, 0.47, 0.3, 0.3]
REFERENCES = (1, 3, 5)          # vrefo, vrefz and vgin hold through the sequence


def modes_files(folder, reach_taus=(1e-6, 0.5e-6), wake_taus=(3e-6, 4e-6), pd_currents=(4e-6, 6e-6),
                pd_fall=(16.5e-6, 52.5e-6)):
    time = np.round(np.arange(0, 84.5e-6 + 5e-9, 10e-9), 12)
    traces = [np.full_like(time, value) for value in BASE]
    reach = ((time >= 0.5e-6) & (time < 6.5e-6)) * 1.2
    pd = np.zeros_like(time)
    for start, tau in zip((0.5e-6, 6.5e-6), reach_taus):
        after = time >= start
        traces[0][after] += 0.05 * np.exp(-(time[after] - start) / tau)
    for (rise, fall), tau, current in zip(((12.5e-6, pd_fall[0]), (48.5e-6, pd_fall[1])), wake_taus, pd_currents):
        held = (time >= rise) & (time < fall)
        pd[held] = 1.2
        for index, value in enumerate(BASE):
            if index in REFERENCES:
                continue
            traces[index][held] = current if index == 6 else 0.0
            after = time >= fall
            traces[index][after] = value * (1 - np.exp(-(time[after] - fall) / tau))
    (folder / "op.txt").write_text(" ".join(f"1.2 {value}" for value in (5e-3, 0.45, 0.47, 0.3, 0.3)))
    write_real(folder / "modes.txt", time, *traces, reach, reach, pd)


@pytest.mark.parametrize("order", [1, -1])
def test_modes_takes_the_slower_of_each_pair(tmp_path, order):
    modes_files(tmp_path, reach_taus=(1e-6, 0.5e-6)[::order], wake_taus=(3e-6, 4e-6)[::order],
                pd_currents=(4e-6, 6e-6)[::order])
    figures = post.modes(tmp_path)
    assert figures["reach_settle_us"] == pytest.approx(np.log(5), rel=0.02)
    assert figures["reach_step_mv"] == pytest.approx(50, rel=0.01)
    assert figures["wake_us"] == pytest.approx(4 * np.log(80), rel=0.02)
    assert figures["pd_current_ua"] == pytest.approx(6, rel=1e-3)
    assert figures["cycles"] == 2


def test_modes_wake_that_outlasts_its_window_fails(tmp_path):
    modes_files(tmp_path, wake_taus=(3e-6, 40e-6))
    with pytest.raises(measure.MeasureError, match="never settled"):
        post.modes(tmp_path)


def test_modes_with_pd_left_high_fails(tmp_path):
    modes_files(tmp_path, pd_fall=(16.5e-6, 90e-6))
    with pytest.raises(measure.MeasureError, match="pairs"):
        post.modes(tmp_path)


def test_modes_without_its_files_or_with_a_garbled_one_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.modes(tmp_path)
    modes_files(tmp_path)
    lines = (tmp_path / "modes.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "modes.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        post.modes(tmp_path)


@pytest.mark.parametrize("rising, expected", [(True, [(1.0, 1), (3.0, 0)]), (False, [])])
def test_edges_of_a_logic_pin(rising, expected):
    time = np.arange(0.0, 5.0, 0.5)
    pin = np.where((time >= 1.0) & (time < 3.0), 1.2, 0.0) if rising else np.zeros_like(time)
    assert post.edges(time, pin) == expected


# REACH SWITCHES
SWITCHES_TT = {"switch_a": 754.18, "segment_a": 6282.3, "switch_b": 315.28, "segment_b": 2387.4}


def test_a_reach_shelf_moves_with_its_g_z():
    fz, fp = post.reach_shelf_moved(2, -0.05)
    nominal_fz, nominal_fp = post.reach_shelf_moved(2, 0.0)
    assert fz / nominal_fz == pytest.approx(0.95 ** 2)
    # T0 = 9 / 2.25 = 4 grows to 4 / 0.95, and sqrt(fp) = (1 + T0) sqrt(fz).
    assert fp / nominal_fp == pytest.approx(0.95 ** 2 * ((1 + 4 / 0.95) / 5) ** 2)
    assert (nominal_fz, nominal_fp) == pytest.approx((12.7e6, 12.7e6 * 25))


def test_switches_at_their_tt_share_cost_nothing():
    assert post.switch_cost_db(SWITCHES_TT) == pytest.approx(0, abs=1e-9)
    scaled = {name: 1.1 * value for name, value in SWITCHES_TT.items()}      # rppd and switch alike
    assert post.switch_cost_db(scaled) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("switch_a", "switch_b"), ("switch_b", "switch_a")])
def test_switch_cost_takes_the_worst_reach_in_either_order(first, second):
    one = dict(SWITCHES_TT, **{first: 2 * SWITCHES_TT[first]})
    both = dict(one, **{second: 2 * SWITCHES_TT[second]})
    assert 0.05 < post.switch_cost_db(one) < post.switch_cost_db(both) < 0.3
    # segment b carries the larger share of G_z, so its switch costs more
    assert post.switch_cost_db(dict(SWITCHES_TT, switch_b=2 * SWITCHES_TT["switch_b"])) > \
        post.switch_cost_db(dict(SWITCHES_TT, switch_a=2 * SWITCHES_TT["switch_a"]))


def test_reachswitch_reads_its_print_and_fails_on_a_missing_or_doubled_line(tmp_path):
    lines = [f"{name} = {value:e}" for name, value in dict(SWITCHES_TT, sense=4437.6).items()]
    (tmp_path / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")
    figures = post.reachswitch(tmp_path)
    assert figures["cost_db"] == pytest.approx(0, abs=1e-9)
    assert figures["switch_b_pct"] == pytest.approx(100 * 315.28 / (315.28 + 2387.4))
    (tmp_path / "run.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="switch_a"):
        post.reachswitch(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        post.reachswitch(tmp_path)
    (tmp_path / "run.log").write_text("\n".join(lines).replace("7.5418", "x7.5") + "\n")
    with pytest.raises(measure.MeasureError):
        post.reachswitch(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        post.reachswitch(tmp_path)


def test_hd3_without_its_output_node_trace_fails(tmp_path):
    hd3_file(tmp_path, 0.0, 0.0)
    (tmp_path / "node.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.hd3(tmp_path)


def test_swing_of_a_short_trace_fails(tmp_path):
    time = np.arange(401) / (400 * 10e6)
    write_real(tmp_path / "node.txt", time, np.sin(2 * np.pi * 10e6 * time))
    with pytest.raises(measure.MeasureError, match="shorter"):
        post.swing_mvpp(tmp_path / "node.txt", 10e6)
