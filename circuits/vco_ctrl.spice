* Ring current source: degenerated lvt V-I converter plus a CTAT share that cancels the ring's drift
* Junctions of every device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um, per finger
.subckt vco_ctrl vc en ib vring vdd vss

* BIAS INPUT
XMB ib ib sb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBE sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the enable switch

* CTAT SHARE
* At a fixed current the ring runs faster when hot, by 4 to 40% over -40 to 125 C, and the V-I converter
* adds 35 to 45 uA as the lvt threshold falls. Both act like a current offset of about 110 uA at every
* corner, so this share forces the Vgs of a weakly inverted lvt device across a poly resistor and falls
* by about that much when hot. Vgs and the poly both rise at ss and fall at ff, so the share and its
* slope stay within about 10% over process.
* Mc1 takes a third of the share back through Mpy, so the share biases itself and the noise of ib reaches
* it only through the small kick from Mpk, which also starts the loop. The share has its own lvt mirror,
* because a standard PMOS diode left Mc2 and Mv no drain voltage at ss and -40 C.
* The share runs whenever the bias does, so that it has settled when en rises. Mse keeps it out of the
* ring while en is low, and costs the output about 20 mV.
XMQ pq ib sq vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; ib / 4
XMQE sq vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK y pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; start kick
XMPY y s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.35 m=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; share / 3
XMC1 y ca vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=55 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; wide, weak inversion
XMC2 s y ca vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; follower
XRCP1 ca cm vss sky130_fd_pr__res_high_po w=0.35 l=4.7                                         ; three in parallel, about 1.9 kOhm
XRCP2 ca cm vss sky130_fd_pr__res_high_po w=0.35 l=4.7
XRCP3 ca cm vss sky130_fd_pr__res_high_po w=0.35 l=4.7
XMCE cm vdd vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58       ; always on, its mobility adds slope
* Mc1 carries about 100 uA, so the loop of Mc1 and Mc2 needs 5 pF on y against the pole of Mc1's gate;
* with 32 fF the share rang down by a fifth under the ring's ripple at ff.
XCY vss y vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58         ; gate capacitor
XMDS s s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.35 m=9 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMOS so s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.35 m=18 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 2 x share
XMSE so enb vring vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; about 20 mV at 450 uA

* SHARE START
* The kick alone needs some 400 ns to charge y. While the bias runs and the share does not, Mkd pulls k low
* and Mst charges y within a few nanoseconds; the share's own copy Msn then lifts k and turns Mst off.
XMSN k s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.35 ad=1.31 as=1.31 pd=9.58 ps=9.58       ; share / 30
XMKD k ib skd vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; ib / 4
XMKE skd vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKU k vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42           ; holds k high with the bias off
XMST y k vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V-I CONVERTER
* Mvt ties the string and Mvh the mirror's gate to vdd while en is low. A floating string let the whole
* deck's operating point settle with the string above vdd, and with the string tied, leakage through Mv
* lifted v 14 mV over vdd at ss_low_rc.
XMV v vc sv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low VGS for headroom
XRV1 sv sr vss sky130_fd_pr__res_high_po w=0.35 l=4.75                                     ; three in parallel, about 1.9 kOhm
XRV2 sv sr vss sky130_fd_pr__res_high_po w=0.35 l=4.75
XRV3 sv sr vss sky130_fd_pr__res_high_po w=0.35 l=4.75
XMVE sr en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMVT sr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVH v en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDV v v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMOV vring v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=12 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 2 x branch

* ENABLE AND START TRICKLE
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* With en low the V-I converter is open and Mse holds the share back, so no mirror feeds the ring.
* A weak trickle keeps vring high enough to power the start device of the ring.
XMTR vring en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; few uA trickle

* SUPPLY FILTER
XCR vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
* Short local nets, about 20 um each; vring runs about 100 um to the ring
Cwire_s s vss 5f
Cwire_so so vss 3f
Cwire_v v vss 5f
Cwire_sv sv vss 3f
Cwire_y y vss 2f
Cwire_k k vss 1f
Cwire_ca ca vss 3f
Cwire_cm cm vss 1f
Cwire_vring vring vss 20f
.ends vco_ctrl
