#!/usr/bin/env python3
"""Closed-loop lock runs of CLODRA at 800 MHz, one corner."""

import argparse
import os
import re
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bandplan, measure, spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
TOP = ROOT / "circuits" / "clodra_analog.spice"
LEAVES = ["bias", "pfd", "cp", "cp_ramp", "filter", "ota", "vco_ctrl", "ring", "ring_buf", "div", "outbuf"]
SETTLE_TRANSISTORS = ["bias", "pfd", "cp", "cp_ramp", "filter", "ota"]

F_REF = 50e6
N_DIV = 16
F_TARGET = N_DIV * F_REF
PAIR_MHZ = (750, 800)
BANDS = range(16)
VC_LO, VC_MID, VC_HI = bandplan.BOTTOM_FRACTION, 0.47, bandplan.TOP_FRACTION
TUNE_STOP = 60e-9
TUNE_FROM = 40e-9        # at ss the bottom of a slow band is still rising 35 ns after the ring starts

# RUN PLAN
# A run on transistors from a 1.5 ns error to lock takes 45 to 65 CPU minutes under load, so two runs
# serve in its place: a settling run with the oscillator and divider behavioural, fitted at this corner,
# and ten reference cycles on transistors alone, started at the settled lock point.
T_CLOSE = 70e-9          # settling run: bias settles within 50 ns at every corner
RING_ON = 1e-9           # ring_en rises here, after an operating point with the ring off
BANK_OPEN = 0.5e-9       # unused bank switches open here, before the ring starts
PROBE_FROM = 32e-9       # the whole deck's ring is within 0.1% of its final frequency by then
PROBE_STOP = 50e-9
HOLD_STOP = 32e-9        # the hold run closes the loop one fb period after its first fb edge after this
CLOCK_WINDOW = 12e-9     # eight clk_out periods before that fb edge give the fb period
REF_DELAY = 1e-9         # first reference source edge
START_ERROR = 1.5e-9     # fb lag at the first reference edge of the settling run
SETTLE_CYCLES = 80
HOLD_CYCLES = 10
HOLD_STEP = 300e-12      # fb lag beyond the static offset at the start of the hold run
FB_EDGE_GAIN = 100       # tanh gain of the behavioural fb edge, about 70 ps 10-90%
PRESET_TOLERANCE = 0.01  # V, vint at the start of the probe against its preset

# The band bank leaves a node between each switched-off capacitor and its switch held only by leakage,
# where the operating point at ff met a singular matrix (rp3). A 1 TOhm shunt on every node gives such
# nodes a DC path.
CONTROL_SETUP = """set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option klu
option rshunt=1e12"""


# NETLIST

def netlist_text(netlist_path, behavioural):
    """The corner's cells, with the behavioural stand-ins swapped in where asked."""
    text = Path(netlist_path).read_text() if netlist_path else ""
    for name in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    chosen = []
    blocks = BEHAVIOURAL.read_text()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\w+)\s.*?^\.ends\b[^\n]*\n?", blocks):
        if match.group(1) in behavioural:
            chosen.append(match.group(0))
    missing = [n for n in LEAVES if n not in behavioural
               and not re.search(rf"(?im)^\.subckt\s+{n}\s", text)]
    if missing:
        raise SimulationError(f"no schematic for {', '.join(missing)}")
    return text + "\n" + "\n".join(chosen)


def extracted_cells(text):
    """Cells whose netlist is a layout extraction, from the comment that signoff writes above each."""
    return sorted(set(re.findall(r"(?im)^\*\s*(\w+),\s*extracted\b", text)))


def held(blocks, extracted, behavioural):
    """How a run holds its blocks, for its labels."""
    groups = [("extracted", [b for b in blocks if b in extracted and b not in behavioural]),
              ("behavioural", [b for b in blocks if b in behavioural])]
    parts = [f"{', '.join(names)} {state}" for state, names in groups if names]
    if sum(len(names) for _, names in groups) < len(blocks):
        parts.append("the rest schematic" if parts else "schematic")
    return ", ".join(parts)


def run_labels(extracted, behavioural):
    """What the settling and hold runs held."""
    settle = held(SETTLE_TRANSISTORS, extracted, behavioural)
    return (f"{', '.join(SETTLE_TRANSISTORS)}: {settle}; oscillator and divider behavioural",
            held(LEAVES, extracted, behavioural))


