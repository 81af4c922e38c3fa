#!/usr/bin/env python3
"""Oscillator bench: every band at the corner and at both ends of the temperature range, band plan, drift, gain, power and buffer duty."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bandplan, measure, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

BANDS = list(range(16))
VC_FRACTIONS = (bandplan.BOTTOM_FRACTION, 0.47, bandplan.TOP_FRACTION)
OPERATING_MHZ = [400 + 50 * k for k in range(9)]
TARGET_MHZ = 800.0
COLD_C, HOT_C = -40, 125
CASES = [(COLD_C, HOT_C), (HOT_C, COLD_C)]  # search temperature, hold temperature
HOLD_TARGETS = {800.0: (750, 800), 400.0: (400, 450)}  # held target and the pair whose search chose its band
PUMP_LOW, PUMP_HIGH = 0.28, 0.67

# Points beyond the pump range, run only when a held target falls outside it, so that the figure
# says how far the loop has to go rather than only that it leaves the range.
BEYOND_HIGH = (0.8, 0.9, 1.0)
BEYOND_LOW = (0.2, 0.12)

# SEGMENTS
# Each deck holds one vc level at one temperature and steps the bands through one transient. vc starts
# settled at the operating point, because a vc step takes over 30 ns to settle to 0.05% at ss and
# -40 C. A band step settles within 4 ns to 0.02%. After the kick the frequency still creeps by up to
# 0.3% over the next 200 ns at 125 C, with vco_ctrl settled, so the first band is measured again at
# the end of the deck and the two must agree within that.
START_NS = 8.0          # bias at its operating point, ring kicked from a differential .ic
BAND_SETTLE_NS = 4.0
WINDOW_NS = 4.0
WINDOW_PERIODS = 2.5    # at least three whole periods of rising or falling crossings
STEADY = 0.002          # largest change between the first and last period of a window
SETTLED = 0.003         # largest change of the first band between the start and the end of a deck
RETRY_FACTOR = 4        # settling times of a deck that is run again
RETRY_PERIODS = 5.0
FAST_BANDS = 8          # bands below this run at STEP_PS, the rest at SLOW_STEP_PS
STEP_PS = 20.0
SLOW_STEP_PS = 30.0     # 50 steps a cycle up to 670 MHz
PROCESSES = 2

# The window of a point is sized from a low guess of its frequency, below every corner's, and a
# short window is caught and run again. A band's top falls about as 1 / (1 + 0.16 band).
GUESS_TOP_MHZ = 900.0
GUESS_BAND_SLOPE = 0.17
GUESS_FRACTION = {VC_FRACTIONS[0]: 0.56, VC_FRACTIONS[1]: 0.75}
OTHER_END = 0.88        # the other temperature's windows are sized from the corner's frequencies times this

# 800 MHz point with the divider and output buffer, which make a run about five times slower
LOADED_SETTLE_NS = 8.0
CYCLES = 20
SETTLE_NS = 4.0


# DECKS

def circuit(vdd, loads=False):
    """Oscillator and its bias, with the divider and output buffer on clk if loads; vc and bands driven by pwl."""
    text = f"""
Vdd_osc vdd_osc 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vdd_aux vdd 0 {vdd}

* real bias, its other outputs in their blocks' input diodes
xbias vdd ib_cp ib_ota ib_ramp ib vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMramp ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls through 1 kOhm
Ven en_src 0 {vdd}
Ren en_src en 1k
Rvc vc_src vc 1k
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k

xctrl vc en ib vring vdd_osc 0 vco_ctrl
xring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 0 ring
xbuf p3 n3 clk clkb vdd_buf 0 ring_buf
Cwire_clkb clkb 0 5f

* The bias and vco_ctrl start settled at the operating point, where the ring is held in a
* differential state, so the ring oscillates within a few ns of t = 0.
.ic v(p0)=1.2 v(n0)=0 v(p1)=0 v(n1)=1.2 v(p2)=1.2 v(n2)=0 v(p3)=0 v(n3)=1.2
"""
    if not loads:
        return text

    # The divider at n = 16 and the enabled output buffer with its tile clock load share one supply,
    # so that Vdd_buf carries the ring buffer alone.
    return text + f"""
