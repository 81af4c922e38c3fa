# OTA: mirror flicker sets the buffer's noise at vc

## What was run
The jitter bench at ss on commit 6fbf170 gave the OTA a share of 7.00 ps of the 10.69 ps total. To find the cause and try fixes we used two short decks of our own, which are not committed, on the schematic with the signoff header of each corner:
- a noise deck with the buffer driving the OTA bench's R1 and C2 from an ideal 10 uA bias, vin at 0.56 vdd (vc at 800 MHz is 0.957 V at ss), and `.noise` of v(vc) against vin with the default solver, from which each device's share and flicker part were read
- a copy of the OTA bench deck, which reproduced the bench's figures at ss to the printed digits

The NMOS mirror devices (XMNA, XMNB, XMNX, XON and the quarter copies XRN1 and XRN2) were changed together, so the output ratio and the rectifier ratios held. In some runs the NMOS cascode bias resistor XRB5 was lengthened to give the mirrors more drain voltage. A diode-connected device of 4 x 2 um at 20 uA was also run alone at tt and ss to compare the two NMOS types.

The chosen version then ran the OTA bench with `signoff sim` at tt, ss, ff and the four crossings, the jitter bench at tt, ss and ff, and the model bench at ff, all on commit 298daca. The model bench at ff was also run with the earlier OTA netlist.

## What was seen
In the first version 74% of the noise at vc at 100 kHz (ss) was flicker of the mirror diode XMNA and 13% that of the output device XON, both nfet_01v8 at L = 0.15 um. The PMOS mirrors of the same size and current gave about 1% each.

Attempt 1 lowered the gm/ID of nfet_01v8 mirrors at about the same gate area (and in F and G at more). Figures are at ss from the bench copy and the noise deck, whose noise is the total at vc with R1 included. gm/ID is that of XMNA at rest from an operating point at tt and ss.

| Version | Diode W/L (um) x m | gm/ID tt, ss | XRB5 (um) | Sink (uA) | Source (uA) | Offset (mV) | Lowest bandwidth (MHz) | Peaking (dB) | Noise at vc, 100 kHz and 1 MHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|
| First version | 2/0.15 x 4 | 18.2, 15.1 | 30 | 186.4 | 197.3 | 1.19 | 124.0 | -0.05 | 89.0, 40.4 |
| A | 1/0.3 x 4 | 13.9, 11.6 | 30 | 175.6 | 189.3 | 1.43 | 122.7 | -0.04 | 82.3, 38.4 |
| D | 2/0.3 x 2 | 14.7, 12.2 | 30 | 164.7 | 198.7 | 1.33 | 121.8 | -0.04 | 81.8, 38.4 |
| B | 0.6/0.5 x 4 | 9.4, 7.5 | 30 | 140.5 | 171.8 | 2.41 | 120.8 | -0.03 | 61.2, 31.8 |
| C | 1/0.6 x 2 | 7.8, 6.1 | 30 | 119.2 | 162.4 | 3.04 | 117.9 | 0.00 | 55.0, 30.0 |
| E | 2/0.6 x 1 | 8.1, 6.5 | 30 | 125.2 | 170.0 | 2.82 | 118.4 | -0.03 | 55.7, 30.2 |
| C | 1/0.6 x 2 | 8.3, 6.6 | 40 | 137.6 | 174.3 | 2.73 | 118.0 | -0.06 | 61.5, 31.8 |
| C | 1/0.6 x 2 | 8.5, 6.8 | 50 | 142.2 | 178.8 | 2.65 | 115.9 | -0.07 | 64.2, 32.6 |
| F | 1/1 x 2 | 6.4, 4.9 | 40 | 99.4 | 154.7 | 3.85 | 115.5 | 0.50 | 45.5, 27.5 |
| G | 2/1 x 1 | 6.6, 5.1 | 40 | 107.1 | 160.6 | 3.63 | 117.3 | 0.45 | 45.2, 27.5 |

