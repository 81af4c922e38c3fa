import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

from model.loop import Drive, Loop

PERIOD_NS = 20
PERIOD_S = 20e-9
F_REF_HZ = 50e6
SLOTS = 16                    # tap toggles the testbench top can hold a cycle
RESET_CYCLES = 4
PUMP_WAIT_CYCLES = 800        # no ramp this many cycles after bias_en rises, 16 us

# REGISTER MAP
CONTROL, TARGET, RAMP_LENGTH, BAND, TRIM_SELECT, TRIM_CODE, WINDOW, COUNT, STATUS, DELAY = range(10)
START, CALIBRATE, MANUAL_BAND, OUTPUT_REQUEST = (1 << bit for bit in range(4))
LOCK, LOSS_OF_LOCK, NO_BAND, EOR, REFUSED, BUSY, OUTPUT_ON = (1 << bit for bit in range(7))
STATUS_NAMES = {LOCK: "lock", LOSS_OF_LOCK: "loss_of_lock", NO_BAND: "no_band", EOR: "eor",
                REFUSED: "refused", BUSY: "busy", OUTPUT_ON: "output_on"}

# OUTPUT WORD
# Bit order of the testbench top's outputs vector, LSB first.
FLAGS = ("bias_en", "ring_en", "pfd_en", "bw_lo", "pre_lo", "pre_mid", "pre_hi", "rup", "rdn", "out_en")
CODE_SHIFT, BAND_SHIFT, N_SHIFT, LOCK_SHIFT = 10, 18, 22, 27
PRESETS = (1 << 4) | (1 << 5) | (1 << 6)
RESET_WORD = 16 << N_SHIFT

# PROBES
# Bits of the testbench top's probes vector: the sequencer's modulus, the ramp driving the
# modulator and the sequencer's no_band state.
PROBE_RAMP, PROBE_NO_BAND = 1 << 5, 1 << 6
RESET_PROBES = 16
F_OUT_MIN_HZ, F_OUT_MAX_HZ = 394e6, 806e6   # every cycle with the output on


def status_text(value):
    return " ".join(name for bit, name in STATUS_NAMES.items() if value & bit) or "clear"


class Pins:
    """Logic outputs of one cycle, decoded from the testbench top's word."""

    __slots__ = ("word", "lock", "n", "band", "code") + FLAGS

    def __init__(self, word):
        self.word = word
        for bit, name in enumerate(FLAGS):
            setattr(self, name, bool(word >> bit & 1))
        self.code = word >> CODE_SHIFT & 0xFF
        self.band = word >> BAND_SHIFT & 0xF
        self.n = word >> N_SHIFT & 0x1F
        self.lock = bool(word >> LOCK_SHIFT & 1)

    @property
    def preset(self):
        return bool(self.word & PRESETS)

    def drive(self):
        return Drive(**{name: getattr(self, name) for name in FLAGS}, code=self.code, band=self.band, n=self.n)


class Rules:
    """Rules held on every cycle. Each counts as one check in a case where it applied."""

    def __init__(self):
        self.applied = set()
        self.broken = {}

    def hold(self, name, ok, message):
        self.applied.add(name)
        if not ok and name not in self.broken:
            self.broken[name] = message


class Trace:
    """Per-cycle record of a case: logic outputs and the model's answer."""

    def __init__(self):
        self.pins = []
        self.f_out = []
        self.out_on = []

    def append(self, pins, sense):
        self.pins.append(pins)
        self.f_out.append(sense.f_out_hz)
        self.out_on.append(sense.out_on)

    def __len__(self):
        return len(self.pins)

    def clk_out(self, start, stop):
        """Frequency at clk_out for cycles start to stop, counted as 0 while the output is off."""
        return [f if on else 0.0 for f, on in zip(self.f_out[start:stop], self.out_on[start:stop])]


async def start_clock(dut):
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=True)
    await Timer(1, unit="ns")


