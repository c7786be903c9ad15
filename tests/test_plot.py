import numpy as np

from varislope import measure, plot


def write_shelf(path, flat=0.5):
    frequency = np.logspace(5, 9, 161)
    gain = flat * 10 ** (measure.shelf_db(frequency) / 20)
    rows = (f"{f:.9e} {g:.9e} 0.0" for f, g in zip(frequency, gain))
    path.write_text("\n".join(rows) + "\n")


def test_shelf_trace_gives_a_png(tmp_path, capsys):
    write_shelf(tmp_path / "gain.txt")
    out = tmp_path / "gain.png"
    assert plot.main([str(tmp_path / "gain.txt"), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "wrote" in capsys.readouterr().out


def test_garbled_trace_writes_nothing(tmp_path):
    (tmp_path / "gain.txt").write_text("1e6 0.5\n2e6 0.5 0.0\n")
    out = tmp_path / "gain.png"
    assert plot.main([str(tmp_path / "gain.txt"), "--out", str(out)]) == 1
    assert not out.exists()