The bandwidth row barely moved, but every version at a gm/ID near 8 or below missed the sink row at ss (F also the source row), and the best noise that kept every row (D) was only 0.7 dB below the first version.

Attempt 2 kept the first version's sizes and made the same devices nfet_01v8_lvt (version M below). Attempt 3 then lowered the gm/ID of the lvt mirrors, and in P also made the PMOS mirror devices pfet_01v8_lvt at L = 0.35 um.

| Version | Diode W/L (um) x m | gm/ID tt, ss | XRB5 (um) | Sink (uA) | Source (uA) | Offset (mV) | Lowest bandwidth (MHz) | Peaking (dB) | Noise at vc, 100 kHz and 1 MHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|
| M, lvt | 2/0.15 x 4 | 20.5, 15.9 | 30 | 188.5 | 196.8 | 1.14 | 123.7 | -0.04 | 31.9, 25.5 |
| lvt | 2/0.35 x 2 | 14.7, 12.1 | 30 | 167 | 200 | 1.19 | 123.0 | -0.04 | 32.5, 25.4 |
| lvt | 2/0.5 x 2 | 13.0, 10.8 | 30 | 165 | 193 | 1.36 | 129.5 | -0.05 | 32.2, 25.2 |
| lvt | 2/0.6 x 2 | 12.0, 9.9 | 30 | 161 | 191 | 1.49 | 132.1 | 0.12 | 32.0, 25.1 |
| lvt | 2/1 x 2 | 9.4, 7.6 | 30 | 145 | 178 | 2.06 | 128.0 | 0.86 | 31.3, 24.7 |
| lvt | 1/0.6 x 2 | 8.7, 6.9 | 40 | 145.3 | 174.9 | 2.40 | 117.4 | -0.07 | 33.3, 24.8 |
| P, M with lvt PMOS mirrors | 2/0.15 x 4 | 20.5, 15.9 | 30 | 181.6 | 200.0 | 3.15 | 119.8 | 0.62 | 29.6, 24.8 |

The diode alone at 20 uA gave these drain noise densities at 100 kHz:

| Device | tt (pA/√Hz) | ss (pA/√Hz) |
|---|---|---|
| nfet_01v8, L = 0.15 um | 33.5 | 28.4 |
| nfet_01v8_lvt, L = 0.15 um | 3.9 | 4.05 |
| nfet_01v8, L = 0.5 um | 19.5 | 16.8 |
| nfet_01v8_lvt, L = 0.5 um | 3.8 | 4.0 |

## Cause
The mirror diode's noise current reaches the output through the output ratio B, like the signal, so it is referred to the input as its own noise current over the transconductance of the working input pair. Only a lower density of drain noise current helps, and a lower gm/ID buys that with drain voltage.

In the sink case at ss (vout at 0.28 vdd) the mirror devices of version C had 0.21 to 0.22 V of drain voltage against a Vdsat of 0.39 V, so they were deep in triode. The diode then carried 37 uA against 48 uA in the first version, and the adaptive tail's boost current fell from 7.2 to 4.0 uA. The 0.5 um quarter copies of C and E were also 6 to 12% weak against the diode. A longer XRB5 gave the mirrors more drain voltage, but the sink current reached only 142 uA at 50 um, and the noise rose because the mirror devices left the triode edge at rest (gm/ID 6.1 to 6.8 at ss).

In the kit's models the lvt NMOS has far less flicker than nfet_01v8 (noia 9e41 against 2.5e42, and a noise length offset lintnoi of -0.3 um against -0.1 um), so at 20 uA the diode's drain noise at 100 kHz is mostly thermal. Once the NMOS mirrors are lvt, the input pairs' thermal noise and the PMOS mirrors carry most of what is left, so lowering the lvt mirrors' gm/ID gains under 0.3 dB and costs sink current, and lvt PMOS mirrors gain 0.7 dB at 100 kHz for 0.6 dB of peaking and nearly three times the offset. Note that this gain rests on the kit's noise parameters for nfet_01v8_lvt, which were not compared with measured data here.

