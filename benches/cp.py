#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bias_feed import bias_with_loads  # noqa: E402
from model import spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

LOW, HIGH = 0.28, 0.67   # output range over vdd
POINTS = 40
CASES = [("upf", 1, 0, 0, "vdd"), ("dnf", 0, 1, 0, "vdd"),        # tag, up, dn, bw_lo, pump supply
         ("upl", 1, 0, 1, "vdd"), ("dnl", 0, 1, 1, "vdd"), ("idle", 0, 0, 0, "vpow")]


# DECK

def instance(tag, up, dn, bw_lo, supply="vdd"):
    """up, dn, bw_lo: logic levels, each driven from a source through a kit inverter; ib from a bias of its own."""
    lines = [f"* {tag}"]
    for name, level, invert in (("up", up, True), ("upb", up, False), ("dn", dn, True),
                                ("dnb", dn, False), ("bw", bw_lo, True)):
        source = "0" if level == invert else "vb"
        lines.append(f"X{name}_{tag} {source} {name}_{tag} vb 0 bench_inv wn=1 wp=2")
    lines += [
        bias_with_loads(tag, used=("cp",)),
        f"Vmb_{tag} ib_cp_{tag} ib_{tag} 0",
        f"Xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} bw_{tag} vc_{tag} vint_{tag} ib_{tag} {supply} 0 cp",
        f"Vmc_{tag} out vc_{tag} 0",
        f"Vmi_{tag} out vint_{tag} 0",
        f"XC2_{tag} vc_{tag} 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3",
        f"XC1_{tag} vint_{tag} 0 sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6",
    ]
    return lines


def deck(data_file, vdd, cases):
    lines = [
        "* charge pump bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        ".subckt bench_inv a y vdd vss wn=0.42 wp=0.84",
        "XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        ".ends bench_inv",
        "",
        "Vdd vdd 0 {vdd}",
        "Vpow vpow 0 {vdd}",
        "Vbench vb 0 {vdd}",
        f"Vout out 0 {0.5 * vdd:.4f}",
        "",
    ]
    vectors = ["i(Vpow)", "i(Vmb_idle)"]
    for tag, up, dn, bw_lo, supply in cases:
        lines += instance(tag, up, dn, bw_lo, supply)
        vectors += [f"i(Vmc_{tag})", f"i(Vmi_{tag})"]
    step = (HIGH - LOW) * vdd / POINTS
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"dc Vout {LOW * vdd:.5f} {HIGH * vdd + step / 2:.5f} {step:.5f}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(vdd, cases):
    work = Path(os.environ["SIGNOFF_DIR"])
    data_file = work / "cp.data"
    if data_file.exists():
        data_file.unlink()
    spice.run(deck(data_file, vdd, cases), work, "cp_bench")
    return spice.table(data_file)


# FIGURES

def figures(wave, vdd):
    """Figures of the sweep, in print order, and the mismatch of each mode as comment lines."""
    needed = ["i(Vpow)", "i(Vmb_idle)"] + [f"i(Vm{pin}_{tag}{mode})" for pin in "ci" for tag in ("up", "dn")
                                          for mode in "fl"]
    missing = [name for name in needed if name not in wave]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the sweep")
    vout = wave[list(wave)[0]]
    if len(vout) < POINTS or vout[0] > LOW * vdd + 1e-3 or vout[-1] < HIGH * vdd - 1e-3:
        raise SimulationError("sweep does not span the output range")
    k = int(np.argmin(np.abs(vout - 0.5 * vdd)))

    # an ammeter reads minus the current that the pump drives into its pin
    worst = 0.0
    mid = {}
    notes = []
    for mode in ("f", "l"):
        up_i = -wave[f"i(Vmi_up{mode})"]
        dn_i = wave[f"i(Vmi_dn{mode})"]
        up_p = -wave[f"i(Vmc_up{mode})"]
        dn_p = wave[f"i(Vmc_dn{mode})"]
        if min(up_i.min(), dn_i.min(), up_p.min(), dn_p.min()) <= 0:
            raise SimulationError(f"pump current of the wrong sign in mode {mode}")
        mismatch = 200 * (up_i - dn_i) / (up_i + dn_i)
        worst = max(worst, np.max(np.abs(mismatch)))
        mid[mode] = ((up_i[k] + dn_i[k]) / 2 * 1e6, (up_p[k] + dn_p[k]) / 2 * 1e6)
        notes.append(f"# mode {mode}: I mismatch {mismatch.min():+.2f} to {mismatch.max():+.2f} %, "
                     f"P mismatch {np.max(np.abs(200 * (up_p - dn_p) / (up_p + dn_p))):.2f} %")

    # The bias sits on vdd, so the reference current that the pump takes from it is added to its power.
    ib = wave["i(Vmb_idle)"][k]
    if ib <= 0:
        raise SimulationError("no bias current into the pump")
    ii, ip = mid["f"]
    ii_lo, ip_lo = mid["l"]
    values = {
        "cp_ib_ua": ib * 1e6,
        "cp_mismatch_pct": worst,
        "cp_ip_ua": ip,
        "cp_ii_ua": ii,
        "cp_ratio": ip / ii,
        "cp_ip_lo_ua": ip_lo,
        "cp_ii_lo_ua": ii_lo,
        "cp_ratio_lo": ip_lo / ii_lo,
        "cp_scale_lo": ii / ii_lo,
        "cp_power_mw": (-wave["i(Vpow)"][k] + ib) * vdd * 1e3,
    }
    return values, notes


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, notes = figures(simulate(vdd, CASES), vdd)
    print("\n".join(notes))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
