# Jitter estimate

The locked output's jitter at 800 MHz, integrated from 10 kHz to 25 MHz, is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so we take the ring's sensitivity from
charge kicks in one transient, the device noise of every block from `.noise`, and combine them through
the loop model's transfer functions. No figure here comes from a noiseless run read as random jitter.
The jitter bench (benches/jitter.py, bench `jitter` in signoff/parts/jitter.toml) does all of this at one
corner in 71 to 125 CPU seconds and prints `estimate = 1` beside its figures.

## Method

### Operating point and loop
- The bench runs the band tops and the tuning points of the current source bench (its own functions),
  takes the band that the logic's search takes for 750/800 MHz, and finds vc, the ring current, vring
  and the ring's d f / d I at 800 MHz on the extracted ring. K_vco is the slope of the tuning segment
  that holds 800 MHz.
- The loop runs at its lowest bandwidth setting (bw_lo). The pump gain is the mean of the up and dn
  currents at bw_lo and vc, from the model bench's pump operating points, times the share of the
  steady current that short pulses deliver (the model bench's pulse charge run). R1, C1 and C2 are
  measured on copies of the filter's own elements, and the reset pulse on the model bench's PFD deck.
- The transfers are `loop.noise_transfers`, whose loop gain is the model's `open_loop` with the T_ref/2
  sampling delay of its margins. The ring's control lag and the OTA's bandwidth are not measured here
  and are left out.
- Each source's phase noise is integrated with `model.measure.integrated_jitter`, and the sources are
  added as uncorrelated powers.

### Ring
- One transient holds the bias, vco_ctrl, the extracted ring and its buffer at the 800 MHz point. After
  8 ns and four cycles, 48 kicks of 2 fC (10 ps pulses) go into p0, four cycles apart and each 1/48 of a
  cycle later than the last, with alternating sign. Steps are 12.5 ps; at tt, 6.25 ps moved the ISF's
  mean and rms by 0.1%.
- The zero crossings of all four output pairs are fitted together: an offset and slope per series, a
  slow drift of vring in Legendre terms, and one time step per kick, with 1.5 cycles after each kick
  left out. The rms residual is 0.02 to 0.11 ps. The phase shift is -2π times the step over the period.
- The ISF is normalised as in the paper, the phase shift per injected charge times q_max, with q_max
  the capacitance at p0 (from an ac run at each bias point) times the peak-to-peak swing of p0.
- The device noise comes from `.noise` (default solver) at 16 bias points along one cycle before the
  first kick, with every output and vring held at its voltage there, as the noise current into p0.
  ngspice gives each device's flicker part separately.
- White noise is weighted by the ISF squared over the cycle and flicker by the square of the cycle mean
  of the ISF times the flicker density's root, each at its own bias point (Hajimiri and Lee, A General
  Theory of Phase Noise in Electrical Oscillators, the sections on the impulse sensitivity function, on
  the upconversion of 1/f noise and on cyclostationary noise sources). The eight outputs carry the same
  ISF and devices shifted in time, so the node's phase noise is counted eight times.

### Other blocks
- Current into the ring: the current source bench's `.noise` of bias and vco_ctrl with vring held,
  through d f / d I as frequency noise, split by device into vco_ctrl and bias.
- Pumps: `.noise` of cp with its real bias at bw_lo, up and dn on as in the reset pulse, vc and vint
  held at the 800 MHz point; noise current into vc (P pump) and into vint (I pump).
- OTA and R1: `.noise` of the OTA as the follower into the filter, vint held and the presets released;
  noise at vc. The R1 share holds the whole filter block, and R1 gives all but a negligible part of it.
- Bias: its devices' shares in the three runs above, added as powers, so the correlation between its
  outputs is left out.
- Bench loads and drivers (the diode loads on unused bias outputs, the inverters on the pump and preset
  inputs) are left out of every share.

## Assumptions

| Item | Value | Reason |
|---|---|---|
| Reference phase noise at the PFD input | -140 dBc/Hz, flat | a crystal reference with its on-chip distribution, not simulated |
| Divider and PFD, referred to the PFD input | -150 dBc/Hz, flat | not simulated |
| Pump noise while the switches are open | none | the current goes to the dump node; white noise is scaled by the reset pulse over T_ref (0.8 to 1.3%), flicker by its square |
| Ring outputs | eight nodes alike | p0's ISF and noise for every output; the buffer's load on p3 and n3 is ignored |
| Modulator at an operating point | zero | the modulator model at frac 0 never moves the modulus |
| Ring buffer, output buffer | not included | their noise was not simulated |

Both assumed figures are printed (`reference_dbc`, `divider_dbc`) and set in the bench beside their use.

