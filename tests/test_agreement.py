import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
from model.loop import Loop, nominal_params  # noqa: E402
from model.spice import SimulationError  # noqa: E402

STEP = 50e6


def test_step_error_picks_the_worst_cycle_after_the_step():
    transistor = np.array([400, 400, 405, 430, 449, 450]) * 1e6
    model = np.array([390, 400, 415, 432, 450, 450]) * 1e6
    error, worst = agreement.step_error(transistor, model, 1, STEP)
    assert error == pytest.approx(20.0)
    assert worst == 2
    swapped, at = agreement.step_error(model, transistor, 1, STEP)
    assert (swapped, at) == (error, worst)
    later = model.copy()
    later[4] = 462e6
    assert agreement.step_error(transistor, later, 1, STEP) == (pytest.approx(26.0), 4)


def test_step_error_needs_matching_runs():
    with pytest.raises(ValueError):
        agreement.step_error(np.ones(5), np.ones(4), 1, STEP)
    with pytest.raises(ValueError):
        agreement.step_error(np.ones(3), np.ones(3), 3, STEP)


def test_step_band_takes_the_lowest_band_that_holds_both_ends():
    params = nominal_params()
    bands = Loop(params).bands
    band, vc = agreement.step_band(bands, 0.08, 1.8)
    threshold = 450e6 * 1.08 + 16.25e6
    assert bands.frequency(band, 0.67 * 1.8) >= threshold
    for other in range(16):
        lower = bands.frequency(other, 0.67 * 1.8) < bands.frequency(band, 0.67 * 1.8)
        vc_low = bands.control_for(other, 400e6)
        holds = bands.frequency(other, 0.67 * 1.8) >= threshold and vc_low is not None and vc_low >= 0.28 * 1.8
        assert not (lower and holds)
    assert bands.frequency(band, vc) == pytest.approx(400e6, rel=1e-3)


def test_step_band_fails_when_no_band_reaches():
    params = nominal_params(band_tops_mhz=np.full(16, 480.0))
    with pytest.raises(SimulationError):
        agreement.step_band(Loop(params).bands, 0.08, 1.8)


def test_modulus_step_moves_only_n0():
    lines = agreement.modulus_step(1.8, 100e-9).splitlines()
    assert sorted(line.split()[0] for line in lines) == ["Vn0", "Vn1", "Vn2", "Vn3", "Vn4"]
    assert "Vn3 n3 0 1.8" in lines
    assert [line for line in lines if line.startswith("Vn0")][0].startswith("Vn0 n0 0 pwl(0 0 1e-07 0")


def test_model_step_rises_to_the_new_ratio():
    params = nominal_params()
    bands = Loop(params).bands
    band, _ = agreement.step_band(bands, 0.08, 1.8)
    freq = agreement.model_step(params, band, 60, 4)
    assert freq[:4] == pytest.approx(400e6, rel=2e-3)
    assert freq[-1] == pytest.approx(450e6, rel=5e-3)
    assert freq[6] > 420e6
