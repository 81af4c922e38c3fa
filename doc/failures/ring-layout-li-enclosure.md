# li1 flush with the end contacts of the ring's tap strips

## What was run
`signoff run signoff/ring.toml --only drc` on the first GDS that layout/ring.py wrote.

## What was seen
Every error was li.5. The kit's KLayout deck found 7 and Magic's rules 28, at both ends of the three tap strips under the vss and vring rails and at the gate contact of XMSTN.

## Cause
li1 must overlap a licon by 0.08 um in at least one direction. The tap strips carried a 0.17 um high li1 strip that stopped at the edge of the last licon, so the end contacts had no overlap in either direction. The enb line stopped at the edge of XMSTN's gate contact in the same way. The source and drain columns passed, because their li1 runs past the end licons along the finger.

## Fix
The li1 of every tap strip now runs 0.08 um past its end licons, and the enb line runs 0.08 um past XMSTN's gate contact. DRC is clean in both decks since.
