* Four-stage pseudo-differential ring, current-fed from vring, with a 4-bit MIM band bank on every output
* Junctions of every device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um, one finger
.subckt ring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 vss

* STAGE 0 (inputs crossed)
* Minimum length throughout, because at 0.3 um band 0 fell short of 1.1 GHz within the current budget.
XMP0P p0 n3 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pull-up, 2x NMOS
XMN0P p0 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, sets stage delay
XMP0N n0 p3 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN0N n0 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkeep0 p0 n0 vring vss ring_keeper
Xbank0p p0 band3 band2 band1 band0 vss ring_bank
Xbank0n n0 band3 band2 band1 band0 vss ring_bank

* STAGE 1
XMP1P p1 p0 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pull-up, 2x NMOS
XMN1P p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, sets stage delay
XMP1N n1 n0 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1N n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkeep1 p1 n1 vring vss ring_keeper
Xbank1p p1 band3 band2 band1 band0 vss ring_bank
Xbank1n n1 band3 band2 band1 band0 vss ring_bank

* STAGE 2
XMP2P p2 p1 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pull-up, 2x NMOS
XMN2P p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, sets stage delay
XMP2N n2 n1 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2N n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkeep2 p2 n2 vring vss ring_keeper
Xbank2p p2 band3 band2 band1 band0 vss ring_bank
Xbank2n n2 band3 band2 band1 band0 vss ring_bank

* STAGE 3
XMP3P p3 p2 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pull-up, 2x NMOS
XMN3P p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, sets stage delay
XMP3N n3 n2 vring vring sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3N n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkeep3 p3 n3 vring vss ring_keeper
Xbank3p p3 band3 band2 band1 band0 vss ring_bank
Xbank3n n3 band3 band2 band1 band0 vss ring_bank

* START-UP
* While en is low the trickle from vco_ctrl powers this inverter, whose output holds p0 at vss, so the ring
* powers up from a differential state. The keepers alone must still break a common-mode latch.
XMPS enb en vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load
XMNS enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load
XMSTN p0 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overrides p0 pull-up
.ends ring

* KEEPER
* Cross-coupled pair at half the stage strength, so that a common-mode state of the ring is unstable
.subckt ring_keeper a b vring vss
XMPA a b vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half stage strength
XMNA a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half stage strength
XMPB b a vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB b a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ring_keeper

* BAND BANK
* Binary-weighted MIM on one output, each part grounded through its switch
.subckt ring_bank out band3 band2 band1 band0 vss
XC3 out x3 sky130_fd_pr__cap_mim_m3_1 w=4 l=8
XC2 out x2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1 out x1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
XC0 out x0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMS3 x3 band3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Ron << 1/(wC) at 1 GHz
XMS2 x2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Ron << 1/(wC) at 1 GHz
XMS1 x1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Ron << 1/(wC) at 1 GHz
XMS0 x0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; Ron << 1/(wC) at 1 GHz
.ends ring_bank
