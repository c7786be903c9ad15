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
        whole=fit.model_gain(parameters, values, frequency),
    )


def write_complex(path, frequency, *traces):
    columns = []
    for trace in traces:
        columns += [frequency, trace.real, trace.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_block_files(folder, blocks):
    """The files that the block deck writes, from half-circuit results (read_blocks inverted)."""
    f = blocks.frequency
    pins = np.full(f.shape, 1.0 + 0j)
    write_complex(folder / "input.txt", f, pins, -blocks.input_admittance, blocks.transconductance_in / 2)
    write_complex(folder / "output.txt", f, 2 / blocks.output_admittance)
    write_complex(folder / "znode.txt", f, 2 / blocks.z_admittance)
    write_complex(folder / "gmf.txt", f, pins, -blocks.gmf / 2, blocks.followers)
    write_complex(folder / "gms.txt", f, pins, blocks.gms / 2)
    write_complex(folder / "whole.txt", f, pins, blocks.whole)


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
    write_block_files(tmp_path, blocks)
    read = fit.read_blocks(tmp_path)
    for field in ("input_admittance", "transconductance_in", "output_admittance", "z_admittance", "gmf",
                  "gms", "followers", "whole"):
        assert np.allclose(getattr(read, field), getattr(blocks, field), rtol=1e-9), field


def test_a_missing_block_file_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values))
    (tmp_path / "znode.txt").unlink()
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path)


def test_a_garbled_block_file_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values))
    lines = (tmp_path / "gms.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "gms.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path)


def test_a_block_file_on_another_axis_fails(tmp_path, values):
    write_block_files(tmp_path, synthetic(KNOWN, values))
    write_block_files_other = synthetic(KNOWN, values, np.logspace(5, 10, 101) * 1.01)
    write_complex(tmp_path / "output.txt", write_block_files_other.frequency,
                  2 / write_block_files_other.output_admittance)
    with pytest.raises(fit.FitError):
        fit.read_blocks(tmp_path)


def test_data_short_of_the_fit_window_fails(values):
    blocks = synthetic(KNOWN, values, np.logspace(5, 8.5, 71))
    with pytest.raises(fit.FitError):
        fit.fit_blocks(blocks, values)


def test_nan_in_block_data_fails(values):
    blocks = synthetic(KNOWN, values)
    blocks.gmf[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_blocks(blocks, values)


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


def test_boost_error_is_the_difference_of_the_boosts(values):
    blocks = synthetic(KNOWN, values)
    frequency = blocks.frequency
    tilt = 10 ** (0.3 * np.clip(np.log10(frequency / 1e6), 0, 2) / 20)    # 0.6 dB more at 100 MHz
    for model, transistors in ((blocks.whole * tilt, blocks.whole), (blocks.whole, blocks.whole * tilt)):
        corner = fit.CornerModel(8, KNOWN, values, "", frequency, transistors, model, blocks)
        assert fit.figures(corner)["boost_err_db"] == pytest.approx(0.6, abs=1e-6)


def test_zero_follows_g_z_over_c_f(values):
    base = fit.zero_hz(KNOWN, values)
    assert fit.zero_hz(dict(KNOWN, g_z=2 * KNOWN["g_z"]), values) == pytest.approx(4 * base)
    assert fit.zero_hz(dict(KNOWN, k_y=2 * KNOWN["k_y"]), values) == pytest.approx(base / 4)


# VERILOG-A

def test_compiled_model_follows_its_equations(tmp_path, values):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "vari_slope.osdi"
    subprocess.run(["openvaf", "model/vari_slope.va", "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    pushed = dict(KNOWN, c_out=0.7e-12, k_t=1.3, f_zi=120e6)
    (tmp_path / "model.sp").write_text(fit.model_deck(fit.instance(pushed, values)))
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequency, (gain,) = measure.read_complex(tmp_path / "model_gain.txt", 1)
    expected = fit.model_gain(pushed, values, frequency)
    inside = frequency <= 10e9
    assert np.max(np.abs(20 * np.log10(np.abs(gain[inside] / expected[inside])))) < 0.01
    assert np.max(np.abs(np.angle(gain[inside] / expected[inside]))) < 0.002
