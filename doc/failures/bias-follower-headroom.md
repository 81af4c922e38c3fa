# Bias: follower headroom at ss and -40 C, and the rebuild on lvt mirrors

## What was run
We ran the bias of commit 6fbf170 as operating points (scratch decks on the model set that `signoff` includes, schematic, four diode loads as in the bias bench) at ss, 1.71 V and -40 C with high and low resistors, and the bias bench on it at tt, ss, ff and the four crossings (`signoff sim`). Five rebuilds followed. Each was first run as operating points at tt and at the four pairs of ss or ff devices with high or low resistors, at -40, 27 and 125 C and at 1.71, 1.8 and 1.89 V. From the second attempt on, each was also run through the bias bench at tt, ss, ff and the four crossings, and the last two through the vco_ctrl bench at the same seven corners, since that bench holds the bias.

## What was seen
The old netlist had no headroom for the CTAT follower at ss and -40 C:

| Resistors | Mc2 Vds (mV) | Mc2 Vdsat (mV) | M5 current (uA) | ib_vco (uA) |
|---|---|---|---|---|
| high | 6.8 | 251.8 | 0.28 | 8.07 |
| low | 8.3 | 262.9 | 0.16 | 10.72 |

The sum diode Ms, a 16/0.5 um pfet_01v8, needed 1.16 V of source-gate voltage there (high resistors), so vsum sat below va plus a Vdsat and the output was (vdd - Vsg)/Rc. The bench at ss_low_rc gave 12.67 uA, an 11.07% spread over temperature and 0.164 mW. The operating points put Mc2 between 5 and 255 mV short of its Vdsat at -40 C and 1.71 or 1.8 V at every pair of devices and resistors, and at 27 C and 1.71 V at every pair but ff with high resistors.

The rebuilds:

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | lvt PMOS at L = 1 um for the core mirror, core copy, sum diode and outputs, core NMOS of 16/1 and 128/1 um (K = 8) in weak inversion on a 0.35 um high_po Rs, and Mn equal to M1 | operating points | Mc2 and every mirror at least 150 mV beyond Vdsat, but at tt ib_vco rose 6.3% from 1.71 to 1.89 V (10.40 to 11.04 uA at 27 C) and 7.4% from -40 to 125 C (10.10 to 10.85 uA at 1.71 V) |
| 2 | every PMOS and the core NMOS at L = 2 um, Mn 7/8 of M1 | operating points, bias bench | within 0.5% over temperature at every pair, 3% over the supply, but bias_start 550 ns at tt and 736 ns at ss and slow_cold, and bias_off 7.22 nA at fast_hot |
| 3 | core NMOS back to L = 1 um, the off-state pull-ups of vgp and vsum moved from vdd to the switched rail | bias bench | bias_start 1396 ns at ss and slow_cold and 1462 ns at ss_low_rc, bias_off 7.45 nA at fast_hot |
| 4 | header switch 20/0.5 um in place of 10/0.15 um, xmu = 0.45 in the bench | bias bench, vco_ctrl bench | every bias row met at every corner and crossing, but the current into the ring carried 20.79 pA/rtHz at 1 MHz at tt against 20.63 with the old bias, which left vco_ctrl_noise at tt and at ss_low_rc within 0.03 dB of its -100 dBc/Hz limit |
| 5 | core, core copy, CTAT share and PTAT share at twice the current, sum diode copied 1:1 into the outputs | bias bench, vco_ctrl bench | every row met (table below), and the noise back at its old level |

