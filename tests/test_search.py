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
