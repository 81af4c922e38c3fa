#!/usr/bin/env python3
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter, lfilter_zi

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import lock  # noqa: E402
from bias_feed import bias_with_loads  # noqa: E402
from model import bandplan, loop, measure, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

VC_POINTS = loop.VC_POINTS
BAND_POINTS = (0.28, 0.47, 0.67)   # bottom check, middle and top, fractions of vdd
TOP = BAND_POINTS[-1]
BANDS = range(16)
NEAR_REACH_MHZ = 25.0           # two coarse counts, see curve_bands
PROCESSES = 2

RING_EN_NS = 1.0                # the bias is on from the operating point
RING_SETTLE_NS = 35.0           # the ring starts about 20 ns after enable at tt
SEGMENT_NS = 18.0               # one vc point of one band
WINDOW_NS = 10.0                # frequency is read over the end of each segment
SLOW_SEGMENT = (26.0, 18.0)     # ns, bands 8 to 15, near 230 MHz at 0.28 vdd at ss
BAND_STEP_PS = 30.0             # within 0.3% of 10 ps steps up to 1.1 GHz

PUMP_CASES = {"up": (1, 0, 0), "dn": (0, 1, 0), "uplo": (1, 0, 1), "dnlo": (0, 1, 1)}   # up, dn, bw_lo
RAMP_VINT = 0.47
PFD_CYCLES = 2
PRESET_NS = 150.0
PRESET_ORDER = ("hi", "lo", "mid")

# pulse charge: fb lag (positive) or lead of the PFD's inputs, ns; 2.5 ns is one ring period at 400 MHz
# The leads come first, so that no fb pulse runs into the next one.
CHARGE_CASES = {"zero": 0.0, "lead1": -1.25, "lead2": -2.5, "lead6": -6.0, "lag1": 1.25, "lag2": 2.5, "lag6": 6.0}
CHARGE_EARLY_NS = 2.5           # pulses take one share of the steady current up to here and another after
CHARGE_VC = 0.47

# lock window: the offset walks by one step a reference cycle
WINDOW_START_NS = 3.7
WINDOW_STEP_PS = 200.0
WINDOW_CYCLES = 14
WINDOW_MAX_STEP_PS = 50.0

# control lag: a kick of vc as the proportional pump gives one, about 2.5 ns of I_P into C2 and then
# the decay through R1
LAG_BAND = 8
LAG_VC = 0.47
KICK_V = 0.15
KICK_RISE_NS = 2.5
KICK_DECAY_NS = 11.0
LAG_FIT_NS = 34.0               # the ring is within 0.05% of its final frequency by then
LAG_STEP_NS = 50.0
LAG_STOP_NS = 84.0              # three decay times after the kick
LAG_STEP_PS = 20.0

SETUP = """set num_threads=1
set wr_singlescale
set wr_vecnames"""


# SHARED PIECES

def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp_c": float(os.environ["SIGNOFF_TEMP"]),
            "name": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set") from None


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}"


def filter_elements(netlist):
    """R1, C1 and C2 instance lines of the filter in the corner's netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+filter\s.*?^\.ends", text)
    if not body:
        raise SimulationError("no filter subcircuit in the netlist")
    found = {}
    for name in ("XR1", "XC1", "XC2"):
        line = re.search(rf"(?im)^{name}\s.*?\s(sky130_\S+[^;\n]*)", body.group(0))
        if not line:
            raise SimulationError(f"no {name} in the filter")
        found[name] = line.group(1).strip()
    return found


def case_insensitive(data):
    return {name.lower(): vector for name, vector in data.items()}


def ramp_bits(netlist):
    """Code bits of cp_ramp in the corner's netlist, highest first."""
    text = Path(netlist).read_text()
    match = re.search(r"(?im)^\.subckt\s+cp_ramp\s+([^\n]*)", text)
    if not match:
        raise SimulationError("no cp_ramp subcircuit in the netlist")
    ports = match.group(1).split()
    codes = [p for p in ports if re.fullmatch(r"code\d+", p)]
    if not codes or ports[:2] != ["rup", "rdn"]:
        raise SimulationError(f"unexpected cp_ramp ports: {' '.join(ports)}")
    return codes


def level_driver(name, node, level, vdd):
    """A DC logic level through 1 kOhm and two kit inverters."""
    return f"V{name} {name}src 0 {level * vdd}\n{lock.buffer_pair(f'{name}src', node, name)}"


# BAND CURVES

def segment_of(band):
    """Segment and window (ns) of one point of a band."""
    return SLOW_SEGMENT if band >= 8 else (SEGMENT_NS, WINDOW_NS)


def band_schedule(bands, fractions):
    """(band, fraction, window start, window stop) of each segment, in seconds.

    Every other band runs its vc points downwards, so that a band change leaves vc where it is, because
    the control path takes over 15 ns to settle after a full step of vc, and about 8 ns after one point.
    """
    plan = []
    t = (RING_EN_NS + RING_SETTLE_NS) * 1e-9
    for index, band in enumerate(bands):
        segment_ns, window_ns = segment_of(band)
        for fraction in (fractions if index % 2 == 0 else fractions[::-1]):
            stop = t + segment_ns * 1e-9
            plan.append((band, fraction, stop - window_ns * 1e-9, stop))
            t = stop
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g} {v:.5g}" for t, v in points) + ")"


