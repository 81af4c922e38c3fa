import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_reads_plain_lines_only():
    text = ("v_lo                =  4.745133e-01 from=  5.6e-07 to=  5.9e-07\n"
            "t_lo                =  3.408605e-07\n"
            "pfd_window_ns = 6.850\n"
            "# lead100p: offset +0.100 ns\n"
            "cp_ramp leakage at the corner temperature 0.0007 nA\n"
            "pfd_power_mw = -1.5e-3\n")
    assert crossings.figures(text) == [("t_lo", 3.408605e-07), ("pfd_window_ns", 6.85), ("pfd_power_mw", -1.5e-3)]


def test_load_groups_values_and_figures():
    report, values, printed = crossings.load(CASE / "run")
    assert report["verdict"] == "FAIL"
    assert values["pfd_window_min"]["hot"] == [3.85, 3.95]
    assert printed["pfd"]["cold"][0] == ("pfd_window_ns", 6.85)
    assert ("filter_preset_ns", 41.9) in printed["filter"]["hot"]


def test_write_marks_the_failing_corner(tmp_path):
    out = tmp_path / "crossings.md"
    crossings.write(CASE / "run", out, CASE / "config.toml", CASE / "stamp.json")
    text = out.read_text()
    assert "| pfd_window_min | ≥ 4 ns | 6.75 | 3.85 | not met at hot |" in text
    assert "| filter_preset | ≤ 100 ns | 96.97 | 41.9 | met |" in text
    assert "| pfd_window_ns | 6.85 / 6.75 | 3.85 / 3.95 |" in text
    assert "### pfd_window_min" in text
    assert "commit 547beab" in text


def test_missing_report_fails(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    (tmp_path / "run" / "report.json").unlink()
    with pytest.raises(ValueError):
        crossings.load(tmp_path / "run")


def test_garbled_values_fail(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    shutil.copy(CASE / "values_garbled.csv", tmp_path / "run" / "spec" / "values.csv")
    with pytest.raises(ValueError):
        crossings.load(tmp_path / "run")


def test_samples_are_grouped_under_their_corner(tmp_path):
    out = tmp_path / "crossings.md"
    crossings.write(CASE / "run", out, CASE / "config.toml", CASE / "stamp.json")
    assert "| nonmono_mismatch | ≤ 0 count | 0 | no samples | met |" in out.read_text()
