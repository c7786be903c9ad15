import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "resistor_noise.sp"
BOLTZMANN = 1.380649e-23
TEMP_K = 300.15
TOLERANCE = 0.10
RESISTORS = ("rppd", "rhigh")
NAME_SUFFIXES = ("ohm", "corner_hz", "hz", "vn")


class OutputError(ValueError):
    """Raised where the ngspice output lacks a value or holds a garbled one."""


# PARSING

def parse_values(text, names):
    """Return the value of each `name = number` line that ngspice printed."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise OutputError(f"expected one value of {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise OutputError(f"{name} is not a number: {found[0]}") from error
        if not math.isfinite(value):
            raise OutputError(f"{name} is not finite: {found[0]}")
        values[name] = value
    return values


def thermal_density(ohm, temp_k=TEMP_K):
    return math.sqrt(4 * BOLTZMANN * temp_k * ohm)


# SIMULATION

def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found")
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for needed in (ngspice_dir / ".spiceinit", ngspice_dir / "models" / "cornerRES.lib"):
        if not needed.is_file():
            pytest.fail(f"the ihp-sg13g2 kit is incomplete under PDK_ROOT: {needed} is missing")
    return ngspice_dir / ".spiceinit"


@pytest.fixture(scope="module")
def noise_values(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    spiceinit = kit_spiceinit()

    run_dir = tmp_path_factory.mktemp("resistor_noise")
    shutil.copy(DECK, run_dir / DECK.name)
    init_text = spiceinit.read_text()
    (run_dir / ".spiceinit").write_text(init_text + "\nset num_threads=1\n")

    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        [ngspice, "-b", DECK.name],
        cwd=run_dir, env=env, capture_output=True, text=True, timeout=300,
    )
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}")

    names = [f"{resistor}_{suffix}" for resistor in RESISTORS for suffix in NAME_SUFFIXES]
    try:
        return parse_values(result.stdout, names)
    except OutputError as error:
        pytest.fail(f"unparsed ngspice output ({error}), log in {run_dir}")


# TESTS

@pytest.mark.parametrize("resistor", RESISTORS)
def test_resistor_makes_thermal_noise(noise_values, resistor):
    ohm = noise_values[f"{resistor}_ohm"]
    density = noise_values[f"{resistor}_vn"]
    expected = thermal_density(ohm)

    assert ohm > 0
    assert noise_values[f"{resistor}_hz"] < noise_values[f"{resistor}_corner_hz"] / 10
    assert density > 0.01 * expected, f"{resistor} is silent in .noise ({density:.3g} V/rtHz)"
    assert density == pytest.approx(expected, rel=TOLERANCE), (
        f"{resistor}: {density:.4g} V/rtHz against sqrt(4kTR) = {expected:.4g} V/rtHz for {ohm:.4g} ohm"
    )


def test_thermal_density_known_answer():
    assert thermal_density(1e3) == pytest.approx(4.0707e-9, rel=1e-4)
    assert thermal_density(4e3) == pytest.approx(2 * thermal_density(1e3))


def test_parser_reads_values():
    text = "rppd_vn = 6.613251e-09\nrhigh_vn = 2.327714e-08\n"
    assert parse_values(text, ["rhigh_vn", "rppd_vn"]) == {"rhigh_vn": 2.327714e-08, "rppd_vn": 6.613251e-09}


@pytest.mark.parametrize("text", [
    "rppd_hz = 1.000000e+03\n",
    "rppd_vn = \n",
    "rppd_vn = 6.6e-0x9\n",
    "rppd_vn = nan\n",
    "rppd_vn = 6.6e-09\nrppd_vn = 6.7e-09\n",
])
def test_parser_rejects_missing_or_garbled_value(text):
    with pytest.raises(OutputError):
        parse_values(text, ["rppd_vn"])
