# CLODRA clock generator

CLODRA is a per-tile clock generator for SKY130 at 1.8 V ±5% from -40 to 125 °C. A charge-pump PLL
multiplies a 50 MHz reference by N = 8 to 16, which gives nine operating points from 400 to 800 MHz in
50 MHz steps, with a loop bandwidth near 2.5 MHz. A move to an adjacent operating point within one band
is a linear frequency ramp of 25 reference cycles (500 ns) by default. The ramp is made by two-point
modulation: a MASH 1-1 modulator steps the divider, and a ramp charge pump steps the integral capacitor
at the same time, with its gain trimmed by sign-LMS on the phase detector's polarity. Every other move
re-runs the band search and relocks with the output gated off.

The IP is one analog macro of hand-written transistor-level blocks and a digital block of synthesised
standard cells, clocked by the reference. The tile drives the reference, a reset and an 8-bit register
bus, and takes the clock and the lock flag.

## Block diagram

```
 ref ─► pfd ─up/dn─► cp (P:I = 4:1) ──► vc ──┬── C2          ┌─────────────────────┐
         ▲             │ I path               R1             │ vco_ctrl ─► ring     │
         │             ▼                      │       vc ───►│ 4 stages, band bank  ├─► ring_buf ─► outbuf ─► clk_out
         │  cp_ramp ─► vint ── C1             │              └─────────────────────┘       │
         │                │                   │                                            ▼
         │                └─► ota (unity) ─► vbuf                            fb ◄── div (four 2/3 cells) ─► tap
         └──────────────────────────────────────────────────────────────────┘
 bias ─► ib_cp, ib_ota, ib_ramp, ib_vco
 logic (ref clock): sequencer, band search, lock detect, registers, MASH 1-1, ramp profile and slicer, gain trim
```

## Pins

| Pin | Dir | Width | Function |
|---|---|---|---|
| vdd, vss | supply | 1 each | 1.8 V ±5% and ground, shared by the analog macro and the logic |
| ref | in | 1 | 50 MHz reference, CMOS levels; also the logic's clock |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 4 | register address |
| wdata | in | 8 | write data, taken on the rising edge of ref with we high |
| we, re | in | 1 each | write and read strobes, sampled on the rising edge of ref |
| rdata | out | 8 | read data of addr, combinational |
| clk_out | out | 1 | the generated clock, 400 to 800 MHz, into up to 0.5 pF; gated without runts while the output is off |
| lock | out | 1 | lock flag, high while every reference cycle is clean |

The macro and the logic are joined inside the IP by the signals of the analog top (tap, pol, lwin, the
enables, the presets, rup and rdn, the ramp pump code, the band and the divider modulus). They are listed
in the note Logic and loop model (Ports). pol and lwin each drive one standard-cell input over no more
than the 10 fF of route (about 50 um) that the PFD netlist holds. The polarity flip-flop's latch drives
pol without a buffer, and a much longer route leaves pol stuck low, so the gain trim does not converge.

## Registers

| Address | Register | Access | Reset | Fields and rules |
|---|---|---|---|---|
| 0 | control | rw | 0x09 | start (bit 0), calibrate (bit 1), manual band (bit 2), output request (bit 3) |
| 1 | target | rw | 16 | N, 8 to 16; a write starts the move |
| 2 | ramp_length | rw | 25 | L in reference cycles; refused below 4, or where the largest trim entry scaled by 25/L passes 255 |
| 3 | band | rw | 0 | band in use (reads the band in use outside manual band mode); written only in manual band mode and not while busy |
| 4 | trim_select | rw | 0 | pair 0 (400/450 MHz) to 7 (750/800 MHz) |
| 5 | trim_code | rw | seeded | the selected pair's ramp pump code; seeded 74, 66, 60, 55, 50, 47, 43, 41 |
| 6 | window | rw | 16 | W, the length of the search's fine counts, 8 to 64 |
| 7 | count | r | 0 | last tap count of the search |
| 8 | status | r | 0 | lock (bit 0), loss_of_lock, no_band, eor, refused, busy, output_on (bit 6) |
| 9 | delay | rw | 0 | two-point alignment, 0 to 15 reference cycles |

