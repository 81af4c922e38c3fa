#!/usr/bin/env python3
"""Closed-loop lock run of CLODRA at 800 MHz, one corner, on the transistor blocks."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
TOP = ROOT / "circuits" / "clodra_analog.spice"
LEAVES = ["bias", "pfd", "cp", "cp_ramp", "filter", "ota", "vco_ctrl", "ring", "ring_buf", "div", "outbuf"]

F_REF = 50e6
N_DIV = 16
F_TARGET = N_DIV * F_REF
COUNT_MHZ = 6.25
SPARE_MHZ = 10.0
VC_LO, VC_MID, VC_HI = 0.28, 0.47, 0.67


# NETLIST

def netlist_text(netlist_path, behavioural):
    """The corner's cells, with the behavioural stand-ins swapped in where asked."""
    text = Path(netlist_path).read_text() if netlist_path else ""
    for name in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    chosen = []
    blocks = BEHAVIOURAL.read_text()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)\s.*?^\.ends\b[^\n]*\n?", blocks):
        if match.group(1) in behavioural:
            chosen.append(match.group(0))
    missing = [n for n in LEAVES if n not in behavioural
               and not re.search(rf"(?im)^\.subckt\s+{n}\s", text)]
    if missing:
        raise SystemExit(f"lock: no schematic for {', '.join(missing)}")
    return text + "\n" + "\n".join(chosen)


def code_sources(band, vdd):
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    lines = [f"Vband{3 - i} band{3 - i} 0 {vdd * b}" for i, b in enumerate(bits)]
    n_bits = [(N_DIV >> k) & 1 for k in (4, 3, 2, 1, 0)]
    lines += [f"Vn{4 - i} n{4 - i} 0 {vdd * b}" for i, b in enumerate(n_bits)]
    lines += [f"Vcode{k} code{k} 0 0" for k in range(7)]
    lines += ["Vbwlo bw_lo 0 0", "Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0",
              "Vrup rup 0 0", "Vrdn rdn 0 0"]
    return "\n".join(lines)


