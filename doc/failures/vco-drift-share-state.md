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
The share was not the cause. A sweep made for the design review, with the share's loop broken at
Mc2's gate and the bias feeding ib, found one state besides the zero state that the kick removes, at
ss, ss_low_rc and tt, on this design and on the one before it; it was not rerun here. The wrong state
was in the V-I converter. With en low, Mve was
open and the resistor string carried no current, so nothing set its voltage. The kit's xhigh_po model
turns negative beyond about 4.9 V across the quarter part, and the same review's cut-down probe deck
settled with svx at -17.1 V, sr at +94.1 V and about 9 mA through the part. The repairs tried here are
in the failure note vco-xhigh-po-string.

## Fix
The current source went back to its design before the drift work, and the search's guard back to 6.5%
(commit b8dc046). The drift design's share later came back with a V-I resistor of high_po only and
was taken back again, because its band plan at ss missed vco_gain_high (failure note
vco-drift-mended-guard). The present current source keeps two PMOS switches that tie the string and
the mirror's gate to vdd while en is low, and the lock and agreement benches check the current
source's nodes at every whole-deck operating point (failure note vco-xhigh-po-string).
