# Logic through the OpenROAD flow

The whole logic (clodra_logic and its modules) goes through the kit's stock OpenROAD flow on sky130hd by
one script, flow/flow.py, which `make flow` and the signoff bench flow both run. The script copies
flow/config.mk and flow/constraint.sdc into its build folder (build/flow, or the bench's own folder under
signoff) and runs the flow's Makefile there with WORK_HOME pointing at it, so nothing is written into the
flow's installation or the source tree.

## Flow

- Synthesis reads the RTL with read_slang (SYNTH_HDL_FRONTEND = slang) and runs with SYNTH_ARGS = -noabc.
- The floorplan is at 30% utilisation and global placement at a density of 0.45, neither timing nor
  routability driven, with every cell padded by one site. These cut the run time on this machine, and
  the repair steps after placement, after the clock tree and after global routing still see both corners.
- Timing is repaired with a setup margin of 0.05 ns and a hold margin of 0.1 ns at both corners
  (CORNERS = slow fast), and the detailed router runs with OR_SEED = 1.
- OpenROAD runs on two threads (NUM_CORES = 2, OMP_NUM_THREADS = 2), and idle OpenMP threads sleep
  rather than spin (OMP_WAIT_POLICY = PASSIVE), because CI runs the flow beside seven ngspice runs on
  eight cores. With a thread per core the load in a clean-clone CI run of 6fbf170 stood at 12 to 14,
  and the lock bench at tt took 948 CPU seconds there against 434 in a `signoff sim` run of the same
  commit at a load of about 9. Without the passive wait global placement took 560 CPU seconds in place
  of 12.

After the route the script reads the final database in OpenROAD three times. The first session extracts
the parasitics with OpenRCX and the platform's rules, runs check_antennas and counts the cells. The second
and third load one corner each, slow then fast, read the SDC with its derate and the extracted SPEF, and
print the worst setup and hold slack. The route violation count is the detailed router's last count,
which must agree with the markers in its report. Any failed step, missing report or unparsed line stops
the script with a non-zero exit.

| Corner | Liberty | Tap period |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 3.25 ns |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 2.15 ns |

Cell and net delays are derated by 5% (0.95 early, 1.05 late) in the SDC, so the flow repairs against the
same derate that the printed slacks carry. Both corners use the one nominal extraction rule set of the
platform. We have not timed them with the max and min RC of the kit.

## Clocks and ports

The reference is a 20 ns clock on clk. The tap counter counts both edges of tap, so tap is one clock whose
rising edges clock the rise counter and whose falling edges clock the fall counter. Its period is the top of
the highest band with the divider's 20% margin at each corner (1025 and 1538 MHz in the oscillator bench),
because the ring and the logic share the die and its process. The flow itself loads both corners at once
and repairs against the slow corner's tap, and the fast corner is then timed with its own.

| Ports | Input or output delay (max, min) | Reason |
|---|---|---|
| addr, wdata, we, re | 8, 0.5 ns | the host's flops on the same reference, with their wires |
| rdata | 8, 0 ns | the host samples it at the next edge, so the read mux has the middle 4 ns |
| rst_n | 8, 0.5 ns | released by a reference flop of the host, so recovery and removal are timed |
| pol | 2, 0.2 ns | taken by the PFD at up's rising edge |
| lwin | 7, 3 ns | taken by the PFD's copy of the reference delayed by the 4 to 6 ns window |
| n | 6, 0 ns | the divider takes it at the feedback edge, up to 6 ns ahead of the reference |
| rup, rdn, code | 16, 0 ns | the ramp pump's pulse within 4 ns of the reference edge |
| enables, presets, band, bw_lo, lock | 10, 0 ns | static for many cycles, settled within half a cycle |

Inputs are driven by a buf_2 and every output carries 20 fF. The setup uncertainty is 0.2 ns and the hold
uncertainty 0.05 ns on both clocks.

The tap domain has two crossings, and neither is a clock group or a full false path. count_en enters the tap
domain through two flip-flops on each edge, and counter_clear is released while count_en is low, so both are
bounded by one tap period (set_max_delay -ignore_clock_latency) with no hold check. The counts are read by
the reference two or more cycles after the counters have stopped, so that direction is bounded by one
reference period, again with no hold check.

## Results

From `signoff sim signoff/clodra.toml flow` of 2026-12-21 12:09 UTC on commit 68f0be2. Every figure comes
from the flow's own extraction of the routed logic.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | flow_route_violations, met |
| antenna_violations | 0 | flow_antenna_violations, met |
| setup_slack_slow_ns | 0.071 | flow_setup_slow, met |
| hold_slack_slow_ns | 0.283 | flow_hold_slow, met |
| setup_slack_fast_ns | 1.021 | flow_setup_fast, met |
| hold_slack_fast_ns | 0.127 | flow_hold_fast, met |
| cells | 6506 | |
| area_um2 | 65457 | |
| power_mw | 13.67 | |
| cpu_s | 1336 | |

cells and area_um2 count every standard cell except fill, decap, tap and end cells. The worst setup path at
the slow corner is the bus read, from addr through the read mux to rdata, and the tap counter's increment
follows with 0.12 ns. At the fast corner the worst setup path is the tap counter's increment and the worst
hold path its synchroniser.

power_mw is report_power at the fast corner (ff, 1.95 V, -40 °C) with clk at 50 MHz and tap at the fast
corner's 2.15 ns. It is vectorless: every input toggles at OpenSTA's default activity of 0.1 a cycle, and the
activity is propagated through the logic. Of the 13.67 mW, 8.0 mW is combinational, 2.9 mW is in the
flip-flops and 2.8 mW in the clock tree. With the input activity set to 0.2 on the same database the total
is 15.17 mW. The figure is high for a block that is idle between band changes,
and a figure for a given sequence would need the activity of the logic's bench.

The run took 7 minutes 25 seconds of wall time and 22 CPU minutes, with the machine at a load of about 3,
against our aim of 10 CPU minutes. Global and detailed routing took 18 of them, of which 5 went to the pin
access that each of the two steps makes for itself. Two runs without the cell padding (commits bcf465c and
883d84f, at a higher load) met every row with 0.070 ns of setup slack at the slow corner and took 29 and 30
CPU minutes. We have not separated the padding's share of the saving from the load's. Two earlier runs failed
at the slow corner, and their failure notes are flow-tap-period and flow-write-check.

On two threads (commit b23a65a, `python3 flow/flow.py`) the flow gave every figure of the table unchanged
except cpu_s, which read 1128, and took 18 minutes 5 seconds of wall time. The machine stood at a load of
7 to 14 through the run, with three lock and agreement bench runs and other work beside it. The clean-clone
CI run of 6fbf170, on a thread per core, had printed 1680 CPU seconds for the flow.

doc/plots/logic_layout.png shows the routing layers met1 to met5 of the run's GDS, drawn by
`klayout -zz -r doc/flow_plot.py -rd gds=FILE` from the GDS under that run's folder.