def run_ngspice(deck, workdir, name):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    before = os.times()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    after = os.times()
    log = proc.stdout + proc.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"(?i)timestep too small|simulation\(s\) aborted|^error", log, re.M):
        raise SystemExit(f"lock: ngspice failed on {name}, see {path.with_suffix('.log')}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


# TUNING AT THIS CORNER

def tuning(header, cells, vdd, workdir, runs, name):
    """Ring frequency (MHz) for each (band, control fraction) run, through the real bias and buffer."""
    body = []
    for index, (band, frac) in enumerate(runs):
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
        body.append(f"alter vvc dc = {frac * vdd}")
        for i, b in enumerate(bits):
            body.append(f"alter vband{3 - i} dc = {vdd * b}")
        body.append("tran 10p 40n 0 20p")
        body.append(f"wrdata {name}_{index}.txt v(clk)")
    deck = f"""CLODRA lock bench: ring tuning at this corner
.include {header}
{cells}
Vdd vdd 0 {vdd}
Vbias bias_en 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.1n {vdd})
Vvc vc 0 {VC_MID * vdd}
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
xbias bias_en ib_cp ib_ota ib_ramp ib_vco vdd 0 bias
xctrl vc en ib_vco vring vdd 0 vco_ctrl
xring vring en band3 band2 band1 band0 rp3 rp2 rp1 rp0 rn3 rn2 rn1 rn0 0 ring
xrbuf rp3 rn3 clk clkb vdd 0 ring_buf
* divider and output buffer inputs, wire estimate included
Cload_clk clk 0 20f
.save v(clk)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
{chr(10).join(body)}
.endc
.end
"""
    cpu = run_ngspice(deck, workdir, name)
    freqs = []
    for index, (band, frac) in enumerate(runs):
        data = measure.read_wrdata(Path(workdir) / f"{name}_{index}.txt")
        edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
        edges = edges[edges > 20e-9]
        if len(edges) < 5:
            raise SystemExit(f"lock: band {band} at {frac} vdd did not oscillate")
        freqs.append(1e-6 * (len(edges) - 1) / (edges[-1] - edges[0]))
    return freqs, cpu


def choose_band(tops):
    """Lowest band whose top passes the target by the spare and one count, as the search takes it."""
    upper = F_TARGET / 1e6 + SPARE_MHZ + COUNT_MHZ
    reaching = [band for band, top in tops.items() if top >= upper]
    if not reaching:
        raise SystemExit("lock: no band reaches the target")
    return min(reaching, key=lambda band: tops[band])


def control_for_target(freqs, vdd):
    """Control voltage for the target, by a quadratic through the three measured points."""
    volts = np.array([VC_LO, VC_MID, VC_HI]) * vdd
    fit = np.polyfit(volts, np.array(freqs) - F_TARGET / 1e6, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and volts[0] - 0.2 <= r.real <= volts[-1] + 0.2]
    if not roots:
        raise SystemExit("lock: the chosen band cannot reach the target")
    return min(roots, key=lambda r: abs(r - volts[1]))


# CLOSED LOOP

def loop_deck(header, cells, vdd, band, vc0, ref_delay, t_close, t_stop, name):
    return f"""CLODRA lock bench: closed loop at {F_TARGET / 1e6:.0f} MHz
.include {header}
.include {TOP}
{cells}
Vdd vdd 0 {vdd}
* reference through a source impedance and a kit inverter pair
Vref refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p {0.5 / F_REF - 100e-12} {1 / F_REF})
Rref refsrc refin 1k
xri1 refin refb vdd 0 lock_inv
xri2 refb ref vdd 0 lock_inv
Vbias bias_en 0 {vdd}
Vring ring_en 0 pwl(0 0 5n 0 6n {vdd})
Vout out_en 0 pwl(0 0 5n 0 6n {vdd})
Vpfd pfd_en 0 pwl(0 0 {t_close} 0 {t_close + 200e-12} {vdd})
{code_sources(band, vdd)}
xpll ref pfd_en bw_lo pre_lo pre_mid pre_hi rup rdn code6 code5 code4 code3 code2 code1 code0
+ band3 band2 band1 band0 n4 n3 n2 n1 n0 bias_en ring_en out_en clk_out fb tap pol lwin vdd 0 clodra_analog
* tile clock load
Cload clk_out 0 0.5p
.ic v(xpll.vint)={vc0} v(xpll.vbuf)={vc0} v(xpll.vc)={vc0}

.subckt lock_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lock_inv

.save v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vc) v(xpll.vint)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
tran 10p {t_stop} 0 25p
wrdata {name}.txt v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vc) v(xpll.vint)
.endc
.end
"""


def edges_of(data, node, vdd, after=0.0):
    edges = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    return edges[edges > after]


def loop_figures(data, vdd, t_close):
    """Phase figures of the closed-loop run, with power and output frequency over its last ten cycles."""
    ref_edges = edges_of(data, "v(ref)", vdd, t_close)
    fb_edges = edges_of(data, "v(fb)", vdd, t_close - 5e-9)
    if len(ref_edges) < 11:
        raise SystemExit(f"lock: {len(ref_edges)} reference edges after the loop closed, 11 needed")
    offsets = measure.phase_offsets(ref_edges, fb_edges)
    last = offsets[-10:]
    t_last = ref_edges[-11]
    out_edges = edges_of(data, "v(clk_out)", vdd, t_last)
    if len(out_edges) < 2:
        raise SystemExit("lock: no output clock in the last ten reference cycles")
    figures = {
        "start_phase_ps": offsets[0] * 1e12,
        "drift_ps": measure.spread(offsets, last=10) * 1e12,
        "phase_error_ps": abs(np.mean(last)) * 1e12,
        "power_mw": measure.average_power(data["time"], data["i(vdd)"], vdd, t_last, ref_edges[-1]) * 1e3,
        "f_out_mhz": 1e-6 * (len(out_edges) - 1) / (out_edges[-1] - out_edges[0]),
    }
    return figures, ref_edges, offsets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOCK_CYCLES", 90)),
                        help="reference cycles after the loop is closed")
    parser.add_argument("--behavioural", default=os.environ.get("CLODRA_BEHAVIOURAL", ""),
                        help="blocks run as behavioural stand-ins, comma separated, or 'all'")
    parser.add_argument("--plot", default=os.environ.get("PLOT_DIR", ""))
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    behavioural = LEAVES if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    cells = netlist_text(os.environ.get("SIGNOFF_NETLIST"), behavioural)
    if behavioural:
        print(f"note: behavioural blocks: {', '.join(behavioural)}")

    # tuning and preset
    tops, cpu_top = tuning(header, cells, vdd, workdir, [(band, VC_HI) for band in range(16)], "top")
    band = choose_band(dict(enumerate(tops)))
    lower, cpu_low = tuning(header, cells, vdd, workdir, [(band, VC_LO), (band, VC_MID)], "curve")
    vc0 = control_for_target(lower + [tops[band]], vdd)
    cpu_tune = cpu_top + cpu_low
    print(f"band = {band}")
    print(f"vc_preset_v = {vc0:.4f}")

    # open-loop pre-run finds the feedback phase, so the reference can start a set error ahead of it
    t_close = 150e-9
    start_error = 1.5e-9
    pre = loop_deck(header, cells, vdd, band, vc0, 1e-9, t_close, t_close + 60e-9, "pre")
    cpu_pre = run_ngspice(pre, workdir, "pre")
    data = measure.read_wrdata(workdir / "pre.txt")
    fb_edges = edges_of(data, "v(fb)", vdd, t_close + 1e-9)
    if len(fb_edges) < 1:
        raise SystemExit("lock: no feedback edge after the loop would close")
    ref_buffer = edges_of(data, "v(ref)", vdd, 2e-9)[0] - 1e-9
    first_ref = fb_edges[0] - start_error
    ref_delay = first_ref - ref_buffer
    while ref_delay - 1 / F_REF > 0:
        ref_delay -= 1 / F_REF

    # closed loop
    t_stop = t_close + args.cycles / F_REF
    deck = loop_deck(header, cells, vdd, band, vc0, ref_delay, t_close, t_stop, "loop")
    cpu_loop = run_ngspice(deck, workdir, "loop")
    data = measure.read_wrdata(workdir / "loop.txt")
    figures, ref_edges, offsets = loop_figures(data, vdd, t_close)

    print(f"start_phase_ps = {figures['start_phase_ps']:.1f}")
    print(f"drift_ps = {figures['drift_ps']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"f_out_mhz = {figures['f_out_mhz']:.3f}")
    print(f"cpu_s = {cpu_tune + cpu_pre + cpu_loop:.0f}")
    np.savetxt(workdir / "offsets.csv", np.column_stack([ref_edges[:len(offsets)], offsets]),
               delimiter=",", header="ref_edge_s,offset_s")

    if args.plot:
        plot(data, ref_edges, offsets, t_close, Path(args.plot), behavioural)


def plot(data, ref_edges, offsets, t_close, folder, behavioural):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    keep = data["time"] > t_close - 20e-9
    top.plot(1e6 * data["time"][keep], data["v(xpll.vc)"][keep], lw=0.6, label="vc")
    top.plot(1e6 * data["time"][keep], data["v(xpll.vint)"][keep], lw=0.8, label="vint")
    top.set_ylabel("V")
    top.legend(loc="best", fontsize=8)
    bottom.plot(1e6 * ref_edges[:len(offsets)], 1e12 * offsets, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    source = f"schematic, behavioural {' '.join(behavioural)}" if behavioural else "schematic"
    top.set_title(f"Lock transient, 800 MHz, {os.environ.get('SIGNOFF_CORNER', '')} ({source})", fontsize=9)
    fig.tight_layout()
    fig.savefig(folder / f"lock_{os.environ.get('SIGNOFF_CORNER', 'tt')}.png", dpi=90)


if __name__ == "__main__":
    main()
