#!/usr/bin/env python3
"""Jitter estimate at 800 MHz: the ring's ISF and device noise, the blocks' .noise, and the loop model."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import model_params  # noqa: E402
import vco  # noqa: E402
import vco_ctrl  # noqa: E402
from model import bandplan, loop, measure, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

TARGET_HZ = 800e6
N = 16
F_REF = loop.F_REF
F_LO, F_HI = 1e4, 25e6
GRID = np.geomspace(F_LO, F_HI, 121)
NOISE_SWEEP = "dec 10 1k 100meg 1"   # the 1 asks for every device's spectrum
PROCESSES = 2

# ASSUMED SOURCES
# Neither is simulated. Both are flat phase noise at the PFD input and go through N^2 and the loop.
REFERENCE_DBC = -140.0   # 50 MHz crystal reference with its on-chip distribution
DIVIDER_DBC = -150.0     # divider and PFD edges
MASH_BITS = 16           # the modulator's FRAC_BITS

# IMPULSE SENSITIVITY
KICKS = 48
KICK_CYCLES = 4          # ring cycles from one kick to the next
KICK_SKIP = 1.5          # cycles after a kick that the fit leaves out while the amplitude settles
KICK_C = 2e-15           # about 2% of q_max (104 fC at tt)
KICK_PS = 10.0
LEAD_NS = 8.0            # the ring runs from a differential .ic with the bias at its operating point
LEAD_CYCLES = 4
ISF_STEP_PS = 12.5       # 100 steps a cycle; at tt 6.25 ps moved the ISF's mean and rms by 0.1%
DRIFT_DEGREE = 6         # Legendre terms for the slow settling of vring under the kicks
FIT_LIMIT_PS = 0.3       # worst rms edge residual that the fit may leave
NODES = 8                # every ring output has the same ISF and devices, shifted in time
BIAS_POINTS = 16
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "vring")

# Noise of these instances is counted under these sources; bench loads and drivers are left out.
GROUPS = {"xring": "ring", "xctrl": "ctrl", "xbias": "bias", "xcp": "pump", "xfilt": "r1", "xota": "ota"}
SOURCES = ("ring", "ctrl", "bias", "pump", "r1", "ota", "ref", "div", "quant")
LABELS = {"ring": "ring devices", "ctrl": "vco_ctrl", "bias": "bias", "pump": "pumps", "r1": "R1 and filter",
          "ota": "OTA", "ref": "reference (assumed)", "div": "divider and PFD (assumed)", "quant": "modulator"}


# SHARED PIECES

def corner():
    env = model_params.corner()
    env["folder"] = Path(os.environ.get("SIGNOFF_DIR", "."))
    return env


def band_level(band, bit, vdd):
    return vdd * (band >> bit & 1)


def pwl(points):
    # Times are written to 0.01 ps at 300 ns, so that a kick lands where the fit places it.
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


# IMPULSE SENSITIVITY RUN

def kick_times(period_s):
    """Centres of the kicks (s) and their signs; successive kicks step a little later in the cycle."""
    first = LEAD_NS * 1e-9 + LEAD_CYCLES * period_s
    spacing = (KICK_CYCLES + 1 / KICKS) * period_s
    times = first + spacing * np.arange(KICKS)
    signs = np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    return times, signs


def isf_deck(env, band, vc, period_s, path):
    """The ring at its 800 MHz point with charge kicks into p0, alternating in sign."""
    vdd = env["vdd"]
    times, signs = kick_times(period_s)
    width = KICK_PS * 1e-12
    points = [(0.0, 0.0)]
    for t, sign in zip(times, signs):
        level = sign * KICK_C / (0.9 * width)
        start = t - width / 2
        points += [(start, 0.0), (start + 0.1 * width, level), (start + 0.9 * width, level), (start + width, 0.0)]
    stop = times[-1] + KICK_CYCLES * period_s
    sources = [f"Vvc vc_src 0 {vc:.5f}"] + [f"Vb{k} b{k}_src 0 {band_level(band, k, vdd)}" for k in range(4)]
    vectors = " ".join(f"v({node})" for node in RING_NODES)
    deck = "\n".join([
        "* ring impulse sensitivity at the 800 MHz point", model_params.includes(env), vco.circuit(vdd),
        *sources, f"Ikick 0 p0 {pwl(points)}",
        ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames",
        f"tran {ISF_STEP_PS:g}p {stop:.6g} 0 {ISF_STEP_PS:g}p", f"wrdata {path} {vectors}", "quit", ".endc",
        ".end", ""])
    return deck, times, signs


def edge_series(data):
    """Zero crossings of each output pair, rising and falling: eight series of one edge a cycle."""
    series = []
    for k in range(4):
        difference = data[f"v(p{k})"] - data[f"v(n{k})"]
        for edge in ("rise", "fall"):
            series.append(measure.crossings(data["time"], difference, 0.0, edge))
    return series


def kick_steps(series, kicks, period_s):
    """Time step (s) of the edges at each kick, and the rms residual of the fit (s).

    Every series gets its own offset and slope, all share a slow drift in Legendre terms of the cycle
    count from the second order up, and each kick adds a step to every edge after it. Edges within KICK_SKIP cycles after a
    kick are left out.
    """
    kicks = np.asarray(kicks, float)
    start = kicks[0] - (LEAD_CYCLES - 0.5) * period_s
    span = kicks[-1] + KICK_CYCLES * period_s - start
    count = len(series)
    rows, times = [], []
    for index, edges in enumerate(series):
        edges = edges[edges > start]
        if len(edges) < KICKS * (KICK_CYCLES - KICK_SKIP):
            raise SimulationError(f"edge series {index} has {len(edges)} edges over the kicks")
        for cycle, t in enumerate(edges):
            if np.any((t > kicks) & (t < kicks + KICK_SKIP * period_s)):
                continue
            row = np.zeros(2 * count + DRIFT_DEGREE - 1 + len(kicks))
            row[index] = 1.0
            row[count + index] = cycle / 100
            u = 2 * cycle * period_s / span - 1
            row[2 * count:2 * count + DRIFT_DEGREE - 1] = np.polynomial.legendre.legvander([u], DRIFT_DEGREE)[0, 2:]
            row[2 * count + DRIFT_DEGREE - 1:] = t > kicks
            rows.append(row)
            times.append((t - start) * 1e12)
    design, times = np.array(rows), np.array(times)
    solution, _, rank, _ = np.linalg.lstsq(design, times, rcond=None)
    if rank < design.shape[1]:
        raise SimulationError("the kick fit is singular: a kick has no edges on one side")
    residual = times - design @ solution
    return solution[2 * count + DRIFT_DEGREE - 1:] * 1e-12, float(np.sqrt(np.mean(residual ** 2))) * 1e-12


def phases(reference_edges, times, period_s):
    """Place of each time in its cycle (0 to 1) after the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, float)
    found = []
    for t in np.atleast_1d(times):
        before = reference_edges[reference_edges <= t]
        if not len(before):
            raise SimulationError(f"no reference edge before {t * 1e9:.3f} ns")
        found.append(((t - before[-1]) / period_s) % 1.0)
    return np.array(found)


