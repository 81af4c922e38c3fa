import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from model.spice import SimulationError  # noqa: E402

STOP = (pump.BASE_NS + pump.REF_NS * pump.SEARCH_CYCLES) * 1e-9
SLOPE = -2e-17           # about 20 uA over 1 ps, falling as fb leads


def search_log(points, stop=STOP):
    lines = ["Circuit: * PFD and pump bench", "No. of Data Rows : 4000"]
    lines += [f"search_point {t:.6e} {q:.6e} {stop:.6e}" for t, q in points]
    return "\n".join(lines) + "\n"


def kinked(t, zero=-18e-12):
    """Charge over two cycles, steeper where ref leads, as the bench sees it."""
    slope = SLOPE * (2.0 if t < 0 else 1.0)
    return slope * (t - zero) * 1e12


def illinois_points(charge, count=pump.FALSE_POSITIONS):
    """The offsets that the deck's false-position loop visits for a given charge curve."""
    t_lo, t_hi = -pump.BRACKET_PS * 1e-12, pump.BRACKET_PS * 1e-12
    q_lo, q_hi = charge(t_lo), charge(t_hi)
    points = [(t_lo, q_lo), (t_hi, q_hi)]
    side = 0
    for _ in range(count):
        t = t_lo - q_lo * (t_hi - t_lo) / (q_hi - q_lo)
        q = charge(t)
        points.append((t, q))
        if q * q_lo > 0:
            t_lo, q_lo = t, q
            q_hi = q_hi / 2 if side == -1 else q_hi
            side = -1
        else:
            t_hi, q_hi = t, q
            q_lo = q_lo / 2 if side == 1 else q_lo
            side = 1
    return points


# SEARCH

def test_search_points_reads_every_run():
    points = illinois_points(kinked)
    found = pump.search_points(search_log(points), STOP)
    assert np.ravel(found) == pytest.approx(np.ravel(points), rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (search_log(illinois_points(kinked)[:-1]), "6 of 7 search runs"),
    (search_log(illinois_points(kinked), stop=STOP - 3e-9), "stopped at"),
    ("search_point 1e-12 nan-ish 9e-08\n", "garbled"),
    ("search_point 1e-12 2e-15\n", "garbled"),
    ("", "0 of"),
])
def test_search_points_rejects_bad_logs(text, message):
    with pytest.raises(SimulationError, match=message):
        pump.search_points(text, STOP)


@pytest.mark.parametrize("zero", [-18e-12, 37e-12, -120e-12])
def test_null_offset_of_a_bent_curve(zero):
    points = illinois_points(lambda t: kinked(t, zero))
    assert pump.null_offset(points) == pytest.approx(zero, abs=0.2e-12)


def test_last_bracket_keeps_the_latest_point_on_each_side():
    points = [(-400e-12, 8e-15), (400e-12, -8e-15), (-30e-12, 1e-15), (10e-12, -2e-15), (-20e-12, 0.5e-15),
              (-15e-12, -0.1e-15)]
    assert pump.last_bracket(points) == (-20e-12, 0.5e-15, -15e-12, -0.1e-15)
    assert pump.null_offset(points) == pytest.approx(-20e-12 + 5e-12 * 0.5 / 0.6, abs=1e-18)


def test_null_offset_rejects_an_open_search():
    points = [(-400e-12, 8e-15), (400e-12, -8e-15), (-30e-12, 1e-15), (10e-12, -2e-15)]
    with pytest.raises(SimulationError, match="26.67 ps from its last run"):
        pump.null_offset(points)
    with pytest.raises(SimulationError, match="does not change"):
        pump.null_offset([(-400e-12, 8e-15), (400e-12, 1e-15)] + points[2:])


def test_spur_offset():
    assert pump.spur_offset("search_point 1 2 3\nspur_offset -2.3208E-11\n") == pytest.approx(-23.208e-12)
    for text in ("", "spur_offset\n", "spur_offset -2.3e-11x\n"):
        with pytest.raises(SimulationError, match="spur run"):
            pump.spur_offset(text)


# SPUR

def test_harmonics_of_a_known_ripple():
    period = pump.REF_NS * 1e-9
    t = np.linspace(0, 12 * period, 12 * 1000 + 1)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * t / period) + 0.5e-3 * np.cos(6 * np.pi * t / period) + 1e3 * t * 1e-3
    amplitude = pump.harmonics(t, v, 2 * period, 8, 4)
    assert amplitude == pytest.approx([2e-3, 0.0, 0.5e-3, 0.0], abs=2e-5)
