from pathlib import Path

import pytest

from varislope import search

ROOT = Path("/project")


def write(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def test_leaf_netlist_takes_the_schematic_top(tmp_path):
    netlist = write(tmp_path, ".subckt vs_core outp outn\n.ends\n.subckt vs_input inp inn\n.ends\n")
    assert search.top_level(netlist, ROOT) == f".include {ROOT / 'cells' / 'vari_slope.spice'}"


def test_macro_netlist_is_its_own_top(tmp_path):
    netlist = write(tmp_path, "* extracted\n.SUBCKT vari_slope inp inn outp outn\n.ENDS\n")
    assert search.top_level(netlist, ROOT) == ""


def test_similar_names_are_not_the_top(tmp_path):
    netlist = write(tmp_path, ".subckt vari_slope_routes op on\n.ends\n* .subckt vari_slope x\n")
    assert search.top_level(netlist, ROOT).endswith("vari_slope.spice")


def test_netlist_without_subcircuits_fails(tmp_path):
    with pytest.raises(search.BenchError):
        search.top_level(write(tmp_path, "R1 a b 1k\n"), ROOT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        search.top_level(tmp_path / "absent.spice", ROOT)


@pytest.mark.parametrize("text, reach", [("0", 0), ("3.0", 3), ("2", 2)])
def test_reach_setting_reads_signoff_numbers(text, reach):
    assert search.reach_setting(text) == reach


@pytest.mark.parametrize("text", ["1.5", "4", "-1", "three", ""])
def test_a_reach_outside_the_table_or_garbled_fails(text):
    with pytest.raises(search.BenchError):
        search.reach_setting(text)


def test_the_deck_sets_the_reach(tmp_path):
    netlist = write(tmp_path, ".subckt vs_core outp outn\n.ends\n")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "reach": 2}
    lines = search.deck(env, "title", "op", 8).splitlines()
    assert ".param reach=2" in lines
    assert lines.index(".param reach=2") < next(index for index, line in enumerate(lines) if "fixture.spice" in line)
