import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from scipy.special import exprel

from model import bandplan

F_REF = 50e6
N_MIN, N_MAX = 7, 18
VC_POINTS = (0.15, 0.28, 0.47, 0.67, 0.85)   # band curve points, fractions of vdd
PRESET_LEVELS = {"lo": 0.28, "mid": 0.47, "hi": 0.67}
H_MAX = 0.5e-9                               # longest integration segment
TABLE_STEP = 1e-3                            # band table resolution, V
PULSE_SCALES = ("p_pulse_up", "p_pulse_dn", "i_pulse_up", "i_pulse_dn")
LATE_SCALES = ("p_pulse_late_up", "p_pulse_late_dn", "i_pulse_late_up", "i_pulse_late_dn")

REQUIRED = {
    "vdd": (), "temp_c": (), "f_ref_hz": (), "r1_ohm": (), "c1_f": (), "c2_f": (),
    "pump_v": (5,), "p_up_a": (5,), "p_dn_a": (5,), "i_up_a": (5,), "i_dn_a": (5,), "bw_lo_scale": (),
    "reset_s": (), "ota_offset_v": (),
    "ramp_zero_up_a": (), "ramp_zero_dn_a": (), "preset_tau_s": (),
    "bias_delay_s": (), "ring_delay_s": (), "drift_guard": (), "vco_tau_s": (), "vco_delay_s": (),
}


# PARAMETERS

def check_params(params):
    """Return params with every array field as numpy, or raise ValueError."""
    if not isinstance(params, dict):
        raise ValueError("parameters must be a JSON object")
    checked = dict(params)
    for key, shape in REQUIRED.items():
        if key not in params:
            raise ValueError(f"parameter {key} missing")
        try:
            value = np.asarray(params[key], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"parameter {key} is not numeric") from None
        if value.shape != shape:
            raise ValueError(f"parameter {key} has shape {value.shape}, {shape} expected")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"parameter {key} is not finite")
        checked[key] = value if shape else float(value)

    try:
        volts = np.asarray(params.get("band_vc"), dtype=float)
        curves = np.asarray(params.get("band_mhz"), dtype=float)
    except (TypeError, ValueError):
        raise ValueError("parameters band_vc and band_mhz must be numeric") from None
    if volts.ndim != 1 or len(volts) < 3 or curves.shape != (16, len(volts)):
        raise ValueError("parameter band_mhz must hold 16 curves at the 3 or more points of band_vc")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(curves)):
        raise ValueError("parameters band_vc and band_mhz must be finite")
    checked["band_vc"], checked["band_mhz"] = volts, curves

    # The model bench measures no drift, since its figures are all taken at its own temperature.
    if params.get("drift_factor") is not None:
        temps = np.asarray(params.get("drift_temps_c"), dtype=float)
        factor = np.asarray(params["drift_factor"], dtype=float)
        if temps.shape != (3,) or factor.shape not in ((3,), (16, 3)) or not np.all(np.isfinite(factor)):
            raise ValueError("parameter drift_factor must hold 3 factors or 3 for each of 16 bands at drift_temps_c")
        checked["drift_temps_c"], checked["drift_factor"] = temps, factor
    else:
        checked["drift_temps_c"] = checked["drift_factor"] = None

    # lock window on each side and the pumps' current in pulses against their steady current, where measured
    # The agreement bench measures no lock window, since its step does not read lwin.
    if params.get("lwin_s") is None:
        checked["lwin_s"] = checked["lwin_lead_s"] = checked["lwin_lag_s"] = None
    else:
        try:
            checked["lwin_s"] = float(params["lwin_s"])
            for side in ("lead", "lag"):
                checked[f"lwin_{side}_s"] = float(params.get(f"lwin_{side}_s", checked["lwin_s"]))
        except (TypeError, ValueError):
            raise ValueError("parameters lwin_s, lwin_lead_s and lwin_lag_s must be numbers") from None
        if not all(0 < checked[f"lwin_{side}_s"] < 20e-9 for side in ("lead", "lag")):
            raise ValueError("the lock window must lie between 0 and 20 ns")
    for key, late in zip(PULSE_SCALES, LATE_SCALES):
        checked[key] = float(params.get(key, 1.0))
        checked[late] = float(params.get(late, checked[key]))
        if not 0.0 < checked[key] < 2.0 or not 0.0 < checked[late] < 2.0:
            raise ValueError(f"parameters {key} and {late} must lie between 0 and 2")
    checked["pulse_early_s"] = float(params.get("pulse_early_s", 0.0))
    if not 0.0 <= checked["pulse_early_s"] < 20e-9:
        raise ValueError("parameter pulse_early_s must lie from 0 to 20 ns")
    full = params.get("band_full", list(range(16)))
    if not isinstance(full, (list, tuple)) or not all(float(b) == int(b) and 0 <= b <= 15 for b in full):
        raise ValueError("parameter band_full must list bands 0 to 15")
    checked["band_full"] = sorted({int(b) for b in full})

    for side in ("up", "dn"):
        bits = np.asarray(params.get(f"ramp_bits_{side}_a"), dtype=float)
        if bits.ndim != 1 or not 1 <= len(bits) <= 8 or not np.all(np.isfinite(bits)):
            raise ValueError(f"parameter ramp_bits_{side}_a must hold one current for each code bit")
        checked[f"ramp_bits_{side}_a"] = bits

    levels = params.get("preset_v")
    if not isinstance(levels, dict) or set(levels) != set(PRESET_LEVELS):
        raise ValueError("parameter preset_v must give lo, mid and hi")
    checked["preset_v"] = {name: float(levels[name]) for name in PRESET_LEVELS}

    for key in ("r1_ohm", "c1_f", "c2_f", "vdd", "f_ref_hz", "preset_tau_s"):
        if checked[key] <= 0:
            raise ValueError(f"parameter {key} must be positive")
    for key in ("vco_tau_s", "vco_delay_s"):
        if checked[key] < 0:
            raise ValueError(f"parameter {key} must not be negative")
    if np.any(np.diff(checked["band_vc"]) <= 0) or np.any(np.diff(checked["pump_v"]) <= 0):
        raise ValueError("band_vc and pump_v must increase")
    checked["ring_starts"] = bool(params.get("ring_starts", True))
    gbw = params.get("ota_gbw_hz")
    checked["ota_gbw_hz"] = None if gbw is None else float(gbw)
    return checked


