#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bias_feed import bias_with_loads  # noqa: E402
from model import spice  # noqa: E402
from model.measure import crossings  # noqa: E402
from model.spice import SimulationError  # noqa: E402

REF_NS = 20.0
BASE_NS = 10.0           # first ref edge
EDGE_PS = 100
LOCK_FRACTION = 0.6      # vint at 800 MHz over vdd, until the oscillator bench gives the curve
KVCO_MHZ_PER_V = 520.0   # 400 MHz/V + 30%, the architecture's worst corner
HARMONICS = 10
MAX_STEP_PS = 250
GRID_PS = 20             # forced step across each ref edge
GRID_SPAN_PS = (-100, 500)

# OFFSET LOOP
START_PS = {"tt": -20.0, "ss": -30.0, "ff": -12.0}   # nulls of the earlier search bench, by process
# The charge slope is 0.02 to 0.06 fC/ps a cycle at tt and its samples, and the loop rings and
# settles slowly where gain times slope nears 2.
LOOP_GAIN_PS_PER_FC = 18.0
LOOP_FROM_EDGE = 2       # the first two cycles move the replica and dump nodes, and stay out of the loop
HELD_EDGES = 12
SETTLED_EDGES = 4        # the null is the mean offset at the last four held edges
BRACKET_PS = 400         # the offset must stay within this
CONVERGED_PS = 1         # largest spread of the offset over those edges
FROZEN_PS = 0.1          # largest offset change from 5 ns after vint is released
SKEW_SPREAD_PS = 1       # largest change, over the held edges, of the buffered clocks' lead less the offset

# SPUR
RELEASE_EDGES = 2        # released cycles ahead of the Fourier window
SPUR_CYCLES = 8


# DECK

def edge_ns(k):
    return BASE_NS + k * REF_NS


def release_ns():
    return edge_ns(HELD_EDGES) - 1.0


def stop_ns():
    return edge_ns(HELD_EDGES + RELEASE_EDGES + SPUR_CYCLES)


def clock_source(name, node, vdd, lead):
    """A 50% clock with 100 ps linear edges whose first rise starts at BASE_NS - lead.

    lead is a number in seconds or an expression, so that the loop can move fb within one run.
    """
    period = REF_NS * 1e-9
    edge = EDGE_PS * 1e-12
    x = f"(time - {BASE_NS * 1e-9:.4e} + {lead})"
    phase = f"({x} - {period:.4e} * floor({x} / {period:.4e}))"

    def ramp(start):
        return f"min(max(({phase} - {start:.4e}) / {edge:.4e}, 0), 1)"

    return [
        f"B{name} {name}0 0 V = u({x}) * {vdd:.5f} * ({ramp(0)} - {ramp(period / 2)})",
        f"R{name} {name}0 {name}1 1k",
        f"X{name}1 {name}1 {name}2 vb 0 bench_inv",
        f"X{name}2 {name}2 {node} vb 0 bench_inv wn=1 wp=2",
    ]


def grid_source():
    """Breakpoints at GRID_PS across every ref edge."""
    points = []
    for k in range(HELD_EDGES + RELEASE_EDGES + SPUR_CYCLES):
        for ps in range(GRID_SPAN_PS[0], GRID_SPAN_PS[1] + 1, GRID_PS):
            points.append(f"{edge_ns(k) + ps * 1e-3:.3f}n {len(points) % 2}")
    lines = ["Vgrid grid 0 PWL(0 0"]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines[-1] += ")"
    return lines + ["Rgrid grid 0 1k"]


