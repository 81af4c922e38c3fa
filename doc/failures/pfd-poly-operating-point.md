# PFD: window delay settles at hundreds of volts

## What was run
The PFD bench at tt after the window delay's input was moved from the dn flip-flop to the dn output buffer. The delay charged a 2 kOhm/sq poly resistor and a MIM capacitor through a PMOS switch and cleared the capacitor with an NMOS.

## What was seen
The supply drew 9.7 mA. The operating point put the resistor's switched end at -432 V and the capacitor at 19 V, and the transient kept that state.

## Cause
The kit's 2 kOhm/sq resistor model has a voltage term that turns its resistance negative at a few hundred volts. With the PMOS switch off, the resistor's far end floated, and the operating-point solver found that spurious solution. Small changes elsewhere in the netlist decided whether it did.

## Fix
The resistor is now driven by an inverter at one end and held by the clearing NMOS at the other, so neither end floats. The reset delay resistor, whose far end drives only a gate, uses the 300 Ohm/sq poly, whose model is linear. Other blocks that leave one end of a 2 kOhm/sq resistor on a gate alone can meet the same trap.
