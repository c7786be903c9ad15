import math
import shutil
import subprocess

import numpy as np
import pytest

from varislope import fit, ladder, measure

FREQUENCY = np.logspace(5, 10, 101)
KNOWN = {
    "r_term": 100.5, "c_in": 0.2e-12, "f_hp": 61e3, "gm1": 6.4e-3, "f_zi": 170e6, "f_pi": 340e6,
    "r_l": 686, "c_out": 0.49e-12, "r_x": 2.4e3, "c_x": 0.19e-12, "gmf": 1.25e-3, "gms": 1.81e-3,
    "g_z": 0.31e-3, "c_z": 0.36e-12, "k_y": 1.07, "k_t": 0.94, "a_f": 0.705, "f_f": 12e9,
}


@pytest.fixture(scope="module")
def values():
    return fit.ladder_values()


def synthetic(parameters, values, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return fit.Blocks(
        frequency=frequency,
        input_admittance=1 / parameters["r_term"] + s * parameters["c_in"],
        transconductance_in=fit.transconductance_in(parameters, s),
        output_admittance=fit.output_admittance(parameters, s),
        z_admittance=fit.z_admittance(parameters, values, s),
        gmf=np.full(frequency.shape, parameters["gmf"], dtype=complex),
        gms=np.full(frequency.shape, parameters["gms"], dtype=complex),
        followers=parameters["a_f"] * fit.pole(s, parameters["f_f"]),
    )


def trimmed(parameters, code, law):
    """parameters with every trimmed one taken from law(name, code), the rest unchanged."""
    return dict(parameters, **{name: law(name, code) for name in fit.TRIMMED})


def square_root_law(name, code):
    """Each trimmed parameter in proportion to sqrt(I / I_nom), which the model's law holds exactly."""
    return KNOWN[name] * math.sqrt(0.5 + code / 16)


def write_complex(path, frequency, *traces):
    columns = []
    for trace in traces:
        columns += [frequency, trace.real, trace.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_block_files(folder, blocks, code):
    """The files that the block deck writes at one code, from half-circuit results (read_blocks inverted)."""
    f = blocks.frequency
    pins = np.full(f.shape, 1.0 + 0j)
    write_complex(folder / f"input_{code}.txt", f, pins, -blocks.input_admittance, blocks.transconductance_in / 2)
    write_complex(folder / f"output_{code}.txt", f, 2 / blocks.output_admittance)
    write_complex(folder / f"znode_{code}.txt", f, 2 / blocks.z_admittance)
    write_complex(folder / f"gmf_{code}.txt", f, pins, -blocks.gmf / 2, blocks.followers)
    write_complex(folder / f"gms_{code}.txt", f, pins, blocks.gms / 2)


def write_every_code(folder, values, law=square_root_law):
    for code in fit.FIT_CODES:
        write_block_files(folder, synthetic(trimmed(KNOWN, code, law), values), code)


# LADDER

def test_ladder_values_follow_the_generator(values):
    design = ladder.design()
    assert values["c1"] == pytest.approx(23 * design.unit_cap)
    assert values["ra"] == pytest.approx(design.branches()[0][3])
    assert fit.c_f_of(values) == pytest.approx(design.c_f, rel=0.05)


def test_c_f_scales_with_admittance_and_root_of_time(values):
    base = fit.c_f_of(values)
    assert fit.c_f_of(values, k_y=2) == pytest.approx(2 * base, rel=1e-9)
    assert fit.c_f_of(values, k_t=0.5) == pytest.approx(base / math.sqrt(2), rel=0.05)


# FIT

def test_known_parameters_are_recovered(values):
    fitted = fit.fit_blocks(synthetic(KNOWN, values), values)
    for name in fit.PARAMETERS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.02), name


# The input zero sits an octave under its pole, so doubling the zero or halving the pole would
# cancel both. Those two are pushed the other way.
PUSHES = [(name, factor) for name in fit.PARAMETERS for factor in (2, 0.5)
          if (name, factor) not in (("f_zi", 2), ("f_pi", 0.5))]


@pytest.mark.parametrize("name, factor", PUSHES)
def test_each_parameter_pushed_by_two_is_seen(values, name, factor):
    pushed = dict(KNOWN, **{name: factor * KNOWN[name]})
    fitted = fit.fit_blocks(synthetic(pushed, values), values)
    assert fitted[name] == pytest.approx(factor * KNOWN[name], rel=0.02)


def test_block_files_round_trip(tmp_path, values):
    blocks = synthetic(KNOWN, values)
    write_block_files(tmp_path, blocks, 8)
    read = fit.read_blocks(tmp_path, 8)
    for field in ("input_admittance", "transconductance_in", "output_admittance", "z_admittance", "gmf",
                  "gms", "followers"):
        assert np.allclose(getattr(read, field), getattr(blocks, field), rtol=1e-9), field


def test_a_missing_block_file_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values), 8)
    (tmp_path / "znode_8.txt").unlink()
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path, 8)


