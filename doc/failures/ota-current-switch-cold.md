# OTA: output current falls to 110 uA at ss and -40 C

## What was run
The OTA bench at the four crossings of the crossings configuration, on the schematic, then a hand operating point of the output-current cases, and the bench again at the crossings and at tt, ss and ff with the change below.

## What was seen
At ss, 1.71 V and -40 C (slow_cold) with vout held at 0.67 vdd, the buffer sourced 110 uA and sank 112 uA (limit 160 uA). At 0.28 vdd it gave 258 and 284 uA, and the other crossings gave 166 uA or more.

The operating point in the source case had ps at 1.678 V, vref at 0.730 V and the tail source's drain 32 mV below vdd.

## Cause
With vin near the top of the range the current switch, a copy of a P input device with its gate on vref at 0.43 vdd, carries the whole tail to the N pair. At ss and -40 C it needs more than the 0.95 V of gate drive that ps can reach below vdd, so ps rose to the rail, the tail source went into triode, and the adaptive boost had little tail current to multiply.

## Fix
The switch is a pfet_01v8_lvt (W = 5 um, m = 4, L = 0.35 um, the type's shortest), and vref moves to 0.55 vdd (divider 68 and 82 um) because the lower threshold moves the handover below vref.

| Figure | slow_cold before | slow_cold after | tt before | tt after |
|---|---|---|---|---|
| Source at 0.67 vdd (uA) | 110.3 | 241.5 | 318.3 | 329.7 |
| Sink at 0.67 vdd (uA) | 111.8 | 251.9 | 346.4 | 366.9 |
| Worst offset (mV) | 0.71 | 0.92 | 1.52 | 1.69 |
| Lowest bandwidth (MHz) | 149.4 | 170.2 | 166.6 | 178.6 |
| Power (mW) | 0.206 | 0.303 | 0.363 | 0.379 |

Over the four crossings and tt, ss and ff every OTA row held. The worst cases after the change were 170.5 uA of sink at fast_hot, 3.40 mV of offset at fast_hot, 0.47 dB of peaking at ff, 124 MHz of bandwidth at ss and 0.379 mW at tt against the 0.4 mW budget.
