# Flow: tap counter at one ring frequency for both corners

## What was run

The first version of the logic's flow (`python3 flow/flow.py`, before its files were committed on top of 4e81b36),
with the tap declared at 2.5 ns (a ring of 1.6 GHz) at both the slow and the fast corner. The stock flow placed the
logic at 40% utilisation with timing-driven and routability-driven global placement.

## What was seen

| Figure | Value |
|---|---|
| setup_slack_slow_ns | -0.588 |
| setup_slack_fast_ns | 1.414 |
| hold_slack_slow_ns, hold_slack_fast_ns | 0.385, 0.113 |
| route_violations, antenna_violations | 0, 0 |
| CPU | 41 minutes |

The worst path ran from fall_count[3] to fall_count[9] of the tap counter, through five gates of the incrementer. At
ss and 100 °C the flip-flop's clock to output (0.85 ns), its setup (0.38 ns) and the 0.2 ns uncertainty leave about
1.1 ns of the 2.5 ns for the incrementer, and repair_timing stopped at -0.57 ns after the tree was built.

## Cause

The period was the fastest ring of the ff corner, timed against the ss cell library. The ring and the logic share the
die and its process, so the logic at ss never counts a ring of ff. The highest band tops at 1025 MHz at ss and
1538 MHz at ff in the oscillator bench.

## Fix

The tap's period now follows the corner: the highest band's top with the divider's 20% margin, 3.25 ns at the slow
corner (1230 MHz) and 2.15 ns at the fast one (1846 MHz). The flow, which loads both corners in one session, repairs
against the slow corner's tap. The run time was taken down at the same time (see the note on the register block's
write check for the next run).
