# Filter: hi preset settles in 233 ns at ss and -40 C

## What was run
The filter bench (`benches/filter.sp`) at the four crossings of the crossings configuration, on the schematic, and the same deck in hand runs with the preset switches changed.

## What was seen
| Case | hi preset (ns) | mid preset (ns) |
|---|---|---|
| slow_cold (ss, 1.71 V, -40 C), before | 233.3 | 97.0 |
| slow_cold, NMOS halves three times wider | 213.7 | 58.7 |
| slow_cold, PMOS halves three times wider | 122.6 | 95.0 |
| slow_cold, PMOS halves lvt (kept) | 77.7 | 76.1 |

The limit is 100 ns. The other crossings settled within 60 ns before the change.

## Cause
The hi tap sits at 0.67 vdd, 1.146 V at 1.71 V. With the gates at the rails, both halves of the T switch see only 0.56 V of drive near the end of the step. That leaves the lvt NMOS in weak inversion, and at ss and -40 C the standard PMOS, whose threshold is near 1 V there, barely conducts with its source at the tap. The last percent of the 8.1 pF step was slow, so widening the NMOS alone hardly helped.

## Fix
The two PMOS halves of each T switch are pfet_01v8_lvt, W = 16 um, L = 0.35 um (the type's shortest). The filter bench, run through signoff on the schematic, then gave these worst figures:

| Corner | Slowest preset before (ns) | after (ns) | Leakage before (nA) | after (nA) |
|---|---|---|---|---|
| tt | 62.7 | 52.3 | 0.0024 | 0.0024 |
| ss | 81.2 | 77.7 | 0.104 | 0.196 |
| ff | 43.2 | 33.9 | 0.0026 | 0.0025 |
| slow_cold | 233.3 | 77.7 | 0.0023 | 0.0023 |
| fast_hot | 41.9 | 44.2 | 0.104 | 0.197 |
| ss_low_rc | 59.3 | 57.1 | 0.104 | 0.196 |
| ff_high_rc | 60.1 | 48.5 | 0.0026 | 0.0025 |

Leakage into vint with the presets released doubles at 125 C (limit 1 nA), since the guard still keeps the inner switch at the buffer's offset. The preset levels moved by less than 0.1 point.
