#!/usr/bin/env python3
"""Oscillator drift bench: every band at both ends of the temperature range, and the hold of a searched band."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import vco  # noqa: E402
from model import bandplan  # noqa: E402

COLD_C = -40
HOT_C = 125
# Each held target and the pair whose search chose its band.
TARGETS = {800.0: (750, 800), 400.0: (400, 450)}
SEARCH_FRACTION = bandplan.TOP_FRACTION
BOTTOM_FRACTION = bandplan.BOTTOM_FRACTION
HOLD_FRACTIONS = (0.28, 0.47, 0.67)
PUMP_LOW, PUMP_HIGH = 0.28, 0.67

# Points beyond the pump range, run only when the target falls outside it, so that the figure
# says how far the loop has to go rather than only that it leaves the range.
BEYOND_HIGH = (0.8, 0.9, 1.0)
BEYOND_LOW = (0.2, 0.12)

# The ring current takes 20 to 30 ns to settle after en at ss and -40 C with vc at 0.28 vdd, where
# band 15 runs near 190 MHz, so the slow points run longer than the fast tops.
SEARCH_NS = 40.0
HOLD_NS = 80.0
SLOW_BANDS = vco.SLOW_BANDS  # from this band on, the tops run for HOLD_NS with a larger step
REFINE_RUNS = 1
MIN_SPAN = 1.4  # a bottom is guessed at top / MIN_SPAN, above the truth, for its step only
CLOSE_MHZ = 1.0

CASES = [("cold", "hot"), ("hot", "cold")]
TEMPERATURES = {"cold": COLD_C, "hot": HOT_C}


class Frequencies:
    """Frequencies per (temperature, band, vc fraction), each simulated once."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.mhz = {}
        self.simulated_c = {}
        self.batch = 0
        self.cpu_s = 0.0

    def simulate(self, label, points, stop_ns=HOLD_NS, quiet=False, expect_mhz=None):
        """Run the points not yet known; expect_mhz maps a point to an upper guess that sets its step."""
        wanted = sorted({p for p in points if (label,) + p not in self.mhz})
        if not wanted:
            return
        temp = TEMPERATURES[label]
        tag = f"drift{self.batch}_{label}_"
        self.batch += 1
        expect_mhz = expect_mhz or {}
        runs = [(f"d_{label}_b{band:02d}_f{round(fraction * 10000):05d}", band, round(fraction * self.vdd, 5),
                 vco.step_for(expect_mhz[(band, fraction)]) if (band, fraction) in expect_mhz else vco.STEP_PS)
                for band, fraction in wanted]
        self.cpu_s += vco.run_all(runs, self.vdd, self.folder, tag, temp, stop_ns=stop_ns)
        self.check_temperature(label, tag)
        for (band, fraction), (name, *_) in zip(wanted, runs):
            try:
                self.mhz[(label, band, fraction)] = vco.analyse(self.folder / f"{name}.dat", self.vdd)["mhz"]
            except SystemExit as stop:
                if not quiet:
                    raise
                print(f"note: {stop} (band {band}, vc {fraction:.3f} vdd, {temp} C), point left out")
                self.mhz[(label, band, fraction)] = None

    def check_temperature(self, label, tag):
        """Temperature as ngspice reports it for every analysis of the batch."""
        seen = set()
        for log in sorted(self.folder.glob(f"vco_{tag}*.log")):
            seen |= {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log.read_text())}
        if seen != {float(TEMPERATURES[label])}:
            raise SystemExit(f"vco_drift: {label} runs were simulated at {sorted(seen)} C, "
                             f"not {TEMPERATURES[label]} C")
        self.simulated_c[label] = seen.pop()

    def curve(self, label, band):
        points = sorted((f, self.mhz[(label, band, f)]) for (t, b, f) in self.mhz
                        if t == label and b == band and self.mhz[(t, b, f)] is not None)
        return [p[0] for p in points], [p[1] for p in points]


