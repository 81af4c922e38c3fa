cp_ramp current code sweep, up and down at three vint levels, and off-state leakage

* SUPPLIES AND BIAS
* The block has its own supply so that its power is measured alone. Each pump copy takes ib_ramp
* from a bias block of its own on vdd, whose other outputs go into receiving diodes.
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Xb_lo ib_lo vdd 0 cp_ramp_bench_bias
Xb_mid ibs_mid vdd 0 cp_ramp_bench_bias
Xb_hi ib_hi vdd 0 cp_ramp_bench_bias
Vib_mid ibs_mid ib_mid 0

* CODE AND DIRECTION DRIVERS
* One swept source sets the code, and each bit is decoded from it with floor(). The code is rounded
* first because the dc sweep steps by adding, so a point may land a hair below its integer.
Vcode code_src 0 0
Bc7 c7_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/128) - 2*floor(floor(v(code_src)+0.5)/256))
Bc6 c6_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/64) - 2*floor(floor(v(code_src)+0.5)/128))
Bc5 c5_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/32) - 2*floor(floor(v(code_src)+0.5)/64))
Bc4 c4_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/16) - 2*floor(floor(v(code_src)+0.5)/32))
Bc3 c3_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/8) - 2*floor(floor(v(code_src)+0.5)/16))
Bc2 c2_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/4) - 2*floor(floor(v(code_src)+0.5)/8))
Bc1 c1_src 0 v = {vdd}*(floor(floor(v(code_src)+0.5)/2) - 2*floor(floor(v(code_src)+0.5)/4))
Bc0 c0_src 0 v = {vdd}*(floor(v(code_src)+0.5) - 2*floor(floor(v(code_src)+0.5)/2))
Vup up_src 0 0
Vdn dn_src 0 0
Xd7 c7_src code7 vdd 0 cp_ramp_bench_driver
Xd6 c6_src code6 vdd 0 cp_ramp_bench_driver
Xd5 c5_src code5 vdd 0 cp_ramp_bench_driver
Xd4 c4_src code4 vdd 0 cp_ramp_bench_driver
Xd3 c3_src code3 vdd 0 cp_ramp_bench_driver
Xd2 c2_src code2 vdd 0 cp_ramp_bench_driver
Xd1 c1_src code1 vdd 0 cp_ramp_bench_driver
Xd0 c0_src code0 vdd 0 cp_ramp_bench_driver
Xdup up_src rup vdd 0 cp_ramp_bench_driver
Xddn dn_src rdn vdd 0 cp_ramp_bench_driver

* PUMPS UNDER TEST
* One copy for each vint level, each held by an ideal source that measures its current.
Xlo rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint_lo ib_lo vdd 0 cp_ramp
Xmid rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint_mid ib_mid vdd_dut 0 cp_ramp
Xhi rup rdn code7 code6 code5 code4 code3 code2 code1 code0 vint_hi ib_hi vdd 0 cp_ramp
Vint_lo vint_lo 0 {0.28*vdd}
Vint_mid vint_mid 0 {0.47*vdd}
Vint_hi vint_hi 0 {0.67*vdd}

.subckt cp_ramp_bench_bias ib vdd vss
Xbias vdd ib_cp ib_ota ib ib_vco vdd vss bias
XLcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLota ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_ramp_bench_bias

.subckt cp_ramp_bench_driver src out vdd vss
R1 src in 1k
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_ramp_bench_driver

.control
set num_threads=1
op
let vs = v(vdd)
set vs = "$&vs"
let cp_ramp_ib_ua = i(vib_mid)*1e6
echo "cp_ramp_ib_ua = $&cp_ramp_ib_ua"

* CODE SWEEP
* Currents are stored as positive numbers: sourced into vint for up, drawn from it for down.
alter vup dc = $vs
alter vdn dc = 0
dc vcode 0 255 1
let up_lo = i(vint_lo)
let up_mid = i(vint_mid)
let up_hi = i(vint_hi)
set upplot = $curplot
alter vup dc = 0
alter vdn dc = $vs
dc vcode 0 255 1
let code = floor(v(code_src) + 0.5)
let dn_lo = -i(vint_lo)
let dn_mid = -i(vint_mid)
let dn_hi = -i(vint_hi)
let up_lo = {$upplot}.up_lo
let up_mid = {$upplot}.up_mid
let up_hi = {$upplot}.up_hi
set wr_singlescale
set wr_vecnames
wrdata cp_ramp_codes.txt code up_lo up_mid up_hi dn_lo dn_mid dn_hi

* POWER AT FULL CODE
* Both DACs run in every state; up and idle draw both from vdd, down draws one from vint.
alter vcode dc = 255
alter vdn dc = 0
alter vup dc = $vs
op
let p_up = -i(vdd_dut)*$vs*1e3
set p_up = "$&p_up"
alter vup dc = 0
op
let p_idle = -i(vdd_dut)*$vs*1e3
let cp_ramp_power_mw = p_idle
if $p_up > p_idle
  let cp_ramp_power_mw = $p_up
end
echo "cp_ramp_power_mw = $&cp_ramp_power_mw"

* LEAKAGE AT FULL CODE, rup = rdn = 0
* Taken at the corner's own temperature and again at 125 C.
let leak_corner = 1e9*max(max(abs(i(vint_lo)), abs(i(vint_mid))), abs(i(vint_hi)))
set leak_corner = "$&leak_corner"
option temp=125
op
let leak_hot = 1e9*max(max(abs(i(vint_lo)), abs(i(vint_mid))), abs(i(vint_hi)))
let cp_ramp_leak_na = leak_hot
if $leak_corner > leak_hot
  let cp_ramp_leak_na = $leak_corner
end
echo "cp_ramp_leak_na = $&cp_ramp_leak_na"
echo "cp_ramp leakage at the corner temperature $leak_corner nA, at 125 C $&leak_hot nA"
.endc
.end
