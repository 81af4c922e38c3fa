import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRS_MHZ = [(400 + 50 * k, 450 + 50 * k) for k in range(8)]
F_REF_MHZ = 50
SPARE_MHZ = 16.25  # 10 MHz spare and one 6.25 MHz count
TOP_FRACTION = 0.67
BOTTOM_FRACTION = 0.28

# COUNTS
# A count at W reference cycles sees both edges of tap (f/4), so it is f W / 100 with f in MHz.
FINE_WINDOW = 16
COARSE_WINDOW = 8
TOP_PHASE = 0.0            # worst tap phase for a top count: floor(x)
BOTTOM_PHASE = 1 - 1e-9    # worst tap phase for a bottom count: floor(x) + 1


def drift_guard(path=ROOT / "rtl" / "clodra_logic.sv"):
    """The search's drift guard g, read from the logic's parameter so that benches and logic agree."""
    found = re.search(r"parameter\s+int\s+G_PERMILLE\s*=\s*(\d+)", Path(path).read_text())
    if not found:
        raise ValueError(f"no G_PERMILLE parameter in {path}")
    return int(found.group(1)) / 1000


def top_threshold(f_hi, guard):
    """The plan's top threshold in MHz, before rounding to whole counts."""
    return f_hi * (1 + guard) + SPARE_MHZ


def bottom_threshold(f_lo, guard):
    """The plan's bottom threshold in MHz, before rounding to whole counts."""
    return f_lo * (1 - guard) - SPARE_MHZ


def count(f_mhz, window, phase):
    """Tap count of a ring at f_mhz over window reference cycles, at tap phase 0 <= phase < 1."""
    if not 0 <= phase < 1:
        raise ValueError(f"tap phase {phase} outside [0, 1)")
    return math.floor(f_mhz * window / 100 + phase)


@dataclass(frozen=True)
class Limits:
    """The search's limits for one pair in counts, as the logic computes them."""
    reach: int          # fine top count that passes, at window
    bottom: int         # highest bottom count that passes, at window
    coarse_pass: int    # coarse count that passes
    coarse_fail: int    # highest coarse count that fails; between the two the band is recounted
    window: int

    @property
    def reach_mhz(self):
        """Lowest top that passes at every tap phase."""
        return self.reach * 100 / self.window

    @property
    def bottom_mhz(self):
        """Highest bottom that passes at every tap phase."""
        return self.bottom * 100 / self.window


def pair_index(pair):
    """Index of a pair, given as (f_lo, f_hi) or by its f_hi alone."""
    if not isinstance(pair, tuple | list):
        pair = next((p for p in PAIRS_MHZ if p[1] == pair), (None, pair))
    if tuple(pair) not in PAIRS_MHZ:
        raise ValueError(f"no operating pair {pair}")
    return PAIRS_MHZ.index(tuple(pair))


def limits(pair, guard, window=FINE_WINDOW):
    """Reach, bottom limit and coarse limits of a pair, in the logic's integer arithmetic."""
    index = pair_index(pair)
    permille = round(guard * 1000)
    top = (9 + index) * (1000 + permille) + 200
    bottom = (8 + index) * (1000 - permille) - 200
    reach_16 = -(-top * FINE_WINDOW // 2000) + 1
    return Limits(reach=-(-top * window // 2000) + 1,
                  bottom=bottom * window // 2000 - 1,
                  coarse_pass=-(-reach_16 // 2) + 1,
                  coarse_fail=reach_16 // 2 - 1,
                  window=window)


class DeadRing(Exception):
    pass


@dataclass
class Search:
    band: int | None               # band taken, None for no_band
    found: bool                    # the bottom check passed too
    reason: str                    # found, no_top, bottom, dead, unchecked
    counts: list = field(default_factory=list)   # (band, window, count) in search order
    bottom_count: int | None = None

    @property
    def visited(self):
        return [band for band, window, _ in self.counts if window != "bottom"]


def search(tops, pair, guard, bottoms=None, window=FINE_WINDOW, top_phase=TOP_PHASE,
           bottom_phase=BOTTOM_PHASE):
    """The band search as the logic runs it, on band tops (MHz at 0.67 vdd) and bottoms (at 0.28 vdd).

    tops and bottoms are mappings read only at the bands that the search counts, so a bench can
    measure them on demand. Without bottoms the bottom check is left out (reason 'unchecked').
    """
    lim = limits(pair, guard, window)
    result = Search(band=None, found=False, reason="no_top")

    def top_count(band, width):
        value = count(tops[band], width, top_phase)
        result.counts.append((band, width, value))
        if value == 0:
            raise DeadRing
        return value

    def reaches(band, coarse):
        if not coarse:
            return top_count(band, window) >= lim.reach
        value = top_count(band, COARSE_WINDOW)
        if value >= lim.coarse_pass:
            return True
        if value <= lim.coarse_fail:
            return False
        return top_count(band, window) >= lim.reach

    best, reached, trial = 0, False, 8
    try:
        for step in range(4):
            if reaches(trial, coarse=step < 2):
                best, reached = trial, True
            if step < 3:
                trial = best | (4 >> step)
        if not reached:
            if not top_count(0, window) >= lim.reach:
                return result
            best = 0
    except DeadRing:
        result.reason = "dead"
        return result
    result.band = best
    if bottoms is None:
        result.reason = "unchecked"
        return result
    result.bottom_count = count(bottoms[best], window, bottom_phase)
    result.counts.append((best, "bottom", result.bottom_count))
    result.found = 0 < result.bottom_count <= lim.bottom
    result.reason = "found" if result.found else "bottom"
    return result


def searched_band(tops, pair, guard, **options):
    """Band that the search takes for a pair at the worst tap phase, or None; only tops are read."""
    return search(tops, pair, guard, **options).band


def search_margins(tops, bottoms, guard, pairs=PAIRS_MHZ):
    """Per pair: the searched band and the margin (MHz) of its bottom check, negative when it fails.

    The margin is taken against the bottom limit in whole counts at the worst tap phase. Where no
    band reaches the pair's top, the band is None and the margin is the fastest top's shortfall
    against the reach.
    """
    margins = {}
    for pair in pairs:
        lim = limits(pair, guard)
        band = searched_band(tops, pair, guard)
        if band is None:
            margins[pair] = (None, max(tops.values()) - lim.reach_mhz)
        else:
            margins[pair] = (band, lim.bottom_mhz - bottoms[band])
    return margins
