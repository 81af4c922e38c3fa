# MASH output register on an inverted clock

## What was run
The first version of the modulator held its output n in falling-edge flops with an asynchronous reset to 16. We synthesised it with Yosys and mapped it onto the sky130 HD cells (`dfflibmap` and `abc` with the typical HD Liberty), then read the netlist.

## What was seen
Bits 0 to 3 of n mapped onto `sky130_fd_sc_hd__dfrtn_1`. Bit 4, which resets to 1, was mapped onto a rising-edge `sky130_fd_sc_hd__dfstp_1` whose clock came from an inverter on clk. The netlist was correct, but a gate in the clock path of one output bit would have been skewed against the other four by the clock tree.

## Cause
The HD library has no falling-edge flop with an asynchronous set, so Yosys legalised the register by inverting its clock.

## Fix
The register now holds n XORed with its reset value, so all five falling-edge flops reset to 0 and map onto `dfrtn_1`, and bit 4 leaves through an inverter after its flop. The modulator's bench passed unchanged, and the HD netlist has no logic in any clock path.
