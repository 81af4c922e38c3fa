import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd  # noqa: E402
from model.spice import SimulationError  # noqa: E402

VDD = 1.8


def square(t, rises, width):
    v = np.zeros_like(t)
    for start in rises:
        v[(t >= start) & (t < start + width)] = VDD
    return v


def test_pulse_widths_known_pulses():
    t = np.linspace(0, 100e-9, 100001)
    v = square(t, [10e-9, 30e-9, 50e-9], 0.25e-9)
    widths = pfd.pulse_widths(t, v, VDD, 20e-9)
    assert len(widths) == 2
    assert np.allclose(widths, 0.25e-9, atol=2e-12)


def test_per_cycle_reads_offset_sign_and_levels():
    t = np.linspace(0, 100e-9, 200001)
    rises = 10e-9 + 20e-9 * np.arange(5)
    wave = {"time": t,
            "v(ref_x)": square(t, rises, 10e-9),
            "v(fb_x)": square(t, rises - 3e-9, 10e-9),
            "v(pol_x)": np.full_like(t, VDD),
            "v(lwin_x)": np.zeros_like(t)}
    rows = pfd.per_cycle(wave, "x", VDD)
    assert len(rows) == 4
    for offset, pol, lwin in rows:
        assert offset == pytest.approx(3.0, abs=0.01)
        assert pol and not lwin


def test_per_cycle_too_few_edges():
    t = np.linspace(0, 40e-9, 1001)
    wave = {"time": t, "v(ref_x)": square(t, [10e-9], 10e-9), "v(fb_x)": square(t, [10e-9], 10e-9),
            "v(pol_x)": np.zeros_like(t), "v(lwin_x)": np.zeros_like(t)}
    with pytest.raises(SimulationError):
        pfd.per_cycle(wave, "x", VDD)


def test_window_edge_midway_between_cycles():
    rows = [(-3.0 - 0.1 * k, False, k >= 12) for k in range(20)]
    assert pfd.window_edge(rows, 1) == pytest.approx(4.15)


@pytest.mark.parametrize("flags", [[False] * 20, [True] * 20,
                                   [False] * 8 + [True] * 4 + [False] + [True] * 7])
def test_window_edge_rejects_bad_sweeps(flags):
    rows = [(-3.0 - 0.1 * k, flag, flag) for k, flag in enumerate(flags)]
    with pytest.raises(SimulationError):
        pfd.window_edge(rows, 1)
