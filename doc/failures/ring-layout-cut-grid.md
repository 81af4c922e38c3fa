# Contacts off the grid after a trial resize of the ring

## What was run
The size table of layout/ring.py was changed in a scratch copy to a larger ring and bank, with circuits/ring.spice changed alike, and `signoff run signoff/ring.toml --only drc,lvs` was run on it. The point was to see that a resize is only a change of numbers. These sizes were not kept.

| Device | Trial size |
|---|---|
| stage | PMOS 10 um, NMOS 5 um, 5 fingers |
| keeper | PMOS 5 um, NMOS 2.5 um, 3 fingers |
| XMSTN | 1.5 um, 2 fingers |
| bank | MIM 5 x 10, 5 x 5, 2.5 x 5 and 2.5 x 2.5 um, switches 6, 3, 1.5 and 0.75 um in 2, 1, 3 and 1 fingers |

## What was seen
DRC failed with 64 licon.2 errors in each deck, all in the keeper, and with npc.2 and poly.2 errors at XMSTN. LVS matched.

## Cause
A keeper finger of 5/3 um is 1.665 um on the grid, and its contact column was centred on a middle that fell half a grid step off. Each licon was then rounded to the grid by itself, and some neighbours ended up 0.165 um apart. XMSTN drew a poly pad with its own npc on every gate, and at two fingers the pads sat 0.44 um apart.

## Fix
Only the first cut of a column is rounded to the grid, and the others follow at the exact pitch. The gates of XMSTN now share one poly bar with one contact, as the bank switches do. The trial sizes then passed DRC and LVS, and so did a second trial with the stage and keeper at L = 0.3 um.
