* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
.subckt bias en ib_cp ib_ota ib_ramp ib_vco vdd vss

* PTAT CORE
* M1 and M2 run in weak inversion, so the core current is n*Vt*ln(8)/Rs and scales as 1/R like the CTAT share.
XM1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 0.12 uA/um, weak inversion
XM2 vgp vgn vsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; K = 8
XRS vsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=21.4                                     ; about 3.5 uA at 27 C
XM3 vgn vgp vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; lvt, keeps M2 and M5 out of triode at ss and -40 C
XM4 vgp vgp vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
XS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; weak pull-up
XS2 su vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; twice M1, outruns S1 once the core runs
XS3 vgp su vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        ; kick current
XS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CTAT SHARE
* Mc1 runs in weak inversion on a copy of the core current, and the follower Mc2 forces its falling Vgs
* across Rc. Mn adds a copy of the core current, which rises with temperature.
XM5 vb vgp vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; core copy
XMC1 vb va vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58        ; wide, Vgs below Vt
XMC2 vsum vb va vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; wide, low Vgs leaves M5 its headroom
XRC va vss vss sky130_fd_pr__res_high_po w=0.35 l=92.8                                        ; about 5.8 uA of Vgs/R at 27 C
XMN vsum vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; PTAT share, equal to M1
XMS vsum vsum vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, Mc2 keeps 0.13 V beyond Vdsat at ss and -40 C

* ENABLE
* The lvt devices leak tens of nA at ff and 125 C with zero gate drive, so every lvt source sits on a rail
* that E0 cuts when en is low.
XE0 vdds enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58      ; 25 to 40 mV drop, leaks pA at ff and 125 C
XE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3 vgp en vdds vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE4 vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE5 vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE6 vsum en vdds vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT MIRRORS
* Each output copies the sum diode 1:1. A 1:2 copy saved 10 uA but doubled the noise current of the shares.
XO1 ib_cp vsum vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO2 ib_ota vsum vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO3 ib_ramp vsum vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XO4 ib_vco vsum vdds vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
* Core nets are local (about 20 um); outputs run to the far blocks (about 200 um of metal 2).
Cwire_vgp vgp vss 5f
Cwire_vgn vgn vss 5f
Cwire_vb vb vss 3f
Cwire_va va vss 5f
Cwire_vsum vsum vss 5f
Cwire_vdds vdds vss 5f
Cwire_ib_cp ib_cp vss 20f
Cwire_ib_ota ib_ota vss 20f
Cwire_ib_ramp ib_ramp vss 20f
Cwire_ib_vco ib_vco vss 20f
.ends bias
