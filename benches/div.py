#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from model.measure import average_power, crossings  # noqa: E402
from model.spice import SimulationError  # noqa: E402

# Test clocks: 1.2 x the top ring frequency of each corner (band 0 at 0.67 vdd: 1050, 898, 1250 MHz
# in the oscillator bench with the real bias, schematic)
TEST_CLOCK_MHZ = {"tt": 1260.0, "ss": 1080.0, "ff": 1500.0}
POWER_CLOCK_MHZ = 800.0
STEPS_SMOOTH = 14        # step limit per clock cycle, count and sequence runs
STEPS_PULSE = 10         # step limit per clock cycle, power run
SETTLE_NS = 20.0
N_CHANGE_DELAY_NS = 0.5  # n moves this long after the fb edge, as the logic would
EDGE_PS = 40
POWER_PERIODS = 3

CPU_S = {}               # CPU seconds by run

SEQUENCE = [14, 18, 15, 16, 17, 14, 16, 7, 8, 9, 7, 8, 15, 16, 15, 16, 8, 7, 16, 7,
            18, 7, 16, 16, 15, 15, 16, 8, 8, 7, 7, 17, 15, 18, 8, 16, 9, 15, 7, 16]


# DECK

def clock_source(period_ns, smooth):
    """A pulse, or a tanh of a sine with the pulse's mid-rail crossings and a similar 10-90% edge.

    The pulse's corners are breakpoints, and each one cuts the step at every clock edge. The smooth
    clock has none, and the two inverters after it square it up before the divider.
    """
    if not smooth:
        high_ns = period_ns / 2 - EDGE_PS * 1e-3
        return f"Vclk ck0 0 PULSE(0 {{vdd}} 0.1n {EDGE_PS}p {EDGE_PS}p {high_ns:.6f}n {period_ns:.6f}n)"
    omega = 2 * math.pi / (period_ns * 1e-9)
    gain = 2 * math.atanh(0.8) / (omega * 0.8 * EDGE_PS * 1e-12)
    crossing = 0.1e-9 + EDGE_PS * 0.5e-12
    return f"Bclk ck0 0 V = {{vdd}} / 2 * (1 + tanh({gain:.4f} * sin({omega:.6e} * (time - {crossing:.4e}))))"


def deck(fclk_mhz, schedule, stop_ns, data_file, smooth=True):
    """schedule: list of (time_ns, modulus); the first entry is at time 0."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    period_ns = 1e3 / fclk_mhz
    lines = [
        "* divider bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        ".subckt bench_inv a y vdd vss wn=0.42 wp=0.84",
        "XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
        ".ends bench_inv",
        "",
        "* supplies, the divider on its own",
        "Vdiv vdd 0 {vdd}",
        "Vbench vb 0 {vdd}",
        "",
        "* clock through 1 kOhm and two inverters, as the ring buffer drives it",
        clock_source(period_ns, smooth),
        "Rclk ck0 ck1 1k",
        "Xck1 ck1 ck2 vb 0 bench_inv wn=1 wp=2",
        "Xck2 ck2 clk vb 0 bench_inv wn=2 wp=4",
        "",
        "* modulus bits, each from a source through an inverter",
    ]
    for bit in range(5):
        levels = [0.0 if (modulus >> bit) & 1 else vdd for _, modulus in schedule]
        points = [f"0 {levels[0]}"]
        for k in range(1, len(schedule)):
            t_ns = schedule[k][0]
            points.append(f"{t_ns:.4f}n {levels[k - 1]}")
            points.append(f"{t_ns + EDGE_PS * 1e-3:.4f}n {levels[k]}")
        lines.append(f"Vnb{bit} nb{bit} 0 PWL({' '.join(points)})")
        lines.append(f"Xn{bit} nb{bit} n{bit} vb 0 bench_inv")
    lines += [
        "",
        "Xdut clk n4 n3 n2 n1 n0 fb tap vdd 0 div",
        "",
        "* loads: a PFD input on fb, an inverter on tap",
        "Cfb fb 0 5f",
        "Xfbl fb fbl vb 0 bench_inv",
        "Xtapl tap tapl vb 0 bench_inv",
        ".save v(clk) v(fb) v(tap) i(Vdiv)",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 10p {stop_ns:.4f}n 0 {period_ns / (STEPS_SMOOTH if smooth else STEPS_PULSE):.6f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(clk) v(fb) v(tap) i(Vdiv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, fclk_mhz, schedule, stop_ns, smooth=True):
    work = Path(os.environ["SIGNOFF_DIR"])
    data_file = work / f"{name}.data"
    if data_file.exists():
        data_file.unlink()
    run = spice.run(deck(fclk_mhz, schedule, stop_ns, data_file, smooth), work, name)
    CPU_S[name] = run.cpu_s
    return spice.table(data_file)


def edges(wave, name, vdd):
    return crossings(wave["time"], wave[name], vdd / 2, "rise")


# MEASURES

def cycle_counts(fb_ns, start_ns, period_ns, periods):
    """clk cycles in each of the given number of fb periods from the edge at start_ns.

    A period that is not within a quarter cycle of a whole count is -1, and one without its closing
    edge is 0.
    """
    fb_ns = np.asarray(fb_ns, float)
    fb_ns = fb_ns[fb_ns > start_ns - period_ns / 2]
    counts = []
    for k in range(periods):
        if k + 1 < len(fb_ns):
            cycles = (fb_ns[k + 1] - fb_ns[k]) / period_ns
            whole = round(cycles)
            counts.append(whole if abs(cycles - whole) < 0.25 else -1)
        else:
            counts.append(0)
    return counts


def tap_ratio(tap_ns, t0, t1, period_ns):
    """Mean tap period in clk cycles over the tap edges between t0 and t1."""
    tap_ns = np.asarray(tap_ns, float)
    tap_ns = tap_ns[(tap_ns > t0) & (tap_ns < t1)]
    if len(tap_ns) < 8:
        raise SimulationError(f"too few tap edges ({len(tap_ns)}) between {t0:.1f} and {t1:.1f} ns")
    return (tap_ns[-1] - tap_ns[0]) / (len(tap_ns) - 1) / period_ns


# MODULUS RUN

def first_fb_edge(fclk_mhz, vdd):
    """fb edges are exactly N clk cycles apart once settled, so one edge fixes the schedule."""
    wave = simulate("settle", fclk_mhz, [(0.0, 16)], SETTLE_NS + 18 * 1e3 / fclk_mhz)
    fb = edges(wave, "v(fb)", vdd)
    fb = fb[fb > SETTLE_NS * 1e-9]
    if len(fb) < 1:
        raise SimulationError("settle: no fb edge after the settling time")
    return fb[0] * 1e9


def run_moduli(name, fclk_mhz, moduli):
    """Periods after the first settled fb edge are moduli[0], moduli[1], ...

    n for a period is set N_CHANGE_DELAY_NS after the fb edge that starts the period before it,
    and is taken up at the fb edge that starts its own period.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    period_ns = 1e3 / fclk_mhz
    start_ns = first_fb_edge(fclk_mhz, vdd)
    plan = [16] + list(moduli)
    fb_ns = [start_ns]
    for modulus in plan:
        fb_ns.append(fb_ns[-1] + modulus * period_ns)
    schedule = [(0.0, 16)]
    for k in range(1, len(plan)):
        schedule.append((fb_ns[k - 1] + N_CHANGE_DELAY_NS, plan[k]))
    stop_ns = fb_ns[-1] + 2 * period_ns
    wave = simulate(name, fclk_mhz, schedule, stop_ns)

    fb = edges(wave, "v(fb)", vdd) * 1e9
    counts = cycle_counts(fb, start_ns, period_ns, len(plan))
    fb = fb[fb > start_ns - period_ns / 2]
    return wave, fb, counts[1:], fb_ns