## Results

Runs: `signoff sim signoff/clodra.toml jitter --corner tt`, then ss, then ff, one at a time, on commit
298daca, extracted ring and schematic of the rest. Jitter in ps rms, 10 kHz to 25 MHz at 800 MHz; every
figure is an estimate. The machine's load average was about 8 to 9 on 8 cores during these runs. Before
the OTA's NMOS mirrors were made lvt (runs on commit 9d28f7e, and at ss again on 6fbf170) the OTA gave
5.75, 7.00 and 5.12 ps and the totals were 8.73, 10.69 and 7.74 ps at tt, ss and ff. Every other figure
in both tables was the same to the digits shown, apart from the CPU time.

| Source | tt | ss | ff |
|---|---|---|---|
| Ring devices (ISF and .noise) | 3.48 | 4.04 | 3.62 |
| vco_ctrl | 4.76 | 5.99 | 3.88 |
| Bias (through vco_ctrl, pumps and OTA) | 0.59 | 1.04 | 0.39 |
| Pumps | 2.00 | 2.48 | 1.61 |
| R1 and filter | 1.88 | 2.35 | 1.50 |
| OTA | 2.72 | 3.74 | 2.10 |
| Reference (assumed) | 0.66 | 0.61 | 0.73 |
| Divider and PFD (assumed) | 0.21 | 0.19 | 0.23 |
| Modulator at an operating point | 0 | 0 | 0 |
| **Total (`rms_ps`, row jitter, at most 15)** | **7.10** | **8.91** | **6.18** |

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vc at 800 MHz | 3, 0.996 V | 1, 0.957 V | 6, 1.047 V |
| K_vco | 491 MHz/V | 483 MHz/V | 489 MHz/V |
| Pump gain at bw_lo, P and I, with the pulse share | 16.3, 4.08 uA | 13.4, 3.32 uA | 20.0, 5.02 uA |
| R1, C1, C2 | 7.90 kOhm, 8.10 pF, 1.40 pF | 9.41 kOhm, 9.09 pF, 1.57 pF | 6.63 kOhm, 7.17 pF, 1.24 pF |
| Loop bandwidth at bw_lo (crossover) | 0.80 MHz | 0.72 MHz | 0.89 MHz |
| ISF rms, mean (Γ_rms, c0) | 0.356, 0.197 | 0.338, 0.185 | 0.370, 0.200 |
| q_max at p0 | 104 fC | 84 fC | 127 fC |
| Free ring's own L at 1 MHz | -102.9 dBc/Hz | -101.7 dBc/Hz | -102.4 dBc/Hz |
| Modulator in a ramp (`ramp_quant_ps`) | 22.5 ps | 19.6 ps | 25.3 ps |
| CPU of the bench's ngspice runs | 87 s | 91 s | 89 s |

doc/plots/phase_noise_ss.png shows each source and the total at ss, the worst corner, drawn by
`python3 benches/jitter.py --replot FOLDER` from the phase_noise.csv of the ss run on commit 9d28f7e,
before the OTA's mirrors were made lvt.

## Reading the budget

The estimate meets the 15 ps row at every corner, with 6.1 ps in hand at ss. The current source
vco_ctrl gives the largest share, then the ring's own devices and the OTA. The OTA's noise reaches vc
unfiltered below the R1 C2 pole (about 14 MHz). With nfet_01v8 mirrors, 70% of it at 316 kHz (ss run on
6fbf170) was flicker of the NMOS mirror diode XMNA at L = 0.15 um. With lvt mirrors the OTA's devices
give 24 nV/√Hz at vc at 316 kHz and 22 nV/√Hz at 1 MHz (ss run on 298daca) against 57 and 39 before,
and the rest is spread over the thermal noise of the input pairs and mirrors and the flicker of the
PMOS mirrors. The loop crossover at bw_lo is 0.72 to 0.89 MHz, well below the 1.4 MHz that the
architecture's budget assumed, so the oscillator's noise is suppressed over less of the band than
budgeted. A larger bandwidth at bw_lo or a quieter current source would each cut the total.

The ISF's mean is about 0.55 of its rms, because the ring's rising edges, pulled up through the starved
PMOS, are slower and more sensitive than the falling ones (148 against 83 ps from 20 to 80% of the swing
at p0 in the ff run), so flicker of the ring's devices is upconverted
strongly. The ring's own share is still below that of vco_ctrl at every corner.

During a ramp the modulator is busy. Its quantization noise, taken as a first-order shaped phase error of
a uniform quantizer through the same loop at bw_lo, gives 19.6 to 25.3 ps as a stationary figure. That
is not the locked row's figure, and it is printed apart from the total.
