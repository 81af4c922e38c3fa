# Logic: modulator left dithering after a ramp stopped by start

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case aborted_ramp in the high-gain build: pair 750/800 calibrated, then at 800 MHz target 15 was written, control 0x08 ten cycles into the ramp and 0x09 after it. The bench now checks on every cycle outside a ramp that the divider modulus equals the sequencer's.

## What was seen
After the restart the loop locked at 750 MHz, but n was off 15 in 96 of the next 400 cycles. The per-cycle rule broke just after the stop (n 15 against the sequencer's 16), and the output was enabled 4890 ppm from 750 MHz.

## Cause
The modulator's accumulators were cleared only at the normal end of a ramp. A stop through the start bit left the first accumulator holding the ramp's fraction, and with a fraction of 0 the second stage kept adding it, so its carry toggled n by one in about a quarter of all cycles until the next complete ramp.

## Fix
The ramp clears the modulator on a stop as well as at its end. In a rerun of the case, n stayed at 15 through the 400 cycles and the per-cycle rule held.
