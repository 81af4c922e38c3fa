* Ring start-up: power-up from 0 V with an en edge, and release from the common-mode latched state
* Band 15 at vc = 0.28 vdd is the slowest, lowest-current setting of the ring.

* POWER-UP FROM 0 V
Vsup_a vdda 0 pwl(0 0 50n {vdd})
Vbias_a biasa_src 0 pwl(0 0 50n 0 50.2n {vdd})
Rbias_a biasa_src biasa 1k
xbiasa biasa ib_cpa ib_otaa ib_rampa iba vdda 0 bias
XMcpa ib_cpa ib_cpa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMotaa ib_otaa ib_otaa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrampa ib_rampa ib_rampa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc_a vca_src 0 pwl(0 0 50n {0.28*vdd})
Rvc_a vca_src vca 1k
Ven_a ena_src 0 pwl(0 0 150n 0 150.2n {vdd})
XMP1A ena_x ena_src vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1A ena_x ena_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2A ena ena_x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A ena ena_x 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Rba bands_a vdda 1k
xctrla vca ena iba vringa vdda 0 vco_ctrl
xringa vringa ena bands_a bands_a bands_a bands_a p3a p2a p1a p0a n3a n2a n1a n0a 0 ring
xbufa p3a n3a clka clkba vdda 0 ring_buf
Cwire_diva clka 0 10f
Cwire_outa clka 0 10f

* LATCHED COMMON MODE
Vsup_b vddb 0 {vdd}
xbiasb vddb ib_cpb ib_otab ib_rampb ibb vddb 0 bias
XMcpb ib_cpb ib_cpb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMotab ib_otab ib_otab 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrampb ib_rampb ib_rampb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc_b vcb 0 {0.28*vdd}
* en falls at 120 ns, once the 100 ns limit has passed, so that the ring stops for the rest of the run
Venb enb_src 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
Renb enb enb_src 1k
Rbb bands_b vddb 1k
xctrlb vcb enb ibb vringb vddb 0 vco_ctrl
xringb vringb enb bands_b bands_b bands_b bands_b p3b p2b p1b p0b n3b n2b n1b n0b 0 ring
xbufb p3b n3b clkb clkbb vddb 0 ring_buf
Cwire_divb clkb 0 10f
Cwire_outb clkb 0 10f
.nodeset v(p0b)=1 v(n0b)=1 v(p1b)=0 v(n1b)=0 v(p2b)=1 v(n2b)=1 v(p3b)=0 v(n3b)=0

* measurement threshold
Vhalf half 0 {vdd/2}

.control
set num_threads=1
option method=trap
tran 20p 260n 0 20p

* power-up: en edge to the third full-swing clock edge
meas tran en_edge when v(ena)=v(half) rise=1
meas tran clk_third when v(clka)=v(half) rise=3 from=150n
let ring_start_ns = (clk_third - en_edge)*1e9
print ring_start_ns

* latched: only a run that really starts in the common-mode state counts
let latched_split_mv = 1e3*abs(v(p0b)[0] - v(n0b)[0])
let latched_level_v = v(p0b)[0]
meas tran clkb_third when v(clkb)=v(half) rise=3 to=120n
let ring_latched_start_ns = clkb_third*1e9
if latched_split_mv > 20
  let ring_latched_start_ns = 1e4
end
print latched_split_mv latched_level_v ring_latched_start_ns
.endc
.end
