import pytest

from varislope import wires

TOP = """.subckt vari_slope inp inn outp outn vdd vss
XIN inp inn op on vss vs_input
XBUF op on outp outn vdd vss vs_buffer
XROUTES op on outp outn vss vari_slope_routes
.ends vari_slope
"""

MACRO_SCHEMATIC = """.subckt vari_slope_routes op on outp outn vss
.ends vari_slope_routes
"""

INPUT = """* vs_input, extracted
.subckt vs_input inp inn outp outn vss
C0 outp vss 10f
C1 outn vss 10e-15
C2 outp outn 1f
C3 sp vss 5f
.ends
"""

BUFFER = """.subckt vs_buffer inp inn outp outn vdd vss
C0 inp vss 4f
C1 inn vss 4f
C2 outp vss 3f
.ends
"""


def macro(op_ground=25.0, on_ground=21.0, op_on=2.5, extra=""):
    return f"""* vari_slope, extracted
.subckt vari_slope inp inn outp outn vdd vss
C0 op vss {op_ground}f
C1 vss on {on_ground}f
C2 on op {op_on}f
C3 xin_sp vss 5f
C4 op xin_sp 0.7f
C5 outp vss 3.4f
{extra}.ends
"""


def build(tmp_path, macro_text):
    (tmp_path / "vari_slope.spice").write_text(TOP)
    (tmp_path / "vari_slope_macro.spice").write_text(MACRO_SCHEMATIC)
    (tmp_path / "macro.spice").write_text(macro_text)
    (tmp_path / "vs_input.spice").write_text(INPUT)
    (tmp_path / "vs_buffer.spice").write_text(BUFFER)
    leaves = {"vs_input": tmp_path / "vs_input.spice", "vs_buffer": tmp_path / "vs_buffer.spice"}
    out = tmp_path / "routes.spice"
    result = wires.write(tmp_path / "macro.spice", leaves, tmp_path / "vari_slope.spice", "a test run", out)
    return result, out.read_text()


def test_known_route_loads(tmp_path):
    (ground, coupled), text = build(tmp_path, macro())
    # op: 25 fF less the input's 10 and the buffer's 4, plus its coupling to the input's inner net
    assert ground["op"] == pytest.approx(11.7e-15)
    assert ground["on"] == pytest.approx(7e-15)
    assert ground["outp"] == pytest.approx(0.4e-15)
    assert coupled[("on", "op")] == pytest.approx(1.5e-15)
    assert "C1 on vss 7.00f" in text
    assert "from a test run" in text


def test_unequal_sides_keep_their_own_values(tmp_path):
    (first, _), _ = build(tmp_path, macro(op_ground=30.0, on_ground=20.0))
    (second, _), _ = build(tmp_path, macro(op_ground=20.0, on_ground=30.0))
    assert first["op"] - first["on"] == pytest.approx(second["on"] - second["op"])
    assert first["op"] > first["on"]


def test_negative_share_is_held_at_zero_and_said(tmp_path):
    (ground, _), text = build(tmp_path, macro(on_ground=12.0))
    assert ground["on"] == pytest.approx(-2e-15)
    assert " on vss " not in text
    assert "Negative shares held at zero: on-vss -2.00f" in text


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(wires.WireError):
        build(tmp_path, macro(extra="C9 op vss lots\n"))


def test_block_missing_from_top_fails(tmp_path):
    (tmp_path / "vari_slope.spice").write_text(TOP.replace("XBUF op on outp outn vdd vss vs_buffer\n", ""))
    (tmp_path / "vari_slope_macro.spice").write_text(MACRO_SCHEMATIC)
    (tmp_path / "macro.spice").write_text(macro())
    (tmp_path / "vs_input.spice").write_text(INPUT)
    (tmp_path / "vs_buffer.spice").write_text(BUFFER)
    leaves = {"vs_input": tmp_path / "vs_input.spice", "vs_buffer": tmp_path / "vs_buffer.spice"}
    with pytest.raises(wires.WireError):
        wires.write(tmp_path / "macro.spice", leaves, tmp_path / "vari_slope.spice", "run", tmp_path / "o")


def test_missing_macro_netlist_fails(tmp_path):
    build(tmp_path, macro())
    assert wires.main(["--macro", str(tmp_path / "absent.spice"), "--leaf", f"vs_input={tmp_path / 'vs_input.spice'}",
                       "--top", str(tmp_path / "vari_slope.spice"), "--run", "r", "--out", str(tmp_path / "o")]) == 1


def test_values_with_suffixes():
    assert wires.number("1.5f") == pytest.approx(1.5e-15)
    assert wires.number("2e-15") == pytest.approx(2e-15)
    assert wires.number("3p") == pytest.approx(3e-12)
    with pytest.raises(wires.WireError):
        wires.number("f1")


def test_tiny_negative_share_is_not_reported(tmp_path):
    (ground, _), text = build(tmp_path, macro(on_ground=13.99))
    assert ground["on"] == pytest.approx(-0.01e-15)
    assert "Negative" not in text
    assert " on vss " not in text
