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


def shape_folder(path, best):
    frequency = np.logspace(5, 10, 126)
    for code in datasheet.CODES:
        gain = 0.5 * measure.shelf(frequency, fp=250e6 * 1.5 ** (code - best))
        write_rows(path / f"gain_{code}.txt", zip(frequency, gain.real, gain.imag))
    (path / "command.log").write_text(f"err_db = 0.01\nboost_db = 9.5\ncode = {best}\n")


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
                                  "shape/tt/gain_7.txt", "values.csv"])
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
    assert "wrote doc/datasheet_eye.png" in capsys.readouterr().out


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