Vdd_load vdd_load 0 {vdd}
xdiv clk vdd_load 0 0 0 0 fb tap vdd_load 0 div
xout clk vdd_load out vdd_load 0 outbuf
Cload out 0 0.5p
"""


@dataclass(frozen=True)
class Segment:
    band: int
    fraction: float
    start_ns: float     # where the window opens, after the point's settling time
    stop_ns: float


def guess_mhz(band, fraction):
    """Low guess of a point's frequency, for its window length only."""
    return GUESS_TOP_MHZ / (1 + GUESS_BAND_SLOPE * band) * GUESS_FRACTION.get(fraction, 1.0)


def schedule(bands, fraction, window_mhz=None, retry=False):
    """Segments of one deck: the bands in rising order at one vc fraction, then the first band again.

    window_mhz maps a band to the MHz that sizes its window, in place of the guess.
    """
    window_mhz = window_mhz or {}
    factor = RETRY_FACTOR if retry else 1
    periods = RETRY_PERIODS if retry else WINDOW_PERIODS
    bands = sorted(bands)
    steps = bands + bands[:1] if len(bands) > 1 else bands
    segments, t = [], 0.0
    for index, band in enumerate(steps):
        settle = factor * (START_NS if index == 0 else BAND_SETTLE_NS)
        window = max(WINDOW_NS, periods * 1e3 / window_mhz.get(band, guess_mhz(band, fraction)))
        segments.append(Segment(band, fraction, t + settle, t + settle + window))
        t += settle + window
    return segments


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.5f}" for t, v in points) + ")"


def sources(segments, vdd, edge_ns=0.1):
    """vc at the segments' level and pwl band bits, each changing where the previous window closes."""
    first = segments[0]
    if any(segment.fraction != first.fraction for segment in segments):
        raise ValueError("one deck holds one vc level")
    bits = {k: [(0, vdd * (first.band >> k & 1))] for k in range(4)}
    for before, segment in zip(segments, segments[1:]):
        t = before.stop_ns
        for k in range(4):
            level = vdd * (segment.band >> k & 1)
            if level != bits[k][-1][1]:
                bits[k] += [(t, bits[k][-1][1]), (t + edge_ns, level)]
    lines = [f"Vvc vc_src 0 {first.fraction * vdd:.5f}"]
    lines += [f"Vb{k} b{k}_src 0 {pwl(bits[k])}" for k in (3, 2, 1, 0)]
    return "\n".join(lines)


def sweep_deck(segments, vdd, temp_c, step_ps, data, title):
    """One transient through the segments at temp_c; p3 and n3 to data."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stop = segments[-1].stop_ns
    return "\n".join([
        f"* oscillator sweep {title}", f".include {header}", f".include {netlist}", circuit(vdd),
        sources(segments, vdd),
        ".control", "set num_threads=1", "option method=trap", f"option temp={temp_c:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {step_ps:g}p {stop:.6g}n 0 {step_ps:g}p",
        f"wrdata {data} v(p3) v(n3)",
        "quit", ".endc", ".end", ""])


def loaded_deck(band, vc, vdd, temp_c, data):
    """The 800 MHz point with the divider and output buffer on clk, for power and duty."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    segment = Segment(band, vc / vdd, START_NS + LOADED_SETTLE_NS,
                      START_NS + LOADED_SETTLE_NS + (CYCLES + 1.5) * 1e3 / TARGET_MHZ)
    return "\n".join([
        "* oscillator at 800 MHz with its loads", f".include {header}", f".include {netlist}",
        circuit(vdd, loads=True), sources([segment], vdd),
        ".control", "set num_threads=1", "option method=trap", f"option temp={temp_c:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP_PS:g}p {segment.stop_ns:.6g}n 0 {STEP_PS:g}p",
        f"wrdata {data} v(clk) i(Vdd_osc) i(Vdd_buf)",
        "quit", ".endc", ".end", ""])


def simulated_temperatures(log):
    """Temperatures that ngspice reports for the analyses of one log."""
    return {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log)}


def check_temperature(name, log, temp_c):
    seen = simulated_temperatures(log)
    if seen != {float(temp_c)}:
        raise SimulationError(f"{name} was simulated at {sorted(seen)} C, not {temp_c} C")


