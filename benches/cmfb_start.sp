cmfb_start: ota1 wake from the power-down steady state: SC CMFB with its wake refresh boost (design-review R2, R7)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/bias.sp
.include ../spice/ladder.sp
.include ../spice/ota1.sp
.param vdd=1.8
.param trel=100n
* trel is repeated as a vector in .control; tstop 1.3 us is on the tran line and in tfin

VDD vdd 0 {vdd}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
IIB vdd ibias 20u
RIB ibias 0 10meg
CIB ibias 0 2p
VPDB pdbs 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
RPDB pdbs pdb 1k
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XLAD vrefp vrefn pdb 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm ladder

* clocks from the release: CK1 high trel+1.5 .. trel+24.5 ns, CK2 high trel+26.5 .. trel+49.5 ns, period 50 ns
VC1 c1s 0 pulse(0 {vdd} {trel+1n} 0.5n 0.5n 23n 50n)
VC2 c2s 0 pulse(0 {vdd} {trel+26n} 0.5n 0.5n 23n 50n)
RC1 c1s ck1 50
RC2 c2s ck2 50

XOTA vdd 0 inp inn op on vcm ib1 ck1 ck2 pdb vc gop gon gcm pre ota1

* S1 network
XCFP inn op sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCFN inp on sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCSP inn sp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCSN inp sn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XDPP sp 0 vrefp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XDNN sn vdd vrefn 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
CSPP sp 0 24f
CSNP sn 0 24f
* top-plate reset to VCMI in CK1
XRTP inn ck1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTN inp ck1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CTPP inn 0 10f
CTPN inp 0 10f
* load: S2 sampling caps (100 fF MIM to VCMI), comparators and wire (estimates)
XC2P vcmi op sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2N vcmi on sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
CLP op 0 60f
CLN on 0 60f

.save v(op) v(on) v(vcm) v(pre) v(vc) v(ib1) v(vcmi)

.control
set num_threads=1
tran 0.1n 1.3u uic
let cm = 0.5*(v(op) + v(on))
let trel = 100e-9
let tfin = trel + 49e-9 + 50e-9*floor((1.3e-6 - trel - 49e-9)/50e-9)
meas tran cmfin find cm at=$&tfin
meas tran vcmfin find v(vcm) at=$&tfin
meas tran tpre when v(pre)=0.9 fall=last
let tset = tfin
let k = floor((tfin - trel - 49e-9)/50e-9)
let going = 1
while k >= 0
  let tk = trel + 49e-9 + 50e-9*k
  meas tran cmk find cm at=$&tk
  if going > 0
    if abs(cmk - cmfin) <= 0.01
      let tset = tk
    else
      let going = 0
    end
  end
  let k = k - 1
end
let tsn = (tset - trel)*1e9 + 0*cmfin + 0*cmk
let cme = (cmfin - vcmfin)*1e3
let tpn = (tpre - trel)*1e9
echo "cm_settle_ns = $&tsn"
echo "cm_err_mv = $&cme"
echo "preset_ns = $&tpn"
echo "vcm_v = $&vcmfin"
.endc
.end
