import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import read_wrdata

CODES = 256
LEVELS = ["lo", "mid", "hi"]
CURVES = [f"{side}_{level}" for side in ["up", "dn"] for level in LEVELS]


def code_figures(current):
    """Mean LSB, worst |DNL| and the count of falling steps of one current-against-code curve."""
    current = np.asarray(current, float)
    if current.shape != (CODES,):
        raise ValueError(f"expected {CODES} codes, got {current.shape}")
    if not np.all(np.isfinite(current)):
        raise ValueError("NaN or infinite current")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("full-scale current is not above the zero-code current")
    steps = np.diff(current)
    dnl = steps / lsb - 1
    return lsb, float(np.max(np.abs(dnl))), int(np.sum(steps < 0))


def updown_pct(data):
    """Worst difference of up and down current at full code over their mean, in percent."""
    up = np.array([data[f"up_{level}"][-1] for level in LEVELS])
    down = np.array([data[f"dn_{level}"][-1] for level in LEVELS])
    if not np.all(np.isfinite(up + down) & (up + down > 0)):
        raise ValueError("full-code currents must be finite and positive")
    return float(np.max(100 * np.abs(up - down) / (0.5 * (up + down))))


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(run_dir / "cp_ramp_codes.txt")
    missing = [name for name in ["code"] + CURVES if name not in data]
    if missing:
        print(f"cp_ramp: missing curves {missing}", file=sys.stderr)
        return 1
    if not np.array_equal(data["code"], np.arange(CODES)):
        print(f"cp_ramp: the sweep did not cover codes 0 to {CODES - 1} once each", file=sys.stderr)
        return 1

    worst_dnl, falls = 0.0, 0
    for name in CURVES:
        lsb, dnl, fall = code_figures(data[name])
        print(f"cp_ramp_lsb_na = {lsb * 1e9:.3f}")
        print(f"{name}: lsb {lsb * 1e9:.3f} nA, worst dnl {dnl:.3f}, falling steps {fall}")
        worst_dnl = max(worst_dnl, dnl)
        falls += fall
    print(f"cp_ramp_dnl_lsb = {worst_dnl:.4f}")
    print(f"cp_ramp_nonmono = {falls}")
    print(f"cp_ramp_updown_pct = {updown_pct(data):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
