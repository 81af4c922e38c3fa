# Band bank ratio short at the fast corner

## What was run
The ring bench of the ring's own configuration (`signoff sim signoff/ring.toml ring_bank`) on the schematic of the ring, fed through a 1:10 PMOS mirror with the output devices and vring filter of vco_ctrl, with the ring buffer's input as its load. Both bands run at the same ring current, 780 uA in the bench. The rows at 690 and 1000 uA come from the same bench with RING_UA changed in a working copy.

## What was seen
Band 0 over band 15 is 2.59 at ff, against the row's 2.6. The other corners pass.

| Corner | Ring current (uA) | Band 0 (MHz) | Band 15 (MHz) | Ratio |
|---|---|---|---|---|
| tt | 780 | 989.8 | 352.0 | 2.812 |
| ss | 780 | 957.2 | 314.7 | 3.041 |
| ff | 780 | 1016 | 392.3 | 2.590 |
| ff | 690 | 922.2 | 355.0 | 2.597 |
| ff | 1000 | 1225 | 475.4 | 2.577 |

## Cause
The ratio follows the capacitor corner, 3.04 with the MIM high at ss and 2.59 with it low at ff. At ff the bank capacitors shrink while the stage, keeper, buffer and wire capacitance that every band carries does not, so the bank's share of the node capacitance falls. The process, temperature and capacitor settings of the corners were not run apart, so this is the likely cause rather than a measured one. The ring current is not the cause, because the ratio moves by only about 0.01 per 100 uA at ff, and at 690 uA, where band 15 sits at the band plan's bottom at ff, it is still 2.597.

## Fix
The bank was not enlarged. The drawn ring (layout/ring.py) shares diffusion between fingers, so its stage outputs carry less junction capacitance than the schematic's single-finger ad and as, and its wiring adds 15 to 19 fF to each output. On the extracted ring at 780 uA a development run of `signoff run signoff/ring.toml` gave 3.06 at tt, 3.30 at ss and 2.81 at ff, so the row is met with the present bank. The README's results table gives the figures of the last CI run.
