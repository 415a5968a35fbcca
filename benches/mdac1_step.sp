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
* S1 = mdac1 with its six comparators, clkgen, bias and ladder, loaded by S2's input (mdac2 with its two
* comparators, sampling S1's residue in P2). Inputs change in mid-P2; S1 samples in P1 and amplifies in
* P2. For each measured sample n: VIN(n) = pin voltage 0.5 ns before P1E falls; residue R(n) = S1P - S1N
* at the end of amplify, 0.3 ns before P2E falls through 0.9 V (its edge takes < 0.1 ns); decisions Tk
* read at the same instant.
* ideal(n) = 4*VIN(n) - sum_k(2*Tk-1)*0.4 V (the comparators' actual decisions); offset = R - ideal of the
* zero-input sample; err(n) = (R - ideal - offset)/4 in LSB of 6.25 mV. residue_err_lsb = max |err(n)|,
* offset_mv = the offset referred to the input (/4), in mV. Samples: 0 (offset), -0.8, +0.8, -0.8, +0.8
* (full scale and back: S1's output reaches both ends of its range), 0.5, -0.3, 0.301 (1 mV from the
* +0.3 V threshold, R3: no DAC reversal, residue in range), -0.501, 0.
* kick_mv: the largest move of S1P - S1N from that instant to P2E at 0.9 V (S2's comparators start
* evaluating on that edge while S2's top plates open): shown, not judged here.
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
* input: differential steps around 0.9 V through 50 ohm per side, changing in mid-P2
VIP sip 0 PWL(0 0.9 3.90000e-08 0.90000 4.00000e-08 0.90000 8.90000e-08 0.90000 9.00000e-08 0.90000 1.39000e-07 0.90000 1.40000e-07 0.90000 1.89000e-07 0.90000 1.90000e-07 0.90000 2.39000e-07 0.90000 2.40000e-07 0.90000 2.89000e-07 0.90000 2.90000e-07 0.90000 3.39000e-07 0.90000 3.40000e-07 0.90000 3.89000e-07 0.90000 3.90000e-07 0.90000 4.39000e-07 0.90000 4.40000e-07 0.90000 4.89000e-07 0.90000 4.90000e-07 0.90000 5.39000e-07 0.90000 5.40000e-07 0.50000 5.89000e-07 0.50000 5.90000e-07 1.30000 6.39000e-07 1.30000 6.40000e-07 0.50000 6.89000e-07 0.50000 6.90000e-07 1.30000 7.39000e-07 1.30000 7.40000e-07 1.15000 7.89000e-07 1.15000 7.90000e-07 0.75000 8.39000e-07 0.75000 8.40000e-07 1.05050 8.89000e-07 1.05050 8.90000e-07 0.64950 9.39000e-07 0.64950 9.40000e-07 0.90000)
VIN sin 0 PWL(0 0.9 3.90000e-08 0.90000 4.00000e-08 0.90000 8.90000e-08 0.90000 9.00000e-08 0.90000 1.39000e-07 0.90000 1.40000e-07 0.90000 1.89000e-07 0.90000 1.90000e-07 0.90000 2.39000e-07 0.90000 2.40000e-07 0.90000 2.89000e-07 0.90000 2.90000e-07 0.90000 3.39000e-07 0.90000 3.40000e-07 0.90000 3.89000e-07 0.90000 3.90000e-07 0.90000 4.39000e-07 0.90000 4.40000e-07 0.90000 4.89000e-07 0.90000 4.90000e-07 0.90000 5.39000e-07 0.90000 5.40000e-07 1.30000 5.89000e-07 1.30000 5.90000e-07 0.50000 6.39000e-07 0.50000 6.40000e-07 1.30000 6.89000e-07 1.30000 6.90000e-07 0.50000 7.39000e-07 0.50000 7.40000e-07 0.65000 7.89000e-07 0.65000 7.90000e-07 1.05000 8.39000e-07 1.05000 8.40000e-07 0.74950 8.89000e-07 0.74950 8.90000e-07 1.15050 9.39000e-07 1.15050 9.40000e-07 0.90000)
RIP sip vinp 50
RIN sin vinn 50
* ---- blocks, connected as in the macro (spice/armet.sp) ----
XCLK vdd 0 clk pd pdb p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
XBIAS vdd 0 ibias pdb ib1 ib2 ib3 ib4 vcmi bias
XLAD vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm ladder
XS1 vdd 0 vinp vinn s1p s1n t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 r1_0 r1_1 r1_2 r1_3 r1_4 r1_5 vrefp vrefn vcmi vcm ib1 p1 p1b p1e p2 p2b pdb
+ s1_tpp s1_tpn s1_gsp s1_gsn s1_gfp s1_gfn s1_vc s1_gop s1_gon s1_gcm s1_pre mdac1
XC1_0 vdd 0 vinp vinn tap3 tap13 p1eb t1_0 t1b_0 r1_0 cmp
XC1_1 vdd 0 vinp vinn tap5 tap11 p1eb t1_1 t1b_1 r1_1 cmp
XC1_2 vdd 0 vinp vinn tap7 tap9 p1eb t1_2 t1b_2 r1_2 cmp
XC1_3 vdd 0 vinp vinn tap9 tap7 p1eb t1_3 t1b_3 r1_3 cmp
XC1_4 vdd 0 vinp vinn tap11 tap5 p1eb t1_4 t1b_4 r1_4 cmp
XC1_5 vdd 0 vinp vinn tap13 tap3 p1eb t1_5 t1b_5 r1_5 cmp
* S2: the real next stage as S1's load
XS2 vdd 0 s1p s1n s2p s2n t2_0 t2_1 r2_0 r2_1 vrefp vrefn vcmi vcm ib2 p2 p2b p2e p1 p1b pdb
+ s2_tpp s2_tpn s2_gsp s2_gsn s2_gfp s2_gfn s2_vc s2_gop s2_gon s2_gcm s2_pre mdac2
XC2_0 vdd 0 s1p s1n tap6 tap10 p2eb t2_0 t2b_0 r2_0 cmp
XC2_1 vdd 0 s1p s1n tap10 tap6 p2eb t2_1 t2b_1 r2_1 cmp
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
.save v(vinp) v(vinn) v(s1p) v(s1n) v(p1e) v(p2e) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5)
.control
set num_threads=1
tran 0.1n 1.00300e-06 0 0.1n
let vod = v(s1p) - v(s1n)
let vid = v(vinp) - v(vinn)
meas tran tse0 when v(p1e)=0.9 fall=11
meas tran tak0 when v(p2e)=0.9 fall=12
let tsv0 = tse0 - 0.5e-9
meas tran vi0 find vid at=tsv0
let tme0 = tak0 - 0.3e-9
meas tran ro0 find vod at=tme0
meas tran rk0 find vod at=tak0
meas tran d0_0 find v(t1_0) at=tme0
meas tran d0_1 find v(t1_1) at=tme0
meas tran d0_2 find v(t1_2) at=tme0
meas tran d0_3 find v(t1_3) at=tme0
meas tran d0_4 find v(t1_4) at=tme0
meas tran d0_5 find v(t1_5) at=tme0
let dd0 = (2*(d0_0 gt 0.9) - 1) + (2*(d0_1 gt 0.9) - 1) + (2*(d0_2 gt 0.9) - 1) + (2*(d0_3 gt 0.9) - 1) + (2*(d0_4 gt 0.9) - 1) + (2*(d0_5 gt 0.9) - 1)
let id0 = 4*vi0 - dd0*0.4
meas tran tse1 when v(p1e)=0.9 fall=12
meas tran tak1 when v(p2e)=0.9 fall=13
let tsv1 = tse1 - 0.5e-9
meas tran vi1 find vid at=tsv1
let tme1 = tak1 - 0.3e-9
meas tran ro1 find vod at=tme1
meas tran rk1 find vod at=tak1
meas tran d1_0 find v(t1_0) at=tme1
meas tran d1_1 find v(t1_1) at=tme1
meas tran d1_2 find v(t1_2) at=tme1
meas tran d1_3 find v(t1_3) at=tme1
meas tran d1_4 find v(t1_4) at=tme1
meas tran d1_5 find v(t1_5) at=tme1
let dd1 = (2*(d1_0 gt 0.9) - 1) + (2*(d1_1 gt 0.9) - 1) + (2*(d1_2 gt 0.9) - 1) + (2*(d1_3 gt 0.9) - 1) + (2*(d1_4 gt 0.9) - 1) + (2*(d1_5 gt 0.9) - 1)
let id1 = 4*vi1 - dd1*0.4
meas tran tse2 when v(p1e)=0.9 fall=13
meas tran tak2 when v(p2e)=0.9 fall=14
let tsv2 = tse2 - 0.5e-9
meas tran vi2 find vid at=tsv2
let tme2 = tak2 - 0.3e-9
meas tran ro2 find vod at=tme2
meas tran rk2 find vod at=tak2
meas tran d2_0 find v(t1_0) at=tme2
meas tran d2_1 find v(t1_1) at=tme2
meas tran d2_2 find v(t1_2) at=tme2
meas tran d2_3 find v(t1_3) at=tme2
meas tran d2_4 find v(t1_4) at=tme2
meas tran d2_5 find v(t1_5) at=tme2
let dd2 = (2*(d2_0 gt 0.9) - 1) + (2*(d2_1 gt 0.9) - 1) + (2*(d2_2 gt 0.9) - 1) + (2*(d2_3 gt 0.9) - 1) + (2*(d2_4 gt 0.9) - 1) + (2*(d2_5 gt 0.9) - 1)
let id2 = 4*vi2 - dd2*0.4
meas tran tse3 when v(p1e)=0.9 fall=14
meas tran tak3 when v(p2e)=0.9 fall=15
let tsv3 = tse3 - 0.5e-9
meas tran vi3 find vid at=tsv3
let tme3 = tak3 - 0.3e-9
meas tran ro3 find vod at=tme3
meas tran rk3 find vod at=tak3
meas tran d3_0 find v(t1_0) at=tme3
meas tran d3_1 find v(t1_1) at=tme3
meas tran d3_2 find v(t1_2) at=tme3
meas tran d3_3 find v(t1_3) at=tme3
meas tran d3_4 find v(t1_4) at=tme3
meas tran d3_5 find v(t1_5) at=tme3
let dd3 = (2*(d3_0 gt 0.9) - 1) + (2*(d3_1 gt 0.9) - 1) + (2*(d3_2 gt 0.9) - 1) + (2*(d3_3 gt 0.9) - 1) + (2*(d3_4 gt 0.9) - 1) + (2*(d3_5 gt 0.9) - 1)
let id3 = 4*vi3 - dd3*0.4
meas tran tse4 when v(p1e)=0.9 fall=15
meas tran tak4 when v(p2e)=0.9 fall=16
let tsv4 = tse4 - 0.5e-9
meas tran vi4 find vid at=tsv4
let tme4 = tak4 - 0.3e-9
meas tran ro4 find vod at=tme4
meas tran rk4 find vod at=tak4
meas tran d4_0 find v(t1_0) at=tme4
meas tran d4_1 find v(t1_1) at=tme4
meas tran d4_2 find v(t1_2) at=tme4
meas tran d4_3 find v(t1_3) at=tme4
meas tran d4_4 find v(t1_4) at=tme4
meas tran d4_5 find v(t1_5) at=tme4
let dd4 = (2*(d4_0 gt 0.9) - 1) + (2*(d4_1 gt 0.9) - 1) + (2*(d4_2 gt 0.9) - 1) + (2*(d4_3 gt 0.9) - 1) + (2*(d4_4 gt 0.9) - 1) + (2*(d4_5 gt 0.9) - 1)
let id4 = 4*vi4 - dd4*0.4
meas tran tse5 when v(p1e)=0.9 fall=16
meas tran tak5 when v(p2e)=0.9 fall=17
let tsv5 = tse5 - 0.5e-9
meas tran vi5 find vid at=tsv5
let tme5 = tak5 - 0.3e-9
meas tran ro5 find vod at=tme5
meas tran rk5 find vod at=tak5
meas tran d5_0 find v(t1_0) at=tme5
meas tran d5_1 find v(t1_1) at=tme5
meas tran d5_2 find v(t1_2) at=tme5
meas tran d5_3 find v(t1_3) at=tme5
meas tran d5_4 find v(t1_4) at=tme5
meas tran d5_5 find v(t1_5) at=tme5
let dd5 = (2*(d5_0 gt 0.9) - 1) + (2*(d5_1 gt 0.9) - 1) + (2*(d5_2 gt 0.9) - 1) + (2*(d5_3 gt 0.9) - 1) + (2*(d5_4 gt 0.9) - 1) + (2*(d5_5 gt 0.9) - 1)
let id5 = 4*vi5 - dd5*0.4
meas tran tse6 when v(p1e)=0.9 fall=17
meas tran tak6 when v(p2e)=0.9 fall=18
let tsv6 = tse6 - 0.5e-9
meas tran vi6 find vid at=tsv6
let tme6 = tak6 - 0.3e-9
meas tran ro6 find vod at=tme6
meas tran rk6 find vod at=tak6
meas tran d6_0 find v(t1_0) at=tme6
meas tran d6_1 find v(t1_1) at=tme6
meas tran d6_2 find v(t1_2) at=tme6
meas tran d6_3 find v(t1_3) at=tme6
meas tran d6_4 find v(t1_4) at=tme6
meas tran d6_5 find v(t1_5) at=tme6
let dd6 = (2*(d6_0 gt 0.9) - 1) + (2*(d6_1 gt 0.9) - 1) + (2*(d6_2 gt 0.9) - 1) + (2*(d6_3 gt 0.9) - 1) + (2*(d6_4 gt 0.9) - 1) + (2*(d6_5 gt 0.9) - 1)
let id6 = 4*vi6 - dd6*0.4
meas tran tse7 when v(p1e)=0.9 fall=18
meas tran tak7 when v(p2e)=0.9 fall=19
let tsv7 = tse7 - 0.5e-9
meas tran vi7 find vid at=tsv7
let tme7 = tak7 - 0.3e-9
meas tran ro7 find vod at=tme7
meas tran rk7 find vod at=tak7
meas tran d7_0 find v(t1_0) at=tme7
meas tran d7_1 find v(t1_1) at=tme7
meas tran d7_2 find v(t1_2) at=tme7
meas tran d7_3 find v(t1_3) at=tme7
meas tran d7_4 find v(t1_4) at=tme7
meas tran d7_5 find v(t1_5) at=tme7
let dd7 = (2*(d7_0 gt 0.9) - 1) + (2*(d7_1 gt 0.9) - 1) + (2*(d7_2 gt 0.9) - 1) + (2*(d7_3 gt 0.9) - 1) + (2*(d7_4 gt 0.9) - 1) + (2*(d7_5 gt 0.9) - 1)
let id7 = 4*vi7 - dd7*0.4
meas tran tse8 when v(p1e)=0.9 fall=19
meas tran tak8 when v(p2e)=0.9 fall=20
let tsv8 = tse8 - 0.5e-9
meas tran vi8 find vid at=tsv8
let tme8 = tak8 - 0.3e-9
meas tran ro8 find vod at=tme8
meas tran rk8 find vod at=tak8
meas tran d8_0 find v(t1_0) at=tme8
meas tran d8_1 find v(t1_1) at=tme8
meas tran d8_2 find v(t1_2) at=tme8
meas tran d8_3 find v(t1_3) at=tme8
meas tran d8_4 find v(t1_4) at=tme8
meas tran d8_5 find v(t1_5) at=tme8
let dd8 = (2*(d8_0 gt 0.9) - 1) + (2*(d8_1 gt 0.9) - 1) + (2*(d8_2 gt 0.9) - 1) + (2*(d8_3 gt 0.9) - 1) + (2*(d8_4 gt 0.9) - 1) + (2*(d8_5 gt 0.9) - 1)
let id8 = 4*vi8 - dd8*0.4
meas tran tse9 when v(p1e)=0.9 fall=20
meas tran tak9 when v(p2e)=0.9 fall=21
let tsv9 = tse9 - 0.5e-9
meas tran vi9 find vid at=tsv9
let tme9 = tak9 - 0.3e-9
meas tran ro9 find vod at=tme9
meas tran rk9 find vod at=tak9
meas tran d9_0 find v(t1_0) at=tme9
meas tran d9_1 find v(t1_1) at=tme9
meas tran d9_2 find v(t1_2) at=tme9
meas tran d9_3 find v(t1_3) at=tme9
meas tran d9_4 find v(t1_4) at=tme9
meas tran d9_5 find v(t1_5) at=tme9
let dd9 = (2*(d9_0 gt 0.9) - 1) + (2*(d9_1 gt 0.9) - 1) + (2*(d9_2 gt 0.9) - 1) + (2*(d9_3 gt 0.9) - 1) + (2*(d9_4 gt 0.9) - 1) + (2*(d9_5 gt 0.9) - 1)
let id9 = 4*vi9 - dd9*0.4
let offs = ro0 - id0
let worst = 0
let kick = 0
let e1 = (ro1 - id1 - offs)/4/6.25e-3
echo "sample 1: vin = $&vi1 D = $&dd1 residue = $&ro1 ideal = $&id1 err_lsb = $&e1"
if abs(rk1 - ro1) gt kick
  let kick = abs(rk1 - ro1)
end
if abs(e1) gt worst
  let worst = abs(e1)
end
let e2 = (ro2 - id2 - offs)/4/6.25e-3
echo "sample 2: vin = $&vi2 D = $&dd2 residue = $&ro2 ideal = $&id2 err_lsb = $&e2"
if abs(rk2 - ro2) gt kick
  let kick = abs(rk2 - ro2)
end
if abs(e2) gt worst
  let worst = abs(e2)
end
let e3 = (ro3 - id3 - offs)/4/6.25e-3
echo "sample 3: vin = $&vi3 D = $&dd3 residue = $&ro3 ideal = $&id3 err_lsb = $&e3"
if abs(rk3 - ro3) gt kick
  let kick = abs(rk3 - ro3)
end
if abs(e3) gt worst
  let worst = abs(e3)
end
let e4 = (ro4 - id4 - offs)/4/6.25e-3
echo "sample 4: vin = $&vi4 D = $&dd4 residue = $&ro4 ideal = $&id4 err_lsb = $&e4"
if abs(rk4 - ro4) gt kick
  let kick = abs(rk4 - ro4)
end
if abs(e4) gt worst
  let worst = abs(e4)
end
let e5 = (ro5 - id5 - offs)/4/6.25e-3
echo "sample 5: vin = $&vi5 D = $&dd5 residue = $&ro5 ideal = $&id5 err_lsb = $&e5"
if abs(rk5 - ro5) gt kick
  let kick = abs(rk5 - ro5)
end
if abs(e5) gt worst
  let worst = abs(e5)
end
let e6 = (ro6 - id6 - offs)/4/6.25e-3
echo "sample 6: vin = $&vi6 D = $&dd6 residue = $&ro6 ideal = $&id6 err_lsb = $&e6"
if abs(rk6 - ro6) gt kick
  let kick = abs(rk6 - ro6)
end
if abs(e6) gt worst
  let worst = abs(e6)
end
let e7 = (ro7 - id7 - offs)/4/6.25e-3
echo "sample 7: vin = $&vi7 D = $&dd7 residue = $&ro7 ideal = $&id7 err_lsb = $&e7"
if abs(rk7 - ro7) gt kick
  let kick = abs(rk7 - ro7)
end
if abs(e7) gt worst
  let worst = abs(e7)
end
let e8 = (ro8 - id8 - offs)/4/6.25e-3
echo "sample 8: vin = $&vi8 D = $&dd8 residue = $&ro8 ideal = $&id8 err_lsb = $&e8"
if abs(rk8 - ro8) gt kick
  let kick = abs(rk8 - ro8)
end
if abs(e8) gt worst
  let worst = abs(e8)
end
let e9 = (ro9 - id9 - offs)/4/6.25e-3
echo "sample 9: vin = $&vi9 D = $&dd9 residue = $&ro9 ideal = $&id9 err_lsb = $&e9"
if abs(rk9 - ro9) gt kick
  let kick = abs(rk9 - ro9)
end
if abs(e9) gt worst
  let worst = abs(e9)
end
let residue_err_lsb = worst
let offset_mv = offs/4*1e3
echo "residue_err_lsb = $&residue_err_lsb"
let kick_mv = kick*1e3
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
