import re

import numpy as np
import pytest

from varislope import datasheet, measure
from varislope.datasheet import DatasheetError

CORNERS = ("tt", "ss_cold", "ff_hot")
BEST = {"tt": 9, "ss_cold": 5, "ff_hot": 10}

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"

[[spec]]
name = "shape"
figure = "shape.err_db"
max = 1.5
unit = "dB"
about = "shape error"

[[spec]]
name = "noise"
figure = "noise.in_nv"
max = 12
unit = "nV/rtHz"

[[spec]]
name = "pm"
figure = "cmfb.pm_deg"
min = 55
unit = "deg"
at = { code = [0, 15] }

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 4
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "model_boost"
figure = "model.boost_err_db"
max = 0.5
unit = "dB"

[[spec]]
name = "eye"
figure = "eye.ratio_pct"
min = 50
unit = "%"
stretch = true
"""

PROJECT = """include = "signoff/demo.limits.toml"

[[spec]]
name = "cm_hold"
figure = "cmhold.cm_err_mv"
max = 10
unit = "mV"

[[spec]]
name = "shape_reach"
figure = "shape.err_db"
max = 1.5
unit = "dB"
at = { reach = 3 }
"""

CORE_LIMITS = LIMITS.split("[[spec]]")[0] + """
[[spec]]
name = "core_pm_z"
figure = "corecmfb.pm_z_deg"
min = 55
unit = "deg"
"""

CORE = """include = "signoff/core.limits.toml"

[[spec]]
name = "layout_rules"
figure = "rules.violations"
max = 0
unit = "violations"
"""

VALUES = """row,where,value,unit,netlist
shape,tt,0.2,dB,schematic
shape,ss_cold,0.1,dB,schematic
shape,ff_hot,0.5,dB,schematic
noise,tt,8,nV/rtHz,schematic
noise,ss_cold,7,nV/rtHz,schematic
noise,ff_hot,9,nV/rtHz,schematic
pm,ff_hot code=0,80,deg,schematic
pm,tt code=15,60,deg,schematic
pm,ss_cold code=0,70,deg,schematic
pm,tt code=0,65,deg,schematic
pm,ss_cold code=15,75,deg,schematic
pm,ff_hot code=15,85,deg,schematic
offset,"tt code=8, sigma of 30 samples",2.4,mV,schematic
model_boost,tt,0.1,dB,schematic
model_boost,ss_cold,0.3,dB,schematic
model_boost,ff_hot,0.2,dB,schematic
eye,tt,45,%,schematic
eye,ss_cold,60,%,schematic
eye,ff_hot,55,%,schematic
cm_hold,tt,3,mV,schematic
cm_hold,ss_cold,12,mV,schematic
cm_hold,ff_hot,7,mV,schematic
shape_reach,tt reach=3,0.4,dB,schematic
shape_reach,ss_cold reach=3,0.6,dB,schematic
shape_reach,ff_hot reach=3,0.3,dB,schematic
"""

CORE_VALUES = """row,where,value,unit,netlist
core_pm_z,tt code=0,80,deg,layout
core_pm_z,ss_cold code=0,79,deg,layout
core_pm_z,ff_hot code=0,81,deg,layout
layout_rules,tt,0,violations,layout
layout_rules,ss_cold,0,violations,layout
layout_rules,ff_hot,0,violations,layout
"""

EXTRACTED = "* The cells of bench {bench}\n* vs_core, extracted by Magic\n.subckt vs_core a b\n.ends\n* vs_input\n"
SCHEMATIC = "* The cells of bench {bench}\n* vs_core\n.subckt vs_core a b\n.ends\n* vs_input\n"


# SYNTHETIC RUN

def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def bench(run, name, folder, cells=EXTRACTED):
    path = run / "spec" / name / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(cells.format(bench=name))
    return path


def shape_folder(path, best, reach=0, eye=96.0, traces=True):
    """A shape search whose code best fits the reach's shelf exactly, with 0.5 of flat gain."""
    fz, fp = measure.reach_shelf(reach)
    frequency = np.logspace(5, 10, 126)
    for code in datasheet.CODES if traces else ():
        gain = 0.5 * measure.shelf(frequency, fz=fz, fp=fp * 1.5 ** (code - best))
        write_rows(path / f"gain_{code}.txt", zip(frequency, gain.real, gain.imag))
    (path / "command.log").write_text(f"err_db = 0.01\nboost_db = 9.5\ncode = {best}\nreach = {reach}\n"
                                      f"gap500_db = -0.5\neye_ac_pct = {eye}\n")


