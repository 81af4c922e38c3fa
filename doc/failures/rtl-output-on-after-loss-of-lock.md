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
Not made here, because the RTL is outside this change. The sequencer must drop out_en when lock falls in the lock state, wait for lock again within the relock time-out and enable the output only from lock, as after a band change. The case stays in as a listed miss until then.
