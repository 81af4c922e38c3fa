ota unity-gain buffer bench

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* BIAS
* Every OTA copy takes ib_ota from a bias block of its own, on the supply of its bench section,
* whose other outputs go into receiving diodes.
.subckt ota_bench_bias ib vdd vss
Xbias vdd ib_cp ib ib_ramp ib_vco vdd vss bias
XLcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLramp ib_ramp ib_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota_bench_bias

* BUFFER INTO R1 AND C2
Vin vin 0 dc {0.47*vdd} ac 1
Xb ibs vdd 0 ota_bench_bias
Vib ibs ib 0
XDUT vin vout ib vdd_dut 0 ota
XR1 vout vc 0 sky130_fd_pr__res_high_po w=1 l=23.14
XC2 vc 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* OUTPUT CURRENT, OUTPUT HELD AT EACH END OF THE RANGE
* These copies have their own supply, which is turned off once their currents are read.
Vcopies vcopies 0 {vdd}
Xb1 ib1 vcopies 0 ota_bench_bias
Xb2 ib2 vcopies 0 ota_bench_bias
Xb3 ib3 vcopies 0 ota_bench_bias
Xb4 ib4 vcopies 0 ota_bench_bias
XS1 vs1 vo1 ib1 vcopies 0 ota
XS2 vs2 vo2 ib2 vcopies 0 ota
XS3 vs3 vo3 ib3 vcopies 0 ota
XS4 vs4 vo4 ib4 vcopies 0 ota
Vo1 vo1 0 {0.28*vdd}
Vs1 vs1 0 {0.28*vdd+0.1}
Vo2 vo2 0 {0.67*vdd}
Vs2 vs2 0 {0.67*vdd+0.1}
Vo3 vo3 0 {0.28*vdd}
Vs3 vs3 0 {0.28*vdd-0.1}
Vo4 vo4 0 {0.67*vdd}
Vs4 vs4 0 {0.67*vdd-0.1}

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = $&vsup
let src1 = i(Vo1)*1e6
let src2 = i(Vo2)*1e6
let snk1 = -i(Vo3)*1e6
let snk2 = -i(Vo4)*1e6
let ota_isrc_ua = src1
if src2 < src1
  let ota_isrc_ua = src2
end
let ota_isnk_ua = snk1
if snk2 < snk1
  let ota_isnk_ua = snk2
end
let ota_power_mw = abs(i(Vdut))*vsup*1e3
let ota_ib_ua = i(Vib)*1e6
echo "ota_ib_ua = $&ota_ib_ua"
echo "ota_isrc_ua = $&ota_isrc_ua"
echo "ota_isnk_ua = $&ota_isnk_ua"
echo "ota_power_mw = $&ota_power_mw"
echo "source at 0.28 and 0.67 of vdd: $&src1 $&src2 uA, sink: $&snk1 $&snk2 uA"

* offset over the input range
* In the hsa compatibility mode that signoff sets, every point of a dc sweep starts gmin stepping,
* so the sweep covers the range alone and the current copies are unpowered for it.
alter Vcopies dc = 0
let lo = 0.28*$vs
let hi = 0.67*$vs
let hi_sweep = hi + 0.02
set lo_v = $&lo
set hi_v = $&hi
set hi_sweep_v = $&hi_sweep
dc Vin $lo_v $hi_sweep_v 0.02
let voff = v(vout) - v(vin)
let off_max = 1e9
let off_min = 1e9
meas dc off_max max voff from=$lo_v to=$hi_v
meas dc off_min min voff from=$lo_v to=$hi_v
if off_max > 1e8 or off_min > 1e8
  echo "offset measure failed"
else
  let ota_offset_mv = abs(off_max)*1e3
  if abs(off_min) > abs(off_max)
    let ota_offset_mv = abs(off_min)*1e3
  end
  echo "ota_offset_mv = $&ota_offset_mv"
end

* bandwidth at the ends and middle of the range
set bws = ""
foreach frac 0.28 0.47 0.67
  let vbias = $frac*$vs
  alter Vin dc = $&vbias
  ac dec 50 1meg 10g
  let f3db = -1
  let peak = -1e9
  meas ac f3db when vdb(vout)=-3 fall=1
  meas ac peak max vdb(vout)
  if f3db < 0 or peak < -1e8
    echo "bandwidth measure failed at $frac of vdd"
  else
    let ota_ugb_mhz = f3db*1e-6
    let ota_peak_db = peak
    echo "ota_ugb_mhz = $&ota_ugb_mhz"
    echo "ota_peak_db = $&ota_peak_db"
  end
end
.endc
.end