class Harness:
    """The logic closed around one Loop, stepped once a reference cycle."""

    def __init__(self, dut, params, temp_c=27.0, seed=1):
        self.dut = dut
        self.loop = Loop(params, temp_c=temp_c, seed=seed)
        self.trace = Trace()
        self.rules = Rules()
        self.cycle = 0
        self.release_cycle = None
        self.target = 16
        self.bias_rise = None         # cycle in which bias_en was last seen rising
        self.lwin_forced = None       # pin override for a loop that never locks
        self.max_out_hz = None        # bound on f_out while the output is on
        self.out_range_hz = (F_OUT_MIN_HZ, F_OUT_MAX_HZ)
        self.on_cycle = []            # callables(harness, pins, sense)
        self.pins = None
        self.sense = None
        self.probes = []              # probe word of each cycle
        self.unknown = None
        self.error = None
        self._sequence = 0
        self._wake = None
        self._task = None
        self._drives = {}

    # START AND STOP

    async def start(self, tap_shift_ps=0):
        """Reset the logic with the model running and return at the first cycle after release."""
        dut = self.dut
        await self._align()
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.re.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.tap_shift_ps.value = tap_shift_ps

        # one cycle in reset before the model starts, so that its first cycle sees reset outputs
        await Timer(PERIOD_NS, unit="ns")
        self._task = cocotb.start_soon(self._run())
        await self.cycles(RESET_CYCLES)

        # release away from both clock edges
        await Timer(4, unit="ns")
        dut.rst_n.value = 1
        self.release_cycle = self.cycle - 1
        await self.cycles(1)

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    async def _align(self):
        """Wait until 1 ns after a rising clock edge."""
        now = get_sim_time(unit="ps")
        wait = (1000 - now) % (PERIOD_NS * 1000)
        if wait:
            await Timer(wait, unit="ps")

    # CYCLE LOOP

    async def _run(self):
        try:
            await self._cycles()
        except Exception as error:
            self.error = f"cycle {self.cycle}: {type(error).__name__}: {error}"
            if self._wake is not None:
                self._wake[1].set()

    async def _cycles(self):
        dut = self.dut
        previous = None
        while True:
            value = dut.outputs.value
            if not value.is_resolvable:
                if self.unknown is None and self.release_cycle is not None:
                    self.unknown = f"logic output unknown at cycle {self.cycle}: {value}"
                word = previous.word if previous is not None else RESET_WORD
            else:
                word = value.to_unsigned()
            pins = Pins(word)
            probes = dut.probes.value
            self.probes.append(probes.to_unsigned() if probes.is_resolvable else RESET_PROBES)
            drive = self._drives.get(word)
            if drive is None:
                drive = self._drives[word] = pins.drive()
            sense = self.loop.step(drive)

            # feed the pins for this cycle
            times = sense.tap_times
            if len(times) > SLOTS:
                raise RuntimeError(f"{len(times)} tap toggles in one cycle, the testbench top holds {SLOTS}")
            feed = 0
            for slot, time in enumerate(times):
                feed |= min(int(round(time * 1e12)), 19999) << (8 + 16 * slot)
            lwin = sense.lwin if self.lwin_forced is None else self.lwin_forced
            self._sequence ^= 1
            feed |= len(times) << 3 | int(sense.pol) << 2 | int(lwin) << 1 | self._sequence
            dut.feed.value = feed

            self.trace.append(pins, sense)
            self._check(pins, previous, sense)
            for watcher in self.on_cycle:
                watcher(self, pins, sense)
            self.pins, self.sense = pins, sense
            previous = pins
            self.cycle += 1
            if self._wake is not None and self._wake[0](self):
                event = self._wake[1]
                self._wake = None
                event.set()
            await Timer(PERIOD_NS, unit="ns")

    def _check(self, pins, previous, sense):
        rules = self.rules
        if pins.preset or not pins.pfd_en:
            rules.hold("lock_low_while_open", not pins.lock and not pins.out_en,
                       f"cycle {self.cycle}: lock {pins.lock:d} out_en {pins.out_en:d} with pfd_en "
                       f"{pins.pfd_en:d} and a preset {pins.preset:d}")
        if previous is not None and pins.out_en and not previous.out_en:
            rules.hold("out_en_from_lock", previous.lock or pins.lock,
                       f"cycle {self.cycle}: out_en rose without lock")
        # The output may come on at the operating point a move starts from, so the reference
        # is the divider's modulus in that cycle rather than the target register.
        if sense.out_on and (len(self.trace) < 2 or not self.trace.out_on[-2]):
            point_hz = pins.n * F_REF_HZ
            error = (sense.f_out_hz - point_hz) / point_hz * 1e6
            rules.hold("enable_within_500ppm", abs(error) <= 500,
                       f"cycle {self.cycle}: output enabled {error:+.0f} ppm from {point_hz / 1e6:.0f} MHz "
                       f"(n {pins.n}, target {self.target})")
        if pins.bias_en and (previous is None or not previous.bias_en):
            self.bias_rise = self.cycle
        if pins.bias_en and self.cycle - self.bias_rise < PUMP_WAIT_CYCLES:
            rules.hold("no_ramp_before_pump", not (pins.rup or pins.rdn or pins.bw_lo),
                       f"cycle {self.cycle}: rup {pins.rup:d} rdn {pins.rdn:d} bw_lo {pins.bw_lo:d} "
                       f"{self.cycle - self.bias_rise} cycles after bias_en rose")
        if self.max_out_hz is not None and sense.out_on:
            rules.hold("nothing_above_806", sense.f_out_hz <= self.max_out_hz,
                       f"cycle {self.cycle}: {sense.f_out_hz / 1e6:.2f} MHz with the output on")
        if sense.out_on and self.out_range_hz is not None:
            low, high = self.out_range_hz
            rules.hold("output_within_394_806", low <= sense.f_out_hz <= high,
                       f"cycle {self.cycle}: {sense.f_out_hz / 1e6:.2f} MHz with the output on")

        # The modulator registers its input at one rising edge and launches n at the next falling
        # edge, so n in cycle k follows the sequencer's modulus of cycle k - 2. Its carries look one
        # cycle further back, which must be outside the ramp too.
        if self.release_cycle is not None and self.cycle - self.release_cycle >= 4:
            history = self.probes
            if not (history[-3] | history[-4]) & PROBE_RAMP:
                expected = history[-3] & 0x1F
                rules.hold("n_follows_sequencer", pins.n == expected,
                           f"cycle {self.cycle}: n {pins.n} outside a ramp, the sequencer's modulus {expected}")
        if self.release_cycle is not None:
            rules.hold("outputs_known", self.unknown is None, self.unknown)

    # WAITING

    async def cycles(self, count):
        end = self.cycle + count
        await self.until(lambda h: h.cycle >= end, count)

    async def until(self, condition, limit):
        """Wait until condition(harness) holds after a cycle, or limit cycles; say whether it held."""
        end = self.cycle + limit
        event = Event()
        self._wake = (lambda h: condition(h) or h.cycle >= end, event)
        await event.wait()
        if self.error:
            raise RuntimeError(self.error)
        return bool(condition(self))

    # BUS

    async def write(self, addr, value):
        self.dut.addr.value = addr
        self.dut.wdata.value = value
        self.dut.we.value = 1
        if addr == TARGET and 8 <= value <= 16:
            self.target = value
        await self.cycles(1)
        self.dut.we.value = 0

    async def read(self, addr, strobe=True):
        """Read a register; a strobed read of status clears its sticky bits."""
        self.dut.addr.value = addr
        self.dut.re.value = int(strobe)
        await Timer(1, unit="ns")
        value = self.dut.rdata.value
        if not value.is_resolvable:
            raise RuntimeError(f"rdata unknown at address {addr}")
        await self.cycles(1)
        self.dut.re.value = 0
        return value.to_unsigned()

    async def peek_status(self):
        return await self.read(STATUS, strobe=False)

    async def trims(self):
        entries = []
        for pair in range(8):
            await self.write(TRIM_SELECT, pair)
            entries.append(await self.read(TRIM_CODE))
        return entries

    # TIMES

    def time_us(self, cycle):
        """Time of a cycle's start from reset release."""
        return (cycle - self.release_cycle) * PERIOD_NS / 1000 - 0.005

    def first(self, condition, start=0):
        """First recorded cycle from start whose pins and sense meet condition, or None."""
        trace = self.trace
        for k in range(start, len(trace)):
            if condition(trace.pins[k], trace.f_out[k], trace.out_on[k]):
                return k
        return None

    @property
    def in_no_band(self):
        """The sequencer held in its no_band state in the last cycle."""
        return bool(self.probes and self.probes[-1] & PROBE_NO_BAND)
