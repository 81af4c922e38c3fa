* Behavioural stand-ins for the CLODRA leaf blocks, same names and ports as circuits/
* They serve the first closed loop and later swaps, never the product.

* BIAS
.subckt bias en ib_cp ib_ota ib_ramp ib_vco vdd vss
Bcp vdd ib_cp i = 10u*v(en,vss)/v(vdd,vss)
Bota vdd ib_ota i = 10u*v(en,vss)/v(vdd,vss)
Bramp vdd ib_ramp i = 10u*v(en,vss)/v(vdd,vss)
Bvco vdd ib_vco i = 10u*v(en,vss)/v(vdd,vss)
Rcp ib_cp vss 10k
Rota ib_ota vss 10k
Rramp ib_ramp vss 10k
Rvco ib_vco vss 10k
.ends bias

* PHASE DETECTOR
* Flip-flops with a 200 ps reset path; lwin samples up 5 ns after ref and a 5 ns copy of dn at ref
.subckt pfd ref fb en up upb dn dnb pol lwin vdd vss
aref [ref fb en] [dref dfb den] pfd_adc
aup one dref nrst_zero rst dup dupb pfd_ff
adn one dfb nrst_zero rst ddn ddnb pfd_ff
aand [dup ddn] both pfd_and
aen den nen pfd_inv
aor [both nen] rst pfd_or
apol ddn dref nrst_zero nrst_zero dpol dpolb pfd_ff
arefd dref drefd pfd_win
adnd ddn ddnd pfd_win
alag dup drefd nrst_zero nrst_zero dlag dlagb pfd_ff
alead ddnd dref nrst_zero nrst_zero dlead dleadb pfd_ff
alw [dlag dlead] dlw pfd_or
aout [dup dupb ddn ddnb dpol dlw] [up upb dn dnb pol lwin] pfd_dac
aone one pfd_one
azero nrst_zero pfd_zero
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=200p fall_delay=20p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_win d_buffer(rise_delay=5n fall_delay=5n)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd

* CHARGE PUMPS
.subckt cp up upb dn dnb bw_lo vc vint ib vdd vss
Bp vss vc i = 80u*(1-0.75*v(bw_lo,vss)/v(vdd,vss))*(v(up,vss)-v(dn,vss))/v(vdd,vss)
Bi vss vint i = 20u*(1-0.75*v(bw_lo,vss)/v(vdd,vss))*(v(up,vss)-v(dn,vss))/v(vdd,vss)
.ends cp

.subckt cp_ramp rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint ib vdd vss
Bramp vss vint i = 50n*(128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vdd,vss)*(v(rup,vss)-v(rdn,vss))/v(vdd,vss)
.ends cp_ramp

* LOOP FILTER
.subckt filter vint vbuf vc pre_lo pre_mid pre_hi vdd vss
R1 vbuf vc 7.9k
C1 vint vss 8.1p
C2 vc vss 2.0p
Blo vss vint i = (0.28*v(vdd,vss)-v(vint,vss))/1k*v(pre_lo,vss)/v(vdd,vss)
Bmid vss vint i = (0.47*v(vdd,vss)-v(vint,vss))/1k*v(pre_mid,vss)/v(vdd,vss)
Bhi vss vint i = (0.67*v(vdd,vss)-v(vint,vss))/1k*v(pre_hi,vss)/v(vdd,vss)
.ends filter

.subckt ota vin vout ib vdd vss
Eb vx vss vin vss 1
Ro vx vout 100
.ends ota

* OSCILLATOR
* vring carries the control voltage; the ring integrates phase in cycles on node ph
.subckt vco_ctrl vc en ib vring vdd vss
Ev vring vss vc vss 1
.ends vco_ctrl

.subckt ring vring en band3 band2 band1 band0 p3 p2 p1 p0 n3 n2 n1 n0 vss
.param fband = 800e6 kv = 400e6 vmid = 0.846
Bf vss ph i = (v(en,vss) > 0.9) * max(50e6, fband*pow(1.1, 8-(8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/1.8) + kv*(v(vring,vss)-vmid))
Cph ph vss 1
Rph ph vss 1e12
Bp3 p3 vss v = 0.9*(1+tanh(20*sin(6.283185307*v(ph))))
Bn3 n3 vss v = 0.9*(1-tanh(20*sin(6.283185307*v(ph))))
Rp2 p2 vss 1k
Rp1 p1 vss 1k
Rp0 p0 vss 1k
Rn2 n2 vss 1k
Rn1 n1 vss 1k
Rn0 n0 vss 1k
.ends ring

.subckt ring_buf p n clk clkb vdd vss
Bc clk vss v = 0.5*v(vdd,vss)*(1+tanh(10*(v(p,vss)-v(n,vss))))
Bcb clkb vss v = 0.5*v(vdd,vss)*(1-tanh(10*(v(p,vss)-v(n,vss))))
.ends ring_buf

* DIVIDER AND OUTPUT
* Fixed modulus of 16; the n inputs are not read
.subckt div clk n4 n3 n2 n1 n0 fb tap vdd vss
aclk [clk] [dclk] div_adc
afb dclk dfb div_16
atap dclk dtap div_4
aout [dfb dtap] [fb tap] div_dac
.model div_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model div_16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=100p fall_delay=100p)
.model div_4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=100p fall_delay=100p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends div

.subckt outbuf clk en out vdd vss
Bo ox vss v = v(clk,vss)*v(en,vss)/v(vdd,vss)
Ro ox out 50
.ends outbuf