def test_a_garbled_block_file_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values), 8)
    lines = (tmp_path / "gms_8.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "gms_8.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path, 8)


def test_a_block_file_on_another_axis_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values), 8)
    other = synthetic(KNOWN, values, np.logspace(5, 10, 101) * 1.01)
    write_complex(tmp_path / "output_8.txt", other.frequency, 2 / other.output_admittance)
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path, 8)


def test_data_short_of_the_fit_window_fails(values):
    blocks = synthetic(KNOWN, values, np.logspace(5, 8.5, 71))
    with pytest.raises(fit.FitError):
        fit.fit_blocks(blocks, values)


def test_nan_in_block_data_fails(values):
    blocks = synthetic(KNOWN, values)
    blocks.gmf[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_blocks(blocks, values)


# TRIM LAW

def fits_of(law):
    return {code: trimmed(KNOWN, code, law) for code in fit.FIT_CODES}


def test_law_holds_the_fits_at_their_own_codes():
    fits = {0: trimmed(KNOWN, 0, lambda name, code: 0.5 * KNOWN[name]), 8: KNOWN,
            15: trimmed(KNOWN, 15, lambda name, code: 3 * KNOWN[name])}
    for code, factor in ((0, 0.5), (8, 1), (15, 3)):
        parameters = fit.at_code(fits, code)
        for name in fit.TRIMMED:
            assert parameters[name] == pytest.approx(factor * KNOWN[name], rel=1e-12), (code, name)


@pytest.mark.parametrize("law, at_4", [(square_root_law, math.sqrt(0.75)),
                                        (lambda name, code: KNOWN[name] * (0.5 + code / 16), 0.75)],
                         ids=["square root of the current", "the current"])
def test_law_is_exact_between_the_fits_for_a_parabola_in_the_root_of_the_current(law, at_4):
    fits = fits_of(law)
    for code in range(16):
        parameters = fit.at_code(fits, code)
        for name in fit.TRIMMED:
            assert parameters[name] == pytest.approx(law(name, code), rel=1e-9), (code, name)
    assert fit.at_code(fits, 4)["gmf"] == pytest.approx(at_4 * KNOWN["gmf"], rel=1e-9)


def test_untrimmed_parameters_come_from_the_nominal_code():
    fits = fits_of(square_root_law)
    fits[0] = dict(fits[0], gm1=2 * KNOWN["gm1"])
    fits[15] = dict(fits[15], a_f=0.5 * KNOWN["a_f"])
    for code in (0, 4, 15):
        assert fit.at_code(fits, code)["gm1"] == KNOWN["gm1"]
        assert fit.at_code(fits, code)["a_f"] == KNOWN["a_f"]


@pytest.mark.parametrize("code", [-1, 16, 7.5, True, "8"])
def test_a_code_outside_the_trim_fails(code):
    with pytest.raises(fit.FitError):
        fit.at_code(fits_of(square_root_law), code)


def test_a_missing_fit_fails():
    fits = fits_of(square_root_law)
    del fits[15]
    with pytest.raises(fit.FitError):
        fit.at_code(fits, 8)


def test_a_law_that_leaves_positive_values_fails():
    fits = fits_of(square_root_law)
    fits[15] = dict(fits[15], gms=-KNOWN["gms"])
    with pytest.raises(fit.FitError):
        fit.trim_law(fits)


def test_instance_line_carries_the_code_and_the_three_fits(values):
    text = fit.instance(fits_of(square_root_law), values, 11)
    fields = dict(field.split("=") for field in text.split())
    assert fields["code"] == "11"
    assert float(fields["gmf_0"]) == pytest.approx(square_root_law("gmf", 0), rel=1e-5)
    assert float(fields["gmf_15"]) == pytest.approx(square_root_law("gmf", 15), rel=1e-5)
    assert "gmf" not in fields and float(fields["gm1"]) == pytest.approx(KNOWN["gm1"], rel=1e-5)


# FITS AT EVERY CODE

def test_fits_at_three_codes_give_the_law_between_them(tmp_path, values):
    write_every_code(tmp_path, values)
    fits = fit.fit_codes(tmp_path, values)
    law = fit.trim_law(fits)
    for name in fit.TRIMMED:
        assert law[4][name] == pytest.approx(square_root_law(name, 4), rel=0.02), name


@pytest.mark.parametrize("code", fit.FIT_CODES)
def test_a_missing_block_file_at_one_code_fails(tmp_path, values, code):
    write_every_code(tmp_path, values)
    (tmp_path / f"gmf_{code}.txt").unlink()
    with pytest.raises(fit.FitError, match=f"code {code}"):
        fit.fit_codes(tmp_path, values)


def test_a_garbled_block_file_at_one_code_fails(tmp_path, values):
    write_every_code(tmp_path, values)
    lines = (tmp_path / "znode_15.txt").read_text().splitlines()
    lines[30] = lines[30] + " 1"
    (tmp_path / "znode_15.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="code 15"):
        fit.fit_codes(tmp_path, values)


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}


def written(deck):
    return [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]


@pytest.mark.parametrize("gain_code, resets", [(None, 2), (8, 2), (15, 2), (10, 3)])
def test_block_deck_writes_every_file_of_every_code_and_reach(gain_code, resets):
    deck = fit.block_deck(ENV, gain_code)
    assert sorted(written(deck)) == sorted(fit.deck_files(gain_code is not None))
    assert deck.count("\nreset\n") == resets
    if gain_code is not None:
        assert len(fit.deck_files(True)) == len(fit.deck_files(False)) + 4


@pytest.mark.parametrize("gain_code", [8, 10])
def test_no_reach_pin_moves_before_a_run_at_reach_zero(gain_code):
    # A reset drops every alter, so only the lines since the last reset count.
    lines = fit.block_deck(ENV, gain_code).splitlines()
    for name in fit.deck_files(codes=fit.FIT_CODES, gains=False)[:-len(fit.SHORTER_REACHES)]:
        at = next(index for index, line in enumerate(lines) if line.startswith(f"wrdata {name} "))
        since = max([index for index in range(at) if lines[index] == "reset"], default=0)
        assert not any(line.startswith("alter vr") for line in lines[since:at]), name


def test_block_deck_sets_the_pins_of_each_reach():
    deck = fit.block_deck(dict(ENV, SIGNOFF_VDD="1.14"), 10)
    for reach, (high0, high1) in {1: ("1.14", "0"), 2: ("0", "1.14"), 3: ("1.14", "1.14")}.items():
        head = deck.split(f"wrdata {fit.reach_z_file(reach)}")[0].splitlines()
        pins = [line for line in head if line.startswith("alter vr")][-2:]
        assert pins == [f"alter vr0 dc = {high0}", f"alter vr1 dc = {high1}"], reach
    assert deck.rstrip().splitlines()[-4:-2] == ["alter vr0 dc = 0", "alter vr1 dc = 0"]


# REACHES

REACH_G_Z = {1: 1.48 * KNOWN["g_z"], 2: 2.25 * KNOWN["g_z"], 3: 2.73 * KNOWN["g_z"]}


def reach_admittance(values, g_z, frequency=FREQUENCY):
    return fit.z_admittance(dict(KNOWN, g_z=g_z), values, 2j * np.pi * frequency)


def write_reach_files(folder, values, reach_g_z=REACH_G_Z):
    for reach, g_z in reach_g_z.items():
        write_complex(folder / fit.reach_z_file(reach), FREQUENCY, 2 / reach_admittance(values, g_z))


@pytest.mark.parametrize("factor", [1.48, 2.73, 0.5])
def test_g_z_at_a_reach_is_recovered_with_the_rest_held(values, factor):
    g_z = factor * KNOWN["g_z"]
    assert fit.fit_reach_z(FREQUENCY, reach_admittance(values, g_z), values, KNOWN) == pytest.approx(g_z, rel=1e-9)


def test_g_z_at_a_reach_takes_the_ladder_from_reach_zero(values):
    # C_z and the ladder are held, so a ladder scaled up at the reach leaves its own real part in
    # G_z, while C_z, which is imaginary, moves nothing.
    s = 2j * np.pi * FREQUENCY
    scaled = fit.z_admittance(dict(KNOWN, g_z=2 * KNOWN["g_z"], k_y=1.2 * KNOWN["k_y"]), values, s)
    assert fit.fit_reach_z(FREQUENCY, scaled, values, dict(KNOWN, k_y=1.2 * KNOWN["k_y"])) == \
        pytest.approx(2 * KNOWN["g_z"], rel=1e-9)
    assert fit.fit_reach_z(FREQUENCY, scaled, values, KNOWN) > 2.02 * KNOWN["g_z"]
    loaded = fit.z_admittance(dict(KNOWN, g_z=2 * KNOWN["g_z"], c_z=2 * KNOWN["c_z"]), values, s)
    assert fit.fit_reach_z(FREQUENCY, loaded, values, KNOWN) == pytest.approx(2 * KNOWN["g_z"], rel=1e-9)


def test_reaches_are_fitted_from_their_files(tmp_path, values):
    write_reach_files(tmp_path, values)
    reach_g_z = fit.fit_reaches(tmp_path, values, {fit.REACH_CODE: KNOWN})
    assert reach_g_z[0] == KNOWN["g_z"]
    for reach, g_z in REACH_G_Z.items():
        assert reach_g_z[reach] == pytest.approx(g_z, rel=1e-6), reach


@pytest.mark.parametrize("reach", fit.SHORTER_REACHES)
def test_a_missing_reach_file_fails(tmp_path, values, reach):
    write_reach_files(tmp_path, values)
    (tmp_path / fit.reach_z_file(reach)).unlink()
    with pytest.raises(fit.FitError, match=f"reach {reach}"):
        fit.fit_reaches(tmp_path, values, {fit.REACH_CODE: KNOWN})


def test_a_garbled_reach_file_fails(tmp_path, values):
    write_reach_files(tmp_path, values)
    path = tmp_path / fit.reach_z_file(2)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="reach 2"):
        fit.fit_reaches(tmp_path, values, {fit.REACH_CODE: KNOWN})


