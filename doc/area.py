#!/usr/bin/env python3
"""Estimates the area of every analog block from its netlist by a rule of thumb, beside the drawn ring's own area."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "cp", "cp_ramp", "filter", "ota", "vco_ctrl", "ring", "ring_buf", "div", "outbuf"]
ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
# Overheads of a rule of thumb, not fitted: wiring, ties and guard rings around the MOS footprint, a MIM
# plate's enclosure and spacing, a poly resistor's heads and the gaps of its meander. The same rule applied
# to the ring is printed beside its drawn area, so that the reader can judge it.
MOS_OVERHEAD = 2.5
CAP_OVERHEAD = 1.3
MOS_SPACE = 1.0
MOS_CONTACTS = 1.2
RES_OVERHEAD = 2.0


def kind(model):
    if "cap_mim" in model:
        return "cap"
    if "res_" in model:
        return "res"
    if "fet" in model:
        return "mos"
    return None


def values(text):
    """key=value pairs of a line, with values kept as written ({expressions} included)."""
    return dict(ASSIGN.findall(text))


def evaluate(text, env):
    text = text.strip("{}'")
    return float(eval(text, {"__builtins__": {}}, dict(env)))


def parse(paths):
    cells = {}
    for path in paths:
        current = None
        for raw in Path(path).read_text().splitlines():
            line = re.split(r"[;$]", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"defaults": values(line), "devices": [], "instances": []}
                continue
            if words[0].lower() == ".ends":
                current = None
                continue
            if current is None or not words[0].lower().startswith("x"):
                continue
            names = [word for word in ASSIGN.sub("", line).split()]
            model = names[-1]
            entry = (model, values(line))
            cells[current]["devices" if kind(model) else "instances"].append(entry)
    return cells


def totals(cells, name, given=None, seen=()):
    if name not in cells:
        raise KeyError(f"no subcircuit {name} in circuits/")
    if name in seen:
        raise ValueError(f"subcircuit {name} instantiates itself")
    env = {key: evaluate(value, {}) for key, value in cells[name]["defaults"].items()}
    env.update(given or {})
    sums = defaultdict(float)
    for model, params in cells[name]["devices"]:
        number = {key: evaluate(value, env) for key, value in params.items() if key in ("w", "l", "m")}
        device = kind(model)
        if device == "mos":
            # footprint with contacted diffusion each side of the gate and well spacing
            area = (number["w"] + MOS_SPACE) * (number["l"] + MOS_CONTACTS)
        else:
            area = number["w"] * number["l"]
        sums[device] += area * number.get("m", 1)
    for child, params in cells[name]["instances"]:
        number = {key: evaluate(value, env) for key, value in params.items()}
        count = number.pop("m", 1)
        for device, area in totals(cells, child, number, seen + (name,)).items():
            sums[device] += count * area
    return sums


def estimate(sums):
    return MOS_OVERHEAD * sums["mos"] + CAP_OVERHEAD * sums["cap"] + RES_OVERHEAD * sums["res"]


def block_areas(ring_area):
    """Area of every block (um2), the ring's drawn and the rest by the rule, with the rule's own figures."""
    cells = parse(sorted((ROOT / "circuits").glob("*.spice")))
    sums = {block: totals(cells, block) for block in BLOCKS}
    rows = {block: round(estimate(sums[block])) for block in BLOCKS}
    ring_rule = rows["ring"]
    rows["ring"] = round(ring_area)
    return {"mos_overhead": MOS_OVERHEAD, "cap_overhead": CAP_OVERHEAD, "res_overhead": RES_OVERHEAD,
            "ring_by_rule_um2": ring_rule, "ring_drawn_um2": rows["ring"], "area_um2": rows,
            "analog_total_um2": sum(rows.values()),
            "device_um2": {block: {k: round(v, 1) for k, v in sums[block].items()} for block in BLOCKS}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-area", type=float, required=True, help="drawn ring area in um2, from its signoff run")
    arguments = parser.parse_args()
    print(json.dumps(block_areas(arguments.ring_area), indent=1))


if __name__ == "__main__":
    main()
