clkgen_phases: non-overlap, early phases, comparator strobe window and power-down of clkgen
* CLK 20 MHz through 50 ohm, PD low to 310 ns, then high with CLK still running.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkgen.sp
.include ../spice/bias.sp
.param vdd=1.8

VDD  vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 24.5n 50n)
RCLK clks clk 50
VPD  pds 0 pulse(0 {vdd} 310n 1n 1n 1u 2u)
RPD  pds pd 1k

XDUT vdd 0 clk pd pdb p1 p1b p1e p2 p2b p2e stb1 stb2 stb3 stb4 stbf clkgen

* phase loads (estimated)
CP1   p1   0 1p
CP1B  p1b  0 1p
CP2   p2   0 1p
CP2B  p2b  0 1p
CP1E  p1e  0 0.5p
CP2E  p2e  0 0.5p
CPDB  pdb  0 0.5p

* strobe loads: the CK gates of each stage's own comparators (cmp_ck: cmp's tail NMOS and four reset
* PMOS, drains on their sources) and 10 fF of wire. Real cmp cells in their place moved the strobe edges
* by under 3 ps and ran eight times as long (plain run at tt, schematic).
.subckt cmp_ck CK VDD VSS
XMT VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9  VDD CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 VDD CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11 VDD CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 VDD CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cmp_ck
VDDC vddc 0 {vdd}
XK1_0 stb1 vddc 0 cmp_ck
XK1_1 stb1 vddc 0 cmp_ck
XK1_2 stb1 vddc 0 cmp_ck
XK1_3 stb1 vddc 0 cmp_ck
XK1_4 stb1 vddc 0 cmp_ck
XK1_5 stb1 vddc 0 cmp_ck
XK2_0 stb2 vddc 0 cmp_ck
XK2_1 stb2 vddc 0 cmp_ck
XK3_0 stb3 vddc 0 cmp_ck
XK3_1 stb3 vddc 0 cmp_ck
XK4_0 stb4 vddc 0 cmp_ck
XK4_1 stb4 vddc 0 cmp_ck
XKF_0 stbf vddc 0 cmp_ck
XKF_1 stbf vddc 0 cmp_ck
XKF_2 stbf vddc 0 cmp_ck
XKF_3 stbf vddc 0 cmp_ck
XKF_4 stbf vddc 0 cmp_ck
XKF_5 stbf vddc 0 cmp_ck
XKF_6 stbf vddc 0 cmp_ck
CWS1 stb1 0 10f
CWS2 stb2 0 10f
CWS3 stb3 0 10f
CWS4 stb4 0 10f
CWSF stbf 0 10f

* VCMI of this corner, from the bias cell on the 20 uA bench current (IB outputs on 50 kohm stand-ins)
IIB  vddc ibias 20u
RIB  ibias 0 10meg
CIB  ibias 0 2p
XBIAS vddc 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
RIB1 vddc ib1 50k
RIB2 vddc ib2 50k
RIB3 vddc ib3 50k
RIB4 vddc ib4 50k
CWVCMI vcmi 0 80f

* copies of the top-plate reset switches of S1 (W = 2), S2 (W = 1), S3 and S4 (W = 0.5): source at VCMI
* (buffered), 10 mV across, gate ramped slowly from VDD to 0 between 100 and 300 ns
ERS  rsrc 0 vcmi 0 1
ERD  rdrs 0 vcmi 0 1
VRDO rdrn rdrs 10m
VRG  rgate 0 pwl(0 {vdd} 100n {vdd} 300n 0)
VR1  rdrn rd1 0
VR2  rdrn rd2 0
VR3  rdrn rd3 0
XMR1 rd1 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 rd2 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 rd3 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(vdd) v(clk) v(pd) v(pdb) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(stb1) v(stb2) v(stb3) v(stb4)
+ v(stbf) v(vcmi) v(rgate) i(vdd) i(vr1) i(vr2) i(vr3)

* KLU with a 10 ps cap: the margins within 0.01 ps of the sparse solver's with 5 ps at tt, in 0.27 of the time
.options klu
.control
set num_threads=1
* The model's strobe run sets whole = 0 and starts the gate ramp at 20 ns, at the same slope: one cycle and
* no power-down, in a quarter of the time. Every cycle's strobes land within 0.1 ps of the first's.
let whole = 1
let cycles = 4
let tstop = 610e-9
let tvcmi = 300e-9
let tion = 99e-9
if whole = 0
  let cycles = 1
  let tstop = 150e-9
  let tvcmi = 140e-9
  let tion = 19e-9
end
tran 10p $&tstop
let vv = v(vdd)
let vh = vv[0] / 2
meas tran vcmi0 find v(vcmi) at=$&tvcmi
meas tran vcmie find v(vcmi) at=55n
echo "info: VCMI $&vcmie V at 55 ns, $&vcmi0 V at $&tvcmi s"

* switch-off level of each reset switch: the gate voltage at which its current falls to 1/100 of its
* value fully on
meas tran ion1 find i(vr1) at=$&tion
meas tran ion2 find i(vr2) at=$&tion
meas tran ion3 find i(vr3) at=$&tion
let io1 = ion1 / 100
let io2 = ion2 / 100
let io3 = ion3 / 100
meas tran voff1 find v(rgate) when i(vr1)=$&io1 fall=1
meas tran voff2 find v(rgate) when i(vr2)=$&io2 fall=1
meas tran voff3 find v(rgate) when i(vr3)=$&io3 fall=1
echo "info: switch-off levels S1 $&voff1 V, S2 $&voff2 V, S3 and S4 $&voff3 V"