def ring_deck(env, title, vc_source, band_sources, analysis, name):
    """The real bias, vco_ctrl, ring and ring buffer with vc and the band driven; v(clk) to name.txt."""
    vdd = env["vdd"]
    ring_en = RING_EN_NS * 1e-9
    return f"""CLODRA model bench: {title}
{includes(env)}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {ring_en:.4g} 0 {ring_en + 100e-12:.4g} {vdd})
Vvc vc 0 {vc_source}
{band_sources}
{bias_with_loads("b", used=("vco",))}
xctrl vc en ib_vco_b vring vdd 0 vco_ctrl
xring vring en band3 band2 band1 band0 rp3 rp2 rp1 rp0 rn3 rn2 rn1 rn0 0 ring
xrbuf rp3 rn3 clk clkb vdd 0 ring_buf
* divider and output buffer inputs, wire estimate included
Cload_clk clk 0 20f
{lock.LOCK_INV}
.save v(clk)
.control
{SETUP}
option method=trap
{analysis}
wrdata {name}.txt v(clk)
.endc
.end
"""


def band_deck(env, bands, fractions, name):
    vdd = env["vdd"]
    plan = band_schedule(bands, fractions)
    edge = 0.2e-9
    vc_points = [(0, plan[0][1] * vdd)]
    bit_points = {k: [(0, vdd * (plan[0][0] >> k & 1))] for k in range(4)}
    for band, fraction, _, stop in plan[1:]:
        start = stop - segment_of(band)[0] * 1e-9
        if fraction * vdd != vc_points[-1][1]:
            vc_points += [(start, vc_points[-1][1]), (start + edge, fraction * vdd)]
        for k in range(4):
            level = vdd * (band >> k & 1)
            if level != bit_points[k][-1][1]:
                bit_points[k] += [(start, bit_points[k][-1][1]), (start + edge, level)]
    stop = plan[-1][3]
    bits = "\n".join(f"Vband{k} band{k} 0 {pwl(bit_points[k])}" for k in range(4))
    return ring_deck(env, f"band curves {name}", pwl(vc_points), bits,
                     f"tran {BAND_STEP_PS}p {stop:.6g} 0 {BAND_STEP_PS}p", name)


def window_frequency(t, clk, vdd, start, stop):
    """Mean frequency from the whole periods between like edges (rising or falling) in the window."""
    periods = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, clk, vdd / 2, edge)
        edges = edges[(edges >= start) & (edges <= stop)]
        periods += list(np.diff(edges))
    if len(periods) < 2:
        raise SimulationError(f"{len(periods)} clock periods from {start * 1e9:.0f} to {stop * 1e9:.0f} ns, 2 needed")
    return 1.0 / float(np.mean(periods))


def read_bands(folder, name, bands, fractions, vdd):
    data = case_insensitive(spice.table(Path(folder) / f"{name}.txt"))
    t, clk = data["time"], data["v(clk)"]
    plan = band_schedule(bands, fractions)
    table = {}
    for band, fraction, start, stop in plan:
        try:
            table[(band, fraction)] = window_frequency(t, clk, vdd, start, stop)
        except SimulationError as error:
            raise SimulationError(f"{name}: band {band} at {fraction} vdd: {error}") from None
    return table, data


def curve_bands(tops, guard, pairs=bandplan.PAIRS_MHZ, others=True):
    """Bands that get whole curves: the band that the search takes for each pair, and those that it may
    take at another tap phase or with coarse counts that decide alone.

    A band within NEAR_REACH_MHZ of a pair's reach may pass or fail, so the next faster band is taken
    too, up to one that clears the reach by NEAR_REACH_MHZ and passes at every phase.
    """
    chosen = set()
    for pair in pairs:
        band = bandplan.searched_band(tops, tuple(pair), guard)
        if band is not None:
            chosen.add(band)
        if not others:
            continue
        reach = bandplan.limits(tuple(pair), guard).reach_mhz
        for candidate in sorted((b for b in tops if tops[b] >= reach - NEAR_REACH_MHZ / 2), key=tops.get):
            chosen.add(candidate)
            if tops[candidate] >= reach + NEAR_REACH_MHZ:
                break
    return sorted(chosen)


def complete_curves(tops, curves):
    """A curve at BAND_POINTS for every band, in MHz.

    A band without a measured curve takes the shape of the measured band whose top is nearest to its own,
    scaled to its own top. The search only counts such a band at its top, so only the top is used.
    """
    if not curves:
        raise SimulationError("no band has a whole curve")
    table = []
    for band in BANDS:
        if band in curves:
            table.append(list(curves[band]))
            continue
        nearest = min(curves, key=lambda b: abs(math.log(curves[b][-1] / tops[band])))
        table.append([f * tops[band] / curves[nearest][-1] for f in curves[nearest]])
    return table


def ring_delay(data, vdd):
    """Ring start, from enable to the first clock edge of full swing, with the bias already on."""
    data = case_insensitive(data)
    ring_en = RING_EN_NS * 1e-9
    edges = measure.crossings(data["time"], data["v(clk)"], 0.9 * vdd, "rise")
    edges = edges[edges > ring_en]
    if not len(edges):
        raise SimulationError("the ring did not start")
    return edges[0] - ring_en


def bias_delay(t, current, t_en):
    """Time from enable until the bias output stays within 5% of its final value."""
    final = current[-1]
    if final <= 0:
        raise SimulationError("the bias gave no current")
    moving = t[np.abs(current - final) > 0.05 * final]
    delay = (moving[-1] if len(moving) else t[0]) - t_en
    if delay > 0.8 * (t[-1] - t_en):
        raise SimulationError(f"the bias was still moving {delay * 1e9:.0f} ns after enable")
    return max(delay, 0.0)


# PUMPS, RAMP PUMP AND OTA

