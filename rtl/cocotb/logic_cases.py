import json
import math
import os

import cocotb
import numpy as np

from harness import (BAND, BUSY, CALIBRATE, CONTROL, COUNT, EOR, F_REF_HZ, LOCK, LOSS_OF_LOCK, MANUAL_BAND, NO_BAND,
                     OUTPUT_REQUEST, PERIOD_S, PUMP_WAIT_CYCLES, RAMP_LENGTH, REFUSED, START, STATUS, TARGET, TRIM_CODE,
                     TRIM_SELECT, WINDOW, Harness, start_clock, status_text)
from loop_measure import ramp_errors_pct
from model import bandplan
from model.loop import VC_POINTS, nominal_params

SETTLE_LIMIT = 6000           # cycles a move may take, a pair's first calibration included
CALIBRATION_LIMIT = 40000     # cycles for every pair's calibration
LOCK_LIMIT = 750              # cycles from reset release to lock with the output on
TIMEOUT_CYCLES = 200          # relock time-out, 4 us
BOTTOM = VC_POINTS.index(0.28)  # band curve column at the bottom check
TOP = VC_POINTS.index(0.67)     # band curve column at the top counts

GAIN = {"gain_high": (1.3, 1.25), "gain_low": (0.7, 0.75)}   # K_vco and ramp LSB scales
CASES = []


def case(name, build):
    def register(function):
        CASES.append((name, build, function))
        return function
    return register


def band_tops(fastest=940.0, slowest=485.0):
    """Band tops in MHz at 0.67 vdd, band 0 the fastest, equal ratios between bands."""
    return np.geomspace(fastest, slowest, 16)


def pair_needs(low):
    """Top and bottom in MHz that a band needs to hold the pair {low, low + 1}, spare included."""
    g = int(os.environ["CLODRA_G_PERMILLE"]) / 1000
    return 50 * (low + 1) * (1 + g) + 10, 50 * low * (1 - g) - 10


# BOOK-KEEPING

class Record:
    def __init__(self, name, dut, build):
        self.name = name
        self.dut = dut
        self.build = build
        self.checks = 0
        self.misses = []
        self.harnesses = []

    def check(self, ok, reason):
        self.checks += 1
        if not ok:
            self.misses.append(reason)
        return ok

    async def harness(self, params, tap_shift_ps=0, seed=1, temp_c=27.0):
        for old in self.harnesses:
            old.stop()
        harness = Harness(self.dut, params, temp_c=temp_c, seed=seed)
        self.harnesses.append(harness)
        await harness.start(tap_shift_ps=tap_shift_ps)
        return harness

    def close(self):
        cycles = 0
        for harness in self.harnesses:
            harness.stop()
            cycles += len(harness.trace)
            self.checks += len(harness.rules.applied)
            self.misses += [f"{rule}: {text}" for rule, text in harness.rules.broken.items()]
        return {"name": self.name, "checks": self.checks, "misses": self.misses, "cycles": cycles}


# SEQUENCES

async def settle(h, limit=SETTLE_LIMIT):
    """Poll status until busy is clear; None if it stays busy.

    The status is read again a few cycles after busy falls, because a trim update at the
    end of a ramp reaches the sticky bits after the sequencer has gone idle.
    """
    await h.cycles(4)
    end = h.cycle + limit
    while h.cycle < end:
        status = await h.peek_status()
        if not status & BUSY:
            await h.cycles(4)
            return await h.peek_status()
        await h.cycles(7)
    return None


async def cold_start(record, h, request=OUTPUT_REQUEST):
    """Start, wait for lock with the output on and check the status after it."""
    await h.write(CONTROL, START | request)
    locked = await h.until(lambda x: x.pins.lock and x.sense.out_on, LOCK_LIMIT)
    if not record.check(locked, f"no lock with the output on {LOCK_LIMIT} cycles after start"):
        return False
    status = await h.read(STATUS)
    record.check(not status & LOSS_OF_LOCK, f"loss_of_lock set after a cold start ({status_text(status)})")
    return True


async def move(record, h, target, what):
    """A move with the sticky status bits cleared first, so that the status returned is its own."""
    await h.read(STATUS)
    start = len(h.trace)
    await h.write(TARGET, target)
    status = await settle(h)
    if not record.check(status is not None, f"{what}: still busy {SETTLE_LIMIT} cycles after the write"):
        return None, start
    return status, start


def ramp_span(h, start):
    """First cycle and length of the last ramp from start on with the output enabled.

    Calibration ramps run with the output off, so they are passed over.
    """
    pins = h.trace.pins
    cycles = [k for k in range(start, len(pins)) if (pins[k].rup or pins[k].rdn) and pins[k].out_en]
    if not cycles:
        return None, 0
    first = cycles[-1]
    while first - 1 in cycles:
        first -= 1
    return first, cycles[-1] - first + 1


async def checked_ramp(record, h, target, what):
    """A move with every trim entry read before and after it; only the move's pair may change."""
    before = await h.trims()
    low = min(target, h.target) - 8
    status, start = await move(record, h, target, what)
    after = await h.trims()
    others = [k for k in range(8) if k != low and before[k] != after[k]]
    record.check(not others, f"{what}: trim entries {others} changed, only pair {low} may")
    return status, start, before[low], after[low]


def search_result(h, start):
    """Band at the first closure (pfd_en with no preset) after the loop opens from start on, or None."""
    opened = h.first(lambda pins, f, on: not pins.pfd_en, start)
    if opened is None:
        return None
    k = h.first(lambda pins, f, on: pins.pfd_en and not pins.preset, opened)
    return None if k is None else h.trace.pins[k].band


# LOW-GAIN BAND TABLES
# A band of the smallest measured span (1.57, at ss) cannot keep K_vco at -30% over all of
# 0.28 to 0.67 vdd, since an exponential band of that span has K_vco/f = 0.64/V. These bands
# keep K_vco/f at 0.35/V from 0.32 to 0.67 vdd, where the 750/800 MHz ramps run, and make up
# the rest of the span between 0.28 and 0.32 vdd.

