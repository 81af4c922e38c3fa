#!/usr/bin/env python3
"""Ring current source bench: headroom over the tuning range and at every band's top, and its noise at the 800 MHz point."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bandplan, measure, spice  # noqa: E402

TARGET_MHZ = 800.0
SEARCH_BANDS = 8  # bands 0 to 8 are run: the search counts band 8 first, and the slow half tops out far below 800 MHz
TOP_FRACTION = bandplan.TOP_FRACTION
TUNE_FRACTIONS = (0.34, 0.40, 0.46, 0.52, 0.58, 0.64, 0.67)
SWEEP_POINTS = 14
SWEEP_FRACTIONS = (bandplan.BOTTOM_FRACTION, TOP_FRACTION)
END_TEMPS = (-40.0, 125.0)
HEAD_BANDS = list(range(16))
START_NS = 45.0  # the ring starts 10 to 43 ns after en
SEGMENT_NS = 14.0
WINDOW_NS = 9.0
EDGES = 4
# The slowest band tops out near 300 MHz at ss and -40 C, so its vring is read over two whole periods.
HEAD_SEGMENT_NS = 16.0
HEAD_WINDOW_NS = 11.0
HEAD_EDGES = 3
STEP_PS = 20.0
OFFSETS_HZ = (1e4, 1e5, 1e6)

# Gates on these nets mark an enable switch or a matching dummy, which sits in triode by design.
SWITCH_GATES = {"en", "enb", "vdd", "vss"}
# The share's start-up circuit works on this net and idles in triode or off once the share runs.
START_NETS = {"k"}
FET = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)", re.I)


# NETLIST

def subcircuit(netlist_text, name="vco_ctrl"):
    """Body lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def classify(body):
    """Transistors of vco_ctrl as (name, model) lists: checked, outputs and switches.

    An output drives vring directly or through an enable switch.
    """
    devices = [found.groups() for found in map(FET.match, body) if found]
    switched = {"vring"}
    for _, drain, gate, source, _, _ in devices:
        if gate.lower() in SWITCH_GATES and "vring" in (drain.lower(), source.lower()):
            switched |= {drain.lower(), source.lower()}
    checked, outputs, switches = [], [], []
    for name, drain, gate, source, _, model in devices:
        entry = (name.lower(), model.lower())
        if drain.lower() == source.lower():
            continue  # gate capacitor
        if gate.lower() in SWITCH_GATES or START_NETS & {drain.lower(), gate.lower()}:
            switches.append(entry)
        elif drain.lower() in switched:
            outputs.append(entry)
        else:
            checked.append(entry)
    if not checked or not outputs:
        raise ValueError("vco_ctrl holds no transistor to check, or none that drives vring")
    return checked, outputs, switches


def vector(device, parameter):
    name, model = device
    return f"@m.xctrl.{name}.m{model}[{parameter}]"


# DECKS

def circuit(vdd, ring=True):
    """Bias and current source; with ring, the ring and its buffer on a probed vring, else vring held."""
    text = f"""
Vdd vdd 0 {vdd}
xbias vdd ib_cp ib_ota ib_ramp ib vdd 0 bias
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMramp ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    if not ring:
        return text + """Vvc vc 0 dc 0 ac 1
Vring vring 0 0
Hsense sense 0 Vring 1
xctrl vc vdd ib vring vdd 0 vco_ctrl
"""
    return text + f"""Ven en_src 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