## Cause
- Attempt 1. The drains of M2 and M3 follow the supply, and at L = 1 um their DIBL and channel-length modulation moved the core current by 6.5% from 1.71 to 1.89 V (1.744 to 1.857 uA in M1 at tt and -40 C). The lvt outputs at L = 1 um added 3% of their own.
- Attempt 2. The core's gate node vgn carried about 760 um² of gate, 512 um² of it in M2, so the core loop settled from 89% to 99% of its current in about 300 ns after the kick ended.
- Attempts 2 and 3, off current. Both used a 10/0.15 um pfet_01v8 header. An operating point of attempt 3 with en low at ff, low resistors and 125 C showed that header leaking 40.5 nA with zero gate drive. The switched rail sat at 1.47 V, and the lvt outputs passed 7.6 nA of it into the ib_vco load.
- Attempt 3, start-up. At ss, high resistors and -40 C the meter current into the ib_vco load read 8.70 uA at 250 ns and 8.61 uA at 1.95 us, while the load's drain current stayed at 8.633 uA and every node held within 10 uV. The same deck with gear held 8.633 uA throughout, and trap with xmu = 0.45 read 8.6327 to 8.6332 uA. The drift is the undamped ripple of trap on capacitor currents after the en edge, not a slow start.
- Attempt 4, noise. A .noise run of the vco_ctrl bench's deck at tt with every device listed put 2.8% of the noise power at 1 MHz in the bias, against 1.4% with the old bias. The weak-inversion M1 (2.2 pA/rtHz at the ring) and Mn (1.44 pA/rtHz) gave most of it. The 1:2 output mirror, fed by half the current, gave everything ahead of it twice the noise power that a 1:1 copy gives.

## Fix
The netlist is now built as follows:
- A beta multiplier with M1 at 32/1 um and M2 eight times wider, both in weak inversion (about 0.11 uA/um), on a 0.35 by 21.4 um high_po. Its current, n·Vt·ln 8/Rs, is PTAT and scales as 1/R.
- The CTAT share as before (Mc1, Mc2, Rc), with Rc at 0.35 by 92.8 um, so both shares scale as 1/R and follow the same high_po temperature drift.
- Mn, equal to M1, adds the PTAT share at the sum node.
- The core mirror, the core copy, the sum diode and the outputs are pfet_01v8_lvt at L = 2 um. Each output copies the sum diode 1:1.
- Every lvt source sits on a rail switched by a 20/0.5 um pfet_01v8 header, and bias_off is now 0.044 nA or less.

The bench keeps trap with xmu = 0.45. The level is set to 9.68 uA at tt, so that ss_low_rc (11.57 uA) and ff_high_rc (8.38 uA), the two ends of the spread, sit 0.93 and 0.88 uA inside the 7.5 to 12.5 uA window. The bias bench now also reports margin_mv, the smallest |Vds| - |Vdsat| of every device that must stay in saturation, at 1.71 and 1.89 V and at -40 C, 125 C and the corner's own temperature.

Bias bench on commit bdc01c4, schematic. The four outputs carry the same current to four digits.

| Row | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| bias_start (ns) | 310.2 | 380.4 | 258.6 | 380.4 | 303.1 | 341.6 | 288.0 |
| bias_vco_tc (%) | 0.156 | 0.037 | 0.203 | 0.037 | 0.262 | 0.091 | 0.191 |
| bias_vco_current (uA) | 9.683 | 8.618 | 11.22 | 8.618 | 10.88 | 11.57 | 8.377 |
| bias_off (nA) | 0.0033 | 0.044 | 0.0033 | 0.0029 | 0.038 | 0.044 | 0.0033 |
| bias_power (mW) | 0.1076 | 0.0940 | 0.1283 | 0.0881 | 0.1192 | 0.1256 | 0.0966 |
| bias_margin (mV) | 194.4 | 182.3 | 198.9 | 182.3 | 198.9 | 129.2 | 193.0 |
| supply current (uA) | 59.77 | 54.99 | 67.87 | 51.52 | 69.73 | 73.44 | 51.09 |

The vco_ctrl bench on the same commit (`signoff sim`, extracted ring) gives vco_ctrl_noise of -100.1 dBc/Hz at tt and at ss_low_rc (20.65 and 22.33 pA/rtHz), -98.2 at ss and -101.8 at ff, and its headroom rows as before. With the supply ramped from 0 V in 1 us and en tied high, every pair of devices and resistors at -40, 27 and 125 C and 1.71 and 1.89 V had its final current 0.5 us after the ramp's end (scratch transients, schematic), from 8.07 to 12.01 uA.
