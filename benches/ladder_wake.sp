ladder_wake: ladder wake-up from power-down, ladder current, tap accuracy and reference droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.param vdd=1.8

VDD vdd 0 {vdd}

* ---- references
VRP  rps 0 1.3
RRP  rps rpx 10
RCP  rpx rpc 20m
LCP  rpc rpd 0.5n
CCP  rpd 0 100n
LPP  rpx rpp 1n
RPP  rpp rpm 0.1
VMP  rpm vrefp 0
VRN  rns 0 0.5
RRN  rns rnx 10
RCN  rnx rnc 20m
LCN  rnc rnd 0.5n
CCN  rnd 0 100n
LPN  rnx rnp 1n
RPN  rnp rnm 0.1
VMN  rnm vrefn 0

* ---- PDB from clkgen's buffer (about 100 ohm), released at 20 ns
VPDB pdbs 0 pulse(0 {vdd} 20n 1n 1n 1 2)
RPDB pdbs pdb 100

XLAD vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 vcm ladder

* ---- the 19 comparators on their taps (THP, THN), CK high, inputs at 0.9 V
VSIG sig 0 0.9
* S1 k=0..5: (TAP3,TAP13) (TAP5,TAP11) (TAP7,TAP9) (TAP9,TAP7) (TAP11,TAP5) (TAP13,TAP3)
XS10 vdd 0 sig sig tap3  tap13 vdd q1 qb1 r1 cmp
XS11 vdd 0 sig sig tap5  tap11 vdd q2 qb2 r2 cmp
XS12 vdd 0 sig sig tap7  tap9  vdd q3 qb3 r3 cmp
XS13 vdd 0 sig sig tap9  tap7  vdd q4 qb4 r4 cmp
XS14 vdd 0 sig sig tap11 tap5  vdd q5 qb5 r5 cmp
XS15 vdd 0 sig sig tap13 tap3  vdd q6 qb6 r6 cmp
* S2-S4 k=0,1: (TAP6,TAP10) (TAP10,TAP6)
XS20 vdd 0 sig sig tap6  tap10 vdd q7 qb7 r7 cmp
XS21 vdd 0 sig sig tap10 tap6  vdd q8 qb8 r8 cmp
XS30 vdd 0 sig sig tap6  tap10 vdd q9 qb9 r9 cmp
XS31 vdd 0 sig sig tap10 tap6  vdd q10 qb10 r10 cmp
XS40 vdd 0 sig sig tap6  tap10 vdd q11 qb11 r11 cmp
XS41 vdd 0 sig sig tap10 tap6  vdd q12 qb12 r12 cmp
* flash k=0..6: (TAP2,TAP14) (TAP4,TAP12) (TAP6,TAP10) (TAP8,TAP8) (TAP10,TAP6) (TAP12,TAP4) (TAP14,TAP2)
XF0  vdd 0 sig sig tap2  tap14 vdd q13 qb13 r13 cmp
XF1  vdd 0 sig sig tap4  tap12 vdd q14 qb14 r14 cmp
XF2  vdd 0 sig sig tap6  tap10 vdd q15 qb15 r15 cmp
XF3  vdd 0 sig sig tap8  tap8  vdd q16 qb16 r16 cmp
XF4  vdd 0 sig sig tap10 tap6  vdd q17 qb17 r17 cmp
XF5  vdd 0 sig sig tap12 tap4  vdd q18 qb18 r18 cmp
XF6  vdd 0 sig sig tap14 tap2  vdd q19 qb19 r19 cmp

* ---- switched reference load (bench element): 1 pF per reference, top plates on 0.3 V
VVG  vg 0 0.3
VLC  vlc 0 0.9
CLP  lp vg 1p
CLN  ln vg 1p
VP1C p1c 0 pulse({vdd} 0 345n 0.1n 0.1n 25n 50n)
VP2C p2c 0 pulse(0 {vdd} 345.5n 0.1n 0.1n 24n 50n)
S1P  lp vlc p1c 0 swm
S1N  ln vlc p1c 0 swm
S2P  lp vrefp p2c 0 swm
S2N  ln vrefn p2c 0 swm
.model swm sw vt=0.9 vh=0.01 ron=10 roff=1e12

.save v(vrefp) v(vrefn) v(pdb) v(vcm) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) i(vmp) v(p2c)

.control
set num_threads=1
let twk = vector(16)
let terr = vector(15)
let drp = vector(6)
let rng = vector(6)
let k = 0
let wok = 1
* ---- run 1: wake
tran 100p 300n
meas tran tpd when v(pdb)=0.9 rise=1
let i = 0
foreach nd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm
  * last time the node is more than 1 mV from its value at the end of the run (no meas that can fail)
  let vv = v($nd)
  let nl = length(vv) - 1
  let vf = vv[nl]
  let bad = abs(vv - vf) gt 1m
  let twk[i] = vecmax(bad * time) - tpd
  let i = i + 1
end
let tw = vecmax(twk) * 1e9
if tw < 270
  echo "t_wake_ns = $&tw"
end
* ---- run 2: steady state, then the switched load
alter @vpdb[pulse] = [ 1.8 1.8 0 1n 1n 1 2 ]
alter @vp1c[pulse] = [ 1.8 0 45n 0.1n 0.1n 25n 50n ]
alter @vp2c[pulse] = [ 0 1.8 45.5n 0.1n 0.1n 24n 50n ]
tran 50p 350n
meas tran vp0 find v(vrefp) at=40n
meas tran vn0 find v(vrefn) at=40n
meas tran il find i(vmp) at=40n
let ilu = il * 1e6
let plu = il * (vp0 - vn0) * 1e6
echo "i_ladder_ua = $&ilu"
echo "p_ladder_uw = $&plu"
let i = 1
foreach nd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
  meas tran vt find v($nd) at=40n
  let terr[i-1] = abs(vt - vn0 - i * (vp0 - vn0) / 16)
  let i = i + 1
end
let te = vecmax(terr) * 1000
echo "tap_err_mv = $&te"
meas tran vc find v(vcm) at=40n
let ve = (vc - (vp0 + vn0) / 2) * 1000
echo "vcm_err_mv = $&ve"
let vd0 = vp0 - vn0
let vdif = v(vrefp) - v(vrefn)
let j = 0
while j < 6
  let ts = 45.5n + j * 50n
  let te2 = ts + 24n
  meas tran vde find vdif at=$&te2
  meas tran vdm min vdif from=$&ts to=$&te2
  let drp[j] = vd0 - vde
  let rng[j] = vd0 - vdm
  let j = j + 1
end
let dm = vecmax(drp) * 1000
let rm = vecmax(rng) * 1000
echo "drop_mv = $&dm"
echo "ring_mv = $&rm"
.endc

.end
