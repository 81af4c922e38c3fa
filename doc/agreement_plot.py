#!/usr/bin/env python3
"""Plots the agreement bench's 400 to 450 MHz step, transistors against the model, from a signoff run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    # the run may have been made in another clone of the project, such as CI's
    project = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    run = project / "build" / "signoff" / "clodra" / "spec" / "agreement" / corner
    data = np.loadtxt(run / "step.csv", delimiter=",", ndmin=2)
    log = (run / "command.log").read_text()
    error = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("step_error_pct")]
    if data.shape[1] != 2 or len(error) != 1:
        sys.exit(f"agreement_plot: unreadable run in {run}")
    cycles = np.arange(len(data))
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(cycles, data[:, 0] / 1e6, ".-", lw=0.8, label="transistors (whole deck: extracted ring, schematic of the rest)")
    axis.plot(cycles, data[:, 1] / 1e6, ".-", lw=0.8, label="model (block parameters from the same corner)")
    axis.set_xlabel("reference cycle from closing the loop")
    axis.set_ylabel("clk_out, MHz per reference cycle")
    axis.set_title(f"400 to 450 MHz step, {corner}: worst difference {error[0]}% of the step", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / f"agreement_{corner}.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
