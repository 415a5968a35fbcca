mdac3_step: stage-3 residue error at the end of amplify, referred to the converter input, offset-corrected
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/ota3.sp
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.include ../spice/clkgen.sp
.include ../spice/bias.sp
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

* input: S2's residue stood in by differential steps about 0.9 V through 50 ohm per side, changing in
* mid-P2. Sampled values, in order: 0, -0.8, +0.8, -0.8, +0.8, +0.5, -0.1, +0.201 (1 mV above the +0.2 V
* threshold), -0.201, 0 V.
VIP sip 0 PWL(0 0.9 539n 0.9
+ 540n 0.5     589n 0.5
+ 590n 1.3     639n 1.3
+ 640n 0.5     689n 0.5
+ 690n 1.3     739n 1.3
+ 740n 1.15    789n 1.15
+ 790n 0.85    839n 0.85
+ 840n 1.0005  889n 1.0005
+ 890n 0.7995  939n 0.7995
+ 940n 0.9)
VIN sin 0 PWL(0 0.9 539n 0.9
+ 540n 1.3     589n 1.3
+ 590n 0.5     639n 0.5
+ 640n 1.3     689n 1.3
+ 690n 0.5     739n 0.5
+ 740n 0.65    789n 0.65
+ 790n 0.95    839n 0.95
+ 840n 0.7995  889n 0.7995
+ 890n 1.0005  939n 1.0005
+ 940n 0.9)
RIP sip vinp 50
RIN sin vinn 50

* ---- blocks, connected as S3 and S4 in the macro (spice/armet.sp) ----
XCLK vdd 0 clk pd pdb p1 p1b p1e p2 p2b p2e stb1 stb2 stb3 stb4 stbf clkgen
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
XLAD vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
XS3 vdd 0 vinp vinn s3p s3n t3_0 t3_1 r3_0 r3_1 vrefp vrefn vcmi vcm ib3 p1 p1b p1e p2 p2b pdb
+ s3_tpp s3_tpn s3_gsp s3_gsn s3_gfp s3_gfn s3_vc s3_gop s3_gon s3_gcm s3_pre mdac3
XC3_0 vdd 0 vinp vinn tap6 tap10 stb3 t3_0 t3b_0 r3_0 cmp
XC3_1 vdd 0 vinp vinn tap10 tap6 stb3 t3_1 t3b_1 r3_1 cmp

* S4: the real next stage as S3's load
XS4 vdd 0 s3p s3n s4p s4n t4_0 t4_1 r4_0 r4_1 vrefp vrefn vcmi vcm ib4 p2 p2b p2e p1 p1b pdb
+ s4_tpp s4_tpn s4_gsp s4_gsn s4_gfp s4_gfn s4_vc s4_gop s4_gon s4_gcm s4_pre mdac3
XC4_0 vdd 0 s3p s3n tap6 tap10 stb4 t4_0 t4b_0 r4_0 cmp
XC4_1 vdd 0 s3p s3n tap10 tap6 stb4 t4_1 t4b_1 r4_1 cmp

* the flash as S4's load: it reads S4's output live and kicks it at STBF
XF0 vdd 0 s4p s4n tap2 tap14 stbf t5_0 t5b_0 rf_0 cmp
XF1 vdd 0 s4p s4n tap4 tap12 stbf t5_1 t5b_1 rf_1 cmp
XF2 vdd 0 s4p s4n tap6 tap10 stbf t5_2 t5b_2 rf_2 cmp
XF3 vdd 0 s4p s4n tap8 tap8 stbf t5_3 t5b_3 rf_3 cmp
XF4 vdd 0 s4p s4n tap10 tap6 stbf t5_4 t5b_4 rf_4 cmp
XF5 vdd 0 s4p s4n tap12 tap4 stbf t5_5 t5b_5 rf_5 cmp
XF6 vdd 0 s4p s4n tap14 tap2 stbf t5_6 t5b_6 rf_6 cmp

* unused bias outputs: the OTA IB pins of S1 and S2 (a PMOS diode from VDD), stood in by 50 kohm
RIB1 vdd ib1 50k
RIB2 vdd ib2 50k

* wire loads as in spice/armet.sp (estimates)
CWINP vinp 0 15f
CWINN vinn 0 15f
CWS3P s3p 0 15f
CWS3N s3n 0 15f
CWS4P s4p 0 20f
CWS4N s4n 0 20f
CWSTB3 stb3 0 10f
CWSTB4 stb4 0 10f
CWSTBF stbf 0 10f
CWVCM vcm 0 80f
CWVCMI vcmi 0 80f
CWT2 tap2 0 40f
CWT4 tap4 0 40f
CWT6 tap6 0 40f
CWT8 tap8 0 40f
CWT10 tap10 0 40f
CWT12 tap12 0 40f
CWT14 tap14 0 40f

* decision outputs load the logic's input flop (about 3 fF)
CT3_0 t3_0 0 3f
CT3_1 t3_1 0 3f
CT4_0 t4_0 0 3f
CT4_1 t4_1 0 3f
CT5_0 t5_0 0 3f
CT5_1 t5_1 0 3f
CT5_2 t5_2 0 3f
CT5_3 t5_3 0 3f
CT5_4 t5_4 0 3f
CT5_5 t5_5 0 3f
CT5_6 t5_6 0 3f

