#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402
from model.spice import SimulationError  # noqa: E402

REF_NS = 20.0
EDGE_PS = 100
STATIC_CYCLES = 8
# positive offsets mean that fb leads ref
STATIC_CASES = [("lead100p", 0.1), ("lag100p", -0.1), ("lead3n", 3.0), ("lag3n", -3.0),
                ("lead8n", 8.0), ("lag8n", -8.0)]

# The window sweeps walk the offset by one step a reference cycle, from 3.2 to 7.0 ns, which
# takes in the window of every corner and crossing run so far (3.55 to 6.85 ns) with room.
SWEEP_START_NS = 3.2
SWEEP_STEP_PS = 100
SWEEP_CYCLES = 39
SAMPLE_BEFORE_NS = 0.5   # pol and lwin are read this long before the next ref edge


# DECK

def clock_source(name, node, delay_ns, period_ns):
    """Pulse through 1 kOhm and two kit inverters, as the logic and divider drive the PFD."""
    high_ns = period_ns / 2 - EDGE_PS * 1e-3
    return [
        f"V{name} {name}0 0 PULSE(0 {{vdd}} {delay_ns:.4f}n {EDGE_PS}p {EDGE_PS}p {high_ns:.4f}n {period_ns:.4f}n)",
        f"R{name} {name}0 {name}1 1k",
        f"X{name}1 {name}1 {name}2 vb 0 bench_inv",
        f"X{name}2 {name}2 {node} vb 0 bench_inv wn=1 wp=2",
    ]


def instance(tag, ref_delay_ns, fb_delay_ns, fb_period_ns, en="en", supply="vdd"):
    lines = [f"* case {tag}"]
    lines += clock_source(f"r{tag}", f"ref_{tag}", ref_delay_ns, REF_NS)
    lines += clock_source(f"f{tag}", f"fb_{tag}", fb_delay_ns, fb_period_ns)
    ports = " ".join(f"{p}_{tag}" for p in ("up", "upb", "dn", "dnb", "pol", "lwin"))
    lines.append(f"Xp_{tag} ref_{tag} fb_{tag} {en} {ports} {supply} 0 pfd")
    lines.append(f"Xl_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vsw vb 0 switch_load")
    lines.append(f"Xpl_{tag} pol_{tag} polx_{tag} vb 0 bench_inv")
    lines.append(f"Xll_{tag} lwin_{tag} lwinx_{tag} vb 0 bench_inv")
    return lines