LOW_SPAN = 1.57
LOW_KNEE = 0.32
LOW_POINTS = (0.15, 0.28, LOW_KNEE, 0.36, 0.67)   # fractions of vdd; 0.28 stays at BOTTOM


def low_gain_params(tops, kvco_scale=GAIN["gain_low"][0], ramp_lsb_scale=GAIN["gain_low"][1], span=LOW_SPAN):
    """Model parameters of the low-gain build: tops at 0.67 vdd and bottoms at 0.28 vdd a span apart."""
    from model.loop import check_params

    params = nominal_params(kvco_scale, ramp_lsb_scale, band_tops_mhz=tops)
    vdd = params["vdd"]
    alpha = 0.5 * kvco_scale
    tops = np.asarray(tops, float)
    bottoms = tops / span
    knee = tops * math.exp(-alpha * (0.67 - LOW_KNEE) * vdd)
    steep = np.log(knee / bottoms) / ((LOW_KNEE - 0.28) * vdd)
    columns = []
    for point in LOW_POINTS:
        if point >= LOW_KNEE:
            columns.append(tops * math.exp(alpha * (point - 0.67) * vdd))
        else:
            columns.append(bottoms * np.exp(steep * (point - 0.28) * vdd))
    params["band_vc"] = np.array(LOW_POINTS) * vdd
    params["band_mhz"] = np.stack(columns, axis=1)
    return check_params(params)


def build_params(build, tops):
    if build == "gain_low":
        return low_gain_params(tops)
    return nominal_params(*GAIN[build], band_tops_mhz=tops)


# LOSS OF LOCK

RELOCK_LIMIT = 400            # cycles from a disturbance to lock with the output on again


def phase_step(h):
    """fb delayed by half a reference cycle, 10 ns, far outside the 4 ns window."""
    h.loop.count_left += h.pins.n / 2


def band_step(h):
    """The band in use runs 15% slower at every vc."""
    band = h.pins.band
    h.loop.bands.tables[band] = [0.85 * f for f in h.loop.bands.tables[band]]


