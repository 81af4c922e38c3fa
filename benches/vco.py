#!/usr/bin/env python3
"""Oscillator bench: tuning curves of every band, band plan figures, gain, power and buffer duty."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bandplan, measure, spice  # noqa: E402

BANDS = list(range(16))
VC_FRACTIONS = (0.28, 0.47, 0.67)
OPERATING_MHZ = [400 + 50 * k for k in range(9)]
TARGET_MHZ = 800.0
STOP_NS = 80.0  # the slowest bands at ss run near 200 MHz and start late
SETTLE_NS = 4.0
STEP_PS = 20.0
STEPS_A_CYCLE = 50
GUESS_SPAN = 1.2  # below every band's span from its middle point to its top
SLOW_BANDS = 8
PROCESSES = 2
CYCLES = 20


# DECKS

def circuit(vdd, loads=False):
    """Oscillator and its bias, with the divider and output buffer on clk if loads; vc and bands set by alter."""
    text = f"""
Vdd_osc vdd_osc 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vdd_aux vdd 0 {vdd}

* real bias, its other outputs in their blocks' input diodes
xbias vdd ib_cp ib_ota ib_ramp ib vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMramp ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls through 1 kOhm, en with 100 ps edges
Vvc vc_src 0 0
Rvc vc_src vc 1k
Ven en_src 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
Ren en_src en 1k
Vb3 b3_src 0 0
Vb2 b2_src 0 0
Vb1 b1_src 0 0
Vb0 b0_src 0 0
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k

xctrl vc en ib vring vdd_osc 0 vco_ctrl
xring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 0 ring
xbuf p3 n3 clk clkb vdd_buf 0 ring_buf
Cwire_clkb clkb 0 5f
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


