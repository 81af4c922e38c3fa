import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRS_MHZ = [(400 + 50 * k, 450 + 50 * k) for k in range(8)]
SPARE_MHZ = 16.25  # 10 MHz spare and one 6.25 MHz count
TOP_FRACTION = 0.67
BOTTOM_FRACTION = 0.28


def drift_guard(path=ROOT / "rtl" / "clodra_logic.sv"):
    """The search's drift guard g, read from the logic's parameter so that benches and logic agree."""
    found = re.search(r"parameter\s+int\s+G_PERMILLE\s*=\s*(\d+)", Path(path).read_text())
    if not found:
        raise ValueError(f"no G_PERMILLE parameter in {path}")
    return int(found.group(1)) / 1000


def top_threshold(f_hi, guard):
    return f_hi * (1 + guard) + SPARE_MHZ


def bottom_threshold(f_lo, guard):
    return f_lo * (1 - guard) - SPARE_MHZ


def searched_band(tops, f_hi, guard):
    """Slowest band whose top reaches the pair's threshold, or None; tops maps band to MHz at 0.67 vdd."""
    reaching = [band for band, top in tops.items() if top >= top_threshold(f_hi, guard)]
    return min(reaching, key=tops.get) if reaching else None


def search_margins(tops, bottoms, guard, pairs=PAIRS_MHZ):
    """Per pair: the searched band and the margin (MHz) of its bottom check, negative when it fails.

    Where no band reaches the pair's top, the margin is the fastest top's shortfall.
    """
    margins = {}
    for f_lo, f_hi in pairs:
        band = searched_band(tops, f_hi, guard)
        if band is None:
            margins[(f_lo, f_hi)] = (None, max(tops.values()) - top_threshold(f_hi, guard))
        else:
            margins[(f_lo, f_hi)] = (band, bottom_threshold(f_lo, guard) - bottoms[band])
    return margins