def hold_fraction(table, label, band, target):
    """vc fraction that gives the target in this band; None when out of reach."""
    table.simulate(label, [(band, f) for f in HOLD_FRACTIONS],
                   expect_mhz={(band, f): max(target, table.mhz.get((label, band, SEARCH_FRACTION)) or target)
                               for f in HOLD_FRACTIONS})
    fractions, frequencies = table.curve(label, band)
    if target > frequencies[-1]:
        table.simulate(label, [(band, f) for f in BEYOND_HIGH], quiet=True)
    elif target < frequencies[0]:
        table.simulate(label, [(band, f) for f in BEYOND_LOW], quiet=True)

    # The curve bends hard above 0.67 vdd, where vco_ctrl runs out of headroom, so every solved
    # point is simulated and joins the curve before the next solve.
    check = None
    for attempt in range(REFINE_RUNS + 1):
        fractions, frequencies = table.curve(label, band)
        fraction, _ = vco.vc_for(frequencies, fractions, target)
        if fraction is None:
            return None, None
        fraction = round(fraction, 4)
        if attempt == REFINE_RUNS or check is not None and abs(check - target) < CLOSE_MHZ:
            return fraction, check
        table.simulate(label, [(band, fraction)], expect_mhz={(band, fraction): target * 1.1})
        check = table.mhz[(label, band, fraction)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    guard = bandplan.drift_guard()
    table = Frequencies(folder, vdd)

    # EVERY BAND AT BOTH ENDS OF THE SEARCH RANGE
    tops, bottoms = {}, {}
    for label in TEMPERATURES:
        table.simulate(label, [(band, SEARCH_FRACTION) for band in vco.BANDS if band < SLOW_BANDS], SEARCH_NS)
        fastest_slow = table.mhz[(label, SLOW_BANDS - 1, SEARCH_FRACTION)]
        table.simulate(label, [(band, SEARCH_FRACTION) for band in vco.BANDS if band >= SLOW_BANDS],
                       expect_mhz={(band, SEARCH_FRACTION): fastest_slow for band in vco.BANDS})
        tops[label] = {band: table.mhz[(label, band, SEARCH_FRACTION)] for band in vco.BANDS}

    # Bottoms only of the bands that a search takes at either temperature, and of the slowest band,
    # which sets the coverage; no other bottom is ever checked.
    checked = {bandplan.searched_band(tops[label], f_hi, guard)
               for label in TEMPERATURES for _, f_hi in bandplan.PAIRS_MHZ} - {None}
    checked = sorted(checked | {max(vco.BANDS)})
    for label in TEMPERATURES:
        guess = {(band, BOTTOM_FRACTION): tops[label][band] / MIN_SPAN for band in checked}
        table.simulate(label, list(guess), expect_mhz=guess)
        bottoms[label] = {band: table.mhz[(label, band, BOTTOM_FRACTION)] for band in checked}
    figures = {"temp_cold_c": table.simulated_c["cold"], "temp_hot_c": table.simulated_c["hot"],
               "drift_guard": guard}

    # DRIFT AT FIXED VC
    # Points that no pair can use (above the highest top threshold or below the lowest bottom
    # threshold at both temperatures) are printed in drift_all_pct but left out of drift_pct.
    low = bandplan.bottom_threshold(bandplan.PAIRS_MHZ[0][0], guard)
    high = bandplan.top_threshold(bandplan.PAIRS_MHZ[-1][1], guard)
    used, every = [], []
    for band in vco.BANDS:
        for points in (tops, bottoms):
            if band not in points["cold"]:
                continue
            cold, hot = points["cold"][band], points["hot"][band]
            drift = 100 * (hot / cold - 1)
            every.append(drift)
            if min(cold, hot) <= high and max(cold, hot) >= low:
                used.append(drift)
    figures["drift_pct"] = max(abs(d) for d in used)
    figures["drift_all_pct"] = max(abs(d) for d in every)
    figures["drift_low_pct"] = min(used)
    figures["drift_high_pct"] = max(used)

    # COVERAGE WITH THE GUARD
    figures["guard_low_margin_mhz"] = low - max(min(bottoms[label].values()) for label in TEMPERATURES)
    figures["guard_high_margin_mhz"] = min(max(tops[label].values()) for label in TEMPERATURES) - high
    for label in TEMPERATURES:
        margins = bandplan.search_margins(tops[label], bottoms[label], guard)
        figures[f"search_margin_{label}_mhz"] = min(margin for _, margin in margins.values())
    figures["search_margin_mhz"] = min(figures["search_margin_cold_mhz"], figures["search_margin_hot_mhz"])

    # HOLD AT THE OTHER TEMPERATURE
    fractions = []
    for target, (f_lo, f_hi) in TARGETS.items():
        for search, hold in CASES:
            case = f"{target:.0f}_{search}_{hold}"
            band = bandplan.searched_band(tops[search], f_hi, guard)
            figures[f"band_{target:.0f}_{search}"] = band if band is not None else -1
            if band is None:
                print(f"note: no band reaches the {f_lo}/{f_hi} MHz threshold at {TEMPERATURES[search]} C, "
                      f"case {case} counted as failing")
                fractions.append(1.0 if target == f_hi else 0.0)
                figures[f"vc_frac_{case}"] = fractions[-1]
                continue
            fraction, check = hold_fraction(table, hold, band, target)
            if fraction is None:
                sweep, frequencies = table.curve(hold, band)
                low_side = target < frequencies[0]
                fraction = 0.0 if low_side else 1.0
                print(f"note: band {band} no longer reaches {target:.0f} MHz at {TEMPERATURES[hold]} C "
                      f"({frequencies[0]:.1f} to {frequencies[-1]:.1f} MHz over vc {sweep[0]:.2f} to "
                      f"{sweep[-1]:.2f} vdd), case {case} printed as {fraction:.1f}")
            else:
                figures[f"f_check_{case}_mhz"] = check
                if not PUMP_LOW <= fraction <= PUMP_HIGH:
                    print(f"note: case {case} needs vc {fraction:.3f} vdd in band {band}, "
                          f"outside the matched pump range {PUMP_LOW} to {PUMP_HIGH} vdd")
            figures[f"vc_frac_{case}"] = fraction
            fractions.append(fraction)

    figures["drift_vc_max_frac"] = max(fractions)
    figures["drift_vc_min_frac"] = min(fractions)
    figures["cpu_s"] = table.cpu_s

    # TABLE
    rows = ["temp_c,band,vc_frac,f_mhz"]
    for (label, band, fraction), mhz in sorted(table.mhz.items()):
        value = f"{mhz:.2f}" if mhz is not None else "none"
        rows.append(f"{TEMPERATURES[label]},{band},{fraction:.4f},{value}")
    (folder / "drift.csv").write_text("\n".join(rows) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
