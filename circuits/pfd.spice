* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
* Gate delays from sizing/tables/delay_<corner>.csv (minimum inverter about 75 ps at tt, 100 ps at ss).

* GATES

.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.42 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=0.84
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2

.subckt pfd_tg a b gn gp vdd vss
XMN a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd_tg

* FLIP-FLOP
* Master-slave, rising edge, asynchronous active-high reset that clears both latches.

.subckt pfd_dff d ck rst q vdd vss wq=0.42
Xcki ck ckb vdd vss pfd_inv
Xckr ckb ckd vdd vss pfd_inv

* master, open while ck is low
Xtin d m ckb ckd vdd vss pfd_tg
Xmg m rstb mb vdd vss pfd_nand2
Xmf mb mf vdd vss pfd_inv
Xtmf mf m ckd ckb vdd vss pfd_tg
Xrsi rst rstb vdd vss pfd_inv

* slave, open while ck is high
Xts mb s ckd ckb vdd vss pfd_tg
Xsg s rst q vdd vss pfd_nor2 wn={wq} wp={3*wq}
Xsf q sf vdd vss pfd_inv
Xtsf sf s ckb ckd vdd vss pfd_tg
.ends pfd_dff

* PULSE STRETCHER
* y rises two gates after a, and falls four inverters after a falls.
.subckt pfd_stretch a y vdd vss
Xd1 a d1 vdd vss pfd_inv
Xd2 d1 d2 vdd vss pfd_inv
Xd3 d2 d3 vdd vss pfd_inv
Xd4 d3 d4 vdd vss pfd_inv
Xn a d4 yb vdd vss pfd_nor2
Xo yb y vdd vss pfd_inv
.ends pfd_stretch

* WINDOW REFERENCE
* A beta multiplier near weak inversion, so its current follows absolute temperature over R.
* The start-up pull-up has its gate on vgn, so it draws under 0.1 uA once the core runs.
.subckt pfd_wref vgp vdd vss
XM1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; unit, long for matching
XM2 vgp vgn vsrc vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; K = 4 units
XRS vsrc vss vss sky130_fd_pr__res_high_po w=1 l=237                                          ; about 0.9 uA
XM3 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
XS1 su vgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42         ; weak, off once vgn rises
XS2 su vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 vgp su vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       ; kick current
.ends pfd_wref

* WINDOW DELAY
* Rising edges charge the capacitor through the poly resistor from the driven input, with a
* copy of the reference current alongside, and falling edges clear it at once. The RC part
* does not move with temperature or supply in the kit's models, while the gates around it are
* about 9% slower hot, so the reference's share (about an eighth at tt) is what keeps the window flat
* from -40 to 125 C. The capacitor is a PMOS gate held in inversion by the ramp.
* Both ends of the resistor are always driven, since its model has a voltage term that lets
* the operating point settle at hundreds of volts when one end floats.
.subckt pfd_tw a y vgp vdd vss rl=42 mi=1 wc=2
Xai a ab vdd vss pfd_inv
Xad ab ad vdd vss pfd_inv
XR ad rc vss sky130_fd_pr__res_xhigh_po w=0.5 l={rl}                                    ; about 170 kOhm at 42 um
XMI src vgp vdd vdd sky130_fd_pr__pfet_01v8 w={2*mi} l=0.5 ad={0.58*mi} as={0.58*mi} pd={2*(2*mi+0.29)} ps={2*(2*mi+0.29)}
XMW rc ab src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC vdd rc vdd vdd sky130_fd_pr__pfet_01v8 w={wc} l=2 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XMD rc ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     ; fast clear
XMSN x rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42         ; long, slow ramp
XMSP x rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1          ; trip point near vdd/2
Xo x y vdd vss pfd_inv
.ends pfd_tw

* PHASE DETECTOR

.subckt pfd ref fb en up upb dn dnb pol lwin vdd vss

* input buffers
Xri1 ref refb vdd vss pfd_inv
Xri2 refb refi vdd vss pfd_inv wn=0.84 wp=1.68
Xfi1 fb fbb vdd vss pfd_inv
Xfi2 fbb fbi vdd vss pfd_inv wn=0.84 wp=1.68

* up and down flip-flops
Xfu vdd refi rst uq vdd vss pfd_dff wq=1.26
Xfd vdd fbi rst dq vdd vss pfd_dff wq=1.26

* reset with delay
* rst = (uq and dq) or not en, so the NAND of both feeds the enable NAND directly. The poly
* RC between them hardly moves with the corner, so it dilutes the gate delays' spread
* (about 1.75:1 from ff to ss) and the pulse stays within 150 to 300 ps.
Xrn uq dq both vdd vss pfd_nand2 wn=1.26 wp=0.84
XRr both bothd vss sky130_fd_pr__res_high_po w=0.5 l=8                               ; RC part of the delay
Xre bothd en rst vdd vss pfd_nand2 wn=1.68 wp=1.68

* outputs, one gate deep on both polarities
* The transmission gate stands in for the inverter of the true path, so up and upb switch together.
Xuo1 uq ua vdd vss pfd_inv
Xuo2 ua up vdd vss pfd_inv wn=1 wp=2
Xuot uq ut vdd vss vdd vss pfd_tg
Xuo3 ut upb vdd vss pfd_inv wn=1 wp=2
Xdo1 dq da vdd vss pfd_inv
Xdo2 da dn vdd vss pfd_inv wn=1 wp=2
Xdot dq dt vdd vss vdd vss pfd_tg
Xdo3 dt dnb vdd vss pfd_inv wn=1 wp=2

* polarity, dn taken at up's rising edge
* Clocking on up rather than ref gives both inputs the same flip-flop delay, so a 100 ps lead reads right.
* Both are stretched alike first, because the up pulse alone (the reset, about 230 ps at ss) is too
* short a clock for this flip-flop at ss with low resistors, where pol then never changed.
Xsu up ups vdd vss pfd_stretch
Xsd dn dns vdd vss pfd_stretch
Xfp dns ups vss pol vdd vss pfd_dff

* lock window
* The lag side sees up fall a flip-flop and a reset later than fb, and the lead side sees dn
* rise a flip-flop later than fb, so the dn line is made shorter to centre both edges near 5 ns.
* That flip-flop delay adds to the lead edge and widens its spread over the corners, so the dn
* line takes a larger share of reference current, which shortens it more at ss (hot) than at ff.
Xwr vgp vdd vss pfd_wref
Xtr refi refd vgp vdd vss pfd_tw rl=42 mi=1 wc=2.55
Xtd dn dqd vgp vdd vss pfd_tw rl=33.5 mi=2.2 wc=2.55
Xfl dqd refi vss lead vdd vss pfd_dff
Xwo up lead wor vdd vss pfd_nor2
Xwi wor wl vdd vss pfd_inv
Xfw wl refd vss lwin vdd vss pfd_dff

* wire loads, about 0.2 fF/um of local route
Cwire_uq uq vss 2f       ; 10 um
Cwire_dq dq vss 2f
Cwire_rst rst vss 3f     ; 15 um, both flip-flops
Cwire_up up vss 10f      ; 50 um to the pump
Cwire_upb upb vss 10f
Cwire_dn dn vss 10f
Cwire_dnb dnb vss 10f
Cwire_pol pol vss 10f    ; to the logic
Cwire_lwin lwin vss 10f
Cwire_vgp vgp vss 3f     ; 15 um, both lines
.ends pfd