def load_params(path):
    """Parameters from a JSON file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not a parameter file ({error})") from None
    return check_params(params)


def save_params(params, path):
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {k: plain(v) for k, v in value.items()}
        return value
    Path(path).write_text(json.dumps({k: plain(v) for k, v in params.items()}, indent=1) + "\n")


def nominal_params(kvco_scale=1.0, ramp_lsb_scale=1.0, band_tops_mhz=None, band_bottoms_mhz=None,
                   ring_starts=True, pump_scale=1.0, pump_mismatch=0.0, reset_s=250e-12, lwin_s=4e-9,
                   drift_cold=0.0, drift_hot=0.0, vdd=1.8, temp_c=27.0, vco_tau_s=2.6e-9,
                   vco_delay_s=0.6e-9):
    """Typed design values, not measured, for the logic bench.

    Each band is exponential in vc, so that K_vco is proportional to frequency and equals
    400 MHz/V times kvco_scale at 800 MHz in any band. Tops are at 0.67 vdd and bottoms at 0.28 vdd.
    Band 0 is the fastest, as in the ring's bank. The ring follows vc through a first-order lag of
    vco_tau_s and a delay of vco_delay_s, also typed values.
    """
    alpha = 0.5 * kvco_scale                          # K_vco / f, 1/V
    vc_top, vc_bottom = 0.67 * vdd, 0.28 * vdd
    if band_tops_mhz is None:
        band_tops_mhz = np.geomspace(905.0, 495.0, 16)
    tops = np.asarray(band_tops_mhz, float)
    if tops.shape != (16,):
        raise ValueError("band_tops_mhz must give 16 tops")
    if band_bottoms_mhz is None:
        bottoms = tops * math.exp(-alpha * (vc_top - vc_bottom))
    else:
        bottoms = np.asarray(band_bottoms_mhz, float)
        if bottoms.shape != (16,) or np.any(bottoms <= 0) or np.any(bottoms >= tops):
            raise ValueError("band_bottoms_mhz must give 16 bottoms below the tops")
    slopes = np.log(tops / bottoms) / (vc_top - vc_bottom)
    volts = np.array(VC_POINTS) * vdd
    curves = tops[:, None] * np.exp(slopes[:, None] * (volts[None, :] - vc_top))

    i_p = 80e-6 * pump_scale
    p_up, p_dn = i_p * (1 + pump_mismatch / 2), i_p * (1 - pump_mismatch / 2)
    i_up, i_dn = p_up / 4, p_dn / 4
    # Pumps lose a quarter of their current at 0.15 and 0.85 vdd and fall to zero at the far rail.
    up_shape = np.array([1, 1, 1, 1, 0.75])
    dn_shape = np.array([0.75, 1, 1, 1, 1])
    lsb = 50e-9 * ramp_lsb_scale
    return check_params({
        "source": "nominal: typed design values, not measured",
        "corner": "nominal",
        "vdd": vdd, "temp_c": temp_c, "f_ref_hz": F_REF,
        "r1_ohm": 7.9e3, "c1_f": 8.1e-12, "c2_f": 2.0e-12,
        "pump_v": (np.array(VC_POINTS) * vdd).tolist(),
        "p_up_a": (p_up * up_shape).tolist(), "p_dn_a": (p_dn * dn_shape).tolist(),
        "i_up_a": (i_up * up_shape).tolist(), "i_dn_a": (i_dn * dn_shape).tolist(),
        "bw_lo_scale": 0.25,
        "reset_s": reset_s, "lwin_s": lwin_s,
        "ota_offset_v": 0.0, "ota_gbw_hz": None,
        "band_vc": volts.tolist(), "band_mhz": curves.tolist(),
        "drift_temps_c": [-40.0, temp_c, 125.0],
        "drift_factor": [1 + drift_cold, 1.0, 1 + drift_hot],
        "ramp_zero_up_a": 0.0, "ramp_zero_dn_a": 0.0,
        "ramp_bits_up_a": [lsb * 2 ** k for k in range(8)],
        "ramp_bits_dn_a": [lsb * 2 ** k for k in range(8)],
        "preset_v": {name: level * vdd for name, level in PRESET_LEVELS.items()},
        "preset_tau_s": 20e-9,
        "bias_delay_s": 1.0e-6,
        "ring_delay_s": 0.1e-6,
        "ring_starts": bool(ring_starts),
        "drift_guard": bandplan.drift_guard(),
        "vco_tau_s": vco_tau_s, "vco_delay_s": vco_delay_s,
    })


# BLOCK CURVES

class Bands:
    """Ring frequency against vc for each band, by a monotone cubic through the measured points."""

    def __init__(self, params):
        self.vdd = params["vdd"]
        self.lo = -0.2
        self.count = int(round((self.vdd + 0.4) / TABLE_STEP)) + 1
        grid = self.lo + TABLE_STEP * np.arange(self.count)
        volts = params["band_vc"]
        self.tables = []
        for curve in params["band_mhz"] * 1e6:
            inside = PchipInterpolator(volts, curve, extrapolate=False)(grid)
            slope_lo = (curve[1] - curve[0]) / (volts[1] - volts[0])
            slope_hi = (curve[-1] - curve[-2]) / (volts[-1] - volts[-2])
            below, above = grid < volts[0], grid > volts[-1]
            inside[below] = curve[0] + slope_lo * (grid[below] - volts[0])
            inside[above] = curve[-1] + slope_hi * (grid[above] - volts[-1])
            self.tables.append(np.maximum(inside, 0.0).tolist())
        self.temps = params["drift_temps_c"]
        self.factor = params["drift_factor"]
        self.own_temp = params["temp_c"]
        self.cache = {}

    def drift(self, band, temp_c):
        key = (band, temp_c)
        if key not in self.cache:
            self.cache[key] = self._drift(band, temp_c)
        return self.cache[key]

    def _drift(self, band, temp_c):
        if self.factor is None:
            if abs(temp_c - self.own_temp) > 0.5:
                raise ValueError(f"no drift measured, so the bands are known at {self.own_temp:g} C only")
            return 1.0
        factor = self.factor if self.factor.ndim == 1 else self.factor[band]
        return float(np.interp(temp_c, self.temps, factor))

    def frequency(self, band, vc, drift=1.0):
        x = (vc - self.lo) / TABLE_STEP
        k = min(max(int(x), 0), self.count - 2)
        table = self.tables[band]
        return drift * (table[k] + (x - k) * (table[k + 1] - table[k]))

    def slope(self, band, vc, drift=1.0):
        return (self.frequency(band, vc + 5e-3, drift) - self.frequency(band, vc - 5e-3, drift)) / 10e-3

    def control_for(self, band, f_hz, drift=1.0):
        """vc at which the band runs at f_hz, or None outside 0 to vdd."""
        g = lambda v: self.frequency(band, v, drift) - f_hz
        if g(0.0) > 0 or g(self.vdd) < 0:
            return None
        return brentq(g, 0.0, self.vdd, xtol=1e-7)


def pump_current(params, key, v):
    """Pump current at output voltage v, falling to zero at the rail it cannot reach."""
    volts = params["pump_v"]
    current = params[key]
    vdd = params["vdd"]
    if key.endswith("up_a"):
        return float(np.interp(v, np.r_[volts, vdd], np.r_[current, 0.0]))
    return float(np.interp(v, np.r_[0.0, volts], np.r_[0.0, current]))


def ramp_current(params, side, code):
    bits = params[f"ramp_bits_{side}_a"]
    total = params[f"ramp_zero_{side}_a"]
    for k, weight in enumerate(bits):
        if code >> k & 1:
            total += weight
    return total


# INTERFACE

@dataclass
class Drive:
    bias_en: bool = False
    ring_en: bool = False
    pfd_en: bool = False
    bw_lo: bool = False
    pre_lo: bool = False
    pre_mid: bool = False
    pre_hi: bool = False
    rup: bool = False
    rdn: bool = False
    out_en: bool = False
    code: int = 0
    band: int = 0
    n: int = 16


@dataclass
class Sense:
    pol: bool
    lwin: bool | None                             # None where no lock window was measured
    tap_times: list = field(default_factory=list)
    f_out_hz: float = 0.0
    out_on: bool = False
    phase_error_s: float = math.nan
    vc: float = 0.0
    vint: float = 0.0
    band: int = 0


# LOOP

class Loop:
    def __init__(self, params, temp_c=None, seed=1, lock_window=True):
        self.params = check_params(params)
        self.windowed = self.params["lwin_s"] is not None
        if lock_window and not self.windowed:
            raise ValueError("no lock window in the parameters, so lwin cannot be modelled")
        self.bands = Bands(self.params)
        self.temp_c = self.params["temp_c"] if temp_c is None else temp_c   # the bands drift from there
        self.ring_dead = False
        self.rng = np.random.default_rng(seed)
        self.period = 1.0 / self.params["f_ref_hz"]

        self.t = 0.0
        self.vint = 0.0
        self.vc = 0.0
        # vf is vc as the ring current sees it, after the control lag. The measured delay (vco_delay_s) is
        # kept out of the time steps because at about 0.6 ns it moves an fb edge by tens of ps at most.
        self.vf = 0.0
        self.drive = Drive()
        self.bias_ready = math.inf
        self.ring_ready = math.inf
        self.running = False
        self.count_left = 16.0                    # ring cycles to the next fb edge
        self.tap_left = 2.0                       # ring cycles to the next tap toggle
        self.pending_n = None                     # modulus assumed for an fb edge late in a cycle
        self.up = self.dn = False
        self.reset_at = math.inf
        self.up_rise = self.dn_rise = -math.inf
        self.fb_edges = []

    # STATE HELPERS

    def start_locked(self, band, n, lag_s=0.0, closed=True):
        """Place the loop at lock for n in band, with the fb edge lag_s after the next step's ref edge."""
        drift = self.bands.drift(band, self.temp_c)
        vc = self.bands.control_for(band, n * self.params["f_ref_hz"], drift)
        if vc is None:
            raise ValueError(f"band {band} cannot reach {n * self.params['f_ref_hz'] / 1e6:.1f} MHz")
        self.vc = self.vf = vc
        self.vint = vc - self.params["ota_offset_v"]
        self.drive = Drive(bias_en=True, ring_en=True, pfd_en=closed, out_en=True, band=band, n=n)
        self.bias_ready = self.ring_ready = -math.inf
        self.running = True
        f_ring = self.bands.frequency(band, vc, drift)
        self.up = self.dn = False
        self.reset_at = math.inf
        if lag_s >= 0 or not closed:
            self.count_left = f_ring * (lag_s % self.period)
        else:
            self.count_left = f_ring * (self.period + lag_s)
            self.dn = True
            self.dn_rise = self.t + lag_s
            self.fb_edges = [self.t + lag_s]

    def _enables(self, drive, t):
        params = self.params
        if not drive.bias_en:
            self.bias_ready = math.inf
        elif not self.drive.bias_en or self.bias_ready == math.inf:
            self.bias_ready = t + params["bias_delay_s"]
        if not drive.ring_en:
            self.ring_ready = math.inf
        elif not self.drive.ring_en or self.ring_ready == math.inf:
            self.ring_ready = t + params["ring_delay_s"]
        if not drive.pfd_en:
            self.up = self.dn = False
            self.reset_at = math.inf
        self.drive = drive

    def _ring_on(self, t):
        return (self.params["ring_starts"] and not self.ring_dead and self.drive.ring_en and t >= self.bias_ready
                and t >= max(self.ring_ready, self.bias_ready + self.params["ring_delay_s"]))

    def _preset(self):
        for name in ("lo", "mid", "hi"):
            if getattr(self.drive, f"pre_{name}"):
                return self.params["preset_v"][name]
        return None

    # CURRENTS

    def _currents(self, t):
        """Currents into C1 and into the vc node, both in amperes, at the segment start."""
        params, drive = self.params, self.drive
        if t < self.bias_ready:
            i_int, i_prop = 0.0, 0.0
        else:
            scale = params["bw_lo_scale"] if drive.bw_lo else 1.0
            i_int = i_prop = 0.0
            # pulses deliver the measured share of the steady current, early and late
            if self.up:
                late = "late_" if t >= self.up_rise + params["pulse_early_s"] else ""
                i_int += scale * params[f"i_pulse_{late}up"] * pump_current(params, "i_up_a", self.vint)
                i_prop += scale * params[f"p_pulse_{late}up"] * pump_current(params, "p_up_a", self.vc)
            if self.dn:
                late = "late_" if t >= self.dn_rise + params["pulse_early_s"] else ""
                i_int -= scale * params[f"i_pulse_{late}dn"] * pump_current(params, "i_dn_a", self.vint)
                i_prop -= scale * params[f"p_pulse_{late}dn"] * pump_current(params, "p_dn_a", self.vc)
            if drive.rup:
                i_int += ramp_current(params, "up", drive.code)
            if drive.rdn:
                i_int -= ramp_current(params, "dn", drive.code)
        level = self._preset()
        if level is not None:
            i_int += (level - self.vint) * params["c1_f"] / params["preset_tau_s"]
        return i_int, i_prop

    def _filter(self, h, i_int, i_prop):
        """vint, vc and vf after h with constant currents, all integrated exactly.

        vc answers vbuf through R1 and C2, and vf answers vc through the control lag.
        """
        params = self.params
        tau = params["r1_ohm"] * params["c2_f"]
        lag = params["vco_tau_s"]
        a = i_int / params["c1_f"]
        b = i_prop / params["c2_f"]
        base = self.vint + params["ota_offset_v"] - a * tau + b * tau
        vint = self.vint + a * h
        vc = base + a * h + (self.vc - base) * math.exp(-h / tau)
        if lag <= 0:
            return vint, vc, vc
        rate = 1 / lag - 1 / tau
        shared = h * math.exp(-h / lag) * exprel(h * rate)
        vf = (base + a * (h - lag) + (self.vf - base + a * lag) * math.exp(-h / lag)
              + (self.vc - base) / lag * shared)
        return vint, vc, vf

    # EVENTS

    def _ref_edge(self, t):
        self.ref_pol = self.dn
        self.ref_dirty = self.windowed and self.dn and t - self.dn_rise >= self.params["lwin_lead_s"]
        if self.drive.pfd_en:
            if not self.up:
                self.up_rise = t
            self.up = True
            if self.dn and self.reset_at == math.inf:
                self.reset_at = t + self.params["reset_s"]

    def _fb_edge(self, t, t0, drive):
        self.fb_edges.append(t)
        if t >= t0 + 0.5 * self.period:
            self.pending_n = drive.n
        else:
            self.pending_n = None
        self.count_left += drive.n
        if self.drive.pfd_en:
            if not self.dn:
                self.dn_rise = t
            self.dn = True
            if self.up and self.reset_at == math.inf:
                self.reset_at = t + self.params["reset_s"]

    # STEP

    def step(self, drive):
        if not N_MIN <= drive.n <= N_MAX:
            raise ValueError(f"modulus {drive.n} outside {N_MIN} to {N_MAX}")
        if not 0 <= drive.band <= 15 or not 0 <= drive.code <= 255:
            raise ValueError("band or code out of range")
        params = self.params
        t0 = self.t
        t_end = t0 + self.period
        t_drive = t0 + 1e-9
        t_window = t0 + params["lwin_lag_s"] if self.windowed else math.inf

        # late fb edge of the last cycle takes this cycle's modulus
        if self.pending_n is not None:
            self.count_left += drive.n - self.pending_n
            self.pending_n = None

        if t0 >= self.reset_at:
            self.up = self.dn = False
            self.reset_at = math.inf
        pfd_was_on = self.drive.pfd_en
        self._ref_edge(t0)
        pol, dirty = self.ref_pol and pfd_was_on, self.ref_dirty and pfd_was_on
        late_checked = False
        tap_times = []
        cycles = 0.0
        if self.count_left <= 0 and self.running:
            self._fb_edge(t0, t0, drive)

        t = t0
        while t < t_end - 1e-15:
            if t >= t_drive and self.drive is not drive:
                self._enables(drive, t)
            if not late_checked and t >= t_window:
                late_checked = True
                if self.up and pfd_was_on and self.drive.pfd_en:
                    dirty = True
            if t >= self.reset_at:
                self.up = self.dn = False
                self.reset_at = math.inf

            running = self._ring_on(t)
            if running and not self.running:
                self.count_left = self.drive.n - self.rng.uniform(0, 1)
                self.tap_left = self.rng.uniform(0, 2)
            self.running = running

            # next breakpoint
            stops = [t_end, t + H_MAX]
            if t < t_drive:
                stops.append(t_drive)
            if not late_checked:
                stops.append(t_window)
            if self.reset_at > t:
                stops.append(self.reset_at)
            for on, rise in ((self.up, self.up_rise), (self.dn, self.dn_rise)):
                if on and rise + params["pulse_early_s"] > t:
                    stops.append(rise + params["pulse_early_s"])
            for ready in (self.bias_ready, self.ring_ready, self.bias_ready + params["ring_delay_s"]):
                if ready > t:
                    stops.append(ready)
            if self._preset() is not None:
                stops.append(t + params["preset_tau_s"] / 10)
            h = min(stops) - t

            band = self.drive.band
            drift = self.bands.drift(band, self.temp_c)
            i_int, i_prop = self._currents(t)
            vint_end, vc_end, vf_end = self._filter(h, i_int, i_prop)
            if running:
                f0 = self.bands.frequency(band, self.vf, drift)
                if abs(vf_end - self.vf) > 1e-6:
                    slope = (self.bands.frequency(band, vf_end, drift) - f0) / (vf_end - self.vf)
                else:
                    slope = self.bands.slope(band, self.vf, drift)
                advance = self._phase(h, i_int, i_prop, f0, slope)
            else:
                advance = 0.0

            # fb edge inside the segment: cut the segment there
            if running and advance >= self.count_left:
                low, high = 0.0, h
                for _ in range(40):
                    middle = 0.5 * (low + high)
                    if self._phase(middle, i_int, i_prop, f0, slope) < self.count_left:
                        low = middle
                    else:
                        high = middle
                part = max(high, 1e-15)
                vint_end, vc_end, vf_end = self._filter(part, i_int, i_prop)
                done = self.count_left
                self._taps(t, part, done, tap_times, t0)
                self.vint, self.vc, self.vf = vint_end, vc_end, vf_end
                self.count_left = 0.0
                cycles += done
                t += part
                self._fb_edge(t, t0, drive)
                continue

            if running:
                self._taps(t, h, advance, tap_times, t0)
                self.count_left -= advance
                cycles += advance
            self.vint, self.vc, self.vf = vint_end, vc_end, vf_end
            t += h

        if self.drive is not drive:
            self._enables(drive, t_end)
        self.t = t_end
        self.fb_edges = [edge for edge in self.fb_edges if edge > t_end - 2 * self.period]
        phase_error = math.nan
        if pfd_was_on:
            near = [edge - t0 for edge in self.fb_edges if abs(edge - t0) < 0.5 * self.period]
            if near:
                phase_error = min(near, key=abs)
        return Sense(pol=bool(pol), lwin=bool(dirty) if self.windowed else None, tap_times=tap_times,
                     f_out_hz=cycles / self.period, out_on=bool(drive.out_en and self.running),
                     phase_error_s=phase_error, vc=self.vc, vint=self.vint, band=drive.band)

    def _phase(self, h, i_int, i_prop, f0, slope):
        """Ring cycles over h, with f linear in vf across the segment and vf integrated exactly."""
        params = self.params
        tau = params["r1_ohm"] * params["c2_f"]
        a = i_int / params["c1_f"]
        b = i_prop / params["c2_f"]
        base = self.vint + params["ota_offset_v"] - a * tau + b * tau
        area = base * h + a * h * h / 2 + (self.vc - base) * tau * -math.expm1(-h / tau)
        if params["vco_tau_s"] > 0:
            # the lag's own equation gives the area of vf from that of vc
            area -= params["vco_tau_s"] * (self._filter(h, i_int, i_prop)[2] - self.vf)
        return f0 * h + slope * (area - self.vf * h)

    def _taps(self, t, h, advance, tap_times, t0):
        """Tap toggles every two ring cycles; times are placed linearly within the segment."""
        left = self.tap_left
        while advance >= left:
            tap_times.append(t + h * left / advance - t0)
            left += 2.0
        self.tap_left = left - advance