loss_of_lock, no_band, eor and refused are sticky, and a read of status clears them. A write that is out
of range, a band or trim write while a ramp or search runs, or a change of manual band mode while busy
sets refused and changes nothing.

## Operating modes

### Cold start

After reset the control register holds start and the output request, so the IP starts without a bus
write and heads for 800 MHz. The logic enables the bias, waits 1 us, enables the ring and searches the
band for the 750/800 MHz pair. The search opens the loop, presets the integral node to 0.67 vdd and
counts the divider tap at N = 16, coarse counts of 8 cycles first and then two of W cycles. A band must
reach the pair's top with the drift guard g in hand and pass a bottom check at 0.28 vdd. The loop is
then closed from the preset nearest the target, and lock is declared after 64 clean reference cycles.
The output is enabled only from lock. The time from reset to lock with the output on is the row
cold_start below, at most 8 us.

### Ramp

A write of an adjacent target (N ± 1) starts a ramp of L cycles when the band in use is the band
that the search took for that pair. The modulator moves the divider along a linear profile, and the
ramp pump adds the matching charge to C1 at every cycle, so the phase error stays small and lock is
held. The loop runs in its
lower bandwidth (bw_lo) during the ramp. Ramps wait until 16 us after the bias is enabled, because the
ramp pump's reference needs about 13 us to settle. The frequency error along a 750 to 800 MHz ramp is
the row ramp_error below, and the bench also prints every other pair.

### Band change

A move that is not adjacent, or whose pair has not been searched to the band in use, turns
the output off, searches the band for the pair that the move heads into, relocks and turns the output
on again.
The output is within 500 ppm of its target 4 us after the write (row band_change).

### Calibration

A pair used for the first time, or a write of calibrate, runs calibration ramps on that pair (on every
pair for calibrate) with the output off. The trim moves the pair's code by one LSB a ramp by the sign of
the phase error over the second half of each ramp, and stops once the code has reversed twice. A code
pinned at 0 or 255 and pushed further sets eor, and the output is then held off until the next target
or calibrate write.

### Loss of lock

A single dirty reference cycle after lock clears the lock flag, sets the sticky loss_of_lock bit and
turns the output off until lock is declared again. A search in which every band fails, a stopped tap or
no lock within 4 us of closing sets no_band and leaves the output off.

## Specification

Each row is a limit of the specification, or a row the project adds, with its worst value at each
process corner. A source names what ran: model (the loop model, run by the logic in cocotb, with
parameters measured at that corner), schematic (ngspice on the hand-written netlists with estimated
wire loads), extracted (the ring from its layout), or the logic bench and the flow. A row that is
pending is not met at the corner shown, and the pending list gives its reason.

