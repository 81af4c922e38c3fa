# Logic: manual band mode taken during a search

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case manual_band_busy in the high-gain build: control written with the manual band bit 20 cycles into the cold-start search.

## What was seen
The write was taken (refused clear, control read 0x0d), and the loop locked in band 4, the trial band at the time of the write, where the search takes band 1.

## Cause
The band register follows the band in use only while manual mode is off, so the write froze it at the trial band. After the search the sequencer saw the band differ from the register and closed the loop again at the frozen band.

## Fix
A control write that changes the manual band bit while busy is refused and changes nothing. In a rerun of the case the write was refused, the loop locked in band 1, and the bit was taken both ways once the logic was idle.