def noise_folder(path):
    frequency = np.logspace(6, 8, 41)
    write_rows(path / "spot_noise.txt", zip(frequency, np.full(41, 16e-9)))
    write_rows(path / "spot_gain.txt", [(f, 2.0, 0.0, f, 1.0, 0.0) for f in frequency])


def model_folder(path):
    frequency = np.logspace(6, 9, 31)
    shelf = measure.shelf_db(frequency)
    lines = ["# frequency_hz model_db transistor_db (written by python3 -m varislope.fit)"] + [f"{f:.6e} {m:.6f} {m - 0.1:.6f}" for f, m in zip(frequency, shelf)]
    (path / "compare.txt").write_text("\n".join(lines) + "\n")
    (path / "command.log").write_text("boost_err_db = 0.2\nfit_err_db = 0.4\ncode = 9\n")


def eye_folder(path):
    phase = np.linspace(0, 2, 21)
    lines = ["# phase_ui volts, written by python3 -m varislope.eye"]
    for level in (-0.1, 0.1, -0.08, 0.09):
        lines += [f"{p:.4f} {level * np.sin(np.pi * p / 2):.6f}" for p in phase]
    (path / "eye_fold.txt").write_text("\n".join(lines) + "\n")
    (path / "command.log").write_text("ratio_pct = 55\nwidth_ps = 700\neye_ac_pct = 90\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(PROJECT)
    (tmp_path / "signoff" / "core.limits.toml").write_text(CORE_LIMITS)
    (tmp_path / "signoff" / "core.toml").write_text(CORE)
    (tmp_path / "signoff" / "pending").write_text("")

    run = tmp_path / "build" / "demo"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    for corner in CORNERS:
        shape_folder(bench(run, "shape", corner), BEST[corner])
        shape_folder(bench(run, "shape", f"{corner}_reach_3"), BEST[corner] - 4, reach=3)
        noise_folder(bench(run, "noise", corner))
        model_folder(bench(run, "model", corner))
        eye_folder(bench(run, "eye", corner))
        bench(run, "cmhold", corner)
        for code in (0, 15):
            bench(run, "cmfb", f"{corner}_code_{code}", SCHEMATIC)
    bench(run, "offset", "tt_code_8_sample_1")

    core = tmp_path / "build" / "core"
    (core / "spec").mkdir(parents=True)
    (core / "spec" / "values.csv").write_text(CORE_VALUES)
    for corner in CORNERS:
        bench(core, "corecmfb", f"{corner}_code_0")
        bench(core, "rules", corner)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "vari_slope_layout.png").write_bytes(datasheet.PNG_SIGNATURE + b"picture")
    return tmp_path


def arguments():
    return ["--run", "build/demo", "--block", "build/core", "--label", "test run", "--out", "doc"]


def table(project):
    corners, rows = datasheet.load_config("signoff/demo.toml")
    return {entry["name"]: entry for entry in datasheet.result_rows(project / "build" / "demo", rows, corners, "test run")}


# RESULTS TABLE

def test_known_table(project):
    entries = table(project)
    assert (entries["shape"]["where"], entries["shape"]["figure"], entries["shape"]["status"]) == ("ff_hot", "0.5 dB", "met")
    assert (entries["pm"]["where"], entries["pm"]["figure"], entries["pm"]["status"]) == ("tt code=15", "60 deg", "met")
    assert entries["pm"]["limit"] == "at least 55 deg" and entries["shape"]["limit"] == "at most 1.5 dB"
    assert (entries["cm_hold"]["row"], entries["cm_hold"]["where"], entries["cm_hold"]["status"]) == (
        "cm_hold (project row)", "ss_cold", "missed")
    assert (entries["eye"]["where"], entries["eye"]["status"]) == ("tt", "missed (stretch)")
    assert entries["offset"]["where"] == "tt code=8, sigma of 30 samples"
    assert entries["model_boost"]["where"] == "ss_cold"
    assert (entries["shape_reach"]["where"], entries["shape_reach"]["figure"]) == ("ss_cold reach=3", "0.6 dB")
    assert {entry["run"] for entry in entries.values()} == {"test run"}