<!-- datasheet: generated by doc/results.py from the last signoff run; do not edit -->
From `signoff run signoff/clodra.toml` of 2026-12-22 19:36 UTC on commit 59a8904, verdict SIGNOFF OPEN.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 400 MHz | 256.8 | 197.3 | 331 | extracted ring, schematic of the rest | met |
| band_high | ≥ 800 MHz | 1268 | 1025 | 1538 | extracted ring, schematic of the rest | met |
| pair_margin | ≥ 10 MHz | 68.17 | 62.08 | 69.03 | extracted ring, schematic of the rest | met |
| lock_typical | ≤ 10 ps | 1.52 |  |  | extracted ring, schematic of the rest, settling run with a behavioural oscillator fitted to it | met |
| lock_corners | ≤ 10 ps | 1.52 | 2.24 | 2.58 | extracted ring, schematic of the rest, settling run with a behavioural oscillator fitted to it | met |
| lock_start_error | ≥ 1000 ps | 1407 | 1382 | 1410 | extracted ring, schematic of the rest, settling run with a behavioural oscillator fitted to it | met |
| static_phase_error | ≤ 150 ps | 21.23 | 29.13 | 13.51 | extracted ring, schematic of the rest, settling run with a behavioural oscillator fitted to it | met |
| power | ≤ 12 mW | 5.503 |  |  | extracted ring, schematic of the rest, hold run | met |
| reference_spur | ≤ -33 dBc | -75.47 | -77.03 | -75.05 | schematic | met |
| pump_offset_mismatch | ≤ 150 ps | 49.58 |  |  | schematic | met |
| jitter | ≤ 15 ps | 7.323 | 8.825 | 6.454 | extracted ring, schematic of the rest, estimate from the ISF, .noise and the model at bw_lo | met |
| cold_start | ≤ 8 us | 4.535 | 4.655 | 4.695 | extracted ring, schematic of the rest, model | met |
| ramp_error | ≤ 0.75 % | 0.3729 | 0.3702 | 0.3602 | extracted ring, schematic of the rest, model | met |
| ramp_error_stretch | ≤ 0.3 % | 0.3729 | 0.3702 | 0.3602 | extracted ring, schematic of the rest, model | stretch |
| band_change | ≤ 500 ppm | 0.8 | 5.2 | 0 | extracted ring, schematic of the rest, model | met |
| model_agreement | ≤ 20 % | 5.81 | 8.53 | 6.52 | extracted ring, schematic of the rest, whole deck against the model | met |
| logic_failures | ≤ 0 | 0 |  |  | logic bench | met |
| logic_checks | ≥ 200 | 1093 |  |  | logic bench | met |
| logic_reset_unknowns | ≤ 0 | 0 |  |  | logic bench | met |
| flow_route_violations | ≤ 0 | 0 |  |  | OpenROAD flow, its own extraction | met |
| flow_antenna_violations | ≤ 0 | 0 |  |  | OpenROAD flow, its own extraction | met |
| flow_setup_slow | ≥ 0 ns | 0.0707 |  |  | OpenROAD flow, its own extraction | met |
| flow_hold_slow | ≥ 0 ns | 0.2833 |  |  | OpenROAD flow, its own extraction | met |
| flow_setup_fast | ≥ 0 ns | 1.021 |  |  | OpenROAD flow, its own extraction | met |
| flow_hold_fast | ≥ 0 ns | 0.1269 |  |  | OpenROAD flow, its own extraction | met |
| lock_hold_count | ≤ 0 count | 0 | 0 | 0 | extracted ring, schematic of the rest, hold run | met |
| lock_hold_correction | ≤ 0.5 | 0.178 | 0.33 | 0.168 | extracted ring, schematic of the rest, hold run | met |
| hold_start_low | ≥ 240 ps | 299.8 | 287.1 | 303.1 | extracted ring, schematic of the rest, hold run | met |
| hold_start_high | ≤ 360 ps | 299.8 | 287.1 | 303.1 | extracted ring, schematic of the rest, hold run | met |
| lock_op_rails | ≤ 10 mV | 0 | 0 | 0 | extracted ring, schematic of the rest | met |
| lock_op_supply | ≤ 1.5 mA | 0.891 | 0.694 | 0.958 | extracted ring, schematic of the rest | met |
| model_phase_margin | ≥ 45 deg | 55.85 | 56.15 | 53.64 | extracted ring, schematic of the rest, model | met |
| model_ramp_phase_margin | ≥ 35 deg | 44.01 | 49.71 | 38.43 | extracted ring, schematic of the rest, model | met |
| vco_band_span | ≥ 1.4 | 1.6 | 1.547 | 1.649 | extracted ring, schematic of the rest | met |
| vco_bank_ratio | ≥ 3.6 | 4.938 | 5.196 | 4.647 | extracted ring, schematic of the rest | met |
| vco_band_step | ≤ 1.2 | 1.143 | 1.17 | 1.118 | extracted ring, schematic of the rest | met |
| vco_search_margin | ≥ 0 MHz | 43.29 | 18.33 | 25.28 | extracted ring, schematic of the rest | met |
| ring_buf_duty_low | ≥ 47 % | 49.48 | 48.84 | 49.82 | extracted ring, schematic of the rest | met |
| ring_buf_duty_high | ≤ 53 % | 49.48 | 48.84 | 49.82 | extracted ring, schematic of the rest | met |
| vco_power | ≤ 2.5 mW | 2.456 |  |  | extracted ring, schematic of the rest | met |
| ring_buf_power | ≤ 0.8 mW | 0.2403 |  |  | extracted ring, schematic of the rest | met |
| vco_gain_low | ≥ 280 MHz/V | 480.2 | 468.8 | 479.3 | extracted ring, schematic of the rest | met |
| vco_gain_high | ≤ 520 MHz/V | 480.2 | 468.8 | 479.3 | extracted ring, schematic of the rest | met |
| ring_start | ≤ 100 ns | 13.49 | 29.3 | 10.78 | extracted ring, schematic of the rest | met |
| ring_latched_start | ≤ 100 ns | 13.88 | 25.95 | 8.089 | extracted ring, schematic of the rest | met |
| vco_drift_high | ≤ 0.67 | 0.5764 | 0.5687 | 0.5762 | extracted ring, schematic of the rest | met |
| vco_drift_low | ≥ 0.28 | 0.4549 | 0.4054 | 0.3852 | extracted ring, schematic of the rest | met |
| vco_drift_band | ≤ 5.5 % | 3.464 | 3.335 | 3.206 | extracted ring, schematic of the rest | met |
| band_low_guard | ≥ 0 MHz | 98.44 | 158.9 | 14.32 | extracted ring, schematic of the rest | met |
| band_high_guard | ≥ 0 MHz | 348.8 | 156.6 | 572 | extracted ring, schematic of the rest | met |
| vco_search_margin_temp | ≥ 0 MHz | 43.13 | 18.33 | 14.32 | extracted ring, schematic of the rest | met |
| vco_ctrl_headroom | ≥ 50 mV | 256.1 | 184 | 179.1 | extracted ring, schematic of the rest | met |
| vco_ctrl_top_headroom | ≥ 50 mV | 116.3 | 33.84 | 186.8 | extracted ring, schematic of the rest | pending, listed |
| vco_ctrl_noise | ≤ -100 dBc/Hz | -100.1 | -98.24 | -101.8 | extracted ring, schematic of the rest | pending, listed |

