import json
import os

import cocotb
import numpy as np

from harness import (BUSY, CALIBRATE, CONTROL, F_REF_HZ, NO_BAND, OUTPUT_REQUEST, PERIOD_S, START, STATUS, TARGET,
                     Harness, start_clock, status_text)
from loop_measure import ramp_errors_pct, window_error_ppm, worst
from model.loop import load_params

COLD_LIMIT = 1000             # cycles from reset release, 20 us
CALIBRATION_LIMIT = 40000     # cycles for every pair's calibration
MOVE_LIMIT = 1500             # cycles a move may take
WINDOW_CYCLES = (200, 250)    # 4 to 5 us after the target write
COLD_START_US = 8.0
BAND_CHANGE_PPM = 500.0
RAMP_PCT = 0.75


def pair_name(a, b):
    low, high = sorted((a, b))
    return f"{50 * low}/{50 * high}"


async def wait_idle(h, limit):
    """Poll status until busy is clear with lock or no_band; the status, or None."""
    end = h.cycle + limit
    while h.cycle < end:
        status = await h.peek_status()
        if not status & BUSY and (h.pins.lock or status & NO_BAND):
            await h.cycles(4)
            return await h.peek_status()
        await h.cycles(7)
    return None


class Runs:
    def __init__(self, h):
        self.h = h
        self.failures = []
        self.band_changes = {}
        self.ramps = {}

    async def move(self, target):
        """One move; returns the ramp's per-cycle errors for a ramp, or None."""
        h = self.h
        origin = h.target
        name = f"{50 * origin}->{50 * target}"
        await h.read(STATUS)
        await h.write(TARGET, target)
        written = len(h.trace) - 1
        await h.cycles(WINDOW_CYCLES[1] + 2)
        status = await wait_idle(h, MOVE_LIMIT)
        if status is None:
            self.failures.append(f"{name}: still busy or unlocked {MOVE_LIMIT} cycles after the write")
        elif status & NO_BAND:
            self.failures.append(f"{name}: {status_text(status)}")

        pins = h.trace.pins[written:]
        searched = any(not p.pfd_en for p in pins)
        if searched:
            starts = np.arange(len(h.trace)) * PERIOD_S
            window = [(written + k) * PERIOD_S for k in WINDOW_CYCLES]
            ppm = window_error_ppm(starts, h.trace.clk_out(0, len(h.trace)), *window, target * F_REF_HZ)
            self.band_changes[name] = ppm
            if abs(ppm) > BAND_CHANGE_PPM:
                off = not all(h.trace.out_on[written + WINDOW_CYCLES[0]:written + WINDOW_CYCLES[1]])
                self.failures.append(f"band change {name}: {ppm:+.0f} ppm 4 to 5 us after the write"
                                     + (", output off" if off else ""))
            return None

        cycles = [k for k in range(written, len(h.trace))
                  if (h.trace.pins[k].rup or h.trace.pins[k].rdn) and h.trace.pins[k].out_en]
        if not cycles:
            self.failures.append(f"{name}: neither a search nor a ramp with the output on")
            return None
        first, length = cycles[0], cycles[-1] - cycles[0] + 1
        errors = ramp_errors_pct(h.trace.f_out[first:first + length], origin * F_REF_HZ, target * F_REF_HZ,
                                 length)
        worst_pct = float(np.max(np.abs(errors)))
        pair = pair_name(origin, target)
        self.ramps[pair] = max(self.ramps.get(pair, 0.0), worst_pct)
        return worst_pct


@cocotb.test()
async def figure_runs(dut):
    params = load_params(os.environ["CLODRA_PARAMS"])
    temp = float(os.environ["CLODRA_TEMP"])
    await start_clock(dut)
    h = Harness(dut, params, temp_c=temp)
    await h.start()
    runs = Runs(h)
    result = {"cold_start_us": None, "cold_start_ppm": None, "band_change_ppm": None, "band_change_worst": None,
              "ramp_error_pct": None, "ramp_errors_pct": {}, "band_changes_ppm": {}, "bands_closed": [],
              "failures": runs.failures}

    # COLD START
    await h.write(CONTROL, START | OUTPUT_REQUEST)
    if await h.until(lambda x: x.pins.lock and x.sense.out_on, COLD_LIMIT):
        k = len(h.trace) - 1
        result["cold_start_us"] = h.time_us(k)
        result["cold_start_ppm"] = (h.trace.f_out[k] / (16 * F_REF_HZ) - 1) * 1e6
        if result["cold_start_us"] > COLD_START_US:
            runs.failures.append(f"cold start: {result['cold_start_us']:.2f} us")
    else:
        runs.failures.append(f"cold start: no lock with the output on {COLD_LIMIT} cycles after release")
        write(result)
        return

    # TRIM
    await h.write(CONTROL, START | OUTPUT_REQUEST | CALIBRATE)
    await h.cycles(4)
    status = await wait_idle(h, CALIBRATION_LIMIT)
    if status is None:
        runs.failures.append(f"calibration: not finished and locked after {CALIBRATION_LIMIT} cycles")
        write(result)
        return
    if status & NO_BAND:
        runs.failures.append(f"calibration: {status_text(status)}")

    # MOVES
    for target in list(range(15, 7, -1)) + list(range(9, 17)) + [8, 16]:
        await runs.move(target)

    # A pair that only saw band changes is reached from above, so that the search takes
    # its band, and then ramped down and up. The move from 16 to 15 is adjacent and keeps the
    # band of 750/800, so a pair still without a ramp is reached by a jump up from two below.
    for low in range(8, 16):
        if pair_name(low, low + 1) in runs.ramps:
            continue
        if h.target <= low + 1 and h.target != 16:
            await runs.move(16)
        for target in (low + 1, low, low + 1):
            if h.target != target:
                await runs.move(target)
        if pair_name(low, low + 1) not in runs.ramps and low >= 10:
            for target in (low - 2, low, low + 1, low):
                if h.target != target:
                    await runs.move(target)
        if pair_name(low, low + 1) not in runs.ramps:
            runs.failures.append(f"pair {pair_name(low, low + 1)}: no ramp within one band")

    for target in (16, 15):
        if h.target != target:
            await runs.move(target)
    last = await runs.move(16)

    if runs.band_changes:
        key, value = worst(runs.band_changes)
        result["band_change_ppm"], result["band_change_worst"] = abs(value), key
    result["band_changes_ppm"] = runs.band_changes
    result["ramp_errors_pct"] = runs.ramps
    if last is None:
        runs.failures.append("750->800 ramp after trim: not run as a ramp")
    else:
        result["ramp_error_pct"] = last
        if last > RAMP_PCT:
            runs.failures.append(f"750->800 ramp after trim: {last:.3f}% off the command")

    # bands outside band_full were measured at their top only, which serves the search's counts alone
    closed = sorted({pins.band for pins in h.trace.pins if pins.pfd_en})
    partial = [band for band in closed if band not in params["band_full"]]
    if partial:
        runs.failures.append(f"loop closed in band {', '.join(map(str, partial))}, measured at its top only")
    result["bands_closed"] = closed
    write(result)


def write(result):
    with open(os.environ["CLODRA_OUT"], "w") as handle:
        json.dump(result, handle, indent=1)
