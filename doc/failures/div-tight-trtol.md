# Divider bench: a tight truncation tolerance gives no speed

## What was run
The div bench at tt on the schematic with `option trtol=1` and the step limit raised from a fiftieth to a tenth of the clock period (1260 MHz test clock).

## What was seen
| Step limit | trtol | Points in the 44 ns settle run | CPU (s), with the model load |
|---|---|---|---|
| period / 10 | 1 | 2959 | 42.5 |
| period / 10 | 7 | 1696 | 26.4 |

With trtol=1 the average step was 15 ps, which is the old limit of a fiftieth of the period, so the count run would have cost as much as before. The run was stopped after its settle run.

## Cause
Every clock edge switches the divider's flip-flops and gates at different times, so a tight truncation tolerance holds the step near 15 ps over the whole period. The step limit only binds between edges, and there are few such stretches at 1.26 GHz.

## Fix
Keep the default truncation tolerance in the divider decks and let the larger step limit act.
