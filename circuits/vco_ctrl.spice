* Ring current source: degenerated lvt V-I converter plus a fixed share mirrored from ib
* Junctions of every device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um, one finger
.subckt vco_ctrl vc en ib vring vdd vss

* BIAS INPUT
XMB ib ib sb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBE sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the enable switch

* FIXED SHARE
XMF sum ib sf vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 x ib
XMFE sf en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V-I CONVERTER
XMV sum vc sv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low VGS for headroom
XRV sv sr vss sky130_fd_pr__res_high_po w=0.35 l=11 ; about 10.5 kOhm
XMVE sr en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT MIRROR
XMD sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for sum headroom
XMO vring sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=30 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 x branch

* START TRICKLE
* With en low both branches are open, so the diode idles near its threshold and the mirror carries no current.
* A weak trickle keeps vring high enough to power the start device of the ring.
XMTR vring en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; few uA trickle

* SUPPLY FILTER
XCR vring vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
* Short local nets, about 20 um each; vring runs about 100 um to the ring
Cwire_sum sum vss 5f
Cwire_sv sv vss 3f
Cwire_vring vring vss 20f
.ends vco_ctrl