# MEASURES

def window_frequency(t, difference, start, stop):
    """MHz from the whole periods between like zero crossings of p3 - n3 in [start, stop] s, and the
    change between the first and the last of them; (MHz or None, None) with fewer than three periods."""
    periods = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, difference, 0.0, edge)
        edges = edges[(edges >= start) & (edges <= stop)]
        periods += [(begin, end - begin) for begin, end in zip(edges, edges[1:])]
    if not periods:
        return None, None
    periods.sort()
    mhz = 1e-6 / float(np.mean([period for _, period in periods]))
    if len(periods) < 3:
        return mhz, None
    return mhz, abs(periods[-1][1] / periods[0][1] - 1)


def read_sweep(path, segments):
    """{band: MHz} of one deck, what made it unusable (a short or unsteady window, or a first band
    that moved by the end), and how far the first band moved."""
    wave = {name.lower(): vector for name, vector in spice.table(path).items()}
    t, difference = wave["time"], wave["v(p3)"] - wave["v(n3)"]
    found, faults, moved = {}, [], 0.0
    for index, segment in enumerate(segments):
        mhz, change = window_frequency(t, difference, segment.start_ns * 1e-9, segment.stop_ns * 1e-9)
        if change is None:
            faults.append(f"band {segment.band} short window")
        elif change > STEADY:
            faults.append(f"band {segment.band} unsteady by {100 * change:.2f}%")
        if index and segment.band == segments[0].band:
            first = found[segment.band]
            if first and mhz:
                moved = mhz / first - 1
                if abs(moved) > SETTLED:
                    faults.append(f"band {segment.band} moved by {100 * moved:.2f}%")
        else:
            found[segment.band] = mhz
    return found, faults, moved


def analyse(path, vdd):
    """Frequency, duty and supply powers over the last cycles of one run."""
    wave = {name.lower(): vector for name, vector in measure.read_wrdata(path).items()}
    t, clk = wave["time"], wave["v(clk)"]
    rises = measure.crossings(t, clk, vdd / 2, "rise")
    falls = measure.crossings(t, clk, vdd / 2, "fall")
    if len(rises) < 2:
        raise SystemExit(f"vco: {path.stem} did not oscillate")
    rises = rises[rises > rises[0] + SETTLE_NS * 1e-9]
    if len(rises) < 5:
        raise SystemExit(f"vco: {path.stem} did not oscillate ({len(rises)} edges in the window)")
    rises = rises[-(CYCLES + 1):]
    start, stop = rises[0], rises[-1]
    period = (stop - start) / (len(rises) - 1)
    highs = []
    for rise in rises[:-1]:
        after = falls[falls > rise]
        highs.append(after[0] - rise)

    def power(vector):
        return 1e3 * measure.average_power(t, wave[vector], vdd, start, stop)

    return {"mhz": 1e-6 / period, "duty_pct": 100 * np.mean(highs) / period,
            "osc_mw": power("i(vdd_osc)"), "buf_mw": power("i(vdd_buf)")}


def vc_for(frequencies, vcs, target):
    """Piecewise-linear inverse of one tuning curve, with its local slope."""
    for k in range(len(vcs) - 1):
        low, high = frequencies[k], frequencies[k + 1]
        if low <= target <= high:
            slope = (high - low) / (vcs[k + 1] - vcs[k])
            return vcs[k] + (target - low) / slope, slope
    return None, None


# POINTS

