import math

import numpy as np


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def window_error_ppm(starts_s, freqs_hz, begin_s, end_s, target_hz):
    """Frequency error in ppm of the mean over the reference cycles that start in [begin_s, end_s).

    freqs_hz holds each cycle's average frequency at the output, 0 for a cycle with the output off.
    """
    starts = _series(starts_s, "cycle starts")
    freqs = _series(freqs_hz, "frequencies")
    if len(starts) != len(freqs):
        raise ValueError("cycle starts and frequencies differ in length")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("cycle starts must increase")
    if not target_hz > 0 or not end_s > begin_s:
        raise ValueError("target must be positive and the window must not be empty")
    inside = (starts >= begin_s) & (starts < end_s)
    if not np.any(inside):
        raise ValueError("no cycle starts inside the window")
    return float((freqs[inside].mean() - target_hz) / target_hz * 1e6)


def ramp_errors_pct(freqs_hz, f_from_hz, f_to_hz, length):
    """Per-cycle error in % of the commanded frequency over a linear ramp of length cycles.

    freqs_hz starts at the ramp's first cycle; the command over cycle k is its mean,
    f_from + (f_to - f_from) (k + 0.5) / length, and f_to from cycle length on.
    """
    freqs = _series(freqs_hz, "frequencies")
    if int(length) != length or length < 1:
        raise ValueError("ramp length must be a positive whole number of cycles")
    if len(freqs) < length:
        raise ValueError(f"{len(freqs)} cycles given for a ramp of {length}")
    if not f_from_hz > 0 or not f_to_hz > 0:
        raise ValueError("ramp ends must be positive")
    k = np.arange(len(freqs))
    command = f_from_hz + (f_to_hz - f_from_hz) * np.minimum((k + 0.5) / length, 1.0)
    return (freqs - command) / command * 100.0


def worst(figures):
    """(key, value) of the largest magnitude in a dict of figures."""
    if not figures:
        raise ValueError("no figures to pick from")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"figure {key} is not a number")
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, figures[key]