def modulus_sources(modulus, vdd):
    bits = [(modulus >> k) & 1 for k in (4, 3, 2, 1, 0)]
    return "\n".join(f"Vn{4 - i} n{4 - i} 0 {vdd * b}" for i, b in enumerate(bits))


def band_sources(band, vdd):
    """Band bits. Every bank switch starts on and the unused ones open before the ring starts.

    A switched-off capacitor leaves a node held only by leakage, and the transient operating point
    left it at levels that moved the frequency at one vint by 0.9% from deck to deck (tt).
    """
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    return "\n".join(f"Vband{3 - i} band{3 - i} 0 {vdd}" if b else
                     f"Vband{3 - i} band{3 - i} 0 pwl(0 {vdd} {BANK_OPEN} {vdd} {BANK_OPEN + 0.1e-9} 0)"
                     for i, b in enumerate(bits))


def code_sources(band, vdd, modulus=None):
    """Band, modulus and the idle codes; modulus may be source lines of its own."""
    lines = [band_sources(band, vdd)]
    lines.append(modulus if isinstance(modulus, str) else modulus_sources(modulus or N_DIV, vdd))
    lines += [f"Vcode{k} code{k} 0 0" for k in range(8)]
    lines += ["Vbwlo bw_lo 0 0", "Vprelo pre_lo 0 0", "Vpremid pre_mid 0 0", "Vprehi pre_hi 0 0",
              "Vrup rup 0 0", "Vrdn rdn 0 0"]
    return "\n".join(lines)


# TUNING AT THIS CORNER

def ring_enable(name, node, vdd):
    """Off through the operating point, on at RING_ON."""
    return f"{name} {node} 0 pwl(0 0 {RING_ON} 0 {RING_ON + 100e-12} {vdd})"


def tuning(header, cells, vdd, workdir, band, frac, name):
    """Ring frequency (MHz) of one band at one control fraction, through the real bias and buffer."""
    bands = band_sources(band, vdd)
    deck = f"""CLODRA lock bench: ring tuning at this corner
.include {header}
{cells}
Vdd vdd 0 {vdd}
Vbias bias_en 0 {vdd}
{ring_enable('Ven', 'en', vdd)}
Vvc vc 0 {frac * vdd}
{bands}
xbias bias_en ib_cp ib_ota ib_ramp ib_vco vdd 0 bias
xctrl vc en ib_vco vring vdd 0 vco_ctrl
xring vring en band3 band2 band1 band0 rp3 rp2 rp1 rp0 rn3 rn2 rn1 rn0 0 ring
xrbuf rp3 rn3 clk clkb vdd 0 ring_buf
* divider and output buffer inputs, wire estimate included
Cload_clk clk 0 20f
.save v(clk)
.control
{CONTROL_SETUP}
tran 10p {TUNE_STOP} 0 20p
wrdata {name}.txt v(clk)
.endc
.end
"""
    cpu = spice.run(deck, workdir, name).cpu_s
    data = spice.table(Path(workdir) / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > TUNE_FROM]
    if len(edges) < 5:
        raise SimulationError(f"band {band} at {frac} vdd did not oscillate")
    return 1e-6 * measure.mean_frequency(edges), cpu


class Tuner:
    """Tuning points run one at a time, when first asked for, in the order asked."""

    def __init__(self, run):
        self.run = run
        self.points = {}
        self.cpu = 0.0

    def __call__(self, band, frac):
        if (band, frac) not in self.points:
            mhz, cpu = self.run(band, frac)
            self.points[(band, frac)] = mhz
            self.cpu += cpu
        return self.points[(band, frac)]

    def curve(self, frac):
        return TunedCurve(self, frac)


class TunedCurve(Mapping):
    """Every band's frequency at one control fraction, each tuned only when the search reads it."""

    def __init__(self, tuner, frac):
        self.tuner, self.frac = tuner, frac

    def __getitem__(self, band):
        if band not in BANDS:
            raise KeyError(band)
        return self.tuner(band, self.frac)

    def __iter__(self):
        return iter(BANDS)

    def __len__(self):
        return len(BANDS)


def search_band(tuner, guard):
    """The band that the search takes for 750/800 MHz at the worst tap phase, with its bottom check."""
    result = bandplan.search(tuner.curve(bandplan.TOP_FRACTION), PAIR_MHZ, guard,
                             bottoms=tuner.curve(bandplan.BOTTOM_FRACTION))
    if not result.found:
        raise SimulationError(f"the search ends in no_band ({result.reason}); counts {result.counts}")
    return result


