# Output buffer: short first pulse after en rises at ss and -40 C

## What was run
The output buffer bench at the four crossings of the crossings configuration, on the schematic.

## What was seen
At ss, 1.71 V and -40 C (slow_cold) outbuf_runts was 1. The first high pulse after en rose at 56.55 ns lasted 499.6 ps, against 628 ps for the other pulses and a limit of 500 ps. The other crossings had no runt.

## Cause
The enable latch is open only while clk2 and clk4 are both low, and it closed two stages before clk4 rose at the AND gate. At slow_cold the latch's own delay (transmission gate and two inverters) is longer than those two stages, so when en changed just before the window closed, q reached the AND gate after clk4 had risen and cut the pulse.

## Fix
Two more inverters follow clk4, and clk6 now drives the AND gate and the latch window, which therefore closes four stages ahead of the gated clock's rising edge. The bench then showed no runt at the crossings or at tt, ss and ff.

| Figure | tt before | tt after | ff_high_rc before | ff_high_rc after |
|---|---|---|---|---|
| outbuf_duty_pct | 51.23 | 51.70 | 51.44 | 52.15 |
| outbuf_power_mw | 1.849 | 1.880 | 2.022 | 2.055 |

The duty cycle moved by up to 0.7 points, within 47 to 53%, and the power at tt stays under its 2 mW budget.