* copy of S4's top-plate reset switch (W = 0.5): source at VCMI (buffered), 10 mV across, gate ramped
* slowly from VDD to 0 between 200 and 500 ns, for the gate voltage at which it is off
ERS  rsrc 0 vcmi 0 1
ERD  rdrs 0 vcmi 0 1
VRDO rdrn rdrs 10m
VRG  rgate 0 pwl(0 {vdd} 200n {vdd} 500n 0)
VR4  rdrn rd4 0
XMR4 rd4 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.options klu
.save v(vdd) v(vinp) v(vinn) v(s3p) v(s3n) v(p1e) v(p2e) v(p2) v(rgate) i(vr4) v(t3_0) v(t3_1)
+ v(s4p) v(s4n) v(p1) v(stbf) v(t4_0) v(t4_1)
.control
set num_threads=1
tran 0.25n 1030n 0 0.25n
let vod = v(s3p) - v(s3n)
let vod4 = v(s4p) - v(s4n)
let vid = v(vinp) - v(vinn)
let vv = v(vdd)
let v90 = 0.9 * vv[0]
let v10 = 0.1 * vv[0]

* S4's top plate is off once its switch carries 1/100 of its on current
let ion = -1
let voff = -1
meas tran ion find i(vr4) at=199n
let ioff = ion / 100
meas tran voff find v(rgate) when i(vr4)=$&ioff fall=1
echo "info: S4's top-plate switch is off below $&voff V on P2E"

* sample n: S3 samples at P1E's fall 11 + n, S4 takes S3's residue when its switch opens on P2E's fall
* 12 + n. The kick is S3's largest move from then until P2 starts to fall (0.9 VDD), while only S4's
* comparators switch.
* S4 then amplifies that residue in the next P1, and the flash strobes on STBF at its end. S4's output is
* read as STBF starts to rise (0.1 VDD), before the flash's tails conduct; the dip is its largest move from
* then until P1 starts to fall, while the flash decides on it.
let nsmp = 10
let vin = vector(10)
let res = vector(10)
let dsum = vector(10)
let kick = vector(10)
let res4 = vector(10)
let dsum4 = vector(10)
let dip = vector(10)
let dipcm = vector(10)
let ok = 1
let n = 0
while n < nsmp
  let ks = 11 + n
  let tse = -1
  let tak = -1
  let toff = -1
  meas tran tse when v(p1e)=0.9 fall=$&ks
  let ks = ks + 1
  meas tran tak when v(p2e)=0.9 fall=$&ks
  let tsv = tse - 0.5e-9
  let tfrom = tak - 2e-9
  meas tran toff when v(p2e)=$&voff fall=1 td=$&tfrom
  if tse < 0 or tak < 0 or toff < 0
    let ok = 0
  end
  meas tran vi find vid at=$&tsv
  meas tran ro find vod at=$&toff
  let tkick = -1
  meas tran tkick when v(p2)=$&v90 fall=1 td=$&toff
  if tkick < 0
    let ok = 0
  end
  meas tran kmax max vod from=$&toff to=$&tkick
  meas tran kmin min vod from=$&toff to=$&tkick
  let d = 0
  foreach node t3_0 t3_1
    meas tran dk find v($node) at=$&toff
    let d = d + 2 * (dk gt 0.9) - 1
  end
  let tst = -1
  let tend = -1
  meas tran tst when v(stbf)=$&v10 rise=1 td=$&toff
  meas tran tend when v(p1)=$&v90 fall=1 td=$&tst
  if tst < 0 or tend < 0
    let ok = 0
  end
  meas tran r4 find vod4 at=$&tst
  meas tran dmax max vod4 from=$&tst to=$&tend
  meas tran dmin min vod4 from=$&tst to=$&tend
  meas tran p4 find v(s4p) at=$&tst
  meas tran n4 find v(s4n) at=$&tst
  meas tran pmin min v(s4p) from=$&tst to=$&tend
  meas tran nmin min v(s4n) from=$&tst to=$&tend
  let d4 = 0
  foreach node t4_0 t4_1
    meas tran dk find v($node) at=$&tst
    let d4 = d4 + 2 * (dk gt 0.9) - 1
  end
  let res4[n] = r4
  let dsum4[n] = d4
  let dip[n] = dmax - r4
  if r4 - dmin > dip[n]
    let dip[n] = r4 - dmin
  end
  let dipcm[n] = p4 - pmin
  if n4 - nmin > dipcm[n]
    let dipcm[n] = n4 - nmin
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
* referred to the converter input through the gain of S1 to S3 (16)
let ideal = 2 * vin - 0.4 * dsum
let offs = res[0] - ideal[0]
let err = (res - ideal - offs) / 16 / 6.25e-3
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
let offset_mv = offs / 16 * 1000
let kick_mv = vecmax(kick) * 1000

* S4's output at the flash's strobe against the ideal stage on S3's measured residue, less sample 0's
* offset, through the gain of S1 to S4 (32): what is left of the flash's reset kick and of S4's settling
let ideal4 = 2 * res - 0.4 * dsum4
let offs4 = res4[0] - ideal4[0]
let err4 = (res4 - ideal4 - offs4) / 32 / 6.25e-3
let errs4 = err4[1,9]
let s4_err_lsb = vecmax(abs(errs4))
let flash_dip_mv = vecmax(dip) * 1000
let flash_dip_side_mv = vecmax(dipcm) * 1000
let n = 1
while n < nsmp
  let rn = res4[n]
  let dn = dsum4[n]
  let en = err4[n]
  let kn = dip[n] * 1000
  echo "stage 4, sample $&n: D4 = $&dn output = $&rn err_lsb = $&en dip_mv = $&kn"
  let n = n + 1
end
if ok > 0
  echo "residue_err_lsb = $&residue_err_lsb"
  echo "offset_mv = $&offset_mv"
  echo "kick_mv = $&kick_mv"
  echo "flash_dip_mv = $&flash_dip_mv"
  echo "flash_dip_side_mv = $&flash_dip_side_mv"
  echo "s4_err_lsb = $&s4_err_lsb"
else
  echo "error: a clock edge was not found"
end
.endc
.end