def deck(data_file, stop_ns, cases):
    """cases: list of (tag, ref delay ns, fb delay ns, fb period ns, en node, supply node)."""
    lines = [
        "* PFD bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        ".subckt bench_inv a y vdd vss wn=0.42 wp=0.84",
        "XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        ".ends bench_inv",
        "",
        "* gates of the pump's switches (I and P pumps together), channel near the pump's output",
        ".subckt switch_load up upb dn dnb vsw vdd vss",
        "XPU vsw up vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "XPUB vsw upb vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "XND vsw dn vsw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XNDB vsw dnb vsw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        ".ends switch_load",
        "",
        "* supplies; the aligned case has its own for the power figure",
        "Vdd vdd 0 {vdd}",
        "Vpow vpow 0 {vdd}",
        "Vbench vb 0 {vdd}",
        "Vsw vsw 0 {0.6*vdd}",
        "Ven en0 0 PULSE(0 {vdd} 2n 100p 100p 10u 20u)",
        "Ren en0 en 1k",
        "",
    ]
    vectors = ["i(Vpow)"]
    for tag, ref_delay, fb_delay, fb_period, en, supply in cases:
        lines += instance(tag, ref_delay, fb_delay, fb_period, en, supply)
        vectors += [f"v(ref_{tag})", f"v(fb_{tag})", f"v(up_{tag})", f"v(dn_{tag})",
                    f"v(upb_{tag})", f"v(dnb_{tag})", f"v(pol_{tag})", f"v(lwin_{tag})"]
    lines += [
        "",
        f".save {' '.join(vectors)}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 20p {stop_ns:.3f}n 0 40p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(runs):
    """runs: list of (name, stop_ns, cases); returns the waves and the CPU seconds of each run."""
    work = Path(os.environ["SIGNOFF_DIR"])
    for name, _, _ in runs:
        (work / f"{name}.data").unlink(missing_ok=True)
    decks = [(name, deck(f"{name}.data", stop_ns, cases)) for name, stop_ns, cases in runs]
    done = spice.run_many(decks, work, jobs=2)
    waves = {name: spice.table(work / f"{name}.data") for name, _, _ in runs}
    return waves, {name: run.cpu_s for name, run in done.items()}


# MEASUREMENTS

def level_at(t, v, times):
    return np.interp(times, t, v)


def per_cycle(wave, tag, vdd):
    """Offset (fb lead positive, ns), pol and lwin of each reference cycle with a following edge."""
    t = wave["time"]
    ref = crossings(t, wave[f"v(ref_{tag})"], vdd / 2, "rise")
    fb = crossings(t, wave[f"v(fb_{tag})"], vdd / 2, "rise")
    if len(ref) < 3 or len(fb) < 3:
        raise SimulationError(f"{tag}: too few clock edges")
    rows = []
    for k in range(len(ref) - 1):
        nearest = fb[np.argmin(np.abs(fb - ref[k]))]
        offset = (ref[k] - nearest) * 1e9
        when = ref[k + 1] - SAMPLE_BEFORE_NS * 1e-9
        pol = level_at(t, wave[f"v(pol_{tag})"], when) > vdd / 2
        lwin = level_at(t, wave[f"v(lwin_{tag})"], when) > vdd / 2
        rows.append((offset, bool(pol), bool(lwin)))
    return rows


def pulse_widths(t, v, vdd, t0):
    rise = crossings(t, v, vdd / 2, "rise")
    fall = crossings(t, v, vdd / 2, "fall")
    widths = []
    for r in rise[rise > t0]:
        later = fall[fall > r]
        if len(later):
            widths.append(later[0] - r)
    return np.array(widths)


def window_edge(rows, start):
    """Offset magnitude where lwin first turns high and stays high, midway between cycles."""
    rows = rows[start:]
    flags = [lwin for _, _, lwin in rows]
    if flags[0] or not flags[-1]:
        raise SimulationError("window sweep does not cross the window")
    k = flags.index(True)
    if not all(flags[k:]):
        raise SimulationError("lwin toggles inside the sweep")
    return abs(rows[k - 1][0] + rows[k][0]) / 2


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    base = 10.0   # first ref edge, after the enable
    step = SWEEP_STEP_PS * 1e-3
    static_stop = base + REF_NS * STATIC_CYCLES + 2.0
    sweep_stop = base + REF_NS * (SWEEP_CYCLES + 1) + 2.0
    runs = [("swlag", sweep_stop, [("swlag", base, base + SWEEP_START_NS, REF_NS + step, "en", "vdd")]),
            ("swlead", sweep_stop, [("swlead", base + SWEEP_START_NS, base, REF_NS - step, "en", "vdd")]),
            ("zero", static_stop, [("zero", base, base, REF_NS, "en", "vpow")]),
            ("off", static_stop, [("off", base, base + 3.0, REF_NS, "0", "vdd")])]
    runs += [(tag, static_stop, [(tag, base, base - offset, REF_NS, "en", "vdd")]) for tag, offset in STATIC_CASES]
    waves, cpu = simulate(runs)
    t = waves["zero"]["time"]
    wave = waves["zero"]

    # reset pulse and power at zero offset, after two settling cycles
    t0 = 10e-9 + 2 * REF_NS * 1e-9
    widths = np.concatenate([pulse_widths(t, wave[f"v({n}_zero)"], vdd, t0) for n in ("up", "dn")])
    if len(widths) < 2 * (STATIC_CYCLES - 3):
        raise SimulationError("reset pulses missing at zero offset")
    low = np.concatenate([pulse_widths(t, vdd - wave[f"v({n}_zero)"], vdd, t0) for n in ("upb", "dnb")])
    t1 = t0 + 4 * REF_NS * 1e-9
    span = (t >= t0) & (t <= t1)
    power_mw = -np.trapezoid(wave["i(Vpow)"][span], t[span]) / (t1 - t0) * vdd * 1e3

    # pol and lwin at fixed offsets, from the fourth cycle on
    pol_errors = 0
    lwin_errors = 0
    for tag, offset in STATIC_CASES:
        rows = per_cycle(waves[tag], tag, vdd)[3:]
        if len(rows) < 3:
            raise SimulationError(f"{tag}: too few cycles")
        want_pol = offset > 0
        want_lwin = abs(offset) > 6.0
        bad_pol = any(pol != want_pol for _, pol, _ in rows)
        bad_lwin = any(lwin != want_lwin for _, _, lwin in rows)
        pol_errors += bad_pol
        lwin_errors += bad_lwin
        print(f"# {tag}: offset {rows[-1][0]:+.3f} ns, pol {[int(r[1]) for r in rows]}, "
              f"lwin {[int(r[2]) for r in rows]}")

    # window edges from the walking offsets
    lag = window_edge(per_cycle(waves["swlag"], "swlag", vdd), 1)
    lead = window_edge(per_cycle(waves["swlead"], "swlead", vdd), 1)

    # enable low holds up and dn low
    off = waves["off"]
    late = off["time"] > 20e-9
    en_errors = sum(int(np.max(off[f"v({n}_off)"][late]) > vdd / 2) for n in ("up", "dn"))

    print(f"pfd_reset_ps = {np.min(widths) * 1e12:.1f}")
    print(f"pfd_reset_ps = {np.max(widths) * 1e12:.1f}")
    print(f"pfd_reset_skew_ps = {abs(np.mean(low) - np.mean(widths)) * 1e12:.1f}")
    print(f"pfd_pol_errors = {pol_errors}")
    print(f"pfd_lwin_errors = {lwin_errors}")
    print(f"pfd_window_ns = {lead:.3f}")
    print(f"pfd_window_ns = {lag:.3f}")
    print(f"pfd_window_lead_ns = {lead:.3f}")
    print(f"pfd_window_lag_ns = {lag:.3f}")
    print(f"pfd_en_errors = {en_errors}")
    print(f"pfd_power_mw = {power_mw:.4f}")
    print(f"pfd_cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
