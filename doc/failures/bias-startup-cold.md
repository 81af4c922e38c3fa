# Bias: start-up pull-up with a 20 um PMOS

## What was run
The start-up pull-up was a 0.42/20 um PMOS. The bias bench ran -40 C after the corner's own 125 C run at ss.

## What was seen
The -40 C run settled at 0.08 uA with the start-up node high. A deck that ran -40 C first stopped in the kit's parameter check with "Pclm is not positive" for that PMOS bin. When the bench ran 125 C first, the check passed and the cold run then used the bad parameters without a message.

## Cause
The kit's pfet_01v8 bin for very long channels gives a negative Pclm at ss and -40 C.

## Fix
The pull-up is now 0.42/8 um, whose bin checks clean at ss and -40 C. PMOS devices in these blocks stay at or below 8 um of length.