def test_worst_does_not_depend_on_the_order_of_values(project):
    before = table(project)
    path = project / "build" / "demo" / "spec" / "values.csv"
    header, *lines = VALUES.strip().split("\n")
    path.write_text("\n".join([header] + lines[::-1]) + "\n")
    assert table(project) == before


def test_a_figure_on_the_limit_is_met_and_ties_name_all():
    row = {"name": "rules", "max": 0, "unit": "violations"}
    corners = [{"name": name, "process": name[:2]} for name in CORNERS]
    assert datasheet.judge(row, [("ff_hot", 0.0, "violations"), ("tt", 0.0, "violations"),
                                 ("ss_cold", 0.0, "violations")], corners) == ("all", 0.0, "met")
    assert datasheet.judge(row, [("ff_hot", 1.0, "violations"), ("tt", 0.0, "violations"),
                                 ("ss_cold", 0.0, "violations")], corners) == ("ff_hot", 1.0, "missed")


def test_source_column(project):
    entries = table(project)
    assert entries["shape"]["source"] == "extracted core"
    assert entries["pm"]["source"] == "schematic"
    assert entries["model_boost"]["source"] == entries["eye"]["source"] == "model"


def test_runs_of_one_bench_on_different_netlists_fail(project):
    bench(project / "build" / "demo", "cmfb", "tt_code_0", EXTRACTED)
    with pytest.raises(DatasheetError, match="different netlists"):
        table(project)


def test_a_bench_folder_without_cells_fails(project):
    (project / "build" / "demo" / "spec" / "cmhold" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice"):
        table(project)


# FAILURES

@pytest.mark.parametrize("line", ["shape,tt,abc,dB,schematic", "shape,tt,0.2,dB", "shape,tt,nan,dB,schematic",
                                  "shape,tt,0.2,mV,schematic", "shape,warm,0.2,dB,schematic"])
def test_garbled_values_line_fails(project, line, capsys):
    path = project / "build" / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("shape,tt,0.2,dB,schematic", line))
    assert datasheet.main(arguments()) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not (project / "doc" / "datasheet_results.rst").exists()


def test_missing_values_of_a_corner_fail(project, capsys):
    path = project / "build" / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("noise,ss_cold,7,nV/rtHz,schematic\n", ""))
    assert datasheet.main(arguments()) == 1
    assert "row noise has no value at ss_cold" in capsys.readouterr().err


def test_missing_corner_folder_fails(project, capsys):
    folder = project / "build" / "demo" / "spec" / "noise" / "ff_hot"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert datasheet.main(arguments()) == 1
    assert "noise at corner ff_hot" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["model/ss_cold/compare.txt", "eye/tt/eye_fold.txt", "eye/ff_hot/command.log",
                                  "shape/tt/gain_7.txt", "values.csv", "shape/tt_reach_3/command.log",
                                  "shape/tt_reach_3/gain_2.txt"])
def test_missing_file_fails(project, name, capsys):
    (project / "build" / "demo" / "spec" / name).unlink()
    assert datasheet.main(arguments()) == 1
    assert name.split("/")[-1] in capsys.readouterr().err
    assert not list((project / "doc").glob("datasheet_*"))


def test_garbled_compare_and_eye_fail(project):
    compare = project / "build" / "demo" / "spec" / "model" / "tt" / "compare.txt"
    compare.write_text(compare.read_text().replace("frequency_hz model_db transistor_db", "frequency_hz transistor_db model_db"))
    with pytest.raises(DatasheetError, match="header"):
        datasheet.model_curves(project / "build" / "demo", ["tt"])
    eye = project / "build" / "demo" / "spec" / "eye" / "tt" / "eye_fold.txt"
    eye.write_text(eye.read_text() + "2.5 0.1\n")
    with pytest.raises(DatasheetError, match="phase"):
        datasheet.eye_curves(project / "build" / "demo", ["tt"])


