import sys
from pathlib import Path

import numpy as np
import pytest

from model import bandplan
from model.spice import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

VDD = 1.8
GUARD = 0.065


def ring_wave(t, mhz):
    """p3 and n3 of a ring whose frequency (MHz) follows mhz at each time point."""
    phase = 2 * np.pi * np.cumsum(np.gradient(t) * np.asarray(mhz) * 1e6)
    return 0.6 + 0.5 * np.sin(phase), 0.6 - 0.5 * np.sin(phase)


def write_sweep(path, t, mhz):
    p3, n3 = ring_wave(t, mhz)
    np.savetxt(path, np.column_stack([t, p3, n3]), header="time v(p3) v(n3)", comments="")
    return path


# WINDOWS

def test_window_frequency_of_a_steady_ring():
    t = np.arange(0, 20e-9, 2e-12)
    p3, n3 = ring_wave(t, np.full_like(t, 700.0))
    mhz, change = vco.window_frequency(t, p3 - n3, 5e-9, 15e-9)
    assert mhz == pytest.approx(700.0, rel=1e-4)
    assert change < 1e-4


def test_window_frequency_sees_a_drifting_ring():
    t = np.arange(0, 20e-9, 2e-12)
    p3, n3 = ring_wave(t, 700.0 * (1 + 0.01 * t / 20e-9))
    _, change = vco.window_frequency(t, p3 - n3, 5e-9, 15e-9)
    assert change > vco.STEADY


def test_window_frequency_short_and_flat():
    t = np.arange(0, 20e-9, 2e-12)
    p3, n3 = ring_wave(t, np.full_like(t, 300.0))
    mhz, change = vco.window_frequency(t, p3 - n3, 5e-9, 11e-9)  # 1.8 periods
    assert mhz == pytest.approx(300.0, rel=1e-3)
    assert change is None
    assert vco.window_frequency(t, 0 * t, 5e-9, 15e-9) == (None, None)


# DECKS

def test_schedule_repeats_the_first_band():
    segments = vco.schedule([3, 1, 2], 0.47, {2: 250.0})
    assert [s.band for s in segments] == [1, 2, 3, 1]
    assert {s.fraction for s in segments} == {0.47}
    assert segments[0].start_ns == pytest.approx(vco.START_NS)
    assert segments[1].start_ns - segments[0].stop_ns == pytest.approx(vco.BAND_SETTLE_NS)
    assert segments[1].stop_ns - segments[1].start_ns == pytest.approx(vco.WINDOW_PERIODS * 1e3 / 250.0)
    guess = vco.guess_mhz(3, 0.47)
    assert segments[2].stop_ns - segments[2].start_ns == pytest.approx(max(vco.WINDOW_NS, vco.WINDOW_PERIODS * 1e3 / guess))
    assert [s.band for s in vco.schedule([5], 0.28)] == [5]
    retry = vco.schedule([1, 2], 0.47, retry=True)
    assert retry[0].start_ns == pytest.approx(vco.RETRY_FACTOR * vco.START_NS)


def test_guess_lies_below_the_measured_bands():
    # ss at -40 C, the slowest points measured on the extracted ring
    for band, fraction, mhz in [(0, 0.28, 657.0), (4, 0.28, 398.0), (15, 0.28, 187.0), (0, 0.67, 1028.0)]:
        assert vco.guess_mhz(band, fraction) < mhz


