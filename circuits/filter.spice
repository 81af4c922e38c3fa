* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
.subckt filter vint vbuf vc pre_lo pre_mid pre_hi vdd vss

* LOOP FILTER
XR1 vbuf vc vss sky130_fd_pr__res_high_po w=1 l=23.14              ; 7.9 kOhm
XC1 vint vss sky130_fd_pr__cap_mim_m3_1 w=31.67 l=31.67 m=4        ; 8.1 pF as four plates
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3                ; 1.4 pF, pole at 4 f_c with the measured K_vco

* PRESET ENABLE
* Header and footer are wide so that their on-resistance stays under 2% of the ladder.
XN1 anyb pre_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 anyb pre_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 anyb pre_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 nor1 pre_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 nor2 pre_mid nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 anyb pre_hi nor2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 any anyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 any anyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHEAD top anyb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; about 35 Ohm on
XFOOT bottom any vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; about 18 Ohm on

* PRESET LADDER
* Each segment is two strips in parallel, so the heads weigh less in the ratio.
XRA1 tap_hi top vss sky130_fd_pr__res_high_po w=1 l=3.40
XRA2 tap_hi top vss sky130_fd_pr__res_high_po w=1 l=3.40
XRB1 tap_mid tap_hi vss sky130_fd_pr__res_high_po w=1 l=1.79
XRB2 tap_mid tap_hi vss sky130_fd_pr__res_high_po w=1 l=1.79
XRC1 tap_lo tap_mid vss sky130_fd_pr__res_high_po w=1 l=1.64
XRC2 tap_lo tap_mid vss sky130_fd_pr__res_high_po w=1 l=1.64
XRD1 bottom tap_lo vss sky130_fd_pr__res_high_po w=1 l=2.81
XRD2 bottom tap_lo vss sky130_fd_pr__res_high_po w=1 l=2.81

* PRESET SWITCHES
* Each preset is a T switch. While it is released, its middle node is held at vbuf, which
* follows vint within the buffer's offset, so the switch next to vint sees almost no drain
* voltage and leaks well under 1 nA when hot.
* The PMOS halves are lvt. At ss, 1.71 V and -40 C a standard PMOS with its source at the
* 0.67 vdd tap is barely on, and the hi preset then settled in 233 ns.
Xlo tap_lo vint vbuf pre_lo vdd vss filter_tswitch
Xmid tap_mid vint vbuf pre_mid vdd vss filter_tswitch
Xhi tap_hi vint vbuf pre_hi vdd vss filter_tswitch

* WIRE LOADS
* vint, vc and vbuf span the capacitor plates (about 150 um); ladder taps are local.
Cwire_vint vint vss 20f
Cwire_vc vc vss 20f
Cwire_vbuf vbuf vss 15f
Cwire_tap_lo tap_lo vss 3f
Cwire_tap_mid tap_mid vss 3f
Cwire_tap_hi tap_hi vss 3f
Cwire_anyb anyb vss 10f
Cwire_any any vss 10f
.ends filter

.subckt filter_tswitch tap vint vbuf on vdd vss
XI1 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN1 tap on mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt for the 0.67 level
XSP1 tap onb mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for the 0.67 level
XSN2 mid on vint vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP2 mid onb vint vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGN mid onb vbuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; guard to vbuf
XGP mid on vbuf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwire_mid mid vss 3f
.ends filter_tswitch
