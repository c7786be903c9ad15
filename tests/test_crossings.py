import pytest

from varislope import crossings


def run_folder(tmp_path):
    spec = tmp_path / "spec"
    (spec / "cmfb" / "ff_low_hot_code_15").mkdir(parents=True)
    (spec / "cmfb" / "ff_low_hot_code_15" / "post.log").write_text("pm_out_deg = 97.5\npm_z_deg = 52.25\n")
    (spec / "startup" / "ff_low_hot_code_15").mkdir(parents=True)
    (spec / "startup" / "ff_low_hot_code_15" / "post.log").write_text("post startup: zero Z CM never settled\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ncmfb_pm_out,ff_low_hot code=15,97.5,deg,schematic\n")
    return tmp_path


ROWS = {
    "cmfb_pm_out": {"name": "cmfb_pm_out", "figure": "cmfb.pm_out_deg", "min": 55, "unit": "deg"},
    "cmfb_pm_z": {"name": "cmfb_pm_z", "figure": "cmfb.pm_z_deg", "min": 55, "unit": "deg"},
    "startup": {"name": "startup", "figure": "startup.settle_us", "max": 30, "unit": "us"},
}


def test_runs_give_their_figures_and_their_failures(tmp_path):
    records, failures = crossings.read_runs(run_folder(tmp_path), ROWS)
    values = {record["row"]: record["value"] for record in records}
    assert values == {"cmfb_pm_out": 97.5, "cmfb_pm_z": 52.25}
    assert {record["where"] for record in records} == {"ff_low_hot code=15"}
    assert failures == [("startup", "ff_low_hot_code_15", "post startup: zero Z CM never settled")]


def test_verdict_reads_each_bound_the_right_way():
    assert crossings.verdict(ROWS["cmfb_pm_z"], 52.25) == "missed"
    assert crossings.verdict(ROWS["cmfb_pm_z"], 60.0) == "met"
    assert crossings.verdict(ROWS["startup"], 31.0) == "missed"
    assert crossings.verdict(ROWS["startup"], 29.0) == "met"


def test_table_lists_misses_and_failed_runs(tmp_path):
    records, failures = crossings.read_runs(run_folder(tmp_path), ROWS)
    text = "\n".join(crossings.table(records, ROWS, failures, "schematic"))
    assert "52.25 deg" in text and "missed, schematic" in text
    assert "no figure: post startup: zero Z CM never settled" in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_runs(tmp_path / "none", ROWS)
    with pytest.raises(crossings.CrossingError):
        crossings.netlists(tmp_path)
