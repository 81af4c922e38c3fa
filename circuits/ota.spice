* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
.subckt ota vin vout ib vdd vss

* BIAS
XB1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; 10 uA in
XB2 tp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; 4 uA
XB3 tp tp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 1 uA/um, gmid_pfet_01v8_tt L 0.5
XB4 vcn tp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; 2 uA
XB6 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; 2 uA

* Each cascode bias is a replica of the cascodes at their quiescent density (4 uA/um)
* standing on a resistor, so the mirror drains sit one resistor drop from the rail at
* every corner.
XB5 vcn vcn xbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; NMOS cascode replica
XRB5 xbn vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=30                                        ; mirror Vds about 0.22 V
XB7 vcp vcp xbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; PMOS cascode replica
XRB7 vdd xbp vss sky130_fd_pr__res_xhigh_po w=0.5 l=36                                        ; mirror Vsd about 0.28 V

XRV1 vdd vref vss sky130_fd_pr__res_xhigh_po w=0.5 l=68
XRV2 vref vss vss sky130_fd_pr__res_xhigh_po w=0.5 l=82                                       ; vref 0.55 vdd, 3 uA

* TAIL AND CURRENT SWITCH
* The switch is an lvt PMOS with its gate on vref. It takes the tail from the P pair as vin
* rises and hands it to the N pair, so the total tail is the same over the input range. Its
* lower threshold moves the handover below vref, hence vref at 0.55 vdd. A copy
* of the input device, as before, needed more gate drive than the supply leaves at ss and
* -40 C with vin at the top of the range, which put the tail source in triode.
XTP ps tp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 40 uA quiescent tail
XSW nsw vref ps vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSD nsw nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN ns nsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; N tail

* INPUT PAIRS
XN1 pa vin ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gm/ID 21, gmid_nfet_01v8_lvt_tt L 0.3
XN2 pb vout ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1 na vin ps vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; gm/ID 15, gmid_pfet_01v8_tt L 0.15
XP2 nb vout ps vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS MIRRORS
* pa carries N1 plus a copy of P2, na carries P1 plus a copy of N2. Every mirror has a
* low-voltage cascode, so each copy sees its diode's drain voltage and the ratios hold
* over the output range. The PMOS are 0.15 um long (|Vth| 0.66 V against 0.91 V at
* 0.3 um), which keeps pa high enough for the N pair at the top of the input range.
XMPA xpa pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; Vsg 0.76 V, gmid_pfet_01v8_tt L 0.15
XCPA pa vcp xpa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; dense for speed, ft 3 GHz
XMPB xpb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPB pb vcp xpb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX xpx pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; N2 copy into na
XCPX na vcp xpx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS MIRRORS
* The NMOS mirrors and their copies are lvt because the diode's flicker set most of the
* buffer's noise at vc. At this size and 20 uA the kit's lvt model gives 4 pA/rtHz of drain
* noise at 100 kHz against 28 for nfet_01v8 (ss), with the same area and a slightly higher pole.
XMNA xna na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; gm/ID 20, gmid_nfet_01v8_lvt_tt L 0.15
XCNA na vcn xna vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB xnb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNB nb vcn xnb vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX xnx nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; P2 copy out of pa
XCNX pa vcn xnx vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT, B = 6
XOP xop pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPC vout vcp xop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON xon na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONC vout vcn xon vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ADAPTIVE TAIL
* Quarter copies of pa and na are subtracted in both senses and the rectified difference
* is added to the tail with a gain of 0.9. With 100 mV across the inputs the pairs steer
* only 50 to 65 % of their tail, so this lets a 40 uA tail deliver 160 uA at the output.
* The subtracting copy is 1.25 times the other, which leaves a dead zone around balance
* so the boost is off at rest and out of the small-signal loop. Keep the gain below one,
* or the tail runs away once the pair is fully steered.
XRP1 xr1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1C r1 vcp xr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 xr1n na vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN1C r1 vcn xr1n vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XRD1 r1 r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; (pa - 1.25 na)/4
XRM1 rs r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS rs rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 xr2 pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRP2C r2 vcp xr2 vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XRN2 xr2n na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2C r2 vcn xr2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2 r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; (na - 1.25 pa)/4
XBS ps rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; gain 18/5 x 1/4
XB2S ps r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
* Above the R1 C2 corner the load is nearly resistive, so Cc sets the crossover (about
* 140 MHz at tt) and keeps the mirror poles beyond it, with 60 degrees of margin.
XCC vout vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                         ; 2 pF

* WIRE LOADS
* Local nets are about 10 um, 2 fF. vout runs to R1, about 50 um.
Cwire_vout vout vss 10f
Cwire_pa pa vss 2f
Cwire_pb pb vss 2f
Cwire_na na vss 2f
Cwire_nb nb vss 2f
Cwire_ps ps vss 2f
Cwire_ns ns vss 2f
Cwire_xop xop vss 2f
Cwire_xon xon vss 2f
Cwire_r1 r1 vss 2f
Cwire_r2 r2 vss 2f
Cwire_rs rs vss 2f
Cwire_vcp vcp vss 3f
Cwire_vcn vcn vss 3f
.ends ota
