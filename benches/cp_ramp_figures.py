import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import read_wrdata

CODES = 128
CURVES = ["up_lo", "up_mid", "up_hi", "dn_lo", "dn_mid", "dn_hi"]


def code_figures(current):
    """Mean LSB, worst |DNL| and the count of falling steps of one current-against-code curve."""
    current = np.asarray(current, float)
    if current.shape != (CODES,):
        raise ValueError(f"expected {CODES} codes, got {current.shape}")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("full-scale current is not above the zero-code current")
    steps = np.diff(current)
    dnl = steps / lsb - 1
    return lsb, float(np.max(np.abs(dnl))), int(np.sum(steps < 0))


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(run_dir / "cp_ramp_codes.txt")
    missing = [name for name in CURVES if name not in data]
    if missing:
        print(f"cp_ramp: missing curves {missing}", file=sys.stderr)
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

    worst = 0.0
    for level in ["lo", "mid", "hi"]:
        up, down = data[f"up_{level}"][-1], data[f"dn_{level}"][-1]
        worst = max(worst, 100 * abs(up - down) / (0.5 * (up + down)))
    print(f"cp_ramp_updown_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
