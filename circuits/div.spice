* Junction geometry on every device: ad = as = W*0.29, pd = ps = 2*(W+0.29), um, one finger.

* GATES

* minimum, pull-up doubled for mobility
.subckt div_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_inv

.subckt div_nand2 a b y vdd vss wn=0.42 wp=0.84
XMN1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nand2

* stacked pull-up tripled
.subckt div_nor2 a b y vdd vss wn=0.42 wp=1.26
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 y b s1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nor2

* y = !(a & b | c), stacked pull-up tripled
.subckt div_aoi21 a b c y vdd vss wn=0.42 wp=1.26
XMN1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 s2 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 s2 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 y c s2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_aoi21

* minimum, full swing
.subckt div_tg a b ck ckb vdd vss wn=0.42 wp=0.42
XMN a ck b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a ckb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_tg

* FLIP-FLOPS

* Rising-edge master-slave flop with transmission gates
.subckt div_dff d ck q vdd vss
Xckb ck ckb vdd vss div_inv
Xin d x ckb ck vdd vss div_tg
Xm x y vdd vss div_inv
Xmf y xf vdd vss div_inv wp=0.42 $ weak keeper
Xmk xf x ck ckb vdd vss div_tg
Xsl y z ck ckb vdd vss div_tg
Xs z q vdd vss div_inv
Xsf q zf vdd vss div_inv wp=0.42 $ weak keeper
Xsk zf z ckb ck vdd vss div_tg
.ends div_dff

* Same flop, held at q = 0 while en is low, in both latches
.subckt div_dffr d ck en enb q vdd vss
Xckb ck ckb vdd vss div_inv
Xin d x ckb ck vdd vss div_tg
Xm x en y vdd vss div_nand2
Xmf y xf vdd vss div_inv wp=0.42 $ weak keeper
Xmk xf x ck ckb vdd vss div_tg
Xsl y z ck ckb vdd vss div_tg
Xs z enb q vdd vss div_nor2
Xsf q zf vdd vss div_inv wp=0.42 $ weak keeper
Xsk zf z ckb ck vdd vss div_tg
.ends div_dffr

* Same flop, held at q = 1 while en is low, in both latches
.subckt div_dffs d ck en enb q vdd vss
Xckb ck ckb vdd vss div_inv
Xin d x ckb ck vdd vss div_tg
Xm x enb y vdd vss div_nor2
Xmf y xf vdd vss div_inv wp=0.42 $ weak keeper
Xmk xf x ck ckb vdd vss div_tg
Xsl y z ck ckb vdd vss div_tg
Xs z en q vdd vss div_nand2
Xsf q zf vdd vss div_inv wp=0.42 $ weak keeper
Xsk zf z ckb ck vdd vss div_tg
.ends div_dffs

* TSPC rising-edge flop, qb = !d after the edge
.subckt div_tspc d ck qb vdd vss
XP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-up sets setup
XP2 x ck s1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge in half a cycle
XN2 y x s2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XN3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output rise
XN4 qb ck s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits qb dip
XN5 s3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div_tspc

* 2/3 CELL, STATIC
* fo' = !(fo | m & p), m' = fo & modin. The cell adds one input cycle when p is high in the cycle after m.
* With en low it is held at fo = 0, m = 1, the state every active cell is in just after the fb edge, so that
* a cell brought back by the range extension starts its first period exactly where a running one would.
.subckt div_cell fin modin p en enb fo m vdd vss
Xdf m p fo dfo vdd vss div_aoi21
Xdm1 fo modin dmb vdd vss div_nand2
Xdm2 dmb dm vdd vss div_inv
Xffo dfo fin en enb fo vdd vss div_dffr
Xfm dm fin en enb m vdd vss div_dffs
.ends div_cell

* DIVIDER

.subckt div clk n4 n3 n2 n1 n0 fb tap vdd vss

* cell 0, TSPC on clk
Xd0f m0 n0r fo0 d0f vdd vss div_aoi21 wn=0.84 wp=2.52 $ setup at 1.32 GHz
Xd0m fo0 m1 d0m vdd vss div_nand2 wn=0.84 wp=1.26 $ setup at 1.32 GHz
Xt0f d0f clk fo0b vdd vss div_tspc
Xt0m d0m clk m0 vdd vss div_tspc
Xi0f fo0b fo0 vdd vss div_inv wn=0.84 wp=1.68 $ drives cell 1 clock

* cells 1 to 3, static
Xc1 fo0 mod1 n1r vdd vss fo1 m1 vdd vss div_cell
Xc2 fo1 mod2 n2r en2 en2b fo2 m2 vdd vss div_cell
Xc3 fo2 vdd n3r n4r n4rb fo3 m3 vdd vss div_cell

* range extension: a held cell forces the modulus input below it
Xm2b m2 m2b vdd vss div_inv
Xm3b m3 m3b vdd vss div_inv
Xmod1 m2b en2 mod1 vdd vss div_nand2
Xmod2 m3b n4r mod2 vdd vss div_nand2
Xen2b n4r n3r en2b vdd vss div_nor2
Xen2 en2b en2 vdd vss div_inv
Xn4b n4r n4rb vdd vss div_inv

* modulus retimed at the fb edge
* p is used one clk cycle after the fb edge at the earliest, so the new n sets the period that this edge starts.
Xfbi m0 fbb vdd vss div_inv wn=0.84 wp=1.68
Xfbk fbb fbk vdd vss div_inv wn=0.84 wp=1.68 $ five retiming clocks
Xr0 n0 fbk n0r vdd vss div_dff
Xr1 n1 fbk n1r vdd vss div_dff
Xr2 n2 fbk n2r vdd vss div_dff
Xr3 n3 fbk n3r vdd vss div_dff
Xr4 n4 fbk n4r vdd vss div_dff

* outputs
Xfbo fbb fb vdd vss div_inv wn=1.0 wp=2.0 $ PFD input and route
Xtpb fo1 tapb vdd vss div_inv
Xtpo tapb tap vdd vss div_inv wn=0.84 wp=1.68 $ counter input and route

* wire loads, 0.1 fF/um over the estimated route lengths in a 40 x 30 um block
Cwire_clk clk vss 3f
Cwire_fo0 fo0 vss 2f
Cwire_m0 m0 vss 1f
Cwire_m1 m1 vss 2f
Cwire_fo1 fo1 vss 2f
Cwire_fo2 fo2 vss 2f
Cwire_fbk fbk vss 4f
Cwire_fb fb vss 2f
Cwire_tap tap vss 2f
Cwire_n4r n4r vss 3f
Cwire_n3r n3r vss 3f
Cwire_n2r n2r vss 2f
Cwire_n1r n1r vss 2f
Cwire_n0r n0r vss 2f
.ends div
