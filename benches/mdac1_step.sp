mdac1_step: stage-1 residue error at the end of amplify, input-referred, offset-corrected
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/ota1.sp
.include ../spice/ota2.sp
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.include ../spice/clkgen.sp
.include ../spice/bias.sp
.include ../spice/mdac1.sp
.include ../spice/mdac2.sp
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
* input: differential steps about 0.9 V through 50 ohm per side, changing in mid-P2. Sampled values, in
* order: 0, -0.8, +0.8, -0.8, +0.8, +0.5, -0.3, +0.301 (1 mV above the +0.3 V threshold), -0.501, 0 V.
VIP sip 0 PWL(0 0.9 539n 0.9
+ 540n 0.5     589n 0.5
+ 590n 1.3     639n 1.3
+ 640n 0.5     689n 0.5
+ 690n 1.3     739n 1.3
+ 740n 1.15    789n 1.15
+ 790n 0.75    839n 0.75
+ 840n 1.0505  889n 1.0505
+ 890n 0.6495  939n 0.6495
+ 940n 0.9)
VIN sin 0 PWL(0 0.9 539n 0.9
+ 540n 1.3     589n 1.3
+ 590n 0.5     639n 0.5
+ 640n 1.3     689n 1.3
+ 690n 0.5     739n 0.5
+ 740n 0.65    789n 0.65
+ 790n 1.05    839n 1.05
+ 840n 0.7495  889n 0.7495
+ 890n 1.1505  939n 1.1505
+ 940n 0.9)
RIP sip vinp 50
RIN sin vinn 50
* ---- blocks, connected as in the macro (spice/armet.sp) ----
XCLK vdd 0 clk pd pdb p1 p1b p1e p2 p2b p2e stb1 stb2 stb3 stb4 stbf clkgen
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
XLAD vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
XS1 vdd 0 vinp vinn s1p s1n t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 r1_0 r1_1 r1_2 r1_3 r1_4 r1_5 vrefp vrefn vcmi vcm ib1 p1 p1b p1e p2 p2b pdb
+ s1_tpp s1_tpn s1_gsp s1_gsn s1_gfp s1_gfn s1_vc s1_gop s1_gon s1_gcm s1_pre mdac1
XC1_0 vdd 0 vinp vinn tap3 tap13 stb1 t1_0 t1b_0 r1_0 cmp
XC1_1 vdd 0 vinp vinn tap5 tap11 stb1 t1_1 t1b_1 r1_1 cmp
XC1_2 vdd 0 vinp vinn tap7 tap9 stb1 t1_2 t1b_2 r1_2 cmp
XC1_3 vdd 0 vinp vinn tap9 tap7 stb1 t1_3 t1b_3 r1_3 cmp
XC1_4 vdd 0 vinp vinn tap11 tap5 stb1 t1_4 t1b_4 r1_4 cmp
XC1_5 vdd 0 vinp vinn tap13 tap3 stb1 t1_5 t1b_5 r1_5 cmp
* S2: the real next stage as S1's load
XS2 vdd 0 s1p s1n s2p s2n t2_0 t2_1 r2_0 r2_1 vrefp vrefn vcmi vcm ib2 p2 p2b p2e p1 p1b pdb
+ s2_tpp s2_tpn s2_gsp s2_gsn s2_gfp s2_gfn s2_vc s2_gop s2_gon s2_gcm s2_pre mdac2
XC2_0 vdd 0 s1p s1n tap6 tap10 stb2 t2_0 t2b_0 r2_0 cmp
XC2_1 vdd 0 s1p s1n tap10 tap6 stb2 t2_1 t2b_1 r2_1 cmp
* unused bias outputs: the OTA IB pins of S3/S4 (a PMOS diode from VDD), stood in by 50 kohm
RIB3 vdd ib3 50k
RIB4 vdd ib4 50k
* wire loads as in spice/armet.sp (estimates)
CWINP vinp 0 30f
CWINN vinn 0 30f
CWS1P s1p 0 20f
CWS1N s1n 0 20f
CWS2P s2p 0 15f
CWS2N s2n 0 15f
CWSTB1 stb1 0 10f
CWSTB2 stb2 0 10f
CWVCM vcm 0 80f
CWVCMI vcmi 0 80f
CWT2 tap2 0 40f
CWT3 tap3 0 40f
CWT4 tap4 0 40f
CWT5 tap5 0 40f
CWT6 tap6 0 40f
CWT7 tap7 0 40f
CWT8 tap8 0 40f
CWT9 tap9 0 40f
CWT10 tap10 0 40f
CWT11 tap11 0 40f
CWT12 tap12 0 40f
CWT13 tap13 0 40f
CWT14 tap14 0 40f
* decision outputs load the logic's input flop (about 3 fF)
CT1_0 t1_0 0 3f
CT1_1 t1_1 0 3f
CT1_2 t1_2 0 3f
CT1_3 t1_3 0 3f
CT1_4 t1_4 0 3f
CT1_5 t1_5 0 3f
* copy of S2's top-plate reset switch (W = 1): source at VCMI (buffered), 10 mV across, gate ramped
* slowly from VDD to 0 between 200 and 500 ns, for the gate voltage at which it is off
ERS  rsrc 0 vcmi 0 1
ERD  rdrs 0 vcmi 0 1
VRDO rdrn rdrs 10m
VRG  rgate 0 pwl(0 {vdd} 200n {vdd} 500n 0)
VR2  rdrn rd2 0
XMR2 rd2 rgate rsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KLU with a 0.25 ns cap: a third of the sparse solver's time with a 0.1 ns cap, residues within 17 uV of it
.options klu
.save v(vdd) v(vinp) v(vinn) v(s1p) v(s1n) v(p1e) v(p2e) v(p2) v(rgate) i(vr2)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5)
.control
set num_threads=1
tran 0.25n 1005n 0 0.25n
let vod = v(s1p) - v(s1n)
let vid = v(vinp) - v(vinn)
let vv = v(vdd)
let v90 = 0.9 * vv[0]

* S2's top plate is off once its switch carries 1/100 of its on current
let ion = -1
let voff = -1
meas tran ion find i(vr2) at=199n
let ioff = ion / 100
meas tran voff find v(rgate) when i(vr2)=$&ioff fall=1
echo "info: S2's top-plate switch is off below $&voff V on P2E"

* sample n: S1 samples at P1E's fall 11 + n, stage 2 takes S1's residue when its switch opens on P2E's
* fall 12 + n. The kick is S1's largest move from then until P2 starts to fall (0.9 VDD), while only
* S2's comparators switch; after that S2's bottom plates open and S1 leaves amplify.
let nsmp = 10
let vin = vector(10)
let res = vector(10)
let dsum = vector(10)
let kick = vector(10)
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
  foreach node t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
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

* residue error against the ideal stage with the comparators' own decisions, less the zero-input offset
let ideal = 4 * vin - 0.4 * dsum
let offs = res[0] - ideal[0]
let err = (res - ideal - offs) / 4 / 6.25e-3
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
let offset_mv = offs / 4 * 1000
let kick_mv = vecmax(kick) * 1000
if ok > 0
  echo "residue_err_lsb = $&residue_err_lsb"
  echo "offset_mv = $&offset_mv"
  echo "kick_mv = $&kick_mv"
else
  echo "error: a clock edge was not found"
end

* waveforms for the datasheet's settling plot (armet/plot_residue.py)
set wr_singlescale
set wr_vecnames
wrdata mdac1_step.dat v(s1p) v(s1n) v(vinp) v(vinn) v(p1e) v(p2e) v(p2)
.endc
.end
