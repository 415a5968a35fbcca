noise: input-referred thermal noise of S1 to the flash, each phase, from .noise and kT/C (estimate)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/ota1.sp
.include ../spice/ota2.sp
.include ../spice/ota3.sp
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.include ../spice/bias.sp
.include ../spice/mdac1.sp
.include ../spice/mdac2.sp
.include ../spice/mdac3.sp
.param vdd=1.8
.temp 85
* ngspice has no periodic noise analysis: each phase is a static circuit (switches held open or closed by
* static phase levels) and its noise comes from .noise (default sparse solver; KLU breaks .noise).
* Parts, all referred to the converter's differential input:
*  samp (kT/C): when a stage's top plates open, the charge noise frozen on each top plate is kT*Ctp
*    (Ctp = everything on that node: the half units, wire, OTA input, switch junctions); referred to the
*    stage input through the sampled capacitance Ctot: vn^2 = 2*kT*Ctp/Ctot^2 (two sides).
*    First cut: Ctp is taken as Ctot (the parasitic share, about 15-25 %, is not yet in), so
*    vn^2 = 2kT/Ctot, Ctot from the kit's MIM parameters at the corner (sw_cap_mim_ca, sw_cap_mim_dw), T from
*    the simulator's temperature. Cross-check from .noise: vn_s1_tp_uv = the integrated differential noise of
*    S1's tracking top plates (kT/Ctp if the network were passive; it also carries the open-loop OTA and the
*    MOS channel noise above 4kT/R).
*  amp (.noise): the stage in its amplify phase, the OTA in its feedback network loaded by the next stage
*    sampling: output noise of VOUTP-VOUTN integrated 1 kHz..10 GHz, divided by the stage gain.
*  Later stages are divided by the gains in front: S2 by 4, S3 by 8, S4 by 16. The flash comparators'
*  noise is not in .noise (dynamic circuits) and is left to the comparator's own figure (/32 here).
* Printed: vn_s1_samp_uv (kT/C), vn_s1_amp_uv (.noise), vn_s2_uv (kT/C + .noise), vn_back_uv (S3, S4:
* kT/C + .noise), vn_in_uv (root-sum-square); the poly resistors' share (OTA nulling resistors) is
* printed as vn_poly_s1_uv to show that res_high_po makes noise.
* DC: floating nodes (top plates in amplify, the CMFB sense node VC, bootstrapped gates) get their operating
* point from noiseless bench B-sources through 1e12 H inductors: open above 1 kHz, where the analysis
* starts, and silent. Top plates in amplify: servo to zero differential output; VC: VBP + (output CM -
* VCM), the SC CMFB steady state; bootstrapped gates: source + 0.88*VDD (bootsw's boosted level).
* Bench sources (input 50 ohm, references) are noiseless: the figure is the converter's own noise.
VDD vdd 0 {vdd}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCMS vcms 0 dc 0.9 ac 1
IIB1 vdd ibias1 20u
RIB1 ibias1 0 10meg noisy=0
IIB2 vdd ibias2 20u
RIB2 ibias2 0 10meg noisy=0
XLAD vrefp vrefn vdd 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
* bias for the amplifying OTAs (its noise is part of theirs) and a second one for the sampling stages
XBIA vdd 0 ibias1 vdd iba1 iba2 iba3 iba4 vcmi bias
XBIS vdd 0 ibias2 vdd ibs1 ibs2 ibs3 ibs4 vcmis bias
* input: 0.9 V through 50 ohm per side (noiseless)
RIP vcms vinp 50 noisy=0
RIN vcms vinn 50 noisy=0
* static phase levels
VHI hi 0 {vdd}
VLO lo 0 0
* ---- A: S1 tracking (P1): top plates on VCMI, bottom plates on the input ----
Xa vdd 0 vinp vinn oap oan lo lo lo lo lo lo lo lo lo lo lo lo vrefp vrefn vcmis vcm ibs1 hi lo hi lo lo hi vdd mdac1
BGxagsp sxagsp 0 V = v(vinp) + 0.88*{vdd}
LGxagsp sxagsp xa.gsp 1e12
BGxagsn sxagsn 0 V = v(vinn) + 0.88*{vdd}
LGxagsn sxagsn xa.gsn 1e12
BGxa_xotagcm sxa_xotagcm 0 V = v(vcm) + 0.88*{vdd}
LGxa_xotagcm sxa_xotagcm xa.xota.gcm 1e12
BVCxa svcxa 0 V = v(ibs1) + 0.5*(v(oap) + v(oan)) - v(vcm)
LVCxa svcxa xa.xota.vc 1e12
* ---- B: S1 amplify (P2), code 3 (T0..T2 = 1), loaded by S2 tracking and S2's comparators ----
Xb vdd 0 vcms vcms s1p s1n hi hi hi lo lo lo hi hi hi hi hi hi vrefp vrefn vcmi vcm iba1 lo hi lo hi hi lo vdd mdac1
BTPxbN stnxb 0 V = v(vcmi) - 20*(v(s1p) - v(s1n))
BTPxbP stpxb 0 V = v(vcmi) + 20*(v(s1p) - v(s1n))
LTPxbN stnxb xb.tpn 1e12
LTPxbP stpxb xb.tpp 1e12
BVCxb svcxb 0 V = v(iba1) + 0.5*(v(s1p) + v(s1n)) - v(vcm)
LVCxb svcxb xb.xota.vc 1e12
BGxbgfp sxbgfp 0 V = v(s1p) + 0.88*{vdd}
LGxbgfp sxbgfp xb.gfp 1e12
BGxbgfn sxbgfn 0 V = v(s1n) + 0.88*{vdd}
LGxbgfn sxbgfn xb.gfn 1e12
BGxb_xotagop sxb_xotagop 0 V = v(s1p) + 0.88*{vdd}
LGxb_xotagop sxb_xotagop xb.xota.gop 1e12
BGxb_xotagon sxb_xotagon 0 V = v(s1n) + 0.88*{vdd}
LGxb_xotagon sxb_xotagon xb.xota.gon 1e12
Xb2 vdd 0 s1p s1n ob2p ob2n lo lo lo lo vrefp vrefn vcmis vcm ibs2 hi lo hi lo lo hi vdd mdac2
BGxb2gsp sxb2gsp 0 V = v(s1p) + 0.88*{vdd}
LGxb2gsp sxb2gsp xb2.gsp 1e12
BGxb2gsn sxb2gsn 0 V = v(s1n) + 0.88*{vdd}
LGxb2gsn sxb2gsn xb2.gsn 1e12
BGxb2_xotagcm sxb2_xotagcm 0 V = v(vcm) + 0.88*{vdd}
LGxb2_xotagcm sxb2_xotagcm xb2.xota.gcm 1e12
BVCxb2 svcxb2 0 V = v(ibs2) + 0.5*(v(ob2p) + v(ob2n)) - v(vcm)
LVCxb2 svcxb2 xb2.xota.vc 1e12
XKb0 vdd 0 s1p s1n tap6 tap10 lo qb0 qbb0 rb0 cmp
XKb1 vdd 0 s1p s1n tap10 tap6 lo qb1 qbb1 rb1 cmp
CWB1P s1p 0 20f
CWB1N s1n 0 20f
* ---- C: S2 amplify, code 1, loaded by S3 tracking and its comparators ----
Xc vdd 0 vcms vcms s2p s2n hi lo hi hi vrefp vrefn vcmi vcm iba2 lo hi lo hi hi lo vdd mdac2
BTPxcN stnxc 0 V = v(vcmi) - 20*(v(s2p) - v(s2n))
BTPxcP stpxc 0 V = v(vcmi) + 20*(v(s2p) - v(s2n))
LTPxcN stnxc xc.tpn 1e12
LTPxcP stpxc xc.tpp 1e12
BVCxc svcxc 0 V = v(iba2) + 0.5*(v(s2p) + v(s2n)) - v(vcm)
LVCxc svcxc xc.xota.vc 1e12
BGxcgfp sxcgfp 0 V = v(s2p) + 0.88*{vdd}
LGxcgfp sxcgfp xc.gfp 1e12
BGxcgfn sxcgfn 0 V = v(s2n) + 0.88*{vdd}
LGxcgfn sxcgfn xc.gfn 1e12
BGxc_xotagop sxc_xotagop 0 V = v(s2p) + 0.88*{vdd}
LGxc_xotagop sxc_xotagop xc.xota.gop 1e12
BGxc_xotagon sxc_xotagon 0 V = v(s2n) + 0.88*{vdd}
LGxc_xotagon sxc_xotagon xc.xota.gon 1e12
Xc3 vdd 0 s2p s2n oc3p oc3n lo lo lo lo vrefp vrefn vcmis vcm ibs3 hi lo hi lo lo hi vdd mdac3
BGxc3gsp sxc3gsp 0 V = v(s2p) + 0.88*{vdd}
LGxc3gsp sxc3gsp xc3.gsp 1e12
BGxc3gsn sxc3gsn 0 V = v(s2n) + 0.88*{vdd}
LGxc3gsn sxc3gsn xc3.gsn 1e12
BGxc3_xotagcm sxc3_xotagcm 0 V = v(vcm) + 0.88*{vdd}
LGxc3_xotagcm sxc3_xotagcm xc3.xota.gcm 1e12
BVCxc3 svcxc3 0 V = v(ibs3) + 0.5*(v(oc3p) + v(oc3n)) - v(vcm)
LVCxc3 svcxc3 xc3.xota.vc 1e12
XKc0 vdd 0 s2p s2n tap6 tap10 lo qc0 qbc0 rc0 cmp
XKc1 vdd 0 s2p s2n tap10 tap6 lo qc1 qbc1 rc1 cmp
CWC2P s2p 0 15f
CWC2N s2n 0 15f
* ---- D: S3 amplify, code 1, loaded by S4 tracking and its comparators ----
Xd vdd 0 vcms vcms s3p s3n hi lo hi hi vrefp vrefn vcmi vcm iba3 lo hi lo hi hi lo vdd mdac3
BTPxdN stnxd 0 V = v(vcmi) - 20*(v(s3p) - v(s3n))
BTPxdP stpxd 0 V = v(vcmi) + 20*(v(s3p) - v(s3n))
LTPxdN stnxd xd.tpn 1e12
LTPxdP stpxd xd.tpp 1e12
BVCxd svcxd 0 V = v(iba3) + 0.5*(v(s3p) + v(s3n)) - v(vcm)
LVCxd svcxd xd.xota.vc 1e12
BGxdgfp sxdgfp 0 V = v(s3p) + 0.88*{vdd}
LGxdgfp sxdgfp xd.gfp 1e12
BGxdgfn sxdgfn 0 V = v(s3n) + 0.88*{vdd}
LGxdgfn sxdgfn xd.gfn 1e12
BGxd_xotagop sxd_xotagop 0 V = v(s3p) + 0.88*{vdd}
LGxd_xotagop sxd_xotagop xd.xota.gop 1e12
BGxd_xotagon sxd_xotagon 0 V = v(s3n) + 0.88*{vdd}
LGxd_xotagon sxd_xotagon xd.xota.gon 1e12
Xd4 vdd 0 s3p s3n od4p od4n lo lo lo lo vrefp vrefn vcmis vcm ibs4 hi lo hi lo lo hi vdd mdac3
BGxd4gsp sxd4gsp 0 V = v(s3p) + 0.88*{vdd}
LGxd4gsp sxd4gsp xd4.gsp 1e12
BGxd4gsn sxd4gsn 0 V = v(s3n) + 0.88*{vdd}
LGxd4gsn sxd4gsn xd4.gsn 1e12
BGxd4_xotagcm sxd4_xotagcm 0 V = v(vcm) + 0.88*{vdd}
LGxd4_xotagcm sxd4_xotagcm xd4.xota.gcm 1e12
BVCxd4 svcxd4 0 V = v(ibs4) + 0.5*(v(od4p) + v(od4n)) - v(vcm)
LVCxd4 svcxd4 xd4.xota.vc 1e12
XKd0 vdd 0 s3p s3n tap6 tap10 lo qd0 qbd0 rd0 cmp
XKd1 vdd 0 s3p s3n tap10 tap6 lo qd1 qbd1 rd1 cmp
CWD3P s3p 0 15f
CWD3N s3n 0 15f
* ---- E: S4 amplify, code 1, loaded by the seven flash comparators ----
Xe vdd 0 vcms vcms s4p s4n hi lo hi hi vrefp vrefn vcmi vcm iba4 lo hi lo hi hi lo vdd mdac3
BTPxeN stnxe 0 V = v(vcmi) - 20*(v(s4p) - v(s4n))
BTPxeP stpxe 0 V = v(vcmi) + 20*(v(s4p) - v(s4n))
LTPxeN stnxe xe.tpn 1e12
LTPxeP stpxe xe.tpp 1e12
BVCxe svcxe 0 V = v(iba4) + 0.5*(v(s4p) + v(s4n)) - v(vcm)
LVCxe svcxe xe.xota.vc 1e12
BGxegfp sxegfp 0 V = v(s4p) + 0.88*{vdd}
LGxegfp sxegfp xe.gfp 1e12
BGxegfn sxegfn 0 V = v(s4n) + 0.88*{vdd}
LGxegfn sxegfn xe.gfn 1e12
BGxe_xotagop sxe_xotagop 0 V = v(s4p) + 0.88*{vdd}
LGxe_xotagop sxe_xotagop xe.xota.gop 1e12
BGxe_xotagon sxe_xotagon 0 V = v(s4n) + 0.88*{vdd}
LGxe_xotagon sxe_xotagon xe.xota.gon 1e12
XKf0 vdd 0 s4p s4n tap2 tap14 lo qf0 qbf0 rf0 cmp
XKf1 vdd 0 s4p s4n tap4 tap12 lo qf1 qbf1 rf1 cmp
XKf2 vdd 0 s4p s4n tap6 tap10 lo qf2 qbf2 rf2 cmp
XKf3 vdd 0 s4p s4n tap8 tap8 lo qf3 qbf3 rf3 cmp
XKf4 vdd 0 s4p s4n tap10 tap6 lo qf4 qbf4 rf4 cmp
XKf5 vdd 0 s4p s4n tap12 tap4 lo qf5 qbf5 rf5 cmp
XKf6 vdd 0 s4p s4n tap14 tap2 lo qf6 qbf6 rf6 cmp
CWE4P s4p 0 20f
CWE4N s4n 0 20f
* capacitance per half unit from the kit's MIM model at the corner, and the temperature
BCH1 ch1 0 V = {1e15*sw_cap_mim_ca*(4.85+sw_cap_mim_dw*1e6)*(4.85+sw_cap_mim_dw*1e6)}
BCH2 ch2 0 V = {1e15*sw_cap_mim_ca*(3.39+sw_cap_mim_dw*1e6)*(3.39+sw_cap_mim_dw*1e6)}
BCH3 ch3 0 V = {1e15*sw_cap_mim_ca*(2.35+sw_cap_mim_dw*1e6)*(2.35+sw_cap_mim_dw*1e6)}
BTK tk 0 V = temper + 273.15
.nodeset v(s1p)=0.9 v(s1n)=0.9 v(s2p)=0.9 v(s2n)=0.9 v(s3p)=0.9 v(s3n)=0.9 v(s4p)=0.9 v(s4n)=0.9
* each OTA's wake-refresh control PRE is a dynamic node (held by a CK1-clocked inverter); with static
* phases it is set low at DC, as in the loops' benches, so the refresh-boost capacitors stay out
RPRExa xa.xota.pre 0 1meg
RPRExb xb.xota.pre 0 1meg
RPRExb2 xb2.xota.pre 0 1meg
RPRExc xc.xota.pre 0 1meg
RPRExc3 xc3.xota.pre 0 1meg
RPRExd xd.xota.pre 0 1meg
RPRExd4 xd4.xota.pre 0 1meg
RPRExe xe.xota.pre 0 1meg
.control
set num_threads=1
op
let kt = 1.380649e-23*v(tk)
let ctot1 = 8*v(ch1)*1e-15
let ctot2 = 4*v(ch2)*1e-15
let ctot3 = 4*v(ch3)*1e-15
* results are carried between analyses as variables
set kt = "$&kt"
set ctot1 = "$&ctot1"
set ctot2 = "$&ctot2"
set ctot3 = "$&ctot3"
echo "op: s1 = $&v(s1p) $&v(s1n), s2 = $&v(s2p) $&v(s2n), s3 = $&v(s3p) $&v(s3n), s4 = $&v(s4p) $&v(s4n)"
echo "op: tp1 = $&v(xb.tpp) $&v(xb.tpn), vc1 = $&v(xb.xota.vc), gfp1 = $&v(xb.gfp), T = $&v(tk), ch1 = $&v(ch1) fF"
noise v(xa.tpp,xa.tpn) vcms dec 20 1e3 1e10
set n_tp1 = "$&onoise_total"
noise v(s1p,s1n) vcms dec 20 1e3 1e10 1
set n_o1 = "$&onoise_total"
let n_poly = sqrt(onoise_total_r.xb.xota.xrza.rbody^2 + onoise_total_r.xb.xota.xrzb.rbody^2 + onoise_total_r.xb.xota.xrza.rhead^2 + onoise_total_r.xb.xota.xrzb.rhead^2)
set n_poly = "$&n_poly"
noise v(xb2.tpp,xb2.tpn) vcms dec 20 1e3 1e10
set n_tp2 = "$&onoise_total"
noise v(s2p,s2n) vcms dec 20 1e3 1e10
set n_o2 = "$&onoise_total"
noise v(xc3.tpp,xc3.tpn) vcms dec 20 1e3 1e10
set n_tp3 = "$&onoise_total"
noise v(s3p,s3n) vcms dec 20 1e3 1e10
set n_o3 = "$&onoise_total"
noise v(xd4.tpp,xd4.tpn) vcms dec 20 1e3 1e10
set n_tp4 = "$&onoise_total"
noise v(s4p,s4n) vcms dec 20 1e3 1e10
set n_o4 = "$&onoise_total"
setplot const
let kt = $kt
let ctot1 = $ctot1
let ctot2 = $ctot2
let ctot3 = $ctot3
let n_poly = $n_poly
let n_tp1 = $n_tp1
let n_o1 = $n_o1
let n_tp2 = $n_tp2
let n_o2 = $n_o2
let n_tp3 = $n_tp3
let n_o3 = $n_o3
let n_tp4 = $n_tp4
let n_o4 = $n_o4
* kT/C parts, input-referred at the stage's input (first cut Ctp = Ctot): vn^2 = 2kT/Ctot
let ctp1 = ctot1
let ctp2 = ctot2
let ctp3 = ctot3
let ctp4 = ctot3
let s1s = sqrt(2*kt*ctp1)/ctot1
let s2s = sqrt(2*kt*ctp2)/ctot2
let s3s = sqrt(2*kt*ctp3)/ctot3
let s4s = sqrt(2*kt*ctp4)/ctot3
* .noise parts: output noise over the stage gain
let s1a = n_o1/4
let s2a = n_o2/2
let s3a = n_o3/2
let s4a = n_o4/2
let vn_s1_samp_uv = 1e6*s1s
let vn_s1_amp_uv = 1e6*s1a
let vn_s2_uv = 1e6*sqrt(s2s^2 + s2a^2)/4
let vn_back_uv = 1e6*sqrt((s3s^2 + s3a^2)/64 + (s4s^2 + s4a^2)/256)
let vn_in_uv = sqrt(vn_s1_samp_uv^2 + vn_s1_amp_uv^2 + vn_s2_uv^2 + vn_back_uv^2)
let vn_poly_s1_uv = 1e6*n_poly/4
let vn_s1_tp_uv = 1e6*n_tp1*ctp1/ctot1
let ctot1_ff = ctot1*1e15
echo "ctot1_ff = $&ctot1_ff"
let s2s_uv = s2s*1e6
echo "s2s_uv = $&s2s_uv"
let s2a_uv = s2a*1e6
echo "s2a_uv = $&s2a_uv"
let s3s_uv = s3s*1e6
echo "s3s_uv = $&s3s_uv"
let s3a_uv = s3a*1e6
echo "s3a_uv = $&s3a_uv"
let s4s_uv = s4s*1e6
echo "s4s_uv = $&s4s_uv"
let s4a_uv = s4a*1e6
echo "s4a_uv = $&s4a_uv"
echo "vn_s1_tp_uv = $&vn_s1_tp_uv"
echo "vn_s1_samp_uv = $&vn_s1_samp_uv"
echo "vn_s1_amp_uv = $&vn_s1_amp_uv"
echo "vn_s2_uv = $&vn_s2_uv"
echo "vn_back_uv = $&vn_back_uv"
echo "vn_poly_s1_uv = $&vn_poly_s1_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
