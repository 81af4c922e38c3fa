import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl/cocotb"))
from loop_measure import ramp_errors_pct, window_error_ppm, worst

T = 20e-9


# WINDOW ERROR

def cycles(count):
    return np.arange(count) * T


def test_window_error_sign_and_size():
    starts = cycles(300)
    assert window_error_ppm(starts, np.full(300, 800.4e6), 4e-6, 5e-6, 800e6) == pytest.approx(500, abs=1e-6)
    assert window_error_ppm(starts, np.full(300, 799.6e6), 4e-6, 5e-6, 800e6) == pytest.approx(-500, abs=1e-6)


def test_window_error_uses_only_the_window():
    starts = cycles(300)
    freqs = np.full(300, 400e6)
    freqs[200:250] = 400.1e6
    assert window_error_ppm(starts, freqs, 200 * T, 250 * T, 400e6) == pytest.approx(250, rel=1e-9)
    freqs[199] = freqs[250] = 0.0
    assert window_error_ppm(starts, freqs, 200 * T, 250 * T, 400e6) == pytest.approx(250, rel=1e-9)


def test_window_error_counts_an_output_off():
    starts = cycles(300)
    freqs = np.full(300, 800e6)
    freqs[225:250] = 0.0
    assert window_error_ppm(starts, freqs, 200 * T, 250 * T, 800e6) == pytest.approx(-500000)


@pytest.mark.parametrize("starts, freqs, window, target, reason", [
    (cycles(3), [1e6, math.nan, 1e6], (0, 1), 1e6, "NaN"),
    (cycles(3), [1e6, 1e6], (0, 1), 1e6, "differ in length"),
    ([0, 2 * T, T], [1e6] * 3, (0, 1), 1e6, "increase"),
    (cycles(3), [1e6] * 3, (1, 2), 1e6, "no cycle"),
    (cycles(3), [1e6] * 3, (0, 1), 0.0, "target"),
    ([], [], (0, 1), 1e6, "non-empty"),
    (cycles(3), ["800e6", "x", "1"], (0, 1), 1e6, "could not convert|non-empty|NaN"),
])
def test_window_error_rejects_bad_input(starts, freqs, window, target, reason):
    with pytest.raises(ValueError, match=reason):
        window_error_ppm(starts, freqs, *window, target)


# RAMP ERROR

def command(f_from, f_to, length, extra=0):
    k = np.arange(length + extra)
    return f_from + (f_to - f_from) * np.minimum((k + 0.5) / length, 1.0)


@pytest.mark.parametrize("f_from, f_to", [(750e6, 800e6), (800e6, 750e6)])
def test_ramp_on_command_has_no_error(f_from, f_to):
    errors = ramp_errors_pct(command(f_from, f_to, 25, 5), f_from, f_to, 25)
    assert np.max(np.abs(errors)) < 1e-9
    assert len(errors) == 30


def test_ramp_error_sign_and_size():
    ideal = command(750e6, 800e6, 25)
    errors = ramp_errors_pct(ideal * 1.005, 750e6, 800e6, 25)
    assert errors == pytest.approx(np.full(25, 0.5))
    errors = ramp_errors_pct(ideal * 0.995, 750e6, 800e6, 25)
    assert errors == pytest.approx(np.full(25, -0.5))


def test_ramp_one_cycle_late():
    late = np.r_[750e6, command(750e6, 800e6, 25)[:-1]]
    errors = ramp_errors_pct(late, 750e6, 800e6, 25)
    assert errors[0] == pytest.approx(-100 * 1e6 / 751e6)
    assert errors[12] == pytest.approx(-100 * 2e6 / 775e6)


@pytest.mark.parametrize("freqs, length, reason", [
    (np.full(10, 750e6), 25, "10 cycles"),
    (np.full(25, 750e6), 0, "positive whole"),
    (np.full(25, 750e6), 2.5, "positive whole"),
    (np.r_[np.full(24, 750e6), math.inf], 25, "infinite"),
    ([], 25, "non-empty"),
])
def test_ramp_error_rejects_bad_input(freqs, length, reason):
    with pytest.raises(ValueError, match=reason):
        ramp_errors_pct(freqs, 750e6, 800e6, length)


# WORST CASE

def test_worst_in_both_orders():
    first = {"800->400": -620.0, "400->800": 310.0}
    second = {"400->800": 310.0, "800->400": -620.0}
    assert worst(first) == ("800->400", -620.0)
    assert worst(second) == ("800->400", -620.0)
    assert worst({"a": 1.0, "b": -0.5}) == ("a", 1.0)
    assert worst({"b": -0.5, "a": 1.0}) == ("a", 1.0)


@pytest.mark.parametrize("figures, reason", [({}, "no figures"), ({"a": math.nan}, "not a number"),
                                             ({"a": "12"}, "not a number")])
def test_worst_rejects_bad_input(figures, reason):
    with pytest.raises(ValueError, match=reason):
        worst(figures)
