# Logic: divider back at the old modulus for one cycle after a ramp

## What was run
The smoke testbench of the logic (make -C rtl smoke) with a trace of n, the ramp's own modulus and the sequencer's modulus around the end of each ramp.

## What was seen
One reference cycle after every ramp the divider modulus returned to the value before the ramp (16 after a ramp from 800 to 750 MHz, 15 after one back), then took the new value. That is a whole divider count of phase error kicked into the loop at the end of each ramp.

## Cause
The modulator took its integer part from the ramp while the ramp was active and from the sequencer otherwise. The sequencer updates its modulus on the ramp's done pulse, one cycle after active falls, so for that cycle the modulator saw the sequencer's old value.

## Fix
The ramp keeps the modulator through its done cycle as well. The smoke testbench now checks that n holds the destination for twelve cycles after every ramp.
