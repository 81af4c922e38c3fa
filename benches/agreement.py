#!/usr/bin/env python3
"""Loop model against the transistors on a 400 to 450 MHz step within one band, one corner."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402
import model_params  # noqa: E402
from model import bandplan, measure, spice  # noqa: E402
from model.loop import Drive, Loop, save_params  # noqa: E402
from model.spice import SimulationError  # noqa: E402

F_REF = lock.F_REF
N_FROM, N_TO = 8, 9
BEFORE_CYCLES = 3        # cycles at 400 MHz after closing, before the step
AFTER_CYCLES = 8         # seven whole cycles from the step, which hold the worst difference at every corner
PROBE_FROM = 40e-9
PROBE_STOP = 70e-9
TMAX = "40p"             # per-cycle frequency needs about 0.1%, not picoseconds of phase


# BAND AND PRESET

def step_band(bands, guard, vdd):
    """The band that the search takes for the 400/450 pair, and vc at 400 MHz in it."""
    top_v = bandplan.TOP_FRACTION * vdd
    tops = {band: bands.frequency(band, top_v) / 1e6 for band in range(16)}
    band = bandplan.searched_band(tops, (N_FROM * F_REF / 1e6, N_TO * F_REF / 1e6), guard)
    if band is None:
        raise SimulationError("the search takes no band for 400/450 MHz")
    vc = bands.control_for(band, N_FROM * F_REF)
    if vc is None or bands.control_for(band, N_TO * F_REF) is None:
        raise SimulationError(f"band {band}, which the search takes, does not hold 400 and 450 MHz")
    return band, vc


def modulus_step(vdd, t_step):
    """n from 8 to 9; only n0 moves, with a 100 ps edge between fb edges."""
    lines = lock.modulus_sources(N_FROM, vdd).splitlines()
    lines = [line for line in lines if not line.startswith("Vn0 ")]
    lines.append(f"Vn0 n0 0 pwl(0 0 {t_step} 0 {t_step + 100e-12} {vdd})")
    return "\n".join(lines)


# TRANSISTOR RUNS

def transistor_step(header, cells, vdd, band, vc0, slope, workdir):
    """Open-loop probe to trim the preset, then the closed loop through the step; per-cycle MHz."""
    cpu = {}
    control = f"tran 10p {PROBE_STOP} 0 {TMAX}\nwrdata probe.txt v(clk_out)"
    deck = lock.transistor_deck(header, cells, vdd, band, (vc0, vc0), None, control, N_FROM)
    points = {}
    cpu["probe"], points["probe"] = lock.run_whole(deck, workdir, "probe")
    f_probe = 1e6 * lock.probe_frequency(spice.table(workdir / "probe.txt"), vdd, PROBE_FROM, needed=10)
    vc = vc0 + (N_FROM * F_REF - f_probe) / slope

    t_first = lock.T_CLOSE + 0.5e-9
    t_step = t_first + (BEFORE_CYCLES - 0.5) / F_REF
    t_stop = t_first + (BEFORE_CYCLES + AFTER_CYCLES + 0.25) / F_REF
    control = lock.hold_control(vdd, 0.0, t_stop, "step.txt", TMAX)
    deck = lock.transistor_deck(header, cells, vdd, band, (vc, vc), lock.T_CLOSE, control,
                                modulus_step(vdd, t_step))
    cpu["step"], points["step"] = lock.run_whole(deck, workdir, "step")
    data = spice.table(workdir / "step.txt")
    ref = lock.edges_of(data, "v(ref)", vdd, lock.T_CLOSE)
    out = lock.edges_of(data, "v(clk_out)", vdd, lock.T_CLOSE - 5e-9)
    ref = ref[ref < t_stop - 0.5 / F_REF]
    freq = measure.averaged_frequency(out, ref)
    first = int(np.searchsorted(ref, t_step))
    if len(freq) < first + AFTER_CYCLES - 1:
        raise SimulationError(f"{len(freq)} reference cycles in the step run, {first + AFTER_CYCLES - 1} needed")
    return freq, first, f_probe, vc, cpu, points


# MODEL RUN

def model_step(params, band, cycles, first):
    """Per-cycle output frequency of the model from lock at 400 MHz, n to 9 at cycle first."""
    loop = Loop(params, temp_c=params["temp_c"], lock_window=False)
    loop.start_locked(band, N_FROM)
    freq = []
    for k in range(cycles):
        drive = Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=band,
                      n=N_TO if k >= first else N_FROM)
        freq.append(loop.step(drive).f_out_hz)
    return np.array(freq)


def step_error(transistor, model, first, size):
    """Worst per-cycle difference from the step on, over the step size."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if len(transistor) != len(model) or len(transistor) <= first:
        raise ValueError("the runs must cover the same cycles, beyond the step")
    difference = np.abs(transistor[first:] - model[first:])
    worst = int(np.argmax(difference))
    return 100 * difference[worst] / size, first + worst


# BENCH

def main():
    header = os.environ["SIGNOFF_HEADER"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = lock.netlist_text(os.environ.get("SIGNOFF_NETLIST"), [])

    params, cpu = model_params.measure_blocks(workdir, pairs=[(N_FROM * F_REF / 1e6, N_TO * F_REF / 1e6)],
                                              others=False, window=False)
    save_params(params, workdir / "params.json")
    loop = Loop(params, temp_c=params["temp_c"], lock_window=False)
    band, vc0 = step_band(loop.bands, params["drift_guard"], vdd)
    slope = loop.bands.slope(band, vc0)
    print(f"band = {band}")
    print(f"vc_preset_v = {vc0:.4f}")

    freq, first, f_probe, vc, runs, points = transistor_step(header, cells, vdd, band, vc0, slope, workdir)
    cpu.update(runs)
    model = model_step(params, band, len(freq), first)
    error, worst = step_error(freq, model, first, (N_TO - N_FROM) * F_REF)

    print(f"probe_mhz = {f_probe / 1e6:.3f}")
    print(f"vc_trimmed_v = {vc:.4f}")
    print("# per-cycle MHz from the step: transistors (whole deck, extracted ring, schematic of the rest), "
          "then the model")
    print("# transistors: " + " ".join(f"{f / 1e6:.2f}" for f in freq[first:]))
    print("# model:       " + " ".join(f"{f / 1e6:.2f}" for f in model[first:]))
    print(f"worst_cycle = {worst - first}")
    print(f"step_error_pct = {error:.2f}")
    lock.print_operating_points(points)
    for run, seconds in cpu.items():
        print(f"cpu_{run}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    np.savetxt(workdir / "step.csv", np.column_stack([freq, model]), delimiter=",",
               header="transistor_hz,model_hz")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"agreement: {error}")