def tuning_fit(freqs, vdd):
    """Quadratic through the band's three measured points, MHz against volts, highest power first."""
    volts = np.array([VC_LO, VC_MID, VC_HI]) * vdd
    return np.polyfit(volts, np.array(freqs, float), 2)


def control_for_target(freqs, vdd):
    """Control voltage for the target, by a quadratic through the three measured points."""
    volts = np.array([VC_LO, VC_MID, VC_HI]) * vdd
    fit = tuning_fit(freqs, vdd) - np.array([0, 0, F_TARGET / 1e6])
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and volts[0] - 0.2 <= r.real <= volts[-1] + 0.2]
    if not roots:
        raise SimulationError("the chosen band cannot reach the target")
    return min(roots, key=lambda r: abs(r - volts[1]))


# DECKS

def reference_source(vdd, delay):
    return f"Vref refsrc 0 pulse(0 {vdd} {delay} 100p 100p {0.5 / F_REF - 100e-12} {1 / F_REF})"


def buffer_pair(source, node, name):
    """A clock through 1 kOhm and two kit inverters, as a real driver would deliver it."""
    return (f"R{name} {source} {name}in 1k\n"
            f"x{name}1 {name}in {name}b vdd 0 lock_inv\n"
            f"x{name}2 {name}b {node} vdd 0 lock_inv")


LOCK_INV = """.subckt lock_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lock_inv"""


def pfd_enable(vdd, t_close):
    if t_close is None:
        return "Vpfd pfd_en 0 0"
    return f"Vpfd pfd_en 0 pulse(0 {vdd} {t_close} 200p 200p 1 2)"


def supplies(vdd, band, t_close, modulus=None):
    """Supply, reference, bias enable, PFD enable and the digital codes."""
    return f"""Vdd vdd 0 {vdd}
{reference_source(vdd, REF_DELAY)}
{buffer_pair("refsrc", "ref", "ref")}
Vbias bias_en 0 {vdd}
{pfd_enable(vdd, t_close)}
{code_sources(band, vdd, modulus)}"""


# The transient operating point of the whole deck fails now and then on a small change of a preset
# or a switch (timestep too small at one corner, fine at the next), so a failed one is solved again,
# first straight from the transient operating point with no gmin or source stepping before it, then
# with Newton tried first. Newton first crawled for over ten CPU minutes in the agreement bench at ff,
# where the straight attempt took about a minute.
OPERATING_POINTS = ["optran 1 0 0 100n 10u 0", "optran 1 1 1 100n 10u 0", "optran 0 0 0 100n 10u 0"]


def run_whole(deck, workdir, name):
    """Run a deck from transistor_deck; CPU seconds of every attempt, and its operating point's figures."""
    before = os.times()
    for attempt, line in enumerate(OPERATING_POINTS):
        try:
            spice.run(deck.replace(OPERATING_POINTS[0], line), workdir, name)
            break
        except SimulationError:
            log = Path(workdir) / f"{name}.log"
            if attempt + 1 == len(OPERATING_POINTS) or "Transient op failed" not in log.read_text():
                raise
            log.rename(log.with_suffix(f".op{attempt}.log"))
            print(f"# {name}: transient operating point failed, solved again with {OPERATING_POINTS[attempt + 1]}")
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return cpu, operating_point(workdir, name)


# OPERATING POINT CHECK
# The operating point of the whole deck, with the ring off, once settled with the current source's
# resistor string tens of volts outside the rails and 9 mA through it. The first time point of every
# run that solves it is kept, and the current source's nodes there are checked against the rails.
OP_DATA = "op_nodes.txt"


def subckt_nodes(text, name):
    """Ports and inner nodes of one subcircuit of a netlist."""
    ports, inner, inside = [], set(), False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].upper() in "XM":
            positional = [word for word in words[1:] if "=" not in word]
            inner.update(positional[:-1])
        elif inside and words[0][0].upper() in "CR":
            inner.update(words[1:3])
    if not ports:
        raise SimulationError(f"no subcircuit {name} in the deck's cells")
    return ports, sorted(inner - set(ports))


def current_source_probes(cells):
    """Vectors of vring and the current source's inner nodes in the whole deck."""
    _, inner = subckt_nodes(cells, "vco_ctrl")
    return ["v(xpll.vring)"] + [f"v(xpll.xctrl.{node})" for node in inner]


