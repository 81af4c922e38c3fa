# Logic: coarse count rejects a band that reaches

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case search_near_reach in the high-gain build (g = 6.5%): the band counted coarse at the second step (band 4) or the first (band 8) tops at 860, 870 or 880 MHz, the faster bands fail the 750/800 bottom check, and the tap is shifted over eight phases of one tap edge. The expected band comes from the search in whole counts in the band plan of the loop model.

## What was seen
A band topping at 870 MHz reaches 750/800 (139.2 counts at W = 16 against 139), yet the search ended in no_band at 6 of 8 phases with band 4 and at 5 of 8 with band 8. At 860 and 880 MHz every phase gave the rule's result.

## Cause
The coarse count (W = 8) accepted a band only from 70 counts, so 870 MHz (69.6 counts) failed at the phases that read 69. The search then took a faster band, whose bottom was too high.

## Fix
A coarse count decides only when it clears half the fine reach by a whole count: 71 or more passes and 68 or less fails for 750/800. A count in between is repeated at once for the same band at W and decided against the fine reach. In a rerun of the case the search took the rule's band at every top and phase: band 4 or band 8 at 870 and 880 MHz, and no_band at 860 MHz, where the faster band's bottom check fails as the rule says.