def test_added_conductance_is_the_growth_of_g_z_at_the_nominal_code():
    fits = fits_of(square_root_law)
    reach_g_z = {0: fits[8]["g_z"], **REACH_G_Z}
    added = fit.added_conductances(fits, reach_g_z)
    for reach, g_z in REACH_G_Z.items():
        assert added[reach] == pytest.approx(g_z - fits[8]["g_z"], rel=1e-12)


@pytest.mark.parametrize("g_z", [None, 0.9 * KNOWN["g_z"], KNOWN["g_z"], math.nan])
def test_a_reach_that_adds_no_conductance_fails(g_z):
    reach_g_z = dict(REACH_G_Z)
    if g_z is None:
        del reach_g_z[3]
    else:
        reach_g_z[3] = g_z
    with pytest.raises(fit.FitError, match="reach 3"):
        fit.added_conductances({fit.REACH_CODE: KNOWN}, reach_g_z)


def test_the_added_conductance_goes_on_g_z_at_every_code():
    fits = fits_of(square_root_law)
    added = {1: 1e-4, 2: 3e-4, 3: 5e-4}
    for code in (0, 8, 13):
        base = fit.at_code(fits, code)
        assert fit.at_setting(fits, added, code, 0) == base
        for reach, conductance in added.items():
            parameters = fit.at_setting(fits, added, code, reach)
            assert parameters["g_z"] == pytest.approx(base["g_z"] + conductance, rel=1e-12)
            assert {name: value for name, value in parameters.items() if name != "g_z"} == \
                {name: value for name, value in base.items() if name != "g_z"}