# MARGINS

def operating_point(params, f_hz=800e6, n=16):
    """Band, vc, K_vco (Hz/V) and pump currents where the logic locks at f_hz, the top of a pair.

    The band is the one that the search takes for the pair at the worst tap phase, from the band tops
    at 0.67 vdd.
    """
    params = check_params(params)
    bands = Bands(params)
    temp_c = params["temp_c"]
    top_v = bandplan.TOP_FRACTION * params["vdd"]
    tops = {band: 1e-6 * bands.frequency(band, top_v, bands.drift(band, temp_c)) for band in range(16)}
    band = bandplan.searched_band(tops, f_hz / 1e6, params["drift_guard"])
    if band is None:
        raise ValueError(f"the search takes no band for {f_hz / 1e6:.0f} MHz")
    drift = bands.drift(band, temp_c)
    vc = bands.control_for(band, f_hz, drift)
    if vc is None:
        raise ValueError(f"band {band}, which the search takes, does not reach {f_hz / 1e6:.0f} MHz within 0 to vdd")
    vint = vc - params["ota_offset_v"]
    return {
        "band": band, "vc": vc, "kvco": bands.slope(band, vc, drift), "n": n,
        "i_p": 0.5 * (params["p_pulse_up"] * pump_current(params, "p_up_a", vc)
                      + params["p_pulse_dn"] * pump_current(params, "p_dn_a", vc)),
        "i_i": 0.5 * (params["i_pulse_up"] * pump_current(params, "i_up_a", vint)
                      + params["i_pulse_dn"] * pump_current(params, "i_dn_a", vint)),
    }


