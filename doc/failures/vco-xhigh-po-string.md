# Current source: the xhigh_po part of the V-I resistor and the whole deck's operating point

## What was run
The drift design of the ring current source (commit fda6f3c: share poly with a triode NMOS beside it,
a quarter of the V-I resistor in xhigh_po, the kick filter) was brought back on the present tree, and
three repairs of its V-I resistor were tried. Each was checked with the corner decks that `signoff sim
signoff/clodra.toml agreement --corner ss` wrote (extracted ring, schematic of the rest, ss at 125 C,
1.71 V): the model bench's band-top run (mp_tops), the agreement bench's probe deck cut to an `op`, and a
DC sweep of vc from 0.4 to 1.3 V on the bias block and vco_ctrl with vring held at 0.9 V.

## What was seen

| V-I resistor and enable | Check | Result |
|---|---|---|
| as fda6f3c (xhigh_po next to Mv, Mve at the string's foot) | probe deck `op` | sv, svx and sr all at 4.32 V, above vdd, with no current in the string |
| the same with kit junction diodes (pd2nw to vdd, pw2nd to vss) on both ends of the xhigh_po part | mp_tops | transient operating point failed, timestep too small; without the diodes the same deck ran |
| enable moved to Mv's gate (transmission gate and pull-down), string tied to vss | DC sweep of vc | normal up to vc = 0.8 V, then sv = 7021 V and svx = -15 V from vc = 0.9 V on |
| enable moved to Mv's gate, the string all high_po | DC sweep, probe `op` | normal over the sweep, string at vss in the `op` |
| Mve at the foot, string all high_po, a PMOS tie to vdd while en is low | probe `op` | string at vdd, supply 0.714 mA |
| the same | deck_op bench at ss_low_rc | v, the mirror's gate, 6.2 and 14.1 mV over vdd in bands 0 and 8 |
| the same with a second PMOS tying v to vdd while en is low | deck_op bench at ss_low_rc | no node beyond a rail, supply 0.87 to 0.91 mA |

## Cause
The kit's xhigh_po model bends its body resistance by a fitted square root of the voltage across it,
which passes through zero near 4.9 V for this part and is negative beyond. On that branch the part
drives between about 10 mA (far beyond) and any current (near 4.9 V) uphill. Any loop through the part
that can carry that current, a junction diode or an off switch at tens of volts included, then gives
a second solution, so clamps cannot remove it. The DC sweep shows that Newton reaches it from a normal
point. A string that floats while en is low, as the one with Mve at its foot did, has no defined
voltage at all, so the operating point placed it where the solver left it.

## Fix
The V-I resistor is high_po only, as before the drift work. Mvt ties the string and Mvh the mirror's
gate to vdd while en is low, since with the string tied the leakage of Mv (lvt, 120 um wide) lifted v
over vdd. The xhigh_po part's slope is not replaced. The drift design's share with this
string was then taken back as well (failure note vco-drift-mended-guard), and the ties stay on the
design before the drift work. The lock and agreement benches now print the supply current and the worst node of the
current source beyond a rail at every whole-deck operating point, with rows on both, and the crossings
run the same check on a bench of their own (deck_op).