From `signoff run signoff/ring.toml` of 2026-12-22 18:55 UTC on commit 59a8904, verdict SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| ring_bank_ratio | ≥ 2.6 | 3.063 | 3.298 | 2.807 | layout | met |

Where a row's value is the worst of several runs at a corner, the worst is shown.

static_phase_error comes from a settling run with a behavioural oscillator and divider, at the settled vint of the lock bench's own band. The offset depends on where vc sits in its band, because the pumps' up/down match moves with their output voltage, and it is largest near the bottom of the band.

reference_spur is the ripple on vc from the PFD and pump bench through K_vco. The output's sidebands at the reference rate also carry the divider's periodic load on the ring, which that bench leaves out.

### Power by block

| Block | Power at tt, 800 MHz (mW) | Source |
|---|---|---|
| bias | 0.108 | schematic, block bench |
| pfd | 0.062 | schematic, block bench |
| cp | 0.267 | schematic, block bench |
| cp_ramp | 0.046 | schematic, block bench |
| ota | 0.370 | schematic, block bench |
| vco_ctrl and ring | 2.456 | extracted ring, schematic of the rest |
| ring_buf | 0.240 | schematic, block bench |
| div | 0.128 | schematic, block bench |
| outbuf, 0.5 pF | 1.880 | schematic, block bench |
| sum of the block benches | 5.557 | |
| whole analog deck, row power | 5.503 | extracted ring, schematic of the rest, hold run of the lock bench |
| logic | 13.671 | flow, vectorless report_power at the fast corner with every input at an activity of 0.1, tap at 2.15 ns, an upper estimate |

The power row (at most 12 mW) holds the analog deck. The logic's figure is vectorless, with every input toggling at 0.1 a cycle and the tap clock at the fast corner's limit, so it is an upper estimate. No activity from the logic bench was run through the flow.