@pytest.mark.parametrize("reach", [-1, 4, 1.0, True, "2"])
def test_a_reach_outside_the_pins_fails(reach):
    with pytest.raises(fit.FitError):
        fit.at_setting(fits_of(square_root_law), {1: 1e-4, 2: 3e-4, 3: 5e-4}, 8, reach)


def test_the_model_zero_follows_the_square_of_g_z_at_each_reach(values):
    fits = {code: KNOWN for code in fit.FIT_CODES}
    added = {reach: g_z - KNOWN["g_z"] for reach, g_z in REACH_G_Z.items()}
    base = fit.zero_hz(fit.at_setting(fits, added, 8, 0), values)
    for reach, g_z in REACH_G_Z.items():
        ratio = fit.zero_hz(fit.at_setting(fits, added, 8, reach), values) / base
        assert ratio == pytest.approx((g_z / KNOWN["g_z"]) ** 2, rel=1e-9), reach


def test_instance_line_carries_the_reach_and_its_conductances(values):
    added = {1: 1e-4, 2: 3e-4, 3: 5e-4}
    text = fit.instance(fits_of(square_root_law), values, 6, added, 2)
    fields = dict(field.split("=") for field in text.split())
    assert fields["reach"] == "2" and fields["code"] == "6"
    assert [float(fields[f"g_reach_{reach}"]) for reach in (1, 2, 3)] == pytest.approx([1e-4, 3e-4, 5e-4])
    assert "reach" not in dict(field.split("=") for field in fit.instance(fits_of(square_root_law), values, 6).split())
    with pytest.raises(fit.FitError):
        fit.instance(fits_of(square_root_law), values, 6, None, 2)


