import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import (average_power, averaged_frequency, band_metrics, crossings, cycle_frequencies,
                           integrated_jitter, phase_offsets, read_wrdata, spread, worst)

CASES = Path(__file__).parent / "cases/measure"


# WAVEFORM FILES

def test_read_wrdata_ngspice_file():
    data = read_wrdata(CASES / "tran_ok.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert len(data["time"]) == 11
    assert data["time"][-1] == pytest.approx(10e-9)
    assert data["v(b)"][2] == pytest.approx(1.10413722)
    assert data["i(V1)"][6] == pytest.approx(7.58119744e-4)


def test_read_wrdata_drops_a_repeated_last_row():
    data = read_wrdata(CASES / "last_row_twice.txt")
    assert len(data["time"]) == 4
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["v(b)"][-1] == pytest.approx(1.54486342)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("text_value.txt", "non-numeric"),
    ("ragged.txt", "ragged"),
    ("nan_value.txt", "NaN"),
    ("time_backwards.txt", "time not increasing"),
    ("last_time_twice_changed.txt", "time not increasing"),
])
def test_read_wrdata_rejects_bad_files(name, reason):
    with pytest.raises(ValueError, match=f"{name}: {reason}"):
        read_wrdata(CASES / name)


# EDGES

def test_sine_crossings():
    f, phase = 123.4e6, 0.7
    t = np.linspace(0, 20 / f, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t + phase)
    first_rise = (1 - phase / (2 * np.pi)) / f
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    assert len(rises) == 20 and len(falls) == 20
    assert rises == pytest.approx(first_rise + np.arange(20) / f, abs=1e-5 / f)
    assert falls == pytest.approx(first_rise - 0.5 / f + np.arange(20) / f, abs=1e-5 / f)
    assert np.all(np.diff(crossings(t, v, 0.9, "both")) > 0)
    assert cycle_frequencies(rises) == pytest.approx(np.full(19, f), rel=1e-5)


def test_square_wave_duty():
    period, duty, edge = 10e-9, 0.3, 100e-12
    starts = np.arange(5) * period + 1e-9
    corners = np.sort(np.concatenate([starts, starts + edge, starts + duty * period, starts + duty * period + edge]))
    t = np.linspace(0, 5 * period + 1e-9, 20001)
    v = np.interp(t, np.concatenate(([0], corners)), np.concatenate(([0], np.tile([0, 1.8, 1.8, 0], 5))))
    rises, falls = crossings(t, v, 0.9, "rise"), crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx(starts + edge / 2, abs=1e-15)
    assert (falls - rises) / period == pytest.approx(np.full(5, duty), abs=1e-6)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_cycle_frequencies_needs_two_edges():
    with pytest.raises(ValueError):
        cycle_frequencies([1e-9])


def test_averaged_frequency_of_chirp():
    f0, slope = 400e6, 4e14  # 400 to 800 MHz in 1 us
    n = np.arange(int(f0 * 1e-6 + slope * 1e-12 / 2))
    out_edges = (np.sqrt(f0 ** 2 + 2 * slope * n) - f0) / slope
    ref_edges = 3.3e-9 + 20e-9 * np.arange(60)
    inside = ref_edges[ref_edges <= out_edges[-1]]
    exact = f0 + slope * (inside[:-1] + inside[1:]) / 2
    measured = averaged_frequency(out_edges, ref_edges)
    assert measured == pytest.approx(exact, rel=1e-4)
    assert measured[0] == pytest.approx(400e6 + 4e14 * 13.3e-9, rel=1e-4)


def test_averaged_frequency_needs_a_reference_cycle():
    with pytest.raises(ValueError):
        averaged_frequency(np.arange(10) * 2e-9, [1e-9, 30e-9])


def test_phase_offsets_sign():
    ref = 1e-9 + 20e-9 * np.arange(10)
    assert phase_offsets(ref, ref + 1.5e-9) == pytest.approx(np.full(10, 1.5e-9), rel=1e-9, abs=0)
    assert phase_offsets(ref, ref - 0.7e-9) == pytest.approx(np.full(10, -0.7e-9), rel=1e-9, abs=0)
    assert phase_offsets(ref, ref[3:] + 2e-9) == pytest.approx(np.full(7, 2e-9), rel=1e-9, abs=0)


def test_phase_offsets_without_pairs():
    with pytest.raises(ValueError):
        phase_offsets([0, 20e-9, 40e-9], [])
    with pytest.raises(ValueError):
        phase_offsets([0, 2, 4], [1, 3])  # every feedback edge half a period away


def test_spread():
    values = [3, 9, 4, 7, 5]
    assert spread(values) == 6
    assert spread(values, last=3) == 3
    assert spread(values, last=2) == 2
    with pytest.raises(ValueError):
        spread(values, last=6)
    with pytest.raises(ValueError):
        spread([1.0])


# POWER