def operating_point(workdir, name):
    """Supply current (mA) and the worst excursion (mV) of a current source node beyond a rail.

    The first row of the run's probe file is the operating point.
    """
    path = Path(workdir) / OP_DATA
    kept = path.with_name(f"{name}_op.txt")
    path.replace(kept)
    data = {key.lower(): vector for key, vector in spice.table(kept).items()}
    vdd = float(os.environ["SIGNOFF_VDD"])
    probes = [key for key in data if key.startswith("v(")]
    excursion = {probe: max(data[probe][0] - vdd, -data[probe][0]) for probe in probes}
    worst = max(excursion, key=excursion.get)
    return {"supply_ma": 1e3 * abs(data["i(vdd)"][0]), "rail_mv": 1e3 * excursion[worst], "node": worst}


def print_operating_points(points):
    """Figures of the operating points of the whole-deck runs, worst over the runs."""
    for name, point in points.items():
        print(f"# {name} operating point: {point['supply_ma']:.3f} mA, worst node {point['node']} "
              f"{point['rail_mv']:.1f} mV beyond a rail")
    print(f"op_supply_ma = {max(point['supply_ma'] for point in points.values()):.3f}")
    # a node at a rail can read -0.0
    print(f"op_rail_mv = {round(max(point['rail_mv'] for point in points.values()), 1) + 0.0:.1f}")


def transistor_deck(header, cells, vdd, band, start, t_close, control, modulus=None):
    """Every block as in the analog top; start gives vint (and vbuf, which the OTA sets from vint).

    t_close None keeps the loop open.
    """
    vint = start[0]
    probes = current_source_probes(cells)
    return f"""CLODRA lock bench: every block at 800 MHz
.include {header}
.include {TOP}
{cells}
{supplies(vdd, band, t_close, modulus)}
* RING START
* The operating point is solved with the ring off. With the ring on it sits at its balanced point, and
* where Newton failed there, the transient operating point ran the ring for 10 us (minutes of CPU).
{ring_enable('Vring', 'ring_en', vdd)}
Vout out_en 0 pwl(0 0 {RING_ON} 0 {RING_ON + 1e-9} {vdd})
xpll ref pfd_en bw_lo pre_lo pre_mid pre_hi rup rdn code7 code6 code5 code4 code3 code2 code1 code0
+ band3 band2 band1 band0 n4 n3 n2 n1 n0 bias_en ring_en out_en clk_out fb tap pol lwin vdd 0 clodra_analog
* tile clock load
Cload clk_out 0 0.5p
* PRESET HOLD
* A switch holds vint at its preset through the operating point and opens at 0.5 ns, the OTA sets vbuf
* and vc follows through the filter. An .ic on these nodes, or a second switch that forced vbuf against
* the OTA, made gmin and source stepping fail at ff.
Vpre_int pre_int 0 {vint}
Spre_int xpll.vint pre_int hold 0 preset_hold
Vhold hold 0 pwl(0 1 0.5n 1 0.6n 0)
* When ring_en rises, the V-I converter's input device turns on and takes its channel charge from vc,
* which fell 45 mV and came back through R1 and C2 over some 60 ns (tt). A second switch, open through
* the operating point, holds vc at the preset from just before ring_en until 3 ns after it.
Spre_vc xpll.vc pre_int hold_vc 0 preset_hold
Vhold_vc hold_vc 0 pwl(0 0 {RING_ON - 0.4e-9} 0 {RING_ON - 0.3e-9} 1 {RING_ON + 3e-9} 1 {RING_ON + 3.1e-9} 0)
* An off resistance of 1e15 made the transient operating point fail at tt in the agreement bench's deck
* with the vc switch open; 1e12 matches the shunt on every node.
.model preset_hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
{LOCK_INV}

.save v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vc) v(xpll.vint)
.save {" ".join(probes)}
.control
{CONTROL_SETUP}
* Gmin and source stepping fail on the whole deck at ff and cost about 20 s there, so a failed Newton
* goes straight to the transient operating point, which takes about 30 s with the ring off.
{OPERATING_POINTS[0]}
{control}
wrdata {OP_DATA} i(vdd) {" ".join(probes)}
.endc
.end
"""


