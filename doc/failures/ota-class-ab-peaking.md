# OTA: first class-AB version peaks by up to 12 dB

## What was run
The first cut was rebuilt around an adaptive tail. Low-voltage cascodes were put on every mirror, the tail was cut to 24 uA with an output ratio B = 8, and rectified quarter copies of the two summing mirrors fed up to 0.9 times their difference back into the P tail. The cascodes were drawn wide (8 um per 2 um of mirror), the cascode gates came from fixed diodes, and Cc stayed at 1 pF. The OTA bench was run at tt.

## What was seen
The DC rows were met (offset 1.1 mV, 248 uA sourced, 186 uA sunk, 0.34 mW), but the closed-loop response peaked by 4 dB at 0.28 of vdd and by 12 dB at 0.47 of vdd. An open-loop run with the feedback input broken out gave a loop crossover of 167 MHz with 16 degrees of phase margin. The rectifier's NMOS diode carried about 1 uA at rest.

## Cause
There were three causes, found one at a time from the phase of each internal node against the fed-back input:
- The wide cascodes ran near 0.4 uA/um, deep in weak inversion, where the 0.3 um PMOS has an ft of a few hundred MHz. Their source nodes added most of the lag in the cross-mirror paths.
- The cascode gates came from diodes that did not track the cascodes. The PMOS mirror devices had 0.18 V across them, and only 0.07 V once the cascodes were narrowed, so they were in triode and the diode-connected inputs had little transconductance and slow poles.
- The quarter copies were 2 um wide against 4 um units, and the narrow-width shift made the PMOS copy 20 % strong. The rectifier was then conducting at balance, and the adaptive tail sat inside the small-signal loop.

## Fix
The cascodes were made 1 um per 2 um of mirror (4 uA/um, ft about 3 GHz), and the NMOS mirrors were shortened from 0.5 to 0.15 um. Each cascode gate now comes from a replica cascode standing on a poly resistor, which holds the mirror drains 0.22 V (NMOS) and 0.28 V (PMOS) from the rails. All mirror units are 2 um wide, and the subtracting copy in each rectifier is 1.25 times the other. This leaves a dead zone, so the boost is off at rest. The phase margin rose to 58 degrees at B = 4, and Cc went to 2 pF when B later became 6. We also added a peaking row to the OTA bench, because the bandwidth row alone passed this version.
