#!/usr/bin/env python3
"""Operating point of the whole transistor deck with the ring off, at two band and preset points."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402
from model import bandplan  # noqa: E402

# The fastest band at the top preset and the middle band at mid-range. Band 15 at the bottom preset
# was dropped after its transient operating point at ff_high_rc ran past 25 CPU minutes.
POINTS = [(0, bandplan.TOP_FRACTION), (8, 0.47)]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = lock.netlist_text(os.environ.get("SIGNOFF_NETLIST"), [])
    cpu, points = {}, {}
    for band, fraction in POINTS:
        name = f"op_b{band:02d}"
        deck = lock.transistor_deck(header, cells, vdd, band, (fraction * vdd, fraction * vdd), None, "op")
        cpu[name], points[name] = lock.run_whole(deck, workdir, name)
    lock.print_operating_points(points)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    main()
