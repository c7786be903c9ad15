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


def test_block_deck_writes_every_file_of_every_code():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    written = [line.split()[1] for line in fit.block_deck(env).splitlines() if line.startswith("wrdata")]
    assert sorted(written) == sorted(name for code in fit.FIT_CODES for name in fit.block_files(code))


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


def corner_of(values, gains, code=8):
    """A corner whose model at every code is the known parameters' gain, against the given gains."""
    model = fit.model_gain(KNOWN, values, FREQUENCY)
    fits = {fit_code: KNOWN for fit_code in fit.FIT_CODES}
    models = {other: model for other in range(16)}
    gains = {other: gains.get(other, model) for other in range(16)}
    return fit.CornerModel(code, fits, values, FREQUENCY, gains, models)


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
    codes = (0, 5, 15)
    (tmp_path / "model.sp").write_text(fit.model_deck({code: fit.instance(fits, values, code) for code in codes}))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    for code in codes:
        frequency, (gain,) = measure.read_complex(tmp_path / fit.model_file(code), 1)
        expected = fit.model_gain(fit.at_code(fits, code), values, frequency)
        inside = frequency <= 10e9
        assert np.max(np.abs(20 * np.log10(np.abs(gain[inside] / expected[inside])))) < 0.01, code
        assert np.max(np.abs(np.angle(gain[inside] / expected[inside]))) < 0.002, code
