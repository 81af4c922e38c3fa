#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": HD_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": HD_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
POWER_CORNER = "fast"
THREADS = 2

# Extraction, antennas and cell count on the final database
LAYOUT_TCL = """
read_db $::env(FINAL_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(FINAL_SPEF)

set violations [check_antennas -report_file $::env(ANTENNA_REPORT)]
puts "antenna_nets = $violations"

set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  set type [$master getType]
  if {$type in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* $type]} continue
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} $name]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
"""

# One corner a session, with the SDC's derate and the extracted parasitics
CORNER_TCL = """
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

check_setup -verbose > $::env(SETUP_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(PATH_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $::env(PATH_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(PATH_REPORT)
puts [format "setup_slack = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack = %.4f" [sta::worst_slack -min]]
if {$::env(CORNER_POWER)} {
  report_power -digits 6
}
"""


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"flow: {' '.join(map(str, command))} failed with {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name, source):
    found = re.findall(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M)
    if len(found) != 1:
        sys.exit(f"flow: no single '{name}' line in {source}")
    return float(found[0])


def openroad(script, log, env, cwd):
    tcl = Path(cwd) / (Path(log).stem + ".tcl")
    tcl.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], log, env, cwd)


def slack(text, name, corner):
    value = figure(text, name, corner)
    if abs(value) > 1e3:
        sys.exit(f"flow: {name} at {corner} is {value}, so no path was timed")
    return value


def antenna_violations(text):
    found = re.findall(r"Found (\d+) net violations", text)
    returned = figure(text, "antenna_nets", "check_antennas")
    if len(found) != 1 or int(found[0]) != returned:
        sys.exit("flow: check_antennas printed no single net count, or one that differs from its result")
    return int(returned)


def power_mw(text):
    total = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", text, re.M)
    if len(total) != 1:
        sys.exit("flow: no single Total line in report_power")
    return float(total[0][3]) * 1e3


def route_violations(logs, reports):
    log = (logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        sys.exit("flow: the detailed router's log has no violation count")
    report = reports / "5_route_drc.rpt"
    listed = report.read_text().count("violation type") if report.exists() else 0
    if int(counts[-1]) != listed:
        sys.exit(f"flow: the router counted {counts[-1]} violations and its report lists {listed}")
    return int(counts[-1])


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    design = work / "design"
    design.mkdir(parents=True)

    # RUN-TIME COPY
    for name in ("config.mk", "constraint.sdc"):
        shutil.copy(SOURCE / name, design / name)

    # OpenROAD gets two threads, and idle OpenMP threads sleep rather than spin, because CI runs the flow
    # beside seven ngspice runs on eight cores and a thread per core starved them.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), CLODRA_ROOT=str(ROOT),
               NUM_CORES=str(THREADS), OMP_NUM_THREADS=str(THREADS), OMP_WAIT_POLICY="PASSIVE",
               PDK_ROOT=str(PDK_ROOT))

    # STOCK FLOW
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
         f"WORK_HOME={work}", "finish"], work / "make.log", env, work)

    tail = Path("sky130hd") / "clodra_logic" / "base"
    results, logs, reports = work / "results" / tail, work / "logs" / tail, work / "reports" / tail
    final = results / "6_final.odb"
    if not final.exists():
        sys.exit(f"flow: no {final}")

    env.update(FINAL_ODB=str(final), FINAL_SPEF=str(work / "6_final.spef"),
               RCX_RULES=str(FLOW_HOME / "platforms/sky130hd/rcx_patterns.rules"),
               ANTENNA_REPORT=str(work / "antennas.rpt"), FLOW_SDC=str(design / "constraint.sdc"))

    # FIGURES
    violations = route_violations(logs, reports)
    layout = openroad(LAYOUT_TCL, work / "layout.log", env, work)
    antennas = antenna_violations(layout)
    slacks = {}
    power = None
    for corner, lib in CORNER_LIBS.items():
        setup_report = work / f"setup_{corner}.rpt"
        env.update(FLOW_CORNER=corner, CORNER_LIB=str(lib), PATH_REPORT=str(work / f"paths_{corner}.rpt"),
                   SETUP_REPORT=str(setup_report), CORNER_POWER="1" if corner == POWER_CORNER else "0")
        text = openroad(CORNER_TCL, work / f"timing_{corner}.log", env, work)
        if not setup_report.exists() or setup_report.read_text().strip():
            sys.exit(f"flow: check_setup at {corner} is missing or not clean, see {setup_report}")
        slacks[corner] = (slack(text, "setup_slack", corner), slack(text, "hold_slack", corner))
        if corner == POWER_CORNER:
            power = power_mw(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"cells = {int(figure(layout, 'cells', 'the cell count'))}")
    print(f"area_um2 = {figure(layout, 'area_um2', 'the cell count'):.1f}")
    print(f"power_mw = {power:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
