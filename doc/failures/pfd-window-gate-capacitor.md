# PFD: lock window corners with a gate capacitor

## What was run
The PFD bench at tt, ss and ff with the window delay's MIM capacitor replaced by a PMOS gate (W = 2 um, L = 2 um) whose channel sits at vdd, so the gate is in inversion while the ramp rises to the trip point. The ref line is 42 um of 2 kOhm/sq poly and the dn line 31 um. The kit's thin oxide is 3.7% thicker at ss and thinner at ff, so the gate capacitor moves against the resistor, while the MIM capacitor moved with it by 11%. Two variants were also run: the sense inverter at L = 0.5 um (lines 51 and 38 um), and the clearing NMOS at W = 0.42 um.

## What was seen
| Version | tt lag / lead (ns) | ss lag / lead (ns) | ff lag / lead (ns) |
|---|---|---|---|
| MIM capacitor (before) | 5.15 / 5.45 | 6.95 / 7.35 | 3.75 / 4.05 |
| PMOS gate capacitor | 4.95 / 4.85 | 5.95 / 5.95 | 4.05 / 3.95 |
| and sense inverter at L = 0.5 um | 5.05 / 4.85 | 6.25 / 6.15 | 4.05 / 3.95 |
| and clearing NMOS at W = 0.42 um | not run | 5.85 / 5.85 | 3.95 / 3.85 |

In hand runs the delay cell alone moved by less than 5% over -40 to 125 C and a 5% supply step at tt, against +21% at ss and -18% at ff.

## Cause
The gate capacitor brings the ss to ff ratio of the window from 1.96 to 1.51, while 4 to 6 ns allows 1.5. The rest comes from the gate delays around the ramp (the input inverters, the sense inverter and, on the lag side, the flip-flop and reset), which run 1.75 times slower at ss than at ff. A shorter sense inverter removes part of its gate capacitance, which likely tracked against the resistor as well, so the spread grew. The window edges are read in 0.1 ns steps, so the ff lead edge sits one step below 4 ns.

## Fix
The PMOS gate capacitor version is kept, with the ff lead edge 0.05 ns short. Closing the last step needs about 3% more compensation, for example a resistor type with a smaller corner spread, or a window referred to the reference period instead of an on-chip RC.
