sampler_hd3: stage-1 input sampling network alone (R4): HD3 at 9.8 MHz and tracking-delay spread
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.param vdd=1.8
* What it is: per side the bootstrap generator (CK = P1) and the 8 half-unit input switches of mdac1
* (nfet W=1.5) with their 50 fF MIM half units, bottom-plate parasitics and the off DAC and flip
* switches that load each bottom plate; top plates reset to VCMI by the PSE switch (mdac1's sizes).
* The top plate sits at VCMI while tracking, so the OTA is not needed here.
* Sample = charge on a side's top plate over Ctot: mean bottom-plate voltage minus top-plate voltage,
* read at the mid-point of PSE's falling edge (where the top-plate switch opens).
* Part 1 (periods 0..9): each level [0.5, 0.7, 0.9, 1.1, 1.3] V is crossed once rising and once falling at
* 20 mV/ns at the sampling instant: tracking delay tau = (e_rise - e_fall)/(2*slope),
* e = source minus (sample + VCMI), static errors cancel; track_spread_ns = max - min over levels and sides.
* Part 2: coherent record N=100, M=49 (9.8 MHz), -0.5 dBFS; HD3 lands in bin 47.
VDD vdd 0 {vdd}
VCMI vcmi 0 0.3
* clocks from bench sources, 0.5 ns edges: P1 = PS (0.5..24.5 ns of each 50 ns), P1E falls 0.3 ns earlier
Vps ps 0 PULSE(0 {vdd} 2.5e-09 0.5n 0.5n 2.35e-08 5e-08)
Vpsb psb 0 PULSE({vdd} 0 2.5e-09 0.5n 0.5n 2.35e-08 5e-08)
Vpse pse 0 PULSE(0 {vdd} 2.5e-09 0.5n 0.5n 2.32e-08 5e-08)
* part-1 ramps (deviation from 0.9 V; the N side gets the opposite deviation)
VRP rp 0 PWL(0 0 1.59500e-08 0 1.64500e-08 -0.60000 2.84500e-08 -0.36000 6.59500e-08 -0.36000 6.64500e-08 -0.40000 7.84500e-08 -0.16000 1.15950e-07 -0.16000 1.16450e-07 -0.20000 1.28450e-07 0.04000 1.65950e-07 0.04000 1.66450e-07 0.00000 1.78450e-07 0.24000 2.15950e-07 0.24000 2.16450e-07 0.20000 2.28450e-07 0.44000 2.65950e-07 0.44000 2.66450e-07 -0.20000 2.78450e-07 -0.44000 3.15950e-07 -0.44000 3.16450e-07 -0.00000 3.28450e-07 -0.24000 3.65950e-07 -0.24000 3.66450e-07 0.20000 3.78450e-07 -0.04000 4.15950e-07 -0.04000 4.16450e-07 0.40000 4.28450e-07 0.16000 4.65950e-07 0.16000 4.66450e-07 0.60000 4.78450e-07 0.36000 5.02000e-07 0.36000 5.03000e-07 0)
VRN rn 0 PWL(0 -0.00000 1.59500e-08 -0.00000 1.64500e-08 0.60000 2.84500e-08 0.36000 6.59500e-08 0.36000 6.64500e-08 0.40000 7.84500e-08 0.16000 1.15950e-07 0.16000 1.16450e-07 0.20000 1.28450e-07 -0.04000 1.65950e-07 -0.04000 1.66450e-07 -0.00000 1.78450e-07 -0.24000 2.15950e-07 -0.24000 2.16450e-07 -0.20000 2.28450e-07 -0.44000 2.65950e-07 -0.44000 2.66450e-07 0.20000 2.78450e-07 0.44000 3.15950e-07 0.44000 3.16450e-07 0.00000 3.28450e-07 0.24000 3.65950e-07 0.24000 3.66450e-07 -0.20000 3.78450e-07 0.04000 4.15950e-07 0.04000 4.16450e-07 -0.40000 4.28450e-07 -0.16000 4.65950e-07 -0.16000 4.66450e-07 -0.60000 4.78450e-07 -0.36000 5.02000e-07 -0.36000 5.03000e-07 -0.00000)
VSP sip rp SIN(0.9 0.37762 9.8e+06 5.5e-07 0 0)
VSN sin rn SIN(0.9 -0.37762 9.8e+06 5.5e-07 0 0)
RSP sip vinp 50
RSN sin vinn 50
* ---- network, per side (sizes from spice/mdac1.sp) ----
XBP vdd 0 vinp gsp ps psb bootsw
XMRP tpp pse vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top-plate wire (estimate) and ota1 input gate (estimate, at VCMI while tracking)
CWP tpp 0 15f
CGP tpp 0 45f
XCP0 tpp bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP0BP bp0 0 3.5f
XMSP0 bp0 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP0 bp0 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP0 bp0 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP1 tpp bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP1BP bp1 0 3.5f
XMSP1 bp1 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP1 bp1 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP1 bp1 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP2 tpp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP2BP bp2 0 3.5f
XMSP2 bp2 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP2 bp2 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 bp2 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP3 tpp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP3BP bp3 0 3.5f
XMSP3 bp3 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP3 bp3 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 bp3 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP4 tpp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP4BP bp4 0 3.5f
XMSP4 bp4 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP4 bp4 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 bp4 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP5 tpp bp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP5BP bp5 0 3.5f
XMSP5 bp5 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP5 bp5 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 bp5 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP6 tpp bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP6BP bp6 0 3.5f
XMSP6 bp6 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP6 bp6 0 vop 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP7 tpp bp7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP7BP bp7 0 3.5f
XMSP7 bp7 gsp vinp 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP7 bp7 0 vop 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBN vdd 0 vinn gsn ps psb bootsw
XMRN tpn pse vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top-plate wire (estimate) and ota1 input gate (estimate, at VCMI while tracking)
CWN tpn 0 15f
CGN tpn 0 45f
XCN0 tpn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN0BP bn0 0 3.5f
XMSN0 bn0 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN0 bn0 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN0 bn0 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN1 tpn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN1BP bn1 0 3.5f
XMSN1 bn1 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN1 bn1 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN1 bn1 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN2 tpn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN2BP bn2 0 3.5f
XMSN2 bn2 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN2 bn2 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN2 bn2 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN3 tpn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN3BP bn3 0 3.5f
XMSN3 bn3 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN3 bn3 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN3 bn3 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN4 tpn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN4BP bn4 0 3.5f
XMSN4 bn4 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN4 bn4 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN4 bn4 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN5 tpn bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN5BP bn5 0 3.5f
XMSN5 bn5 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN5 bn5 vdd vrp_off vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN5 bn5 0 vrn_off 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN6 tpn bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN6BP bn6 0 3.5f
XMSN6 bn6 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN6 bn6 0 von 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN7 tpn bn7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN7BP bn7 0 3.5f
XMSN7 bn7 gsn vinn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN7 bn7 0 von 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* off DAC switches see the references, the off flip switches the (idle) OTA outputs at VCM
VRPO vrp_off 0 1.3
VRNO vrn_off 0 0.5
VOP vop 0 0.9
VON von 0 0.9
.save v(sip) v(sin) v(tpp) v(tpn) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7)
.control
set num_threads=1
tran 0.1n 5.55200e-06 0 0.05n
let vcp = (v(bp0)+v(bp1)+v(bp2)+v(bp3)+v(bp4)+v(bp5)+v(bp6)+v(bp7))/8 - v(tpp)
let vcn = (v(bn0)+v(bn1)+v(bn2)+v(bn3)+v(bn4)+v(bn5)+v(bn6)+v(bn7))/8 - v(tpn)
let ep = v(sip) - vcp - 0.3
let en = v(sin) - vcn - 0.3
meas tran ep0 find ep at=2.64500e-08
meas tran en0 find en at=2.64500e-08
meas tran ep1 find ep at=7.64500e-08
meas tran en1 find en at=7.64500e-08
meas tran ep2 find ep at=1.26450e-07
meas tran en2 find en at=1.26450e-07
meas tran ep3 find ep at=1.76450e-07
meas tran en3 find en at=1.76450e-07
meas tran ep4 find ep at=2.26450e-07
meas tran en4 find en at=2.26450e-07
meas tran ep5 find ep at=2.76450e-07
meas tran en5 find en at=2.76450e-07
meas tran ep6 find ep at=3.26450e-07
meas tran en6 find en at=3.26450e-07
meas tran ep7 find ep at=3.76450e-07
meas tran en7 find en at=3.76450e-07
meas tran ep8 find ep at=4.26450e-07
meas tran en8 find en at=4.26450e-07
meas tran ep9 find ep at=4.76450e-07
meas tran en9 find en at=4.76450e-07
let slope = 2e+07
let tp0 = (ep0 - ep5)/(2*slope)*1e9
let tn0 = (en5 - en0)/(2*slope)*1e9
let tp1 = (ep1 - ep6)/(2*slope)*1e9
let tn1 = (en6 - en1)/(2*slope)*1e9
let tp2 = (ep2 - ep7)/(2*slope)*1e9
let tn2 = (en7 - en2)/(2*slope)*1e9
let tp3 = (ep3 - ep8)/(2*slope)*1e9
let tn3 = (en8 - en3)/(2*slope)*1e9
let tp4 = (ep4 - ep9)/(2*slope)*1e9
let tn4 = (en9 - en4)/(2*slope)*1e9
let tausp = vector(5)
let tausn = vector(5)
let tausp[0] = tp0
let tausn[0] = tn0
let tausp[1] = tp1
let tausn[1] = tn1
let tausp[2] = tp2
let tausn[2] = tn2
let tausp[3] = tp3
let tausn[3] = tn3
let tausp[4] = tp4
let tausn[4] = tn4
let sprp = vecmax(tausp) - vecmin(tausp)
let sprn = vecmax(tausn) - vecmin(tausn)
let track_spread_ns = sprp
if sprn > sprp
  let track_spread_ns = sprn
