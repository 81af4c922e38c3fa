# Logic: trim entry accepted beyond code 255

## What was run
The cocotb logic bench (python3 rtl/cocotb/run.py logic), case clipped_code in the low-gain build with the ramp pump at 0.53 of its LSB: length 10 written with the seeds, then trim entries 110, 103 and 102 for pair 750/800, then six ramps in that pair.

## What was seen
Length 10 was accepted, which is right, as the largest seed needs code 185. Entries 110 and 103 were accepted too, although they need codes 275 and 257.5. From entry 102 the ramps raised the entry to 103 up to 108, each ramp at the clipped code 255, and eor was never set. A check added to the case after that run, and run on the same logic, wrote trim 200 at L = 25 and then length 19 after 0, 1 or 2 idle bus cycles: with 0 or 1 the length was accepted, although 200 needs code 263 at L = 19.

## Cause
Only the length write was checked against the largest entry. A trim write was checked only against busy, and the trim flagged eor only for an entry pinned at 255, so an entry that the length scales past 255 could climb with no effect on the pump and no flag. The largest entry reached the length check two edges after a trim write, so a length written right after it was checked against the old entries.

## Fix
A trim write is refused when its entry scaled by 25/L passes 255, and a raise while the ramp's code is at 255 sets eor and leaves the entry as it is. The written entry goes into the largest entry and the length check's bound at the edge of the write. In a rerun of the case the writes of 110 and 103 and the length 19 were refused, and a ramp at code 255 set eor with the entry left at 102.
