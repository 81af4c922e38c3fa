# Pump: replica amplifier out of headroom at ss and -40 C

## What was run
The pump bench (`benches/cp.py`) at the four crossings of the crossings configuration, on the schematic, and then the same bench in hand runs with the amplifier's loads changed.

## What was seen
At ss, 1.71 V and -40 C (slow_cold) the integral pump's up current ran 10.5% above its down current at the top of the output range, in the full-current mode. The quarter-current mode stayed within 0.22%, and the other three crossings within 1.5%.

An operating point with vint at 0.67 vdd (1.146 V) showed why. The replica's x sat at 1.547 V instead of vint, vbp was 0.464 V, and the amplifier's tail was at 0.452 V with aa at 0.454 V.

## Cause
The lvt pair puts the tail about 0.7 V below vint, near 0.45 V at the top of the range at slow_cold. The PMOS diode load (W = 2, L = 2 at about 0.6 uA) needs 1.26 V of source-gate voltage there, so aa came down to the tail, the input device went into triode and the loop lost its gain. x then floated up until the replica PMOS left saturation.

## Fix
Both loads are pfet_01v8_lvt of the same size, which puts aa near 0.89 V at slow_cold. The pump bench, run through signoff on the schematic, then gave:

| cp_mismatch_pct | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| before | 0.084 | 0.061 | 0.132 | 10.47 | 1.484 | 0.061 | 0.132 |
| after | 0.136 | 0.105 | 0.169 | 0.197 | 1.302 | 0.105 | 0.169 |

The pump currents, ratios and power moved by less than 0.1%. The PFD and pump bench at tt, with this change and the PFD, filter and OTA changes in place, gave a reference spur of -75.17 dBc against -74.51 before.

Note that vbp still ends within 13 mV of the tail at slow_cold with vint at 0.67 vdd, because the pump's own PMOS sources need about 1.24 V of gate drive there. The DC row holds, but the amplifier has little gain left at that one point. Wider pump sources would add margin there, at the cost of more capacitance on pi and pp.
