* Junction areas of every finger: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
* m and mult are given together, so that mismatch scales as for m separate units.
.subckt cp_ramp rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint ib vdd vss

* BIAS
* ib (10 uA) feeds an N diode of 200 DAC units directly, so a unit carries 50 nA and the sink
* reference draws no supply current of its own.
* The P reference runs at 10 units, because every unit of it adds 50 nA to the supply. Its small current
* against the gate load of 266 P units makes pref slow to start: the full-code current settles to 1%
* about 13 us after ib steps on (tt), against 4.4 us for the 7-bit pump.
XND ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=200 mult=200 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 10 uA at 50 nA a unit
XNR pref ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=10 mult=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 500 nA to the P diode
XPD pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=10 mult=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 10 P units

* SOURCE DAC
* P unit W/L = 0.42/12 runs near gm/ID 9 (gmid_pfet_01v8_tt.csv, L = 1 row at 1.5 uA/um
* scaled by length), so sigma(Vth) of 2.6 mV gives about 2.3% a unit.
* The top three bits switch seven equal segments of 32 units in thermometer code, so that a major
* carry compares one segment with 31 units (0.18 LSB sigma) instead of 128 units with 127 (0.37).
XPT1 pt1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 32 units, one segment
XPST1 pt1 seg1b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; one finger per 0.8 uA, as bit 4
XPT2 pt2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST2 pt2 seg2b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3 pt3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST3 pt3 seg3b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4 pt4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST4 pt4 codeb7 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT5 pt5 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST5 pt5 seg5b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT6 pt6 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST6 pt6 seg6b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT7 pt7 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPST7 pt7 seg7b pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 pb4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS4 pb4 codeb4 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 pb3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS3 pb3 codeb3 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 pb2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS2 pb2 codeb2 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 pb1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS1 pb1 codeb1 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0 pb0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS0 pb0 codeb0 pdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK DAC
* N unit W/L = 0.42/16 runs near gm/ID 14 (gmid_nfet_01v8_tt.csv, L = 1 row at 1.9 uA/um
* scaled by length), so sigma(Vth) of 1.3 mV gives about 1.8% a unit. L stays at 16 um,
* because the kit's ss model returns NaN for L = 20 um at zero drain voltage.
XNT1 nt1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 32 units, one segment
XNST1 nt1 seg1 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; one finger per 0.8 uA, as bit 4
XNT2 nt2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST2 nt2 seg2 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT3 nt3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST3 nt3 seg3 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT4 nt4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST4 nt4 code7 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT5 nt5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST5 nt5 seg5 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT6 nt6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST6 nt6 seg6 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT7 nt7 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNST7 nt7 seg7 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 nb4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS4 nb4 code4 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 nb3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS3 nb3 code3 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 nb2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS2 nb2 code2 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 nb1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS1 nb1 code1 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0 nb0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS0 nb0 code0 ndac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CODE INVERTERS
XCP7 codeb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN7 codeb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SEGMENT DECODER
* segk is high when the top three bits, read as a number, are k or more, and segkb is its inverse.
* Segment 4 is bit 7 itself.
XG1P1 d1a code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG1P2 d1b code6 d1a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG1P3 seg1b code5 d1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG1N1 seg1b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1N2 seg1b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1N3 seg1b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2P1 d2a code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG2P2 seg2b code6 d2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG2N1 seg2b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2N2 seg2b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3P1 d3a code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG3P2 seg3b code6 d3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG3P3 seg3b code5 d3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG3N1 seg3b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3N2 seg3b code6 d3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3N3 d3b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG5P1 seg5b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG5P2 d5a code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG5P3 seg5b code5 d5a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG5N1 seg5b code7 d5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG5N2 d5b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG5N3 d5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG6P1 seg6b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG6P2 seg6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG6N1 seg6b code7 d6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG6N2 d6a code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG7P1 seg7b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG7P2 seg7b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG7P3 seg7b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG7N1 seg7b code7 d7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG7N2 d7a code6 d7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG7N3 d7b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI1P seg1 seg1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI1N seg1 seg1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI2P seg2 seg2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI2N seg2 seg2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI3P seg3 seg3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI3N seg3 seg3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI5P seg5 seg5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI5N seg5 seg5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI6P seg6 seg6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI6N seg6 seg6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGI7P seg7 seg7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGI7N seg7 seg7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEERING
* Each DAC runs all the time and is steered to vint or to its own dump diode. The dump diodes are
* sized so that the DAC node sits inside its range on vint in both states (pdac 1.26 V idle against
* 1.2 to 1.41 V on vint, ndac 0.53 V against 0.45 to 0.75 V, tt at full code), so little charge is
* shared with vint at each switching. The switch next to vint is held off with at least 0.4 V of
* reverse gate bias, because vint stays within 0.28 to 0.67 of vdd.
XUIP rupb rup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUIN rupb rup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIP rdnb rdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDIN rdnb rdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU pdac rupb vint vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; source to vint
XSUD pdac rup pdump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD ndac rdn vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; sink from vint
XSDD ndac rdnb ndump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN pdump pdump vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94  ; pdump 0.5 to 0.93 V over the code
XDP ndump ndump vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ndump 0.95 to 0.58 V over the code
XKP pdump pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; one unit keeps pdump biased
XKN ndump ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; one unit keeps ndump biased

* WIRE LOADS
* The DAC arrays span about 85 um, and vint runs about 100 um to the capacitor.
Cwire_pref pref vss 14f
Cwire_ib ib vss 19f
Cwire_pdac pdac vss 11f
Cwire_ndac ndac vss 11f
Cwire_vint vint vss 15f
.ends cp_ramp