@case("loss_of_lock", "gain_high")
async def loss_of_lock(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    for what, disturb in (("reference phase step of 10 ns", phase_step), ("band curve step of -15%", band_step)):
        h = await record.harness(params)
        if not await cold_start(record, h):
            continue
        await h.cycles(40)
        status = await h.read(STATUS)
        if not record.check(status & LOCK and not status & LOSS_OF_LOCK,
                            f"{what}: before the step status {status_text(status)}"):
            continue
        # The step moves the ring before the logic can see it, so the output range is not held from here.
        h.out_range_hz = None
        hit = len(h.trace)
        disturb(h)
        dropped = await h.until(lambda x: not x.pins.lock, 40)
        if not record.check(dropped, f"{what}: lock still set 40 cycles after the step"):
            continue
        fell = len(h.trace) - 1

        # the sticky bit is registered, so it shows one cycle after lock falls
        await h.cycles(1)
        status = await h.peek_status()
        record.check(status & LOSS_OF_LOCK, f"{what}: loss_of_lock clear after lock fell ({status_text(status)})")
        back = await h.until(lambda x: x.pins.lock and x.sense.out_on and len(x.trace) > fell + 4, RELOCK_LIMIT)
        record.check(back, f"{what}: no lock with the output on {RELOCK_LIMIT} cycles after lock fell")
        pins = h.trace.pins
        off = [k for k in range(fell, len(pins)) if not pins[k].out_en]
        record.check(off and off[0] <= fell + 3,
                     f"{what}: output {'off from cycle ' + str(off[0] - fell) if off else 'never off'} after lock fell")
        if back and off:
            record.check(len(pins) - 1 > off[-1], f"{what}: output not enabled again after the relock")

        # sticky through the relock, cleared by the read that returns it
        status = await h.peek_status()
        record.check(status & LOSS_OF_LOCK, f"{what}: loss_of_lock cleared without a read ({status_text(status)})")
        status = await h.read(STATUS)
        record.check(status & LOSS_OF_LOCK, f"{what}: strobed read without loss_of_lock ({status_text(status)})")
        await h.cycles(2)
        status = await h.read(STATUS)
        record.check(not status & LOSS_OF_LOCK and status & LOCK,
                     f"{what}: after the clearing read status {status_text(status)}")
        record.check(hit <= fell <= hit + 40, f"{what}: lock fell {fell - hit} cycles after the step")


# CALIBRATION THAT CANNOT SUCCEED

CAL_RAMPS = 255               # calibration ramps a pair at most
RAMP_CYCLES = 25 + 10         # default length, pump delay and vote tail with margin


@case("calibration_pinned", "gain_high")
async def calibration_pinned(record):
    # A ramp pump at a tenth of its LSB gives 1.3 uA at code 255, where 750/800 MHz needs 2 uA.
    params = nominal_params(1.0, 0.1, band_tops_mhz=band_tops())
    h = await record.harness(params)
    if not await cold_start(record, h):
        return
    await h.write(TRIM_SELECT, 7)
    seed = await h.read(TRIM_CODE)
    await h.read(STATUS)
    start = len(h.trace)
    await h.write(TARGET, 15)

    # The pinned exit must come within the ramp cap, each ramp within the relock time-out.
    bound = CAL_RAMPS * (RAMP_CYCLES + TIMEOUT_CYCLES)
    what = f"calibration of 750/800 MHz from its seed {seed} with a weak ramp pump"
    status = await settle(h, bound)
    if not record.check(status is not None, f"{what}: still busy {bound} cycles after the move"):
        return
    ended = len(h.trace)
    runs = ramp_runs(h, start)
    h.dut._log.info("%s: busy clear after %d ramps, %d cycles", what, len(runs), ended - start)
    if not record.check(runs, f"{what}: no ramp"):
        return
    last = runs[-1][1]
    entry = await h.read(TRIM_CODE)
    record.check(status & EOR, f"{what}: exit without eor ({status_text(status)}) after {len(runs)} ramps")
    record.check(entry == 255, f"{what}: entry {entry} at the exit, not pinned at 255")
    record.check(len(runs) <= 255 - seed + 2,
                 f"{what}: {len(runs)} ramps, the pinned exit needs {255 - seed + 1}")
    record.check(not any(p.out_en for p in h.trace.pins[runs[0][0]:last + 1]),
                 f"{what}: output on during the calibration ramps")
    await h.cycles(100)
    after = [k - last for k in range(last + 1, len(h.trace)) if h.trace.pins[k].out_en]
    record.check(not after, f"{what}: output on from {after[0] if after else 0} cycles after the last ramp")
    record.check(not any(p.rup or p.rdn for p in h.trace.pins[ended:]), f"{what}: ramps after the exit")


# WINDOW AND DELAY AWAY FROM RESET

def window_count(f_mhz, window):
    """Count of both tap edges at f/4 over window reference cycles."""
    return f_mhz * window / 100


@case("window_and_delay", "gain_high")
async def window_and_delay(record):
    from harness import DELAY

    tops = band_tops()
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=tops)
    bottoms = params["band_mhz"][:, BOTTOM]
    h = await record.harness(params)
    h.max_out_hz = 806e6

    # readback and refusals
    for addr, name, value, refused in ((WINDOW, "window", 32, (7, 65)), (DELAY, "delay", 2, (16,))):
        await h.write(addr, value)
        record.check(await h.read(addr) == value, f"{name} {value}: readback differs")
        for bad in refused:
            await h.read(STATUS)
            await h.write(addr, bad)
            status = await h.read(STATUS)
            kept = await h.read(addr)
            record.check(status & REFUSED and kept == value, f"{name} {bad}: status {status_text(status)}, "
                         f"reads {kept}")

    # searches at W = 32: cold start into 750/800, then a band change into 400/450
    for target, low in ((16, 15), (8, 8)):
        what = f"search at W = 32 into {50 * target} MHz"
        start = len(h.trace)
        if target == 16:
            if not await cold_start(record, h):
                return
        else:
            status, start = await move(record, h, target, what)
            if status is None:
                return
            record.check(status & LOCK and h.sense.out_on and not status & NO_BAND,
                         f"{what}: status {status_text(status)}")
        band = search_result(h, start)
        if not record.check(band is not None, f"{what}: loop never closed"):
            return
        need_top, need_bottom = pair_needs(low)
        record.check(tops[band] >= need_top and bottoms[band] <= need_bottom,
                     f"{what}: band {band} spans {bottoms[band]:.1f} to {tops[band]:.1f} MHz")
        count = await h.read(COUNT)
        expected = window_count(bottoms[band], 32)
        record.check(abs(count - expected) <= 1.5, f"{what}: bottom count {count}, {expected:.1f} at W = 32")
    record.check(await h.read(WINDOW) == 32, "window changed by the searches")

    # ramps within 750/800 MHz at delays 2, 1 and 0, the first one calibrating the pair
    for target in (15, 16):
        status, _ = await move(record, h, target, f"move to {50 * target} MHz")
        if status is None:
            return
    # A pump late by d cycles lags the command by at most d cycles of the ramp's slope, so the
    # error limit grows by that much, and the 806 MHz bound holds at delay 0 only.
    offsets = {}
    full_range = getattr(h, "out_range_hz", None)
    for delay, target in ((2, 15), (2, 16), (1, 15), (1, 16), (0, 15), (0, 16)):
        h.max_out_hz = 806e6 if delay == 0 else None
        h.out_range_hz = full_range if delay == 0 else None
        await h.write(DELAY, delay)
        origin = h.target
        what = f"delay {delay}, {50 * origin}->{50 * target} MHz"
        record.check(await h.read(DELAY) == delay, f"{what}: readback differs")
        status, start, _, _ = await checked_ramp(record, h, target, what)
        if status is None:
            return
        record.check(status & LOCK and h.sense.out_on and not status & (EOR | NO_BAND | LOSS_OF_LOCK),
                     f"{what}: status {status_text(status)}")
        first, length = ramp_span(h, start)
        runs = ramp_runs(h, start)
        if not record.check(first is not None and runs, f"{what}: no ramp with the output on"):
            continue
        record.check(length == 25, f"{what}: ramp pump on {length} cycles")
        offsets.setdefault(delay, []).append(first - runs[-1][0])
        errors = ramp_errors_pct(h.trace.f_out[first:first + length], F_REF_HZ * origin, F_REF_HZ * target, length)
        worst = float(np.max(np.abs(errors)))
        limit = 0.75 + delay * 100 / (25 * min(origin, target))
        record.check(worst <= limit, f"{what}: {worst:.2f}% off the command, limit {limit:.2f}%")
        h.dut._log.info("%s: worst ramp error %.3f%%", what, worst)
    if len(offsets) == 3:
        base = offsets[0][0]
        record.check(all(o == base + delay for delay, values in offsets.items() for o in values),
                     f"pump start after bw_lo at each delay {offsets}, delay cycles expected")


# R1: TAP STOPPED