def test_search_code_that_the_traces_contradict_fails(project):
    log = project / "build" / "demo" / "spec" / "shape" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("code = 5", "code = 6"))
    with pytest.raises(DatasheetError, match="kept code 6"):
        datasheet.shape_curves(project / "build" / "demo", CORNERS)


# CURVES AND FILES

def test_best_codes_and_noise_referred_to_the_pins(project):
    shape = datasheet.shape_curves(project / "build" / "demo", CORNERS)
    assert {corner: curve["code"] for corner, curve in shape.items()} == BEST
    assert shape["tt"]["errors"][9] == pytest.approx(0, abs=1e-6) and shape["tt"]["errors"][8] > 0.01
    noise = datasheet.noise_curves(project / "build" / "demo", CORNERS)
    assert noise["tt"]["density"] == pytest.approx(8e-9)


def test_datasheet_files_are_written(project, capsys):
    assert datasheet.main(arguments()) == 0
    for name in datasheet.PLOTS.values():
        assert (project / "doc" / name).read_bytes()[:8] == datasheet.PNG_SIGNATURE
    text = (project / "doc" / "datasheet_results.rst").read_text()
    assert "Generated by python3 -m varislope.datasheet --run build/demo" in text
    assert ".. |run| replace:: test run" in text
    assert "   * - tt\n     - tt, 1.2 V, 27 C, typical passives\n     - 9\n" in text
    assert "   * - layout_rules (project row)" in text
    modes = (project / "doc" / "datasheet_modes.rst").read_text()
    assert "   * - 3\n     - 18.6 MHz, 345 MHz\n     - ss_cold\n     - 1\n     - 0.6 dB\n     - not run\n" in modes
    assert "eye_ac at reach 0, 3 is the shape bench's own figure, which no row judges." in modes
    assert "   * - ff_hot\n     - not run\n     - not run\n     - not run\n" in modes
    output = capsys.readouterr().out
    assert "wrote doc/datasheet_eye.png" in output and "wrote doc/datasheet_modes.rst" in output


# ROWS NOT BUILT

def test_a_row_without_values_is_printed_only_when_listed_as_not_built(project):
    path = project / "build" / "demo" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("noise,")))
    corners, rows = datasheet.load_config("signoff/demo.toml")
    with pytest.raises(DatasheetError, match="row noise has no value"):
        datasheet.result_rows(project / "build" / "demo", rows, corners, "test run")
    entries = {entry["name"]: entry for entry in
               datasheet.result_rows(project / "build" / "demo", rows, corners, "test run", {"noise"})}
    assert (entries["noise"]["figure"], entries["noise"]["status"]) == ("none", "not built, listed")
    assert entries["shape"]["status"] == "met"


def test_a_listed_row_that_has_values_is_still_judged(project):
    corners, rows = datasheet.load_config("signoff/demo.toml")
    entries = {entry["name"]: entry for entry in
               datasheet.result_rows(project / "build" / "demo", rows, corners, "test run", {"cm_hold"})}
    assert entries["cm_hold"]["status"] == "missed"


def test_pending_rows_not_built_are_read_by_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("demo:spec:noise  not built yet: the bench does not exist\n"
                    "demo:spec:shape  0.9 dB at ff_hot, three attempts recorded\n"
                    "core:spec:rules  not built yet: no layout\n"
                    "demo_layout  not built yet: the drawn block\n")
    assert datasheet.not_built(path, "demo") == {"noise"}
    assert datasheet.not_built(path, "core") == {"rules"}
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.not_built(tmp_path / "missing", "demo")


def test_every_leaf_extracted_or_the_macro_is_named_as_such(tmp_path):
    leaves = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} a\n.ends\n"
                     for cell in ("vs_input", "vs_core", "vs_buffer", "vs_bias"))
    (tmp_path / "a.spice").write_text("* The cells of bench ac\n" + leaves)
    assert datasheet.netlist_source(tmp_path / "a.spice") == "extracted blocks"
    (tmp_path / "b.spice").write_text("* The cells of bench ac\n" + leaves.replace("* vs_bias, extracted by Magic", "* vs_bias"))
    assert datasheet.netlist_source(tmp_path / "b.spice") == "extracted vs_buffer, vs_core, vs_input"
    (tmp_path / "c.spice").write_text("* The cells of bench shape\n* vari_slope, extracted by Magic\n")
    assert datasheet.netlist_source(tmp_path / "c.spice") == "extracted macro"


