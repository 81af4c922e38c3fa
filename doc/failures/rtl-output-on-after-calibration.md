# Logic: output enabled away from the target after calibration

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic) with the loop model at its nominal parameters, on two versions of the sequencer.

## What was seen
| Version | Case | Output enabled at |
|---|---|---|
| normal ramp after calibration went straight to the lock state | ramps_400_450 | 5874 ppm below 450 MHz |
| calibration returned to its origin, output on there, then the move | refused_writes, trim_from_reset_low, ramp_lengths, ramps_400_450 | 66670 ppm from 750 MHz, 111117 ppm from 450 MHz |

## Cause
In the first version the ramp that followed calibration ran with the output off, and the lock state enabled the output one cycle after the ramp ended. The lock flag had stayed set through the ramp, so the loop was still settling. In the second version the output came on at the old operating point while the target register already held the new one.

## Fix
A ramp that runs with the output off is now followed by a settling wait of at least 64 cycles with lock set, and the lock state only enables the output while lock is set. Calibration before a pair's first use ends at the far side of the pair, which is the target of the move, and the output comes on there. The bench then ran with no miss.