let no = vector(2 * cycles)
let ea = vector(2 * cycles)
let rs = vector(2 * cycles)
let bs = vector(4 * cycles)
let wa = vector(4 * cycles)
let wb = vector(5 * cycles)
let k = 0
* cycles with P1 rising near 62.5 + 50*i ns, i = 0..3
while k < cycles
  let t0 = 55n + k * 50n
  * P1 rise, P1E rise, P1B fall
  meas tran a1 when v(p1)=$&vh rise=1 td=$&t0
  meas tran a2 when v(p1e)=$&vh rise=1 td=$&t0
  meas tran a3 when v(p1b)=$&vh fall=1 td=$&t0
  * P1E fall, P1 fall, P1B rise
  meas tran b1 when v(p1e)=$&vh fall=1 td=$&t0
  meas tran b2 when v(p1)=$&vh fall=1 td=$&t0
  meas tran b3 when v(p1b)=$&vh rise=1 td=$&t0
  * then P2 rise, P2E rise, P2B fall, P2E fall, P2 fall, P2B rise
  meas tran c1 when v(p2)=$&vh rise=1 td=$&t0
  meas tran c2 when v(p2e)=$&vh rise=1 td=$&t0
  meas tran c3 when v(p2b)=$&vh fall=1 td=$&t0
  meas tran d1 when v(p2e)=$&vh fall=1 td=$&t0
  meas tran d2 when v(p2)=$&vh fall=1 td=$&t0
  meas tran d3 when v(p2b)=$&vh rise=1 td=$&t0
  * the next P1 rise
  let t1 = d2
  meas tran e1 when v(p1)=$&vh rise=1 td=$&t1
  let no[2*k] = c1 - b2
  let no[2*k+1] = e1 - d2
  let ea[2*k] = b2 - b1
  let ea[2*k+1] = d2 - d1
  let rs[2*k] = abs(a2 - a1)
  let rs[2*k+1] = abs(c2 - c1)
  let bs[4*k] = abs(a3 - a1)
  let bs[4*k+1] = abs(b3 - b2)
  let bs[4*k+2] = abs(c3 - c1)
  let bs[4*k+3] = abs(d3 - d2)

  * strobe window: top-plate switch off, strobe at VDD/2, phase at VDD/2
  meas tran f1 when v(p1e)=$&voff1 fall=1 td=$&t0
  meas tran f2 when v(p2e)=$&voff2 fall=1 td=$&t0
  meas tran f3 when v(p1e)=$&voff3 fall=1 td=$&t0
  meas tran f4 when v(p2e)=$&voff3 fall=1 td=$&t0
  meas tran s1 when v(stb1)=$&vh rise=1 td=$&t0
  meas tran s2 when v(stb2)=$&vh rise=1 td=$&t0
  meas tran s3 when v(stb3)=$&vh rise=1 td=$&t0
  meas tran s4 when v(stb4)=$&vh rise=1 td=$&t0
  meas tran sf when v(stbf)=$&vh rise=1 td=$&t0
  let wa[4*k] = s1 - f1
  let wa[4*k+1] = s2 - f2
  let wa[4*k+2] = s3 - f3
  let wa[4*k+3] = s4 - f4
  let wb[5*k] = b2 - s1
  let wb[5*k+1] = d2 - s2
  let wb[5*k+2] = b2 - s3
  let wb[5*k+3] = d2 - s4
  let wb[5*k+4] = b2 - sf
  let k = k + 1
end
let nons = vecmin(no) * 1e9
let earl = vecmin(ea) * 1e9
let rsk = vecmax(rs) * 1e9
let bsk = vecmax(bs) * 1e9
let aft = vecmin(wa) * 1e12
let bef = vecmin(wb) * 1e12
echo "nonoverlap_ns = $&nons"
echo "early_ns = $&earl"
echo "rise_skew_ns = $&rsk"
echo "bar_skew_ns = $&bsk"
echo "strobe_after_off_ps = $&aft"
echo "strobe_before_px_ps = $&bef"
let waps = wa * 1e12
let wbps = wb * 1e12
echo "info: after off, ps (S1 S2 S3 S4 per cycle) $&waps"
echo "info: before px, ps (S1 S2 S3 S4 flash per cycle) $&wbps"

if whole = 1
* power-down: phases held low, bars and strobes held high
meas tran m1 max v(p1) from=460n to=610n
meas tran m2 max v(p2) from=460n to=610n
meas tran m3 max v(p1e) from=460n to=610n
meas tran m4 max v(p2e) from=460n to=610n
meas tran n1 min v(p1b) from=460n to=610n
meas tran n2 min v(p2b) from=460n to=610n
meas tran n3 min v(stb1) from=460n to=610n
meas tran n4 min v(stb2) from=460n to=610n
meas tran n5 min v(stb3) from=460n to=610n
meas tran n6 min v(stb4) from=460n to=610n
meas tran n7 min v(stbf) from=460n to=610n
meas tran n8 min v(pdb) from=460n to=610n
let mv = vector(4)
let mv[0] = m1
let mv[1] = m2
let mv[2] = m3
let mv[3] = m4
let nv = vector(7)
let nv[0] = n1
let nv[1] = n2
let nv[2] = n3
let nv[3] = n4
let nv[4] = n5
let nv[5] = n6
let nv[6] = n7
let pdv = vecmax(mv) * 1000
let pdbv = vecmin(nv)
echo "pd_vmax_mv = $&pdv"
echo "pd_bar_vmin_v = $&pdbv"
echo "info: PDB lowest in PD (should be 0) $&n8 V"
meas tran il avg i(vdd) from=510n to=610n
let ileak = -il * 1e6
echo "pd_leak_ua = $&ileak"
meas tran ia avg i(vdd) from=105n to=205n
let pw = -ia * vv[0] * 1e6
echo "power_uw = $&pw"
end
.endc

.end
