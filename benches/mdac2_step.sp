mdac2_step: stage-2 residue error at the end of amplify, referred to the converter input, offset-corrected
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/ota2.sp
.include ../spice/ota3.sp
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.include ../spice/clkgen.sp
.include ../spice/bias.sp
.include ../spice/mdac2.sp
.include ../spice/mdac3.sp
.param vdd=1.8
VDD vdd 0 {vdd}

* clock: 1.8 V square, 0.5 ns edges, 50 ohm; PD low through 1 kohm
VCLK clks 0 PULSE(0 {vdd} 2e-09 0.5n 0.5n 24.5n 5e-08)
RCLK clks clk 50
VPD pds 0 0
RPD pds pd 1k

* bias current: 20 uA into IBIAS, ideal source with 10 Mohm and 2 pF
IIB vdd ibias 20u
RIB ibias 0 10meg
CIB ibias 0 2p

* references: 10 ohm source, 100 nF off chip (20 mohm, 0.5 nH), package 1 nH + 0.1 ohm per pin
VREFP vrps 0 1.3
RREFP vrps vrpb 10
CDECP vrpb decp1 100n
RDECP decp1 decp2 20m
LDECP decp2 0 0.5n
LPKP vrpb pkp 1n
RPKP pkp vrefp 0.1
VREFN vrns 0 0.5
RREFN vrns vrnb 10
CDECN vrnb decn1 100n
RDECN decn1 decn2 20m
LDECN decn2 0 0.5n
LPKN vrnb pkn 1n
RPKN pkn vrefn 0.1

* input: S1's residue stood in by differential steps about 0.9 V through 50 ohm per side, changing in
* mid-P1. Sampled values, in order: 0, -0.8, +0.8, -0.8, +0.8, +0.5, -0.1, +0.201 (1 mV above the +0.2 V
* threshold), -0.201, 0 V.
VIP sip 0 PWL(0 0.9 564n 0.9
+ 565n 0.5     614n 0.5
+ 615n 1.3     664n 1.3
+ 665n 0.5     714n 0.5
+ 715n 1.3     764n 1.3
+ 765n 1.15    814n 1.15
+ 815n 0.85    864n 0.85
+ 865n 1.0005  914n 1.0005
+ 915n 0.7995  964n 0.7995
+ 965n 0.9)
VIN sin 0 PWL(0 0.9 564n 0.9
+ 565n 1.3     614n 1.3
+ 615n 0.5     664n 0.5
+ 665n 1.3     714n 1.3
+ 715n 0.5     764n 0.5
+ 765n 0.65    814n 0.65
+ 815n 0.95    864n 0.95
+ 865n 0.7995  914n 0.7995
+ 915n 1.0005  964n 1.0005
+ 965n 0.9)
RIP sip vinp 50
RIN sin vinn 50

* ---- blocks, connected as S2 and S3 in the macro (spice/armet.sp) ----
XCLK vdd 0 clk pd pdb p1 p1b p1e p2 p2b p2e stb1 stb2 stb3 stb4 stbf clkgen
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
XLAD vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
XS2 vdd 0 vinp vinn s2p s2n t2_0 t2_1 r2_0 r2_1 vrefp vrefn vcmi vcm ib2 p2 p2b p2e p1 p1b pdb
+ s2_tpp s2_tpn s2_gsp s2_gsn s2_gfp s2_gfn s2_vc s2_gop s2_gon s2_gcm s2_pre mdac2
XC2_0 vdd 0 vinp vinn tap6 tap10 stb2 t2_0 t2b_0 r2_0 cmp
XC2_1 vdd 0 vinp vinn tap10 tap6 stb2 t2_1 t2b_1 r2_1 cmp

* S3: the real next stage as S2's load
XS3 vdd 0 s2p s2n s3p s3n t3_0 t3_1 r3_0 r3_1 vrefp vrefn vcmi vcm ib3 p1 p1b p1e p2 p2b pdb
+ s3_tpp s3_tpn s3_gsp s3_gsn s3_gfp s3_gfn s3_vc s3_gop s3_gon s3_gcm s3_pre mdac3
XC3_0 vdd 0 s2p s2n tap6 tap10 stb3 t3_0 t3b_0 r3_0 cmp
XC3_1 vdd 0 s2p s2n tap10 tap6 stb3 t3_1 t3b_1 r3_1 cmp

* unused bias outputs: the OTA IB pins of S1 and S4 (a PMOS diode from VDD), stood in by 50 kohm
RIB1 vdd ib1 50k
RIB4 vdd ib4 50k

