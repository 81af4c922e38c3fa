#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from model import bandplan  # noqa: E402

TOP = "clodra_tb"

# Each build of the logic runs its own cases, both with the logic's own drift guard.
BUILDS = {"gain_high": round(1000 * bandplan.drift_guard()), "gain_low": round(1000 * bandplan.drift_guard())}


def build_folder(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cocotb"
    return Path(base) / name


def sources():
    """Every module of the logic and the testbench top, the top last."""
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if ROOT / "rtl/clodra_logic.sv" not in found:
        raise SystemExit("rtl/clodra_logic.sv is missing")
    return found + [HERE / "clodra_tb.sv"]


def simulate(module, folder, env, parameters=None):
    """Build the logic with the testbench top and run one cocotb module in Icarus."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, always=True, parameters=parameters or {},
                 timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
    log = folder / "sim.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                    extra_env=env, log_file=log)
    except Exception as error:
        print(f"simulation of {module} did not finish: {error}")
    return log


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"{path}: no log"


# LOGIC BENCH

def reset_test():
    """reset_unknowns from the logic's own reset test in Icarus.

    The test exits non-zero exactly when an output was unknown, so any other pairing of its
    exit status and its count means that it did not run to its end.
    """
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset"], capture_output=True, text=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", done.stdout, re.M)
    if len(found) != 1:
        print(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit("the reset test (make -C rtl reset) did not print reset_unknowns once")
    unknowns = int(found[0])
    if (done.returncode != 0) != (unknowns > 0):
        print(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit(f"the reset test exited with status {done.returncode} and {unknowns} unknown outputs")
    return unknowns


def logic(argv):
    parser = argparse.ArgumentParser(prog="run.py logic")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    unknowns = reset_test()
    cases = []
    for build, guard in BUILDS.items():
        folder = build_folder(f"cocotb_{build}")
        results = folder / "results.json"
        results.unlink(missing_ok=True)
        env = {"CLODRA_RESULTS": str(results), "CLODRA_BUILD": build, "CLODRA_CASES": ",".join(args.case),
               "CLODRA_G_PERMILLE": str(guard)}
        log = simulate("logic_cases", folder, env, {"G_PERMILLE": guard})
        if not results.is_file():
            print(tail(log))
            raise SystemExit(f"the logic bench ({build}) did not finish")
        summary = json.loads(results.read_text())
        if not summary.get("complete"):
            print(tail(log))
            raise SystemExit(f"the logic bench ({build}) stopped before its last case")
        cases += summary["cases"]

    failures = checks = 0
    for case in cases:
        checks += case["checks"]
        failures += len(case["misses"])
        print(f"case {case['name']}: {case['checks']} checks, {len(case['misses'])} failed, "
              f"{case['cycles']} cycles")
    checks += 1
    if unknowns:
        failures += 1
    for case in cases:
        for reason in case["misses"]:
            print(f"miss: {case['name']}: {reason}")
    if unknowns:
        print(f"miss: reset: {unknowns} outputs unknown in the reset test")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")


# FIGURE RUNS

def figures(argv):
    parser = argparse.ArgumentParser(prog="run.py figures")
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    from model.loop import load_params
    params_path, out = Path(args.params).resolve(), Path(args.out).resolve()
    try:
        params = load_params(params_path)
    except ValueError as error:
        raise SystemExit(str(error))
    temp = args.temp if args.temp is not None else params["temp_c"]
    out.unlink(missing_ok=True)
    folder = out.parent / f"cocotb_{out.stem}"
    log = simulate("figure_runs", folder,
                   {"CLODRA_PARAMS": str(params_path), "CLODRA_TEMP": repr(temp), "CLODRA_OUT": str(out)},
                   {"G_PERMILLE": round(1000 * params["drift_guard"])})
    if not out.is_file():
        print(tail(log))
        raise SystemExit("the figure runs did not finish")
    print(out.read_text())


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("logic", "figures"):
        raise SystemExit("usage: run.py logic | figures --params FILE --out RESULT.json [--temp T]")
    if sys.argv[1] == "logic":
        logic(sys.argv[2:])
    else:
        figures(sys.argv[2:])


if __name__ == "__main__":
    main()
