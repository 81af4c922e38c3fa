# Model bench: pair 700/750 never ramped at ff

## What was run
The model bench at ff in the clean-clone CI runs of 76df2c6, 8da1942 and 83bb01b, 2026-12-21 (logic in Icarus against the model with the parameters measured at ff).

## What was seen
Every run printed harness_failures = 1 with "pair 700/750: no ramp within one band", so no ramp error of that pair was measured at ff. No row judges it. tt and ss ramped every pair.

## Cause
The bench reaches a pair that only saw band changes from 16, so that the search takes the pair's band. For 700/750 the first move, 16 to 15, is adjacent and ramps in the band of 750/800, and at ff the search takes different bands for 700/750 and for its neighbours. The logic did what it should: a move is a ramp only in the band that the search took for that pair.

## Fix
A pair still without a ramp is now reached by a jump up from two below, which searches for the pair itself, and is then ramped up and down. At ff (signoff sim, after the change) the 700/750 ramp gave 0.451% and harness_failures = 0. The row ramp_error at ff moved from 0.338 to 0.386%, since the moves ahead of the last 750 to 800 MHz ramp, and with them the ramps that trim that pair, are no longer the same.
