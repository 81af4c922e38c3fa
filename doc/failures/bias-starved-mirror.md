# Bias: flat temperature drift from a starved mirror

## What was run
The first beta multiplier used PMOS mirrors of 2.8/2 um and an NMOS unit of 1/2 um. The bias bench (start-up at the corner, then -40, 27 and 125 C at the corner's process and supply) printed bias_vco_tc_pct = 8.9 at tt, well inside the 10% row.

## What was seen
At ss the -40 C run did not start (0.08 uA), and at tt an operating-point check showed the PMOS mirror at 1.5 uA with 1.17 V of source-gate voltage. The kit's pfet_01v8 has a threshold near 1 V at lengths of 0.5 um and above (0.58 V only at 0.15 um), so the long PMOS mirror had no headroom. The NMOS pair was in triode, and the small drift came from that and not from the beta multiplier.

## Cause
Long PMOS devices were sized with a threshold of about 0.5 V in mind. With short PMOS (8/0.5 um) the core worked as a true beta multiplier and its current rose 1.9 times from -40 to 125 C (17.4 to 33 uA), a 31% deviation.

## Fix
The output current is now the sum of two parts in one PMOS diode: Vgs/Rc from a wide NMOS running near weak inversion on a copy of the core current, with its gate voltage forced across a high-resistance poly resistor by a follower, plus a quarter of the core current. The sum stays within 3.2% at tt, 5.4% at ss and 1.8% at ff. The sum diode and its output mirrors were 16/0.5 um pfet_01v8, meant to keep the follower's drain voltage at ss and -40 C.

## Correction
The sizing of the sum diode did not give the follower its headroom. In operating-point runs of that netlist (schematic, the model set that `signoff` includes) at ss, 1.71 V and -40 C, Mc2 had 6.8 to 8.3 mV of Vds against 252 to 263 mV of Vdsat, and the output was set by the supply and Rc. The 5.4% at ss above includes that starved point at -40 C. The note Bias: follower headroom at ss and -40 C, and the rebuild on lvt mirrors gives the runs and the new netlist.
