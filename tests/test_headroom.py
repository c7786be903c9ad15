import numpy as np
import pytest

from varislope import headroom, measure

SCHEMATIC = """
.subckt vs_core zp zn outp nvdta vdd vss
XVDTA zp zn outp nvdta vdd vss vs_vdta
.ends vs_core

.subckt vs_vdta zp zn outp nvdta vdd vss
XMLZP zp pload vdd vdd sg13_lv_pmos w=8u l=1u ng=2  ; load
XMF1 zp outp sfp vss sg13_lv_nmos
+ w=4u l=0.5u ng=1
XMFTP sfp nvdta vss vss sg13_lv_nmos w=8u l=1u ng=2
XMRZD pload pload vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XRF sfp zn vss rppd w=1u l=2u
.ends vs_vdta
"""

EXTRACTED = """
* vs_core, extracted
.subckt vs_core zp zn outp nvdta vdd vss
X0 vdd xvdta_pload zp vdd sg13_lv_pmos w=4u l=1u
X1 zp xvdta_pload vdd vdd sg13_lv_pmos w=4u l=1u
X2 xvdta_sfp outp zp vss sg13_lv_nmos w=4u l=0.5u
X3 xvdta_sfp nvdta vss vss sg13_lv_nmos w=8u l=1u
X4 xvdta_pload xvdta_pload vdd vdd sg13_lv_pmos w=4u l=1u
X5 vss vss vss vss sg13_lv_nmos w=4u l=1u
X6 xvdta_sfp zn vss rppd w=1u l=2u
C0 zp vss 1f
.ends vs_core
"""


def flat(text):
    return headroom.flatten(headroom.subcircuits(text))


def test_flatten_names_inner_nets_as_the_extraction_does():
    devices = {path: rest for path, *rest in flat(SCHEMATIC)}
    assert devices == {
        "xvdta.xmlzp": ["pmos", "zp", "xvdta_pload", "vdd"],
        "xvdta.xmf1": ["nmos", "zp", "outp", "xvdta_sfp"],
        "xvdta.xmftp": ["nmos", "xvdta_sfp", "nvdta", "vss"],
        "xvdta.xmrzd": ["pmos", "xvdta_pload", "xvdta_pload", "vdd"],
    }


def test_extracted_fingers_take_the_schematic_names_either_way_round():
    names = {path: name for path, _, name in headroom.named(flat(EXTRACTED), flat(SCHEMATIC))}
    assert names == {"x0": "xvdta.xmlzp", "x1": "xvdta.xmlzp", "x2": "xvdta.xmf1",
                     "x3": "xvdta.xmftp", "x4": "xvdta.xmrzd"}


def test_a_device_with_no_schematic_twin_fails():
    wrong = EXTRACTED.replace("X3 xvdta_sfp nvdta vss", "X3 xvdta_sfp outp vss")
    with pytest.raises(measure.MeasureError):
        headroom.named(flat(wrong), flat(SCHEMATIC))


def test_devices_on_one_net_share_a_name():
    schematic = SCHEMATIC.replace("XRF sfp zn", "XMF2 zp outp sfp vss sg13_lv_nmos w=4u l=0.5u ng=1\nXRF sfp zn")
    names = {name for _, _, name in headroom.named(flat(EXTRACTED), flat(schematic))}
    assert "xvdta.xmf1/xvdta.xmf2" in names


@pytest.mark.parametrize("text", [
    ".subckt vs_core a b\nX1 a b vss vss sg13_lv_nmos\n",              # not closed
    ".subckt vs_core a b\nX1 a b sg13_lv_nmos\n.ends\n",                 # three terminals
    "+ w=1u\n.subckt vs_core a b\n.ends\n",                              # stray continuation
    ".subckt other a b\n.ends\n",                                        # no vs_core
])
def test_garbled_netlists_fail(text):
    with pytest.raises(measure.MeasureError):
        flat(text)


def test_smallest_picks_the_least_in_either_order():
    for margins in ({"a": 0.08, "b": 0.05}, {"b": 0.05, "a": 0.08}):
        assert headroom.smallest(margins) == ("b", 0.05)
    assert headroom.smallest({"a": 0.08, "b": 0.05}, {"a"}) == ("a", 0.08)
    assert headroom.smallest({"x.m1/x.m2": 0.02, "b": 0.05}, {"x.m2"}) == ("x.m1/x.m2", 0.02)


def test_smallest_fails_on_an_empty_group_or_a_nan():
    with pytest.raises(measure.MeasureError):
        headroom.smallest({"a": 0.08}, {"b"})
    with pytest.raises(measure.MeasureError):
        headroom.smallest({"a": float("nan"), "b": 0.05})


def test_margins_take_the_trough_of_the_last_periods():
    time = np.linspace(0, 3e-6, 12001)
    # a deep dip while the run settles, which the last ten periods leave out
    swing = 0.1 + 0.03 * np.sin(2 * np.pi * 10e6 * time) - 0.2 * np.exp(-time / 0.2e-6)
    steady = np.full_like(time, 0.2)
    margins = headroom.margins_from(time, [swing, steady, swing - 0.01], ["m1", "m2", "m1"])
    assert margins["m1"] == pytest.approx(0.06, abs=1e-3)
    assert margins["m2"] == pytest.approx(0.2)


def test_margins_need_ten_periods():
    time = np.linspace(0, 0.5e-6, 101)
    with pytest.raises(measure.MeasureError):
        headroom.margins_from(time, [np.zeros_like(time)], ["m1"])
