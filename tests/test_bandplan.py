import pytest

from model import bandplan

G = 0.065
TOP_PAIR = (750, 800)


def falling_tops(first, ratio=1.14, bands=16):
    return {band: first / ratio ** band for band in range(bands)}


def test_guard_read_from_logic(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("module m #(\n  parameter int G_PERMILLE     = 65,  // guard\n) ();\nendmodule\n")
    assert bandplan.drift_guard(source) == pytest.approx(0.065)
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(ValueError):
        bandplan.drift_guard(source)


def test_limits_in_whole_counts():
    lim = bandplan.limits(TOP_PAIR, G)
    assert (lim.reach, lim.bottom, lim.coarse_pass, lim.coarse_fail) == (139, 109, 71, 68)
    assert lim.reach_mhz == pytest.approx(868.75)
    assert lim.bottom_mhz == pytest.approx(681.25)
    low = bandplan.limits((400, 450), G)
    assert (low.reach, low.bottom) == (80, 57)
    assert bandplan.limits(TOP_PAIR, G, window=32).reach == 277
    with pytest.raises(ValueError):
        bandplan.limits((420, 470), G)


def test_count_and_tap_phase():
    assert bandplan.count(868.75, 16, 0.0) == 139
    assert bandplan.count(868.0, 16, 0.0) == 138
    assert bandplan.count(868.0, 16, 0.9) == 139
    assert bandplan.count(870.0, 8, 0.0) == 69
    with pytest.raises(ValueError):
        bandplan.count(800.0, 16, 1.0)


def test_old_thresholds_take_a_band_the_search_does_not():
    # Band 3 tops at 899 MHz and band 4 at 840: 840 passes the unguarded 816.25 MHz that the lock
    # bench once used, and 868.5 would pass the guarded 868.25 in MHz, but neither reaches 139 counts.
    tops = falling_tops(1300)
    tops[3], tops[4] = 899.4, 840.0
    assert bandplan.searched_band(tops, TOP_PAIR, G) == 3
    tops[4] = 868.5
    assert bandplan.searched_band(tops, TOP_PAIR, G) == 3
    tops[4] = 868.75
    assert bandplan.searched_band(tops, TOP_PAIR, G) == 4


def test_coarse_count_near_the_reach_is_counted_again():
    # Band 8 tops at 870 MHz: 69 or 70 coarse counts, which neither pass nor fail, then 139 fine.
    tops = {band: 870.0 * 1.14 ** (8 - band) for band in range(16)}
    for step in range(16):
        phase = step / 16
        result = bandplan.search(tops, TOP_PAIR, G, top_phase=phase)
        assert result.band == 8, phase
        assert (8, 16, result.counts[1][2]) == result.counts[1]
    assert bandplan.search(tops, TOP_PAIR, G).visited == [8, 8, 12, 10, 9]


def test_band_zero_counted_at_the_fine_window():
    tops = {band: 870.0 / 1.14 ** band for band in range(16)}
    for step in range(16):
        result = bandplan.search(tops, TOP_PAIR, G, top_phase=step / 16)
        assert result.band == 0
        assert result.counts[-1] == (0, 16, result.counts[-1][2])
    tops[0] = 860.0
    assert bandplan.search(tops, TOP_PAIR, G).reason == "no_top"


def test_bottom_check_at_the_worst_phase():
    tops = falling_tops(1300)
    band = bandplan.searched_band(tops, TOP_PAIR, G)
    bottoms = {band: 681.0}
    assert bandplan.search(tops, TOP_PAIR, G, bottoms=bottoms).found
    bottoms = {band: 684.0}   # 109 or 110 counts: passes at some phases only
    result = bandplan.search(tops, TOP_PAIR, G, bottoms=bottoms)
    assert (result.found, result.reason, result.bottom_count) == (False, "bottom", 110)
    assert bandplan.search(tops, TOP_PAIR, G, bottoms=bottoms, bottom_phase=0.0).found


def test_dead_ring_and_lazy_tops():
    assert bandplan.search({8: 0.0}, TOP_PAIR, G).reason == "dead"
    read = []

    class Measured(dict):
        def __getitem__(self, band):
            read.append(band)
            return 1300 / 1.14 ** band

    bandplan.search(Measured(), TOP_PAIR, G)
    assert read[0] == 8 and len(set(read)) <= 5
    with pytest.raises(KeyError):
        bandplan.search({8: 900.0}, TOP_PAIR, G)


def test_search_margins_in_counts():
    tops = falling_tops(1300)
    bottoms = {band: top / 1.6 for band, top in tops.items()}
    margins = bandplan.search_margins(tops, bottoms, G, pairs=[TOP_PAIR])
    band, margin = margins[TOP_PAIR]
    assert band == bandplan.searched_band(tops, TOP_PAIR, G)
    assert margin == pytest.approx(681.25 - bottoms[band])


def test_no_band_reaches():
    tops = {band: 500.0 - band for band in range(16)}
    bottoms = {0: 300.0}
    band, margin = bandplan.search_margins(tops, bottoms, G, pairs=[TOP_PAIR])[TOP_PAIR]
    assert band is None
    assert margin == pytest.approx(500 - 868.75)
