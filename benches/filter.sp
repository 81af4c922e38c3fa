filter preset settling and leakage bench

Vdd vdd 0 {vdd}

* PRESET DRIVERS
* Sequence: hi, lo (from hi), hi (from lo), mid (from hi); each preset drops 2 ns before the next rises.
Vhi hi_src 0 pwl(0 {vdd} 298n {vdd} 299n 0 600n 0 601n {vdd} 898n {vdd} 899n 0)
Vlo lo_src 0 pwl(0 0 300n 0 301n {vdd} 598n {vdd} 599n 0)
Vmid mid_src 0 pwl(0 0 900n 0 901n {vdd} 1200n {vdd} 1201n 0)
Rhi hi_src hi_in 1k
Rlo lo_src lo_in 1k
Rmid mid_src mid_in 1k
Xbhi hi_in pre_hi vdd 0 filter_bench_buffer
Xblo lo_in pre_lo vdd 0 filter_bench_buffer
Xbmid mid_in pre_mid vdd 0 filter_bench_buffer

* FILTER UNDER TEST
* The OTA drives vbuf from vint as in the loop, with ib_ota from the bias block. Both have their
* own supply, so that the supply current of the ladder is read alone.
XDUT vint vbuf vc pre_lo pre_mid pre_hi vdd 0 filter
Vdd_buf vdd_buf 0 {vdd}
Xbias vdd_buf ib_cp ib_ota ib_ramp ib_vco vdd_buf 0 bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLramp ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbuf vint vbuf ib_ota vdd_buf 0 ota

* LEAKAGE WITH ALL PRESETS RELEASED
* vbuf sits 10 mV off vint, the buffer's worst offset.
XLK1 vk1 vkb1 vkc1 0 0 0 vdd 0 filter
XLK2 vk2 vkb2 vkc2 0 0 0 vdd 0 filter
Vk1 vk1 0 {0.28*vdd}
Vkb1 vkb1 0 {0.28*vdd+0.01}
Vk2 vk2 0 {0.67*vdd}
Vkb2 vkb2 0 {0.67*vdd-0.01}

* R1 BY DC CURRENT
XR vr1 vrb vrc 0 0 0 vdd 0 filter
Vrb vrb 0 1.0
Vrc vrc 0 0.9
Vr1 vr1 0 0.9

.control
set num_threads=1
option method=trap
tran 0.2n 1500n

* preset levels
meas tran v_lo avg v(vint) from=560n to=595n
meas tran v_hi avg v(vint) from=860n to=895n
meas tran v_mid avg v(vint) from=1160n to=1195n
meas tran v_hi0 avg v(vint) from=260n to=295n
meas tran vsup avg v(vdd) from=0 to=100n

* settling to 1% of each step
let err_lo = abs(v(vint) - v_lo) - 0.01*abs(v_hi0 - v_lo)
let err_hi = abs(v(vint) - v_hi) - 0.01*abs(v_hi - v_lo)
let err_mid = abs(v(vint) - v_mid) - 0.01*abs(v_hi - v_mid)
meas tran t_lo when err_lo=0 cross=last from=300n to=598n
meas tran t_hi when err_hi=0 cross=last from=600n to=898n
meas tran t_mid when err_mid=0 cross=last from=900n to=1198n
meas tran t0_lo when v(lo_in)=0.5*vsup rise=1
meas tran t0_hi when v(hi_in)=0.5*vsup rise=1 from=590n
meas tran t0_mid when v(mid_in)=0.5*vsup rise=1

meas tran ileak1 avg i(Vk1) from=1300n to=1500n
meas tran ileak2 avg i(Vk2) from=1300n to=1500n
meas tran ir1 avg i(Vrb) from=1300n to=1500n
meas tran iladder avg i(Vdd) from=400n to=550n
meas tran iidle avg i(Vdd) from=1300n to=1500n

let filter_lo_ns = (t_lo - t0_lo)*1e9
let filter_hi_ns = (t_hi - t0_hi)*1e9
let filter_mid_ns = (t_mid - t0_mid)*1e9
let filter_lo_pct = 100*v_lo/vsup
let filter_mid_pct = 100*v_mid/vsup
let filter_hi_pct = 100*v_hi/vsup
let leak1 = abs(ileak1)*1e9
let leak2 = abs(ileak2)*1e9
let filter_leak_na = leak1
if leak2 > leak1
  let filter_leak_na = leak2
end
let filter_r1_kohm = 0.1/abs(ir1)*1e-3
let filter_ladder_mw = abs(iladder)*vsup*1e3
echo "filter_preset_ns = $&filter_lo_ns"
echo "filter_preset_ns = $&filter_hi_ns"
echo "filter_preset_ns = $&filter_mid_ns"
echo "filter_lo_pct = $&filter_lo_pct"
echo "filter_mid_pct = $&filter_mid_pct"
echo "filter_hi_pct = $&filter_hi_pct"
echo "filter_leak_na = $&filter_leak_na"
echo "filter_r1_kohm = $&filter_r1_kohm"
echo "filter_ladder_mw = $&filter_ladder_mw"
.endc

.subckt filter_bench_buffer in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends filter_bench_buffer
.end
