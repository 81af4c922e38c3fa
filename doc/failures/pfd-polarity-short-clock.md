# PFD: pol stuck at ss with low resistors

## What was run
The PFD bench at the four crossings of the crossings configuration, on the schematic, then hand decks of the bench's static cases with offsets from -100 to +100 ps.

## What was seen
At ss, 1.71 V, 125 C with low resistors and capacitors (ss_low_rc) the 100 ps lead read pol = 0, so pfd_pol_errors was 1. The hand decks showed pol never changing at that corner, whatever the offset. At ss with high resistors it did change, but a 60 ps lag still read as a lead.

| Case | ref to up (ps) | fb to dn (ps) | Reset pulse (ps) | pol from -100 to +100 ps |
|---|---|---|---|---|
| ss | 649 | 616 | 242 to 272 | reads 1 down to -60 ps |
| ss_low_rc | 648 | 616 | 228 to 259 | stuck at 0 |

## Cause
The polarity flip-flop is clocked by up, whose high time is only the reset pulse. The master-slave flip-flop needs a longer clock pulse than that at ss, so the slave did not always take the new value. The low resistor corner shortens the reset's poly delay by about 15 ps, which was enough to stop the flip-flop altogether. The paths from ref to up and from fb to dn did not change.

## Fix
up and dn each pass through the same pulse stretcher (a NOR of the signal and its copy four inverters later, then an inverter) before the flip-flop. Both edges are delayed alike, so the comparison is unchanged, and the clock stays high for the reset pulse plus four inverters. Hand decks then read the sign right for offsets of 50 ps and more at ss and ss_low_rc, and the PFD bench showed no pol error at the four crossings or at tt, ss and ff.
