ota3_loop: stage-3/4 OTA in its amplify-phase feedback network, loaded as S3 (stage 4 sampling) and as S4 (the flash): DM and CM loops
* Method and bench sources: doc/benches.md
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/cmp.sp
.include ../spice/bias.sp
.include ../spice/ota3.sp
.param vdd=1.8
.param vod_dc=0.8

VDD vdd 0 {vdd}
* bench levels
VCM vcm 0 0.9
* the servo's target, read back by the operating-point check
VVOD vodref 0 {vod_dc}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VTAP2 tap2 0 0.6
VTAP4 tap4 0 0.7
VTAP6 tap6 0 0.8
VTAP8 tap8 0 0.9
VTAP10 tap10 0 1.0
VTAP12 tap12 0 1.1
VTAP14 tap14 0 1.2
VVIN vin 0 0.9
* bias: 20 uA into IBIAS with 10 Mohm and 2 pF; PD released (PDB high through 1 kohm)
IIB vdd ibias 20u
RIB ibias 0 10meg
CIB ibias 0 2p
VPDB pdbs 0 {vdd}
RPDB pdbs pdb 1k
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
* IB1 and IB2 loaded by OTA-like PMOS reference diodes; IB3 and IB4 feed S3's and S4's OTAs
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ==== S3: the OTA, amplify phase: CK1 low, CK2 high
VCK1 ck1 0 0
VCK2 ck2 0 {vdd}
* S3's OTA on its own supply source, to measure its current
VDDO vddo 0 {vdd}
XOTA vddo 0 inp inn op on vcm ib3 ck1 ck2 pdb vc gop gon gcm pre ota3

* loop probes between the OTA outputs (op, on) and the network (np, nn)
VIP np op dc 0 ac 0
VIN nn on dc 0 ac 0
IIP 0 op dc 0 ac 0
IIN 0 on dc 0 ac 0

* ---- S3 feedback network, P output side (feeds INN) and N output side (feeds INP)
* flip-around switch (2 half units)
XSFP cfp gfp np 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFN cfn gfn nn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
BGFP gfp 0 V = v(np) + {vdd}
BGFN gfn 0 V = v(nn) + {vdd}
* Cf 25 fF (3.54x3.54 um MIM), bottom-plate parasitic estimate 8 %
XCFP inn cfp sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
XCFN inp cfn sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
CFPP cfp 0 2f
CFNP cfn 0 2f
* Cs: one half unit (12.5 fF) on VREFP, one on VREFN per side, bottom-plate parasitic 8 %
XCS1P inn s1p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS2P inn s2p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS1N inp s1n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS2N inp s2n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
CS1PP s1p 0 1f
CS2PP s2p 0 1f
CS1NP s1n 0 1f
CS2NP s2n 0 1f
* DAC switches closed: VREFP through PMOS, VREFN through NMOS
XDP1 s1p 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 s2p vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3 s1n 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4 s2n vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input (residue) sampling switches open (gate low)
XSIP s1p 0 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN s1n 0 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top-plate reset switches open (NMOS to VCMI)
XRTP inn 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTN inp 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top-plate wiring (estimate)
CTPP inn 0 5f
CTPN inp 0 5f

* ---- load: S4 sampling input (50 fF per side, 4 half units), per side
XS2P np g2p b2p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2N nn g2n b2n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
BG2P g2p 0 V = v(np) + {vdd}
BG2N g2n 0 V = v(nn) + {vdd}
XC2P t2p b2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2N t2n b2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C2PP b2p 0 4f
C2NP b2n 0 4f
XR2P t2p vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2N t2n vdd vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S4's two comparators (thresholds -0.2, +0.2 V), in reset (CK = PSEB low while S4 samples)
XK0 vdd 0 np nn tap6 tap10 0 q0 qb0 r0 cmp
XK1 vdd 0 np nn tap10 tap6 0 q1 qb1 r1 cmp
CQ0 q0 0 3f
CQB0 qb0 0 3f
CR0 r0 0 3f
CQ1 q1 0 3f
CQB1 qb1 0 3f
CR1 r1 0 3f
* stage-to-stage wiring (estimate)
CWP np 0 30f
CWN nn 0 30f

