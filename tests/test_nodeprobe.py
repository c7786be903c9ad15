import numpy as np
import pytest

from varislope import nodeprobe

NETLIST = """* extracted
.subckt vari_slope inp inn outp outn vdd vss
X1 op gn sn vss sg13_lv_nmos w=1u l=0.13u
X2 vdd op outp vss sg13_lv_nmos w=1u l=0.13u
X3 outp op vdd vss sg13_lv_nmos w=1u l=0.13u
X4 on gp sp vss sg13_lv_nmos w=1u l=0.13u
C1 op vss 2f
C2 op on 1f
X5 op mid vss rppd w=1u l=2u
.ends vari_slope
"""


def test_every_terminal_on_a_node_gets_its_own_sense():
    text, senses = nodeprobe.split(NETLIST)
    assert [fields[0] for _, fields in senses["op"]] == ["X1", "X2", "X3", "C1", "C2", "X5"]
    assert [fields[0] for _, fields in senses["on"]] == ["X4", "C2"]
    assert "VPRBOP0 op op_prb0 0" in text
    assert "X1 op_prb0 gn sn vss sg13_lv_nmos w=1u l=0.13u" in text
    assert "C2 op_prb4 on_prb1 1f" in text
    assert "X5 op_prb5 mid vss rppd w=1u l=2u" in text


def test_devices_are_labelled_by_role_whatever_their_drain_and_source_order():
    _, senses = nodeprobe.split(NETLIST)
    labels = [nodeprobe.label(fields, "op") for _, fields in senses["op"]]
    assert labels[0] == "nmos drains, gate on gn, source on sn"
    assert labels[1] == labels[2] == "nmos gates, channel from outp to vdd"
    assert labels[3] == labels[4] == "wiring capacitance"
    assert labels[5] == "rppd to mid vss"


def test_a_capacitor_and_a_conductance_come_back_with_their_signs():
    hz = 500e6
    omega = 2 * np.pi * hz
    senses = {"op": [("VA", ["C1", "op", "vss", "2f"]), ("VB", ["C9", "op", "x", "1f"])],
              "on": [("VC", ["X4", "on", "gp", "sp", "vss", "sg13_lv_nmos"])]}
    voltage = {"op": 0.3 + 0.1j, "on": -(0.3 + 0.1j)}
    currents = {"VA": 1j * omega * 30e-15 * voltage["op"],
                "VB": 1j * omega * 10e-15 * voltage["op"],
                "VC": (2e-3 - 1j * omega * 5e-15) * voltage["on"]}
    table = nodeprobe.groups(senses, currents, voltage, hz)
    farad, siemens, count = table[("op", "wiring capacitance")]
    assert farad == pytest.approx(40.0) and siemens == pytest.approx(0.0, abs=1e-9) and count == 2
    farad, siemens, count = table[("on", "nmos drains, gate on gp, source on sp")]
    assert farad == pytest.approx(-5.0) and siemens == pytest.approx(2000.0)


def test_a_netlist_without_the_macro_or_the_node_fails():
    with pytest.raises(nodeprobe.ProbeError):
        nodeprobe.split(NETLIST.replace("vari_slope", "other"))
    with pytest.raises(nodeprobe.ProbeError):
        nodeprobe.split(NETLIST.replace(" on ", " ox ").replace("X4 on", "X4 ox"))
    with pytest.raises(nodeprobe.ProbeError):
        nodeprobe.split(NETLIST.replace("X5 op", "Q5 op"))


def test_a_terminal_on_a_continuation_line_is_probed_and_comments_are_not_nodes():
    text, senses = nodeprobe.split(NETLIST.replace("X4 on gp sp vss sg13_lv_nmos w=1u l=0.13u",
                                                   "X4 ox gp\n+ on vss sg13_lv_nmos w=1u ; on\n+ l=0.13u"))
    assert [fields[0] for _, fields in senses["on"]] == ["X4", "C2"]
    assert "X4 ox gp on_prb0 vss sg13_lv_nmos w=1u l=0.13u" in text
