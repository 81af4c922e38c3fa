# Ring keepers too weak to break the common-mode latch

## What was run
The ring alone, fed 1 mA into vring, band 0, with `.nodeset` putting every stage's p and n outputs at the same level (the common-mode latched state of the four-inverter common-mode loop). The main inverters were lvt NMOS 4/0.15 and PMOS 8/0.15, the keepers lvt NMOS 0.84/0.3 and PMOS 1.68/0.3.

## What was seen
The operating point settled at p0 = n0 = 1.43 V with vring at 1.53 V and the ring never oscillated in 60 ns. The supply current flowed as crowbar current through the latched stages.

## Cause
The cross-coupled keeper pair has to supply a differential loop gain above one at the latched point. At about a fifth of the main inverter's strength and twice its length it does not, so the latched state is stable.

## Fix
The keepers were made half the main inverter's width at the same length (lvt NMOS 2/0.15, PMOS 4/0.15). From the same latched state the ring now reaches its third full-swing edge after 14 ns at tt. The ring start-up bench keeps this case as a row at every corner.