def settle_deck(header, cells, vdd, band, vc0, curve_mhz, t_stop):
    """Bias, PFD, pumps, filter and OTA on transistors; oscillator and divider behavioural.

    The behavioural oscillator follows curve_mhz (MHz against vc, highest power first) and integrates
    its phase lead over the target in fb cycles. It is held at the target until the loop closes, so the
    first fb edge lies START_ERROR after its reference edge without a pre-run.
    """
    c2, c1, c0 = curve_mhz
    phase0 = -((REF_DELAY + START_ERROR) * F_REF % 1.0)
    return f"""CLODRA lock bench: settling run at 800 MHz
.include {header}
{cells}
{supplies(vdd, band, T_CLOSE)}
xbias bias_en ib_cp ib_ota ib_ramp ib_vco vdd 0 bias
xpfd ref fb pfd_en up upb dn dnb pol lwin vdd 0 pfd
xcp up upb dn dnb bw_lo vc vint ib_cp vdd 0 cp
xcpr rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint ib_ramp vdd 0 cp_ramp
xfilt vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter
xota vint vbuf ib_ota vdd 0 ota

* OSCILLATOR AND DIVIDER
Vgate gate 0 pwl(0 0 {T_CLOSE} 0 {T_CLOSE + 100e-12} 1)
Bphase 0 phase i = v(gate) * ({c2:.9g} * v(vc) * v(vc) + {c1:.9g} * v(vc) + {c0 - F_TARGET / 1e6:.9g}) * {1e6 / N_DIV:g}
Cphase phase 0 1
Rphase phase 0 1e12
Bfb fbsrc 0 v = {vdd / 2} * (1 + tanh({FB_EDGE_GAIN} * sin(6.283185307 * (time * {F_REF:g} + v(phase) + {phase0:.9f}))))
{buffer_pair("fbsrc", "fb", "fb")}
.ic v(vint)={vc0} v(vbuf)={vc0} v(vc)={vc0}
{LOCK_INV}

.save v(ref) v(fb) v(vc) v(vint) v(vbuf)
.control
{CONTROL_SETUP}
* Only the PFD's edges are fast here, and a tight truncation tolerance resolves them to about a
* picosecond with steps of up to 100 ps, at half the CPU time of a fixed 25 ps step.
option trtol=1
tran 10p {t_stop} 0 100p
wrdata settle.txt v(ref) v(fb) v(vc) v(vint) v(vbuf)
.endc
.end
"""


def hold_control(vdd, lag, t_stop, data="hold.txt", tmax="25p"):
    """Stop before closing, place the reference so that fb lags it by lag, and go on.

    The next fb edges are extrapolated at the reference period, since the ring was preset to lock.
    """
    period = 1 / F_REF
    t_stop_probe = T_CLOSE - 1e-9
    source_edge = REF_DELAY + period * np.floor((t_stop_probe - 2e-9 - REF_DELAY) / period)
    return f"""stop when time > {t_stop_probe}
tran 10p {t_stop} 0 {tmax}
meas tran fb_last when v(fb)={vdd / 2} rise=last
meas tran ref_last when v(ref)={vdd / 2} rise=last
let ref_lag = ref_last - {source_edge}
let fb_next = fb_last
while fb_next - {lag} < {T_CLOSE + 0.5e-9}
  let fb_next = fb_next + {period}
end
let delay = fb_next - {lag} - ref_lag
echo hold_placement $&fb_last $&ref_lag $&fb_next $&delay
alter @vref[pulse] = [ 0 {vdd} $&delay 100p 100p {0.5 * period - 100e-12} {period} ]
delete all
resume
wrdata {data} v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vc) v(xpll.vint)"""


