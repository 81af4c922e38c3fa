# Lock bench operating point crawling at ff after the drift design

## What was run
`signoff sim signoff/clodra.toml lock --corner ff` on commit 4e8354a, the first merge of the new bias,
the OTA with lvt mirrors, the drift guard of 4.5% and the drift design of the current source. Then the
probe deck of that run by hand with the start-up file that signoff writes (`set ngbehavior=hsa`,
`set ng_nomodcheck`), each variant with one block taken back or one device changed.

## What was seen
The probe run sat in its transient operating point (ring off, 10 us) for over 12 CPU minutes, where it
took about 30 s before. By hand:

| Variant of the probe deck at ff | Result |
|---|---|
| as merged | still in the transient operating point after 4 minutes, stopped |
| current source of 6fbf170 | 63 s |
| bias of 6fbf170 | still running after 4 minutes, stopped |
| V-I resistor's xhigh_po part as high_po | 58 s |
| share switch Mse at its old width | transient operating point failed at once (time step too small) |
| without the triode NMOS of the share | transient operating point failed at once |
| xhigh_po part moved next to Mv, the three high_po next to the enable switch | 52 s |

Without signoff's start-up file the deck as merged ran in 65 s.

## Cause
While en is low the V-I converter's resistor string floats between Mv's source and the open enable
switch, held only by the 1 TOhm shunts. With the xhigh_po part at the switch end, the transient operating
point took tiny steps through the whole 10 us. The cause inside the resistor model was not traced.

## Fix
The xhigh_po part sits next to Mv (commit 16b8649). The series string is the same. The current source bench at tt
gave the same headroom (135.6 mV) before and after the move. The lock bench was then run at tt, ss and ff
on the final design.

## Taken back
The drift design, and with it the xhigh_po part, was taken back (commit b8dc046, failure note vco-drift-share-state).
