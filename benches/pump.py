#!/usr/bin/env python3
"""PFD and pump bench at lock: the static offset that nulls the integral pump's charge, and the reference spur.

One ngspice run a sample, so the mismatch drawn for the sample holds for the whole search.
The search holds vint at the lock voltage and bisects the ref-to-fb offset on the sign of the
integral pump's charge per cycle. The spur run then releases vint onto C1 at that offset and
takes the ripple on vc by Fourier over whole reference cycles.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import crossings, read_wrdata  # noqa: E402

REF_NS = 20.0
BASE_NS = 10.0           # first ref edge
EDGE_PS = 100
LOCK_FRACTION = 0.6      # vint at 800 MHz over vdd, until the oscillator bench gives the curve
KVCO_MHZ_PER_V = 520.0   # 400 MHz/V + 30%, the architecture's worst corner
HARMONICS = 10
BRACKET_PS = 400
BISECTIONS = 8
SEARCH_CYCLES = 6        # charge taken over the last two
SPUR_CYCLES = 16         # Fourier over the last eight
STEP_PS = 20             # a 10 ps limit stalls ngspice at some offsets (timestep too small)


class BenchError(Exception):
    pass


# DECK

def clock_source(name, node, delay):
    high_ns = REF_NS / 2 - EDGE_PS * 1e-3
    return [
        f"V{name} {name}0 0 PULSE(0 {{vdd}} {delay} {EDGE_PS}p {EDGE_PS}p {high_ns:.4f}n {REF_NS:.4f}n)",
        f"R{name} {name}0 {name}1 1k",
        f"X{name}1 {name}1 {name}2 vb 0 bench_inv",
        f"X{name}2 {name}2 {node} vb 0 bench_inv wn=1 wp=2",
    ]


def deck(vdd, data_file):
    base_ns = BASE_NS
    vlock = LOCK_FRACTION * vdd
    search_stop = base_ns + REF_NS * SEARCH_CYCLES
    spur_stop = base_ns + REF_NS * SPUR_CYCLES
    q_from = search_stop - 2 * REF_NS - 1.0
    q_to = search_stop - 1.0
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
        "* reference and feedback; toff > 0 means that fb leads",
    ]
    lines += clock_source("ref", "ref", f"{base_ns}n")
    lines += clock_source("fb", "fb", f"{{{base_ns}e-9 - toff}}")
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
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "",
        "* BRACKET",
        "* Plain variables carry the search, because vectors stay behind in each tran's plot.",
        f"set t_lo = -{BRACKET_PS}e-12",
        f"set t_hi = {BRACKET_PS}e-12",
        "alterparam toff = $t_lo",
        "reset",
        f"tran {STEP_PS}p {search_stop}n 0 {STEP_PS}p",
        f"meas tran q_end integ i(Vhold) from={q_from}n to={q_to}n",
        'set q_lo = "$&q_end"',
        "let t_last = time[length(time) - 1]",
        "echo bracket_end $&t_last",
        "alterparam toff = $t_hi",
        "reset",
        f"tran {STEP_PS}p {search_stop}n 0 {STEP_PS}p",
        f"meas tran q_end integ i(Vhold) from={q_from}n to={q_to}n",
        'set q_hi = "$&q_end"',
        "let t_last = time[length(time) - 1]",
        "echo bracket_end $&t_last",
        "echo bracket_charge $q_lo $q_hi",
        "",
        "* BISECTION",
        f"repeat {BISECTIONS}",
        "  let t_mid = ($t_lo + $t_hi) / 2",
        '  set t_mid = "$&t_mid"',
        "  alterparam toff = $t_mid",
        "  reset",
        f"  tran {STEP_PS}p {search_stop}n 0 {STEP_PS}p",
        f"  meas tran q_mid integ i(Vhold) from={q_from}n to={q_to}n",
        "  let t_last = time[length(time) - 1]",
        "  echo bisection_step $t_mid $&q_mid $&t_last",
        "  if q_mid * ($q_lo) > 0",
        '    set t_lo = "$t_mid"',
        '    set q_lo = "$&q_mid"',
        "  else",
        '    set t_hi = "$t_mid"',
        '    set q_hi = "$&q_mid"',
        "  end",
        "end",
        "* the last bracket, interpolated on its charges",
        "let t_zero = ($t_lo) - ($q_lo) * (($t_hi) - ($t_lo)) / (($q_hi) - ($q_lo))",
        "echo null_offset $&t_zero $t_lo $t_hi $q_lo $q_hi",
        "",
        "* SPUR",
        "alterparam toff = $&t_zero",
        "alterparam rhold = 1e12",
        "reset",
        f"tran {STEP_PS}p {spur_stop}n 0 {STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(ref) v(fb) v(vc) v(vint) v(vbuf)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def parse_log(text, stop_s):
    """Bracket and bisection results; every search run must have reached its stop time."""
    found = {}
    steps = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "bracket_failed":
            raise BenchError("the offset bracket does not change the charge's sign")
        if words[0] in ("bisection_step", "bracket_end"):
            try:
                t_last = float(words[-1])
            except ValueError:
                raise BenchError(f"garbled line: {line}") from None
            if abs(t_last - stop_s) > 1e-12:
                raise BenchError(f"a search run stopped at {t_last * 1e9:.3f} ns")
            steps += words[0] == "bisection_step" and len(words) == 4
        if words[0] in ("null_offset", "bracket_charge") and len(words) >= 3:
            try:
                found[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                raise BenchError(f"garbled line: {line}") from None
    if "null_offset" not in found or "bracket_charge" not in found:
        raise BenchError("the search did not finish")
    if steps != BISECTIONS:
        raise BenchError(f"{steps} of {BISECTIONS} bisection steps ran")
    return found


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
    deck_file = work / "pump_bench.sp"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(deck(vdd, data_file))
    run = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "pump_bench.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}")
    found = parse_log(log, (BASE_NS + REF_NS * SEARCH_CYCLES) * 1e-9)
    zero, a, b, qa, qb = found["null_offset"][:5]
    if not (min(a, b) - 1e-12 <= zero <= max(a, b) + 1e-12):
        raise BenchError("interpolated offset outside its bracket")
    try:
        wave = read_wrdata(data_file)
    except ValueError as error:
        raise BenchError(str(error)) from None

    t = wave["time"]
    if abs(t[-1] - (BASE_NS + REF_NS * SPUR_CYCLES) * 1e-9) > 1e-12:
        raise BenchError(f"the spur run stopped at {t[-1] * 1e9:.3f} ns")
    ref = crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = crossings(t, wave["v(fb)"], vdd / 2, "rise")
    if len(ref) < SPUR_CYCLES - 1 or len(fb) < SPUR_CYCLES - 1:
        raise BenchError("clock edges missing in the spur run")
    cycles = SPUR_CYCLES // 2
    t0 = ref[-cycles - 1] - 1e-9
    amplitude = harmonics(t, wave["v(vc)"], t0, cycles, HARMONICS)
    k = np.arange(1, HARMONICS + 1)
    spur = 20 * np.log10(KVCO_MHZ_PER_V * 1e6 * amplitude / (2 * REF_NS ** -1 * 1e9 * k))
    worst = int(np.argmax(spur))
    drift = (wave["v(vint)"][-1] - np.interp(t0, t, wave["v(vint)"])) * 1e3

    print(f"# null offset {zero * 1e12:+.2f} ps (fb lead positive), bracket {a * 1e12:.2f} to {b * 1e12:.2f} ps")
    print(f"# vc ripple by harmonic (mV): {' '.join(f'{x * 1e3:.3f}' for x in amplitude)}")
    print(f"# spur by harmonic (dBc), K_vco {KVCO_MHZ_PER_V:.0f} MHz/V: {' '.join(f'{x:.1f}' for x in spur)}")
    print(f"# vint drift over the Fourier window {drift:+.3f} mV")
    print(f"offset_ps = {abs(zero) * 1e12:.2f}")
    print(f"spur_dbc = {spur[worst]:.2f}")
    print(f"spur_harmonic = {worst + 1}")
    print(f"ripple_mv = {amplitude[worst] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