def write_reach_gains(folder, gains):
    pins = np.full(FREQUENCY.shape, 0.5 + 0j)
    for reach, gain in gains.items():
        write_complex(folder / fit.reach_gain_file(reach), FREQUENCY, gain * pins, pins)


def test_transistor_gains_at_the_reaches_need_reach_zero_to_match_the_sweep(tmp_path, values):
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    gains = {reach: model * (1 + 0.1 * reach) for reach in fit.REACHES}
    write_reach_gains(tmp_path, gains)
    read = fit.transistor_reaches(tmp_path, FREQUENCY, model)
    assert sorted(read) == list(fit.SHORTER_REACHES)
    assert np.allclose(read[3], gains[3], rtol=1e-9)
    with pytest.raises(fit.FitError, match="reach 0"):
        fit.transistor_reaches(tmp_path, FREQUENCY, model * 10 ** (0.05 / 20))


def test_a_missing_transistor_gain_at_a_reach_fails(tmp_path, values):
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    write_reach_gains(tmp_path, {reach: model for reach in fit.REACHES})
    (tmp_path / fit.reach_gain_file(2)).unlink()
    with pytest.raises(fit.FitError, match="reach 2"):
        fit.transistor_reaches(tmp_path, FREQUENCY, model)


# FIGURES

def test_largest_difference_is_the_largest_in_either_order():
    frequency = np.logspace(5, 10, 101)
    first = np.ones(frequency.shape, dtype=complex)
    second = first.copy()
    second[(frequency > 2e8) & (frequency < 3e8)] = 10 ** (0.8 / 20)
    second[(frequency > 5e6) & (frequency < 8e6)] = 10 ** (-0.3 / 20)
    second[frequency > 2e9] = 10 ** (3 / 20)      # outside 1 MHz to 1 GHz
    assert fit.largest_difference_db(frequency, first, second, 1e6, 1e9) == pytest.approx(0.8)
    assert fit.largest_difference_db(frequency, second, first, 1e6, 1e9) == pytest.approx(0.8)