* wire loads as in spice/armet.sp (estimates)
CWINP vinp 0 20f
CWINN vinn 0 20f
CWS2P s2p 0 15f
CWS2N s2n 0 15f
CWS3P s3p 0 15f
CWS3N s3n 0 15f
CWSTB2 stb2 0 10f
CWSTB3 stb3 0 10f
CWVCM vcm 0 80f
CWVCMI vcmi 0 80f
CWT6 tap6 0 40f
CWT10 tap10 0 40f

* decision outputs load the logic's input flop (about 3 fF)
CT2_0 t2_0 0 3f
CT2_1 t2_1 0 3f
CT3_0 t3_0 0 3f
CT3_1 t3_1 0 3f

* copy of S3's top-plate reset switch (W = 0.5): source at VCMI (buffered), 10 mV across, gate ramped
* slowly from VDD to 0 between 200 and 500 ns, for the gate voltage at which it is off
ERS  rsrc 0 vcmi 0 1
ERD  rdrs 0 vcmi 0 1
VRDO rdrn rdrs 10m
VRG  rgate 0 pwl(0 {vdd} 200n {vdd} 500n 0)
VR3  rdrn rd3 0
XMR3 rd3 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.options klu
.save v(vdd) v(vinp) v(vinn) v(s2p) v(s2n) v(p1e) v(p1) v(p2e) v(rgate) i(vr3) v(t2_0) v(t2_1)
.control
set num_threads=1
tran 0.25n 1030n 0 0.25n
let vod = v(s2p) - v(s2n)
let vid = v(vinp) - v(vinn)
let vv = v(vdd)
let v90 = 0.9 * vv[0]

* S3's top plate is off once its switch carries 1/100 of its on current
let ion = -1
let voff = -1
meas tran ion find i(vr3) at=199n
let ioff = ion / 100
meas tran voff find v(rgate) when i(vr3)=$&ioff fall=1
echo "info: S3's top-plate switch is off below $&voff V on P1E"

* sample n: S2 samples at P2E's fall 12 + n (P2E also falls at CLK's first rise), S3 takes S2's residue
* when its switch opens on P1E's fall 12 + n. The kick is S2's largest move from then until P1 starts to
* fall (0.9 VDD), while only S3's comparators switch.
let nsmp = 10
let vin = vector(10)
let res = vector(10)
let dsum = vector(10)
let kick = vector(10)
let ok = 1
let n = 0
while n < nsmp
  let ks = 12 + n
  let tse = -1
  let tak = -1
  let toff = -1
  meas tran tse when v(p2e)=0.9 fall=$&ks
  meas tran tak when v(p1e)=0.9 fall=$&ks
  let tsv = tse - 0.5e-9
  let tfrom = tak - 2e-9
  meas tran toff when v(p1e)=$&voff fall=1 td=$&tfrom
  if tse < 0 or tak < 0 or toff < 0
    let ok = 0
  end
  meas tran vi find vid at=$&tsv
  meas tran ro find vod at=$&toff
  let tkick = -1
  meas tran tkick when v(p1)=$&v90 fall=1 td=$&toff
  if tkick < 0
    let ok = 0
  end
  meas tran kmax max vod from=$&toff to=$&tkick
  meas tran kmin min vod from=$&toff to=$&tkick
  let d = 0
  foreach node t2_0 t2_1
    meas tran dk find v($node) at=$&toff
    let d = d + 2 * (dk gt 0.9) - 1
  end
  let vin[n] = vi
  let res[n] = ro
  let dsum[n] = d
  let kick[n] = kmax - ro
  if ro - kmin > kick[n]
    let kick[n] = ro - kmin
  end
  let n = n + 1
end

* residue error against the ideal stage with the comparators' own decisions, less the zero-input offset,
* referred to the converter input through the gain of S1 and S2 (8)
let ideal = 2 * vin - 0.4 * dsum
let offs = res[0] - ideal[0]
let err = (res - ideal - offs) / 8 / 6.25e-3
let n = 1
while n < nsmp
  let vn = vin[n]
  let dn = dsum[n]
  let rn = res[n]
  let idn = ideal[n]
  let en = err[n]
  echo "sample $&n: vin = $&vn D = $&dn residue = $&rn ideal = $&idn err_lsb = $&en"
  let n = n + 1
end
let errs = err[1,9]
let residue_err_lsb = vecmax(abs(errs))
let offset_mv = offs / 8 * 1000
let kick_mv = vecmax(kick) * 1000
if ok > 0
  echo "residue_err_lsb = $&residue_err_lsb"
  echo "offset_mv = $&offset_mv"
  echo "kick_mv = $&kick_mv"
else
  echo "error: a clock edge was not found"
end
.endc
.end
