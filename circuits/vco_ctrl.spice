* Ring current source: degenerated lvt V-I converter plus a CTAT share that cancels the ring's drift
* Junctions of every device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um, one finger
.subckt vco_ctrl vc en ib vring vdd vss

* BIAS INPUT
XMB ib ib sb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBE sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the enable switch

* CTAT SHARE
* At a fixed current the ring runs faster when hot, by 4 to 40% over -40 to 125 C, and the V-I converter
* adds 35 to 45 uA as the lvt threshold falls. Both act like a current offset of about 110 uA at every
* corner, so this share forces the Vgs of a weakly inverted lvt device across a poly resistor and falls
* by about that much when hot. Vgs and the poly both rise at ss and fall at ff, so the share and its
* slope stay within about 10% over process. A MOS resistor gave more slope but twice the process spread.
* The ib copy runs whenever the bias does, so that y is ready when en closes the resistor. A switch that
* steered the share to vdd while en was low cost Mc2 its headroom at ss and -40 C, and 1% more drift.
XMQ pq ib sq vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; ib copy
XMQE sq vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPY y pq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; feeds Mc1
XMC1 y ca vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; wide, weak inversion
XMC2 sum y ca vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; follower, sum headroom
XRCP ca cm vss sky130_fd_pr__res_high_po w=0.35 l=7.8                                         ; about 7.1 kOhm
XMCE cm en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; enable, its mobility adds slope
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                  ; loop of Mc1 and Mc2

* V-I CONVERTER
XMV sum vc sv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low VGS for headroom
XRV sv sr vss sky130_fd_pr__res_high_po w=0.35 l=8 ; about 7.6 kOhm
XMVE sr en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT MIRROR
XMD sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for sum headroom
XMO vring sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=30 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x branch

* START TRICKLE
* With en low every branch is open, so the diode idles near its threshold and the mirror carries no current.
* A weak trickle keeps vring high enough to power the start device of the ring.
XMTR vring en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; few uA trickle

* SUPPLY FILTER
XCR vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
* Short local nets, about 20 um each; vring runs about 100 um to the ring
Cwire_sum sum vss 5f
Cwire_sv sv vss 3f
Cwire_y y vss 2f
Cwire_ca ca vss 3f
Cwire_cm cm vss 1f
Cwire_vring vring vss 20f
.ends vco_ctrl
