* CLODRA analog top: leaf blocks only, wired as in the block diagram
.subckt clodra_analog ref pfd_en bw_lo pre_lo pre_mid pre_hi rup rdn
+ code7 code6 code5 code4 code3 code2 code1 code0 band3 band2 band1 band0
+ n4 n3 n2 n1 n0 bias_en ring_en out_en clk_out fb tap pol lwin vdd vss

* BIAS
xbias bias_en ib_cp ib_ota ib_ramp ib_vco vdd vss bias

* PHASE DETECTOR AND PUMPS
xpfd ref fb pfd_en up upb dn dnb pol lwin vdd vss pfd
xcp up upb dn dnb bw_lo vc vint ib_cp vdd vss cp
xcpr rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint ib_ramp vdd vss cp_ramp

* LOOP FILTER
xfilt vint vbuf vc pre_lo pre_mid pre_hi vdd vss filter
xota vint vbuf ib_ota vdd vss ota

* OSCILLATOR
xctrl vc ring_en ib_vco vring vdd vss vco_ctrl
xring vring ring_en band3 band2 band1 band0 rp3 rp2 rp1 rp0 rn3 rn2 rn1 rn0 vss ring
xrbuf rp3 rn3 clk clkb vdd vss ring_buf

* DIVIDER AND OUTPUT
xdiv clk n4 n3 n2 n1 n0 fb tap vdd vss div
xout clk out_en clk_out vdd vss outbuf
.ends clodra_analog