def hold_run_control(vdd, lag, t_stop):
    """Stop at an fb edge, place the reference so that the next fb edge lags it by lag, and go on.

    The next fb edge is extrapolated by sixteen clk_out periods, measured over the eight before the stop.
    The PFD is enabled 1 ns before that reference edge, and the run ends ten reference cycles after it.
    """
    period = 1 / F_REF
    return f"""stop when time > {HOLD_STOP} when v(fb) < {0.2 * vdd}
tran 10p {t_stop} 0 25p
delete all
stop when v(fb) > {vdd / 2}
resume
meas tran fb_last when v(fb)={vdd / 2} rise=last
let t_from = fb_last - {CLOCK_WINDOW}
meas tran clk_first when v(clk_out)={vdd / 2} rise=1 td=$&t_from
meas tran clk_ninth when v(clk_out)={vdd / 2} rise=9 td=$&t_from
meas tran ref_second when v(ref)={vdd / 2} rise=2
let ref_lag = ref_second - {REF_DELAY + period}
let fb_next = fb_last + {N_DIV / 8:g} * (clk_ninth - clk_first)
let delay = fb_next - {lag} - ref_lag
let close = delay - 1n
let t_end = delay + {HOLD_CYCLES * period + 2e-9}
echo hold_placement $&fb_last $&ref_lag $&fb_next $&delay
alter @vref[pulse] = [ 0 {vdd} $&delay 100p 100p {0.5 * period - 100e-12} {period} ]
alter @vpfd[pulse] = [ 0 {vdd} $&close 200p 200p 1 2 ]
delete all
stop when time > $&t_end
resume
wrdata hold.txt v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vc) v(xpll.vint)"""


# FIGURES

def edges_of(data, node, vdd, after=0.0):
    edges = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    return edges[edges > after]


def probe_frequency(data, vdd, t_from, needed=20):
    """Open-loop frequency (MHz) of clk_out from t_from to the end of the run."""
    edges = edges_of(data, "v(clk_out)", vdd, t_from)
    if len(edges) < needed:
        raise SimulationError(f"{len(edges)} output edges in the open-loop probe, {needed} needed")
    return 1e-6 * measure.mean_frequency(edges)


def loop_figures(data, vdd, t_close):
    """Phase figures of a closed-loop run over its last ten reference cycles."""
    ref_edges = edges_of(data, "v(ref)", vdd, t_close)
    fb_edges = edges_of(data, "v(fb)", vdd, t_close - 5e-9)
    if len(ref_edges) < 11:
        raise SimulationError(f"{len(ref_edges)} reference edges after the loop closed, 11 needed")
    offsets = measure.phase_offsets(ref_edges, fb_edges)
    if len(offsets) != len(ref_edges):
        raise SimulationError("a reference edge has no feedback edge within half a period")
    last = offsets[-10:]
    figures = {
        "start_phase_ps": offsets[0] * 1e12,
        "drift_ps": measure.spread(offsets, last=10) * 1e12,
        "offset_ps": np.mean(last) * 1e12,
        "phase_error_ps": abs(np.mean(last)) * 1e12,
    }
    return figures, ref_edges, offsets


def count_errors(clk_edges, fb_edges, modulus):
    """Feedback periods whose count of output clock edges differs from the modulus."""
    clk_edges, fb_edges = np.asarray(clk_edges, float), np.asarray(fb_edges, float)
    if len(fb_edges) < 2:
        raise ValueError("need at least two feedback edges")
    counts = np.diff(np.searchsorted(clk_edges, fb_edges))
    return int(np.count_nonzero(counts != modulus)), counts


def residual(offsets, static, cycles=4):
    """Part of the starting offset, beyond the static offset, left after a number of cycles."""
    offsets = np.asarray(offsets, float)
    if len(offsets) <= cycles:
        raise ValueError(f"need more than {cycles} offsets, got {len(offsets)}")
    first = offsets[0] - static
    if abs(first) < 1e-12:
        raise ValueError("the run starts at its static offset, so no correction can be seen")
    return abs((offsets[cycles] - static) / first)


def hold_figures(data, vdd, static, t_close):
    """Count, correction and power of the transistor run started at the lock point."""
    figures, ref_edges, offsets = loop_figures(data, vdd, t_close)
    t_last = ref_edges[-11]
    fb_edges = edges_of(data, "v(fb)", vdd, ref_edges[0] - 0.5 / F_REF)
    out_edges = edges_of(data, "v(clk_out)", vdd, ref_edges[0] - 0.5 / F_REF)
    if len(out_edges) < 2:
        raise SimulationError("no output clock in the hold run")
    errors, counts = count_errors(out_edges, fb_edges, N_DIV)
    window = out_edges[out_edges > t_last]
    return {
        "hold_start_ps": (offsets[0] - static) * 1e12,
        "hold_residual": residual(offsets, static),
        "hold_count_errors": errors,
        "hold_counts": counts,
        "hold_drift_ps": figures["drift_ps"],
        "power_mw": measure.average_power(data["time"], data["i(vdd)"], vdd, t_last, ref_edges[-1]) * 1e3,
        "f_out_mhz": 1e-6 * measure.mean_frequency(window),
    }, ref_edges, offsets


