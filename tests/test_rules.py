import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load("rules", SCRIPT)
rule_cases = load("rule_cases", ROOT / "tests" / "cases" / "rule_cases.py")

WIDE_FIGURES = [rule.figure for rule in rules.WIDE_RULES]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    return rule_cases.broken(tmp_path_factory.mktemp("broken"))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return figures


# COUNTS

@pytest.mark.parametrize("name", [case.__name__ for case in rule_cases.CASES])
def test_counts(cases, name):
    path, expected = cases[name]
    figures, found = rules.measure(str(path))

    assert set(figures) == {"lu_b", *WIDE_FIGURES, "wide_space", "violations"}
    for figure in ["lu_b", *WIDE_FIGURES]:
        assert figures[figure] == expected.get(figure, 0), figure
    assert figures["wide_space"] == sum(figures[figure] for figure in WIDE_FIGURES)
    assert figures["violations"] == figures["lu_b"] + figures["wide_space"]
    assert len(found) >= figures["violations"]
    assert bool(found) == bool(figures["violations"])


# LOCATIONS

def test_partial_area_is_cut_at_twenty_um(cases):
    _, found = rules.measure(str(cases["lu_partial"][0]))
    box = found[0].box
    assert found[0].rule == "LU.b"
    assert box.left == pytest.approx(20.0, abs=0.03)
    assert box.right == pytest.approx(35.0)


def test_both_ends_of_one_area(cases):
    figures, found = rules.measure(str(cases["lu_both_ends"][0]))
    assert figures["lu_b"] == 1
    assert sorted(violation.box.center().x for violation in found) == pytest.approx([5.0, 55.0], abs=0.2)


def test_far_side_is_flagged(cases):
    _, found = rules.measure(str(cases["lu_edge"][0]))
    assert found[0].box.left == pytest.approx(-21.5)
    assert found[0].box.right == pytest.approx(-21.0, abs=0.03)


def test_gaps_between_wide_lines(cases):
    _, found = rules.measure(str(cases["m1_fail"][0]))
    centres = sorted(violation.box.center().x for violation in found)
    assert {violation.rule for violation in found} == {"M1.e"}
    assert centres == pytest.approx([0.3, 1.5], abs=0.01)


# COMMAND LINE

def test_command_line_failing_case(cases):
    run = run_script(cases["lu_partial"][0])
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert figures["lu_b"] == 1
    assert figures["wide_space"] == 0
    assert figures["violations"] == 1
    assert "LU.b" in run.stderr and "(20.000, 0.000) to (35.000, 1.000) um" in run.stderr


def test_command_line_clean_case(cases):
    run = run_script(cases["big_pass"][0])
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert set(figures.values()) == {0}
    assert run.stderr == ""


def test_command_line_missing_file(tmp_path):
    run = run_script(tmp_path / "missing.gds")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "no such file" in run.stderr


def test_command_line_not_gds(broken):
    run = run_script(broken["not_gds"])
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_line_top_cell(broken):
    run = run_script(broken["two_tops"], "case")
    assert run.returncode == 0, run.stderr
    assert parse(run.stdout)["lu_b"] == 1


# UNMEASURABLE FILES

@pytest.mark.parametrize("name", ["not_gds", "truncated", "no_cells", "two_tops", "ghost"])
def test_unmeasurable(broken, name, capsys):
    with pytest.raises(rules.RuleError):
        rules.measure(str(broken[name]))
    assert rules.main([str(broken[name])]) != 0
    assert capsys.readouterr().out == ""


def test_unknown_top_cell(broken):
    with pytest.raises(rules.RuleError, match="no cell named"):
        rules.measure(str(broken["two_tops"]), "missing")


def test_folder_is_no_layout(tmp_path, capsys):
    assert rules.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# PORT LABELS AGAINST THE NETLIST

def test_labels_cover_the_netlist_ports(tmp_path):
    gds = rule_cases.labelled(tmp_path)
    netlist = tmp_path / "case.spice"
    netlist.write_text("* extracted\n.subckt case a\n+ b\nX1 a b c rppd w=1u l=2u\n.ends case\n")
    result = run_script(gds, "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["violations"] == 0


def test_a_port_without_a_label_fails(tmp_path):
    gds = rule_cases.labelled(tmp_path)
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt case a b c\n.ends case\n")
    result = run_script(gds, "--netlist", netlist)
    assert result.returncode != 0 and result.stdout == ""
    assert "no label for c" in result.stderr


def test_a_netlist_without_the_cell_or_missing_fails(tmp_path):
    gds = rule_cases.labelled(tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    assert run_script(gds, "--netlist", netlist).returncode != 0
    assert run_script(gds, "--netlist", tmp_path / "none.spice").returncode != 0