## Fix
The NMOS mirrors and their copies (XMNA, XMNB, XMNX, XON, XRN1, XRN2) are nfet_01v8_lvt at the first version's sizes. Everything else is unchanged.

OTA bench, `signoff sim` on commit 298daca, schematic, with the first version's figures from the same bench on 6fbf170 in parentheses:

| Corner | Sink (uA) | Source (uA) | Offset (mV) | Lowest bandwidth (MHz) | Peaking (dB) | Power (mW) |
|---|---|---|---|---|---|---|
| tt | 241.7 (236.8) | 256.7 (252.0) | 1.55 (1.69) | 176.0 (178.6) | 0.02 (0.11) | 0.379 (0.379) |
| ss | 188.5 (186.4) | 196.8 (197.3) | 1.14 (1.19) | 123.7 (124.0) | -0.04 (-0.05) | 0.364 (0.364) |
| ff | 289.2 (279.7) | 312.7 (300.5) | 2.00 (2.50) | 235.7 (239.4) | 0.37 (0.47) | 0.396 (0.395) |
| slow_cold | 253.2 (251.9) | 241.4 (241.5) | 0.81 (0.92) | 168.2 (170.2) | -0.03 (-0.03) | 0.304 (0.303) |
| fast_hot | 171.5 (170.5) | 201.9 (199.0) | 2.90 (3.40) | 160.0 (162.6) | 0.36 (0.35) | 0.385 (0.385) |
| ss_low_rc | 183.6 (182.6) | 196.4 (196.8) | 1.53 (1.56) | 166.5 (166.5) | 0.23 (0.25) | 0.365 (0.365) |
| ff_high_rc | 293.7 (283.6) | 313.2 (301.0) | 2.01 (2.46) | 181.8 (185.3) | -0.04 (-0.01) | 0.394 (0.393) |

Every OTA row is met at every corner (the power row is judged at tt only).

The OTA's own devices give 28.5 nV/√Hz at vc at 100 kHz and 21.2 at 1 MHz in the noise deck at ss, against 87.8 and 37.8 before. At tt the figures are 23.9 and 16.4 (79.3 and 32.9 before), and at ff 22.2 and 13.6 (76.7 and 30.8 before).

The jitter bench on commit 298daca gives the OTA 2.72, 3.74 and 2.10 ps at tt, ss and ff (5.75, 7.00 and 5.12 ps before), and totals of 7.10, 8.91 and 6.18 ps (8.73, 10.69 and 7.74 ps). No other share moved.

The model bench at ff measured the OTA's bandwidth at 422 MHz (415 MHz before), and its rows were the same to the printed digits before and after: model_phase_margin 53.65 deg, model_ramp_phase_margin 39.81 deg, ramp_error 0.3859%, cold_start 4.675 us and band_change 0 ppm. The model bench was not run at tt or ss, and neither the lock bench nor the agreement bench was run.

## Offset under mismatch
The offset row is judged without mismatch. To see whether the lvt mirrors changed the spread, we ran the noise deck's circuit with the kit's mismatch models on (MC_MM_SWITCH = 1, seeds 1 to 30) and read vout - vin from operating points at 0.28, 0.47 and 0.67 vdd, at tt and ss.

| Figure | First version, tt | lvt mirrors, tt | First version, ss | lvt mirrors, ss |
|---|---|---|---|---|
| Standard deviation at 0.28 vdd (mV) | 29.9 | 26.8 | 32.2 | 27.0 |
| Standard deviation at 0.47 vdd (mV) | 16.8 | 14.2 | 19.1 | 15.3 |
| Standard deviation at 0.67 vdd (mV) | 16.3 | 13.7 | 17.0 | 13.5 |
| Largest magnitude of the 90 offsets (mV) | 72.3 | 72.1 | 78.7 | 71.1 |

The change narrows the spread a little. In both versions the spread is several times the 10 mV of the nominal row, and no row of the OTA bench bounds it.