def deck(runs, vdd, folder, tag, temp=None, loads=False, stop_ns=STOP_NS):
    """One ngspice deck that loops over its runs with alter; temp (C) overrides the corner's.

    A run is (name, band, vc) or (name, band, vc, largest step in ps).
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f"* oscillator tuning runs {tag}", f".include {header}", f".include {netlist}", circuit(vdd, loads),
             ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    for run in runs:
        name, band, vc = run[:3]
        step_ps = run[3] if len(run) > 3 else STEP_PS
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
        for k, bit in zip((3, 2, 1, 0), bits):
            lines.append(f"alter Vb{k} dc = {vdd * bit:.4f}")
        lines.append(f"alter Vvc dc = {vc:.5f}")
        lines.append(f"tran {step_ps:g}p {stop_ns}n 0 {step_ps:g}p")
        lines.append(f"wrdata {folder / (name + '.dat')} v(clk) i(Vdd_osc) i(Vdd_buf)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_all(runs, vdd, folder, tag, temp=None, loads=False, stop_ns=STOP_NS):
    """Split the runs over at most two ngspice processes; returns their CPU seconds."""
    groups = [runs[k::PROCESSES] for k in range(PROCESSES)]
    decks = [(f"vco_{tag}{k}", deck(group, vdd, folder, f"{tag}{k}", temp, loads, stop_ns))
             for k, group in enumerate(groups) if group]
    return sum(run.cpu_s for run in spice.run_many(decks, folder, PROCESSES).values())


# MEASURES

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


def step_for(mhz):
    """Largest step (ps) for STEPS_A_CYCLE steps a cycle at about mhz, never above 4 x STEP_PS."""
    return round(min(4 * STEP_PS, max(STEP_PS, 1e6 / (STEPS_A_CYCLE * mhz))), 1)


def vc_for(frequencies, vcs, target):
    """Piecewise-linear inverse of one tuning curve, with its local slope."""
    for k in range(len(vcs) - 1):
        low, high = frequencies[k], frequencies[k + 1]
        if low <= target <= high:
            slope = (high - low) / (vcs[k + 1] - vcs[k])
            return vcs[k] + (target - low) / slope, slope
    return None, None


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
    vcs = [round(fraction * vdd, 5) for fraction in VC_FRACTIONS]

    # TUNING CURVES
    # The tops run first; each lower point then takes the largest step that its top allows.
    # The slow half of the bank is slower than band 7, whose top sets the step of their tops.
    top = len(vcs) - 1
    runs = [(f"b{band:02d}_v{top}", band, vcs[top]) for band in BANDS if band < SLOW_BANDS]
    cpu = run_all(runs, vdd, folder, "top")
    results = {name: analyse(folder / f"{name}.dat", vdd) for name, _, _ in runs}
    step = step_for(results[f"b{SLOW_BANDS - 1:02d}_v{top}"]["mhz"])
    runs = [(f"b{band:02d}_v{top}", band, vcs[top], step) for band in BANDS if band >= SLOW_BANDS]
    cpu += run_all(runs, vdd, folder, "slowtop")
    results.update({run[0]: analyse(folder / f"{run[0]}.dat", vdd) for run in runs})
    lower = [(f"b{band:02d}_v{k}", band, vcs[k], step_for(results[f"b{band:02d}_v{top}"]["mhz"] / GUESS_SPAN))
             for band in BANDS for k in range(top)]
    cpu += run_all(lower, vdd, folder, "tune")
    results.update({run[0]: analyse(folder / f"{run[0]}.dat", vdd) for run in lower})
    curves = {band: [results[f"b{band:02d}_v{k}"]["mhz"] for k in range(len(vcs))] for band in BANDS}

    # BAND PLAN
    figures = band_plan(curves, vdd)
    guard = bandplan.drift_guard()
    tops = {b: curves[b][-1] for b in BANDS}
    bottoms = {b: curves[b][0] for b in BANDS}
    margins = bandplan.search_margins(tops, bottoms, guard)
    for (f_lo, f_hi), (searched, margin) in margins.items():
        figures[f"search_band_{f_lo}_{f_hi}"] = -1 if searched is None else searched
        figures[f"search_margin_{f_lo}_{f_hi}_mhz"] = margin
    figures["search_margin_mhz"] = min(margin for _, margin in margins.values())
    figures["drift_guard"] = guard

    # 800 MHZ POINT
    band = bandplan.searched_band(tops, TARGET_MHZ, guard)
    if band is None:
        raise SystemExit("vco: no band reaches 800 MHz with its guard and spare")
    vc, slope = vc_for(curves[band], vcs, TARGET_MHZ)
    if vc is None:
        raise SystemExit(f"vco: band {band} does not hold 800 MHz inside the tuning range")
    # One secant step on the chosen band, so that power and duty are taken at 800 MHz. Only the last run
    # carries the divider and output buffer, which make a run about five times slower; the ring buffer
    # keeps them off the ring, so the tuning runs leave clk without them.
    for attempt in range(2):
        name = f"b{band:02d}_f800_{attempt}"
        cpu += run_all([(name, band, vc)], vdd, folder, f"p800_{attempt}_", loads=attempt == 1)
        point = analyse(folder / f"{name}.dat", vdd)
        vc += (TARGET_MHZ - point["mhz"]) / slope
    figures.update({
        "band_800": band,
        "vc_800_v": vc,
        "vc_800_frac": vc / vdd,
        "kvco_mhz_per_v": slope,
        "f800_check_mhz": point["mhz"],
        "power_mw": point["osc_mw"],
        "buf_power_mw": point["buf_mw"],
        "duty_pct": point["duty_pct"],
        "cpu_s": cpu,
    })

    write_csv(folder / "tuning.csv", vcs, curves)
    plot_folder = arguments.plot or os.environ.get("PLOT_DIR")
    if plot_folder:
        Path(plot_folder).mkdir(parents=True, exist_ok=True)
        write_plot(Path(plot_folder) / f"tuning_{corner or 'run'}.png", vcs, curves, corner)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