def pump_deck(env, name):
    vdd = env["vdd"]
    lines = [f"CLODRA model bench: pump currents {name}", includes(env), f"Vdd vdd 0 {vdd}",
             f"Vout out 0 {0.5 * vdd:.4f}"]
    for tag, (up, dn, bw_lo) in PUMP_CASES.items():
        lines.append(bias_with_loads(tag, used=("cp",)))
        lines += [level_driver(f"up{tag}", f"up_{tag}", up, vdd), level_driver(f"upb{tag}", f"upb_{tag}", 1 - up, vdd),
                  level_driver(f"dn{tag}", f"dn_{tag}", dn, vdd), level_driver(f"dnb{tag}", f"dnb_{tag}", 1 - dn, vdd),
                  level_driver(f"bw{tag}", f"bw_{tag}", bw_lo, vdd)]
        lines += [f"xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} bw_{tag} vc_{tag} vint_{tag} ib_cp_{tag} vdd 0 cp",
                  f"Vmc_{tag} out vc_{tag} 0", f"Vmi_{tag} out vint_{tag} 0"]
    lines += [lock.LOCK_INV, ".control", SETUP]
    for index, fraction in enumerate(VC_POINTS):
        lines += [f"alter Vout dc = {fraction * vdd:.5f}", "op"]
        for tag in PUMP_CASES:
            for node in ("vmc", "vmi"):
                lines += [f"let current = {node}_{tag}#branch", f"echo pump {node}_{tag} {index} $&current"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_pumps(log):
    """Pump currents at the model's points, positive into the output for up and out of it for dn."""
    lines = echoed(log, "pump")
    result = {}
    for tag in PUMP_CASES:
        for node, key in (("vmc", "p"), ("vmi", "i")):
            try:
                current = np.array([lines[(f"{node}_{tag}", str(k))] for k in range(len(VC_POINTS))])
            except KeyError as missing:
                raise SimulationError(f"no pump point {missing}") from None
            # an ammeter from the output source reads minus what the pump drives into its pin
            current = -current if tag.startswith("up") else current
            if np.min(current) <= 0:
                raise SimulationError(f"{key} pump {tag} current of the wrong sign")
            result[f"{key}_{tag}"] = current
    return result


def ramp_codes(bits):
    return [0] + [1 << k for k in range(bits)] + [(1 << bits) - 1]


def ramp_deck(env, name, codes_ports):
    """Ramp pump per code by operating points, the OTA as a follower into R1 and C2, and R1, C1, C2."""
    vdd = env["vdd"]
    codes = ramp_codes(len(codes_ports))
    elements = filter_elements(env["netlist"])
    lines = [f"CLODRA model bench: ramp pump, OTA and filter elements {name}", includes(env), f"Vdd vdd 0 {vdd}",
             bias_with_loads("r", used=("ramp", "ota"))]
    for port in codes_ports:
        lines.append(level_driver(port, port, 0, vdd))
    lines += [level_driver("rup", "rup", 0, vdd), level_driver("rdn", "rdn", 0, vdd),
              f"xcpr rup rdn {' '.join(codes_ports)} vint ib_ramp_r vdd 0 cp_ramp",
              f"Vint vint 0 {RAMP_VINT * vdd:.4f}",
              f"Vin oin 0 dc {RAMP_VINT * vdd:.4f} ac 1",
              "xota oin obuf ib_ota_r vdd 0 ota",
              f"XR1 obuf ovc 0 {elements['XR1']}",
              f"XC2 ovc 0 {elements['XC2']}",
              f"Vr rtop 0 dc 0.5 ac 0",
              f"XR1m rtop 0 0 {elements['XR1']}",
              f"Vc1 c1top 0 dc 0 ac 1",
              f"XC1m c1top 0 {elements['XC1']}",
              f"Vc2 c2top 0 dc 0 ac 1",
              f"XC2m c2top 0 {elements['XC2']}",
              lock.LOCK_INV, ".control", SETUP, "op",
              "let offset = v(obuf) - v(oin)", "echo ota_offset $&offset",
              "let r1 = 0.5 / abs(vr#branch)", "echo r1_ohm $&r1"]
    for side, source in (("up", "Vrup"), ("dn", "Vrdn")):
        lines.append(f"alter {source} dc = {vdd}")
        for code in codes:
            for port in codes_ports:
                bit = int(port[4:])
                lines.append(f"alter V{port} dc = {vdd * (code >> bit & 1)}")
            lines += ["op", "let current = vint#branch", f"echo ramp {side} {code} $&current"]
        lines.append(f"alter {source} dc = 0")
    lines += ["ac lin 1 1e6 1e6",
              "let c1 = abs(vc1#branch) / 6.283185307e6", "let c2 = abs(vc2#branch) / 6.283185307e6",
              "echo c1_f $&c1", "echo c2_f $&c2",
              "ac dec 20 1e5 1e10", "meas ac f_ota when vdb(obuf)=-3", ".endc", ".end", ""]
    return "\n".join(lines), codes


def echoed(log, key):
    """Values of the lines 'key value' or 'key a b value' that a deck echoes."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                found[tuple(words[1:-1])] = float(words[-1])
            except ValueError:
                raise SimulationError(f"garbled line: {line.strip()}") from None
    if not found:
        raise SimulationError(f"no {key} line in the log")
    return found


def read_ramp(log, codes):
    lines = echoed(log, "ramp")
    try:
        # current that the pump drives into vint flows on through its source, so dn reads negative
        up = np.array([lines[("up", str(code))] for code in codes])
        dn = -np.array([lines[("dn", str(code))] for code in codes])
    except KeyError as missing:
        raise SimulationError(f"no ramp pump point {missing}") from None
    return up, dn


def parse_value(log, key):
    match = re.search(rf"(?im)^\s*{key}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"no {key} in the log")
    return float(match.group(1))


def ramp_fields(codes, up, dn, bits):
    """Zero-code current and one weight per bit, from the single-bit codes."""
    fields = {}
    for side, current in (("up", up), ("dn", dn)):
        zero = float(current[0])
        weights = [float(current[1 + k] - zero) for k in range(bits)]
        if min(weights) <= 0:
            raise SimulationError(f"ramp pump {side}: a code bit adds no current")
        fields[f"ramp_zero_{side}_a"] = zero
        fields[f"ramp_bits_{side}_a"] = weights
        full = float(current[-1])
        fields[f"ramp_full_{side}_a"] = full
        fields[f"ramp_superposition_{side}_lsb"] = (full - zero - sum(weights)) / ((full - zero) / (2 ** bits - 1))
    return fields


# PFD AND PRESETS

def pfd_deck(env, name):
    vdd = env["vdd"]
    period = 1 / lock.F_REF
    stop = (PFD_CYCLES + 0.4) * period
    source = f"pulse(0 {vdd} 2n 100p 100p {0.5 * period - 100e-12:.4g} {period:.4g})"
    return f"""CLODRA model bench: PFD reset pulse {name}
{includes(env)}
Vdd vdd 0 {vdd}
Vref refsrc 0 {source}
Vfb fbsrc 0 {source}
{lock.buffer_pair("refsrc", "ref", "ref")}
{lock.buffer_pair("fbsrc", "fb", "fb")}
xpfd ref fb vdd up upb dn dnb pol lwin vdd 0 pfd
* gates of both pumps' switches, channels held near the pump output
Vsw vsw 0 {0.47 * vdd:.4f}
XPU vsw up vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPUB vsw upb vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XND vsw dn vsw 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38
XNDB vsw dnb vsw 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38
{lock.LOCK_INV}
.save v(ref) v(up) v(dn)
.control
{SETUP}
tran 10p {stop:.5g} 0 20p
wrdata {name}.txt v(ref) v(up) v(dn)
.endc
.end
"""


def pulse_widths(t, v, level, after):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def read_pfd(folder, name, vdd):
    data = case_insensitive(spice.table(Path(folder) / f"{name}.txt"))
    after = 0.5 / lock.F_REF
    up = pulse_widths(data["time"], data["v(up)"], vdd / 2, after)
    dn = pulse_widths(data["time"], data["v(dn)"], vdd / 2, after)
    if len(up) < 2 or len(dn) < 2:
        raise SimulationError(f"{len(up)} up and {len(dn)} dn reset pulses with aligned inputs, 2 each needed")
    return float(np.mean(np.r_[up, dn]))


def charge_edges():
    """Reference and fb edge times (s) of the pulse charge run, and each case's cycle as (start, stop).

    The cases follow one another in one PFD and pump, after a first aligned cycle from the operating
    point. Each cycle runs from 7 ns before its reference edge, so that it holds that edge's pulses whole.
    """
    period = 1 / lock.F_REF
    refs = [2e-9 + k * period for k in range(len(CHARGE_CASES) + 1)]
    fbs, cycles = [refs[0]], {}
    for k, (tag, lag_ns) in enumerate(CHARGE_CASES.items(), start=1):
        fbs.append(refs[k] + lag_ns * 1e-9)
        cycles[tag] = (refs[k] - 7e-9, refs[k] - 7e-9 + period)
    return refs, fbs, cycles


def charge_deck(env, name):
    """The real PFD driving the real pump through the cases in turn, both outputs held at CHARGE_VC."""
    vdd = env["vdd"]
    period = 1 / lock.F_REF
    refs, fbs, cycles = charge_edges()
    edge, high = 100e-12, 0.5 * period - 100e-12
    points = [(0.0, 0.0)]
    for at in fbs:
        points += [(at, 0.0), (at + edge, vdd), (at + edge + high, vdd), (at + 2 * edge + high, 0.0)]
    stop = max(c[1] for c in cycles.values()) + 0.5e-9
    return f"""CLODRA model bench: pump charge of short pulses {name}
{includes(env)}
Vdd vdd 0 {vdd}
Vout out 0 {CHARGE_VC * vdd:.4f}
Vref refsrc 0 pulse(0 {vdd} {refs[0]:.4g} 100p 100p {high:.4g} {period:.4g})
Vfb fbsrc 0 {pwl(points)}
{lock.buffer_pair("refsrc", "ref", "ref")}
{lock.buffer_pair("fbsrc", "fb", "fb")}
{bias_with_loads("q", used=("cp",))}
xpfd ref fb vdd up upb dn dnb pol lwin vdd 0 pfd
xcp up upb dn dnb 0 vc vint ib_cp_q vdd 0 cp
Vmc out vc 0
Vmi out vint 0
{lock.LOCK_INV}
* The tight truncation tolerance resolves the pulses' edges with a 100 ps step limit, as in the pump bench.
.option trtol=1
.save i(vmc) i(vmi) v(ref) v(fb)
.control
{SETUP}
tran 10p {stop:.5g} 0 100p
wrdata {name}.txt i(vmc) i(vmi) v(ref) v(fb)
.endc
.end
"""


def pulse_charges(data):
    """Charge (C) that the P and I pumps drive into their outputs over each case's cycle."""
    data = case_insensitive(data)
    t = data["time"]
    _, _, cycles = charge_edges()
    charges = {}
    for tag, (start, stop) in cycles.items():
        inside = (t >= start) & (t <= stop)
        if t[-1] < stop or np.count_nonzero(inside) < 20:
            raise SimulationError(f"the pulse charge run ends before the cycle of {tag}")
        for node, pump in (("c", "p"), ("i", "i")):
            current = data.get(f"i(vm{node})")
            if current is None:
                raise SimulationError(f"no current i(vm{node}) in the pulse charge run")
            # an ammeter from the output source reads minus what the pump drives into its pin
            charges[(pump, tag)] = -float(np.trapezoid(current[inside], t[inside]))
    return charges


def pulse_fit(charges, currents):
    """Shares of the steady current that each pump side delivers in pulses, early and late.

    currents maps (pump, side) to the steady current at CHARGE_VC. The early share is the charge of a
    pulse CHARGE_EARLY_NS longer than the aligned case's over the steady current's; the late share
    that of the widest pulse beyond it. The share of the shortest pulse is returned as a check."""
    found = {}
    for pump in "pi":
        for side, sign in (("up", 1), ("dn", -1)):
            points = dict((abs(lag_ns), sign * (charges[(pump, tag)] - charges[(pump, "zero")]))
                          for tag, lag_ns in CHARGE_CASES.items() if lag_ns * sign > 0)
            if CHARGE_EARLY_NS not in points or len(points) != 3:
                raise SimulationError(f"{pump} pump {side}: pulse widths {sorted(points)} ns, three with "
                                      f"{CHARGE_EARLY_NS} ns among them needed")
            if min(points.values()) <= 0:
                raise SimulationError(f"{pump} pump {side}: a pulse delivered no charge")
            current = currents[(pump, side)]
            shortest, widest = min(points), max(points)
            early = points[CHARGE_EARLY_NS] / (current * CHARGE_EARLY_NS * 1e-9)
            late = (points[widest] - points[CHARGE_EARLY_NS]) / (current * (widest - CHARGE_EARLY_NS) * 1e-9)
            found[(pump, side)] = (early, late, points[shortest] / (current * shortest * 1e-9))
    return found


def pulse_params(fit):
    """Model parameters from pulse_fit: the early and late shares of each pump side."""
    params = {}
    for (pump, side), (early, late, _) in fit.items():
        for name, share in (("pulse", early), ("pulse_late", late)):
            if not 0.3 < share < 1.5:
                raise SimulationError(f"{pump} pump {side}: pulses deliver {share:.2f} of the steady current")
            params[f"{pump}_{name}_{side}"] = share
    params["pulse_early_s"] = CHARGE_EARLY_NS * 1e-9
    return params


def window_deck(env, name):
    """The PFD with an offset that walks out from WINDOW_START_NS, fb lagging in one case and leading in
    the other; lwin is read just before each reference edge."""
    vdd = env["vdd"]
    period_ns = 1e9 / lock.F_REF
    step_ns = WINDOW_STEP_PS * 1e-3
    base = 10.0
    stop = base + period_ns * (WINDOW_CYCLES + 1) + 2.0
    cases = {"lag": (base, base + WINDOW_START_NS, period_ns + step_ns),
             "lead": (base + WINDOW_START_NS, base, period_ns - step_ns)}
    lines = [f"CLODRA model bench: PFD lock window {name}", includes(env), f"Vdd vdd 0 {vdd}",
             f"Vsw vsw 0 {0.47 * vdd:.4f}"]
    for tag, (ref_ns, fb_ns, fb_period_ns) in cases.items():
        for clock, at, length in (("ref", ref_ns, period_ns), ("fb", fb_ns, fb_period_ns)):
            lines += [f"V{clock}{tag} {clock}src_{tag} 0 pulse(0 {vdd} {at:.4f}n 100p 100p "
                      f"{length / 2 - 0.1:.4f}n {length:.4f}n)",
                      lock.buffer_pair(f"{clock}src_{tag}", f"{clock}_{tag}", f"{clock}{tag}")]
        lines += [f"xpfd_{tag} ref_{tag} fb_{tag} vdd up_{tag} upb_{tag} dn_{tag} dnb_{tag} pol_{tag} lwin_{tag} "
                  "vdd 0 pfd",
                  f"XPU_{tag} vsw up_{tag} vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
                  f"XPUB_{tag} vsw upb_{tag} vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
                  f"XND_{tag} vsw dn_{tag} vsw 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38",
                  f"XNDB_{tag} vsw dnb_{tag} vsw 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38",
                  f"Xlw_{tag} lwin_{tag} lwinx_{tag} vdd 0 lock_inv"]
    vectors = [f"v({n}_{tag})" for tag in cases for n in ("ref", "fb", "lwin")]
    lines += [lock.LOCK_INV, f".save {' '.join(vectors)}", ".control", SETUP, "option method=trap",
              f"tran 20p {stop:.3f}n 0 {WINDOW_MAX_STEP_PS:g}p", f"wrdata {name}.txt {' '.join(vectors)}", ".endc",
              ".end", ""]
    return "\n".join(lines)


def window_edge(t, ref, fb, lwin, vdd):
    """Offset (s) midway between the last cycle with lwin low and the first of those with it high.

    Each reference cycle's offset is that of its nearest fb edge; lwin is read 0.5 ns before the
    next reference edge, where the logic samples it."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    if len(ref_edges) < 4 or len(fb_edges) < 4:
        raise SimulationError("too few clock edges in the window walk")
    offsets, flags = [], []
    for k in range(1, len(ref_edges) - 1):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[k]))]
        offsets.append(abs(ref_edges[k] - nearest))
        flags.append(bool(np.interp(ref_edges[k + 1] - 0.5e-9, t, lwin) > vdd / 2))
    if flags[0] or not flags[-1]:
        raise SimulationError("the window walk does not cross the lock window")
    first = flags.index(True)
    if not all(flags[first:]):
        raise SimulationError("lwin toggles inside the window walk")
    return 0.5 * (offsets[first - 1] + offsets[first])


def read_window(folder, name, vdd):
    data = case_insensitive(spice.table(Path(folder) / f"{name}.txt"))
    return {side: window_edge(data["time"], data[f"v(ref_{side})"], data[f"v(fb_{side})"],
                              data[f"v(lwin_{side})"], vdd) for side in ("lead", "lag")}


def preset_deck(env, name):
    vdd = env["vdd"]
    span = PRESET_NS * 1e-9
    drives = []
    for index, level in enumerate(PRESET_ORDER):
        on, off = 1e-9 + index * span, (index + 1) * span
        drives.append(f"Vpre{level} pre{level}src 0 pwl(0 0 {on:.4g} 0 {on + 100e-12:.4g} {vdd} "
                      f"{off:.4g} {vdd} {off + 100e-12:.4g} 0)")
        drives.append(lock.buffer_pair(f"pre{level}src", f"pre_{level}", f"pre{level}buf"))
    stop = len(PRESET_ORDER) * span
    return f"""CLODRA model bench: presets {name}
{includes(env)}
Vdd vdd 0 {vdd}
{bias_with_loads("f", used=("ota",))}
{chr(10).join(drives)}
* a second bias, enabled at 1 ns, for its start-up time
Vbias biassrc 0 pwl(0 0 1n 0 1.1n {vdd})
{lock.buffer_pair("biassrc", "bias_en", "biasbuf")}
{bias_with_loads("s", "bias_en")}
xfilt vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter
xota vint vbuf ib_ota_f vdd 0 ota
.ic v(vint)=0 v(vbuf)=0 v(vc)=0
{lock.LOCK_INV}
.save v(vint) v(vbuf) v(vc) i(Vmcp_s)
.control
{SETUP}
tran 0.2n {stop:.5g} 0 1n
wrdata {name}.txt v(vint) v(vbuf) v(vc) i(Vmcp_s)
.endc
.end
"""


def read_presets(folder, name):
    data = case_insensitive(spice.table(Path(folder) / f"{name}.txt"))
    t, vint = data["time"], data["v(vint)"]
    span = PRESET_NS * 1e-9
    levels, offsets = {}, []
    for index, level in enumerate(PRESET_ORDER):
        end = (index + 1) * span - 2e-9
        levels[level] = float(np.interp(end, t, vint))
        offsets.append(float(np.interp(end, t, data["v(vbuf)"]) - levels[level]))
    # settling time constant from the first preset, which starts from 0 V
    target = levels[PRESET_ORDER[0]]
    first = (t > 1e-9) & (t < span)
    reached = t[first][vint[first] >= 0.9 * target]
    if not len(reached) or target <= 0:
        raise SimulationError("vint did not reach 90% of the first preset level")
    tau = (reached[0] - 1.1e-9) / math.log(10)
    return levels, tau, float(np.mean(offsets)), bias_delay(t, np.abs(data["i(vmcp_s)"]), 1e-9)


# CONTROL LAG

def kick_wave(t, t_kick, v0, amplitude=KICK_V, rise=KICK_RISE_NS * 1e-9, decay=KICK_DECAY_NS * 1e-9):
    """vc of the kick: a linear rise over rise, then an exponential decay back to v0."""
    x = np.asarray(t, float) - t_kick
    up = np.clip(x / rise, 0.0, 1.0)
    return v0 + amplitude * np.where(x <= rise, up, np.exp(-(x - rise) / decay))


def lag_deck(env, name):
    vdd = env["vdd"]
    v0 = LAG_VC * vdd
    t_kick = LAG_STEP_NS * 1e-9
    times = np.r_[0.0, t_kick, t_kick + KICK_RISE_NS * 1e-9 + np.arange(0, LAG_STOP_NS - LAG_STEP_NS, 0.5) * 1e-9]
    bits = "\n".join(f"Vband{k} band{k} 0 {vdd * (LAG_BAND >> k & 1)}" for k in range(4))
    return ring_deck(env, f"vc kick on the ring {name}", pwl(zip(times, kick_wave(times, t_kick, v0))), bits,
                     f"tran {LAG_STEP_PS}p {LAG_STOP_NS * 1e-9:.6g} 0 {LAG_STEP_PS}p", name)


def lagged(t, u, tau):
    """u (sampled at the even times t) through a first-order lag, exact for u linear between samples."""
    dt = t[1] - t[0]
    a = math.exp(-dt / tau)
    b = [1 - tau / dt * (1 - a), tau / dt * (1 - a) - a]
    out, _ = lfilter(b, [1, -a], u, zi=lfilter_zi(b, [1, -a]) * u[0])
    return out


def kick_cycles(t, t_kick, v0, f0, k1, k2, tau, delay):
    """Ring cycles since t[0] when f = f0 + k1 x + k2 x^2 of x = vf - v0, vf being the kick through the lag."""
    x = lagged(t, kick_wave(t - delay, t_kick, v0), tau) - v0
    f = f0 + k1 * x + k2 * x * x
    return np.r_[0.0, np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))]


def fit_lag(edges, t_kick, v0, grid_s=10e-12):
    """Frequency, gain, time constant and delay of the ring's answer to the kick, fitted to the edge times.

    The edge count is the ring phase, so the fit takes each cycle's average frequency exactly."""
    edges = np.asarray(edges, float)
    before, after = edges[edges < t_kick], edges[edges > t_kick]
    if len(before) < 5 or len(after) < 10:
        raise SimulationError(f"{len(before)} edges before and {len(after)} after the vc kick, 5 and 10 needed")
    t = np.arange(edges[0], edges[-1] + grid_s, grid_s)
    count = np.arange(len(edges), dtype=float)
    f0 = (len(before) - 1) / (before[-1] - before[0])
    peak = 1 / np.min(np.diff(after[:20]))
    k1 = (peak - f0) / KICK_V
    scale = np.array([1.0, f0, abs(k1) or f0, abs(k1) or f0, 1e-9, 1e-9])

    def residual(x):
        phase, f, gain, curve, tau, delay = x * scale
        cycles = kick_cycles(t, t_kick, v0, f, gain, curve, tau, delay)
        return np.interp(edges, t, cycles) + phase - count

    start = np.array([0.0, f0, k1, 0.0, 3e-9, 0.5e-9]) / scale
    lower = [-np.inf, 0.0, -np.inf, -np.inf, 0.05, 0.0]
    upper = [np.inf, np.inf, np.inf, np.inf, 30.0, 10.0]
    fit = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not fit.success:
        raise SimulationError(f"vc kick fit failed: {fit.message}")
    phase, f, gain, curve, tau, delay = fit.x * scale
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    return {"f0_hz": f, "gain_hz_v": gain, "curve_hz_v2": curve, "tau_s": tau, "delay_s": delay, "rms_cycles": rms}


def read_lag(folder, name, vdd):
    data = case_insensitive(spice.table(Path(folder) / f"{name}.txt"))
    edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    edges = edges[edges >= LAG_FIT_NS * 1e-9]
    fit = fit_lag(edges, LAG_STEP_NS * 1e-9, LAG_VC * vdd)
    if fit["gain_hz_v"] <= 0:
        raise SimulationError("the ring slowed down on a rising vc kick")
    return fit


# WHOLE MEASUREMENT

def run_decks(decks, folder, pool):
    """Submit (name, deck) pairs to the pool, each run on its own, so that CPU is counted per run."""
    return {name: pool.submit(lambda n=name, d=deck: spice.run_many([(n, d)], folder, 1)[n]) for name, deck in decks}


def measure_blocks(folder=None, env=None, jobs=PROCESSES, pairs=bandplan.PAIRS_MHZ, others=True, window=True):
    """Measure every block at the corner once; returns the model's parameter dict and CPU seconds by deck.

    Every band is run at its top for the search, and whole curves only for the bands that the search
    takes for pairs, with those that it may take instead where others is set (see curve_bands). The lock
    window is left out where window is not set."""
    env = env or corner()
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    vdd = env["vdd"]
    guard = bandplan.drift_guard()
    codes_ports = ramp_bits(env["netlist"])
    ramp_text, codes = ramp_deck(env, "mp_ramp", codes_ports)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = run_decks([("mp_tops", band_deck(env, list(BANDS), (TOP,), "mp_tops"))], folder, pool)
        rest = run_decks([
            ("mp_lag", lag_deck(env, "mp_lag")),
            ("mp_charge", charge_deck(env, "mp_charge")),
            *([("mp_window", window_deck(env, "mp_window"))] if window else []),
            ("mp_pfd", pfd_deck(env, "mp_pfd")),
            ("mp_ramp", ramp_text),
            ("mp_pumps", pump_deck(env, "mp_pumps")),
            ("mp_presets", preset_deck(env, "mp_presets")),
        ], folder, pool)
        try:
            first["mp_tops"].result()
            top_table, data_tops = read_bands(folder, "mp_tops", list(BANDS), (TOP,), vdd)
            tops = {band: top_table[(band, TOP)] * 1e-6 for band in BANDS}
            chosen = curve_bands(tops, guard, pairs, others)
            if not chosen:
                raise SimulationError("no band reaches any pair, so no band curve was run")
            halves = [chosen[0::2], chosen[1::2]] if len(chosen) > 2 else [chosen]
            curve_runs = run_decks([(f"mp_bands_{k}", band_deck(env, half, BAND_POINTS[:-1], f"mp_bands_{k}"))
                                    for k, half in enumerate(halves)], folder, pool)
            runs = {name: job.result() for name, job in {**first, **rest, **curve_runs}.items()}
        except BaseException:
            for job in [*rest.values()]:
                job.cancel()
            raise
    cpu = {name: run.cpu_s for name, run in runs.items()}
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_params_s = {sum(cpu.values()):.1f}")

    # bands and start
    curves = {}
    for k, half in enumerate(halves):
        table, _ = read_bands(folder, f"mp_bands_{k}", half, BAND_POINTS[:-1], vdd)
        for band in half:
            curves[band] = [table[(band, f)] * 1e-6 for f in BAND_POINTS[:-1]] + [tops[band]]
    for band, curve in curves.items():
        if np.any(np.diff(curve) <= 0):
            raise SimulationError(f"band {band} does not rise with vc: {', '.join(f'{f:.1f}' for f in curve)} MHz")
    ring_start = ring_delay(data_tops, vdd)

    # pumps
    pumps = read_pumps(runs["mp_pumps"].log)
    lo_scale = float(np.mean([pumps[f"{k}_{s}lo"][2] / pumps[f"{k}_{s}"][2] for k in "pi" for s in ("up", "dn")]))

    # ramp pump, OTA
    log = runs["mp_ramp"].log
    up, dn = read_ramp(log, codes)
    ramp = ramp_fields(codes, up, dn, len(codes_ports))
    offset_op = echoed(log, "ota_offset")[()]
    elements = {key: echoed(log, key)[()] for key in ("r1_ohm", "c1_f", "c2_f")}
    ota_bw = parse_value(log, "f_ota")

    lag = read_lag(folder, "mp_lag", vdd)

    # PFD reset pulse and lock window, and the charge of short pulses
    reset = read_pfd(folder, "mp_pfd", vdd)
    edges = read_window(folder, "mp_window", vdd) if window else {"lead": None, "lag": None}
    at = VC_POINTS.index(CHARGE_VC)
    steady = {(pump, side): float(pumps[f"{pump}_{side}"][at]) for pump in "pi" for side in ("up", "dn")}
    fit = pulse_fit(pulse_charges(spice.table(folder / "mp_charge.txt")), steady)
    levels, tau, offset, bias_start = read_presets(folder, "mp_presets")

    params = {
        "source": f"measured: bench at corner {env['name']} (extracted ring, schematic of the rest)",
        "corner": env["name"],
        "vdd": vdd, "temp_c": env["temp_c"], "f_ref_hz": lock.F_REF,
        **elements,
        "pump_v": (np.array(VC_POINTS) * vdd).tolist(),
        "p_up_a": pumps["p_up"].tolist(), "p_dn_a": pumps["p_dn"].tolist(),
        "i_up_a": pumps["i_up"].tolist(), "i_dn_a": pumps["i_dn"].tolist(),
        "bw_lo_scale": lo_scale,
        "reset_s": reset, "lwin_s": min(edges.values()) if window else None,
        "lwin_lead_s": edges["lead"], "lwin_lag_s": edges["lag"],
        **pulse_params(fit),
        "pulse_short_share": {f"{pump}_{side}": short for (pump, side), (_, _, short) in fit.items()},
        "ota_offset_v": offset, "ota_offset_op_v": offset_op, "ota_gbw_hz": ota_bw,
        "band_vc": (np.array(BAND_POINTS) * vdd).tolist(), "band_mhz": complete_curves(tops, curves),
        "band_full": sorted(curves), "band_tops_mhz": [tops[band] for band in BANDS],
        "preset_v": levels, "preset_tau_s": tau,
        "bias_delay_s": bias_start, "ring_delay_s": ring_start,
        "drift_guard": guard,
        "vco_tau_s": lag["tau_s"], "vco_delay_s": lag["delay_s"],
        "vco_kick_gain_mhz_v": lag["gain_hz_v"] / 1e6, "vco_fit_rms_cycles": lag["rms_cycles"],
        "ramp_code_bits": len(codes_ports),
        "notes": ("bands outside band_full are measured at their top only and take the shape of the nearest "
                  "measured band; no drift is measured, so the model holds at this corner's temperature only; "
                  "drift_guard is the logic's G_PERMILLE"),
        **ramp,
    }
    loop.check_params(params)
    return params, cpu


def step_overshoot(params, point, lag_s=1.5e-9, cycles=80):
    """First phase error and its lowest value after a start with fb lagging, as in the lock bench."""
    model = loop.Loop(params)
    model.start_locked(point["band"], point["n"], lag_s=lag_s)
    drive = loop.Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=point["band"], n=point["n"])
    errors = [model.step(drive).phase_error_s for _ in range(cycles)]
    return errors[0], min(errors)


