# PFD: reset pulse three times too long

## What was run
The PFD bench at tt, with the first cut of the PFD: minimum-size master-slave flip-flops, a reset path of NAND, inverter, poly RC (20 kOhm and 8 fF MIM), two inverters and the enable NAND.

## What was seen
The up and dn pulses at zero offset were 640 ps wide (limit 150 to 300 ps). The RC stage alone took 212 ps, and each gate of the loop took 60 to 130 ps because the flip-flop outputs drove the output stages, the polarity flip-flop and the window logic.

## Cause
Too many stages in the reset loop, and too much load on the flip-flop outputs. The reset also needs no inversion pair, because rst = NAND(NAND(uq, dq), en).

## Fix
The loop is now NAND, a 5 kOhm poly resistor, the enable NAND and the flip-flop's reset NOR, with wider NMOS in those gates. The polarity and window logic take up and dn from the output buffers. The pulse is 199 to 212 ps at tt and 179 to 264 ps over tt, ss and ff in hand runs.
