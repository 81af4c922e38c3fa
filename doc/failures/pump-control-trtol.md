# Pump bench: trtol set in the control block is lost at reset

## What was run
Held runs of the pump bench at tt on the schematic, two reference cycles each at fb offsets of -18 and 0 ps, with the step limit at 5, 10, 20, 50 and 100 ps. In the first set the tolerance was changed by `option trtol=...` in the control block before each `alterparam` and `reset`. In the second set it was given once as `.option trtol=1` in the deck.

## What was seen
Integral charge of the first and second cycle (fC):

| Step limit | Tolerance given by | -18 ps | 0 ps | Null from the two offsets |
|---|---|---|---|---|
| 5 ps | .option trtol=1 | -0.208, -0.198 | -0.850, -0.866 | -23.6 ps |
| 10 ps | .option trtol=1 | -0.201, -0.201 | -0.848, -0.859 | -23.5 ps |
| 20 ps | .option trtol=1 | -0.207, -0.207 | -0.868, -0.898 | -23.5 ps |
| 50 ps | .option trtol=1 | -0.205, -0.187 | -0.837, -0.862 | -23.4 ps |
| 100 ps | .option trtol=1 | -0.183, -0.161 | -0.892, -0.859 | -22.4 ps |
| 20 ps | option in control | -0.114, -0.078 | -0.872, -0.866 | -20.2 ps |
| 50 ps | option in control | +0.237, -0.023 | -0.437, -0.586 | -14.9 ps |
| 100 ps | option in control | +0.529, +0.573 | -1.428, -1.416 | -13.0 ps |

With the option in the control block, trtol=1 and trtol=7 gave the same numbers to four digits, so the runs were at the default tolerance. The 20 ps rows of that set match the bisection bench (its 20 ps step and default tolerance put the null at -18.0 ps).

## Cause
`reset` rebuilds the circuit with the deck's own options, so an `option` command given before it is dropped. At the default tolerance a 50 or 100 ps step passes over the PFD's edges, and each pump pulse ends on the time grid.

## Fix
`.option trtol=1` in the deck, with a 100 ps step limit. It follows the 5 ps run within about 1 ps of null offset at a fourteenth of its points. Note that the bisection bench's 20 ps step at the default tolerance was itself about 5 ps off the 5 ps run at tt.
