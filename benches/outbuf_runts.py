import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import crossings, read_wrdata

PERIOD = 1.25e-9
GLITCH_START = 30e-9  # en first falls here
EN_LOW_PERIODS = 23


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(run_dir / "outbuf_wave.txt")
    t, out, en = wave["time"], wave["v(out)"], wave["v(en)"]
    keep = t >= GLITCH_START - 2 * PERIOD
    t, out, en = t[keep], out[keep], en[keep]

    # Every excursion past 10% of the swing from either rail must reach the other 10% and
    # last 40% of a period at half the swing.
    lows = crossings(t, out, 0.1 * vdd, "both")
    highs = crossings(t, out, 0.9 * vdd, "both")
    rise50 = crossings(t, out, 0.5 * vdd, "rise")
    fall50 = crossings(t, out, 0.5 * vdd, "fall")
    runts = 0
    for start, stop in zip(lows[:-1], lows[1:]):
        if np.interp(0.5 * (start + stop), t, out) > 0.1 * vdd:
            if not np.any((highs > start) & (highs < stop)):
                runts += 1
    for start, stop in zip(highs[:-1], highs[1:]):
        if np.interp(0.5 * (start + stop), t, out) < 0.9 * vdd:
            if not np.any((lows > start) & (lows < stop)):
                runts += 1
    for rise in rise50:
        later = fall50[fall50 > rise]
        if len(later) and later[0] - rise < 0.4 * PERIOD:
            runts += 1
    for fall in fall50:
        later = rise50[rise50 > fall]
        if len(later) and later[0] - fall < 0.4 * PERIOD:
            runts += 1

    # The check only counts if the output really stopped each time en was low.
    gaps = np.diff(rise50)
    stops = int(np.sum((gaps > 1.5 * PERIOD) & (rise50[1:] > GLITCH_START)))
    en_falls = len(crossings(t, en, 0.5 * vdd, "fall"))
    if en_falls < EN_LOW_PERIODS or stops < en_falls:
        print(f"outbuf: en fell {en_falls} times but the output stopped {stops} times", file=sys.stderr)
        return 1
    print(f"outbuf_stops = {stops}")
    print(f"outbuf_runts = {runts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
