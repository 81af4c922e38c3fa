* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
.subckt bias en ib_cp ib_ota ib_ramp ib_vco vdd vss

* BETA MULTIPLIER CORE
XM1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; unit, long for matching
XM2 vgp vgn vsrc vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; K = 4 units
XRS vsrc vss vss sky130_fd_pr__res_high_po w=1 l=72                                       ; about 5.4 uA at 27 C
XM3 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; short for headroom, |Vt| ~ 1 V long
XM4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
XS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; weak pull-up
XS2 su vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; core running, start-up off
XS3 vgp su vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; kick current
XS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CTAT BRANCH
* The core current rises about 1.8x from -40 to 125 C. Mc1 runs near weak inversion on a
* copy of it, and Mc2 forces its falling Vgs across Rc. Adding a quarter of the core current
* (Mn) to Vgs/Rc leaves the sum within about 3% over temperature.
XM5 vb vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; core copy
XMC1 vb va vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; wide, Vgs near Vt
XMC2 vsum vb va vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; follower loop
XRC va vss vss sky130_fd_pr__res_high_po w=0.5 l=106                                      ; about 8.5 uA of Vgs/R
XMN vsum vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; PTAT share, about 1.5 uA
XMS vsum vsum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; sum, wide for Mc2 headroom

* ENABLE
XE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3 vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE4 vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE5 vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE6 vsum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT MIRRORS
XO1 ib_cp vsum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XO2 ib_ota vsum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XO3 ib_ramp vsum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XO4 ib_vco vsum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE LOADS
* Core nets are local (about 20 um); outputs run to the far blocks (about 200 um of metal 2).
Cwire_vgp vgp vss 5f
Cwire_vgn vgn vss 3f
Cwire_vb vb vss 3f
Cwire_va va vss 5f
Cwire_vsum vsum vss 5f
Cwire_ib_cp ib_cp vss 20f
Cwire_ib_ota ib_ota vss 20f
Cwire_ib_ramp ib_ramp vss 20f
Cwire_ib_vco ib_vco vss 20f
.ends bias