def corner_of(values, gains, code=8, reach_gains=None):
    """A corner whose model at every code is the known parameters' gain, against the given gains,
    and whose model at every shorter reach is the known parameters' at that reach's G_z."""
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    fits = {fit_code: KNOWN for fit_code in fit.FIT_CODES}
    models = {other: model for other in range(16)}
    gains = {other: gains.get(other, model) for other in range(16)}
    reach_models = {(reach, other): fit.model_gain(dict(KNOWN, g_z=g_z), values, FREQUENCY)
                    for reach, g_z in REACH_G_Z.items() for other in range(16)}
    reach_gains = {reach: (reach_gains or {}).get(reach, reach_models[(reach, code)]) for reach in REACH_G_Z}
    added = {reach: g_z - KNOWN["g_z"] for reach, g_z in REACH_G_Z.items()}
    return fit.CornerModel(code, fits, values, FREQUENCY, gains, models, None, {0: KNOWN["g_z"], **REACH_G_Z}, added,
                           reach_gains, reach_models)


def tilt(db_at_100_mhz):
    """A gain slope from 1 to 100 MHz, flat outside it."""
    return 10 ** (db_at_100_mhz / 2 * np.clip(np.log10(FREQUENCY / 1e6), 0, 2) / 20)


def test_boost_error_is_the_difference_of_the_boosts(values):
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    for gain in (model * tilt(0.6), model / tilt(0.6)):
        assert fit.figures(corner_of(values, {8: gain}))["boost_err_db"] == pytest.approx(0.6, abs=1e-6)


def test_end_codes_give_the_worse_of_the_two_in_either_order(values):
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    for low, high in ((0.6, 0.2), (0.2, 0.6)):
        figures = fit.figures(corner_of(values, {0: model * tilt(low), 15: model * tilt(high)}))
        assert figures["boost_err_codes_db"] == pytest.approx(0.6, abs=1e-6)
        assert figures["fit_err_codes_db"] == pytest.approx(0.6, abs=1e-6)
        assert figures["boost_err_db"] == pytest.approx(0, abs=1e-9)
        assert figures["code"] == 8


def test_every_code_is_compared(values):
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    figures = fit.figures(corner_of(values, {0: model * tilt(0.2), 5: model * tilt(-0.9)}))
    assert figures["boost_err_all_db"] == pytest.approx(0.9, abs=1e-6)
    assert figures["boost_err_codes_db"] == pytest.approx(0.2, abs=1e-6)


def test_worst_picks_the_larger_in_either_order():
    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        per_code = {0: {"fit_err_db": first}, 8: {"fit_err_db": 5.0}, 15: {"fit_err_db": second}}
        assert fit.worst(per_code, "fit_err_db", (0, 15)) == 0.7


def test_worst_of_a_code_not_compared_fails():
    with pytest.raises(fit.FitError):
        fit.worst({0: {"fit_err_db": 0.2}}, "fit_err_db", (0, 15))


def test_reach_figures_give_the_ratios_and_the_worst_reach_in_either_order(values):
    for first, third in ((0.7, 0.3), (0.3, 0.7)):
        reach_gains = {1: fit.model_gain(dict(KNOWN, g_z=REACH_G_Z[1]), values, FREQUENCY) * tilt(first),
                       2: fit.model_gain(dict(KNOWN, g_z=REACH_G_Z[2]), values, FREQUENCY) * tilt(-0.5),
                       3: fit.model_gain(dict(KNOWN, g_z=REACH_G_Z[3]), values, FREQUENCY) / tilt(third)}
        figures = fit.figures(corner_of(values, {}, 10, reach_gains))
        assert figures["fit_err_r1_db"] == pytest.approx(first, abs=1e-6)
        assert figures["fit_err_r2_db"] == pytest.approx(0.5, abs=1e-6)
        assert figures["fit_err_r3_db"] == pytest.approx(third, abs=1e-6)
        assert figures["fit_err_reach_db"] == pytest.approx(0.7, abs=1e-6)
        assert figures["fit_err_db"] == pytest.approx(0, abs=1e-9)
    assert [figures[f"gz_ratio_r{reach}"] for reach in (1, 2, 3)] == pytest.approx([1.48, 2.25, 2.73])


