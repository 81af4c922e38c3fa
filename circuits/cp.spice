* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
* Unit current source: nfet W=3 L=1 or pfet W=8 L=1 at 5 uA, overdrive near 0.15 V so that
* the sink keeps saturation down to vint = 0.28*vdd (sizing/tables/gmid_*_tt.csv, L = 1 um).

.subckt cp up upb dn dnb bw_lo vc vint ib vdd vss

* BIAS
* ib runs two units, so each unit copies 5 uA. bw_lo adds six more diode units, so each
* unit copies 1.25 uA and both pumps drop to a quarter with the 4:1 ratio untouched.
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; reference diode
XMB1 ibx ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; quarter-current units
XMBS ib bw_lo ibx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; wide, small drop

* REPLICA
* A full copy of the integral pump with its switches held on, so that its own mismatch
* stays as small as the pump's. The amplifier moves vbp until x sits at
* vint, so the up and down currents are equal at the pump's own output voltage.
XMRP rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; four units
XMRPS x vss rp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; as the I switch
XMRNS x vdd rn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94      ; as the I switch
XMRN rn ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; four units

* replica amplifier, lvt pair so that it works with vint down to 0.48 V
* The loads are lvt too. With vint at 0.67 vdd the tail sits near 0.45 V at ss, 1.71 V and -40 C,
* and a standard PMOS diode needs 1.26 V there, which leaves the pair in triode.
XMA1 aa x at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; weak inversion
XMA2 vbp vint at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 aa aa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 vbp aa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT at ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58           ; about 1.2 uA, low gm
* Miller capacitor across the replica source, so that vbp is the dominant pole and the
* fast pole stays at x (about 4 MHz crossover, 70 degrees at tt).
XCC vbp x sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              ; about 1 pF

* DUMP BUFFER
* The sources never turn off; when a switch opens their current goes to d, which follows
* vint, so the source drains do not jump and share charge with the output at the next edge.
* The buffer must absorb the up/down mismatch of both pumps (several uA under mismatch),
* or d runs to a rail, so its tail is four units.
XMD1 da vint dt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 d d dt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 d da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDT dt ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; four units, 20 uA

* INTEGRAL PUMP, four units
XMIP pi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIPO vint upb pi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; out switch
XMIPD d up pi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; dump switch
XMINO vint dn ni vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMIND d dnb ni vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMIN ni ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PROPORTIONAL PUMP, sixteen units
XMPP pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPPO vc upb pp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPD d up pp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPNO vc dn np vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPND d dnb np vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPN np ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads, about 0.2 fF/um of local route
Cwire_vint vint vss 10f   ; 50 um to C1
Cwire_vc vc vss 10f       ; 50 um to C2
Cwire_d d vss 5f          ; 25 um across both pumps
Cwire_vbp vbp vss 5f
Cwire_ib ib vss 5f
.ends cp