Ren en_src en 1k
xctrl vc en ib vsrc vdd 0 vco_ctrl
Vprobe vsrc vring 0
xring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 0 ring
xbuf p3 n3 clk clkb vdd 0 ring_buf
Cwire_clkb clkb 0 5f
Cload clk 0 10f
"""


def pwl(levels, segment_ns=SEGMENT_NS):
    """PWL text holding each level for one segment, the first for the start-up time, with 50 ps steps."""
    points, t = [], 0.0
    for k, level in enumerate(levels):
        points.append(f"{t:.3f}n {level:.5f}")
        t += START_NS if k == 0 else segment_ns
        points.append(f"{t - 0.05:.3f}n {level:.5f}")
    return "pwl(" + " ".join(points) + ")", t


def tran_deck(vdd, bands, vcs, path, tag, temp=None, segment_ns=SEGMENT_NS):
    """One run that steps through (band, vc) segments, at temp if given; returns the deck."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [f"* current source tuning {tag}", f".include {header}", f".include {netlist}", circuit(vdd)]
    stop = 0.0
    for bit in range(4):
        source, stop = pwl([vdd * ((band >> bit) & 1) for band in bands], segment_ns)
        lines += [f"Vb{bit} b{bit}_src 0 {source}", f"Rb{bit} b{bit}_src band{bit} 1k"]
    source, stop = pwl(vcs, segment_ns)
    lines += [f"Vvc vc_src 0 {source}", "Rvc vc_src vc 1k"]
    lines += [".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {STEP_PS:g}p {stop:.3f}n 0 {STEP_PS:g}p",
              f"wrdata {path} v(clk) v(vring) i(Vprobe)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(vdd, vc, vring, devices, noise_path, op_path, stop="10meg", every_device=False):
    """With every_device, the noise file holds each device's spectrum (V^2/Hz) beside the total."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    saves = [vector(device, parameter) for device in devices for parameter in ("vds", "vdsat")]
    return "\n".join([
        "* current source noise at the 800 MHz point", f".include {header}", f".include {netlist}",
        circuit(vdd, ring=False), ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", f"alter Vvc dc = {vc:.5f}", f"alter Vring dc = {vring:.5f}",
        "save all " + " ".join(saves), "op", f"wrdata {op_path} i(Vring) " + " ".join(saves),
        f"noise v(sense) Vvc dec 10 1k {stop}" + (" 1" if every_device else ""), "setplot noise1",
        f"wrdata {noise_path} " + ("all" if every_device else "onoise_spectrum"), "quit", ".endc", ".end", ""])


def heads_deck(vdd, points, devices, folder):
    """Operating points with vring held where the running ring set it; points maps (temp, band) to vring.

    Each point writes its own file, heads_<temp>_<band>.dat.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    saves = [vector(device, parameter) for device in devices for parameter in ("vds", "vdsat")]
    lines = ["* current source headroom at the band tops", f".include {header}", f".include {netlist}",
             circuit(vdd, ring=False), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alter Vvc dc = {TOP_FRACTION * vdd:.5f}", "save all " + " ".join(saves)]
    for (temp, band), vring in sorted(points.items()):
        lines += [f"option temp={temp:g}", f"alter Vring dc = {vring:.5f}", "op",
                  f"wrdata {folder / heads_name(temp, band)} i(Vring) " + " ".join(saves), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def heads_run(temp):
    return "heads_cold" if temp < 0 else "heads_hot"


def heads_name(temp, band):
    return f"heads_{temp:+.0f}_{band:02d}.dat"


def sweep_deck(vdd, vring, devices, temps, folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    saves = [vector(device, parameter) for device in devices for parameter in ("vds", "vdsat")]
    low, high = (fraction * vdd for fraction in SWEEP_FRACTIONS)
    step = (high - low) / (SWEEP_POINTS - 1)
    lines = ["* current source headroom over vc", f".include {header}", f".include {netlist}",
             circuit(vdd, ring=False), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alter Vring dc = {vring:.5f}", "save " + " ".join(saves)]
    for temp in temps:
        lines += [f"option temp={temp:g}", f"dc Vvc {low:.5f} {high + step / 2:.5f} {step:.6f}",
                  f"wrdata {folder / f'sweep_{temp:+.0f}.dat'} " + " ".join(saves), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASURES

def segment_windows(count, segment_ns=SEGMENT_NS, window_ns=WINDOW_NS):
    """(start, stop) in seconds of the measuring window at the end of each segment."""
    ends = START_NS + segment_ns * np.arange(count)
    return [((end - window_ns) * 1e-9, (end - 0.1) * 1e-9) for end in ends]


def segments(path, count, vdd, segment_ns=SEGMENT_NS, window_ns=WINDOW_NS, least_edges=EDGES):
    """Frequency (MHz), ring current (A) and vring (V) over whole periods in the window of each segment."""
    wave = {name.lower(): vector for name, vector in measure.read_wrdata(path, increasing=False).items()}
    # ngspice can write a breakpoint of the sources twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    if np.any(np.diff(wave["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    wave = {name: vector[keep] for name, vector in wave.items()}
    t = wave["time"]
    rises = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
    results = []
    for k, (start, stop) in enumerate(segment_windows(count, segment_ns, window_ns)):
        edges = rises[(rises >= start) & (rises <= stop)]
        if len(edges) < least_edges:
            raise SystemExit(f"vco_ctrl: segment {k} of {path.name} has {len(edges)} edges")
        inside = (t >= edges[0]) & (t <= edges[-1])
        span = t[inside][-1] - t[inside][0]
        current = np.trapezoid(wave["i(vprobe)"][inside], t[inside]) / span
        vring = np.trapezoid(wave["v(vring)"][inside], t[inside]) / span
        results.append((1e-6 * measure.mean_frequency(edges), current, vring))
    return results


def operating_point(points, target_mhz):
    """vc, current, vring and d f / d I (Hz/A) where the piecewise-linear f(vc) passes the target.

    points are (vc, MHz, A, V) in rising vc; the slope is taken over the segment that holds the target.
    """
    points = sorted(points)
    for low, high in zip(points, points[1:]):
        if low[1] <= target_mhz <= high[1]:
            weight = (target_mhz - low[1]) / (high[1] - low[1])
            vc, _, current, vring = (a + weight * (b - a) for a, b in zip(low, high))
            if high[2] == low[2]:
                raise ValueError("the ring current does not change between the segments")
            return vc, current, vring, 1e6 * (high[1] - low[1]) / (high[2] - low[2])
    raise ValueError(f"{target_mhz} MHz lies outside {points[0][1]:.1f} to {points[-1][1]:.1f} MHz")


def phase_noise_dbc(k_hz_per_a, noise_a, offset_hz):
    """Single-sideband L(f) in dBc/Hz from a current noise density (A/rtHz, single-sided)."""
    if k_hz_per_a <= 0 or noise_a <= 0 or offset_hz <= 0:
        raise ValueError("gain, noise and offset must be positive")
    return 10 * np.log10((k_hz_per_a * noise_a) ** 2 / (2 * offset_hz ** 2))


def density_at(frequency, density, offset_hz):
    """Noise density at an offset, interpolated in log-log."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] <= offset_hz <= frequency[-1]:
        raise ValueError(f"{offset_hz:g} Hz lies outside the noise run")
    if np.any(density <= 0):
        raise ValueError("noise density not positive")
    return 10 ** np.interp(np.log10(offset_hz), np.log10(frequency), np.log10(density))


def margins(table, devices):
    """Smallest |Vds| - |Vdsat| (V) of each device over a table that holds both vectors."""
    found = {}
    for device in devices:
        columns = [vector(device, parameter).lower() for parameter in ("vds", "vdsat")]
        missing = [column for column in columns if column not in table]
        if missing:
            raise ValueError(f"no {' or '.join(missing)} in the run")
        vds, vdsat = (np.asarray(table[column], float) for column in columns)
        if len(vds) == 0 or not np.all(np.isfinite(vds)) or not np.all(np.isfinite(vdsat)):
            raise ValueError(f"{device[0]}: Vds or Vdsat not read")
        found[device[0]] = float(np.min(np.abs(vds) - np.abs(vdsat)))
    return found


def worst_margins(tables, devices):
    """Smallest margin (V) of each device over the held band tops, and the (temp, band) where it falls."""
    if not tables:
        raise ValueError("no band top was held")
    found, where = {}, {}
    for key, table in sorted(tables.items()):
        for name, value in margins(table, devices).items():
            if value < found.get(name, np.inf):
                found[name], where[name] = value, key
    return found, where


def current_ratios(tables, heads):
    """Current of each held band top over the running ring's mean current at the same point."""
    ratios = {}
    for key, table in tables.items():
        running = abs(heads[key][1])
        if running == 0:
            raise ValueError(f"no ring current at {key}")
        ratios[key] = abs(float(table["i(vring)"][0])) / running
    return ratios


def check_temperature(name, log, *temps):
    """Fail unless the run's analyses were made at exactly these temperatures."""
    seen = {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log)}
    if seen != {float(t) for t in temps}:
        raise SystemExit(f"vco_ctrl: {name} was simulated at {sorted(seen)} C, not {sorted(temps)} C")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    checked, outputs, switches = classify(subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    guard = bandplan.drift_guard()
    threshold = bandplan.limits((TARGET_MHZ - 50, TARGET_MHZ), guard).reach_mhz
    cpu = 0.0

    # BAND THE SEARCH TAKES, AND EVERY BAND'S TOP AT BOTH ENDS
    top = TOP_FRACTION * vdd
    # The search counts band 8 first; the fast half and band 8 cover every band it visits from there.
    bands = list(range(SEARCH_BANDS + 1))
    decks = [("tops", tran_deck(vdd, bands, [top] * len(bands), folder / "tops.dat", "tops"))]
    for t in END_TEMPS:
        name = heads_run(t)
        decks.append((name, tran_deck(vdd, HEAD_BANDS, [top] * len(HEAD_BANDS), folder / f"{name}.dat", name,
                                      temp=t, segment_ns=HEAD_SEGMENT_NS)))
    runs = spice.run_many(decks, folder, 2)
    cpu += sum(run.cpu_s for run in runs.values())
    for t in END_TEMPS:
        check_temperature(heads_run(t), runs[heads_run(t)].log, t)
    tops = {band: mhz for band, (mhz, _, _) in zip(bands, segments(folder / "tops.dat", len(bands), vdd))}
    heads = {}
    for t in END_TEMPS:
        found = segments(folder / f"{heads_run(t)}.dat", len(HEAD_BANDS), vdd, HEAD_SEGMENT_NS, HEAD_WINDOW_NS,
                         HEAD_EDGES)
        heads.update({(t, band): point for band, point in zip(HEAD_BANDS, found)})
    try:
        band = bandplan.searched_band(tops, TARGET_MHZ, guard)
    except KeyError as missing:
        raise SystemExit(f"vco_ctrl: the search counts band {missing}, which this bench does not run")
    if band is None:
        raise SystemExit(f"vco_ctrl: no band reaches {threshold:.2f} MHz")

    # 800 MHZ POINT AND RING GAIN
    vcs = [fraction * vdd for fraction in TUNE_FRACTIONS]
    runs = spice.run_many([("tune", tran_deck(vdd, [band] * len(vcs), vcs, folder / "tune.dat", "tune"))],
                          folder, 1)
    cpu += runs["tune"].cpu_s
    tuned = segments(folder / "tune.dat", len(vcs), vdd)
    vc, current, vring, k_ring = operating_point([(v, *point) for v, point in zip(vcs, tuned)], TARGET_MHZ)

    # NOISE AND HEADROOM
    temps = sorted(set(END_TEMPS) | {temp})
    held = {key: point[2] for key, point in heads.items()}
    decks = [("noise", noise_deck(vdd, vc, vring, checked + outputs, folder / "noise.dat", folder / "op.dat")),
             ("sweep", sweep_deck(vdd, vring, checked, temps, folder)),
             ("heads", heads_deck(vdd, held, checked + outputs, folder))]
    runs = spice.run_many(decks, folder, 2)
    cpu += sum(run.cpu_s for run in runs.values())
    check_temperature("heads", runs["heads"].log, *END_TEMPS)
    spectrum = measure.read_wrdata(folder / "noise.dat")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    point = {name.lower(): value for name, value in measure.read_wrdata(folder / "op.dat", increasing=False).items()}
    held_current = abs(float(point["i(vring)"][0]))
    if not 0.5 < held_current / abs(current) < 2:
        raise SystemExit(f"vco_ctrl: held point gives {held_current * 1e6:.1f} uA against {abs(current) * 1e6:.1f} uA")
    output_margin = margins(point, outputs)

    device_margin = {}
    for t in temps:
        table = {name.lower(): value
                 for name, value in measure.read_wrdata(folder / f"sweep_{t:+.0f}.dat", increasing=False).items()}
        if len(table[vector(checked[0], "vds").lower()]) != SWEEP_POINTS:
            raise SystemExit(f"vco_ctrl: sweep at {t:g} C has the wrong number of points")
        for name, value in margins(table, checked).items():
            device_margin[name] = min(value, device_margin.get(name, np.inf))
    tables = {}
    for key in heads:
        tables[key] = {name.lower(): value for name, value in
                       measure.read_wrdata(folder / heads_name(*key), increasing=False).items()}
    top_margin, top_where = worst_margins(tables, checked + outputs)
    ratio = max(current_ratios(tables, heads).values(), key=lambda value: abs(np.log(value)))
    if not 0.5 < ratio < 2:
        raise SystemExit(f"vco_ctrl: a held band top gives {ratio:.2f} times the running ring's current")
    worst = min(device_margin, key=device_margin.get)
    worst_top = min(top_margin, key=top_margin.get)

    # FIGURES
    print(f"# band tops at {TOP_FRACTION} vdd (MHz): " + " ".join(f"{b}:{f:.1f}" for b, f in tops.items()))
    for t in END_TEMPS:
        print(f"# band tops at {t:g} C (MHz, uA, V): " + " ".join(
            f"{b}:{heads[(t, b)][0]:.1f}/{1e6 * abs(heads[(t, b)][1]):.0f}/{heads[(t, b)][2]:.3f}" for b in HEAD_BANDS))
    print(f"# switches and start devices left out of the margin: {' '.join(name for name, _ in switches)}")
    for name, value in sorted(device_margin.items(), key=lambda item: item[1]):
        print(f"# margin {name} {1e3 * value:.0f} mV over vc")
    for name, value in sorted(top_margin.items(), key=lambda item: item[1]):
        t, b = top_where[name]
        print(f"# margin {name} {1e3 * value:.0f} mV at the band tops, worst at {t:g} C band {b}")
    for name, value in output_margin.items():
        print(f"# output {name} {1e3 * value:.0f} mV at the 800 MHz point")
    figures = {
        "band_800": band,
        "vc_800_v": vc,
        "ring_current_ua": abs(current) * 1e6,
        "vring_800_v": vring,
        "ring_gain_hz_per_a": abs(k_ring),
        "margin_mv": 1e3 * device_margin[worst],
        "top_margin_mv": 1e3 * top_margin[worst_top],
        "top_margin_temp_c": top_where[worst_top][0],
        "top_margin_band": top_where[worst_top][1],
        "top_current_max_ua": 1e6 * max(abs(point[1]) for point in heads.values()),
        "top_vring_max_v": max(point[2] for point in heads.values()),
        "top_current_ratio": ratio,
        "output_margin_mv": 1e3 * min(output_margin.values()),
    }
    print(f"# smallest margin over vc: {worst}; at the band tops: {worst_top}")
    for offset in OFFSETS_HZ:
        noise = density_at(frequency, density, offset)
        label = f"{offset / 1e3:g}khz" if offset < 1e6 else f"{offset / 1e6:g}mhz"
        figures[f"noise_{label}_pa"] = noise * 1e12
        figures[f"noise_{label}_dbc"] = phase_noise_dbc(abs(k_ring), noise, offset)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
