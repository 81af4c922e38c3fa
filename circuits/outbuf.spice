* Junction areas of every single-finger device: ad = as = W*0.29, pd = ps = 2*(W+0.29), in um.
.subckt outbuf clk en out vdd vss

* CLOCK INPUT
* The first stage is all that ring_buf drives besides the divider, so it stays near 2.3 fF
* (delay_tt.csv, cin_ff of 3.79 fF per um of Wn).
XI1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XI1N clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XI2P clk2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XI2N clk2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* GATE CLOCK
* clk6 trails clk2 by four stages and alone reaches the AND gate.
XI3P clk3 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XI3N clk3 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XI4P clk4 clk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N clk4 clk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5P clk5 clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XI5N clk5 clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XI6P clk6 clk5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6N clk6 clk5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH WINDOW
* The latch is open only while both clk2 and clk6 are low. It opens after the AND gate's
* clock has fallen and closes four stages before that clock rises, so a late change of en
* can never reach the AND gate inside a high phase. Two stages were too few at ss and
* -40 C, where q then arrived late and cut the first pulse after en rose to 500 ps.
XW1P wmid clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  ; series pair, 2x
XW2P open clk6 wmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW1N open clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2N open clk6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWIP openb open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWIN openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ENABLE LATCH
XLDN en open dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP en openb dl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLQP qb dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLQN qb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLRP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLRN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLFN q openb dl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; hold loop
XLFP q open dl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* AND GATE
XA1P gated clk6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2P gated q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1N gated clk6 amid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; series pair, 2x
XA2N amid q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT TAPER
* Stage ratio near 4 (delay_tt.csv FO4 rows), ending in Wn = 24 um for 0.5 pF. The last
* stage is sized for the ss corner, where the Wn = 2 um FO4 edge is 30% slower than at tt.
XD1P d1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
XD1N d1 gated vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XD2P d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XD2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
XD3P out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XD3N out d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE LOADS
* Logic nets are local (about 10 um), and the taper spans about 40 um.
Cwire_clkb clkb vss 1f
Cwire_clk2 clk2 vss 2f
Cwire_clk3 clk3 vss 1f
Cwire_clk4 clk4 vss 1f
Cwire_clk5 clk5 vss 1f
Cwire_clk6 clk6 vss 2f
Cwire_open open vss 1f
Cwire_openb openb vss 1f
Cwire_dl dl vss 1f
Cwire_q q vss 1f
Cwire_gated gated vss 2f
Cwire_d1 d1 vss 3f
Cwire_d2 d2 vss 5f
.ends outbuf