def test_a_bench_of_kit_devices_alone_is_named_as_such(tmp_path):
    (tmp_path / "a.spice").write_text("* The cells of bench reachswitch\n")
    assert datasheet.netlist_source(tmp_path / "a.spice") == "kit devices"
    (tmp_path / "b.spice").write_text("* The cells of bench reachswitch\n.subckt x a\n.ends\n")
    with pytest.raises(DatasheetError, match="names no cell"):
        datasheet.netlist_source(tmp_path / "b.spice")
    (tmp_path / "c.spice").write_text("")
    with pytest.raises(DatasheetError, match="names no cell"):
        datasheet.netlist_source(tmp_path / "c.spice")


# REACH AND POWER-DOWN MODES

MODE_CORNERS = ("tt", "ff_hot")
REACH_CODES = {"tt": (10, 7, 5, 4), "ff_hot": (12, 9, 7, 6)}
REACH_EYES = {"tt": (96.5, 97.1, 97.2, 97.3), "ff_hot": (95.5, 96.1, 96.2, 96.3)}

MODES_CONFIG = LIMITS.split("[[corner]]\nname = \"ss_cold\"")[0] + """[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"

[[spec]]
name = "shape"
figure = "shape.err_db"
max = 1.5
unit = "dB"

[[spec]]
name = "shape_reach"
figure = "shape.err_db"
max = 1.5
unit = "dB"
at = { reach = [1, 2, 3] }

[[spec]]
name = "nyquist_gap"
figure = "shape.gap500_db"
max = 1.5
unit = "dB"
at = { reach = [0, 1, 2, 3] }

[[spec]]
name = "nyquist_gap_low_supply"
figure = "shape.gap500_db"
max = 1.5
unit = "dB"
at = { vdd = 1.14, reach = [0, 1, 2, 3] }
corners = ["ff_hot"]

[[spec]]
name = "eye_ac"
figure = "shape.eye_ac_pct"
min = 70
unit = "%"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -36
unit = "dBc"
at = { code = 15 }

[[spec]]
name = "hd3_reach"
figure = "hd3.hd3_dbc"
max = -36
unit = "dBc"
at = { code = 15, reach = [1, 2, 3] }

[[spec]]
name = "pd_current"
figure = "modes.pd_current_ua"
max = 10
unit = "uA"
at = { code = [0, 15] }
corners = ["ff_hot"]

[[spec]]
name = "wake"
figure = "modes.wake_us"
max = 30
unit = "us"
at = { code = [0, 15] }

[[spec]]
name = "mode_settle"
figure = "modes.reach_settle_us"
max = 5
unit = "us"
at = { code = [0, 15] }
"""

