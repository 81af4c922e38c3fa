bias start-up and temperature bench

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
Ren en_src en_in 1k
XEI1 en_b en_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEI2 en_b en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEI3 en en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEI4 en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XDUT en ib_cp ib_ota ib_ramp ib_vco vdd 0 bias

* RECEIVING DIODES
Vm_cp ib_cp d_cp 0
Vm_ota ib_ota d_ota 0
Vm_ramp ib_ramp d_ramp 0
Vm_vco ib_vco d_vco 0
XL1 d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 d_ota d_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 d_ramp d_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* Plain trap leaves an undamped ripple of up to 1% on the meter currents after the en edge, and the 1%
* settling test reads it as a slow start. A gear run shows none, so xmu damps it.
option method=trap xmu=0.45
save all
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xms.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xo1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xo2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xo3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xo3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xo4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* CORNER TEMPERATURE
set corner_temp = $temp
tran 1n 2u
meas tran ivco_end avg i(Vm_vco) from=1.8u to=2u
meas tran icp_end avg i(Vm_cp) from=1.8u to=2u
meas tran iota_end avg i(Vm_ota) from=1.8u to=2u
meas tran iramp_end avg i(Vm_ramp) from=1.8u to=2u
meas tran ivco_off avg i(Vm_vco) from=50n to=100n
meas tran isup avg i(Vdd) from=1.8u to=2u
meas tran vsup avg v(vdd) from=1.8u to=2u
let err = abs(i(Vm_vco) - ivco_end) - 0.01*ivco_end
meas tran t_set when err=0 cross=last
let bias_start_ns = (t_set - 100.5n)*1e9
let bias_vco_ua = ivco_end*1e6
let bias_cp_ua = icp_end*1e6
let bias_ota_ua = iota_end*1e6
let bias_ramp_ua = iramp_end*1e6
let bias_off_na = abs(ivco_off)*1e9
let bias_power_mw = -isup*vsup*1e3
echo "bias_vco_ua = $&bias_vco_ua"
echo "bias_cp_ua = $&bias_cp_ua"
echo "bias_ota_ua = $&bias_ota_ua"
echo "bias_ramp_ua = $&bias_ramp_ua"
echo "bias_off_na = $&bias_off_na"
echo "bias_power_mw = $&bias_power_mw"

* TEMPERATURE SWEEP
* Each temperature gets its own start-up from en, so the sweep also covers start-up when cold and hot.
set start_worst = $&bias_start_ns
foreach t -40 27 125
  set temp = $t
  tran 1n 2u
  meas tran ivco avg i(Vm_vco) from=1.8u to=2u
  let err = abs(i(Vm_vco) - ivco) - 0.01*ivco
  meas tran t_set when err=0 cross=last
  let start_ns = (t_set - 100.5n)*1e9
  let ivco_ua = ivco*1e6
  echo "ib_vco at $t C: $&ivco_ua uA, settled $&start_ns ns"
  if start_ns > $start_worst
    set start_worst = $&start_ns
  end
  set ivco_$t = $&ivco_ua
end
let vco_cold = $ivco_-40
let vco_room = $ivco_27
let vco_hot = $ivco_125
let vco_mean = (vco_cold + vco_room + vco_hot)/3
let dev_cold = abs(vco_cold - vco_mean)
let dev_room = abs(vco_room - vco_mean)
let dev_hot = abs(vco_hot - vco_mean)
let dev_worst = dev_cold
if dev_room > dev_worst
  let dev_worst = dev_room
end
if dev_hot > dev_worst
  let dev_worst = dev_hot
end
let bias_vco_tc_pct = 100*dev_worst/vco_mean
let bias_start_ns = $start_worst
echo "bias_vco_tc_pct = $&bias_vco_tc_pct"
echo "bias_start_ns = $&bias_start_ns"

* HEADROOM
* Smallest |Vds| - |Vdsat| over the devices that must stay in saturation, at 1.71 and 1.89 V, at the
* corner's own temperature and then at -40 and 125 C. The enable switches (XE) sit in triode or off by
* design. The start-up devices (XS) are in triode or off once the core runs, since S2 holds su near vss.
set margin_worst = 10
set margin_where = none
set pass = 0
foreach t $corner_temp -40 125
  if ($pass = 0) | ($t <> $corner_temp)
    set temp = $t
    foreach v 1.71 1.89
      alter Vdd dc = $v
      tran 1n 1u
      foreach d xm1 xm2 xmc1 xmc2 xmn
        let headroom = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
        let headroom_end = headroom[length(headroom) - 1]
        if headroom_end < $margin_worst
          set margin_worst = $&headroom_end
          set margin_where = "$d, temp $t, vdd $v"
        end
      end
      foreach d xm3 xm4 xm5 xms xo1 xo2 xo3 xo4
        let headroom = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let headroom_end = headroom[length(headroom) - 1]
        if headroom_end < $margin_worst
          set margin_worst = $&headroom_end
          set margin_where = "$d, temp $t, vdd $v"
        end
      end
    end
  end
  set pass = 1
end
let margin_mv = $margin_worst*1e3
echo "smallest headroom: $margin_where"
echo "margin_mv = $&margin_mv"
.endc
.end
