# Logic: ramp length taken in the middle of a ramp

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case length_at_ramp_start in the high-gain build: at 750 MHz after calibration, target 16 and then ramp_length 50, with 0 to 3 idle bus cycles between the two writes.

## What was seen
With the length written on the next bus cycle, or one cycle later, the ramp pump ran for 50 cycles at code 26, the code for L = 25 (13 expected at L = 50), and the output reached 820.5 MHz while enabled. loss_of_lock was set, and n was 17 just after the ramp. With two or three idle cycles the ramp waited for the new length and ran correctly.

## Cause
The ramp block took a new length whenever no ramp was active, and its start pulse arrives one cycle before active rises. A length that changed at the edge where the sequencer issued the start was taken in that same cycle: the ramp started with the old step and code, and the divider by L then replaced the length and step part way through, so the ramp ran twice as long with the pump code of the old length.

## Fix
The ramp block holds a length change off while a start is pending, so the ramp runs with the old length and its own code, and the new length applies from the next ramp. In a rerun of the case every ramp ran at the code of the length it used, and the output stayed within 394 to 806 MHz.
