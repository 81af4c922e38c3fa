import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import crossings, read_wrdata

PERIOD = 1.25e-9
GLITCH_START = 30e-9  # en first falls here
EN_LOW_PERIODS = 23


def runt_count(t, out, vdd, period=PERIOD):
    """Pulses that turn back before the far 10% level, or last under 40% of a period at half the swing.

    A pulse that does both is counted once.
    """
    lows = crossings(t, out, 0.1 * vdd, "both")
    highs = crossings(t, out, 0.9 * vdd, "both")
    rise50 = crossings(t, out, 0.5 * vdd, "rise")
    fall50 = crossings(t, out, 0.5 * vdd, "fall")

    # pulses that miss the other level
    short_swing = []
    for start, stop in zip(lows[:-1], lows[1:]):
        if np.interp(0.5 * (start + stop), t, out) > 0.1 * vdd:
            if not np.any((highs > start) & (highs < stop)):
                short_swing.append((start, stop))
    for start, stop in zip(highs[:-1], highs[1:]):
        if np.interp(0.5 * (start + stop), t, out) < 0.9 * vdd:
            if not np.any((lows > start) & (lows < stop)):
                short_swing.append((start, stop))

    # narrow pulses at half the swing
    narrow = []
    for first, second in [(rise50, fall50), (fall50, rise50)]:
        for edge in first:
            later = second[second > edge]
            if len(later) and later[0] - edge < 0.4 * period:
                narrow.append((edge, later[0]))
    narrow = [(a, b) for a, b in narrow if not any(start < a and b < stop for start, stop in short_swing)]
    return len(short_swing) + len(narrow)


def stop_count(t, out, vdd, after=GLITCH_START, period=PERIOD):
    """Gaps longer than 1.5 periods between rising edges that end after the given time."""
    rise50 = crossings(t, out, 0.5 * vdd, "rise")
    gaps = np.diff(rise50)
    return int(np.sum((gaps > 1.5 * period) & (rise50[1:] > after)))


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(run_dir / "outbuf_wave.txt")
    t, out, en = wave["time"], wave["v(out)"], wave["v(en)"]
    keep = t >= GLITCH_START - 2 * PERIOD
    t, out, en = t[keep], out[keep], en[keep]
    runts = runt_count(t, out, vdd)

    # The check only counts if the output really stopped each time en was low.
    stops = stop_count(t, out, vdd)
    en_falls = len(crossings(t, en, 0.5 * vdd, "fall"))
    if en_falls < EN_LOW_PERIODS or stops < en_falls:
        print(f"outbuf: en fell {en_falls} times but the output stopped {stops} times", file=sys.stderr)
        return 1
    print(f"outbuf_stops = {stops}")
    print(f"outbuf_runts = {runts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
