#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import model_params  # noqa: E402
from model import loop  # noqa: E402
from model.spice import SimulationError  # noqa: E402

HARNESS = ROOT / "rtl" / "cocotb" / "run.py"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def figures(params_file, out_file, temp_c):
    if not HARNESS.is_file():
        fail(f"no cocotb harness at {HARNESS.relative_to(ROOT)}, so the logic was not run against the model")
    command = [sys.executable, str(HARNESS), "figures", "--params", str(params_file), "--out", str(out_file),
               "--temp", f"{temp_c:g}"]
    proc = subprocess.run(command, cwd=ROOT)
    if proc.returncode != 0:
        fail(f"the harness exited with {proc.returncode}")
    try:
        result = json.loads(Path(out_file).read_text())
        return {key: result[key] for key in ("cold_start_us", "band_change_ppm", "band_change_worst",
                                              "ramp_error_pct", "ramp_errors_pct", "bands_closed", "failures")}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        fail(f"unreadable harness result {out_file}: {error}")


def show(name, value, form):
    """A figure line, or a note where the run could not measure it, so that its row is not met."""
    if value is None:
        print(f"# {name} not measured: see the failures below")
    else:
        print(f"{name} = {value:{form}}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params_file = folder / "model_params.json"
    try:
        params, _ = model_params.measure_blocks(folder)
        loop.save_params(params, params_file)
        lines = model_params.summary(params)
    except (SimulationError, ValueError) as error:
        fail(str(error))

    print(f"# block parameters at {params['corner']} from block runs (extracted ring, schematic of the rest), "
          f"in {params_file.name}")
    print("\n".join(lines))
    sys.stdout.flush()

    result = figures(params_file, folder / "model_figures.json", params["temp_c"])
    print("# logic (RTL in Icarus) against the model with these parameters")
    show("cold_start_us", result["cold_start_us"], ".3f")
    show("band_change_ppm", result["band_change_ppm"], ".1f")
    print(f"# worst band change: {result['band_change_worst']}")
    show("ramp_error_pct", result["ramp_error_pct"], ".4f")
    for pair, error in sorted(result["ramp_errors_pct"].items()):
        low, high = pair.split("/")
        show(f"ramp_error_{low}_{high}_pct", error, ".4f")
    print(f"# loop closed in bands {' '.join(map(str, result['bands_closed']))}")
    print(f"harness_failures = {len(result['failures'])}")
    for item in result["failures"]:
        print(f"# failure: {item}")


if __name__ == "__main__":
    main()