class Sensitivity:
    """Phase shift per injected charge (rad/C) over the cycle, linear between kicks and periodic."""

    def __init__(self, x, per_charge):
        x, per_charge = np.asarray(x, float), np.asarray(per_charge, float)
        if len(x) < 8 or len(x) != len(per_charge) or not np.all(np.isfinite(per_charge)):
            raise ValueError("the ISF needs at least 8 finite kicks, each with its place in the cycle")
        if np.any((x < 0) | (x >= 1)):
            raise ValueError("kick places must lie from 0 to 1")
        order = np.argsort(x)
        self.x, self.values = x[order], per_charge[order]

    def __call__(self, x):
        xp = np.r_[self.x[-1] - 1, self.x, self.x[0] + 1]
        fp = np.r_[self.values[-1], self.values, self.values[0]]
        return np.interp(np.asarray(x, float) % 1.0, xp, fp)

    def moments(self, points=4000):
        """Mean and rms over the cycle."""
        values = self((np.arange(points) + 0.5) / points)
        return float(values.mean()), float(np.sqrt(np.mean(values ** 2)))


def isf_from_run(path, kicks, signs, target_hz):
    """Sensitivity, period, reference edges and fit residual of the kicked run."""
    data = {name.lower(): vector for name, vector in spice.table(path).items()}
    series = edge_series(data)
    reference = series[0]
    settled = reference[(reference > kicks[0] - LEAD_CYCLES * 1.5 / target_hz) & (reference < kicks[0])]
    if len(settled) < 3:
        raise SimulationError("the ring does not run before the first kick")
    period = float(np.mean(np.diff(settled)))
    if abs(1 / period / target_hz - 1) > 0.02:
        raise SimulationError(f"the ring runs at {1e-6 / period:.1f} MHz in the kicked run, not near "
                              f"{target_hz * 1e-6:.0f}")
    steps, residual = kick_steps(series, kicks, period)
    if residual > FIT_LIMIT_PS * 1e-12:
        raise SimulationError(f"the kick fit leaves {residual * 1e12:.3f} ps rms on the edges")
    phase_shift = -2 * np.pi * steps / period
    return Sensitivity(phases(reference, kicks, period), phase_shift / (signs * KICK_C)), period, data, residual


