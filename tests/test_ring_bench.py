import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402
from model.spice import SimulationError, table  # noqa: E402

VDD = 1.8


def ring_wave(segments, amplitude=0.6, vring=1.1, step=5e-12):
    """p3 and n3 in antiphase, each segment (duration s, frequency Hz) continuing the last one's phase."""
    t = np.arange(0, sum(d for d, _ in segments), step)
    frequency = np.zeros_like(t)
    start = 0.0
    for duration, hz in segments:
        frequency[(t >= start) & (t < start + duration)] = hz
        start += duration
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    swing = amplitude * np.sin(phase)
    return {"time": t, "v(p3)": 0.5 + swing, "v(n3)": 0.5 - swing, "v(vring)": np.full_like(t, vring)}


def test_frequency_after_start(tmp_path):
    hz, vring = ring.ring_frequency(ring_wave([(20e-9, 900e6), (130e-9, 352e6)]), VDD)
    assert hz == pytest.approx(352e6, rel=1e-4)
    assert vring == pytest.approx(1.1, rel=1e-9)


def test_ratio_of_known_bands():
    fast, _ = ring.ring_frequency(ring_wave([(100e-9, 1.2e9)]), VDD)
    slow, _ = ring.ring_frequency(ring_wave([(120e-9, 400e6)]), VDD)
    assert fast / slow == pytest.approx(3.0, rel=1e-4)


def test_drifting_ring_fails():
    with pytest.raises(SimulationError, match="not steady"):
        ring.ring_frequency(ring_wave([(60e-9, 400e6), (60e-9, 410e6)]), VDD)


def test_short_or_flat_ring_fails():
    with pytest.raises(SimulationError, match="rising edges"):
        ring.ring_frequency(ring_wave([(50e-9, 400e6)]), VDD)
    with pytest.raises(SimulationError, match="swing"):
        ring.ring_frequency(ring_wave([(120e-9, 400e6)], amplitude=0.05), VDD)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        table(tmp_path / "ring_b00.dat")
    garbled = tmp_path / "ring_b15.dat"
    garbled.write_text("time v(p3) v(n3) v(vring)\n0 0.1 0.2\n")
    with pytest.raises(SimulationError, match="ragged"):
        table(garbled)
    wave = ring_wave([(120e-9, 400e6)])
    del wave["v(n3)"]
    with pytest.raises(KeyError):
        ring.ring_frequency(wave, VDD)