MODES_VALUES = """row,where,value,unit,netlist
shape,tt,0.2,dB,schematic
shape,ff_hot,0.3,dB,schematic
shape_reach,tt reach=1,0.21,dB,schematic
shape_reach,tt reach=2,0.22,dB,schematic
shape_reach,tt reach=3,0.23,dB,schematic
shape_reach,ff_hot reach=1,0.31,dB,schematic
shape_reach,ff_hot reach=2,0.32,dB,schematic
shape_reach,ff_hot reach=3,0.33,dB,schematic
nyquist_gap,tt reach=0,-0.9,dB,schematic
nyquist_gap,tt reach=1,-0.7,dB,schematic
nyquist_gap,tt reach=2,-0.6,dB,schematic
nyquist_gap,tt reach=3,-0.5,dB,schematic
nyquist_gap,ff_hot reach=0,0.4,dB,schematic
nyquist_gap,ff_hot reach=1,0.5,dB,schematic
nyquist_gap,ff_hot reach=2,0.6,dB,schematic
nyquist_gap,ff_hot reach=3,0.7,dB,schematic
nyquist_gap_low_supply,ff_hot reach=0 vdd=1.14,1.1,dB,schematic
nyquist_gap_low_supply,ff_hot reach=1 vdd=1.14,1.2,dB,schematic
nyquist_gap_low_supply,ff_hot reach=2 vdd=1.14,1.3,dB,schematic
nyquist_gap_low_supply,ff_hot reach=3 vdd=1.14,1.4,dB,schematic
eye_ac,tt,96.5,%,schematic
eye_ac,ff_hot,95.5,%,schematic
hd3,tt code=15,-60,dBc,schematic
hd3,ff_hot code=15,-55,dBc,schematic
hd3_reach,tt code=15 reach=1,-58,dBc,schematic
hd3_reach,tt code=15 reach=2,-56,dBc,schematic
hd3_reach,tt code=15 reach=3,-54,dBc,schematic
hd3_reach,ff_hot code=15 reach=1,-52,dBc,schematic
hd3_reach,ff_hot code=15 reach=2,-50,dBc,schematic
hd3_reach,ff_hot code=15 reach=3,-48,dBc,schematic
pd_current,ff_hot code=0,0.5,uA,schematic
pd_current,ff_hot code=15,2.5,uA,schematic
wake,tt code=0,12,us,schematic
wake,tt code=15,20,us,schematic
wake,ff_hot code=0,9,us,schematic
wake,ff_hot code=15,8,us,schematic
mode_settle,tt code=0,1.5,us,schematic
mode_settle,tt code=15,0.5,us,schematic
mode_settle,ff_hot code=0,2,us,schematic
mode_settle,ff_hot code=15,3,us,schematic
"""


@pytest.fixture
def modes_run(tmp_path):
    (tmp_path / "modes.toml").write_text(MODES_CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(MODES_VALUES)
    for corner in MODE_CORNERS:
        codes, eyes = REACH_CODES[corner], REACH_EYES[corner]
        shape_folder(bench(run, "shape", corner), codes[0], eye=eyes[0], traces=corner == "tt")
        for reach in datasheet.REACHES:
            shape_folder(bench(run, "shape", f"{corner}_reach_{reach}"), codes[reach], reach, eyes[reach],
                         traces=corner == "tt")
    return tmp_path


def modes_of(folder, config=None):
    corners, rows = datasheet.load_config(config or folder / "modes.toml")
    return datasheet.modes_table(folder / "run", rows, corners)


def figures(modes, reach, corner):
    entry = modes["reaches"][reach, corner]
    return ({heading: entry[heading] and entry[heading][:2] for heading, _, _ in datasheet.REACH_ENTRIES},
            entry["search"]["code"])


def edit_values(folder, old, new=""):
    path = folder / "run" / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))


def test_modes_known_table(modes_run):
    modes = modes_of(modes_run)
    assert figures(modes, 0, "tt") == ({"Shape error": (0.2, "dB"), "Nyquist gap": (-0.9, "dB"),
                                        "eye_ac": (96.5, "%"), "HD3, code 15": (-60, "dBc")}, 10)
    assert figures(modes, 1, "tt") == ({"Shape error": (0.21, "dB"), "Nyquist gap": (-0.7, "dB"),
                                        "eye_ac": (97.1, "%"), "HD3, code 15": (-58, "dBc")}, 7)
    assert figures(modes, 3, "ff_hot") == ({"Shape error": (0.33, "dB"), "Nyquist gap": (0.7, "dB"),
                                            "eye_ac": (96.3, "%"), "HD3, code 15": (-48, "dBc")}, 6)
    assert modes["reaches"][0, "ff_hot"]["Nyquist gap"] == (0.4, "dB", "ff_hot reach=0")
    assert modes["reaches"][2, "tt"]["eye_ac"][2] == "log" and modes["reaches"][0, "tt"]["eye_ac"][2] == "tt"
    assert modes["corners"]["tt"] == {"Power-down current": None, "Wake": (20, "us", "tt code=15"),
                                      "Reach settling": (1.5, "us", "tt code=0")}
    assert modes["corners"]["ff_hot"] == {"Power-down current": (2.5, "uA", "ff_hot code=15"),
                                          "Wake": (9, "us", "ff_hot code=0"), "Reach settling": (3, "us", "ff_hot code=15")}