def test_average_power_of_pulsed_supply():
    period = 10e-9
    t = np.linspace(0, 10 * period, 100001)
    phase = (t % period) / period
    i = np.interp(phase, [0, 0.01, 0.5, 0.51, 1], [0, -2e-3, -2e-3, 0, 0])  # 50 % duty between midpoints
    assert average_power(t, i, 1.8, 0, 10 * period) == pytest.approx(1.8e-3, rel=1e-6)
    assert average_power(t, i, 1.8, 2.53e-9, 4.17e-9) == pytest.approx(3.6e-3, rel=1e-9)
    assert average_power(t, -i, 1.8, 5.2e-9, 9.9e-9) == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError):
        average_power(t, i, 1.8, 0, 200e-9)


# PHASE NOISE

F = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


@pytest.mark.parametrize("db_per_decade", [0, -10, -20, -30])
def test_integrated_jitter_power_laws(db_per_decade):
    level = -100 + db_per_decade * np.log10(F / 1e4)
    f_lo, f_hi, carrier = 1e4, 25e6, 800e6
    s0, a = 1e-10, db_per_decade / 10
    area = s0 * f_lo * math.log(f_hi / f_lo) if a == -1 else \
        s0 * f_lo / (a + 1) * ((f_hi / f_lo) ** (a + 1) - 1)
    expected = math.sqrt(2 * area) / (2 * math.pi * carrier)
    assert integrated_jitter(F, level, carrier, f_lo, f_hi) == pytest.approx(expected, rel=1e-9, abs=0)


def test_integrated_jitter_flat_closed_form():
    jitter = integrated_jitter(F, np.full(6, -100.0), 800e6, 1e4, 25e6)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6), rel=1e-12, abs=0)
    assert jitter == pytest.approx(14.065e-12, rel=1e-4, abs=0)


def test_integrated_jitter_outside_data():
    with pytest.raises(ValueError):
        integrated_jitter(F, np.full(6, -100.0), 800e6, 1e2, 25e6)


# SELECTION

def test_worst():
    assert worst([3, 1, 2]) == 1
    assert worst([1, 3, 2], high=True) == 3
    assert worst([{"m": 2}, {"m": -1}, {"m": 0}], key=lambda x: x["m"]) == {"m": -1}


# OSCILLATOR BANDS

VC = (0.28, 0.47, 0.67)  # 0.504, 0.846, 1.206 V at 1.8 V
TABLE = {  # linear in vc: 250, 280, 300, 330 MHz/V
    0: [380.0, 465.5, 555.5],
    1: [440.0, 535.76, 636.56],
    2: [520.0, 622.6, 730.6],
    3: [600.0, 712.86, 831.66],
}
PAIRS = [(400, 450), (450, 500), (500, 550), (550, 600), (600, 650), (650, 700), (700, 750), (750, 800)]
BEST = [(0, 20.0), (0, 55.5), (1, 60.0), (1, 36.56), (2, 80.0), (3, 50.0), (3, 81.66), (3, 31.66)]


@pytest.mark.parametrize("reverse", [False, True])
def test_band_metrics(reverse):
    table = dict(reversed(TABLE.items())) if reverse else TABLE
    pairs = PAIRS[::-1] if reverse else PAIRS
    m = band_metrics(table, VC, pairs, 1.8)
    assert m["fmin_mhz"] == 380.0
    assert m["fmax_mhz"] == 831.66
    assert m["bank_ratio"] == pytest.approx(831.66 / 380)
    assert m["span"] == pytest.approx({0: 555.5 / 380, 1: 636.56 / 440, 2: 730.6 / 520, 3: 831.66 / 600})
    assert m["max_step"] == pytest.approx(622.6 / 535.76)
    assert m["kvco_mhz_per_v"] == pytest.approx({0: 250, 1: 280, 2: 300, 3: 330})
    coverage = {c["pair"]: (c["band"], c["margin_mhz"]) for c in m["pairs"]}
    for pair, (band, margin) in zip(PAIRS, BEST):
        assert coverage[pair][0] == band
        assert coverage[pair][1] == pytest.approx(margin)
    assert m["pair_margin_mhz"] == pytest.approx(20.0)
    assert m["worst_pair"] == (400, 450)


def test_band_metrics_worst_pair_in_the_middle():
    table = dict(TABLE)
    table[2] = [590.0, 692.6, 800.6]  # band 2 moved up leaves 600/650 to it with 10 MHz
    m = band_metrics(table, VC, PAIRS, 1.8)
    assert [c["band"] for c in m["pairs"]] == [0, 0, 1, 1, 2, 2, 3, 3]
    assert m["worst_pair"] == (600, 650)
    assert m["pair_margin_mhz"] == pytest.approx(10.0)


def test_band_metrics_rejects_short_rows():
    with pytest.raises(ValueError):
        band_metrics({0: [400, 500]}, VC, PAIRS, 1.8)
    with pytest.raises(ValueError):
        band_metrics(TABLE, VC, [], 1.8)