class Frequencies:
    """MHz per (temperature, band, vc fraction), each point simulated once."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.mhz = {}
        self.cpu_s = 0.0
        self.decks = 0
        self.moved = 0.0    # largest move of a deck's first band, signed

    @staticmethod
    def step(band):
        return STEP_PS if band < FAST_BANDS else SLOW_STEP_PS

    def measure(self, wanted, window_mhz=None, quiet=False):
        """Simulate the (temp, band, fraction) points not yet known, one deck per temperature, step and vc.

        window_mhz maps a point to the MHz that sizes its window. A deck with a short or unsteady
        window, or whose first band moved, is run again with longer settling times and windows; a
        second miss ends the bench, or with quiet leaves its points out (None) with a note.
        """
        window_mhz = window_mhz or {}
        groups = {}
        for temp, band, fraction in sorted({p for p in wanted if p not in self.mhz}):
            groups.setdefault((temp, self.step(band), fraction), []).append(band)
        missed = self._round(groups, window_mhz, retry=False)
        if not missed:
            return
        print("note: run again with longer settling times: " + "; ".join(
            f"bands {', '.join(map(str, bands))} at {fraction:.4f} vdd and {temp:g} C"
            for (temp, _, fraction), bands in sorted(missed.items())))
        window_mhz = {**window_mhz, **{(temp, band, fraction): mhz for (temp, _, fraction), found in
                                       missed.items() for band, mhz in found.items() if mhz}}
        missed = self._round({key: sorted(found) for key, found in missed.items()}, window_mhz, retry=True)
        for (temp, _, fraction), found in sorted(missed.items()):
            message = (f"bands {', '.join(map(str, sorted(found)))} at {fraction:.4f} vdd and {temp:g} C "
                       f"gave no steady windows after a second run with longer settling times")
            if not quiet:
                raise SimulationError(message)
            print(f"note: {message}, points left out")
            self.mhz.update({(temp, band, fraction): None for band in found})

    def _round(self, groups, window_mhz, retry):
        decks, plans = [], {}
        for (temp, step_ps, fraction), bands in sorted(groups.items()):
            name = f"vco_sweep{self.decks:02d}"
            self.decks += 1
            sizes = {b: window_mhz[(temp, b, fraction)] for b in bands if (temp, b, fraction) in window_mhz}
            if retry:
                sizes = {b: min(sizes.get(b, np.inf), guess_mhz(b, fraction)) for b in bands}
            segments = schedule(bands, fraction, sizes, retry)
            data = self.folder / f"{name}.dat"
            decks.append((name, sweep_deck(segments, self.vdd, temp, step_ps, data, f"{temp:g} C")))
            plans[name] = ((temp, step_ps, fraction), segments, data)
        runs = spice.run_many(decks, self.folder, PROCESSES)
        missed = {}
        for name, (key, segments, data) in plans.items():
            self.cpu_s += runs[name].cpu_s
            check_temperature(name, runs[name].log, key[0])
            found, faults, moved = read_sweep(data, segments)
            if faults:
                print(f"note: {name} at {key[2]:.4f} vdd and {key[0]:g} C: {', '.join(faults)}")
                missed[key] = found
            else:
                self.mhz.update({(key[0], band, key[2]): mhz for band, mhz in found.items()})
                self.moved = max(self.moved, moved, key=abs)
        return missed

    def curve(self, temp, band):
        """vc fractions and MHz of every known point of one band at one temperature."""
        points = sorted((f, mhz) for (t, b, f), mhz in self.mhz.items() if t == temp and b == band and mhz)
        return [p[0] for p in points], [p[1] for p in points]

    def at(self, temp, fraction):
        return {band: self.mhz[(temp, band, fraction)] for band in BANDS}


def hold_fractions(table, cases):
    """vc fraction that gives each case's target in its band at its hold temperature, with the
    frequency at the solved point; None when out of reach. cases maps a name to (temp, band, target).

    The curve bends hard above 0.67 vdd, where vco_ctrl runs out of headroom, so the point solved on
    the tuning points is simulated and joins the curve before the last solve.
    """
    table.measure([(temp, band, f) for temp, band, _ in cases.values() for f in VC_FRACTIONS])
    beyond = []
    for temp, band, target in cases.values():
        _, frequencies = table.curve(temp, band)
        if target > frequencies[-1]:
            beyond += [(temp, band, f) for f in BEYOND_HIGH]
        elif target < frequencies[0]:
            beyond += [(temp, band, f) for f in BEYOND_LOW]
    table.measure(beyond, quiet=True)

    solved = {}
    for name, (temp, band, target) in cases.items():
        fractions, frequencies = table.curve(temp, band)
        fraction, _ = vc_for(frequencies, fractions, target)
        solved[name] = None if fraction is None else round(fraction, 4)
    table.measure([(cases[name][0], cases[name][1], f) for name, f in solved.items() if f is not None],
                  window_mhz={(cases[name][0], cases[name][1], f): cases[name][2] for name, f in solved.items()
                              if f is not None})

    results = {}
    for name, (temp, band, target) in cases.items():
        if solved[name] is None:
            results[name] = (None, None)
            continue
        check = table.mhz[(temp, band, solved[name])]
        fractions, frequencies = table.curve(temp, band)
        refined, _ = vc_for(frequencies, fractions, target)
        results[name] = (None, None) if refined is None else (round(refined, 4), check)
    return results


# FIGURES

def band_plan(curves, vdd):
    """Band plan figures from each band's frequencies (MHz) at VC_FRACTIONS of vdd."""
    bands = sorted(curves)
    for band in bands:
        if np.any(np.diff(curves[band]) <= 0):
            raise SystemExit(f"vco: band {band} does not rise with vc: {curves[band]}")
    pairs = list(zip(OPERATING_MHZ[:-1], OPERATING_MHZ[1:]))
    metrics = measure.band_metrics(curves, VC_FRACTIONS, pairs, vdd)

    # The band search assumes that every band is slower than the one below it.
    ratios = [np.asarray(curves[a], float) / np.asarray(curves[b], float) for a, b in zip(bands, bands[1:])]
    for band, ratio in zip(bands[1:], ratios):
        if np.any(ratio <= 1):
            raise SystemExit(f"vco: band {band} is not slower than the band below it: {ratio}")
    figures = {
        "fmin_mhz": metrics["fmin_mhz"],
        "fmax_mhz": metrics["fmax_mhz"],
        "pair_margin_mhz": metrics["pair_margin_mhz"],
        "span_min": min(metrics["span"].values()),
        "bank_ratio": metrics["bank_ratio"],
        "step_max": max(ratio.max() for ratio in ratios),
    }
    for b in bands:
        figures[f"span_b{b:02d}"] = metrics["span"][b]
    return figures


