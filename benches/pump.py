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
BASE_NS = 10.0           # first ref edge
EDGE_PS = 100
LOCK_FRACTION = 0.6      # vint at 800 MHz over vdd, until the oscillator bench gives the curve
KVCO_MHZ_PER_V = 520.0   # 400 MHz/V + 30%, the architecture's worst corner
HARMONICS = 10
BRACKET_PS = 400         # first offsets, either side
FALSE_POSITIONS = 5
CONVERGED_PS = 3         # largest gap from the last run to the null, about twice the charge noise
SEARCH_CYCLES = 6        # charge taken over the last two, as a mismatch sample can take three cycles to settle
SPUR_CYCLES = 16         # Fourier over the last eight
MAX_STEP_PS = 100


# DECK

def clock_source(name, node, delay):
    high_ns = REF_NS / 2 - EDGE_PS * 1e-3
    return [
        f"V{name} {name}0 0 PULSE(0 {{vdd}} {delay} {EDGE_PS}p {EDGE_PS}p {high_ns:.4f}n {REF_NS:.4f}n)",
        f"R{name} {name}0 {name}1 1k",
        f"X{name}1 {name}1 {name}2 vb 0 bench_inv",
        f"X{name}2 {name}2 {node} vb 0 bench_inv wn=1 wp=2",
    ]


def search_run(offset):
    """Control lines for one held run at an offset given as a number or a variable."""
    stop = BASE_NS + REF_NS * SEARCH_CYCLES
    return [
        f"alterparam toff = {offset}",
        "reset",
        f"tran 10p {stop}n 0 {MAX_STEP_PS}p",
        f"meas tran q_end integ i(Vhold) from={stop - 2 * REF_NS - 1.0}n to={stop - 1.0}n",
        "let t_last = time[length(time) - 1]",
        f"echo search_point {offset} $&q_end $&t_last",
    ]


def deck(vdd, data_file):
    vlock = LOCK_FRACTION * vdd
    spur_stop = BASE_NS + REF_NS * SPUR_CYCLES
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
        ".param toff=0 rhold=1m",
        "Vdd vdd 0 {vdd}",
        "Vbench vb 0 {vdd}",
        "",
        "* reference and feedback, fb leads for toff > 0",
    ]
    lines += clock_source("ref", "ref", f"{BASE_NS}n")
    lines += clock_source("fb", "fb", f"{{{BASE_NS}e-9 - toff}}")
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
        "* bias currents as the bias block sources them",
        "Iibcp vdd ibcp 10u",
        "Iibota vdd ibota 10u",
        "",
        "Xpfd ref fb en up upb dn dnb pol lwin vdd 0 pfd",
        "Xcp up upb dn dnb bw_lo vc vint ibcp vdd 0 cp",
        "Xfilter vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter",
        "Xota vint vbuf ibota vdd 0 ota",
        "Xpol pol polx vb 0 bench_inv",
        "Xlwin lwin lwinx vb 0 bench_inv",
        "",
        "* vint held at the lock voltage for the search, released for the spur run",
        f"Vhold hold 0 {vlock:.5f}",
        "Rhold hold vint {rhold}",
        f".ic v(vint)={vlock:.5f} v(vbuf)={vlock:.5f} v(vc)={vlock:.5f}",
        ".save v(ref) v(fb) v(vc) v(vint) v(vbuf) i(Vhold)",
        "",
        "* The tight truncation tolerance goes on an .option line, because reset restores the deck's options",
        "* and drops any set by option in the control block. Without it the 100 ps step limit shifts the",
        "* null by about 10 ps.",
        ".option trtol=1",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "",
        "* BRACKET",
        "* Plain variables carry the search, because vectors stay behind in each tran's plot.",
        f"set t_lo = -{BRACKET_PS}e-12",
        *search_run("$t_lo"),
        'set q_lo = "$&q_end"',
        'set r_lo = "$&q_end"',
        f"set t_hi = {BRACKET_PS}e-12",
        *search_run("$t_hi"),
        'set q_hi = "$&q_end"',
        'set r_hi = "$&q_end"',
        "",
        "* FALSE POSITION",
        "* The charge of the end that stays twice running is halved (Illinois), so that both ends move.",
        "* r_lo and r_hi keep the charges as measured, for the last interpolation.",
        "set side = 0",
        f"repeat {FALSE_POSITIONS}",
        "  let t_new = ($t_lo) - ($q_lo) * (($t_hi) - ($t_lo)) / (($q_hi) - ($q_lo))",
        '  set t_new = "$&t_new"',
        *("  " + line for line in search_run("$t_new")),
        "  if q_end * ($q_lo) > 0",
        '    set t_lo = "$t_new"',
        '    set q_lo = "$&q_end"',
        '    set r_lo = "$&q_end"',
        "    if $side = -1",
        "      let q_half = ($q_hi) / 2",
        '      set q_hi = "$&q_half"',
        "    end",
        "    set side = -1",
        "  else",
        '    set t_hi = "$t_new"',
        '    set q_hi = "$&q_end"',
        '    set r_hi = "$&q_end"',
        "    if $side = 1",
        "      let q_half = ($q_lo) / 2",
        '      set q_lo = "$&q_half"',
        "    end",
        "    set side = 1",
        "  end",
        "end",
        "",
        "* SPUR",
        "let t_zero = ($t_lo) - ($r_lo) * (($t_hi) - ($t_lo)) / (($r_hi) - ($r_lo))",
        "echo spur_offset $&t_zero",
        "alterparam toff = $&t_zero",
        "alterparam rhold = 1e12",
        "reset",
        f"tran 10p {spur_stop}n 0 {MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(ref) v(fb) v(vc) v(vint) v(vbuf)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SEARCH

