# Model bench: the figure runs built the logic at g = 8%

## What was run
While the drift guard was moved to 4.5%, every reader of G_PERMILLE was traced. No run was made at the old setting.

## What was seen
`python3 rtl/cocotb/run.py figures`, which the model bench calls for cold_start, band_change and ramp_error, built the testbench top without parameters. clodra_tb.sv kept its own default of G_PERMILLE = 80, so the logic in those runs searched at g = 8%. The parameters that the same bench measured carry drift_guard from the logic's parameter (6.5% then), and the model takes its operating point and its fully measured band curves from the search at that guard.

## Cause
The figure runs called the build without parameters, unlike the logic bench, whose two builds pass the guard.

## Fix
The figure runs now build the logic with G_PERMILLE from the drift_guard of their parameters. The testbench top's default, 80, is no longer used by them. The model bench at tt, ss and ff of commit a07e200 ran this way (figures in the failure note rtl-guard-old-thresholds). The model figures of earlier CI runs, up to that of commit d8a6aa7, come from the logic at 8%. They were not rerun at 6.5%.

The guard went back to 6.5% (commit b8dc046, failure note vco-drift-share-state), and this fix was kept, so the model bench's figure runs now search at 6.5%.