def search_figures(tops, bottoms, guard, suffix=""):
    """Band taken and bottom-check margin per pair, at the worst tap phase, and their minimum."""
    figures = {}
    margins = bandplan.search_margins(tops, bottoms, guard)
    for (f_lo, f_hi), (band, margin) in margins.items():
        figures[f"search_band_{f_lo}_{f_hi}{suffix}"] = -1 if band is None else band
        figures[f"search_margin_{f_lo}_{f_hi}{suffix}_mhz"] = margin
    figures[f"search_margin{suffix}_mhz"] = min(margin for _, margin in margins.values())
    return figures


def drift_figures(tops, bottoms, guard):
    """Drift between COLD_C and HOT_C, and the coverage of the bank with the guard in whole counts.

    tops and bottoms map each temperature to {band: MHz}; the bottoms of the bands that a search
    takes at either temperature, and of the slowest band, enter the drift.
    """
    pairs = bandplan.PAIRS_MHZ
    checked = {bandplan.searched_band(tops[t], pair, guard) for t in (COLD_C, HOT_C) for pair in pairs}
    checked = sorted((checked - {None}) | {max(BANDS)})

    # Points that no pair can use (above the highest reach or below the lowest bottom limit at both
    # temperatures) are printed in drift_all_pct but left out of drift_pct.
    low = bandplan.limits(pairs[0], guard).bottom_mhz
    high = bandplan.limits(pairs[-1], guard).reach_mhz
    used, every = [], []
    for band in BANDS:
        for points, bands in ((tops, BANDS), (bottoms, checked)):
            if band not in bands:
                continue
            cold, hot = points[COLD_C][band], points[HOT_C][band]
            drift = 100 * (hot / cold - 1)
            every.append(drift)
            if min(cold, hot) <= high and max(cold, hot) >= low:
                used.append(drift)
    figures = {"drift_pct": max(abs(d) for d in used), "drift_all_pct": max(abs(d) for d in every),
               "drift_low_pct": min(used), "drift_high_pct": max(used)}

    figures["guard_low_margin_mhz"] = low - max(min(bottoms[t].values()) for t in (COLD_C, HOT_C))
    figures["guard_high_margin_mhz"] = min(max(tops[t].values()) for t in (COLD_C, HOT_C)) - high
    for temp, label in ((COLD_C, "cold"), (HOT_C, "hot")):
        own = search_figures(tops[temp], bottoms[temp], guard, f"_{label}")
        figures[f"search_margin_{label}_mhz"] = own[f"search_margin_{label}_mhz"]
    figures["search_margin_temp_mhz"] = min(figures["search_margin_cold_mhz"], figures["search_margin_hot_mhz"])
    return figures