@case("tap_stopped", "gain_high")
async def tap_stopped(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    h.loop.ring_dead = True
    await h.write(CONTROL, START | OUTPUT_REQUEST)
    status = await settle(h, 1000)
    if not record.check(status is not None, "dead ring: sequencer still busy"):
        return
    record.check(status & NO_BAND, f"dead ring: status {status_text(status)}")
    starts = sum(1 for a, b in zip(h.trace.pins, h.trace.pins[1:]) if b.ring_en and not a.ring_en)
    record.check(starts == 2, f"dead ring: ring enabled {starts} times, one restart expected")
    record.check(not any(p.out_en for p in h.trace.pins), "dead ring: output enabled")

    # a ring that starts after its restart
    h = await record.harness(params)
    h.loop.ring_dead = True

    def revive(harness, pins, sense):
        if not pins.ring_en and len(harness.trace) > 1 and harness.trace.pins[-2].ring_en:
            harness.loop.ring_dead = False
    h.on_cycle.append(revive)
    await cold_start(record, h)


# R4: BAND TOPS NEAR THE THRESHOLDS

def threshold_table(tops, candidate, top):
    """Tops with one band at top and its neighbours 40 MHz either side."""
    table = np.array(tops, float)
    table[candidate] = top
    table[candidate - 1] = max(table[candidate - 1], top + 40)
    table[candidate + 1] = min(table[candidate + 1], top - 40)
    return np.sort(table)[::-1]


@case("band_thresholds", "gain_high")
async def band_thresholds(record):
    need_top, need_bottom = pair_needs(15)
    shifts = (0, 600, 1200, 1800)
    for offset in (-9.5, 0.0, 2.6):
        top = need_top + offset
        table = threshold_table(band_tops(), 3, top)
        params = nominal_params(*GAIN["gain_high"], band_tops_mhz=table)
        bottoms = params["band_mhz"][:, BOTTOM]
        for index, shift in enumerate(shifts):
            what = f"750/800 top {top:.1f} MHz, tap shift {shift} ps"
            h = await record.harness(params, tap_shift_ps=shift, seed=index + 1)
            await h.write(CONTROL, START)
            await h.until(lambda x: x.pins.pfd_en and not x.pins.preset, LOCK_LIMIT)
            band = search_result(h, 0)
            status = await h.peek_status()
            if not record.check(band is not None, f"{what}: loop never closed ({status_text(status)})"):
                continue
            record.check(not status & NO_BAND, f"{what}: false no_band")
            record.check(table[band] >= need_top, f"{what}: band {band} tops at {table[band]:.1f} MHz")
            record.check(bottoms[band] <= need_bottom, f"{what}: band {band} bottoms at {bottoms[band]:.1f} MHz")

    # 400/450 MHz after a cold start
    need_top, need_bottom = pair_needs(8)
    for top in (need_top - 5, need_top + 5, need_top + 15, need_top + 25):
        table = np.sort(np.r_[np.geomspace(940, 560, 12), top + 40, top, top - 40, 420.0])[::-1]
        params = nominal_params(*GAIN["gain_high"], band_tops_mhz=table)
        bottoms = params["band_mhz"][:, BOTTOM]
        for index, shift in enumerate(shifts[:2]):
            what = f"400/450 top {top:.1f} MHz, tap shift {shift} ps"
            h = await record.harness(params, tap_shift_ps=shift, seed=index + 1)
            if not await cold_start(record, h):
                continue
            start = len(h.trace)
            await h.write(TARGET, 8)
            await h.until(lambda x: not x.pins.pfd_en, 20)
            await h.until(lambda x: x.pins.pfd_en and not x.pins.preset, LOCK_LIMIT)
            band = search_result(h, start)
            status = await h.peek_status()
            if not record.check(band is not None, f"{what}: loop never closed ({status_text(status)})"):
                continue
            record.check(not status & NO_BAND, f"{what}: false no_band")
            record.check(table[band] >= need_top, f"{what}: band {band} tops at {table[band]:.1f} MHz")
            record.check(bottoms[band] <= need_bottom, f"{what}: band {band} bottoms at {bottoms[band]:.1f} MHz")


# R8: TRIM FROM RESET

async def trim_from_reset(record, build):
    params = build_params(build, band_tops())
    h = await record.harness(params)
    h.max_out_hz = 806e6
    if not await cold_start(record, h):
        return
    errors = []
    for target in (15, 16, 15, 16):
        origin = h.target
        what = f"{50 * origin}->{50 * target} MHz"
        status, start, _, _ = await checked_ramp(record, h, target, what)
        if status is None:
            return
        record.check(not status & (EOR | NO_BAND), f"{what}: status {status_text(status)}")
        record.check(status & LOCK and h.sense.out_on, f"{what}: not locked with the output on after the move")
        first, length = ramp_span(h, start)
        pins = h.trace.pins[start:]
        calibrated = any((p.rup or p.rdn) and not p.out_en for p in pins)
        if not calibrated and record.check(first is not None, f"{what}: no ramp with the output on"):
            ramp = h.trace.f_out[first:first + length]
            errors.append(ramp_errors_pct(ramp, F_REF_HZ * origin, F_REF_HZ * target, length))
    if errors:
        worst = float(np.max(np.abs(errors[-1])))
        record.check(worst <= 0.75, f"750->800 MHz ramp after trim {worst:.2f}% off the command")


@case("trim_from_reset_high", "gain_high")
async def trim_from_reset_high(record):
    await trim_from_reset(record, "gain_high")


@case("trim_from_reset_low", "gain_low")
async def trim_from_reset_low(record):
    await trim_from_reset(record, "gain_low")


async def ramps_until_eor(record, h, pairs_of_ramps, label=""):
    """Ramps 750/800 MHz both ways until eor is set; eor and pair 7's entry after each ramp, or None."""
    codes = []
    for target in (15, 16) * pairs_of_ramps:
        status, _ = await move(record, h, target, f"{label}move to {50 * target} MHz")
        if status is None:
            return None
        await h.write(TRIM_SELECT, 7)
        codes.append(await h.read(TRIM_CODE))
        if status & EOR:
            return True, codes
    return False, codes


# TRIM PINNED AT 255

@case("trim_pinned", "gain_low")
async def trim_pinned(record):
    params = low_gain_params(band_tops(), ramp_lsb_scale=0.2)
    h = await record.harness(params)
    h.out_range_hz = None  # the pump is a fifth of its LSB, so its ramps miss by design
    if not await cold_start(record, h):
        return

    # Start the entry near the top, so that a few ramps reach 255 on the way to 289.
    await h.write(TRIM_SELECT, 7)
    await h.write(TRIM_CODE, 250)
    found = await ramps_until_eor(record, h, 8)
    if found is None:
        return
    eor, codes = found
    record.check(eor, f"pair 750/800 needs code 289: eor never set, codes after each ramp {codes}")
    record.check(codes[-1] == 255, f"pair 750/800 needs code 289: trim reads {codes[-1]}")


# T8: EVERY BAND TOO SLOW, A RELOCK THAT NEVER LOCKS

@case("every_band_slow", "gain_high")
async def every_band_slow(record):
    table = band_tops(736, 380)
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=table)
    h = await record.harness(params)
    await h.write(CONTROL, START | OUTPUT_REQUEST)
    status = await settle(h, 600)
    if not record.check(status is not None, "every band slow: sequencer still busy"):
        return
    record.check(status & NO_BAND, f"every band slow: status {status_text(status)}")
    counted = 0
    run = 0
    for pins in h.trace.pins:
        run = run + 1 if (pins.band == 0 and pins.pre_hi and not pins.pfd_en and pins.ring_en) else 0
        counted = max(counted, run)
    record.check(counted >= 8, f"every band slow: band 0 held for {counted} cycles, not counted")
    count = await h.read(COUNT)
    expected = table[0] * 1e6 / 2 * 16 * PERIOD_S  # both tap edges at f/4, W = 16
    record.check(abs(count - expected) <= 1.5, f"every band slow: last count {count}, band 0 gives {expected:.1f}")
    record.check(not any(p.out_en for p in h.trace.pins), "every band slow: output enabled")


