outbuf edge, duty, power and enable glitch bench

* SUPPLIES
* The block has its own supply so that its power is measured alone.
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* CLOCK DRIVER
* 800 MHz through 1 kOhm into two kit inverters, the second as large as ring_buf's output stage.
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
Rclk clk_src clk_in 1k
XC1P clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC1N clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2P clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2N clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclk_load clk 0 15f

* ENABLE DRIVER
* en is high until 30 ns, then low and high for about three clock cycles each. The period is
* 6 clock cycles plus 1/23 of one, so the 23 falling and 23 rising edges of en land at 23
* different phases of clk, about 54 ps apart, high phase included.
Ven en_src 0 pulse({vdd} 0 30n 20p 20p 3.7772n 7.55435n)
Ren en_src en_in 1k
XE1P en_mid en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE1N en_mid en_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2P en en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2N en en_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BUFFER AND TILE CLOCK LOAD
XDUT clk en out vdd_dut 0 outbuf
Cload out 0 0.5p

.control
set num_threads=1
option method=trap
tran 2p 203n 0 10p

* EDGES AND DUTY WITH en HIGH
meas tran vsup avg v(vdd) from=0 to=1n
meas tran t_r20 when v(out)=0.2*vsup rise=12
meas tran t_r80 when v(out)=0.8*vsup rise=12
meas tran t_f80 when v(out)=0.8*vsup fall=12
meas tran t_f20 when v(out)=0.2*vsup fall=12
meas tran t_up when v(out)=0.5*vsup rise=12
meas tran t_down when v(out)=0.5*vsup fall=12
meas tran t_next when v(out)=0.5*vsup rise=20
let outbuf_rise_ps = (t_r80 - t_r20)*1e12
let outbuf_fall_ps = (t_f20 - t_f80)*1e12
let period = (t_next - t_up)/8
let high = t_down - t_up
if high < 0
  let high = high + period
end
let outbuf_duty_pct = 100*high/period
let outbuf_period_ps = period*1e12

* POWER OVER 16 CYCLES
meas tran idut avg i(Vdd_dut) from=5n to=25n
let outbuf_power_mw = -idut*vsup*1e3

echo "outbuf_rise_ps = $&outbuf_rise_ps"
echo "outbuf_fall_ps = $&outbuf_fall_ps"
echo "outbuf_duty_pct = $&outbuf_duty_pct"
echo "outbuf_period_ps = $&outbuf_period_ps"
echo "outbuf_power_mw = $&outbuf_power_mw"

* WAVEFORMS FOR THE RUNT COUNT
set wr_singlescale
set wr_vecnames
wrdata outbuf_wave.txt v(out) v(en)
.endc
.end
