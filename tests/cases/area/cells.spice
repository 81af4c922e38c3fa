* Two-level case with a parameterised cell, an instance multiplier and every device kind
.subckt unit a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 $ twice the NMOS
.ends unit

.subckt top a y vdd vss
Xu1 a m vdd vss unit wn=2 wp=3 m=2 ; two in parallel
XC m vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XR m y vss sky130_fd_pr__res_high_po w=1 l=20
.ends top