@case("relock_never_locks", "gain_high")
async def relock_never_locks(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    h.lwin_forced = True
    await h.write(CONTROL, START | OUTPUT_REQUEST)
    closed = await h.until(lambda x: x.pins.pfd_en and not x.pins.preset, LOCK_LIMIT)
    if not record.check(closed, "never-locking relock: loop never closed"):
        return
    closure = len(h.trace) - 1
    await h.cycles(TIMEOUT_CYCLES - 10)
    status = 0
    while not status & NO_BAND and h.cycle < closure + TIMEOUT_CYCLES + 60:
        status = await h.peek_status()
    record.check(status & NO_BAND, f"never-locking relock: status {status_text(status)}")
    held = len(h.trace) - 2 - closure
    record.check(TIMEOUT_CYCLES - 2 <= held <= TIMEOUT_CYCLES + 10,
                 f"never-locking relock: no_band {held} cycles after closure, time-out is {TIMEOUT_CYCLES}")
    record.check(not any(p.out_en or p.lock for p in h.trace.pins), "never-locking relock: lock or output")


# NO BAND, SO CALIBRATION CANNOT SUCCEED

def band_tops_without(low, build, margin=1.03):
    """Band tops whose slowest band fails the bottom check of the pair {low, low + 1} by margin."""
    trial = 560.0
    bottom = np.asarray(nominal_params(*GAIN[build], band_tops_mhz=band_tops(940.0, trial))["band_mhz"])[15][BOTTOM]
    need = pair_needs(low)[1] - F_REF_HZ / 8e6  # one count of the last search steps
    return band_tops(940.0, trial * margin * need / bottom)


@case("no_band_calibration", "gain_high")
async def no_band_calibration(record):
    # The slowest band reaches the 400/450 top but fails its bottom check at the build's guard.
    table = band_tops_without(8, "gain_high")
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=table)
    h = await record.harness(params)
    if not await cold_start(record, h):
        return
    await h.write(CONTROL, START | OUTPUT_REQUEST | CALIBRATE)
    status = await settle(h, 12000)
    if not record.check(status is not None, "calibration without a 400/450 band: still busy"):
        return
    record.check(status & NO_BAND, f"calibration without a 400/450 band: status {status_text(status)}")
    record.check(not h.pins.out_en, "calibration without a 400/450 band: output left on")


# RAMPS HELD AFTER BIAS ENABLE

def ramp_runs(h, start):
    """[first, last] cycles of each run of bw_lo from start on."""
    runs = []
    for k in range(start, len(h.trace)):
        if h.trace.pins[k].bw_lo:
            if runs and runs[-1][1] == k - 1:
                runs[-1][1] = k
            else:
                runs.append([k, k])
    return runs


