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


# GROUPS AND TONES

def test_cmfb_and_z_stack_devices_count_only_for_their_own_group():
    margins = {"xcmfbo.xm3/xcmfbo.xm4": -0.006, "xcmfbz.xmt1": 0.16, "xvdta.xmstn": 0.053,
               "xvdta.xmlon": 0.004, "xvdta.xmcco": -0.26}
    assert headroom.smallest(margins, headroom.Z_STACK) == ("xvdta.xmstn", 0.053)
    assert headroom.smallest(margins, headroom.CMFB) == ("xcmfbo.xm3/xcmfbo.xm4", -0.006)
    assert headroom.member("xcmfbz.xmd2", headroom.CMFB)
    assert not headroom.member("xcmfbz.xmd2", headroom.Z_STACK)
    assert not headroom.member("xvdta.xmczt", headroom.CMFB)
    assert not headroom.member("xvdta.xmcco", headroom.CMFB | headroom.Z_STACK)
    assert not headroom.member("xcmfbo2.xm1", headroom.CMFB)


def test_least_over_tones_picks_the_lower_in_either_order():
    high = {"xvdta.xmlzp": 0.058, "xcmfbo.xmt1": 0.08}
    low = {"xvdta.xmlzp": 0.035, "xcmfbo.xmt1": 0.09}
    assert headroom.least({1e6: high, 300e3: low}, headroom.Z_STACK) == (300e3, "xvdta.xmlzp", 0.035)
    assert headroom.least({1e6: low, 300e3: high}, headroom.Z_STACK) == (1e6, "xvdta.xmlzp", 0.035)
    assert headroom.least({1e6: high, 300e3: low}, headroom.CMFB) == (1e6, "xcmfbo.xmt1", 0.08)
    assert headroom.least({1e6: low, 300e3: high}, headroom.CMFB) == (300e3, "xcmfbo.xmt1", 0.08)
    with pytest.raises(measure.MeasureError):
        headroom.least({}, headroom.CMFB)


def write_run(folder, name, time, traces):
    rows = [" ".join(f"{t:.12e} {value:.12e}" for value in values) for t, values in zip(time, zip(*traces))]
    (folder / f"margins_{name}.txt").write_text("\n".join(rows) + "\n")


def test_a_low_tone_reads_its_own_periods(tmp_path):
    hz = 300e3
    name, settling, periods, _ = headroom.TONES[hz]
    time = np.linspace(0, settling + periods / hz, 4001)
    # a sine of 30 mV about 100 mV with a decaying offset that the settling leaves out
    swing = 0.1 + 0.03 * np.sin(2 * np.pi * hz * time) - 0.05 * np.exp(-time / 3.9e-6)
    write_run(tmp_path, name, time, [swing, swing + 0.02])
    margins = headroom.tone_margins(tmp_path, hz, ["a", "b"])
    assert margins["a"] == pytest.approx(0.07, abs=2e-4)
    assert margins["b"] == pytest.approx(0.09, abs=2e-4)


def test_a_missing_or_short_tone_fails(tmp_path):
    hz = 1e6
    name, _, periods, _ = headroom.TONES[hz]
    with pytest.raises(measure.MeasureError):
        headroom.tone_margins(tmp_path, hz, ["a"])
    time = np.linspace(0, 0.9 * periods / hz, 200)
    write_run(tmp_path, name, time, [np.full_like(time, 0.1)])
    with pytest.raises(measure.MeasureError):
        headroom.tone_margins(tmp_path, hz, ["a"])


def test_tones_differ_in_their_device_lists():
    with pytest.raises(measure.MeasureError):
        headroom.table({1e6: {"a": 0.1, "b": 0.2}, 300e3: {"a": 0.1}})


def test_the_table_lists_every_device_lowest_first():
    text = headroom.table({10e6: {"a": 0.1, "b": 0.02}, 300e3: {"a": 0.01, "b": 0.05}})
    lines = text.splitlines()
    assert lines[0].split()[:4] == ["300", "kHz", "10", "MHz"]
    assert lines[1].split() == ["10.0", "100.0", "a"]
    assert lines[2].split() == ["50.0", "20.0", "b"]


DEVICES = [("xvdta.xmlzp", "pmos", "xvdta.xmlzp")]


@pytest.fixture
def env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vs_core a b\n.ends\n")
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.14", "reach": 0}


def tran(env, hz):
    line = next(line for line in headroom.deck(env, DEVICES, 15, hz).splitlines() if line.startswith("tran "))
    step, stop, start, largest = (float(field) for field in line.split()[1:])
    return step, stop, start, largest


def test_the_10mhz_run_is_unchanged(env):
    text = headroom.deck(env, DEVICES, 15, 10e6)
    assert "sin(0 {emf} 10meg)" in text and "ac lin 1 10meg 10meg" in text
    assert tran(env, 10e6) == pytest.approx((0.25e-9, 3e-6, 0, 0.5e-9))


@pytest.mark.parametrize("hz", [1e6, 300e3])
def test_a_low_tone_drives_and_runs_at_its_own_frequency(env, hz):
    name, settling, periods, steps = headroom.TONES[hz]
    text = headroom.deck(env, DEVICES, 15, hz)
    assert text.count(f"sin(0 {{emf}} {name})") == 2
    assert f"ac lin 1 {name} {name}" in text
    assert "let emf = 0.05/pins" in text                    # 100 mV a side for 200 mVppd
    step, stop, start, largest = tran(env, hz)
    assert stop == pytest.approx(settling + periods / hz, rel=1e-5)
    assert largest == pytest.approx(1 / hz / steps, rel=1e-5)
    assert step == pytest.approx(largest / 2, rel=1e-5)
    assert settling >= 4 * 3.9e-6
    assert steps >= 100
