#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

# Band 15 runs near 340 MHz at tt with this current on the extracted ring, near the bottom of the band plan.
RING_UA = 780.0
MIRROR_RATIO = 10

# Stop time and largest step per band, for 2 x CYCLES + 1 edges and at least 50 steps a cycle at ff
# and ss alike; the checks below refuse a run that falls short.
RUNS = {0: (70.0, 15.0), 15: (160.0, 40.0)}
CYCLES = 20
STEADY = 0.005  # largest change of frequency between the two halves of the window
MIN_SWING = 0.25  # of vdd, peak to peak of p3 - n3 over the window


# DECK

def deck(band, vdd, folder):
    stop_ns, step_ps = RUNS[band]
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""* ring band {band}
.include {header}
.include {netlist}
.include {ROOT / "circuits" / "ring_buf.spice"}

Vdd vdd 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}

* RING CURRENT
* The output mirror and the vring filter are those of vco_ctrl, so the ring sees the same source.
Iref sum 0 {RING_UA / MIRROR_RATIO}u
XMD sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMO vring sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=30 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCR vring 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CONTROLS
Ven en_src 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
Ren en_src en 1k
Vb3 band3 0 {vdd * bits[0]}
Vb2 band2 0 {vdd * bits[1]}
Vb1 band1 0 {vdd * bits[2]}
Vb0 band0 0 {vdd * bits[3]}

xring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 0 ring
xbuf p3 n3 clk clkb vdd_buf 0 ring_buf

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran {step_ps}p {stop_ns}n 0 {step_ps}p
wrdata {folder / f"ring_b{band:02d}.dat"} v(p3) v(n3) v(vring)
quit
.endc
.end
"""


# MEASURES

def ring_frequency(wave, vdd):
    """Frequency (Hz) of p3 - n3 over the last 2 x CYCLES cycles, and the mean vring over them."""
    t = wave["time"]
    difference = wave["v(p3)"] - wave["v(n3)"]
    rises = measure.crossings(t, difference, 0.0, "rise")
    if len(rises) < 2 * CYCLES + 1:
        raise SimulationError(f"{len(rises)} rising edges of p3 - n3, {2 * CYCLES + 1} needed")
    window = rises[-(2 * CYCLES + 1):]
    first = CYCLES / (window[CYCLES] - window[0])
    last = CYCLES / (window[-1] - window[CYCLES])
    if abs(first / last - 1) > STEADY:
        raise SimulationError(f"frequency not steady: {first / 1e6:.2f} then {last / 1e6:.2f} MHz")
    inside = (t >= window[0]) & (t <= window[-1])
    swing = np.ptp(difference[inside])
    if swing < MIN_SWING * vdd:
        raise SimulationError(f"ring swing {swing:.3f} V peak to peak, {MIN_SWING * vdd:.3f} V needed")
    return 2 * CYCLES / (window[-1] - window[0]), float(np.mean(wave["v(vring)"][inside]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BOTH BANDS
    runs = spice.run_many([(f"ring_b{band:02d}", deck(band, vdd, folder)) for band in RUNS], folder, jobs=2)
    figures = {"ring_ua": RING_UA}
    mhz = {}
    for band in RUNS:
        wave = spice.table(folder / f"ring_b{band:02d}.dat")
        try:
            hz, vring = ring_frequency(wave, vdd)
        except SimulationError as error:
            raise SimulationError(f"band {band}: {error}") from None
        mhz[band] = hz / 1e6
        figures[f"f_b{band:02d}_mhz"] = mhz[band]
        figures[f"vring_b{band:02d}_v"] = vring

    # RATIO
    figures["bank_ratio"] = mhz[0] / mhz[15]
    figures["cpu_s"] = sum(run.cpu_s for run in runs.values())

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