def test_reach_figures_compare_at_the_best_code(values):
    corner = corner_of(values, {}, 10)
    corner.reach_models[(2, 10)] = corner.reach_models[(2, 10)] * tilt(0.4)
    corner.reach_models[(2, 9)] = corner.reach_models[(2, 9)] * tilt(3.0)
    assert fit.figures(corner)["fit_err_reach_db"] == pytest.approx(0.4, abs=1e-6)


def test_worst_reach_picks_the_largest_in_either_order():
    assert fit.worst_reach({1: 0.2, 2: 0.9, 3: 0.4}) == 0.9
    assert fit.worst_reach({1: 0.9, 2: 0.2, 3: 0.4}) == 0.9
    assert fit.worst_reach({1: 0.2, 2: 0.4, 3: 0.9}) == 0.9


def test_a_reach_without_a_comparison_fails(values):
    with pytest.raises(fit.FitError):
        fit.worst_reach({1: 0.2, 3: 0.4})
    corner = corner_of(values, {})
    del corner.reach_gains[3]
    with pytest.raises(fit.FitError, match="reach 3"):
        fit.figures(corner)
    corner = corner_of(values, {})
    del corner.reach_g_z[2]
    with pytest.raises(fit.FitError):
        fit.figures(corner)


def test_zero_follows_g_z_over_c_f(values):
    base = fit.zero_hz(KNOWN, values)
    assert fit.zero_hz(dict(KNOWN, g_z=2 * KNOWN["g_z"]), values) == pytest.approx(4 * base)
    assert fit.zero_hz(dict(KNOWN, k_y=2 * KNOWN["k_y"]), values) == pytest.approx(base / 4)


# VERILOG-A

def test_compiled_model_follows_its_equations_at_every_code(tmp_path, values):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "vari_slope.osdi"
    subprocess.run(["openvaf", "model/vari_slope.va", "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    pushed = dict(KNOWN, c_out=0.7e-12, k_t=1.3, f_zi=120e6)
    fits = {0: dict(pushed, gmf=0.8e-3, gms=1.4e-3, r_l=760, g_z=0.27e-3),
            8: pushed,
            15: dict(pushed, gmf=1.3e-3, gms=2.0e-3, r_l=640, c_z=0.3e-12, k_y=1.1)}
    added = {1: 0.15e-3, 2: 0.4e-3, 3: 0.55e-3}
    codes = (0, 5, 15)
    texts = {code: fit.instance(fits, values, code) for code in codes}
    texts.update({(reach, code): fit.instance(fits, values, code, added, reach) for reach in (1, 3) for code in (0, 9)})
    texts[(0, 9)] = fit.instance(fits, values, 9, added, 0)
    (tmp_path / "model.sp").write_text(fit.model_deck(texts))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    for key in texts:
        reach, code = key if isinstance(key, tuple) else (0, key)
        frequency, (gain,) = measure.read_complex(tmp_path / fit.model_file(key), 1)
        expected = fit.model_gain(fit.at_setting(fits, added, code, reach), values, frequency)
        inside = frequency <= 10e9
        assert np.max(np.abs(20 * np.log10(np.abs(gain[inside] / expected[inside])))) < 0.01, key
        assert np.max(np.abs(np.angle(gain[inside] / expected[inside]))) < 0.002, key

    # The compiled model's zero at reach 3 against the fitted G_z there: the gain at 1 MHz rises
    # with the zero, and the model without the added conductance misses it.
    _, (reach_three,) = measure.read_complex(tmp_path / fit.model_file((3, 9)), 1)
    _, (reach_zero,) = measure.read_complex(tmp_path / fit.model_file((0, 9)), 1)
    without = fit.model_gain(fit.at_code(fits, 9), values, frequency)
    assert np.max(np.abs(20 * np.log10(np.abs(reach_zero / without)))) < 0.01
    assert np.max(np.abs(20 * np.log10(np.abs(reach_three / without)))) > 3