def count_bench(fclk_mhz):
    vdd = float(os.environ["SIGNOFF_VDD"])
    per_modulus = 6
    moduli = [n for n in range(7, 19) for _ in range(per_modulus)]
    wave, fb, counts, fb_ns = run_moduli("count", fclk_mhz, moduli)
    errors = sum(1 for want, got in zip(moduli, counts) if want != got)
    for n in range(7, 19):
        got = sorted(set(c for want, c in zip(moduli, counts) if want == n))
        print(f"# N = {n}: counts {got}")

    # tap over the settled N = 16 periods
    first = moduli.index(16)
    t0, t1 = fb_ns[first + 2], fb_ns[first + per_modulus + 1]
    ratio = tap_ratio(edges(wave, "v(tap)", vdd) * 1e9, t0, t1, 1e3 / fclk_mhz)

    print(f"div_clock_mhz = {fclk_mhz:.1f}")
    print(f"div_count_errors = {errors}")
    print(f"div_tap_ratio = {ratio:.4f}")
    print(f"div_power_mw = {power_bench(vdd):.4f}")
    print_cpu()


def power_bench(vdd):
    """Supply power at 800 MHz and N = 16 over whole fb periods, from the second settled fb edge.

    n stays at 16, so no settle run is needed. The pulse clock is kept here, because the smooth
    clock's longer steps read the supply current about 2% high.
    """
    period_ns = 1e3 / POWER_CLOCK_MHZ
    periods = POWER_PERIODS + 1
    wave = simulate("power", POWER_CLOCK_MHZ, [(0.0, 16)], SETTLE_NS + (16 * (periods + 1) + 1) * period_ns,
                    smooth=False)
    fb = edges(wave, "v(fb)", vdd) * 1e9
    fb = fb[fb > SETTLE_NS]
    if len(fb) < 1:
        raise SimulationError("power: no fb edge after the settling time")
    counts = cycle_counts(fb, fb[0], period_ns, periods)
    if any(c != 16 for c in counts):
        raise SimulationError(f"power: divider miscounts at {POWER_CLOCK_MHZ} MHz: {counts}")
    return 1e3 * average_power(wave["time"], wave["i(Vdiv)"], vdd, fb[1] * 1e-9, fb[periods] * 1e-9)


def sequence_bench(fclk_mhz):
    moduli = SEQUENCE
    _, _, counts, _ = run_moduli("seq", fclk_mhz, moduli)
    errors = 0
    for k, (want, got) in enumerate(zip(moduli, counts)):
        if want != got:
            errors += 1
            print(f"# period {k}: N = {want}, counted {got}")
    print(f"div_clock_mhz = {fclk_mhz:.1f}")
    print(f"div_seq_errors = {errors}")
    print_cpu()


def print_cpu():
    print("# CPU s by run: " + ", ".join(f"{name} {cpu:.0f}" for name, cpu in CPU_S.items()))
    print(f"cpu_s = {sum(CPU_S.values()):.0f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "count"
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fclk_mhz = float(os.environ.get("DIV_CLOCK_MHZ", TEST_CLOCK_MHZ.get(corner, 1200.0)))
    try:
        if mode == "count":
            count_bench(fclk_mhz)
        elif mode == "seq":
            sequence_bench(fclk_mhz)
        else:
            raise SimulationError(f"unknown mode {mode}")
    except (SimulationError, KeyError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
