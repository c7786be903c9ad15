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


def test_a_row_held_at_some_codes_skips_the_other_codes(tmp_path):
    spec = tmp_path / "spec" / "headroom"
    for code, value in ((0, 26.5), (15, 68.75)):
        (spec / f"ff_low_hot_code_{code}").mkdir(parents=True)
        (spec / f"ff_low_hot_code_{code}" / "command.log").write_text(f"margin_mv = {value}\ncmfb_margin_mv = 110\n")
    rows = {"z_headroom": {"name": "z_headroom", "figure": "headroom.margin_mv", "min": 50, "at": {"code": 15}},
            "cmfb_headroom": {"name": "cmfb_headroom", "figure": "headroom.cmfb_margin_mv", "min": 50,
                              "at": {"code": [0, 15]}},
            "any": {"name": "any", "figure": "headroom.margin_mv", "min": 0}}
    records, _ = crossings.read_runs(tmp_path, rows)
    found = sorted((record["row"], record["where"], record["value"]) for record in records)
    assert found == [("any", "ff_low_hot code=0", 26.5), ("any", "ff_low_hot code=15", 68.75),
                     ("cmfb_headroom", "ff_low_hot code=0", 110.0), ("cmfb_headroom", "ff_low_hot code=15", 110.0),
                     ("z_headroom", "ff_low_hot code=15", 68.75)]


def test_a_row_held_at_codes_fails_on_a_run_without_a_code(tmp_path):
    (tmp_path / "spec" / "headroom" / "ff_low_hot").mkdir(parents=True)
    (tmp_path / "spec" / "headroom" / "ff_low_hot" / "command.log").write_text("margin_mv = 60\n")
    rows = {"z_headroom": {"name": "z_headroom", "figure": "headroom.margin_mv", "min": 50, "at": {"code": 15}}}
    with pytest.raises(crossings.CrossingError, match="names no code"):
        crossings.read_runs(tmp_path, rows)