end
echo "tau_p_05 = $&tp0"
echo "tau_p_07 = $&tp1"
echo "tau_p_09 = $&tp2"
echo "tau_p_11 = $&tp3"
echo "tau_p_13 = $&tp4"
let re1 = 0
let im1 = 0
let re3 = 0
let im3 = 0
meas tran x0 find vcp at=5.76450e-07
meas tran y0 find vcn at=5.76450e-07
let d = x0 - y0
let re1 = re1 + d*(1.000000000)
let im1 = im1 + d*(0.000000000)
let re3 = re3 + d*(1.000000000)
let im3 = im3 + d*(0.000000000)
meas tran x1 find vcp at=6.26450e-07
meas tran y1 find vcn at=6.26450e-07
let d = x1 - y1
let re1 = re1 + d*(-0.998026728)
let im1 = im1 + d*(0.062790520)
let re3 = re3 + d*(-0.982287251)
let im3 = im3 + d*(0.187381315)
meas tran x2 find vcp at=6.76450e-07
meas tran y2 find vcn at=6.76450e-07
let d = x2 - y2
let re1 = re1 + d*(0.992114701)
let im1 = im1 + d*(-0.125333234)
let re3 = re3 + d*(0.929776486)
let im3 = im3 + d*(-0.368124553)
meas tran x3 find vcp at=7.26450e-07
meas tran y3 find vcn at=7.26450e-07
let d = x3 - y3
let re1 = re1 + d*(-0.982287251)
let im1 = im1 + d*(0.187381315)
let re3 = re3 + d*(-0.844327926)
let im3 = im3 + d*(0.535826795)
meas tran x4 find vcp at=7.76450e-07
meas tran y4 find vcn at=7.76450e-07
let d = x4 - y4
let re1 = re1 + d*(0.968583161)
let im1 = im1 + d*(-0.248689887)
let re3 = re3 + d*(0.728968627)
let im3 = im3 + d*(-0.684547106)
meas tran x5 find vcp at=8.26450e-07
meas tran y5 find vcn at=8.26450e-07
let d = x5 - y5
let re1 = re1 + d*(-0.951056516)
let im1 = im1 + d*(0.309016994)
let re3 = re3 + d*(-0.587785252)
let im3 = im3 + d*(0.809016994)
meas tran x6 find vcp at=8.76450e-07
meas tran y6 find vcn at=8.76450e-07
let d = x6 - y6
let re1 = re1 + d*(0.929776486)
let im1 = im1 + d*(-0.368124553)
let re3 = re3 + d*(0.425779292)
let im3 = im3 + d*(-0.904827052)
meas tran x7 find vcp at=9.26450e-07
meas tran y7 find vcn at=9.26450e-07
let d = x7 - y7
let re1 = re1 + d*(-0.904827052)
let im1 = im1 + d*(0.425779292)
let re3 = re3 + d*(-0.248689887)
let im3 = im3 + d*(0.968583161)
meas tran x8 find vcp at=9.76450e-07
meas tran y8 find vcn at=9.76450e-07
let d = x8 - y8
let re1 = re1 + d*(0.876306680)
let im1 = im1 + d*(-0.481753674)
let re3 = re3 + d*(0.062790520)
let im3 = im3 + d*(-0.998026728)
meas tran x9 find vcp at=1.02645e-06
meas tran y9 find vcn at=1.02645e-06
let d = x9 - y9
let re1 = re1 + d*(-0.844327926)
let im1 = im1 + d*(0.535826795)
let re3 = re3 + d*(0.125333234)
let im3 = im3 + d*(0.992114701)
meas tran x10 find vcp at=1.07645e-06
meas tran y10 find vcn at=1.07645e-06
let d = x10 - y10
let re1 = re1 + d*(0.809016994)
let im1 = im1 + d*(-0.587785252)
let re3 = re3 + d*(-0.309016994)
let im3 = im3 + d*(-0.951056516)
meas tran x11 find vcp at=1.12645e-06
meas tran y11 find vcn at=1.12645e-06
let d = x11 - y11
let re1 = re1 + d*(-0.770513243)
let im1 = im1 + d*(0.637423990)
let re3 = re3 + d*(0.481753674)
let im3 = im3 + d*(0.876306680)
meas tran x12 find vcp at=1.17645e-06
meas tran y12 find vcn at=1.17645e-06
let d = x12 - y12
let re1 = re1 + d*(0.728968627)
let im1 = im1 + d*(-0.684547106)
let re3 = re3 + d*(-0.637423990)
let im3 = im3 + d*(-0.770513243)
meas tran x13 find vcp at=1.22645e-06
meas tran y13 find vcn at=1.22645e-06
let d = x13 - y13
let re1 = re1 + d*(-0.684547106)
let im1 = im1 + d*(0.728968627)
let re3 = re3 + d*(0.770513243)
let im3 = im3 + d*(0.637423990)
meas tran x14 find vcp at=1.27645e-06
meas tran y14 find vcn at=1.27645e-06
let d = x14 - y14
let re1 = re1 + d*(0.637423990)
let im1 = im1 + d*(-0.770513243)
let re3 = re3 + d*(-0.876306680)
let im3 = im3 + d*(-0.481753674)
meas tran x15 find vcp at=1.32645e-06
meas tran y15 find vcn at=1.32645e-06
let d = x15 - y15
let re1 = re1 + d*(-0.587785252)
let im1 = im1 + d*(0.809016994)
let re3 = re3 + d*(0.951056516)
let im3 = im3 + d*(0.309016994)
meas tran x16 find vcp at=1.37645e-06
meas tran y16 find vcn at=1.37645e-06
let d = x16 - y16
let re1 = re1 + d*(0.535826795)
let im1 = im1 + d*(-0.844327926)
let re3 = re3 + d*(-0.992114701)
let im3 = im3 + d*(-0.125333234)
meas tran x17 find vcp at=1.42645e-06
meas tran y17 find vcn at=1.42645e-06
let d = x17 - y17
let re1 = re1 + d*(-0.481753674)
let im1 = im1 + d*(0.876306680)
let re3 = re3 + d*(0.998026728)
let im3 = im3 + d*(-0.062790520)
meas tran x18 find vcp at=1.47645e-06
meas tran y18 find vcn at=1.47645e-06
let d = x18 - y18
let re1 = re1 + d*(0.425779292)
let im1 = im1 + d*(-0.904827052)
let re3 = re3 + d*(-0.968583161)
let im3 = im3 + d*(0.248689887)
meas tran x19 find vcp at=1.52645e-06
meas tran y19 find vcn at=1.52645e-06
let d = x19 - y19
let re1 = re1 + d*(-0.368124553)
let im1 = im1 + d*(0.929776486)
let re3 = re3 + d*(0.904827052)
let im3 = im3 + d*(-0.425779292)
meas tran x20 find vcp at=1.57645e-06
meas tran y20 find vcn at=1.57645e-06
let d = x20 - y20
let re1 = re1 + d*(0.309016994)
let im1 = im1 + d*(-0.951056516)
let re3 = re3 + d*(-0.809016994)
let im3 = im3 + d*(0.587785252)
meas tran x21 find vcp at=1.62645e-06
meas tran y21 find vcn at=1.62645e-06
let d = x21 - y21
let re1 = re1 + d*(-0.248689887)
let im1 = im1 + d*(0.968583161)
let re3 = re3 + d*(0.684547106)
let im3 = im3 + d*(-0.728968627)
meas tran x22 find vcp at=1.67645e-06
meas tran y22 find vcn at=1.67645e-06
let d = x22 - y22
let re1 = re1 + d*(0.187381315)
let im1 = im1 + d*(-0.982287251)
let re3 = re3 + d*(-0.535826795)
let im3 = im3 + d*(0.844327926)
meas tran x23 find vcp at=1.72645e-06
meas tran y23 find vcn at=1.72645e-06
let d = x23 - y23
let re1 = re1 + d*(-0.125333234)
let im1 = im1 + d*(0.992114701)
let re3 = re3 + d*(0.368124553)
let im3 = im3 + d*(-0.929776486)
meas tran x24 find vcp at=1.77645e-06
meas tran y24 find vcn at=1.77645e-06
let d = x24 - y24
let re1 = re1 + d*(0.062790520)
let im1 = im1 + d*(-0.998026728)
let re3 = re3 + d*(-0.187381315)
let im3 = im3 + d*(0.982287251)
meas tran x25 find vcp at=1.82645e-06
meas tran y25 find vcn at=1.82645e-06
let d = x25 - y25
let re1 = re1 + d*(0.000000000)
let im1 = im1 + d*(1.000000000)
let re3 = re3 + d*(0.000000000)
let im3 = im3 + d*(-1.000000000)
meas tran x26 find vcp at=1.87645e-06
meas tran y26 find vcn at=1.87645e-06
let d = x26 - y26
let re1 = re1 + d*(-0.062790520)
let im1 = im1 + d*(-0.998026728)
let re3 = re3 + d*(0.187381315)
let im3 = im3 + d*(0.982287251)
meas tran x27 find vcp at=1.92645e-06
meas tran y27 find vcn at=1.92645e-06
let d = x27 - y27
let re1 = re1 + d*(0.125333234)
let im1 = im1 + d*(0.992114701)
let re3 = re3 + d*(-0.368124553)
let im3 = im3 + d*(-0.929776486)
meas tran x28 find vcp at=1.97645e-06
meas tran y28 find vcn at=1.97645e-06
let d = x28 - y28
let re1 = re1 + d*(-0.187381315)
let im1 = im1 + d*(-0.982287251)
let re3 = re3 + d*(0.535826795)
let im3 = im3 + d*(0.844327926)
meas tran x29 find vcp at=2.02645e-06
meas tran y29 find vcn at=2.02645e-06
let d = x29 - y29
let re1 = re1 + d*(0.248689887)
let im1 = im1 + d*(0.968583161)
let re3 = re3 + d*(-0.684547106)
let im3 = im3 + d*(-0.728968627)
meas tran x30 find vcp at=2.07645e-06
meas tran y30 find vcn at=2.07645e-06
let d = x30 - y30
let re1 = re1 + d*(-0.309016994)
let im1 = im1 + d*(-0.951056516)
let re3 = re3 + d*(0.809016994)
let im3 = im3 + d*(0.587785252)
meas tran x31 find vcp at=2.12645e-06
meas tran y31 find vcn at=2.12645e-06
let d = x31 - y31
let re1 = re1 + d*(0.368124553)
let im1 = im1 + d*(0.929776486)
let re3 = re3 + d*(-0.904827052)
let im3 = im3 + d*(-0.425779292)
meas tran x32 find vcp at=2.17645e-06
meas tran y32 find vcn at=2.17645e-06
let d = x32 - y32
let re1 = re1 + d*(-0.425779292)
let im1 = im1 + d*(-0.904827052)
let re3 = re3 + d*(0.968583161)
let im3 = im3 + d*(0.248689887)
meas tran x33 find vcp at=2.22645e-06
meas tran y33 find vcn at=2.22645e-06
let d = x33 - y33
let re1 = re1 + d*(0.481753674)
let im1 = im1 + d*(0.876306680)
let re3 = re3 + d*(-0.998026728)
let im3 = im3 + d*(-0.062790520)
meas tran x34 find vcp at=2.27645e-06
meas tran y34 find vcn at=2.27645e-06
let d = x34 - y34
let re1 = re1 + d*(-0.535826795)
let im1 = im1 + d*(-0.844327926)
let re3 = re3 + d*(0.992114701)
let im3 = im3 + d*(-0.125333234)
meas tran x35 find vcp at=2.32645e-06
meas tran y35 find vcn at=2.32645e-06
let d = x35 - y35
let re1 = re1 + d*(0.587785252)
let im1 = im1 + d*(0.809016994)
let re3 = re3 + d*(-0.951056516)
let im3 = im3 + d*(0.309016994)
meas tran x36 find vcp at=2.37645e-06
meas tran y36 find vcn at=2.37645e-06
let d = x36 - y36
let re1 = re1 + d*(-0.637423990)
let im1 = im1 + d*(-0.770513243)
let re3 = re3 + d*(0.876306680)
let im3 = im3 + d*(-0.481753674)
meas tran x37 find vcp at=2.42645e-06
meas tran y37 find vcn at=2.42645e-06
let d = x37 - y37
let re1 = re1 + d*(0.684547106)
let im1 = im1 + d*(0.728968627)
let re3 = re3 + d*(-0.770513243)
let im3 = im3 + d*(0.637423990)
meas tran x38 find vcp at=2.47645e-06
meas tran y38 find vcn at=2.47645e-06
let d = x38 - y38
let re1 = re1 + d*(-0.728968627)
let im1 = im1 + d*(-0.684547106)
let re3 = re3 + d*(0.637423990)
let im3 = im3 + d*(-0.770513243)
meas tran x39 find vcp at=2.52645e-06
meas tran y39 find vcn at=2.52645e-06
let d = x39 - y39
let re1 = re1 + d*(0.770513243)
let im1 = im1 + d*(0.637423990)
let re3 = re3 + d*(-0.481753674)
let im3 = im3 + d*(0.876306680)
meas tran x40 find vcp at=2.57645e-06
meas tran y40 find vcn at=2.57645e-06
let d = x40 - y40
let re1 = re1 + d*(-0.809016994)
let im1 = im1 + d*(-0.587785252)
let re3 = re3 + d*(0.309016994)
let im3 = im3 + d*(-0.951056516)
meas tran x41 find vcp at=2.62645e-06
meas tran y41 find vcn at=2.62645e-06
let d = x41 - y41
let re1 = re1 + d*(0.844327926)
let im1 = im1 + d*(0.535826795)
let re3 = re3 + d*(-0.125333234)
let im3 = im3 + d*(0.992114701)
meas tran x42 find vcp at=2.67645e-06
meas tran y42 find vcn at=2.67645e-06
let d = x42 - y42
let re1 = re1 + d*(-0.876306680)
let im1 = im1 + d*(-0.481753674)
let re3 = re3 + d*(-0.062790520)
let im3 = im3 + d*(-0.998026728)
meas tran x43 find vcp at=2.72645e-06
meas tran y43 find vcn at=2.72645e-06
let d = x43 - y43
let re1 = re1 + d*(0.904827052)
let im1 = im1 + d*(0.425779292)
let re3 = re3 + d*(0.248689887)
let im3 = im3 + d*(0.968583161)
meas tran x44 find vcp at=2.77645e-06
meas tran y44 find vcn at=2.77645e-06
let d = x44 - y44
let re1 = re1 + d*(-0.929776486)
let im1 = im1 + d*(-0.368124553)
let re3 = re3 + d*(-0.425779292)
let im3 = im3 + d*(-0.904827052)
meas tran x45 find vcp at=2.82645e-06
meas tran y45 find vcn at=2.82645e-06
let d = x45 - y45
let re1 = re1 + d*(0.951056516)
let im1 = im1 + d*(0.309016994)
let re3 = re3 + d*(0.587785252)
let im3 = im3 + d*(0.809016994)
meas tran x46 find vcp at=2.87645e-06
meas tran y46 find vcn at=2.87645e-06
let d = x46 - y46
let re1 = re1 + d*(-0.968583161)
let im1 = im1 + d*(-0.248689887)
let re3 = re3 + d*(-0.728968627)
let im3 = im3 + d*(-0.684547106)
meas tran x47 find vcp at=2.92645e-06
meas tran y47 find vcn at=2.92645e-06
let d = x47 - y47
let re1 = re1 + d*(0.982287251)
let im1 = im1 + d*(0.187381315)
let re3 = re3 + d*(0.844327926)
let im3 = im3 + d*(0.535826795)
meas tran x48 find vcp at=2.97645e-06
meas tran y48 find vcn at=2.97645e-06
let d = x48 - y48
let re1 = re1 + d*(-0.992114701)
let im1 = im1 + d*(-0.125333234)
let re3 = re3 + d*(-0.929776486)
let im3 = im3 + d*(-0.368124553)
meas tran x49 find vcp at=3.02645e-06
meas tran y49 find vcn at=3.02645e-06
let d = x49 - y49
let re1 = re1 + d*(0.998026728)
let im1 = im1 + d*(0.062790520)
let re3 = re3 + d*(0.982287251)
let im3 = im3 + d*(0.187381315)
meas tran x50 find vcp at=3.07645e-06
meas tran y50 find vcn at=3.07645e-06
let d = x50 - y50
let re1 = re1 + d*(-1.000000000)
let im1 = im1 + d*(0.000000000)
let re3 = re3 + d*(-1.000000000)
let im3 = im3 + d*(-0.000000000)
meas tran x51 find vcp at=3.12645e-06
meas tran y51 find vcn at=3.12645e-06
let d = x51 - y51
let re1 = re1 + d*(0.998026728)
let im1 = im1 + d*(-0.062790520)
let re3 = re3 + d*(0.982287251)
let im3 = im3 + d*(-0.187381315)
meas tran x52 find vcp at=3.17645e-06
meas tran y52 find vcn at=3.17645e-06
let d = x52 - y52
let re1 = re1 + d*(-0.992114701)
let im1 = im1 + d*(0.125333234)
let re3 = re3 + d*(-0.929776486)
let im3 = im3 + d*(0.368124553)
meas tran x53 find vcp at=3.22645e-06
meas tran y53 find vcn at=3.22645e-06
let d = x53 - y53
let re1 = re1 + d*(0.982287251)
let im1 = im1 + d*(-0.187381315)
let re3 = re3 + d*(0.844327926)
let im3 = im3 + d*(-0.535826795)
meas tran x54 find vcp at=3.27645e-06
meas tran y54 find vcn at=3.27645e-06
let d = x54 - y54
let re1 = re1 + d*(-0.968583161)
let im1 = im1 + d*(0.248689887)
let re3 = re3 + d*(-0.728968627)
let im3 = im3 + d*(0.684547106)
meas tran x55 find vcp at=3.32645e-06
meas tran y55 find vcn at=3.32645e-06
let d = x55 - y55
let re1 = re1 + d*(0.951056516)
let im1 = im1 + d*(-0.309016994)
let re3 = re3 + d*(0.587785252)
let im3 = im3 + d*(-0.809016994)
meas tran x56 find vcp at=3.37645e-06
meas tran y56 find vcn at=3.37645e-06
let d = x56 - y56
let re1 = re1 + d*(-0.929776486)
let im1 = im1 + d*(0.368124553)
let re3 = re3 + d*(-0.425779292)
let im3 = im3 + d*(0.904827052)
meas tran x57 find vcp at=3.42645e-06
meas tran y57 find vcn at=3.42645e-06
let d = x57 - y57
let re1 = re1 + d*(0.904827052)
let im1 = im1 + d*(-0.425779292)
let re3 = re3 + d*(0.248689887)
let im3 = im3 + d*(-0.968583161)
meas tran x58 find vcp at=3.47645e-06
meas tran y58 find vcn at=3.47645e-06
let d = x58 - y58
let re1 = re1 + d*(-0.876306680)
let im1 = im1 + d*(0.481753674)
let re3 = re3 + d*(-0.062790520)
let im3 = im3 + d*(0.998026728)
meas tran x59 find vcp at=3.52645e-06
meas tran y59 find vcn at=3.52645e-06
let d = x59 - y59
let re1 = re1 + d*(0.844327926)
let im1 = im1 + d*(-0.535826795)
let re3 = re3 + d*(-0.125333234)
let im3 = im3 + d*(-0.992114701)
meas tran x60 find vcp at=3.57645e-06
meas tran y60 find vcn at=3.57645e-06
let d = x60 - y60
let re1 = re1 + d*(-0.809016994)
let im1 = im1 + d*(0.587785252)
let re3 = re3 + d*(0.309016994)
let im3 = im3 + d*(0.951056516)
meas tran x61 find vcp at=3.62645e-06
meas tran y61 find vcn at=3.62645e-06
let d = x61 - y61
let re1 = re1 + d*(0.770513243)
let im1 = im1 + d*(-0.637423990)
let re3 = re3 + d*(-0.481753674)
let im3 = im3 + d*(-0.876306680)
meas tran x62 find vcp at=3.67645e-06
meas tran y62 find vcn at=3.67645e-06
let d = x62 - y62
let re1 = re1 + d*(-0.728968627)
let im1 = im1 + d*(0.684547106)
let re3 = re3 + d*(0.637423990)
let im3 = im3 + d*(0.770513243)
meas tran x63 find vcp at=3.72645e-06
meas tran y63 find vcn at=3.72645e-06
let d = x63 - y63
let re1 = re1 + d*(0.684547106)
let im1 = im1 + d*(-0.728968627)
let re3 = re3 + d*(-0.770513243)
let im3 = im3 + d*(-0.637423990)
meas tran x64 find vcp at=3.77645e-06
meas tran y64 find vcn at=3.77645e-06
let d = x64 - y64
let re1 = re1 + d*(-0.637423990)
let im1 = im1 + d*(0.770513243)
let re3 = re3 + d*(0.876306680)
let im3 = im3 + d*(0.481753674)
meas tran x65 find vcp at=3.82645e-06
meas tran y65 find vcn at=3.82645e-06
let d = x65 - y65
let re1 = re1 + d*(0.587785252)
let im1 = im1 + d*(-0.809016994)
let re3 = re3 + d*(-0.951056516)
let im3 = im3 + d*(-0.309016994)
meas tran x66 find vcp at=3.87645e-06
meas tran y66 find vcn at=3.87645e-06
let d = x66 - y66
let re1 = re1 + d*(-0.535826795)
let im1 = im1 + d*(0.844327926)
let re3 = re3 + d*(0.992114701)
let im3 = im3 + d*(0.125333234)
meas tran x67 find vcp at=3.92645e-06
meas tran y67 find vcn at=3.92645e-06
let d = x67 - y67
let re1 = re1 + d*(0.481753674)
let im1 = im1 + d*(-0.876306680)
let re3 = re3 + d*(-0.998026728)
let im3 = im3 + d*(0.062790520)
meas tran x68 find vcp at=3.97645e-06
meas tran y68 find vcn at=3.97645e-06
let d = x68 - y68
let re1 = re1 + d*(-0.425779292)
let im1 = im1 + d*(0.904827052)
let re3 = re3 + d*(0.968583161)
let im3 = im3 + d*(-0.248689887)
meas tran x69 find vcp at=4.02645e-06
meas tran y69 find vcn at=4.02645e-06
let d = x69 - y69
let re1 = re1 + d*(0.368124553)
let im1 = im1 + d*(-0.929776486)
let re3 = re3 + d*(-0.904827052)
let im3 = im3 + d*(0.425779292)
meas tran x70 find vcp at=4.07645e-06
meas tran y70 find vcn at=4.07645e-06
let d = x70 - y70
let re1 = re1 + d*(-0.309016994)
let im1 = im1 + d*(0.951056516)
let re3 = re3 + d*(0.809016994)
let im3 = im3 + d*(-0.587785252)
meas tran x71 find vcp at=4.12645e-06
meas tran y71 find vcn at=4.12645e-06
let d = x71 - y71
let re1 = re1 + d*(0.248689887)
let im1 = im1 + d*(-0.968583161)
let re3 = re3 + d*(-0.684547106)
let im3 = im3 + d*(0.728968627)
meas tran x72 find vcp at=4.17645e-06
meas tran y72 find vcn at=4.17645e-06
let d = x72 - y72
let re1 = re1 + d*(-0.187381315)
let im1 = im1 + d*(0.982287251)
let re3 = re3 + d*(0.535826795)
let im3 = im3 + d*(-0.844327926)
meas tran x73 find vcp at=4.22645e-06
meas tran y73 find vcn at=4.22645e-06
let d = x73 - y73
let re1 = re1 + d*(0.125333234)
let im1 = im1 + d*(-0.992114701)
let re3 = re3 + d*(-0.368124553)
let im3 = im3 + d*(0.929776486)
meas tran x74 find vcp at=4.27645e-06
meas tran y74 find vcn at=4.27645e-06
let d = x74 - y74
let re1 = re1 + d*(-0.062790520)
let im1 = im1 + d*(0.998026728)
let re3 = re3 + d*(0.187381315)
let im3 = im3 + d*(-0.982287251)
meas tran x75 find vcp at=4.32645e-06
meas tran y75 find vcn at=4.32645e-06
let d = x75 - y75
let re1 = re1 + d*(-0.000000000)
let im1 = im1 + d*(-1.000000000)
let re3 = re3 + d*(-0.000000000)
let im3 = im3 + d*(1.000000000)
meas tran x76 find vcp at=4.37645e-06
meas tran y76 find vcn at=4.37645e-06
let d = x76 - y76
let re1 = re1 + d*(0.062790520)
let im1 = im1 + d*(0.998026728)
let re3 = re3 + d*(-0.187381315)
let im3 = im3 + d*(-0.982287251)
meas tran x77 find vcp at=4.42645e-06
meas tran y77 find vcn at=4.42645e-06
let d = x77 - y77
let re1 = re1 + d*(-0.125333234)
let im1 = im1 + d*(-0.992114701)
let re3 = re3 + d*(0.368124553)
let im3 = im3 + d*(0.929776486)
meas tran x78 find vcp at=4.47645e-06
meas tran y78 find vcn at=4.47645e-06
let d = x78 - y78
let re1 = re1 + d*(0.187381315)
let im1 = im1 + d*(0.982287251)
let re3 = re3 + d*(-0.535826795)
let im3 = im3 + d*(-0.844327926)
meas tran x79 find vcp at=4.52645e-06
meas tran y79 find vcn at=4.52645e-06
let d = x79 - y79
let re1 = re1 + d*(-0.248689887)
let im1 = im1 + d*(-0.968583161)
let re3 = re3 + d*(0.684547106)
let im3 = im3 + d*(0.728968627)
meas tran x80 find vcp at=4.57645e-06
meas tran y80 find vcn at=4.57645e-06
let d = x80 - y80
let re1 = re1 + d*(0.309016994)
let im1 = im1 + d*(0.951056516)
let re3 = re3 + d*(-0.809016994)
let im3 = im3 + d*(-0.587785252)
meas tran x81 find vcp at=4.62645e-06
meas tran y81 find vcn at=4.62645e-06
let d = x81 - y81
let re1 = re1 + d*(-0.368124553)
let im1 = im1 + d*(-0.929776486)
let re3 = re3 + d*(0.904827052)
let im3 = im3 + d*(0.425779292)
meas tran x82 find vcp at=4.67645e-06
meas tran y82 find vcn at=4.67645e-06
let d = x82 - y82
let re1 = re1 + d*(0.425779292)
let im1 = im1 + d*(0.904827052)
let re3 = re3 + d*(-0.968583161)
let im3 = im3 + d*(-0.248689887)
meas tran x83 find vcp at=4.72645e-06
meas tran y83 find vcn at=4.72645e-06
let d = x83 - y83
let re1 = re1 + d*(-0.481753674)
let im1 = im1 + d*(-0.876306680)
let re3 = re3 + d*(0.998026728)
let im3 = im3 + d*(0.062790520)
meas tran x84 find vcp at=4.77645e-06
meas tran y84 find vcn at=4.77645e-06
let d = x84 - y84
let re1 = re1 + d*(0.535826795)
let im1 = im1 + d*(0.844327926)
let re3 = re3 + d*(-0.992114701)
let im3 = im3 + d*(0.125333234)
meas tran x85 find vcp at=4.82645e-06
meas tran y85 find vcn at=4.82645e-06
let d = x85 - y85
let re1 = re1 + d*(-0.587785252)
let im1 = im1 + d*(-0.809016994)
let re3 = re3 + d*(0.951056516)
let im3 = im3 + d*(-0.309016994)
meas tran x86 find vcp at=4.87645e-06
meas tran y86 find vcn at=4.87645e-06
let d = x86 - y86
let re1 = re1 + d*(0.637423990)
let im1 = im1 + d*(0.770513243)
let re3 = re3 + d*(-0.876306680)
let im3 = im3 + d*(0.481753674)
meas tran x87 find vcp at=4.92645e-06
meas tran y87 find vcn at=4.92645e-06
let d = x87 - y87
let re1 = re1 + d*(-0.684547106)
let im1 = im1 + d*(-0.728968627)
let re3 = re3 + d*(0.770513243)
let im3 = im3 + d*(-0.637423990)
meas tran x88 find vcp at=4.97645e-06
meas tran y88 find vcn at=4.97645e-06
let d = x88 - y88
let re1 = re1 + d*(0.728968627)
let im1 = im1 + d*(0.684547106)
let re3 = re3 + d*(-0.637423990)
let im3 = im3 + d*(0.770513243)
meas tran x89 find vcp at=5.02645e-06
meas tran y89 find vcn at=5.02645e-06
let d = x89 - y89
let re1 = re1 + d*(-0.770513243)
let im1 = im1 + d*(-0.637423990)
let re3 = re3 + d*(0.481753674)
let im3 = im3 + d*(-0.876306680)
meas tran x90 find vcp at=5.07645e-06
meas tran y90 find vcn at=5.07645e-06
let d = x90 - y90
let re1 = re1 + d*(0.809016994)
let im1 = im1 + d*(0.587785252)
let re3 = re3 + d*(-0.309016994)
let im3 = im3 + d*(0.951056516)
meas tran x91 find vcp at=5.12645e-06
meas tran y91 find vcn at=5.12645e-06
let d = x91 - y91
let re1 = re1 + d*(-0.844327926)
let im1 = im1 + d*(-0.535826795)
let re3 = re3 + d*(0.125333234)
let im3 = im3 + d*(-0.992114701)
meas tran x92 find vcp at=5.17645e-06
meas tran y92 find vcn at=5.17645e-06
let d = x92 - y92
let re1 = re1 + d*(0.876306680)
let im1 = im1 + d*(0.481753674)
let re3 = re3 + d*(0.062790520)
let im3 = im3 + d*(0.998026728)
meas tran x93 find vcp at=5.22645e-06
meas tran y93 find vcn at=5.22645e-06
let d = x93 - y93
let re1 = re1 + d*(-0.904827052)
let im1 = im1 + d*(-0.425779292)
let re3 = re3 + d*(-0.248689887)
let im3 = im3 + d*(-0.968583161)
meas tran x94 find vcp at=5.27645e-06
meas tran y94 find vcn at=5.27645e-06
let d = x94 - y94
let re1 = re1 + d*(0.929776486)
let im1 = im1 + d*(0.368124553)
let re3 = re3 + d*(0.425779292)
let im3 = im3 + d*(0.904827052)
meas tran x95 find vcp at=5.32645e-06
meas tran y95 find vcn at=5.32645e-06
let d = x95 - y95
let re1 = re1 + d*(-0.951056516)
let im1 = im1 + d*(-0.309016994)
let re3 = re3 + d*(-0.587785252)
let im3 = im3 + d*(-0.809016994)
meas tran x96 find vcp at=5.37645e-06
meas tran y96 find vcn at=5.37645e-06
let d = x96 - y96
let re1 = re1 + d*(0.968583161)
let im1 = im1 + d*(0.248689887)
let re3 = re3 + d*(0.728968627)
let im3 = im3 + d*(0.684547106)
meas tran x97 find vcp at=5.42645e-06
meas tran y97 find vcn at=5.42645e-06
let d = x97 - y97
let re1 = re1 + d*(-0.982287251)
let im1 = im1 + d*(-0.187381315)
let re3 = re3 + d*(-0.844327926)
let im3 = im3 + d*(-0.535826795)
meas tran x98 find vcp at=5.47645e-06
meas tran y98 find vcn at=5.47645e-06
let d = x98 - y98
let re1 = re1 + d*(0.992114701)
let im1 = im1 + d*(0.125333234)
let re3 = re3 + d*(0.929776486)
let im3 = im3 + d*(0.368124553)
meas tran x99 find vcp at=5.52645e-06
meas tran y99 find vcn at=5.52645e-06
let d = x99 - y99
let re1 = re1 + d*(-0.998026728)
let im1 = im1 + d*(-0.062790520)
let re3 = re3 + d*(-0.982287251)
let im3 = im3 + d*(-0.187381315)
let hd3_dbc = 10*log10((re3*re3 + im3*im3)/(re1*re1 + im1*im1))
let amp_v = 2*sqrt(re1*re1 + im1*im1)/100
echo "amp_v = $&amp_v"
echo "hd3_dbc = $&hd3_dbc"
let hd3_below_db = -hd3_dbc
echo "hd3_below_db = $&hd3_below_db"
echo "track_spread_ns = $&track_spread_ns"
.endc
.end
