ota2_loop: stage-2 OTA in its amplify-phase feedback network with stage 3's sampling input as load: DM and CM loops
* Method and bench sources: doc/benches.md
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/cmp.sp
.include ../spice/bias.sp
.include ../spice/ota2.sp
.param vdd=1.8
.param vod_dc=0.8

VDD vdd 0 {vdd}
* bench levels
VCM vcm 0 0.9
* the servo's target, read back by the operating-point check
VVOD vodref 0 {vod_dc}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VTAP6 tap6 0 0.8
VTAP10 tap10 0 1.0
VVIN vin 0 0.9
* bias: 20 uA into IBIAS with 10 Mohm and 2 pF; PD released (PDB high through 1 kohm)
IIB vdd ibias 20u
RIB ibias 0 10meg
CIB ibias 0 2p
VPDB pdbs 0 {vdd}
RPDB pdbs pdb 1k
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
* the other IB outputs loaded by OTA-like PMOS reference diodes
XL1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* the OTA, amplify phase: CK1 low, CK2 high
VCK1 ck1 0 0
VCK2 ck2 0 {vdd}
* the OTA has its own supply source to measure its current
VDDO vddo 0 {vdd}
XOTA vddo 0 inp inn op on vcm ib2 ck1 ck2 pdb vc gop gon gcm pre ota2

* loop probes between the OTA outputs (op, on) and the network (np, nn)
VIP np op dc 0 ac 0
VIN nn on dc 0 ac 0
IIP 0 op dc 0 ac 0
IIN 0 on dc 0 ac 0

* ---- S2 feedback network, P output side (feeds INN) and N output side (feeds INP)
* flip-around switch (2 half units)
XSFP cfp gfp np 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSFN cfn gfn nn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
BGFP gfp 0 V = v(np) + {vdd}
BGFN gfn 0 V = v(nn) + {vdd}
* Cf 50 fF (5x5 um MIM), bottom-plate parasitic estimate 8 %
XCFP inn cfp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN inp cfn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CFPP cfp 0 4f
CFNP cfn 0 4f
* Cs: one half unit (25 fF) on VREFP, one on VREFN per side, bottom-plate parasitic 8 %
XCS1P inn s1p sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
XCS2P inn s2p sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
XCS1N inp s1n sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
XCS2N inp s2n sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
CS1PP s1p 0 2f
CS2PP s2p 0 2f
CS1NP s1n 0 2f
CS2NP s2n 0 2f
* DAC switches closed: VREFP through PMOS, VREFN through NMOS
XDP1 s1p 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN2 s2p vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3 s1n 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN4 s2n vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input (residue) sampling switches open (gate low)
XSIP s1p 0 vin 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIN s1n 0 vin 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top-plate reset switches open (NMOS to VCMI)
XRTP inn 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTN inp 0 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top-plate wiring (estimate)
CTPP inn 0 5f
CTPN inp 0 5f

* ---- load: S3 sampling input (50 fF per side, 4 half units), per side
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
* S3's two comparators (thresholds -0.2, +0.2 V), in reset (CK = PSEB low while S3 samples)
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
BVC svc 0 V = v(ib2) + 0.5*(v(op) + v(on)) - v(vcm)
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

* starting guesses for the operating point (the servo loops above have gains of 1e4)
.nodeset v(op)=1.3 v(on)=0.5 v(np)=1.3 v(nn)=0.5 v(inp)=0.4 v(inn)=0.4 v(vc)=0.7

.save v(vodref) v(vcm) v(vdd) v(gop) v(gon) v(pre) v(vddo) v(op) v(on) v(np) v(nn) v(inp) v(inn) v(vc) vip#branch vin#branch vddo#branch

.control
set num_threads=1
op
* Forced nodes: the servos must reach their targets and the set levels must hold, else the figures stay
* unprinted and the rows fail
let bad = 0
if abs(v(op) - v(on) - v(vodref)) gt 0.01
  let bad = bad + 1
end
if abs(0.5*(v(op) + v(on)) - v(vcm)) gt 0.03
  let bad = bad + 1
end
if v(vc) lt 0.1 or v(vc) gt v(vdd) - 0.1
  let bad = bad + 1
end
if v(gop) lt v(op) + 0.8*v(vdd) or v(gon) lt v(on) + 0.8*v(vdd)
  let bad = bad + 1
end
if v(pre) gt 0.1
  let bad = bad + 1
end
echo "forced_op_bad = $&bad"
set opbad = "$&bad"
* run 1: DM voltage injection
alter vip acmag = 1
alter vin acmag = -1
ac dec 20 1e3 1e10
* run 2: DM current injection
alter vip acmag = 0
alter vin acmag = 0
alter iip acmag = 1
alter iin acmag = -1
ac dec 20 1e3 1e10
* run 3: CM forward gain, VC driven
alter iip acmag = 0
alter iin acmag = 0
alter rfvc resistance = 1e-3
alter vfvc acmag = 1
ac dec 20 1e3 1e10
* run 4: CM feedback factor, outputs driven
alter rfvc resistance = 1e12
alter vfvc acmag = 0
alter rfop resistance = 1e-3
alter rfon resistance = 1e-3
alter vfo acmag = 1
ac dec 20 1e3 1e10

setplot ac1
let vo1 = ac1.v(op) - ac1.v(on)
let vn1 = ac1.v(np) - ac1.v(nn)
let vi1 = ac1.v(inp) - ac1.v(inn)
let tv = -vo1/vn1
let iy = 0.5*(-ac2.vip#branch + ac2.vin#branch)
let ix = iy - 1
let ti = -ix/iy
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
let adm = vo1/vi1
let amag = mag(adm)
let adb = db(adm)
let bdm = mag(vi1/vn1)
let acm = -0.5*(ac3.v(op) + ac3.v(on))/ac3.v(vc)
let bcm = ac4.v(vc)/(0.5*(ac4.v(op) + ac4.v(on)))
let tcm = acm*bcm
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac a0 find adb at=1e3
meas ac a10 find amag at=1e7
meas ac b10 find bdm at=1e7
meas ac fcm when tcdb=0 fall=1
meas ac phcm find tcph at=fcm
meas ac t0 find tdb at=1e3
meas ac tc0 find tcdb at=1e3
* margins wrapped into (-180, 180] deg: cph unwraps from 1 kHz and a doublet below the crossover can leave
* it a whole turn off
let pm = 180 + phc
let pm = pm - 360*floor((pm + 180)/360)
let cmpm = 180 + phcm
let cmpm = cmpm - 360*floor((cmpm + 180)/360)
let gbw = a10*10
let ugf = fc/1e6
let ugfcm = fcm/1e6
let vopv = op1.v(op)
let vonv = op1.v(on)
let pwr = -1e3*op1.v(vddo)*op1.vddo#branch
if $opbad eq 0
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
echo "gain_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "loop_ugf_mhz = $&ugf"
echo "beta = $&b10"
echo "cm_ugf_mhz = $&ugfcm"
echo "loop_gain_db = $&t0"
echo "cm_loop_gain_db = $&tc0"
echo "vop_v = $&vopv"
echo "von_v = $&vonv"
echo "ota_power_mw = $&pwr"
end
.endc
.end
