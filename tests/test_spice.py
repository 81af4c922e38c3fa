import numpy as np
import pytest

from model import measure, spice

DIVIDER = """* divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_run_returns_log_and_cpu(tmp_path):
    result = spice.run(DIVIDER, tmp_path, "divider")
    assert "v(b) = 1.200000e+00" in result.log
    assert result.cpu_s >= 0
    assert (tmp_path / "divider.log").read_text() == result.log


def test_run_many_keeps_each_run(tmp_path):
    decks = [("low", DIVIDER), ("high", DIVIDER.replace("R2 b 0 2k", "R2 b 0 8k"))]
    runs = spice.run_many(decks, tmp_path, jobs=2)
    assert "v(b) = 1.200000e+00" in runs["low"].log
    assert "v(b) = 1.600000e+00" in runs["high"].log


def test_failed_run_raises(tmp_path):
    stalled = DIVIDER.replace("op", "tran 1n 1u\nprint v(b)").replace("R2 b 0 2k", "R2 b 0 2k\nBx b 0 v=1/0")
    with pytest.raises(spice.SimulationError):
        spice.run(stalled + "\n.garbage\n", tmp_path, "bad")
    with pytest.raises(spice.SimulationError):
        spice.run_many([("bad", "* no end\nR1 a\n")], tmp_path)


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        spice.table(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError, match="non-numeric"):
        spice.table(tmp_path / "bad.txt")


def test_mean_frequency():
    edges = np.arange(11) * 1.25e-9 + 3e-9
    assert measure.mean_frequency(edges) == pytest.approx(800e6, rel=1e-12)
    assert measure.mean_frequency(edges[::2]) == pytest.approx(400e6, rel=1e-12)
    with pytest.raises(ValueError):
        measure.mean_frequency([1e-9])