@case("ramps_after_pump_wait", "gain_high")
async def ramps_after_pump_wait(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    h.max_out_hz = 806e6
    if not await cold_start(record, h):
        return
    await h.read(STATUS)
    start = len(h.trace)
    wait_end = h.bias_rise + PUMP_WAIT_CYCLES
    await h.write(TARGET, 15)
    await h.write(CONTROL, START | OUTPUT_REQUEST | CALIBRATE)
    status = await h.peek_status()
    what = "move and calibrate after cold start"
    if not record.check(len(h.trace) < wait_end, f"{what}: written {len(h.trace) - h.bias_rise} cycles after "
                        f"bias_en rose, not inside the wait"):
        return
    record.check(status & BUSY, f"{what}: busy clear during the wait ({status_text(status)})")

    status = await settle(h, CALIBRATION_LIMIT)
    if not record.check(status is not None, f"{what}: still busy {CALIBRATION_LIMIT} cycles after the writes"):
        return
    record.check(not status & (EOR | NO_BAND), f"{what}: status {status_text(status)}")
    record.check(status & LOCK and h.sense.out_on and h.pins.n == 15,
                 f"{what}: n {h.pins.n}, lock {h.pins.lock:d}, output on {h.sense.out_on:d} at the end")
    control = await h.read(CONTROL)
    record.check(not control & CALIBRATE, f"{what}: calibrate still set")

    # The search for the first pair is a band change, so it runs inside the wait and
    # the first calibration ramp follows as soon as the wait and the relock are over.
    pins = h.trace.pins
    opened = h.first(lambda p, f, on: not p.pfd_en, start)
    record.check(opened is not None and opened < wait_end, f"{what}: first search held until cycle {opened}, "
                 f"the wait ends at {wait_end}")
    runs = ramp_runs(h, start)
    if not record.check(runs, f"{what}: no ramp"):
        return
    relocked = h.first(lambda p, f, on: p.lock, opened) if opened is not None else None
    ready = max(wait_end, relocked or 0)
    record.check(ready <= runs[0][0] <= ready + 8, f"{what}: first ramp at cycle {runs[0][0]}, "
                 f"wait ends at {wait_end}, relock at {relocked}")

    calibrated = set()
    for first, last in runs:
        if any(pins[k].out_en for k in range(first, last + 1)) or last + 4 >= len(pins):
            continue
        ends = sorted((pins[first - 1].n, pins[last + 4].n))
        if ends[1] - ends[0] == 1:
            calibrated.add(ends[0] - 8)
    missing = sorted(set(range(8)) - calibrated)
    record.check(not missing, f"{what}: no calibration ramp in pairs {missing}")

    status, start, _, _ = await checked_ramp(record, h, 16, f"{what}, then 750->800 MHz")
    if status is None:
        return
    first, length = ramp_span(h, start)
    if record.check(first is not None, f"{what}, then 750->800 MHz: no ramp with the output on"):
        errors = ramp_errors_pct(h.trace.f_out[first:first + length], F_REF_HZ * 15, F_REF_HZ * 16, length)
        worst = float(np.max(np.abs(errors)))
        record.check(worst <= 0.75, f"{what}, then 750->800 MHz: {worst:.2f}% off the command")


# S6: 400/450 MHZ RAMPS WITH THE SHORTEST LOCK WINDOW

@case("ramps_400_450", "gain_high")
async def ramps_400_450(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops(), lwin_s=4e-9)
    h = await record.harness(params)
    if not await cold_start(record, h):
        return
    for target in (8, 9, 8):
        status, _ = await move(record, h, target, f"warm-up move to {50 * target} MHz")
        if status is None:
            return
    for target in (9, 8, 9, 8):
        what = f"{50 * h.target}->{50 * target} MHz"
        status, start, _, _ = await checked_ramp(record, h, target, what)
        if status is None:
            return
        dropped = [k - start for k in range(start, len(h.trace)) if not h.trace.pins[k].lock]
        record.check(not dropped, f"{what}: lock low {len(dropped)} cycles during the ramp")
        status = await h.read(STATUS)
        record.check(not status & LOSS_OF_LOCK, f"{what}: loss_of_lock set ({status_text(status)})")
        record.check(ramp_span(h, start)[0] is not None, f"{what}: not a ramp")


# S5: TWO RAMP LENGTHS

@case("ramp_lengths", "gain_low")
async def ramp_lengths(record):
    params = low_gain_params(band_tops())
    h = await record.harness(params)
    if not await cold_start(record, h):
        return
    for target in (15, 16):
        status, _ = await move(record, h, target, f"warm-up move to {50 * target} MHz")
        if status is None:
            return
    for length, target in ((50, 15), (25, 16), (50, 15), (25, 16)):
        await h.write(RAMP_LENGTH, length)
        what = f"length {length}, {50 * h.target}->{50 * target} MHz"
        status, start, trim, _ = await checked_ramp(record, h, target, what)
        if status is None:
            return
        first, cycles = ramp_span(h, start)
        if not record.check(first is not None, f"{what}: no ramp"):
            continue
        record.check(cycles == length, f"{what}: ramp pump on {cycles} cycles")
        codes = sorted({h.trace.pins[k].code for k in range(first, first + cycles)})
        expected = trim * 25 / length
        record.check(len(codes) == 1 and abs(codes[0] - expected) < 1,
                     f"{what}: ramp code {codes} for trim {trim}, {expected:.1f} expected")

    # the longest length at which the largest entry would pass 255
    largest = max(await h.trims())
    length = math.ceil(largest * 25 / 255) - 1
    if not record.check(length >= 4, f"largest trim entry {largest} allows every length from 4"):
        return
    await h.read(STATUS)
    await h.write(RAMP_LENGTH, length)
    status = await h.read(STATUS)
    kept = await h.read(RAMP_LENGTH)
    needs = largest * 25 / length
    record.check(status & REFUSED, f"length {length} needs code {needs:.0f}: not refused")
    record.check(kept == 25, f"length {length} needs code {needs:.0f}: ramp_length reads {kept}")
    status, start = await move(record, h, 15, "ramp after the refused length")
    first, cycles = ramp_span(h, start)
    record.check(cycles == 25, f"ramp after the refused length: ramp pump on {cycles} cycles")


# REFUSED WRITES

@case("refused_writes", "gain_high")
async def refused_writes(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    if not await cold_start(record, h):
        return

    async def snapshot():
        values = [await h.read(addr) for addr in (CONTROL, TARGET, RAMP_LENGTH, BAND, WINDOW)]
        return values + await h.trims()

    for addr, value, what in ((TARGET, 17, "target 17"), (TARGET, 7, "target 7"), (RAMP_LENGTH, 0, "ramp length 0")):
        before = await snapshot()
        pins = h.pins.word
        await h.read(STATUS)
        await h.write(addr, value)
        status = await h.read(STATUS)
        record.check(status & REFUSED, f"{what}: refused bit clear")
        record.check(not status & BUSY, f"{what}: a move started")
        after = await snapshot()
        record.check(before == after, f"{what}: registers changed {before} -> {after}")
        record.check(h.pins.word == pins, f"{what}: logic outputs changed")

    # a trim write during a ramp, after the pair has been calibrated
    for target in (15, 16):
        if (await move(record, h, target, f"move to {50 * target} MHz"))[0] is None:
            return
    await h.write(TRIM_SELECT, 7)
    before = await h.read(TRIM_CODE)
    await h.read(STATUS)
    await h.write(TARGET, 15)
    await h.cycles(2)
    await h.write(TRIM_CODE, before ^ 0x55)
    status = await h.read(STATUS)
    record.check(status & REFUSED, "trim write during a ramp: refused bit clear")
    await settle(h)
    after = await h.read(TRIM_CODE)
    record.check(abs(after - before) <= 1, f"trim write during a ramp: entry {before} -> {after}")


# U3: A RAMP ABORTED BY START LOW

async def trim_pair_7(record, h, end):
    """Cold start, then moves that calibrate pair 750/800 and end at N = end."""
    if not await cold_start(record, h):
        return False
    for target in (15, 16, 15)[:2 if end == 16 else 3]:
        status, _ = await move(record, h, target, f"warm-up move to {50 * target} MHz")
        if status is None:
            return False
    return True


@case("aborted_ramp", "gain_high")
async def aborted_ramp(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    if not await trim_pair_7(record, h, 16):
        return
    what = "800->750 MHz ramp stopped 10 cycles in"
    await h.read(STATUS)
    await h.write(TARGET, 15)
    if not record.check(await h.until(lambda x: x.pins.bw_lo, 40), f"{what}: no ramp"):
        return
    await h.cycles(10)
    await h.write(CONTROL, OUTPUT_REQUEST)
    await h.write(CONTROL, START | OUTPUT_REQUEST)
    locked = await h.until(lambda x: x.pins.lock and x.sense.out_on, LOCK_LIMIT)
    if not record.check(locked, f"{what}: no lock with the output on after the restart"):
        return
    start = len(h.trace)
    await h.cycles(400)
    off = sum(1 for pins in h.trace.pins[start:] if pins.n != 15)
    record.check(off == 0, f"{what}: n off 15 in {off} of 400 cycles after the relock at 750 MHz")
    status = await h.read(STATUS)
    record.check(status & LOCK and not status & (LOSS_OF_LOCK | NO_BAND), f"{what}: status {status_text(status)}")


# U4: RAMP LENGTH WRITTEN AS A RAMP STARTS

@case("length_at_ramp_start", "gain_high")
async def length_at_ramp_start(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    h = await record.harness(params)
    if not await trim_pair_7(record, h, 15):
        return

    # The gaps put the length write on the edges around the one where the ramp starts.
    for gap in range(4):
        what = f"ramp_length 50 written {gap} cycles after target 16"
        trim = (await h.trims())[7]
        await h.read(STATUS)
        start = len(h.trace)
        await h.write(TARGET, 16)
        await h.cycles(gap)
        await h.write(RAMP_LENGTH, 50)
        status = await settle(h)
        if not record.check(status is not None, f"{what}: still busy {SETTLE_LIMIT} cycles after the write"):
            return
        on = [h.trace.f_out[k] for k in range(start, len(h.trace)) if h.trace.out_on[k]]
        peak = max(on, default=0.0)
        record.check(peak <= 806e6, f"{what}: {peak / 1e6:.1f} MHz with the output on")
        record.check(status & LOCK and h.pins.n == 16, f"{what}: n {h.pins.n}, status {status_text(status)}")
        first, cycles = ramp_span(h, start)
        if record.check(first is not None, f"{what}: no ramp with the output on"):
            codes = sorted({h.trace.pins[k].code for k in range(first, first + cycles)})
            expected = trim * 25 / cycles
            record.check(cycles in (25, 50) and len(codes) == 1 and abs(codes[0] - expected) < 1,
                         f"{what}: ramp pump on {cycles} cycles with code {codes}, trim {trim} gives "
                         f"{expected:.1f} at that length")
        await h.write(RAMP_LENGTH, 25)
        if (await move(record, h, 15, f"{what}, back to 750 MHz"))[0] is None:
            return


# U5: CLIPPED RAMP-PUMP CODE

@case("clipped_code", "gain_low")
async def clipped_code(record):
    # At this LSB the pair 750/800 needs about code 108 at L = 25, so code 270 at L = 10.
    params = low_gain_params(band_tops(), ramp_lsb_scale=0.53)
    h = await record.harness(params)
    if not await cold_start(record, h):
        return

    await h.read(STATUS)
    await h.write(RAMP_LENGTH, 10)
    status = await h.read(STATUS)
    length = await h.read(RAMP_LENGTH)
    record.check(not status & REFUSED and length == 10,
                 f"length 10 with the seeds: status {status_text(status)}, ramp_length reads {length}")
    await h.write(TRIM_SELECT, 7)
    seed = await h.read(TRIM_CODE)
    for value, accepted in ((110, False), (103, False), (102, True)):
        what = f"trim {value} at length 10 (code {value * 2.5:.1f})"
        before = await h.read(TRIM_CODE)
        await h.read(STATUS)
        await h.write(TRIM_CODE, value)
        status = await h.read(STATUS)
        entry = await h.read(TRIM_CODE)
        if accepted:
            record.check(not status & REFUSED and entry == value, f"{what}: status {status_text(status)}, entry {entry}")
        else:
            record.check(status & REFUSED, f"{what}: refused bit clear")
            record.check(entry == before, f"{what}: entry {before} -> {entry}")
    record.check(seed == 41, f"pair 750/800 seeded {seed}")

    # Ramps that ask for more than code 255, with the output off because the case is about the
    # trim and a 10-cycle ramp is outside the ramp rows.
    await h.write(CONTROL, START)
    found = await ramps_until_eor(record, h, 3, "length 10, ")
    if found is None:
        return
    eor, entries = found
    what = "pair 750/800 at code 255 (entry 102, length 10) asking for more"
    record.check(eor, f"{what}: eor never set, entries after each ramp {entries}")
    record.check(max(entries) <= 102, f"{what}: entries after each ramp {entries}, past code 255")

    # a length on the bus cycles right after a trim write is checked against the new entry
    await h.write(RAMP_LENGTH, 25)
    await h.write(TRIM_SELECT, 7)
    for gap in range(3):
        await h.write(TRIM_CODE, 100)
        await h.cycles(4)
        await h.read(STATUS)
        await h.write(TRIM_CODE, 200)
        await h.cycles(gap)
        await h.write(RAMP_LENGTH, 19)
        status = await h.read(STATUS)
        length = await h.read(RAMP_LENGTH)
        record.check(status & REFUSED and length == 25, f"length 19 {gap} cycles after trim 200 (code 263): "
                     f"status {status_text(status)}, ramp_length {length}")


# U6 AND U13: TOPS NEAR THE REACH

def rule_outcomes(params, pair=(750, 800), phases=20):
    """Bands that the search in whole counts takes over the tap phases, None for no_band."""
    curves = np.asarray(params["band_mhz"])
    tops = dict(enumerate(curves[:, TOP]))
    bottoms = dict(enumerate(curves[:, BOTTOM]))
    guard = int(os.environ["CLODRA_G_PERMILLE"]) / 1000
    outcomes = set()
    for k in range(phases):
        for bottom_phase in (0.0, bandplan.BOTTOM_PHASE):
            result = bandplan.search(tops, pair, guard, bottoms=bottoms, top_phase=k / phases,
                                     bottom_phase=bottom_phase)
            outcomes.add(result.band if result.found else None)
    return outcomes


def near_reach_params(layout, top):
    """Band tops with the band under test at top; faster bands fail the 750/800 bottom check."""
    slow = lambda count: list(np.geomspace(830, 480, count))
    if layout == "band 4":
        tops, fast = [1000, 975, 950, 925, top] + slow(11), 4
    elif layout == "band 8":
        tops, fast = list(np.geomspace(1100, 925, 8)) + [top] + slow(7), 8
    else:
        tops, fast = [top] + slow(15), 0
    tops = np.asarray(tops)
    bottoms = np.asarray(nominal_params(*GAIN["gain_high"], band_tops_mhz=tops)["band_mhz"])[:, BOTTOM]
    bottoms[:fast] = 700.0
    return nominal_params(*GAIN["gain_high"], band_tops_mhz=tops, band_bottoms_mhz=bottoms)


@case("search_near_reach", "gain_high")
async def search_near_reach(record):
    # 860, 870 and 880 MHz give coarse counts of 68/69, 69/70 and 70/71 against a reach of 139
    # (868.75 MHz); band 4 and band 8 are counted coarse, band 0 only when every count failed.
    for layout in ("band 4", "band 8", "band 0"):
        for top in (860.0, 870.0, 880.0):
            params = near_reach_params(layout, top)
            outcomes = rule_outcomes(params)
            expected = min(outcomes, key=lambda band: -1 if band is None else band)
            name = lambda band: "no_band" if band is None else f"band {band}"
            record.check(len(outcomes) == 1, f"{layout} at {top:.0f} MHz: the rule gives {sorted(map(name, outcomes))} "
                         "over the tap phases")
            edge_ps = 2e6 / top
            for phase in range(8):
                shift = round(phase * edge_ps / 8)
                what = f"{layout} at {top:.0f} MHz, tap shift {shift} ps"
                h = await record.harness(params, tap_shift_ps=shift)
                done = await h.until(lambda x: (x.pins.pfd_en and not x.pins.preset) or x.in_no_band, LOCK_LIMIT)
                if not record.check(done, f"{what}: neither closed nor no_band"):
                    continue
                got = None if h.in_no_band else search_result(h, 0)
                record.check(got == expected, f"{what}: {name(got)}, the rule gives {name(expected)}")


# U7: MANUAL BAND MODE WHILE BUSY

@case("manual_band_busy", "gain_high")
async def manual_band_busy(record):
    params = nominal_params(*GAIN["gain_high"], band_tops_mhz=band_tops())
    outcomes = rule_outcomes(params)
    h = await record.harness(params)
    what = "manual band written during the cold-start search"
    if not record.check(await h.until(lambda x: x.pins.pre_hi and not x.pins.pfd_en, LOCK_LIMIT), f"{what}: no search"):
        return
    await h.cycles(20)
    await h.read(STATUS)
    await h.write(CONTROL, START | OUTPUT_REQUEST | MANUAL_BAND)
    status = await h.read(STATUS)
    control = await h.read(CONTROL)
    record.check(status & REFUSED, f"{what}: refused bit clear ({status_text(status)})")
    record.check(not control & MANUAL_BAND, f"{what}: control reads {control:#04x}")
    status = await settle(h, LOCK_LIMIT)
    if not record.check(status is not None, f"{what}: still busy {LOCK_LIMIT} cycles later"):
        return
    record.check(status & LOCK and h.sense.out_on and h.pins.n == 16,
                 f"{what}: n {h.pins.n}, output on {h.sense.out_on:d}, status {status_text(status)}")
    record.check(h.pins.band in outcomes, f"{what}: locked in band {h.pins.band}, the rule gives {sorted(outcomes)}")

    # idle, so both changes are taken
    for value, manual in ((START | OUTPUT_REQUEST | MANUAL_BAND, True), (START | OUTPUT_REQUEST, False)):
        await h.read(STATUS)
        await h.write(CONTROL, value)
        status = await h.read(STATUS)
        control = await h.read(CONTROL)
        record.check(not status & REFUSED and bool(control & MANUAL_BAND) == manual,
                     f"manual band {'set' if manual else 'cleared'} while locked: control reads {control:#04x}, "
                     f"status {status_text(status)}")


# BENCH

@cocotb.test()
async def logic_bench(dut):
    build = os.environ["CLODRA_BUILD"]
    chosen = [name for name in os.environ.get("CLODRA_CASES", "").split(",") if name]
    results = []
    await start_clock(dut)
    for name, owner, function in CASES:
        if owner != build or (chosen and name not in chosen):
            continue
        record = Record(name, dut, build)
        try:
            await function(record)
        except Exception as error:
            record.misses.append(f"{type(error).__name__}: {error}")
        results.append(record.close())
        dut._log.info("%s: %d checks, %d failed", name, results[-1]["checks"], len(results[-1]["misses"]))
    path = os.environ["CLODRA_RESULTS"]
    with open(path, "w") as handle:
        json.dump({"build": build, "cases": results, "complete": True}, handle, indent=1)
