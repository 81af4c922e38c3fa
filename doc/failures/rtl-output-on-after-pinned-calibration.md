# Logic: output enabled after a calibration that pinned its code

## What was run
The cocotb logic bench, case calibration_pinned (`python3 rtl/cocotb/run.py logic --case calibration_pinned`), on the logic as landed at 3fbd0d1. The model runs at typical K_vco with the ramp pump at a tenth of its LSB, so code 255 gives 1.3 uA where the 750 to 800 MHz ramp needs 2 uA. After a cold start to 800 MHz a move to 750 MHz starts the calibration of the untrimmed pair 750/800 from its seed of 41.

## What was seen
The calibration reached its pinned exit within the bound of 255 ramps of 235 cycles each: busy fell 22323 cycles after the move, after 215 ramps, with the entry at 255 and eor set, and the output stayed off through every calibration ramp. The sequencer then went to its lock state and enabled the output at 750 MHz 68 cycles after the last ramp, with eor set. That is the case's one miss.

## Cause
A calibration that ends because the entry is pinned is treated like one that converged. The lock state enables the output from lock alone and never looks at eor, although the pair's ramps will now fall short by a third.

## Fix
A calibration that ends with its entry pinned now sets a hold-off in the sequencer, and the lock state keeps the output off while it is set. The next target write or calibrate command clears it. After the change the case passes (`python3 rtl/cocotb/run.py logic`, 0 failures in 1093 checks).
