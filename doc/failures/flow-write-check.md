# Flow: bus write check through two multipliers

## What was run

The logic's flow (`python3 flow/flow.py`) with the tap's period set by the corner, 30% utilisation, and global
placement neither timing nor routability driven, on the register block of 4e81b36.

## What was seen

| Figure | Value |
|---|---|
| setup_slack_slow_ns | -0.415 |
| setup_slack_fast_ns | 1.081 |
| hold_slack_slow_ns, hold_slack_fast_ns | 0.464, 0.114 |
| route_violations, antenna_violations | 0, 0 |
| CPU | 37 minutes |

The worst path at the slow corner started at wdata[2] (8 ns input delay) and ended at regs.code_need[12], 13.5 ns of
logic in a 20 ns period.

## Cause

The register block registers the largest trim entry times 25 so that a length write is checked quickly. The operand
of that product was chosen by the trim write itself (wdata when it is written and larger than the largest entry), and
that write is only accepted once wdata times 25 has been compared with the ramp length. A bus write thus passed one
multiplier, a 16-bit comparison and then a second multiplier.

## Fix

The write's product wdata times 25, which the comparison has already formed, is chosen after the multipliers, and the
largest entry is multiplied on its own. A Yosys equivalence check of the old and the new register block (equiv_make,
equiv_simple -seq 2, equiv_induct) proved all 124 compared signals equal, and the logic's bench passed with 1093
checks and no failure. The next run met every row, with 0.070 ns of setup slack at the slow corner.

The flow's OpenMP threads were set to sleep when idle in the same run, which cut global placement from 560 to 12 CPU
seconds on the shared machine.
