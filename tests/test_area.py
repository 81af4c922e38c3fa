import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("area", ROOT / "doc" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)
CELLS = ROOT / "tests" / "cases" / "area" / "cells.spice"


def test_totals_follow_parameters_and_multipliers():
    sums = area.totals(area.parse([CELLS]), "top")
    footprint = (2 + area.MOS_SPACE) * (0.15 + area.MOS_CONTACTS) + (3 + area.MOS_SPACE) * (0.15 + area.MOS_CONTACTS)
    assert sums["mos"] == pytest.approx(2 * footprint)
    assert sums["cap"] == pytest.approx(200)
    assert sums["res"] == pytest.approx(20)


def test_defaults_apply_without_instance_parameters():
    sums = area.totals(area.parse([CELLS]), "unit")
    assert sums["mos"] == pytest.approx((1 + area.MOS_SPACE + 2 + area.MOS_SPACE) * (0.15 + area.MOS_CONTACTS))


def test_missing_cell_fails():
    with pytest.raises(KeyError):
        area.totals(area.parse([CELLS]), "nokit_cell")
