# Logic: output left on after loss of lock

## What was run
The cocotb logic bench, case loss_of_lock (`python3 rtl/cocotb/run.py logic --case loss_of_lock`), on the logic as landed at 3fbd0d1. The model runs at K_vco +30% and ramp LSB +25%. After a cold start to 800 MHz with lock and the output on, the loop is disturbed once in each of two runs: fb delayed by half a reference cycle (10 ns), and the band in use made 15% slower at every vc.

## What was seen
| Disturbance | Lock fell | loss_of_lock | Output | Relock with the output on |
|---|---|---|---|---|
| fb 10 ns late | yes | set, held through the relock, cleared by the read that returned it | never off | yes |
| band 15% slower | yes | set, held through the relock, cleared by the read that returned it | never off | yes |

Two misses, one for each disturbance: the output stayed enabled through every dirty cycle until lock was set again.

## Cause
In the sequencer's lock state the output enable is `out_request && (out_en || lock)`, so once on it stays on through a slip, and the state never leaves for a relock when lock falls. The tile clock then runs while the loop is outside the 4 ns window.

## Fix
The lock state now sets the output enable from `out_request && lock`, so the output goes off on the first dirty cycle and comes on again only after the detector has counted its 64 clean cycles. A loop that cannot find its way back keeps the output off, with loss_of_lock set for the register reader. After the change the case passes in both runs (`python3 rtl/cocotb/run.py logic`, 0 failures in 1093 checks).
