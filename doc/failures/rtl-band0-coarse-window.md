# Logic: band 0 counted at the coarse window

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case search_near_reach in the high-gain build (g = 6.5%): band 0 tops at 860, 870 or 880 MHz, every other band at 830 MHz or below, and the tap shifted over eight phases of one tap edge.

## What was seen
With band 0 at 870 MHz, which reaches 750/800 at W = 16, the search ended in no_band at 4 of 8 phases.

## Cause
When every count of the binary search failed, band 0 was counted at W = 8 against 70 counts, and 870 MHz reads 69 at 40% of tap phases.

## Fix
Band 0 is counted at W and decided against the fine reach, like the last two steps. In a rerun of the case band 0 was taken at 870 and 880 MHz at every phase, and no_band was given at 860 MHz as the rule says. The case every_band_slow now expects band 0's count at W = 16.