def test_sources_step_the_band_bits():
    segments = vco.schedule([4, 5, 6], 0.28)
    text = vco.sources(segments, VDD)
    assert f"Vvc vc_src 0 {0.28 * VDD:.5f}" in text
    bit0 = next(line for line in text.splitlines() if line.startswith("Vb0 "))
    values = [float(v) for v in bit0.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert values[0] == 0 and VDD in values  # band 4 has bit 0 low, band 5 high
    with pytest.raises(ValueError):
        vco.sources(segments + [vco.Segment(4, 0.47, 100.0, 110.0)], VDD)


def test_check_temperature():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    vco.check_temperature("deck", log, 125)
    with pytest.raises(SimulationError):
        vco.check_temperature("deck", log, -40)
    with pytest.raises(SimulationError):
        vco.check_temperature("deck", "no analysis\n", 27)


# SWEEPS

def sweep_file(tmp_path, segments, mhz_of, end_shift=0.0):
    t = np.arange(0, segments[-1].stop_ns * 1e-9, 5e-12)
    mhz = np.full_like(t, mhz_of[segments[0].band])
    for index, segment in enumerate(segments):
        begin = 0.0 if index == 0 else segments[index - 1].stop_ns * 1e-9
        last = index == len(segments) - 1 and index > 0
        mhz[t >= begin] = mhz_of[segment.band] * (1 + (end_shift if last else 0.0))
    return write_sweep(tmp_path / "sweep.dat", t, mhz)


def test_read_sweep(tmp_path):
    segments = vco.schedule([0, 1, 2], 0.67, {0: 900.0, 1: 800.0, 2: 700.0})
    truth = {0: 900.0, 1: 800.0, 2: 700.0}
    found, faults, moved = vco.read_sweep(sweep_file(tmp_path, segments, truth), segments)
    assert faults == []
    assert found == pytest.approx(truth, rel=2e-4)
    assert abs(moved) < 2e-4


def test_read_sweep_first_band_moved(tmp_path):
    segments = vco.schedule([0, 1], 0.67, {0: 900.0, 1: 800.0})
    _, faults, moved = vco.read_sweep(sweep_file(tmp_path, segments, {0: 900.0, 1: 800.0}, end_shift=-0.01), segments)
    assert faults == ["band 0 moved by -1.00%"]
    assert moved == pytest.approx(-0.01, abs=2e-4)


def test_read_sweep_short_window_and_missing_file(tmp_path):
    segments = vco.schedule([0, 1], 0.28, {0: 900.0, 1: 800.0})
    _, faults, _ = vco.read_sweep(sweep_file(tmp_path, segments, {0: 900.0, 1: 200.0}), segments)
    assert "band 1 short window" in faults
    with pytest.raises(SimulationError):
        vco.read_sweep(tmp_path / "missing.dat", segments)


# BAND PLAN IN WHOLE COUNTS

def bank(top_0=1100.0, span=1.6):
    tops = {band: top_0 / (1 + 0.16 * band) for band in vco.BANDS}
    return tops, {band: top / span for band, top in tops.items()}


def test_search_margin_from_the_bottom_limit_in_counts():
    # A 750/800 band with its bottom at 684 MHz passes the plan's 685 MHz threshold but reads one count
    # over the limit of 109 (681.25 MHz) at the worst tap phase.
    tops, bottoms = bank()
    band = bandplan.searched_band(tops, (750, 800), GUARD)
    bottoms[band] = 684.0
    figures = vco.search_figures(tops, bottoms, GUARD)
    assert bandplan.bottom_threshold(750, GUARD) - 684.0 > 0
    assert figures["search_band_750_800"] == band
    assert figures["search_margin_750_800_mhz"] == pytest.approx(109 * 6.25 - 684.0)
    assert figures["search_margin_mhz"] <= 109 * 6.25 - 684.0


def test_drift_figures():
    cold_tops, cold_bottoms = bank(1100.0)
    hot_tops, hot_bottoms = bank(1100.0 * 1.04)
    tops = {vco.COLD_C: cold_tops, vco.HOT_C: hot_tops}
    bottoms = {vco.COLD_C: cold_bottoms, vco.HOT_C: hot_bottoms}
    figures = vco.drift_figures(tops, bottoms, GUARD)
    assert figures["drift_pct"] == pytest.approx(4.0, rel=1e-9)
    assert figures["drift_low_pct"] == pytest.approx(4.0, rel=1e-9)
    reach = bandplan.limits((750, 800), GUARD).reach_mhz
    assert reach == pytest.approx(868.75)
    assert figures["guard_high_margin_mhz"] == pytest.approx(1100.0 - reach)
    bottom = bandplan.limits((400, 450), GUARD).bottom_mhz
    assert figures["guard_low_margin_mhz"] == pytest.approx(bottom - hot_bottoms[15])
    cold = vco.search_figures(cold_tops, cold_bottoms, GUARD)["search_margin_mhz"]
    hot = vco.search_figures(hot_tops, hot_bottoms, GUARD)["search_margin_mhz"]
    assert figures["search_margin_temp_mhz"] == pytest.approx(min(cold, hot))


class Curves(vco.Frequencies):
    """Frequencies from a straight line per band and temperature, in place of simulation."""

    def __init__(self, slope=1.0):
        super().__init__(None, VDD)
        self.slope = slope
        self.asked = []

    def measure(self, wanted, window_mhz=None, quiet=False):
        for temp, band, fraction in wanted:
            self.asked.append((temp, band, fraction))
            top = 1100.0 / (1 + 0.16 * band) * (1.04 if temp == vco.HOT_C else 1.0)
            self.mhz[(temp, band, fraction)] = top * (1 - self.slope * (0.67 - fraction))


def test_hold_fractions_solve_on_the_curve():
    table = Curves()
    band = 3
    top_hot = 1100.0 / 1.48 * 1.04
    cases = {"800_cold_hot": (vco.HOT_C, band, 800.0)}
    fraction, check = vco.hold_fractions(table, cases)["800_cold_hot"]
    assert fraction == pytest.approx(0.67 - (1 - 800.0 / top_hot), abs=1e-4)
    assert check == pytest.approx(800.0, rel=1e-3)
    assert (vco.HOT_C, band, 0.47) in table.asked


def test_hold_fractions_out_of_reach():
    table = Curves()
    cases = {"800_cold_hot": (vco.HOT_C, 15, 800.0)}
    assert vco.hold_fractions(table, cases)["800_cold_hot"] == (None, None)
    assert (vco.HOT_C, 15, 1.0) in table.asked
