cp_ramp current code sweep, up and down at three vint levels, and off-state leakage

* SUPPLIES AND BIAS
* The block has its own supply so that its power is measured alone.
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Iib_lo vdd ib_lo 10u
Iib_mid vdd ib_mid 10u
Iib_hi vdd ib_hi 10u

* CODE AND DIRECTION DRIVERS
* Levels are altered between operating points; each reaches its pin through 1 kOhm and two kit inverters.
Vc6 c6_src 0 0
Vc5 c5_src 0 0
Vc4 c4_src 0 0
Vc3 c3_src 0 0
Vc2 c2_src 0 0
Vc1 c1_src 0 0
Vc0 c0_src 0 0
Vup up_src 0 0
Vdn dn_src 0 0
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
Xlo rup rdn code6 code5 code4 code3 code2 code1 code0 vint_lo ib_lo vdd 0 cp_ramp
Xmid rup rdn code6 code5 code4 code3 code2 code1 code0 vint_mid ib_mid vdd_dut 0 cp_ramp
Xhi rup rdn code6 code5 code4 code3 code2 code1 code0 vint_hi ib_hi vdd 0 cp_ramp
Vint_lo vint_lo 0 {0.28*vdd}
Vint_mid vint_mid 0 {0.47*vdd}
Vint_hi vint_hi 0 {0.67*vdd}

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

* CODE SWEEP
* Results stay in a plot of their own, because every op makes a new current plot.
* Currents are stored as positive numbers: sourced into vint for up, drawn from it for down.
setplot new
set store = $curplot
let up_lo = vector(128)
let up_mid = vector(128)
let up_hi = vector(128)
let dn_lo = vector(128)
let dn_mid = vector(128)
let dn_hi = vector(128)
foreach dir 1 -1
  if $dir > 0
    alter vup dc = $vs
    alter vdn dc = 0
  else
    alter vup dc = 0
    alter vdn dc = $vs
  end
  let k = 0
  repeat 128
    let x6 = $vs*(floor(k/64) - 2*floor(k/128))
    let x5 = $vs*(floor(k/32) - 2*floor(k/64))
    let x4 = $vs*(floor(k/16) - 2*floor(k/32))
    let x3 = $vs*(floor(k/8) - 2*floor(k/16))
    let x2 = $vs*(floor(k/4) - 2*floor(k/8))
    let x1 = $vs*(floor(k/2) - 2*floor(k/4))
    let x0 = $vs*(k - 2*floor(k/2))
    alter vc6 dc = $&x6
    alter vc5 dc = $&x5
    alter vc4 dc = $&x4
    alter vc3 dc = $&x3
    alter vc2 dc = $&x2
    alter vc1 dc = $&x1
    alter vc0 dc = $&x0
    op
    let ilo = i(vint_lo)
    let imid = i(vint_mid)
    let ihi = i(vint_hi)
    set ilo = "$&ilo"
    set imid = "$&imid"
    set ihi = "$&ihi"
    set opplot = $curplot
    setplot $store
    destroy $opplot
    if $dir > 0
      let up_lo[k] = $ilo
      let up_mid[k] = $imid
      let up_hi[k] = $ihi
    else
      let dn_lo[k] = -$ilo
      let dn_mid[k] = -$imid
      let dn_hi[k] = -$ihi
    end
    let k = k + 1
  end
end
set wr_singlescale
set wr_vecnames
wrdata cp_ramp_codes.txt up_lo up_mid up_hi dn_lo dn_mid dn_hi

* POWER AT FULL CODE
* Both DACs run in every state; up and idle draw both from vdd, down draws one from vint.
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
