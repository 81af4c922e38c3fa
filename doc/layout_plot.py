#!/usr/bin/env python3
"""Draws doc/plots/ring_layout.png from the GDS that layout/ring.py writes (make layout first)."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype: name, colour, opacity; drawn bottom first
SHOWN = {
    (64, 20): ("nwell", "#c8c8c8", 0.5),
    (65, 20): ("diff", "#2e9e3e", 0.8),
    (65, 44): ("tap", "#7fbf7f", 0.8),
    (66, 20): ("poly", "#d62728", 0.8),
    (67, 20): ("li1", "#9467bd", 0.4),
    (68, 20): ("met1", "#1f77b4", 0.35),
    (69, 20): ("met2", "#e377c2", 0.35),
    (70, 20): ("met3", "#bcbd22", 0.3),
    (89, 44): ("capm", "#ff7f0e", 0.35),
    (71, 20): ("met4", "#17becf", 0.35),
}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ring.gds"
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == "ring"]
    if not tops:
        sys.exit(f"layout_plot: no cell ring in {gds}")
    polygons = tops[0].get_polygons()
    if not polygons:
        sys.exit(f"layout_plot: cell ring in {gds} is empty")

    fig, axis = plt.subplots(figsize=(5.2, 7.2))
    for key, (name, colour, alpha) in SHOWN.items():
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) == key:
                axis.fill(*polygon.points.T, color=colour, alpha=alpha, lw=0)
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    axis.set_xlim(x0 - 1, x1 + 1)
    axis.set_ylim(y0 - 1, y1 + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("x, um")
    axis.set_ylabel("y, um")
    axis.set_title(f"ring, drawn by layout/ring.py: {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    handles = [Patch(color=colour, alpha=min(1.0, alpha + 0.2), label=name) for name, colour, alpha in SHOWN.values()]
    axis.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / "ring_layout.png"
    fig.savefig(out, dpi=110)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
