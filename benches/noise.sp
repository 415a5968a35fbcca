noise: input-referred thermal noise of S1 to the flash at 85 C, from .noise and the top plates' kT/C (estimate)
* Method: doc/benches.md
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
VDD vdd 0 {vdd}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCMS vcms 0 dc 0.9 ac 1
IIB1 vdd ibias1 20u
RIB1 ibias1 0 10meg noisy=0
IIB2 vdd ibias2 20u
RIB2 ibias2 0 10meg noisy=0
XLAD vrefp vrefn vdd 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
* one bias for the amplifying OTAs (its noise is part of theirs), one for the sampling stages
XBIA vdd 0 ibias1 vdd iba1 iba2 iba3 iba4 vcmi bias
XBIS vdd 0 ibias2 vdd ibs1 ibs2 ibs3 ibs4 vcmis bias
* noiseless input, 50 ohm per side
RIP vcms vinp 50 noisy=0
RIN vcms vinn 50 noisy=0
* static phases
VHI hi 0 {vdd}
VLO lo 0 0

* ---- a: S1 tracking (P1)
Xa vdd 0 vinp vinn a_op a_on lo lo lo lo lo lo lo lo lo lo lo lo vrefp vrefn vcmis vcm ibs1 hi lo pse_a lo hi vdd
+ a_tpp a_tpn a_gsp a_gsn a_gfp a_gfn a_vc a_gop a_gon a_gcm a_pre mdac1
* top plates on VCMI (and through the probe's servo); PSE from its own source, opened for the probe
VPSEa pse_a 0 {vdd}
Bagsp sagsp 0 V = v(vinp) + 0.88*{vdd}
Lagsp sagsp a_gsp 1e12
Bagsn sagsn 0 V = v(vinn) + 0.88*{vdd}
Lagsn sagsn a_gsn 1e12
Bagcm sagcm 0 V = v(vcm) + 0.88*{vdd}
Lagcm sagcm a_gcm 1e12
Bavc savc 0 V = v(ibs1) + 0.5*(v(a_op) + v(a_on)) - v(vcm)
Lavc savc a_vc 1e12
Batpp satpp 0 V = v(vcmis)
Latpp satpp a_tpp 1e12
Batpn satpn 0 V = v(vcmis)
Latpn satpn a_tpn 1e12
RPREa a_pre 0 1meg
IPRaP 0 a_tpp dc 0 ac 0
IPRaN 0 a_tpn dc 0 ac 0

* ---- b: S1 amplify (P2), code 3, loaded by S2 tracking and S2's comparators
Xb vdd 0 vcms vcms s1p s1n hi hi hi lo lo lo hi hi hi hi hi hi vrefp vrefn vcmi vcm iba1 lo hi lo hi lo vdd
+ b_tpp b_tpn b_gsp b_gsn b_gfp b_gfn b_vc b_gop b_gon b_gcm b_pre mdac1
Bbtpp sbtpp 0 V = v(vcmi) + 20*(v(s1p) - v(s1n))
Lbtpp sbtpp b_tpp 1e12
Bbtpn sbtpn 0 V = v(vcmi) - 20*(v(s1p) - v(s1n))
Lbtpn sbtpn b_tpn 1e12
Bbvc sbvc 0 V = v(iba1) + 0.5*(v(s1p) + v(s1n)) - v(vcm)
Lbvc sbvc b_vc 1e12
Bbgfp sbgfp 0 V = v(s1p) + 0.88*{vdd}
Lbgfp sbgfp b_gfp 1e12
Bbgfn sbgfn 0 V = v(s1n) + 0.88*{vdd}
Lbgfn sbgfn b_gfn 1e12
Bbgop sbgop 0 V = v(s1p) + 0.88*{vdd}
Lbgop sbgop b_gop 1e12
Bbgon sbgon 0 V = v(s1n) + 0.88*{vdd}
Lbgon sbgon b_gon 1e12
RPREb b_pre 0 1meg
Xb2 vdd 0 s1p s1n b2_op b2_on lo lo lo lo vrefp vrefn vcmis vcm ibs2 hi lo pse_b2 lo hi vdd
+ b2_tpp b2_tpn b2_gsp b2_gsn b2_gfp b2_gfn b2_vc b2_gop b2_gon b2_gcm b2_pre mdac2
* top plates on VCMI (and through the probe's servo); PSE from its own source, opened for the probe
VPSEb2 pse_b2 0 {vdd}
Bb2gsp sb2gsp 0 V = v(s1p) + 0.88*{vdd}
Lb2gsp sb2gsp b2_gsp 1e12
Bb2gsn sb2gsn 0 V = v(s1n) + 0.88*{vdd}
Lb2gsn sb2gsn b2_gsn 1e12
Bb2gcm sb2gcm 0 V = v(vcm) + 0.88*{vdd}
Lb2gcm sb2gcm b2_gcm 1e12
Bb2vc sb2vc 0 V = v(ibs2) + 0.5*(v(b2_op) + v(b2_on)) - v(vcm)
Lb2vc sb2vc b2_vc 1e12
Bb2tpp sb2tpp 0 V = v(vcmis)
Lb2tpp sb2tpp b2_tpp 1e12
Bb2tpn sb2tpn 0 V = v(vcmis)
Lb2tpn sb2tpn b2_tpn 1e12
RPREb2 b2_pre 0 1meg
IPRb2P 0 b2_tpp dc 0 ac 0
IPRb2N 0 b2_tpn dc 0 ac 0
XKb0 vdd 0 s1p s1n tap6 tap10 lo qb0 qbb0 rb0 cmp
XKb1 vdd 0 s1p s1n tap10 tap6 lo qb1 qbb1 rb1 cmp
CWB1P s1p 0 20f
CWB1N s1n 0 20f

* ---- c: S2 amplify, code 1, loaded by S3 tracking and its comparators
Xc vdd 0 vcms vcms s2p s2n hi lo hi hi vrefp vrefn vcmi vcm iba2 lo hi lo hi lo vdd
+ c_tpp c_tpn c_gsp c_gsn c_gfp c_gfn c_vc c_gop c_gon c_gcm c_pre mdac2
Bctpp sctpp 0 V = v(vcmi) + 20*(v(s2p) - v(s2n))
Lctpp sctpp c_tpp 1e12
Bctpn sctpn 0 V = v(vcmi) - 20*(v(s2p) - v(s2n))
Lctpn sctpn c_tpn 1e12
Bcvc scvc 0 V = v(iba2) + 0.5*(v(s2p) + v(s2n)) - v(vcm)
Lcvc scvc c_vc 1e12
Bcgfp scgfp 0 V = v(s2p) + 0.88*{vdd}
Lcgfp scgfp c_gfp 1e12
Bcgfn scgfn 0 V = v(s2n) + 0.88*{vdd}
Lcgfn scgfn c_gfn 1e12
Bcgop scgop 0 V = v(s2p) + 0.88*{vdd}
Lcgop scgop c_gop 1e12
Bcgon scgon 0 V = v(s2n) + 0.88*{vdd}
Lcgon scgon c_gon 1e12
RPREc c_pre 0 1meg
Xc3 vdd 0 s2p s2n c3_op c3_on lo lo lo lo vrefp vrefn vcmis vcm ibs3 hi lo pse_c3 lo hi vdd
+ c3_tpp c3_tpn c3_gsp c3_gsn c3_gfp c3_gfn c3_vc c3_gop c3_gon c3_gcm c3_pre mdac3
* top plates on VCMI (and through the probe's servo); PSE from its own source, opened for the probe
VPSEc3 pse_c3 0 {vdd}
Bc3gsp sc3gsp 0 V = v(s2p) + 0.88*{vdd}
Lc3gsp sc3gsp c3_gsp 1e12
Bc3gsn sc3gsn 0 V = v(s2n) + 0.88*{vdd}
Lc3gsn sc3gsn c3_gsn 1e12
Bc3gcm sc3gcm 0 V = v(vcm) + 0.88*{vdd}
Lc3gcm sc3gcm c3_gcm 1e12
Bc3vc sc3vc 0 V = v(ibs3) + 0.5*(v(c3_op) + v(c3_on)) - v(vcm)
Lc3vc sc3vc c3_vc 1e12
Bc3tpp sc3tpp 0 V = v(vcmis)
Lc3tpp sc3tpp c3_tpp 1e12
Bc3tpn sc3tpn 0 V = v(vcmis)
Lc3tpn sc3tpn c3_tpn 1e12
RPREc3 c3_pre 0 1meg
IPRc3P 0 c3_tpp dc 0 ac 0
IPRc3N 0 c3_tpn dc 0 ac 0
XKc0 vdd 0 s2p s2n tap6 tap10 lo qc0 qbc0 rc0 cmp
XKc1 vdd 0 s2p s2n tap10 tap6 lo qc1 qbc1 rc1 cmp
CWcP s2p 0 15f
CWcN s2n 0 15f

* ---- d: S3 amplify, code 1, loaded by S4 tracking and its comparators
Xd vdd 0 vcms vcms s3p s3n hi lo hi hi vrefp vrefn vcmi vcm iba3 lo hi lo hi lo vdd
+ d_tpp d_tpn d_gsp d_gsn d_gfp d_gfn d_vc d_gop d_gon d_gcm d_pre mdac3
Bdtpp sdtpp 0 V = v(vcmi) + 20*(v(s3p) - v(s3n))
Ldtpp sdtpp d_tpp 1e12
Bdtpn sdtpn 0 V = v(vcmi) - 20*(v(s3p) - v(s3n))
Ldtpn sdtpn d_tpn 1e12
Bdvc sdvc 0 V = v(iba3) + 0.5*(v(s3p) + v(s3n)) - v(vcm)
Ldvc sdvc d_vc 1e12
Bdgfp sdgfp 0 V = v(s3p) + 0.88*{vdd}
Ldgfp sdgfp d_gfp 1e12
Bdgfn sdgfn 0 V = v(s3n) + 0.88*{vdd}
Ldgfn sdgfn d_gfn 1e12
Bdgop sdgop 0 V = v(s3p) + 0.88*{vdd}
Ldgop sdgop d_gop 1e12
Bdgon sdgon 0 V = v(s3n) + 0.88*{vdd}
Ldgon sdgon d_gon 1e12
RPREd d_pre 0 1meg
Xd4 vdd 0 s3p s3n d4_op d4_on lo lo lo lo vrefp vrefn vcmis vcm ibs4 hi lo pse_d4 lo hi vdd
+ d4_tpp d4_tpn d4_gsp d4_gsn d4_gfp d4_gfn d4_vc d4_gop d4_gon d4_gcm d4_pre mdac3
* top plates on VCMI (and through the probe's servo); PSE from its own source, opened for the probe
VPSEd4 pse_d4 0 {vdd}
Bd4gsp sd4gsp 0 V = v(s3p) + 0.88*{vdd}
Ld4gsp sd4gsp d4_gsp 1e12
Bd4gsn sd4gsn 0 V = v(s3n) + 0.88*{vdd}
Ld4gsn sd4gsn d4_gsn 1e12
Bd4gcm sd4gcm 0 V = v(vcm) + 0.88*{vdd}
Ld4gcm sd4gcm d4_gcm 1e12
Bd4vc sd4vc 0 V = v(ibs4) + 0.5*(v(d4_op) + v(d4_on)) - v(vcm)
Ld4vc sd4vc d4_vc 1e12
Bd4tpp sd4tpp 0 V = v(vcmis)
Ld4tpp sd4tpp d4_tpp 1e12
Bd4tpn sd4tpn 0 V = v(vcmis)
Ld4tpn sd4tpn d4_tpn 1e12
RPREd4 d4_pre 0 1meg
IPRd4P 0 d4_tpp dc 0 ac 0
IPRd4N 0 d4_tpn dc 0 ac 0
XKd0 vdd 0 s3p s3n tap6 tap10 lo qd0 qbd0 rd0 cmp
XKd1 vdd 0 s3p s3n tap10 tap6 lo qd1 qbd1 rd1 cmp
CWdP s3p 0 15f
CWdN s3n 0 15f

* ---- e: S4 amplify, code 1, loaded by the seven flash comparators
Xe vdd 0 vcms vcms s4p s4n hi lo hi hi vrefp vrefn vcmi vcm iba4 lo hi lo hi lo vdd
+ e_tpp e_tpn e_gsp e_gsn e_gfp e_gfn e_vc e_gop e_gon e_gcm e_pre mdac3
Betpp setpp 0 V = v(vcmi) + 20*(v(s4p) - v(s4n))
Letpp setpp e_tpp 1e12
Betpn setpn 0 V = v(vcmi) - 20*(v(s4p) - v(s4n))
Letpn setpn e_tpn 1e12
Bevc sevc 0 V = v(iba4) + 0.5*(v(s4p) + v(s4n)) - v(vcm)
Levc sevc e_vc 1e12
Begfp segfp 0 V = v(s4p) + 0.88*{vdd}
Legfp segfp e_gfp 1e12
Begfn segfn 0 V = v(s4n) + 0.88*{vdd}
Legfn segfn e_gfn 1e12
Begop segop 0 V = v(s4p) + 0.88*{vdd}
Legop segop e_gop 1e12
Begon segon 0 V = v(s4n) + 0.88*{vdd}
Legon segon e_gon 1e12
RPREe e_pre 0 1meg
XKf0 vdd 0 s4p s4n tap2 tap14 lo qf0 qbf0 rf0 cmp
XKf1 vdd 0 s4p s4n tap4 tap12 lo qf1 qbf1 rf1 cmp
XKf2 vdd 0 s4p s4n tap6 tap10 lo qf2 qbf2 rf2 cmp
XKf3 vdd 0 s4p s4n tap8 tap8 lo qf3 qbf3 rf3 cmp
XKf4 vdd 0 s4p s4n tap10 tap6 lo qf4 qbf4 rf4 cmp
XKf5 vdd 0 s4p s4n tap12 tap4 lo qf5 qbf5 rf5 cmp
XKf6 vdd 0 s4p s4n tap14 tap2 lo qf6 qbf6 rf6 cmp
CWE4P s4p 0 20f
CWE4N s4n 0 20f

* half-unit capacitance from the kit's MIM model at the corner, and the temperature
BCH1 ch1 0 V = {1e15*sw_cap_mim_ca*(4.85+sw_cap_mim_dw*1e6)*(4.85+sw_cap_mim_dw*1e6)}
BCH2 ch2 0 V = {1e15*sw_cap_mim_ca*(3.39+sw_cap_mim_dw*1e6)*(3.39+sw_cap_mim_dw*1e6)}
BCH3 ch3 0 V = {1e15*sw_cap_mim_ca*(2.35+sw_cap_mim_dw*1e6)*(2.35+sw_cap_mim_dw*1e6)}
BTK tk 0 V = temper + 273.15
.nodeset v(s1p)=0.9 v(s1n)=0.9 v(s2p)=0.9 v(s2n)=0.9 v(s3p)=0.9 v(s3n)=0.9 v(s4p)=0.9 v(s4n)=0.9

.control
set num_threads=1
op
* forced nodes: every servo at its target and every set level holding, else no figure is printed
let bad = 0
if abs(v(s1p) - v(s1n)) gt 0.01 or abs(0.5*(v(s1p) + v(s1n)) - v(vcm)) gt 0.03
  let bad = bad + 1
end
if abs(v(b_tpp) - v(vcmi)) gt 0.1 or abs(v(b_tpn) - v(vcmi)) gt 0.1
  let bad = bad + 1
end
if v(b_gfp) lt v(s1p) + 0.8*v(vdd) or v(b_gop) lt v(s1p) + 0.8*v(vdd)
  let bad = bad + 1
end
if abs(v(s2p) - v(s2n)) gt 0.01 or abs(0.5*(v(s2p) + v(s2n)) - v(vcm)) gt 0.03
  let bad = bad + 1
end
if abs(v(c_tpp) - v(vcmi)) gt 0.1 or abs(v(c_tpn) - v(vcmi)) gt 0.1
  let bad = bad + 1
end
if v(c_gfp) lt v(s2p) + 0.8*v(vdd) or v(c_gop) lt v(s2p) + 0.8*v(vdd)
  let bad = bad + 1
end
if abs(v(s3p) - v(s3n)) gt 0.01 or abs(0.5*(v(s3p) + v(s3n)) - v(vcm)) gt 0.03
  let bad = bad + 1
end
if abs(v(d_tpp) - v(vcmi)) gt 0.1 or abs(v(d_tpn) - v(vcmi)) gt 0.1
  let bad = bad + 1
end
if v(d_gfp) lt v(s3p) + 0.8*v(vdd) or v(d_gop) lt v(s3p) + 0.8*v(vdd)
  let bad = bad + 1
end
if abs(v(s4p) - v(s4n)) gt 0.01 or abs(0.5*(v(s4p) + v(s4n)) - v(vcm)) gt 0.03
  let bad = bad + 1
end
if abs(v(e_tpp) - v(vcmi)) gt 0.1 or abs(v(e_tpn) - v(vcmi)) gt 0.1
  let bad = bad + 1
end
if v(e_gfp) lt v(s4p) + 0.8*v(vdd) or v(e_gop) lt v(s4p) + 0.8*v(vdd)
  let bad = bad + 1
end
if abs(v(a_tpp) - v(vcmis)) gt 0.01 or v(a_gsp) lt 0.8*v(vdd) + 0.5
  let bad = bad + 1
end
if abs(v(b2_tpp) - v(vcmis)) gt 0.01 or v(b2_gsp) lt 0.8*v(vdd) + 0.5
  let bad = bad + 1
end
if abs(v(c3_tpp) - v(vcmis)) gt 0.01 or v(c3_gsp) lt 0.8*v(vdd) + 0.5
  let bad = bad + 1
end
if abs(v(d4_tpp) - v(vcmis)) gt 0.01 or v(d4_gsp) lt 0.8*v(vdd) + 0.5
  let bad = bad + 1
end
if v(a_vc) lt 0.1 or v(a_vc) gt v(vdd) - 0.1 or v(a_pre) gt 0.1
  let bad = bad + 1
end
if v(b_vc) lt 0.1 or v(b_vc) gt v(vdd) - 0.1 or v(b_pre) gt 0.1
  let bad = bad + 1
end
if v(b2_vc) lt 0.1 or v(b2_vc) gt v(vdd) - 0.1 or v(b2_pre) gt 0.1
  let bad = bad + 1
end
if v(c_vc) lt 0.1 or v(c_vc) gt v(vdd) - 0.1 or v(c_pre) gt 0.1
  let bad = bad + 1
end
if v(c3_vc) lt 0.1 or v(c3_vc) gt v(vdd) - 0.1 or v(c3_pre) gt 0.1
  let bad = bad + 1
end
if v(d_vc) lt 0.1 or v(d_vc) gt v(vdd) - 0.1 or v(d_pre) gt 0.1
  let bad = bad + 1
end
if v(d4_vc) lt 0.1 or v(d4_vc) gt v(vdd) - 0.1 or v(d4_pre) gt 0.1
  let bad = bad + 1
end
if v(e_vc) lt 0.1 or v(e_vc) gt v(vdd) - 0.1 or v(e_pre) gt 0.1
  let bad = bad + 1
end
echo "forced_op_bad = $&bad"
set opbad = "$&bad"
echo "op: s1 = $&v(s1p) $&v(s1n), s2 = $&v(s2p) $&v(s2n), s3 = $&v(s3p) $&v(s3n), s4 = $&v(s4p) $&v(s4n)"
let kt = 1.380649e-23*v(tk)
let ctot1 = 8*v(ch1)*1e-15
let ctot2 = 4*v(ch2)*1e-15
let ctot3 = 4*v(ch3)*1e-15
* results are carried between analyses as variables
set kt = "$&kt"
set ctot1 = "$&ctot1"
set ctot2 = "$&ctot2"
set ctot3 = "$&ctot3"

* amplify phases; 10 points a decade give vn_in_uv within 0.1 % of 20 at 0.6 of the time
noise v(s1p,s1n) vcms dec 10 1e3 1e10
set n_o1 = "$&onoise_total"
noise v(s2p,s2n) vcms dec 10 1e3 1e10
set n_o2 = "$&onoise_total"
noise v(s3p,s3n) vcms dec 10 1e3 1e10
set n_o3 = "$&onoise_total"
noise v(s4p,s4n) vcms dec 10 1e3 1e10
set n_o4 = "$&onoise_total"

* top-plate capacitance just after the top plates open: PSE low, differential 1 A probe at 100 MHz
alter vpsea dc = 0
alter iprap acmag = 1
alter ipran acmag = -1
alter vpseb2 dc = 0
alter iprb2p acmag = 1
alter iprb2n acmag = -1
alter vpsec3 dc = 0
alter iprc3p acmag = 1
alter iprc3n acmag = -1
alter vpsed4 dc = 0
alter iprd4p acmag = 1
alter iprd4n acmag = -1
op
ac lin 1 100e6 100e6
let y1 = 2/(v(a_tpp) - v(a_tpn))
let ctp1v = imag(y1)/(2*pi*frequency)
set ctp1 = "$&ctp1v"
let y2 = 2/(v(b2_tpp) - v(b2_tpn))
let ctp2v = imag(y2)/(2*pi*frequency)
set ctp2 = "$&ctp2v"
let y3 = 2/(v(c3_tpp) - v(c3_tpn))
let ctp3v = imag(y3)/(2*pi*frequency)
set ctp3 = "$&ctp3v"
let y4 = 2/(v(d4_tpp) - v(d4_tpn))
let ctp4v = imag(y4)/(2*pi*frequency)
set ctp4 = "$&ctp4v"

setplot const
let kt = $kt
let ctot1 = $ctot1
let ctot2 = $ctot2
let ctot3 = $ctot3
let n_o1 = $n_o1
let n_o2 = $n_o2
let n_o3 = $n_o3
let n_o4 = $n_o4
let ctp1 = $ctp1
let ctp2 = $ctp2
let ctp3 = $ctp3
let ctp4 = $ctp4
* sampling: kT*Ctp of charge frozen on each top plate, referred through the signal capacitance Ctot
let s1s = sqrt(2*kt*ctp1)/ctot1
let s2s = sqrt(2*kt*ctp2)/ctot2
let s3s = sqrt(2*kt*ctp3)/ctot3
let s4s = sqrt(2*kt*ctp4)/ctot3
* amplify: output noise over the stage gain
let s1a = n_o1/4
let s2a = n_o2/2
let s3a = n_o3/2
let s4a = n_o4/2
let vn_s1_samp_uv = 1e6*s1s
let vn_s1_amp_uv = 1e6*s1a
let vn_s2_uv = 1e6*sqrt(s2s^2 + s2a^2)/4
let vn_back_uv = 1e6*sqrt((s3s^2 + s3a^2)/64 + (s4s^2 + s4a^2)/256)
let vn_in_uv = sqrt(vn_s1_samp_uv^2 + vn_s1_amp_uv^2 + vn_s2_uv^2 + vn_back_uv^2)
let ctp1_ff = ctp1*1e15
let ctp2_ff = ctp2*1e15
let ctp3_ff = ctp3*1e15
let ctp4_ff = ctp4*1e15
let ctot1_ff = ctot1*1e15
let ctot2_ff = ctot2*1e15
let ctot3_ff = ctot3*1e15
echo "ctot1_ff = $&ctot1_ff"
echo "ctp1_ff = $&ctp1_ff"
echo "ctot2_ff = $&ctot2_ff"
echo "ctp2_ff = $&ctp2_ff"
echo "ctot3_ff = $&ctot3_ff"
echo "ctp3_ff = $&ctp3_ff"
echo "ctp4_ff = $&ctp4_ff"
let s2s_uv = s2s*1e6
let s2a_uv = s2a*1e6
let s3s_uv = s3s*1e6
let s3a_uv = s3a*1e6
let s4s_uv = s4s*1e6
let s4a_uv = s4a*1e6
if $opbad eq 0
echo "s2s_uv = $&s2s_uv"
echo "s2a_uv = $&s2a_uv"
echo "s3s_uv = $&s3s_uv"
echo "s3a_uv = $&s3a_uv"
echo "s4s_uv = $&s4s_uv"
echo "s4a_uv = $&s4a_uv"
echo "vn_s1_samp_uv = $&vn_s1_samp_uv"
echo "vn_s1_amp_uv = $&vn_s1_amp_uv"
echo "vn_s2_uv = $&vn_s2_uv"
echo "vn_back_uv = $&vn_back_uv"
echo "vn_in_uv = $&vn_in_uv"
end
.endc
.end