def search_points(text, stop_s):
    """(offset, charge) of every held run; each must have reached its stop time."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["search_point"]:
            continue
        try:
            offset, charge, t_last = (float(word) for word in words[1:])
        except ValueError:
            raise SimulationError(f"garbled line: {line}") from None
        if abs(t_last - stop_s) > 1e-12:
            raise SimulationError(f"a search run stopped at {t_last * 1e9:.3f} ns")
        points.append((offset, charge))
    if len(points) != 2 + FALSE_POSITIONS:
        raise SimulationError(f"{len(points)} of {2 + FALSE_POSITIONS} search runs finished")
    return points


def last_bracket(points):
    """The latest point on each side of the null, as the search kept them."""
    (t_lo, q_lo), (t_hi, q_hi) = points[:2]
    if q_lo * q_hi >= 0:
        raise SimulationError(f"the {BRACKET_PS} ps bracket does not change the charge's sign")
    for t, q in points[2:]:
        if q * q_lo > 0:
            t_lo, q_lo = t, q
        else:
            t_hi, q_hi = t, q
    return t_lo, q_lo, t_hi, q_hi


def null_offset(points):
    """Offset at zero charge, interpolated across the last bracket, which must agree with the last run."""
    t_lo, q_lo, t_hi, q_hi = last_bracket(points)
    zero = t_lo - q_lo * (t_hi - t_lo) / (q_hi - q_lo)
    if abs(zero - points[-1][0]) > CONVERGED_PS * 1e-12:
        raise SimulationError(f"the search ends {abs(zero - points[-1][0]) * 1e12:.2f} ps from its last run")
    return zero


def spur_offset(text):
    words = [line.split() for line in text.splitlines() if line.startswith("spur_offset")]
    try:
        return float(words[-1][1])
    except (IndexError, ValueError):
        raise SimulationError("the spur run's offset is missing or garbled") from None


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
    work = Path(os.environ["SIGNOFF_DIR"])
    data_file = work / "pump.data"
    if data_file.exists():
        data_file.unlink()
    # One ngspice run holds the search and the spur run, so that a sample's mismatch stays the same.
    run = spice.run(deck(vdd, data_file), work, "pump_bench")
    points = search_points(run.log, (BASE_NS + REF_NS * SEARCH_CYCLES) * 1e-9)
    zero = null_offset(points)
    if abs(spur_offset(run.log) - zero) > 0.01e-12:
        raise SimulationError(f"the spur run was at {spur_offset(run.log) * 1e12:.2f} ps")
    wave = spice.table(data_file)

    t = wave["time"]
    if abs(t[-1] - (BASE_NS + REF_NS * SPUR_CYCLES) * 1e-9) > 1e-12:
        raise SimulationError(f"the spur run stopped at {t[-1] * 1e9:.3f} ns")
    ref = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    if len(ref) < SPUR_CYCLES - 1 or len(fb) < SPUR_CYCLES - 1:
        raise SimulationError("clock edges missing in the spur run")
    cycles = SPUR_CYCLES // 2
    t0 = ref[-cycles - 1] - 1e-9
    amplitude = harmonics(t, wave["v(vc)"], t0, cycles, HARMONICS)
    k = np.arange(1, HARMONICS + 1)
    spur = 20 * np.log10(KVCO_MHZ_PER_V * 1e6 * amplitude / (2 * REF_NS ** -1 * 1e9 * k))
    worst = int(np.argmax(spur))
    drift = (wave["v(vint)"][-1] - np.interp(t0, t, wave["v(vint)"])) * 1e3

    print("# search (fb lead ps, charge fC): "
          + ", ".join(f"{offset * 1e12:+.2f} {charge * 1e15:+.3f}" for offset, charge in points))
    t_lo, _, t_hi, _ = last_bracket(points)
    print(f"# null offset {zero * 1e12:+.2f} ps (fb lead positive), bracket {t_lo * 1e12:.2f} to {t_hi * 1e12:.2f} ps")
    print(f"# vc ripple by harmonic (mV): {' '.join(f'{x * 1e3:.3f}' for x in amplitude)}")
    print(f"# spur by harmonic (dBc), K_vco {KVCO_MHZ_PER_V:.0f} MHz/V: {' '.join(f'{x:.1f}' for x in spur)}")
    print(f"# vint drift over the Fourier window {drift:+.3f} mV")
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