def test_modes_text(modes_run):
    corners, _ = datasheet.load_config(modes_run / "modes.toml")
    text = datasheet.modes_text(modes_of(modes_run), corners, "python3 -m varislope.datasheet --out doc")
    assert "   * - 1\n     - 5.5 MHz, 275 MHz\n     - tt\n     - 7\n     - 0.21 dB\n     - -0.7 dB\n" \
           "     - 97.1 %\n     - -58 dBc\n" in text
    assert "   * - tt\n     - not run\n     - 20 us\n     - 1.5 us\n" in text
    assert "eye_ac at reach 1, 2, 3 is the shape bench's own figure, which no row judges." in text
    assert ".. |run|" not in text


@pytest.mark.parametrize("first, second, worst_code", [(12, 20, "15"), (20, 12, "0")])
def test_modes_worst_over_codes_in_either_order(modes_run, first, second, worst_code):
    edit_values(modes_run, "wake,tt code=0,12,us,schematic\nwake,tt code=15,20,us,schematic\n",
                f"wake,tt code=15,{second},us,schematic\nwake,tt code=0,{first},us,schematic\n")
    assert modes_of(modes_run)["corners"]["tt"]["Wake"] == (20, "us", f"tt code={worst_code}")


def test_modes_worst_of_a_lower_limit_is_the_least(modes_run):
    edit_values(modes_run, "eye_ac,tt,96.5,%,schematic\n",
                "eye_ac,tt reach=0,80.5,%,schematic\neye_ac,tt,96.5,%,schematic\n")
    assert modes_of(modes_run)["reaches"][0, "tt"]["eye_ac"] == (80.5, "%", "tt reach=0")


@pytest.mark.parametrize("line, message", [
    ("nyquist_gap,ff_hot reach=2,0.6,dB,schematic\n", "shape.gap500_db has no value at ff_hot reach=2"),
    ("shape_reach,tt reach=3,0.23,dB,schematic\n", "shape.err_db has no value at tt reach=3"),
    ("hd3_reach,ff_hot code=15 reach=1,-52,dBc,schematic\n", "hd3.hd3_dbc has no value at ff_hot code=15 reach=1"),
    ("pd_current,ff_hot code=0,0.5,uA,schematic\npd_current,ff_hot code=15,2.5,uA,schematic\n",
     "modes.pd_current_ua has no value at ff_hot"),
    ("wake,ff_hot code=0,9,us,schematic\nwake,ff_hot code=15,8,us,schematic\n", "modes.wake_us has no value at ff_hot"),
])
def test_a_missing_reach_or_corner_fails(modes_run, line, message):
    edit_values(modes_run, line)
    with pytest.raises(DatasheetError, match=message):
        modes_of(modes_run)


def test_a_row_not_in_the_configuration_is_not_run(modes_run):
    blocks = MODES_CONFIG.split("[[spec]]")
    (modes_run / "modes.toml").write_text("[[spec]]".join(block for block in blocks if 'name = "hd3_reach"' not in block))
    edit_values(modes_run, "".join(line + "\n" for line in MODES_VALUES.splitlines() if line.startswith("hd3_reach")))
    modes = modes_of(modes_run)
    assert modes["reaches"][2, "tt"]["HD3, code 15"] is None
    assert modes["reaches"][0, "tt"]["HD3, code 15"] == (-60, "dBc", "tt code=15")


@pytest.mark.parametrize("name", ["shape/tt_reach_2/command.log", "shape/ff_hot/command.log"])
def test_a_missing_shape_log_fails(modes_run, name):
    (modes_run / "run" / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match="command.log"):
        modes_of(modes_run)


def test_a_missing_shape_folder_fails(modes_run):
    folder = modes_run / "run" / "spec" / "shape" / "ff_hot_reach_1"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(DatasheetError, match="no run of bench shape at ff_hot reach=1"):
        modes_of(modes_run)


def test_shape_runs_of_one_point_that_disagree_fail(modes_run):
    log = modes_run / "run" / "spec" / "shape" / "tt_reach_0" / "command.log"
    log.write_text(log.read_text().replace("code = 10", "code = 11"))
    with pytest.raises(DatasheetError, match="kept different codes"):
        modes_of(modes_run)