* ---- DC only (see the header): input servo, VC steady state, CK2 bootstrap gates
BSP sp 0 V = v(vcmi) + 20*({vod_dc} - v(op) + v(on))
BSN sn 0 V = v(vcmi) - 20*({vod_dc} - v(op) + v(on))
LSP sp inp 1e12
LSN sn inn 1e12
BVC svc 0 V = v(ib3) + 0.5*(v(op) + v(on)) - v(vcm)
LVC svc vc 1e12
BGOP sgop 0 V = v(op) + {vdd}
BGON sgon 0 V = v(on) + {vdd}
RGOP sgop gop 1meg
RGON sgon gon 1meg
* the wake boost's PRE is low after the wake and held there through CK2 by its CK1-clocked inverter (on
* its gate capacitance): set low at DC here through 1 Meg
RPRE pre 0 1meg
* ---- CM loop drives: 1e12 ohm (off) or 1 mohm (on) into 1 F
VFVC fvc 0 dc 0 ac 0
RFVC fvc fvc2 1e12
CFVC fvc2 vc 1
VFO fo 0 dc 0 ac 0
RFOP fo fop 1e12
CFOP fop op 1
RFON fo fon 1e12
CFON fon on 1

* ==== S4: the same OTA and network on IB4, the flash as load
* S4's OTA on its own supply source and bias output
VDDO4 vddo4 0 {vdd}
XOTA4 vddo4 0 inp4 inn4 op4 on4 vcm ib4 ck1 ck2 pdb vc4 gop4 gon4 gcm4 pre4 ota3

* loop probes
VIP4 np4 op4 dc 0 ac 0
VIN4 nn4 on4 dc 0 ac 0
IIP4 0 op4 dc 0 ac 0
IIN4 0 on4 dc 0 ac 0

* ---- S4 feedback network, as S3's
XSFP4 cfp4 gfp4 np4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFN4 cfn4 gfn4 nn4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
BGFP4 gfp4 0 V = v(np4) + {vdd}
BGFN4 gfn4 0 V = v(nn4) + {vdd}
XCFP4 inn4 cfp4 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
XCFN4 inp4 cfn4 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
CFPP4 cfp4 0 2f
CFNP4 cfn4 0 2f
XCS1P4 inn4 s1p4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS2P4 inn4 s2p4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS1N4 inp4 s1n4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS2N4 inp4 s2n4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
CS1PP4 s1p4 0 1f
CS2PP4 s2p4 0 1f
CS1NP4 s1n4 0 1f
CS2NP4 s2n4 0 1f
XDP1_4 s1p4 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2_4 s2p4 vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3_4 s1n4 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4_4 s2n4 vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP4 s1p4 0 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN4 s1n4 0 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTP4 inn4 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTN4 inp4 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CTPP4 inn4 0 5f
CTPN4 inp4 0 5f

