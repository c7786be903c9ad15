import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "balance.py"

spec = importlib.util.spec_from_file_location("balance", SCRIPT)
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)

# zp: 10 + 2 + 5 + 3 = 20 fF, zn: 2 + 20 + 1 = 23 fF, the zp-zn capacitor on both
NETLIST = """\
* typed for the test
.subckt core zp zn vdd vss
X1 zp n1 vss rppd w=1u l=2u b=0
Cw0 zp vss 1e-14
Cw1 zp zn 2f
Cw2 vdd zp 5.0e-15
Cw3 zn vss 0.02p
C4 zp
+ n1 3e-15
Cw5 n1 vss 7e-15 ; n1 alone
Cw6 zn vdd 1e-15
.ends core
"""


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def test_known_sums(tmp_path):
    sums = balance.net_sums(write(tmp_path, NETLIST), ["zp", "zn"])
    assert sums["zp"] == pytest.approx(20e-15, rel=1e-12)
    assert sums["zn"] == pytest.approx(23e-15, rel=1e-12)


def test_mismatch_is_the_same_either_way():
    assert balance.mismatch_pct(20e-15, 23e-15) == pytest.approx(15.0)
    assert balance.mismatch_pct(23e-15, 20e-15) == pytest.approx(15.0)
    assert balance.mismatch_pct(50e-15, 50e-15) == 0


def test_command_prints_both_nets_in_either_order(tmp_path):
    path = write(tmp_path, NETLIST)
    forward = run_script(path, "zp", "zn")
    assert forward.returncode == 0, forward.stderr
    assert figures(forward.stdout) == pytest.approx({"zp_ff": 20.0, "zn_ff": 23.0, "mismatch_pct": 15.0})
    backward = run_script(path, "zn", "zp")
    assert backward.returncode == 0, backward.stderr
    assert figures(backward.stdout) == pytest.approx({"zn_ff": 23.0, "zp_ff": 20.0, "mismatch_pct": 15.0})


def test_command_fails_above_its_limit(tmp_path):
    path = write(tmp_path, NETLIST)
    assert run_script(path, "--max", "20").returncode == 0
    above = run_script(path, "--max", "2")
    assert above.returncode == 1
    assert "above" in above.stderr


@pytest.mark.parametrize("line", [
    "Cw7 zp vss",
    "Cw7 zp vss ten",
    "Cw7 zp vss 1e-15 2e-15",
    "Cw7 zp vss -1e-15",
])
def test_garbled_capacitor_fails(tmp_path, line):
    path = write(tmp_path, NETLIST.replace(".ends core", line + "\n.ends core"))
    with pytest.raises(balance.BalanceError):
        balance.net_sums(path, ["zp", "zn"])
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("balance: ")


def test_missing_net_fails(tmp_path):
    path = write(tmp_path, NETLIST)
    with pytest.raises(balance.BalanceError, match="zq"):
        balance.net_sums(path, ["zp", "zq"])
    result = run_script(path, "zp", "zq")
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="cannot read"):
        balance.net_sums(tmp_path / "none.spice", ["zp", "zn"])
    result = run_script(tmp_path / "none.spice")
    assert result.returncode == 1
    assert result.stdout == ""
