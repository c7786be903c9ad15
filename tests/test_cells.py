"""Netlist rules for the hand-written cells."""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
HAND_WRITTEN = ["vs_input", "vs_vdta", "vs_cmfb", "vs_cmfbz", "vs_core", "vs_buffer", "vs_bias", "vari_slope", "vs_ring"]
OUTER, INNER = 0.34, 0.38


def number(text):
    scale = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}
    match = re.fullmatch(r"([0-9.]+)([a-z]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def junctions(width, fingers):
    """Source and drain area and perimeter, in um and um2, for the kit's finger layout."""
    finger = width / fingers
    strips = fingers + 1

    def side(indices):
        area = perimeter = 0.0
        for index in indices:
            length = OUTER if index in (0, strips - 1) else INNER
            area += finger * length
            perimeter += 2 * (finger + length)
        return area, perimeter

    return side(range(0, strips, 2)), side(range(1, strips, 2))


def devices(cell):
    lines = (CELLS / f"{cell}.spice").read_text().splitlines()
    for line in lines:
        body = line.split(";")[0].split()
        if body and body[0].upper().startswith("X"):
            yield body


def mos(cell):
    for body in devices(cell):
        words = [word for word in body if "=" not in word]
        if words[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            yield body[0], dict(word.split("=") for word in body if "=" in word)


@pytest.mark.parametrize("cell", HAND_WRITTEN)
def test_every_mos_has_its_junctions(cell):
    for name, values in mos(cell):
        assert {"w", "l", "ng", "as", "ad", "ps", "pd"} <= values.keys(), f"{cell} {name}"
        width = number(values["w"]) * 1e6
        (source_area, source_perimeter), (drain_area, drain_perimeter) = junctions(width, int(values["ng"]))
        assert number(values["as"]) * 1e12 == pytest.approx(source_area, rel=2e-3), f"{cell} {name} as"
        assert number(values["ad"]) * 1e12 == pytest.approx(drain_area, rel=2e-3), f"{cell} {name} ad"
        assert number(values["ps"]) * 1e6 == pytest.approx(source_perimeter, rel=2e-3), f"{cell} {name} ps"
        assert number(values["pd"]) * 1e6 == pytest.approx(drain_perimeter, rel=2e-3), f"{cell} {name} pd"


@pytest.mark.parametrize("cell", HAND_WRITTEN)
def test_no_multiplier_and_no_ideal_parts(cell):
    for body in devices(cell):
        assert not any(word.lower().startswith("m=") for word in body), f"{cell} {body[0]} carries m="
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        first = line.split(";")[0].strip()[:1].upper()
        assert first not in "VIEFGHBS" or first == "", f"{cell}: {line}"


def test_junction_rule_known_answer():
    (source_area, source_perimeter), (drain_area, drain_perimeter) = junctions(8.0, 2)
    assert (source_area, drain_area) == pytest.approx((2.72, 1.52))
    assert (source_perimeter, drain_perimeter) == pytest.approx((17.36, 8.76))


def bench_devices(bench):
    for line in (CELLS.parent / "benches" / bench).read_text().splitlines():
        body = line.split(";")[0].split()
        if body and body[0].upper().startswith("X"):
            yield body


def test_core_bench_bias_matches_vs_bias():
    bias = {body[0]: body[1:] for body in devices("vs_bias")}
    bench = {body[0]: body[1:] for body in bench_devices("corecmfb.sp")}
    for name in ("XMNB", "XMNV", "XRD1", "XRD2", "XRD3", "XCRO", "XCRZ"):
        sizes = lambda words: [word for word in words if "=" in word]
        assert sizes(bench[name]) == sizes(bias[name]), name


def sizes(path, names):
    found = {}
    for line in Path(path).read_text().splitlines():
        body = line.split(";")[0].split()
        if body and body[0] in names:
            found[body[0]] = (body[-1] if "=" not in body[-1] else [w for w in body if "=" not in w][-1],
                              {word.split("=")[0]: word.split("=")[1] for word in body if "=" in word})
    return found


def test_the_reach_switch_bench_copies_the_core():
    names = ("XSAP", "XSBP", "XRAP", "XRBP", "XRZP")
    bench = sizes(CELLS.parent / "benches" / "reachswitch.sp", names)
    core = sizes(CELLS / "vs_core.spice", names)
    assert set(bench) == set(names)
    for name in names:
        assert bench[name] == core[name], name
