import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from model.spice import SimulationError  # noqa: E402

PERIOD = pump.REF_NS * 1e-9


def loop_wave(zero=-18e-12, start=-30e-12, factor=0.25, after=0.0, skew=-5e-12, follow=True):
    """A held run as the bench writes it: the offset steps at each pulse and nears zero by factor a cycle.

    after is the offset change once vint is released. Edges are placed on the buffered clocks with the
    given skew, or at the start offset where follow is False.
    """
    t = np.arange(0, pump.stop_ns() * 1e-9 + 1e-15, 50e-12)
    toff = np.full_like(t, start)
    for k in range(pump.LOOP_FROM_EDGE, pump.HELD_EDGES):
        cycles = k - pump.LOOP_FROM_EDGE + 1
        toff[t > pump.edge_ns(k) * 1e-9 + 0.5e-9] = zero + (start - zero) * factor ** cycles
    toff[t > (pump.release_ns() + 2) * 1e-9] += after
    current = np.where((t % PERIOD) < 1e-9, 1e-6, -50e-9)
    edges = pump.HELD_EDGES + pump.RELEASE_EDGES + pump.SPUR_CYCLES
    ref = np.array([pump.edge_ns(k) * 1e-9 + 60e-12 for k in range(edges)])
    at_edge = np.interp(ref, t, toff) if follow else np.full(edges, start)
    fb = ref - at_edge - skew
    return {"time": t, "v(toff)": toff * 1e12, "i(Vhold)": current}, ref, fb


# OFFSET

@pytest.mark.parametrize("zero", [-18e-12, 37e-12, -120e-12])
def test_settled_offset_of_a_converging_loop(zero):
    wave, _, _ = loop_wave(zero=zero)
    assert pump.settled_offset(wave) == pytest.approx(zero, abs=0.01e-12)


def test_settled_offset_is_the_mean_of_the_last_edges():
    wave, _, _ = loop_wave(zero=-18e-12)
    t = wave["time"]
    first = pump.HELD_EDGES - pump.SETTLED_EDGES
    for k, step in zip(range(first, pump.HELD_EDGES), (0.3, -0.3, 0.5, -0.1)):
        wave["v(toff)"][(t > pump.edge_ns(k - 1) * 1e-9 + 0.5e-9) & (t <= pump.edge_ns(k) * 1e-9 + 0.5e-9)] = -18 + step
    assert pump.settled_offset(wave) == pytest.approx(-17.9e-12, abs=0.01e-12)


def test_loop_offsets_read_each_held_edge():
    wave, _, _ = loop_wave(zero=-18e-12, start=-30e-12, factor=0.5)
    offsets = pump.loop_offsets(wave)
    assert len(offsets) == pump.HELD_EDGES - pump.LOOP_FROM_EDGE + 1
    assert offsets[0] == pytest.approx(-30e-12)
    assert offsets[1] == pytest.approx(-24e-12)
    assert offsets[2] == pytest.approx(-21e-12)


@pytest.mark.parametrize("kwargs, message", [
    ({"start": -100e-12, "factor": 0.95}, "still moved"),
    ({"start": -500e-12}, "left the 400 ps range"),
    ({"after": 0.5e-12}, "after vint was released"),
])
def test_settled_offset_rejects(kwargs, message):
    wave, _, _ = loop_wave(**kwargs)
    with pytest.raises(SimulationError, match=message):
        pump.settled_offset(wave)


def test_clock_skew_follows_the_loop():
    wave, ref, fb = loop_wave(start=-60e-12, skew=-9e-12)
    assert pump.clock_skew(wave, ref, fb) == pytest.approx(np.full(10, -9e-12), abs=1e-16)
    wave, ref, fb = loop_wave(start=-60e-12, follow=False)
    with pytest.raises(SimulationError, match="strays"):
        pump.clock_skew(wave, ref, fb)


def test_held_charge():
    t = np.linspace(0, 100e-9, 2001)
    wave = {"time": t, "i(Vhold)": np.full_like(t, 1e-6)}
    assert pump.held_charge(wave, 10e-9, 50e-9) == pytest.approx(40e-15, rel=1e-9)
    with pytest.raises(SimulationError, match="no held current"):
        pump.held_charge(wave, 200e-9, 240e-9)


# DECK

def source_value(line, t, toff_ps):
    expression = line.split("V = ", 1)[1].replace("v(toff)", repr(toff_ps))
    names = {"time": t, "u": lambda x: float(x > 0), "min": min, "max": max, "floor": math.floor,
             "tanh": math.tanh}
    return eval(expression, {"__builtins__": {}}, names)


@pytest.mark.parametrize("toff_ps", [0.0, -20.0, 150.0])
def test_clock_source_rises_at_the_offset(toff_ps):
    line = pump.clock_source("fb", "fb", 1.8, "v(toff) * 1e-12")[0]
    for k in (0, 3):
        start = (pump.BASE_NS + k * pump.REF_NS) * 1e-9 - toff_ps * 1e-12
        assert source_value(line, start - 1e-12, toff_ps) == pytest.approx(0.0, abs=1e-9)
        assert source_value(line, start + 50e-12, toff_ps) == pytest.approx(0.9, abs=1e-6)
        assert source_value(line, start + 5e-9, toff_ps) == pytest.approx(1.8, abs=1e-9)
        assert source_value(line, start + 10.05e-9, toff_ps) == pytest.approx(0.9, abs=1e-6)
    assert source_value(line, 1e-9, toff_ps) == 0.0


def test_grid_covers_every_edge():
    lines = pump.grid_source()
    points = " ".join(line.lstrip("+ ") for line in lines[:-1]).replace("Vgrid grid 0 PWL(", "").rstrip(")")
    times = [float(word[:-1]) for word in points.split()[::2] if word.endswith("n")]
    per_edge = (pump.GRID_SPAN_PS[1] - pump.GRID_SPAN_PS[0]) // pump.GRID_PS + 1
    assert len(times) == per_edge * (pump.HELD_EDGES + pump.RELEASE_EDGES + pump.SPUR_CYCLES)
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(pump.BASE_NS + pump.GRID_SPAN_PS[0] * 1e-3)


# SPUR

def test_harmonics_of_a_known_ripple():
    period = pump.REF_NS * 1e-9
    t = np.linspace(0, 12 * period, 12 * 1000 + 1)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * t / period) + 0.5e-3 * np.cos(6 * np.pi * t / period) + 1e3 * t * 1e-3
    amplitude = pump.harmonics(t, v, 2 * period, 8, 4)
    assert amplitude == pytest.approx([2e-3, 0.0, 0.5e-3, 0.0], abs=2e-5)


# BIAS

def test_bias_currents_at_the_operating_point():
    wave = {"i(Vmbcp)": np.array([9.5e-6, 12e-6]), "i(Vmbota)": np.array([10.5e-6, 1e-6])}
    assert pump.bias_currents(wave) == pytest.approx({"cp": 9.5, "ota": 10.5}, rel=1e-9)


@pytest.mark.parametrize("wave", [
    {"i(Vmbcp)": np.array([10e-6])},
    {"i(Vmbcp)": np.array([10e-6]), "i(Vmbota)": np.array([-10e-6])},
    {"i(Vmbcp)": np.array([np.nan]), "i(Vmbota)": np.array([10e-6])},
    {"i(Vmbcp)": np.array([]), "i(Vmbota)": np.array([10e-6])},
])
def test_bias_currents_missing_or_reversed(wave):
    with pytest.raises(SimulationError, match="no bias current"):
        pump.bias_currents(wave)