def hold_figures(table, tops, guard):
    """vc fraction that holds each target at one end of the range after a search at the other."""
    figures, fractions, cases = {}, [], {}
    label = {COLD_C: "cold", HOT_C: "hot"}
    for target, pair in HOLD_TARGETS.items():
        for search, hold in CASES:
            case = f"{target:.0f}_{label[search]}_{label[hold]}"
            band = bandplan.searched_band(tops[search], pair, guard)
            figures[f"band_{target:.0f}_{label[search]}"] = band if band is not None else -1
            if band is None:
                print(f"note: the search takes no band for {pair[0]}/{pair[1]} MHz at {search} C, "
                      f"case {case} counted as failing")
                figures[f"vc_frac_{case}"] = 1.0 if target == pair[1] else 0.0
            else:
                cases[case] = (hold, band, target)

    for case, (fraction, check) in hold_fractions(table, cases).items():
        hold, band, target = cases[case]
        if fraction is None:
            sweep, frequencies = table.curve(hold, band)
            fraction = 0.0 if target < frequencies[0] else 1.0
            print(f"note: band {band} no longer reaches {target:.0f} MHz at {hold} C "
                  f"({frequencies[0]:.1f} to {frequencies[-1]:.1f} MHz over vc {sweep[0]:.2f} to "
                  f"{sweep[-1]:.2f} vdd), case {case} printed as {fraction:.1f}")
        else:
            figures[f"f_check_{case}_mhz"] = check
            if not PUMP_LOW <= fraction <= PUMP_HIGH:
                print(f"note: case {case} needs vc {fraction:.3f} vdd in band {band}, "
                      f"outside the matched pump range {PUMP_LOW} to {PUMP_HIGH} vdd")
        figures[f"vc_frac_{case}"] = fraction
    fractions = [value for name, value in figures.items() if name.startswith("vc_frac_")]
    figures["drift_vc_max_frac"] = max(fractions)
    figures["drift_vc_min_frac"] = min(fractions)
    return figures


# OUTPUT

def write_csv(path, vcs, curves):
    rows = ["band," + ",".join(f"f_mhz_vc{v:.3f}" for v in vcs)]
    for band in BANDS:
        rows.append(f"{band}," + ",".join(f"{f:.2f}" for f in curves[band]))
    path.write_text("\n".join(rows) + "\n")


def read_csv(path):
    """vcs (V) and curves {band: MHz at each vc} from a tuning.csv that write_csv made."""
    lines = Path(path).read_text().split()
    header = lines[0].split(",")
    if header[0] != "band" or not all(name.startswith("f_mhz_vc") for name in header[1:]):
        raise ValueError(f"{path} is not a tuning table")
    vcs = [float(name[len("f_mhz_vc"):]) for name in header[1:]]
    curves = {int(row.split(",")[0]): [float(x) for x in row.split(",")[1:]] for row in lines[1:]}
    if sorted(curves) != BANDS or any(len(c) != len(vcs) for c in curves.values()):
        raise ValueError(f"{path} does not hold every band at every vc")
    return vcs, curves


def write_points(path, table):
    rows = ["temp_c,band,vc_frac,f_mhz"]
    for (temp, band, fraction), mhz in sorted(table.mhz.items()):
        rows.append(f"{temp:g},{band},{fraction:.4f},{'none' if mhz is None else f'{mhz:.2f}'}")
    path.write_text("\n".join(rows) + "\n")


