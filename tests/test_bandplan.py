import pytest

from model import bandplan


def test_guard_read_from_logic(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("module m #(\n  parameter int G_PERMILLE     = 65,  // guard\n) ();\nendmodule\n")
    assert bandplan.drift_guard(source) == pytest.approx(0.065)
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(ValueError):
        bandplan.drift_guard(source)


def test_searched_band_and_margin():
    # Bands 0 to 3 fall by 10% a band; spans of 1.5.
    tops = {band: 1000 * 0.9 ** band for band in range(4)}
    bottoms = {band: top / 1.5 for band, top in tops.items()}
    guard = 0.05
    # 700/750: threshold 803.75, so band 2 (810) is the slowest that reaches; its bottom 540 against 648.75.
    margins = bandplan.search_margins(tops, bottoms, guard, pairs=[(700, 750)])
    band, margin = margins[(700, 750)]
    assert band == 2
    assert margin == pytest.approx(700 * 0.95 - 16.25 - 540)


def test_no_band_reaches():
    tops = {0: 500.0, 1: 450.0}
    bottoms = {0: 300.0, 1: 280.0}
    band, margin = bandplan.search_margins(tops, bottoms, 0.08, pairs=[(750, 800)])[(750, 800)]
    assert band is None
    assert margin == pytest.approx(500 - (800 * 1.08 + 16.25))
