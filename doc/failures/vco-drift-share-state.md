# Drift design of the current source: wrong operating state in the whole deck

## What was run
The clean-clone `.ci/run` of commit fda6f3c, with the drift design of the current source (share poly 1.25
times longer with a triode NMOS beside it, a quarter of the V-I resistor in xhigh_po, the kick filter) and
the search's guard at 4.5%. Then the agreement bench's probe deck at ss from that run by hand, with
signoff's start-up file, once with each version of vco_ctrl, and its operating point alone.

## What was seen
The agreement bench at ss gave step_error_pct = 344.6 against 20. Its probe, open loop in band 6 at
vc = 0.754 V, where the band's curve gives about 400 MHz, ran at 811 MHz, so the vc trim came out at
-0.60 V and the step ran at 282 MHz. The agreement bench at ff sat in its step run for over 12 CPU minutes.

| vco_ctrl in the probe deck at ss | Probe frequency | Supply current at the operating point (ring off) |
|---|---|---|
| design before the drift work | 418.7 MHz | 0.66 mA |
| drift design (commit 4e8354a) | 281.8 MHz | 0.68 mA |
| drift design with the kick filter (commit fda6f3c) | 810.1 MHz | 9.77 mA |

The lock bench at tt, ss and ff and the current source and oscillator benches, which start the share from
the bias and not from an operating point of the whole deck, met their rows on the same design.

## Cause
The share's loop of Mc1 and Mc2, with the triode NMOS beside its poly, has more than one state that the
operating point can land in, and the transient operating point of the whole deck found a wrong one. With
the kick filter it settled with about 9 mA through the share. The states were not traced device by device.

## Fix
The current source went back to its design before the drift work, and the search's guard back to 6.5%
(commit b8dc046), since the 4.5% guard needs the drift design. The drift design stays as a candidate. It
needs a share whose loop has a single state, shown by an operating point of the whole deck at every corner
before a merge, and then the agreement bench at every corner.