* ---- load: the flash's seven comparators on their taps (thresholds 0, +-0.2, +-0.4, +-0.6 V), in reset
* (STBF low through S4's amplify phase until the decision), and S4's output wiring
XF0 vdd 0 np4 nn4 tap2 tap14 0 qf0 qbf0 rf0 cmp
XF1 vdd 0 np4 nn4 tap4 tap12 0 qf1 qbf1 rf1 cmp
XF2 vdd 0 np4 nn4 tap6 tap10 0 qf2 qbf2 rf2 cmp
XF3 vdd 0 np4 nn4 tap8 tap8 0 qf3 qbf3 rf3 cmp
XF4 vdd 0 np4 nn4 tap10 tap6 0 qf4 qbf4 rf4 cmp
XF5 vdd 0 np4 nn4 tap12 tap4 0 qf5 qbf5 rf5 cmp
XF6 vdd 0 np4 nn4 tap14 tap2 0 qf6 qbf6 rf6 cmp
CQF0 qf0 0 3f
CQF1 qf1 0 3f
CQF2 qf2 0 3f
CQF3 qf3 0 3f
CQF4 qf4 0 3f
CQF5 qf5 0 3f
CQF6 qf6 0 3f
CQBF0 qbf0 0 3f
CQBF1 qbf1 0 3f
CQBF2 qbf2 0 3f
CQBF3 qbf3 0 3f
CQBF4 qbf4 0 3f
CQBF5 qbf5 0 3f
CQBF6 qbf6 0 3f
CRF0 rf0 0 3f
CRF1 rf1 0 3f
CRF2 rf2 0 3f
CRF3 rf3 0 3f
CRF4 rf4 0 3f
CRF5 rf5 0 3f
CRF6 rf6 0 3f
CWP4 np4 0 20f
CWN4 nn4 0 20f

* ---- S4's DC servos and CM loop drives, as S3's
BSP4 sp4 0 V = v(vcmi) + 20*({vod_dc} - v(op4) + v(on4))
BSN4 sn4 0 V = v(vcmi) - 20*({vod_dc} - v(op4) + v(on4))
LSP4 sp4 inp4 1e12
LSN4 sn4 inn4 1e12
BVC4 svc4 0 V = v(ib4) + 0.5*(v(op4) + v(on4)) - v(vcm)
LVC4 svc4 vc4 1e12
BGOP4 sgop4 0 V = v(op4) + {vdd}
BGON4 sgon4 0 V = v(on4) + {vdd}
RGOP4 sgop4 gop4 1meg
RGON4 sgon4 gon4 1meg
RPRE4 pre4 0 1meg
VFVC4 fvc4 0 dc 0 ac 0
RFVC4 fvc4 fvc24 1e12
CFVC4 fvc24 vc4 1
VFO4 fo4 0 dc 0 ac 0
RFOP4 fo4 fop4 1e12
CFOP4 fop4 op4 1
RFON4 fo4 fon4 1e12
CFON4 fon4 on4 1


* starting guesses for the operating point (the servo loops above have gains of 1e4)
.nodeset v(op)=1.3 v(on)=0.5 v(np)=1.3 v(nn)=0.5 v(inp)=0.4 v(inn)=0.4 v(vc)=0.7
+ v(op4)=1.3 v(on4)=0.5 v(np4)=1.3 v(nn4)=0.5 v(inp4)=0.4 v(inn4)=0.4 v(vc4)=0.7

.save v(vodref) v(vcm) v(vdd) v(gop) v(gon) v(pre) v(vddo) v(op) v(on) v(np) v(nn) v(inp) v(inn) v(vc) vip#branch vin#branch vddo#branch
+ v(gop4) v(gon4) v(pre4) v(vddo4) v(op4) v(on4) v(np4) v(nn4) v(inp4) v(inn4) v(vc4) vip4#branch vin4#branch vddo4#branch

.control
set num_threads=1
op
* Forced nodes of both cases: the servos must reach their targets and the set levels must hold, else the
* figures stay unprinted and the rows fail
let bad = 0
foreach stage 3 4
  set sfx = ""
  if $stage eq 4
    set sfx = 4
  end
  if abs(v(op$sfx) - v(on$sfx) - v(vodref)) gt 0.01
    let bad = bad + 1
  end
  if abs(0.5*(v(op$sfx) + v(on$sfx)) - v(vcm)) gt 0.03
    let bad = bad + 1
  end
  if v(vc$sfx) lt 0.1 or v(vc$sfx) gt v(vdd) - 0.1
    let bad = bad + 1
  end
  if v(gop$sfx) lt v(op$sfx) + 0.8*v(vdd) or v(gon$sfx) lt v(on$sfx) + 0.8*v(vdd)
    let bad = bad + 1
  end
  if v(pre$sfx) gt 0.1
    let bad = bad + 1
  end
end
echo "forced_op_bad = $&bad"
set opbad = "$&bad"

* each case in turn, the other's sources at zero: runs ac1-ac4 for S3 (nodes without a suffix), ac5-ac8
* for S4 (suffix 4)
foreach stage 3 4
  set sfx = ""
  set first = 1
  set fig = ""
  if $stage eq 4
    set sfx = 4
    set first = 5
    set fig = "_s4"
  end
  * run 1: DM voltage injection
  alter vip$sfx acmag = 1
  alter vin$sfx acmag = -1
  ac dec 20 1e3 1e10
  * run 2: DM current injection
  alter vip$sfx acmag = 0
  alter vin$sfx acmag = 0
  alter iip$sfx acmag = 1
  alter iin$sfx acmag = -1
  ac dec 20 1e3 1e10
  * run 3: CM forward gain, VC driven
  alter iip$sfx acmag = 0
  alter iin$sfx acmag = 0
  alter rfvc$sfx resistance = 1e-3
  alter vfvc$sfx acmag = 1
  ac dec 20 1e3 1e10
  * run 4: CM feedback factor, outputs driven
  alter rfvc$sfx resistance = 1e12
  alter vfvc$sfx acmag = 0
  alter rfop$sfx resistance = 1e-3
  alter rfon$sfx resistance = 1e-3
  alter vfo$sfx acmag = 1
  ac dec 20 1e3 1e10
  alter rfop$sfx resistance = 1e12
  alter rfon$sfx resistance = 1e12
  alter vfo$sfx acmag = 0

  let r1 = $first
  let r2 = r1 + 1
  let r3 = r1 + 2
  let r4 = r1 + 3
  set ac1 = "ac$&r1"
  set ac2 = "ac$&r2"
  set ac3 = "ac$&r3"
  set ac4 = "ac$&r4"
  setplot $ac1
  let vo1 = {$ac1}.v(op$sfx) - {$ac1}.v(on$sfx)
  let vn1 = {$ac1}.v(np$sfx) - {$ac1}.v(nn$sfx)
  let vi1 = {$ac1}.v(inp$sfx) - {$ac1}.v(inn$sfx)
  let tv = -vo1/vn1
  let iy = 0.5*(-{$ac2}.vip{$sfx}#branch + {$ac2}.vin{$sfx}#branch)
  let ix = iy - 1
  let ti = -ix/iy
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tdm)
  let tph = 180/pi*cph(tdm)
  let adm = vo1/vi1
  let amag = mag(adm)
  let adb = db(adm)
  let bdm = mag(vi1/vn1)
  let acm = -0.5*({$ac3}.v(op$sfx) + {$ac3}.v(on$sfx))/{$ac3}.v(vc$sfx)
  let bcm = {$ac4}.v(vc$sfx)/(0.5*({$ac4}.v(op$sfx) + {$ac4}.v(on$sfx)))
  let tcm = acm*bcm
  let tcdb = db(tcm)
  let tcph = 180/pi*cph(tcm)
  * a failed measure keeps its last value: each starts from a value that marks it failed
  let fc = -1
  let phc = 0
  let fcm = -1
  let phcm = 0
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  meas ac a0 find adb at=1e3
  meas ac a10 find amag at=1e7
  meas ac b10 find bdm at=1e7
  meas ac fcm when tcdb=0 fall=1
  meas ac phcm find tcph at=fcm
  meas ac t0 find tdb at=1e3
  meas ac tc0 find tcdb at=1e3
  * margins wrapped into (-180, 180] deg: cph unwraps from 1 kHz and a doublet below the crossover can
  * leave it a whole turn off
  let pm = 180 + phc
  let pm = pm - 360*floor((pm + 180)/360)
  let cmpm = 180 + phcm
  let cmpm = cmpm - 360*floor((cmpm + 180)/360)
  if fc le 0 or fcm le 0
    let bad = 1
    set opbad = 1
    echo "error: no loop gain crossover in the S$stage case"
  end
  let gbw = a10*10
  let ugf = fc/1e6
  let ugfcm = fcm/1e6
  let vopv = op1.v(op$sfx)
  let vonv = op1.v(on$sfx)
  let pwr = -1e3*op1.v(vddo$sfx)*op1.vddo{$sfx}#branch
  set pm_s$stage = "$&pm"
  set cmpm_s$stage = "$&cmpm"
  if $opbad eq 0
    echo "gain_db$fig = $&a0"
    echo "gbw_mhz$fig = $&gbw"
    echo "loop_ugf_mhz$fig = $&ugf"
    echo "beta$fig = $&b10"
    echo "cm_ugf_mhz$fig = $&ugfcm"
    echo "loop_gain_db$fig = $&t0"
    echo "cm_loop_gain_db$fig = $&tc0"
    echo "vop_v$fig = $&vopv"
    echo "von_v$fig = $&vonv"
    echo "ota_power_mw$fig = $&pwr"
  end
end

* the rows judge the heavier of the two loads: the worse margin of the two cases
setplot const
let pm3 = $pm_s3
let pm4 = $pm_s4
let cm3 = $cmpm_s3
let cm4 = $cmpm_s4
let pmw = pm3
if pm4 lt pm3
  let pmw = pm4
end
let cmw = cm3
if cm4 lt cm3
  let cmw = cm4
end
if $opbad eq 0
  echo "pm_deg_s3 = $&pm3"
  echo "cm_pm_deg_s3 = $&cm3"
  echo "pm_deg_s4 = $&pm4"
  echo "cm_pm_deg_s4 = $&cm4"
  echo "pm_deg = $&pmw"
  echo "cm_pm_deg = $&cmw"
end
.endc
.end