def open_loop(params, mode="normal", point=None):
    """Rational part of the open-loop gain, as a python-control transfer function."""
    if mode not in ("normal", "ramp"):
        raise ValueError(f"mode must be normal or ramp, not {mode!r}")
    params = check_params(params)
    point = point or operating_point(params)
    scale = params["bw_lo_scale"] if mode == "ramp" else 1.0
    r1, c1, c2 = params["r1_ohm"], params["c1_f"], params["c2_f"]
    i_p, i_i = scale * point["i_p"], scale * point["i_i"]
    s = control.tf("s")
    buffer = 1
    if params["ota_gbw_hz"]:
        buffer = 1 / (1 + s / (2 * math.pi * params["ota_gbw_hz"]))
    vc_per_phase = (i_p * r1 + i_i / (s * c1) * buffer) / (1 + s * r1 * c2)
    control_lag = 1 / (1 + s * params["vco_tau_s"])
    return point["kvco"] / (point["n"] * s) * vc_per_phase * control_lag


def margins(params, mode="normal"):
    """Crossover (Hz) and phase margin (deg) at 800 MHz, with the T_ref/2 sampling lag and the ring's delay."""
    params = check_params(params)
    gain = open_loop(params, mode)
    lag = 0.5 / params["f_ref_hz"] + params["vco_delay_s"]
    magnitude = lambda w: math.log(abs(complex(gain(1j * w))))
    low, high = 2 * math.pi * 1e3, 2 * math.pi * 0.5 * params["f_ref_hz"]
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("no gain crossover below half the reference frequency")
    w = brentq(magnitude, low, high, xtol=1.0)
    phase = math.degrees(np.angle(complex(gain(1j * w)))) - math.degrees(w * lag)
    return w / (2 * math.pi), 180.0 + phase