def parse_placement(log):
    """The hold run's reference placement line: last fb edge, buffer delay, next fb edge, source delay."""
    lines = [line.split() for line in log.splitlines() if line.startswith("hold_placement")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise SimulationError("the hold run printed no single placement line")
    try:
        return [float(word) for word in lines[0][1:]]
    except ValueError:
        raise SimulationError(f"garbled placement line: {' '.join(lines[0])}") from None


def hold_close(placement):
    """Time at which the hold run enabled the PFD, 1 ns before its first reference source edge."""
    fb_last, _, fb_next, delay = placement
    if abs((fb_next - fb_last) * F_REF - 1) > 0.02:
        raise SimulationError(f"the hold run's fb period before closing was {(fb_next - fb_last) * 1e9:.3f} ns")
    if not fb_last < delay - 1e-9 < fb_next:
        raise SimulationError(f"the hold run placed its reference at {delay * 1e9:.3f} ns, outside its stop "
                              f"at {fb_last * 1e9:.3f} ns and the next fb edge at {fb_next * 1e9:.3f} ns")
    return delay - 1e-9


# RUNS

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default=os.environ.get("CLODRA_BEHAVIOURAL", ""),
                        help="blocks run as behavioural stand-ins, comma separated, or 'all'")
    parser.add_argument("--plot", default=os.environ.get("PLOT_DIR", ""))
    parser.add_argument("--replot", metavar="RUN", help="plot the settling and hold runs kept in a run folder")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run to replot")
    args = parser.parse_args()
    if args.replot:
        replot(Path(args.replot), Path(args.plot or ROOT / "doc" / "plots"), args.vdd)
        return

    header = os.environ["SIGNOFF_HEADER"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    behavioural = LEAVES if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    cells = netlist_text(os.environ.get("SIGNOFF_NETLIST"), behavioural)
    if behavioural:
        print(f"note: behavioural blocks: {', '.join(behavioural)}")
    labels = run_labels(extracted_cells(cells), behavioural)
    (workdir / "labels.txt").write_text("\n".join(labels) + "\n")
    cpu, points = {}, {}

    # tuning and preset
    def run_point(band, frac):
        return tuning(header, cells, vdd, workdir, band, frac, f"tune_b{band:02d}_{round(frac * 100):02d}")

    tuner = Tuner(run_point)
    search = search_band(tuner, bandplan.drift_guard())
    band = search.band
    freqs = [tuner(band, frac) for frac in (VC_LO, VC_MID, VC_HI)]
    vc0 = control_for_target(freqs, vdd)
    cpu["tune"] = tuner.cpu
    print(f"# search counts (band, window, count): {search.counts}")
    print(f"search_band = {search.band}")
    print(f"band = {band}")
    print(f"tuning_points = {len(tuner.points)}")
    print(f"vc_preset_v = {vc0:.4f}")

    # open-loop probe on transistors, which sets the behavioural curve's offset
    control = f"tran 10p {PROBE_STOP} 0 25p\nwrdata probe.txt v(clk_out) v(xpll.vint)"
    deck = transistor_deck(header, cells, vdd, band, (vc0, vc0), None, control)
    cpu["probe"], points["probe"] = run_whole(deck, workdir, "probe")
    probe = spice.table(workdir / "probe.txt")
    preset_error = abs(probe["v(xpll.vint)"][0] - vc0)
    if preset_error > PRESET_TOLERANCE:
        raise SimulationError(f"the probe started with vint {preset_error * 1e3:.0f} mV off its preset, "
                              "so its operating point did not converge")
    f_probe = probe_frequency(probe, vdd, PROBE_FROM, needed=12)
    curve = tuning_fit(freqs, vdd)
    curve[2] += f_probe - np.polyval(curve, vc0)
    print(f"probe_mhz = {f_probe:.3f}")

    # settling run
    t_stop = T_CLOSE + (SETTLE_CYCLES + 0.25) / F_REF
    cpu["settle"] = spice.run(settle_deck(header, cells, vdd, band, vc0, curve, t_stop), workdir, "settle").cpu_s
    settle = spice.table(workdir / "settle.txt")
    figures, settle_ref, settle_offsets = loop_figures(settle, vdd, T_CLOSE)
    vint = float(np.interp(settle_ref[-1], settle["time"], settle["v(vint)"]))
    vbuf = float(np.interp(settle_ref[-1], settle["time"], settle["v(vbuf)"]))
    static = figures["offset_ps"] * 1e-12

    # ten cycles on transistors from the settled point, fb lagging by HOLD_STEP more
    lag = static + HOLD_STEP
    t_stop = HOLD_STOP + (HOLD_CYCLES + 4) / F_REF + 3e-9
    deck = transistor_deck(header, cells, vdd, band, (vint, vbuf), t_stop, hold_run_control(vdd, lag, t_stop))
    cpu["hold"], points["hold"] = run_whole(deck, workdir, "hold")
    t_close = hold_close(parse_placement((workdir / "hold.log").read_text()))
    hold_data = spice.table(workdir / "hold.txt")
    hold, hold_ref, hold_offsets = hold_figures(hold_data, vdd, static, t_close)

    print(f"# settling run: {labels[0]}, fitted to this corner's tuning and probe")
    print(f"start_phase_ps = {figures['start_phase_ps']:.1f}")
    print(f"drift_ps = {figures['drift_ps']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"settle_vint_v = {vint:.4f}")
    print(f"# hold run: {labels[1]}, ten reference cycles from the settled point")
    print(f"hold_start_ps = {hold['hold_start_ps']:.1f}")
    print(f"hold_residual = {hold['hold_residual']:.3f}")
    print(f"hold_count_errors = {hold['hold_count_errors']}")
    print(f"# output edges per fb period: {' '.join(str(c) for c in hold['hold_counts'])}")
    print(f"hold_drift_ps = {hold['hold_drift_ps']:.2f}")
    if behavioural:
        print("note: power_mw is not printed, because the behavioural blocks draw no real supply current")
    else:
        print(f"power_mw = {hold['power_mw']:.3f}")
    print(f"f_out_mhz = {hold['f_out_mhz']:.3f}")
    print_operating_points(points)
    for run, seconds in cpu.items():
        print(f"cpu_{run}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    np.savetxt(workdir / "offsets.csv", np.column_stack([settle_ref, settle_offsets]),
               delimiter=",", header="ref_edge_s,offset_s")

    if args.plot:
        plot(settle, settle_ref, settle_offsets, hold_ref, hold_offsets, Path(args.plot), labels)


def replot(run, folder, vdd):
    """The plot of a finished run, from the settling and hold runs' data in its folder."""
    os.environ["SIGNOFF_CORNER"] = run.name
    settle = spice.table(run / "settle.txt")
    figures, settle_ref, settle_offsets = loop_figures(settle, vdd, T_CLOSE)
    t_close = hold_close(parse_placement((run / "hold.log").read_text()))
    hold, hold_ref, hold_offsets = hold_figures(spice.table(run / "hold.txt"), vdd, figures["offset_ps"] * 1e-12,
                                                t_close)
    labels = (run / "labels.txt").read_text().splitlines()
    if len(labels) != 2:
        raise SimulationError(f"{run / 'labels.txt'} does not give the settling and hold runs' blocks")
    plot(settle, settle_ref, settle_offsets, hold_ref, hold_offsets, folder, labels)
    print(f"drift_ps = {figures['drift_ps']:.2f}, hold_residual = {hold['hold_residual']:.3f}")


def plot(settle, settle_ref, settle_offsets, hold_ref, hold_offsets, folder, labels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6))
    keep = settle["time"] > T_CLOSE - 20e-9
    top.plot(1e6 * settle["time"][keep], settle["v(vc)"][keep], lw=0.6, label="vc")
    top.plot(1e6 * settle["time"][keep], settle["v(vint)"][keep], lw=0.8, label="vint")
    top.set_ylabel("V")
    top.legend(loc="best", fontsize=8)
    top.set_title(f"Settling run, 800 MHz, {corner}\n({labels[0]})", fontsize=8)
    middle.plot(1e6 * settle_ref, 1e12 * settle_offsets, ".-", ms=2, lw=0.6)
    middle.set_ylabel("fb - ref (ps)")
    middle.set_xlabel("time (us)")
    bottom.plot(1e9 * (hold_ref - hold_ref[0]), 1e12 * hold_offsets, ".-", ms=3, lw=0.6)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time from the first closed reference edge (ns)")
    bottom.set_title(f"Hold run on transistors, {corner}\n({labels[1]})", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / f"lock_{corner}.png", dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"lock: {error}")