def write_plot(path, vcs, curves, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=72)
    for band in BANDS:
        axes.plot(vcs, curves[band], marker=".", linewidth=0.8, label=str(band))
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning per band, extracted ring, {corner}", fontsize=9)
    axes.legend(fontsize=5, ncol=2, title="band", title_fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="folder for the tuning plot")
    parser.add_argument("--replot", metavar="RUN", help="draw doc/plots/tuning_CORNER.png from a run folder and stop")
    arguments = parser.parse_args()
    if arguments.replot:
        run = Path(arguments.replot)
        vcs, curves = read_csv(run / "tuning.csv")
        folder = Path(arguments.plot or ROOT / "doc" / "plots")
        folder.mkdir(parents=True, exist_ok=True)
        write_plot(folder / f"tuning_{run.name}.png", vcs, curves, run.name)
        return

    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    own_c = float(os.environ["SIGNOFF_TEMP"])
    guard = bandplan.drift_guard()
    table = Frequencies(folder, vdd)

    # EVERY BAND AT THE CORNER, TOPS AND BOTTOMS AT BOTH ENDS OF THE RANGE
    low, top = VC_FRACTIONS[0], VC_FRACTIONS[-1]
    table.measure([(own_c, band, fraction) for band in BANDS for fraction in VC_FRACTIONS])
    ends = [(temp, band, fraction) for temp in (COLD_C, HOT_C) for band in BANDS for fraction in (low, top)]
    table.measure(ends, window_mhz={(temp, band, fraction): OTHER_END * table.mhz[(own_c, band, fraction)]
                                    for temp, band, fraction in ends})
    temperatures = sorted({own_c, COLD_C, HOT_C})
    tops = {temp: table.at(temp, top) for temp in temperatures}
    bottoms = {temp: table.at(temp, low) for temp in temperatures}
    vcs = [round(fraction * vdd, 5) for fraction in VC_FRACTIONS]
    curves = {band: [table.mhz[(own_c, band, f)] for f in VC_FRACTIONS] for band in BANDS}

    # BAND PLAN AT THE CORNER
    figures = band_plan(curves, vdd)
    figures.update(search_figures(tops[own_c], bottoms[own_c], guard))
    figures["drift_guard"] = guard

    # DRIFT AND HOLD OVER TEMPERATURE
    figures["temp_cold_c"], figures["temp_hot_c"] = COLD_C, HOT_C
    figures.update(drift_figures(tops, bottoms, guard))
    figures.update(hold_figures(table, tops, guard))

    # 800 MHZ POINT
    band = bandplan.searched_band(tops[own_c], HOLD_TARGETS[TARGET_MHZ], guard)
    if band is None:
        raise SystemExit("vco: the search takes no band for 750/800 MHz")
    vc, slope = vc_for(curves[band], vcs, TARGET_MHZ)
    if vc is None:
        raise SystemExit(f"vco: band {band} does not hold 800 MHz inside the tuning range")
    # One secant step on an unloaded point, so that power and duty are taken at 800 MHz with the
    # divider and output buffer on clk.
    probe = round(vc / vdd, 5)
    table.measure([(own_c, band, probe)], window_mhz={(own_c, band, probe): TARGET_MHZ})
    vc += (TARGET_MHZ - table.mhz[(own_c, band, probe)]) / slope
    data = folder / "vco_loaded.dat"
    run = spice.run_many([("vco_loaded", loaded_deck(band, vc, vdd, own_c, data))], folder, 1)["vco_loaded"]
    check_temperature("vco_loaded", run.log, own_c)
    point = analyse(data, vdd)
    figures.update({
        "band_800": band,
        "vc_800_v": vc,
        "vc_800_frac": vc / vdd,
        "kvco_mhz_per_v": slope,
        "f800_check_mhz": point["mhz"],
        "power_mw": point["osc_mw"],
        "buf_power_mw": point["buf_mw"],
        "duty_pct": point["duty_pct"],
        "sweep_decks": table.decks,
        "repeat_moved_pct": 100 * table.moved,
        "cpu_s": table.cpu_s + run.cpu_s,
    })

    write_csv(folder / "tuning.csv", vcs, curves)
    write_points(folder / "points.csv", table)
    plot_folder = arguments.plot or os.environ.get("PLOT_DIR")
    if plot_folder:
        Path(plot_folder).mkdir(parents=True, exist_ok=True)
        write_plot(Path(plot_folder) / f"tuning_{corner or 'run'}.png", vcs, curves, corner)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