### Area

| Block | Area (um2) | Source |
|---|---|---|
| bias | 4,085 | estimate, doc/area.py |
| pfd | 2,090 | estimate, doc/area.py |
| cp | 3,404 | estimate, doc/area.py |
| cp_ramp | 41,521 | estimate, doc/area.py |
| filter | 7,215 | estimate, doc/area.py |
| ota | 4,271 | estimate, doc/area.py |
| vco_ctrl | 12,488 | estimate, doc/area.py |
| ring | 2,540 | layout, signoff run of signoff/ring.toml |
| ring_buf | 163 | estimate, doc/area.py |
| div | 1,748 | estimate, doc/area.py |
| outbuf | 475 | estimate, doc/area.py |
| logic, standard cells | 65,456 | flow |

The estimate takes each device's footprint from its netlist (MOS 2.5x W+1 um by L+1.2 um, MIM 1.3x its plate, poly 2.0x its body). The same rule gives 1,545 um2 for the ring, whose drawn area is 2,540 um2, so the estimates may be low by that ratio. Wiring between the blocks and the macro's supply ring are not included.

### Jitter by source

| Figure (estimate) | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz | 0.762 | 0.7243 | 0.8322 |
| ring_f_mhz | 800.1 | 800.4 | 800.1 |
| rms_bias_ps | 0.6127 | 1.039 | 0.4081 |
| rms_ctrl_ps | 4.917 | 5.948 | 4.074 |
| rms_div_ps | 0.2066 | 0.1937 | 0.2254 |
| rms_ota_ps | 2.857 | 3.701 | 2.264 |
| rms_ps | 7.323 | 8.825 | 6.454 |
| rms_pump_ps | 2.045 | 2.467 | 1.674 |
| rms_quant_ps | 0 | 0 | 0 |
| rms_r1_ps | 1.935 | 2.343 | 1.57 |
| rms_ref_ps | 0.6534 | 0.6126 | 0.7128 |
| rms_ring_ps | 3.537 | 3.966 | 3.733 |

### Open rows

Every row, cell or fault that is not met or not built stands in the pending list, which CI prints. At the run above it held:

| Key | Reason |
|---|---|
| crossings:spec:vco_gain_high | K_vco in the 800 MHz band is 543.5 MHz/V at ff_high_rc (ff, 1.89 V, -40 C, band 2), against 389.8 to 510.8 MHz/V at the other crossings; the drift design brought it to 532.8 and was taken back, and a V-I resistor 6% higher costs band 1 at slow_cold (failure notes vco-drift-resistor-corner and vco-drift-share-state) |
| crossings:spec:vco_ctrl_top_headroom | the output mirrors at the band tops at -40 C read 34.0 mV at slow_cold and -59.5 mV at ss_low_rc (Mos, current source bench of f4bea2a on this circuit, failure note vco-ctrl-output-headroom); the drift design met slow_cold and read -36.3 mV at ss_low_rc but was taken back, since its band plan took band 0 for 800 MHz at ss in CI (failure note vco-drift-mended-guard); wider mirrors cost the noise row, wider ring pull-ups the drift or the gain, and a fixed part taken off the share moves 800 MHz at slow_cold into band 0 (failure notes vco-ctrl-output-headroom and ring-pullup-headroom) |
| crossings:spec:vco_drift_band | a band's bottom moves 7.53% from -40 to 125 C at ff_high_rc (1.89 V, high passives), against 2.57 to 3.34% at the other crossings (crossing run of 49fee19); the drift design met 3.5% at every corner and crossing but its share settled in a wrong state in the whole deck and was taken back (failure notes vco-drift-resistor-corner and vco-drift-share-state; with a V-I string of high_po only the same share met 5.5% at every corner and crossing (3.01% at ff_high_rc) but took band 0 for 800 MHz at ss at 583.9 MHz/V and was taken back again, failure note vco-drift-mended-guard) |
| crossings:spec:vco_search_margin_temp | at ss_low_rc and -40 C the searched bands of 400/450 and 450/500 MHz miss their bottom checks by up to 5.8 MHz with the 6.5% guard (crossing run of 49fee19), so a search for them ends in no_band there; the 4.5% guard clears it (17.2 MHz) but needs the drift design, which was taken back (failure notes vco-crossing-span, rtl-guard-drift-row and vco-drift-share-state; the drift design with a V-I string of high_po only cleared it at 6.5% (15.0 MHz) but was taken back for vco_gain_high at ss, failure note vco-drift-mended-guard) |
| crossings:spec:vco_ctrl_noise | -99.0, -99.2 and -99.5 dBc/Hz at slow_cold, fast_hot and ff_high_rc against -100 (crossing run of 49fee19), the same shortfall as at ss in CI (failure note vco-ctrl-noise) |
| crossings:spec:cp_ramp_power | 0.0509 mW at fast_hot and 0.0517 mW at ss_low_rc (crossing run of 49fee19) against 0.05, with the ramp pump fed by the bias block at 10.9 and 11.6 uA; both DACs draw their full current in the up state, and no pump gain fits the LSB row and the power row over the bias spread (failure note cp_ramp-power-bias-spread) |
| crossings:spec:ota_power | 0.419 mW at fast_hot and 0.421 mW at ss_low_rc (crossing run of 49fee19) against the 0.4 mW budget that the specification sets at tt only, where the OTA draws under 0.4 mW; the OTA bench now takes its reference from the bias block, which gives 10.9 and 11.6 uA there, and its power follows that current (failure note bench-bias-ota-power) |
| crossings:spec:outbuf_power | 2.055 mW at ff_high_rc (1.89 V, -40 C) against the 2 mW budget that the specification sets at tt only, where the buffer draws 1.880 mW; the crossing judges the tt budget at every corner and the power grows with the supply squared |
| clodra:spec:vco_ctrl_noise | at ss the current into the ring carries about 21.5 pA/rtHz at 1 MHz, -98.2 dBc/Hz through the ring's gain (current source bench at ss on the new bias block), against -100; tt (-100.1) and ff (-101.8) meet it; the attempts are in the failure note vco-ctrl-noise, and a lower figure needs more supply current than the 2.5 mW power row leaves or more headroom than the output devices have at ss_low_rc |
| clodra:spec:cp_ramp_power | 0.0555 mW at ff against 0.05, since the ramp pump bench now takes its ib from the bias block (11.3 uA at ff) instead of an ideal 10 uA source, which read 0.0492 mW; both DACs draw their full current in the up state, and no pump gain fits the LSB row (8.4 uA at ff_high_rc) and this row (11.3 uA at 1.89 V) together (failure notes bench-bias-ramp-pump and cp_ramp-power-bias-spread) |
| clodra:spec:vco_ctrl_top_headroom | the share's output Mos at the top of band 0 at -40 C reads 34.0 mV at ss against 50 (current source bench of f4bea2a on this circuit, failure note vco-ctrl-output-headroom); tt (116.1) and ff (179.1) meet it; the drift design met ss (52.2) but was taken back, since its band plan took band 0 for 800 MHz at ss in CI at 583.9 MHz/V (failure note vco-drift-mended-guard) |
<!-- end of datasheet tables -->

## Plots

| Plot | What it shows | Source |
|---|---|---|
| ![tuning](plots/tuning_tt.png) | tuning curves of every band at tt | extracted ring, schematic of the rest |
| ![lock](plots/lock_tt.png) | lock transient at tt | extracted ring, schematic of the rest |
| ![agreement](plots/agreement_tt.png) | model against transistors on a 400 to 450 MHz step | extracted ring, schematic of the rest, and model |
| ![phase noise](plots/phase_noise_ss.png) | phase noise by source at ss, the worst corner, an estimate | extracted ring, schematic of the rest, and model |
| ![layout](plots/ring_layout.png) | the drawn ring with its band bank | layout |
| ![logic](plots/logic_layout.png) | the routed logic, met1 to met5 | flow |

The run behind each plot is named in the README (Plots).