def bias_points(data, kicks, period_s, count=BIAS_POINTS):
    """Node voltages and places in the cycle at count points of the last whole cycle before the first kick."""
    reference = edge_series(data)[0]
    before = reference[reference < kicks[0] - period_s - KICK_PS * 1e-12]
    if not len(before):
        raise SimulationError("no whole cycle before the first kick")
    start = before[-1]
    x = np.arange(count) / count
    times = start + x * period_s
    points = [{node: float(np.interp(t, data["time"], data[f"v({node})"])) for node in RING_NODES} for t in times]
    inside = (data["time"] >= start) & (data["time"] <= start + period_s)
    swing = float(np.ptp(data["v(p0)"][inside]))
    return x, points, swing


# NOISE DECKS

def ring_noise_deck(env, band, points, folder):
    """The ring with every output and vring held at each bias point in turn; noise current into p0."""
    vdd = env["vdd"]
    lines = ["* ring device noise at bias points along the cycle", model_params.includes(env),
             f"Ven en 0 {vdd}"]
    lines += [f"Vb{k} band{k} 0 {band_level(band, k, vdd)}" for k in range(4)]
    for node in RING_NODES:
        lines.append(f"V{node} {node} 0 dc {points[0][node]:.5f}" + (" ac 1" if node == "p0" else ""))
    lines += ["Hsense sense 0 Vp0 1",
              "xring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 0 ring",
              ".control", model_params.SETUP]
    for k, point in enumerate(points):
        lines += [f"alter V{node} dc = {point[node]:.5f}" for node in RING_NODES]
        lines += ["op", f"noise v(sense) Vp0 {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata {folder / f'ring_noise_{k}.dat'} all", "destroy all",
                  "ac lin 1 1e9 1e9", "let cap = abs(imag(vp0#branch)) / 6.283185307e9", f"echo cap {k} $&cap",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise_deck(env, vc, vint, folder):
    """Both pumps at bw_lo with up and dn on, as in the reset pulse; noise current into vc and into vint."""
    vdd = env["vdd"]
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "bw": 1}
    lines = ["* pump noise at bw_lo with both switches on", model_params.includes(env), f"Vdd vdd 0 {vdd}",
             model_params.bias_with_loads("p", used=("cp",))]
    lines += [model_params.level_driver(f"{name}n", f"{name}_n", level, vdd) for name, level in levels.items()]
    lines += ["xcp up_n upb_n dn_n dnb_n bw_n pvc pvint ib_cp_p vdd 0 cp",
              f"Vpvc pvc 0 dc {vc:.5f} ac 1", f"Vpvint pvint 0 dc {vint:.5f} ac 1",
              "Hvc svc 0 Vpvc 1", "Hvint svint 0 Vpvint 1", model_params.lock.LOCK_INV,
              ".control", model_params.SETUP, "op", "let net = vpvc#branch", "echo pump_net $&net",
              f"noise v(svc) Vpvc {NOISE_SWEEP}", "setplot noise1", f"wrdata {folder / 'pump_vc.dat'} all",
              "destroy all",
              f"noise v(svint) Vpvint {NOISE_SWEEP}", "setplot noise1", f"wrdata {folder / 'pump_vint.dat'} all",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_noise_deck(env, vint, folder):
    """The OTA as the follower into R1 and C2 with vint held and the presets released; noise at vc.

    R1, C1 and C2 are measured beside it, on copies of the filter's own elements."""
    vdd = env["vdd"]
    elements = model_params.filter_elements(env["netlist"])
    lines = ["* OTA and R1 noise at vc", model_params.includes(env), f"Vdd vdd 0 {vdd}",
             model_params.bias_with_loads("f", used=("ota",))]
    lines += [model_params.level_driver(f"pre{name}", f"pre_{name}", 0, vdd) for name in ("lo", "mid", "hi")]
    lines += [f"Vint vint 0 dc {vint:.5f} ac 1",
              "xota vint vbuf ib_ota_f vdd 0 ota",
              "xfilt vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter",
              "Vr rtop 0 dc 0.5", f"XR1m rtop 0 0 {elements['XR1']}",
              "Vc1 c1top 0 dc 0 ac 1", f"XC1m c1top 0 {elements['XC1']}",
              "Vc2 c2top 0 dc 0 ac 1", f"XC2m c2top 0 {elements['XC2']}",
              model_params.lock.LOCK_INV, ".control", model_params.SETUP, "op",
              "let r1 = 0.5 / abs(vr#branch)", "echo r1_ohm $&r1",
              "ac lin 1 1e6 1e6",
              "let c1 = abs(vc1#branch) / 6.283185307e6", "let c2 = abs(vc2#branch) / 6.283185307e6",
              "echo c1_f $&c1", "echo c2_f $&c2", "destroy all",
              f"noise v(vc) Vint {NOISE_SWEEP}", "setplot noise1", f"wrdata {folder / 'filter_vc.dat'} all",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# DEVICE SPECTRA

def device_spectra(table):
    """{instance: (total, flicker)} in the output's units squared per Hz, from a wrdata of noise1 'all'.

    ngspice gives each device's share as a density (per root Hz), like the total.

    The instance is the first element of a device's path in the deck. The devices' totals must add up
    to the run's output noise, or a device kind went unread.
    """
    table = {name.lower(): vector for name, vector in table.items()}
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise SimulationError("no frequency or onoise_spectrum in a noise run")
    found = {}

    def add(instance, index, density):
        entry = found.setdefault(instance, [np.zeros_like(density), np.zeros_like(density)])
        entry[index] = entry[index] + density ** 2

    for name, vector in table.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            model = next((k for k, part in enumerate(parts) if part.startswith("msky130")), None)
            if model is None:
                raise SimulationError(f"unknown device noise {name}")
            suffix = parts[model + 1:]
            if not suffix:
                add(parts[0], 0, vector)
            elif suffix == ["1overf"]:
                add(parts[0], 1, vector)
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            # resistors: r.PATH for one inside a subcircuit, the bare name for one in the deck
            parts = name[len("onoise_"):].split(".")
            instance = parts[1] if len(parts) > 2 else parts[0]
            if parts[-1].endswith("_1overf"):
                add(instance, 1, vector)
            elif not parts[-1].endswith("_thermal"):
                add(instance, 0, vector)
        elif name.startswith("onoise") and name != "onoise_spectrum":
            raise SimulationError(f"unknown device noise {name}")
    if not found:
        raise SimulationError("a noise run holds no device spectra")
    total = sum(entry[0] for entry in found.values())
    expected = table["onoise_spectrum"] ** 2
    if np.any(np.abs(total - expected) > 0.01 * expected):
        raise SimulationError("the device spectra do not add up to the run's output noise")
    return table["frequency"], {instance: (entry[0], entry[1]) for instance, entry in found.items()}


def grouped(frequency, spectra, grid=GRID):
    """{source: (total, flicker)} on grid, log-log between the run's points, by GROUPS."""
    result = {}
    for instance, (total, flicker) in spectra.items():
        source = next((name for prefix, name in GROUPS.items() if instance.startswith(prefix)), None)
        if source is None:
            continue
        if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
            raise SimulationError("the noise run does not cover 10 kHz to 25 MHz")
        on_grid = [10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(np.maximum(v, 1e-300)))
                   for v in (total, flicker)]
        entry = result.setdefault(source, [np.zeros_like(grid), np.zeros_like(grid)])
        entry[0], entry[1] = entry[0] + on_grid[0], entry[1] + np.minimum(on_grid[1], on_grid[0])
    return {source: tuple(entry) for source, entry in result.items()}


def needed(name):
    """Whether device_spectra reads this column: the totals, each device's total and its flicker."""
    if name in ("frequency", "onoise_spectrum"):
        return True
    if name.startswith("onoise.m."):
        parts = name.split(".")
        model = next((k for k, part in enumerate(parts) if part.startswith("msky130")), None)
        return model is None or parts[model + 1:] in ([], ["1overf"])
    return name.startswith("onoise_") and not name.endswith("_thermal")


def noise_file(path):
    """Device spectra of a noise run's wrdata.

    The kit returns NaN for the channel's thermal part of a fully-on 01v8 switch at ff while its total
    is finite, so only the columns that are used must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or any(len(row) != len(lines[0]) for row in lines[1:]):
        raise SimulationError(f"{path}: empty or ragged")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: non-numeric value") from None
    table = {}
    for k, name in enumerate(name.lower() for name in lines[0]):
        if not needed(name):
            continue
        if not np.all(np.isfinite(data[:, k])):
            raise SimulationError(f"{path}: {name} is not finite")
        table[name] = data[:, k]
    if np.any(np.diff(table.get("frequency", [0, 0])) <= 0):
        raise SimulationError(f"{path}: frequency not increasing")
    return device_spectra(table)


# PHASE NOISE

def ring_phase_noise(sensitivity_at_points, totals, flickers, nodes=NODES):
    """Open-loop L(f) of the ring (1/Hz, linear) from its ISF and the noise current into one node.

    sensitivity_at_points is the phase shift per charge (rad/C) at the bias points, and totals and
    flickers are the noise current (A^2/Hz, single-sided) into that node at each point, on GRID. White
    noise is weighted by the square of the ISF over the cycle, flicker by the square of the ISF's mean,
    each with its own level at each point (Hajimiri and Lee, A General Theory of Phase Noise in Electrical
    Oscillators, the sections on the upconversion of 1/f noise and on cyclostationary noise sources).
    """
    g = np.asarray(sensitivity_at_points, float)[:, None]
    totals, flickers = np.asarray(totals, float), np.asarray(flickers, float)
    white = np.mean(g ** 2 * (totals - flickers), axis=0)
    flicker = np.mean(g * np.sqrt(flickers), axis=0) ** 2
    return nodes * (white + flicker) / (2 * (2 * np.pi * GRID) ** 2)


def pump_density(total, flicker, duty):
    """Pump noise current as the output sees it with the switches on for duty of each cycle.

    Gated white noise keeps duty of its density; slow flicker is scaled by duty squared."""
    return duty * (total - flicker) + duty ** 2 * flicker


def quantization_density(f_hz, f_ref=F_REF):
    """Phase noise (rad^2/Hz, two-sided) at the PFD input, in cycles of the output times 2 pi, of a busy
    MASH 1-1: its first-order shaped phase error over a uniform quantizer of 1/12 variance."""
    return (2 * np.pi) ** 2 / (12 * f_ref) * (2 * np.sin(np.pi * np.asarray(f_hz, float) / f_ref)) ** 2


def mash11(fractions, bits=MASH_BITS):
    """Modulus offsets (carry1 + carry2 - carry2 of the last cycle) of the logic's MASH 1-1, one per cycle.

    fractions are the frac register's codes, as integers."""
    size = 1 << bits
    acc1 = acc2 = 0
    carry2_last = 0
    offsets = []
    for frac in fractions:
        frac = int(frac)
        if not 0 <= frac < size:
            raise ValueError(f"frac {frac} outside {bits} bits")
        sum1 = acc1 + frac
        sum2 = acc2 + (sum1 % size)
        carry1, carry2 = sum1 // size, sum2 // size
        offsets.append(carry1 + carry2 - carry2_last)
        acc1, acc2, carry2_last = sum1 % size, sum2 % size, carry2
    return np.array(offsets)


def jitter_ps(level):
    """rms jitter (ps) of L(f) on GRID, linear; a source that is exactly zero gives zero."""
    level = np.asarray(level, float)
    if np.all(level == 0):
        return 0.0
    if np.any(level <= 0) or not np.all(np.isfinite(level)):
        raise ValueError("phase noise must be positive and finite")
    return 1e12 * measure.integrated_jitter(GRID, 10 * np.log10(level), TARGET_HZ, F_LO, F_HI)


def crossover(gain):
    """Frequency (Hz) where the open-loop gain on GRID falls through one."""
    magnitude = np.log(np.abs(gain))
    below = np.flatnonzero(magnitude < 0)
    if not len(below) or below[0] == 0:
        raise ValueError("the loop gain does not cross one between 10 kHz and 25 MHz")
    k = below[0]
    t = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    return float(10 ** (np.log10(GRID[k - 1]) + t * (np.log10(GRID[k]) - np.log10(GRID[k - 1]))))


# RUN DATA AND PLOT

def write_csv(path, levels, sensitivity=None):
    names = list(levels)
    rows = ["f_hz," + ",".join(f"l_{name}" for name in names)]
    for k, f in enumerate(GRID):
        rows.append(f"{f:.6g}," + ",".join(f"{levels[name][k]:.6e}" for name in names))
    Path(path).write_text("\n".join(rows) + "\n")


def read_csv(path):
    """{source: L(f) linear} and the frequencies from a phase_noise.csv that write_csv made."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().split()
    header = lines[0].split(",")
    if header[0] != "f_hz" or len(header) < 2 or not all(name.startswith("l_") for name in header[1:]):
        raise ValueError(f"{path} is not a phase noise table")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ValueError(f"{path}: ragged or empty table")
    return data[:, 0], {name[2:]: data[:, k + 1] for k, name in enumerate(header[1:])}


def write_plot(path, frequency, levels, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=72)
    for name, level in levels.items():
        if name == "total" or np.all(level <= 0):
            continue
        axes.semilogx(frequency, 10 * np.log10(level), linewidth=0.9, label=LABELS.get(name, name))
    axes.semilogx(frequency, 10 * np.log10(levels["total"]), color="k", linewidth=1.6, label="total")
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(-180, 10 * np.log10(levels["total"]).min() - 50))
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"Phase noise estimate by source, locked at bw_lo, {corner}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


# MAIN

def measure_corner(env):
    folder, vdd = env["folder"], env["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    guard = bandplan.drift_guard()
    cpu = {}

    # BAND, RESET PULSE AND PUMP CURRENTS
    bands = list(range(vco_ctrl.SEARCH_BANDS + 1))
    top = vco_ctrl.TOP_FRACTION * vdd
    runs = spice.run_many([
        ("tops", vco_ctrl.tran_deck(vdd, bands, [top] * len(bands), folder / "tops.dat", "tops")),
        ("pfd", model_params.pfd_deck(env, "pfd")),
        ("pumps", model_params.pump_deck(env, "pumps")),
        ("charge", model_params.charge_deck(env, "charge")),
    ], folder, PROCESSES)
    cpu.update({name: run.cpu_s for name, run in runs.items()})
    tops = {band: mhz for band, (mhz, _, _) in zip(bands, vco_ctrl.segments(folder / "tops.dat", len(bands), vdd))}
    band = bandplan.searched_band(tops, TARGET_HZ / 1e6, guard)
    if band is None:
        raise SimulationError(f"the search takes no band for {TARGET_HZ / 1e6:.0f} MHz")
    reset = model_params.read_pfd(folder, "pfd", vdd)
    pumps = model_params.read_pumps(runs["pumps"].log)
    at = loop.VC_POINTS.index(model_params.CHARGE_VC)
    steady = {(pump, side): float(pumps[f"{pump}_{side}"][at]) for pump in "pi" for side in ("up", "dn")}
    shares = model_params.pulse_params(model_params.pulse_fit(
        model_params.pulse_charges(spice.table(folder / "charge.txt")), steady))

    # 800 MHZ POINT, RING GAIN AND K_VCO
    vcs = [fraction * vdd for fraction in vco_ctrl.TUNE_FRACTIONS]
    runs = spice.run_many([("tune", vco_ctrl.tran_deck(vdd, [band] * len(vcs), vcs, folder / "tune.dat", "tune"))],
                          folder, 1)
    cpu["tune"] = runs["tune"].cpu_s
    tuned = [(v, *point) for v, point in zip(vcs, vco_ctrl.segments(folder / "tune.dat", len(vcs), vdd))]
    vc, current, vring, k_ring = vco_ctrl.operating_point(tuned, TARGET_HZ / 1e6)
    low, high = next((a, b) for a, b in zip(tuned, tuned[1:]) if a[1] <= TARGET_HZ / 1e6 <= b[1])
    kvco = 1e6 * (high[1] - low[1]) / (high[0] - low[0])
    vint = vc

    # KICKED RING AND THE BLOCKS' NOISE
    checked, outputs, _ = vco_ctrl.classify(vco_ctrl.subcircuit(Path(env["netlist"]).read_text()))
    isf_text, kicks, signs = isf_deck(env, band, vc, 1 / TARGET_HZ, folder / "isf.dat")
    runs = spice.run_many([
        ("isf", isf_text),
        ("ctrl_noise", vco_ctrl.noise_deck(vdd, vc, vring, checked + outputs, folder / "ctrl_noise.dat",
                                           folder / "ctrl_op.dat", stop="100meg", every_device=True)),
        ("pump_noise", pump_noise_deck(env, vc, vint, folder)),
        ("filter_noise", filter_noise_deck(env, vint, folder)),
    ], folder, PROCESSES)
    cpu.update({name: run.cpu_s for name, run in runs.items()})
    held = {name.lower(): value for name, value in measure.read_wrdata(folder / "ctrl_op.dat", increasing=False).items()}
    if not 0.5 < abs(float(held["i(vring)"][0])) / abs(current) < 2:
        raise SimulationError("the held vring point does not carry the tuned ring current")
    filter_log = runs["filter_noise"].log
    elements = {key: model_params.echoed(filter_log, key)[()] for key in ("r1_ohm", "c1_f", "c2_f")}
    sensitivity, period, data, residual = isf_from_run(folder / "isf.dat", kicks, signs, TARGET_HZ)
    x, points, swing = bias_points(data, kicks, period)

    # RING NOISE AT THE BIAS POINTS
    runs = spice.run_many([("ring_noise", ring_noise_deck(env, band, points, folder))], folder, 1)
    cpu["ring_noise"] = runs["ring_noise"].cpu_s
    caps = model_params.echoed(runs["ring_noise"].log, "cap")
    if len(caps) != len(points) or min(caps.values()) <= 0:
        raise SimulationError("the node capacitance at p0 was not read at every bias point")
    node_c = float(np.mean(list(caps.values())))
    ring = [grouped(*noise_file(folder / f"ring_noise_{k}.dat"))["ring"] for k in range(len(points))]

    return {
        "band": band, "vc": vc, "vring": vring, "current": current, "k_ring": k_ring, "kvco": kvco,
        "reset": reset, "pumps": pumps, "shares": shares, "elements": elements, "sensitivity": sensitivity, "period": period,
        "residual": residual, "x": x, "swing": swing, "node_c": node_c, "ring": ring,
        "ctrl": grouped(*noise_file(folder / "ctrl_noise.dat")),
        "pump_vc": grouped(*noise_file(folder / "pump_vc.dat")),
        "pump_vint": grouped(*noise_file(folder / "pump_vint.dat")),
        "filter": grouped(*noise_file(folder / "filter_vc.dat")),
        "cpu": cpu,
    }


def budget(found):
    """Closed-loop L(f) of every source on GRID (linear), the loop point and the ramp's quantization."""
    pumps, shares, vc = found["pumps"], found["shares"], found["vc"]
    volts = np.array(loop.VC_POINTS) * found["vdd"]

    # pump gain at bw_lo, with the share of the steady current that short pulses deliver, as in the model
    def pump_gain(pump):
        return 0.5 * sum(shares[f"{pump}_pulse_{side}"] * np.interp(vc, volts, pumps[f"{pump}_{side}lo"])
                         for side in ("up", "dn"))

    point = {"kvco": found["kvco"], "n": N, "i_p": pump_gain("p"), "i_i": pump_gain("i")}
    elements = found["elements"]
    # The T_ref/2 sampling lag is kept, as in the model's margins; the ring's control lag is not measured.
    transfer = loop.noise_transfers(point, elements["r1_ohm"], elements["c1_f"], elements["c2_f"], GRID,
                                    lag_s=0.5 / F_REF)
    gain2 = {name: np.abs(value) ** 2 for name, value in transfer.items()}

    # ring: ISF at the bias points and their device noise
    g = found["sensitivity"](found["x"])
    ring_open = ring_phase_noise(g, [entry[0] for entry in found["ring"]], [entry[1] for entry in found["ring"]])
    levels = {"ring": ring_open * gain2["ring"]}

    # current into the ring: FM through d f / d I
    to_ring = found["k_ring"] ** 2 / (2 * GRID ** 2) * gain2["ring"]
    ctrl = found["ctrl"]
    levels["ctrl"] = to_ring * ctrl["ctrl"][0]
    levels["bias"] = to_ring * ctrl.get("bias", (0 * GRID,))[0]

    # pumps, gated by the reset pulse
    duty = found["reset"] * F_REF
    for key, side in (("pump_vc", "p_pump"), ("pump_vint", "i_pump")):
        spectra = found[key]
        levels["pump"] = levels.get("pump", 0) + gain2[side] / 2 * pump_density(*spectra["pump"], duty)
        if "bias" in spectra:
            levels["bias"] = levels["bias"] + gain2[side] / 2 * pump_density(*spectra["bias"], duty)

    # OTA, R1 and the OTA's bias at vc
    filt = found["filter"]
    levels["r1"] = gain2["vc"] / 2 * filt["r1"][0]
    levels["ota"] = gain2["vc"] / 2 * filt["ota"][0]
    if "bias" in filt:
        levels["bias"] = levels["bias"] + gain2["vc"] / 2 * filt["bias"][0]

    # assumed reference and divider, and the idle modulator
    levels["ref"] = 10 ** (REFERENCE_DBC / 10) * gain2["input"]
    levels["div"] = 10 ** (DIVIDER_DBC / 10) * gain2["input"]
    if np.any(mash11(np.zeros(4096, dtype=int))):
        raise ValueError("the modulator moves the modulus at an integer operating point")
    levels["quant"] = np.zeros_like(GRID)
    ramp = quantization_density(GRID) * gain2["input"] / N ** 2
    levels["total"] = sum(levels[name] for name in SOURCES)
    return levels, ramp, point, transfer, ring_open


def figures(found, levels, ramp, point, transfer, ring_open):
    mean, rms = found["sensitivity"].moments()
    q_max = found["node_c"] * found["swing"]
    at_1mhz = lambda level: 10 * math.log10(float(np.interp(6.0, np.log10(GRID), level)))
    values = {
        "estimate": 1,
        "rms_ps": jitter_ps(levels["total"]),
        **{f"rms_{name}_ps": jitter_ps(levels[name]) for name in SOURCES},
        "ramp_quant_ps": jitter_ps(ramp),
        "bandwidth_mhz": crossover(transfer["gain"]) / 1e6,
        "band_800": found["band"],
        "vc_800_v": found["vc"],
        "kvco_mhz_per_v": found["kvco"] / 1e6,
        "ring_gain_hz_per_a": found["k_ring"],
        "ip_loop_ua": point["i_p"] * 1e6,
        "ii_loop_ua": point["i_i"] * 1e6,
        "pulse_share": np.mean([found["shares"][f"{pump}_pulse_{side}"] for pump in "pi" for side in ("up", "dn")]),
        "r1_kohm": found["elements"]["r1_ohm"] / 1e3,
        "c1_pf": found["elements"]["c1_f"] * 1e12,
        "c2_pf": found["elements"]["c2_f"] * 1e12,
        "reset_ps": found["reset"] * 1e12,
        "ring_f_mhz": 1e-6 / found["period"],
        "kick_fit_ps": found["residual"] * 1e12,
        "node_c_ff": found["node_c"] * 1e15,
        "swing_v": found["swing"],
        "q_max_fc": q_max * 1e15,
        "gamma_rms": rms * q_max,
        "gamma_mean": mean * q_max,
        "ring_open_1mhz_dbc": at_1mhz(ring_open),
        "total_1mhz_dbc": at_1mhz(levels["total"]),
        "reference_dbc": REFERENCE_DBC,
        "divider_dbc": DIVIDER_DBC,
    }
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--replot", metavar="RUN", help="draw doc/plots/phase_noise_CORNER.png from a run folder")
    parser.add_argument("--plot", help="folder for the plot")
    arguments = parser.parse_args()
    if arguments.replot:
        run = Path(arguments.replot)
        try:
            frequency, levels = read_csv(run / "phase_noise.csv")
        except ValueError as error:
            raise SystemExit(f"jitter: {error}")
        if "total" not in levels:
            raise SystemExit(f"jitter: {run / 'phase_noise.csv'} has no total")
        folder = Path(arguments.plot or ROOT / "doc" / "plots")
        folder.mkdir(parents=True, exist_ok=True)
        write_plot(folder / f"phase_noise_{run.name}.png", frequency, levels, run.name)
        return

    try:
        env = corner()
        found = measure_corner(env)
        found["vdd"] = env["vdd"]
        levels, ramp, point, transfer, ring_open = budget(found)
        values = figures(found, levels, ramp, point, transfer, ring_open)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
    write_csv(env["folder"] / "phase_noise.csv", levels)
    sens = found["sensitivity"]
    (env["folder"] / "isf.csv").write_text(
        "x,dphi_per_q\n" + "".join(f"{a:.5f},{b:.6e}\n" for a, b in zip(sens.x, sens.values)))

    print("# estimate: ISF and .noise of the extracted ring, .noise of the schematic blocks, loop model at bw_lo")
    print(f"# cpu by run (s): " + " ".join(f"{name}:{seconds:.1f}" for name, seconds in found["cpu"].items()))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {sum(found['cpu'].values()):.1f}")


if __name__ == "__main__":
    main()