def test_a_log_of_another_reach_fails(modes_run):
    log = modes_run / "run" / "spec" / "shape" / "ff_hot_reach_2" / "command.log"
    log.write_text(log.read_text().replace("reach = 2", "reach = 1"))
    with pytest.raises(DatasheetError, match="reach 1, its place says 2"):
        modes_of(modes_run)


def test_places_as_signoff_sim_writes_them(modes_run):
    text = (modes_run / "run" / "spec" / "values.csv").read_text()
    text = re.sub(r"(reach|code)=(\d+)", r"\1=\2.0", text)
    (modes_run / "run" / "spec" / "values.csv").write_text(text)
    shape = modes_run / "run" / "spec" / "shape"
    for reach in datasheet.REACHES:
        for corner in MODE_CORNERS:
            (shape / f"{corner}_reach_{reach}").rename(shape / f"{corner}_reach_{reach}.0")
    modes = modes_of(modes_run)
    assert figures(modes, 2, "ff_hot")[1] == 7 and modes["corners"]["ff_hot"]["Wake"] == (9, "us", "ff_hot code=0.0")


def test_garbled_place_fails():
    corners = ["tt", "ff_hot"]
    assert datasheet.point_of("tt code=15 reach=1.0", corners, "hd3") == ("tt", {"code": 15.0, "reach": 1.0})
    assert datasheet.point_of("tt code=8, sigma of 30 samples", corners, "offset") == ("tt", {"code": 8.0})
    assert datasheet.point_of("ff_hot code=0 sample 120001", corners, "cm_hold") == ("ff_hot", {"code": 0.0})
    with pytest.raises(DatasheetError, match="cannot read the conditions"):
        datasheet.point_of("tt code", corners, "hd3")


# REACH PLOT

def test_reach_plot_from_gain_files(modes_run, tmp_path):
    curves = datasheet.reach_curves(modes_run / "run", modes_of(modes_run))
    assert {reach: curve["code"] for reach, curve in curves.items()} == dict(enumerate(REACH_CODES["tt"]))
    assert curves[3]["fz"] == 18.6e6
    for curve in curves.values():
        assert curve["flat_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = tmp_path / "reach.png"
    datasheet.plot_reach(plt, curves, "test run", path, "python3 -m varislope.datasheet")
    plt.close("all")
    assert path.read_bytes()[:8] == datasheet.PNG_SIGNATURE


def test_reach_plot_code_that_the_traces_contradict_fails(modes_run):
    log = modes_run / "run" / "spec" / "shape" / "tt_reach_3" / "command.log"
    log.write_text(log.read_text().replace("code = 4", "code = 5"))
    with pytest.raises(DatasheetError, match="kept code 5, the traces give 4"):
        datasheet.reach_curves(modes_run / "run", modes_of(modes_run))


def test_reach_plot_missing_gain_file_fails(modes_run):
    (modes_run / "run" / "spec" / "shape" / "tt_reach_1" / "gain_3.txt").unlink()
    with pytest.raises(measure.MeasureError, match="gain_3.txt"):
        datasheet.reach_curves(modes_run / "run", modes_of(modes_run))


# ROWS OVER REACHES

NYQUIST = {"name": "nyquist_gap", "max": 1.5, "unit": "dB", "at": {"reach": [0, 1, 2, 3]}}
GAPS = [(f"{corner} reach={reach}", 0.1 * reach + (0.5 if corner == "ss_cold" and reach == 2 else 0), "dB")
        for corner in CORNERS for reach in range(4)]


@pytest.mark.parametrize("records", [GAPS, GAPS[::-1]])
def test_a_row_over_reaches_takes_its_worst_over_every_reach_and_corner(records):
    corners = [{"name": name, "process": name[:2]} for name in CORNERS]
    assert datasheet.judge(NYQUIST, records, corners) == ("ss_cold reach=2", pytest.approx(0.7), "met")


def test_a_row_missing_one_reach_fails():
    corners = [{"name": name, "process": name[:2]} for name in CORNERS]
    records = [record for record in GAPS if record[0] != "tt reach=1"]
    with pytest.raises(DatasheetError, match="row nyquist_gap has no value at tt reach=1"):
        datasheet.judge(NYQUIST, records, corners)