# NOISE

def noise_transfers(point, r1, c1, c2, f_hz, ota_gbw_hz=None, vco_tau_s=0.0, lag_s=0.0):
    """Transfers into the output phase (rad) at the frequencies f_hz, as complex arrays.

    point gives kvco (Hz/V), n and the pump currents i_p and i_i (A) as they run, so a caller at bw_lo
    passes them scaled. The loop gain is open_loop's, with lag_s as a pure delay (the PFD's sampling).
    Keys: gain (open loop), input (rad at the PFD: reference, divider, modulator), ring (rad of the free
    ring), vc (V at vc with vint held), p_pump (A into vc) and i_pump (A into vint).
    """
    s = 2j * np.pi * np.asarray(f_hz, float)
    buffer = 1 / (1 + s / (2 * np.pi * ota_gbw_hz)) if ota_gbw_hz else 1
    vco = 2 * np.pi * point["kvco"] / s / (1 + s * vco_tau_s)
    z_p = r1 / (1 + s * r1 * c2)
    z_i = buffer / (s * c1 * (1 + s * r1 * c2))
    gain = vco / (2 * np.pi * point["n"]) * (point["i_p"] * z_p + point["i_i"] * z_i) * np.exp(-s * lag_s)
    closed = 1 / (1 + gain)
    return {"gain": gain, "input": point["n"] * gain * closed, "ring": closed, "vc": vco * closed,
            "p_pump": vco * z_p * closed, "i_pump": vco * z_i * closed}