def deck(vdd, start_ps, data_file):
    vlock = LOCK_FRACTION * vdd
    gate_ns = edge_ns(LOOP_FROM_EDGE) - REF_NS / 2
    lines = [
        "* PFD and pump bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        ".subckt bench_inv a y vdd vss wn=0.42 wp=0.84",
        "XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        ".ends bench_inv",
        "",
        "Vdd vdd 0 {vdd}",
        "Vbench vb 0 {vdd}",
        "",
        "* reference and feedback, fb leads by v(toff) ps",
    ]
    lines += clock_source("ref", "ref", vdd, "0")
    lines += clock_source("fb", "fb", vdd, "v(toff) * 1e-12")
    lines += [
        "",
        "* controls, from sources through 1 kOhm",
        "Ven en0 0 {vdd}",
        "Ren en0 en 1k",
        "Rbw bw_lo 0 1k",
        "Rplo pre_lo 0 1k",
        "Rpmid pre_mid 0 1k",
        "Rphi pre_hi 0 1k",
        "",
        "* BIAS",
        bias_with_loads("p", used=("cp", "ota")),
        "Vmbcp ib_cp_p ibcp 0",
        "Vmbota ib_ota_p ibota 0",
        "",
        "Xpfd ref fb en up upb dn dnb pol lwin vdd 0 pfd",
        "Xcp up upb dn dnb bw_lo vc vint ibcp vdd 0 cp",
        "Xfilter vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter",
        "Xota vint vbuf ibota vdd 0 ota",
        "Xpol pol polx vb 0 bench_inv",
        "Xlwin lwin lwinx vb 0 bench_inv",
        "",
        "* vint held at the lock voltage for the offset loop, released for the spur",
        f"Vhold hold 0 {vlock:.5f}",
        "Shold hold vint held 0 hold_switch",
        f"Vheld held 0 PWL(0 1 {release_ns():.3f}n 1 {release_ns() + 0.1:.3f}n 0)",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12",
        f".ic v(vint)={vlock:.5f} v(vbuf)={vlock:.5f} v(vc)={vlock:.5f}",
        "",
        "* STEP GRID",
        "* The breakpoints resolve the pump pulses the same way in every cycle. Without them the charge",
        "* of a cycle wanders by 0.3 fC, which moves the loop by several ps.",
        *grid_source(),
        "",
        "* OFFSET LOOP",
        "* The held current, through a 1 ns low-pass, is integrated from the third cycle and moves fb's",
        "* offset. The loop settles where the integral pump's charge over a cycle is zero, and stops",
        "* when vint is released, since the held current then falls to zero.",
        "Hsense sense 0 Vhold 1e6",
        "Rlp sense sensef 1k",
        "Clp sensef 0 1p",
        f"Bint 0 charge I = v(sensef) * 1e-6 * (uramp(time - {gate_ns * 1e-9:.4e}) - uramp(time - {(gate_ns + 1) * 1e-9:.4e})) * 1e9",
        "Cint charge 0 1f",
        "Rint charge 0 1e14",
        f"Btoff toff 0 V = {start_ps:.3f} + {LOOP_GAIN_PS_PER_FC} * v(charge)",
        "",
        ".save v(ref) v(fb) v(vc) v(vint) v(vbuf) v(toff) i(Vhold) i(Vmbcp) i(Vmbota)",
        "",
        "* The tight truncation tolerance keeps the pulse edges off the step grid of quiet stretches.",
        ".option trtol=1",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 10p {stop_ns():.3f}n 0 {MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(ref) v(fb) v(vc) v(vint) v(vbuf) v(toff) i(Vhold) i(Vmbcp) i(Vmbota)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# OFFSET

def loop_offsets(wave):
    """fb lead (s) at each held edge from the loop's first, and at release."""
    times = [edge_ns(k) for k in range(LOOP_FROM_EDGE, HELD_EDGES)] + [release_ns()]
    return np.interp(np.array(times) * 1e-9, wave["time"], wave["v(toff)"]) * 1e-12


def held_charge(wave, t0, t1):
    t = wave["time"]
    span = (t >= t0) & (t <= t1)
    if np.count_nonzero(span) < 3:
        raise SimulationError(f"no held current between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return np.trapezoid(wave["i(Vhold)"][span], t[span])


def settled_offset(wave):
    """Mean offset at the last held edges, once the loop has stopped moving and stayed in range.

    Step noise moves the charge of a cycle by about 0.01 fC, and the loop by a few tenths of a ps
    from edge to edge, so the mean is taken.
    """
    t = wave["time"]
    toff = wave["v(toff)"] * 1e-12
    if np.max(np.abs(toff)) > BRACKET_PS * 1e-12:
        raise SimulationError(f"the offset loop left the {BRACKET_PS} ps range")
    settled = loop_offsets(wave)[-SETTLED_EDGES - 1:-1]
    if np.ptp(settled) > CONVERGED_PS * 1e-12:
        raise SimulationError(f"the offset still moved {np.ptp(settled) * 1e12:.2f} ps over the last "
                              f"{SETTLED_EDGES} held edges")
    released = loop_offsets(wave)[-1]
    drift = np.max(np.abs(toff[t > (release_ns() + 5) * 1e-9] - released))
    if drift > FROZEN_PS * 1e-12:
        raise SimulationError(f"the offset moved {drift * 1e12:.3f} ps after vint was released")
    return np.mean(settled)


def clock_skew(wave, ref, fb):
    """fb lead at the buffered clocks less the loop's offset, at each held edge from the loop's first.

    The bench's inverters add a skew of their own under mismatch (up to 12 ps in samples 1 to 10), so
    only its change over the held edges is checked, which shows that the clocks follow the loop.
    """
    offsets = loop_offsets(wave)[:-1]
    skew = []
    for k, offset in zip(range(LOOP_FROM_EDGE, HELD_EDGES), offsets):
        nearest = fb[np.argmin(np.abs(fb - ref[k]))]
        skew.append(ref[k] - nearest - offset)
    skew = np.array(skew)
    if np.ptp(skew) > SKEW_SPREAD_PS * 1e-12:
        raise SimulationError(f"the buffered clocks' lead strays {np.ptp(skew) * 1e12:.2f} ps from the loop's offset")
    return skew


def bias_currents(wave):
    """Current (uA) that the bias block gives the pump and the OTA at the operating point."""
    found = {}
    for block in ("cp", "ota"):
        current = wave.get(f"i(Vmb{block})")
        if current is None or len(current) == 0 or not current[0] > 0:
            raise SimulationError(f"no bias current into {block}")
        found[block] = current[0] * 1e6
    return found


# SPUR

def harmonics(t, v, t0, cycles, count):
    """Amplitude of each harmonic of the reference over whole cycles from t0, linear drift removed."""
    period = REF_NS * 1e-9
    per_cycle = 400
    grid = t0 + np.arange(cycles * per_cycle) * period / per_cycle
    samples = np.interp(grid, t, v)
    x = np.arange(len(samples))
    samples = samples - np.polyval(np.polyfit(x, samples, 1), x)
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.array([abs(spectrum[k * cycles]) for k in range(1, count + 1)])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    start_ps = START_PS.get(os.environ.get("SIGNOFF_PROCESS", "tt"), START_PS["tt"])
    work = Path(os.environ["SIGNOFF_DIR"])
    data_file = work / "pump.data"
    if data_file.exists():
        data_file.unlink()
    # One run holds the offset loop and the spur, so that a sample's mismatch stays the same.
    run = spice.run(deck(vdd, start_ps, data_file), work, "pump_bench")
    wave = spice.table(data_file)

    t = wave["time"]
    if abs(t[-1] - stop_ns() * 1e-9) > 1e-12:
        raise SimulationError(f"the run stopped at {t[-1] * 1e9:.3f} ns")
    ref = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    edges = HELD_EDGES + RELEASE_EDGES + SPUR_CYCLES
    if len(ref) != edges or len(fb) < edges - 1:
        raise SimulationError(f"{len(ref)} ref and {len(fb)} fb edges of {edges}")
    bias_ua = bias_currents(wave)
    zero = settled_offset(wave)
    skew = clock_skew(wave, ref, fb)
    charge = held_charge(wave, (edge_ns(HELD_EDGES - 2) - 1.0) * 1e-9, release_ns() * 1e-9)

    t0 = ref[HELD_EDGES + RELEASE_EDGES] - 1e-9
    amplitude = harmonics(t, wave["v(vc)"], t0, SPUR_CYCLES, HARMONICS)
    k = np.arange(1, HARMONICS + 1)
    spur = 20 * np.log10(KVCO_MHZ_PER_V * 1e6 * amplitude / (2 * REF_NS ** -1 * 1e9 * k))
    worst = int(np.argmax(spur))
    drift = (wave["v(vint)"][-1] - np.interp(t0, t, wave["v(vint)"])) * 1e3

    print(f"# offset loop, fb lead from edge {LOOP_FROM_EDGE} to release (ps): "
          + " ".join(f"{x * 1e12:+.2f}" for x in loop_offsets(wave)))
    print(f"# null offset {zero * 1e12:+.2f} ps (fb lead positive), {zero * 1e12 + skew[-1] * 1e12:+.2f} ps at the "
          f"buffered clocks, held charge over the last two cycles {charge * 1e15:+.4f} fC")
    print(f"# vc ripple by harmonic (mV): {' '.join(f'{x * 1e3:.3f}' for x in amplitude)}")
    print(f"# spur by harmonic (dBc), K_vco {KVCO_MHZ_PER_V:.0f} MHz/V: {' '.join(f'{x:.1f}' for x in spur)}")
    print(f"# vint drift over the Fourier window {drift:+.3f} mV")
    print(f"ib_cp_ua = {bias_ua['cp']:.3f}")
    print(f"ib_ota_ua = {bias_ua['ota']:.3f}")
    print(f"offset_ps = {abs(zero) * 1e12:.2f}")
    print(f"spur_dbc = {spur[worst]:.2f}")
    print(f"spur_harmonic = {worst + 1}")
    print(f"ripple_mv = {amplitude[worst] * 1e3:.4f}")
    print(f"cpu_s = {run.cpu_s:.0f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
