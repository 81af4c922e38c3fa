from pathlib import Path

import numpy as np


# WAVEFORM FILES

def read_wrdata(path, increasing=True):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Use increasing=False for a table whose first column is a measured vector, which ngspice writes as the
    scale when the vectors have no time axis.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: ragged row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    # ngspice sometimes writes the last time point twice; an exact copy of the row before it is dropped
    if increasing and len(data) > 2 and np.array_equal(data[-1], data[-2]):
        data = data[:-1]
    if increasing and np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} not increasing")
    return {name: data[:, k] for k, name in enumerate(names)}


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    k = np.flatnonzero(above[1:] != above[:-1])
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    elif edge != "both":
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_frequencies(edges):
    """Frequency of each cycle between successive edges of one kind."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise ValueError("need at least two edges for a cycle")
    return 1.0 / np.diff(edges)


def mean_frequency(edges):
    """Frequency over a run of edges of one kind, first to last."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise ValueError("need at least two edges for a cycle")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def averaged_frequency(out_edges, ref_edges):
    """Output frequency averaged over each reference cycle.

    The output edge index is interpolated at both reference edges, so the count of output cycles in a
    reference cycle is fractional. Only reference cycles inside the span of output edges are used.
    """
    out_edges, ref_edges = np.asarray(out_edges, float), np.asarray(ref_edges, float)
    if len(out_edges) < 2:
        raise ValueError("need at least two output edges")
    ref = ref_edges[(ref_edges >= out_edges[0]) & (ref_edges <= out_edges[-1])]
    if len(ref) < 2:
        raise ValueError("no reference cycle lies inside the output edges")
    count = np.interp(ref, out_edges, np.arange(len(out_edges)))
    return np.diff(count) / np.diff(ref)


def phase_offsets(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge (positive when feedback lags).

    A reference edge whose nearest feedback edge is more than half a reference period away has no pair.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ValueError("no reference or feedback edges")
    k = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.maximum(k - 1, 0)] - ref_edges
    after = fb_edges[np.minimum(k, len(fb_edges) - 1)] - ref_edges
    offsets = np.where(np.abs(before) < np.abs(after), before, after)
    if len(ref_edges) > 1:
        offsets = offsets[np.abs(offsets) < np.median(np.diff(ref_edges)) / 2]
    if len(offsets) == 0:
        raise ValueError("no feedback edge pairs with a reference edge")
    return offsets


def spread(values, last=None):
    """Largest minus smallest of the last values."""
    values = np.asarray(values, float)
    count = len(values) if last is None else last
    if count < 2 or len(values) < count:
        raise ValueError(f"spread needs {max(count, 2)} values, got {len(values)}")
    tail = values[-count:]
    return tail.max() - tail.min()


# POWER

def average_power(t, i_supply, vdd, t0, t1):
    """vdd times the magnitude of the mean supply current over [t0, t1], trapezoidal.

    The current is averaged with its sign, because a supply current that briefly reverses returns charge.
    """
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the waveform")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    current = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return vdd * abs(np.trapezoid(current, times)) / (t1 - t0)


# PHASE NOISE

def integrated_jitter(f_hz, l_dbc_hz, f_carrier, f_lo, f_hi):
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz.

    L(f) is taken as a straight line in log-log between the given points, so each segment is a power law
    and is integrated in closed form.
    """
    f, level = np.asarray(f_hz, float), np.asarray(l_dbc_hz, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("offset frequencies must be at least two and increasing")
    if not f[0] <= f_lo < f_hi <= f[-1]:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz lies outside the phase noise data")
    inside = (f > f_lo) & (f < f_hi)
    grid = np.concatenate(([f_lo], f[inside], [f_hi]))
    density = 10 ** (np.interp(np.log10(grid), np.log10(f), level) / 10)

    f1, f2, s1, s2 = grid[:-1], grid[1:], density[:-1], density[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        power_law = s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    area = np.where(np.isclose(slope, -1), s1 * f1 * np.log(f2 / f1), power_law)
    phase_rms = np.sqrt(2 * area.sum())
    return phase_rms / (2 * np.pi * f_carrier)


# SELECTION

def worst(items, key=None, high=False):
    """The item with the lowest key (a margin), or the highest with high=True (an error)."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick a worst from")
    key = key or (lambda x: x)
    return max(items, key=key) if high else min(items, key=key)


# OSCILLATOR BANDS

def band_metrics(table, vc_points, pairs, vdd):
    """Coverage figures of a banked oscillator.

    table maps each band to its frequencies (MHz) at the control voltages vc_points (fractions of vdd),
    and pairs lists adjacent operating points (f_a, f_b) in MHz that one band must cover together.
    """
    bands = list(table)
    if not bands:
        raise ValueError("empty band table")
    vc = np.asarray(vc_points, float) * vdd
    order = np.argsort(vc)
    if len(vc) < 2 or any(len(table[band]) != len(vc) for band in bands):
        raise ValueError("every band needs one frequency at each of at least two control points")
    vc = vc[order]
    f = {band: np.asarray(table[band], float)[order] for band in bands}
    if not pairs:
        raise ValueError("no operating point pairs")
    low, middle, high = 0, len(vc) // 2, len(vc) - 1

    fmin = min(f[b][low] for b in bands)
    fmax = max(f[b][high] for b in bands)
    by_middle = sorted(f[b][middle] for b in bands)
    steps = [b / a for a, b in zip(by_middle, by_middle[1:])]

    coverage = []
    for f_a, f_b in pairs:
        spare = {b: min(f[b][high] - f_b, f_a - f[b][low]) for b in bands}
        best = max(bands, key=spare.get)
        coverage.append({"pair": (f_a, f_b), "band": best, "margin_mhz": spare[best]})
    worst_pair = worst(coverage, key=lambda c: c["margin_mhz"])

    return {
        "fmin_mhz": fmin,
        "fmax_mhz": fmax,
        "span": {b: f[b][high] / f[b][low] for b in bands},
        "bank_ratio": fmax / fmin,
        "max_step": max(steps) if steps else 1.0,
        "kvco_mhz_per_v": {b: np.polyfit(vc, f[b], 1)[0] for b in bands},
        "pairs": coverage,
        "pair_margin_mhz": worst_pair["margin_mhz"],
        "worst_pair": worst_pair["pair"],
    }
