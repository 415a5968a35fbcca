bias_start: bias start-up: supply ramp with PD asserted, then PD release; IB currents, IBIAS compliance, VCMI
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.param vdd=1.8

* supplies: the bias cell on its own source (current measured), the loads on another
VDDB vddb 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vdd})
IIB 0 ibias pwl(0 0 1u 20u)
RIB ibias 0 10meg
CIB ibias 0 2p
VPDB pdbs 0 pwl(0 0 1.5u 0 1.501u {vdd})
RPDB pdbs pdb 1k
XBIAS vddb 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
* OTA-like loads with 0 V probes (current flows from the load into the IB pin)
VP1 l1 ib1 0
VP2 l2 ib2 0
VP3 l3 ib3 0
VP4 l4 ib4 0
XL1 l1 l1 vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL2 l2 l2 vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL3 l3 l3 vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XL4 l4 l4 vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

.save v(ibias) v(vcmi) v(ib1) vp1#branch vp2#branch vp3#branch vp4#branch vddb#branch

.control
set num_threads=1
* Gear: trapezoidal ringing alternates the probe currents step by step and fools the last band crossing
option method=gear
tran 1n 3u 0 1n
meas tran i1f find vp1#branch at=2.9u
meas tran i2f find vp2#branch at=2.9u
meas tran i3f find vp3#branch at=2.9u
meas tran i4f find vp4#branch at=2.9u
let e1 = abs(vp1#branch/i1f - 1)
let e2 = abs(vp2#branch/i2f - 1)
let e3 = abs(vp3#branch/i3f - 1)
let e4 = abs(vp4#branch/i4f - 1)
let emax = e1
let emax = 0.5*(emax + e2 + abs(emax - e2))
let emax = 0.5*(emax + e3 + abs(emax - e3))
let emax = 0.5*(emax + e4 + abs(emax - e4))
meas tran tset when emax=0.02 cross=last from=1.5u to=2.9u
meas tran vib find v(ibias) at=2.9u
meas tran vcm find v(vcmi) at=2.9u
meas tran idd find vddb#branch at=2.9u
meas tran ipd find vddb#branch at=1.4u
let tstart = (tset - 1.5e-6)*1e9
let ibv = vib
let vcmiv = vcm
let iddu = -idd*1e6
let ipdn = -ipd*1e9
let ib1u = i1f*1e6
echo "t_start_ns = $&tstart"
echo "ibias_v = $&ibv"
echo "vcmi_v = $&vcmiv"
echo "ib1_ua = $&ib1u"
echo "ivdd_ua = $&iddu"
echo "i_pd_na = $&ipdn"
.endc
.end
