* mdac1: stage 1, 2.5 bit, gain 4, flip-around and bottom-plate sampled, with a half-unit thermometer DAC
* VOUTP - VOUTN = 4*(VINP - VINN) - sum_k (2*Tk - 1)*Vref/2. TPP, TPN, GSP, GSN, GFP, GFN and the OTA's VC, GOP,
* GON, GCM, PRE are inner nodes brought out for static benches; they are left open in use.

* DAC gating of one comparator: a half unit closes on PA AND R AND T (or NOT T), so a comparator that has not
* decided leaves it floating and a late decision never reverses it. PMOS at L = 0.2: an off L = 0.15 device
* leaks about 40 nA/um at ff_hot, an L = 0.2 one 0.04 nA/um.
.subckt mdac1_gate T R PA GA GAI GB GBI VDD VSS
* T complement
XMTBP TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GA = NAND(PA, R, T); three-high stack at W = 0.84 drives a W = 4 PMOS in under 0.2 ns
XMGAP0 GA PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP1 GA R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP2 GA T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN0 GA PA GAX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN1 GAX R GAY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN2 GAY T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP GAI GA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN GAI GA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GB = NAND(PA, R, TB); three-high stack at W = 0.84 drives a W = 4 PMOS in under 0.2 ns
XMGBP0 GB PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP1 GB R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP2 GB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN0 GB PA GBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN1 GBX R GBY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN2 GBY TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP GBI GB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN GBI GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends mdac1_gate

.subckt mdac1 VDD VSS VINP VINN VOUTP VOUTN T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 R5 VREFP VREFN VCMI VCM IB PS PSB PSE PA PAB PDB TPP TPN GSP GSN GFP GFN VC GOP GON GCM PRE

* ---- OTA: CK1 = sampling phase, CK2 = amplify phase; its INN is the P-side top plate
XOTA VDD VSS TPN TPP VOUTP VOUTN VCM IB PS PA PDB VC GOP GON GCM PRE ota1

* ---- bootstrap generators, one per side per phase
XBSP VDD VSS VINP GSP PS PSB bootsw
XBSN VDD VSS VINN GSN PS PSB bootsw
XBFP VDD VSS VOUTP GFP PA PAB bootsw
XBFN VDD VSS VOUTN GFN PA PAB bootsw

* ---- top-plate reset to VCMI on PSE, which opens first; Vgs = VDD - 0.3 V, 561 ohm at ss_cold
XMRP TPP PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN TPN PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DAC gating, one per comparator
XG0 T0 R0 PA GA0 GAI0 GB0 GBI0 VDD VSS mdac1_gate
XG1 T1 R1 PA GA1 GAI1 GB1 GBI1 VDD VSS mdac1_gate
XG2 T2 R2 PA GA2 GAI2 GB2 GBI2 VDD VSS mdac1_gate
XG3 T3 R3 PA GA3 GAI3 GB3 GBI3 VDD VSS mdac1_gate
XG4 T4 R4 PA GA4 GAI4 GB4 GBI4 VDD VSS mdac1_gate
XG5 T5 R5 PA GA5 GAI5 GB5 GBI5 VDD VSS mdac1_gate

* ---- half units, 50 fF each (4.85 um square MIM), one instance each so that they mismatch independently
* Input switches: bootstrapped W = 1.5, about 733 ohm at 1.3 V, so Ron*C = 37 ps and the tracking-delay spread
* stays under 0.1 ns. DAC: PMOS W = 4 to VREFP (2.5 kohm at ss_cold) and NMOS W = 1.5 to VREFN (1.2 kohm), RC at
* most 0.14 ns. Flip switches: bootstrapped W = 1.5 in the feedback path.
* P side: Cs halves 0-5 on comparators 0-5, Cf halves 6-7
XCP0 TPP BP0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP0 BP0 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP0 BP0 GA0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP0 BP0 GBI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP1 TPP BP1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP1 BP1 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP1 BP1 GA1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP1 BP1 GBI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP2 TPP BP2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP2 BP2 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP2 BP2 GA2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 BP2 GBI2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP3 TPP BP3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP3 BP3 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP3 BP3 GA3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 BP3 GBI3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP4 TPP BP4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP4 BP4 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP4 BP4 GA4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 BP4 GBI4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP5 TPP BP5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP5 BP5 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP5 BP5 GA5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 BP5 GBI5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP6 TPP BP6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP6 BP6 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP6 BP6 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP7 TPP BP7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSP7 BP7 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP7 BP7 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* N side: Cs halves 0-5 on comparators 0-5, Cf halves 6-7
XCN0 TPN BN0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN0 BN0 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN0 BN0 GB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN0 BN0 GAI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN1 TPN BN1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN1 BN1 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN1 BN1 GB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN1 BN1 GAI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN2 TPN BN2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN2 BN2 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN2 BN2 GB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN2 BN2 GAI2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN3 TPN BN3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN3 BN3 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN3 BN3 GB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN3 BN3 GAI3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN4 TPN BN4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN4 BN4 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN4 BN4 GB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN4 BN4 GAI4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN5 TPN BN5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN5 BN5 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN5 BN5 GB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN5 BN5 GAI5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN6 TPN BN6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN6 BN6 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN6 BN6 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN7 TPN BN7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMSN7 BN7 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN7 BN7 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends mdac1