def summary(params):
    """Figures of the parameters and the loop at 800 MHz, as name = value lines."""
    point = loop.operating_point(params)
    lines = [f"band_800 = {point['band']}",
             f"vc_800_v = {point['vc']:.4f}",
             f"kvco_800_mhz_v = {point['kvco'] / 1e6:.1f}",
             f"ip_ua = {point['i_p'] * 1e6:.2f}",
             f"ii_ua = {point['i_i'] * 1e6:.3f}",
             f"ip_steady_ua = {loop.pump_current(params, 'p_up_a', point['vc']) * 1e6:.2f}",
             f"scale_lo = {params['bw_lo_scale']:.4f}"]
    for pump in ("p", "i"):
        up, dn = np.asarray(params[f"{pump}_up_a"]), np.asarray(params[f"{pump}_dn_a"])
        inside = slice(1, 4)
        mismatch = 200 * (up[inside] - dn[inside]) / (up[inside] + dn[inside])
        lines.append(f"{pump}_mismatch_pct = {mismatch[np.argmax(np.abs(mismatch))]:+.3f}")
    bits = np.asarray(params["ramp_bits_up_a"])
    lines += [f"reset_ps = {params['reset_s'] * 1e12:.1f}",
              f"ramp_lsb_up_na = {(params['ramp_full_up_a'] - params['ramp_zero_up_a']) / (2 ** len(bits) - 1) * 1e9:.2f}",
              f"ramp_lsb_dn_na = {(params['ramp_full_dn_a'] - params['ramp_zero_dn_a']) / (2 ** len(bits) - 1) * 1e9:.2f}",
              f"ramp_msb_error_lsb = {(bits[-1] - bits[:-1].sum() - bits[0]) / bits[0]:+.3f}",
              f"ota_offset_mv = {params['ota_offset_v'] * 1e3:.2f}",
              f"ota_bandwidth_mhz = {params['ota_gbw_hz'] / 1e6:.1f}",
              f"preset_lo_v = {params['preset_v']['lo']:.4f}",
              f"preset_mid_v = {params['preset_v']['mid']:.4f}",
              f"preset_hi_v = {params['preset_v']['hi']:.4f}",
              f"preset_tau_ns = {params['preset_tau_s'] * 1e9:.2f}",
              f"bias_delay_ns = {params['bias_delay_s'] * 1e9:.1f}",
              f"ring_delay_ns = {params['ring_delay_s'] * 1e9:.2f}",
              f"vco_tau_ns = {params['vco_tau_s'] * 1e9:.2f}",
              f"vco_delay_ns = {params['vco_delay_s'] * 1e9:.2f}",
              f"lwin_lead_ns = {params['lwin_lead_s'] * 1e9:.3f}",
              f"lwin_lag_ns = {params['lwin_lag_s'] * 1e9:.3f}"]
    lines += [f"{key} = {params[key]:.4f}" for key in loop.PULSE_SCALES + loop.LATE_SCALES]
    lines += [f"{key}_short_share = {value:.4f}" for key, value in params.get("pulse_short_share", {}).items()]
    lines.append(f"# whole band curves: {' '.join(map(str, params['band_full']))}, the others at their top only")
    first, low = step_overshoot(params, point)
    lines += [f"step_start_ps = {first * 1e12:.1f}", f"step_overshoot_pct = {100 * max(-low, 0) / first:.1f}"]
    for mode, prefix in (("normal", ""), ("ramp", "ramp_")):
        crossover, margin = loop.margins(params, mode)
        lines += [f"{prefix}bandwidth_mhz = {crossover / 1e6:.3f}", f"{prefix}phase_margin_deg = {margin:.2f}"]
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: model_params.py OUT.json")
    out = Path(sys.argv[1]).resolve()
    try:
        params, cpu = measure_blocks()
        loop.save_params(params, out)
        lines = summary(params)
    except (SimulationError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
    print("# model parameters from block runs (extracted ring, schematic of the rest)")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
