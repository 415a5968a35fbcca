* mdac1: stage 1 (2.5 bit, gain 4) flip-around MDAC, bottom-plate sampled, half-unit thermometer DAC.
* Per side: Cs = 6 half units, Cf = 2 half units of 50 fF (MIM, one instance each so that
* they mismatch independently); differential residue VOUT = 4*VIN - sum_k(2*Tk-1)*Vref/2.
* Sampling phase PS: every half unit's bottom plate on VINP/VINN through a bootstrapped NMOS
* (generators XBSP/XBSN, CK = PS); top plates reset to VCMI by NMOS on PSE, which opens first.
* Amplify phase PA: Cf bottom plates flip to VOUTP/VOUTN through bootstrapped NMOS (generators
* XBFP/XBFN, input = the output they connect to); Cs half k goes to VREFP (P side) and VREFN (N side)
* when Tk = 1, the reverse when Tk = 0, closing only on PA AND Rk AND (Tk or NOT Tk): a comparator
* that has not decided leaves its half unit floating, so a late decision never reverses the DAC.
* The OTA (ota1) input at the P-side top plate is its INN: OUTP = +A*(INP-INN).
* Switch sizes from build/gmid/switch_*.csv (Ron*W at rail gate drive): nfet at 0.3 V 1.12 kohm*um,
* at 0.5 V 1.82 kohm*um; pfet at 1.3 V 9.9 kohm*um (ss_cold, the worst of the three corners).
.subckt mdac1 VDD VSS VINP VINN VOUTP VOUTN T0 T1 T2 T3 T4 T5 R0 R1 R2 R3 R4 R5 VREFP VREFN VCMI VCM IB PS PSB PSE PSEB PA PAB PDB

* ---- OTA: two-stage FD Miller with SC CMFB (CK1 = sampling phase, CK2 = amplify phase) ----
XOTA VDD VSS TPN TPP VOUTP VOUTN VCM IB PS PA PDB ota1

* ---- bootstrap generators: one per side per phase ----
XBSP VDD VSS VINP GSP PS PSB bootsw
XBSN VDD VSS VINN GSN PS PSB bootsw
XBFP VDD VSS VOUTP GFP PA PAB bootsw
XBFN VDD VSS VOUTN GFN PA PAB bootsw

* ---- top-plate reset to VCMI on PSE (Vgs = VDD - 0.3 V, signal independent) ----
* W=2: Ron = 1.12k/2 = 561 ohm at ss_cold; with 400 fF + parasitics RC = 0.26 ns << 2.5 ns
XMRP TPP PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN TPN PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top-plate wire, estimate: 15 fF per side (array to OTA input, shielded route)
CWTPP TPP VSS 15f
CWTPN TPN VSS 15f

* ---- half units: MIM 4.85x4.85 um = 2 fF/um2*(4.85+0.15)^2 = 50 fF ----
* bottom plate (metal3, switch side) to substrate ~5 % plus 1 fF of wire: 3.5 fF, estimate
* input switches: bootstrapped nfet W=1.5 (Vgs ~ 0.88*VDD, Ron about 733 ohm with body effect at
* 1.3 V), Ron*Chalf = 37 ps; its spread over 0.5-1.3 V keeps the tracking-delay spread < 0.1 ns (R4)
* DAC: pfet W=4 to VREFP: 2483 ohm at ss_cold, RC = 0.14 ns; nfet W=1.5 to VREFN: 1213 ohm, RC = 0.07 ns (limit 2.5 ns; small
* against the OTA's settling time constant, so the DAC adds no visible settling term)
* flip switches: bootstrapped nfet W=1.5, in the feedback path: Ron*Chalf about 37 ps
* P side
* Cs half 0 (comparator 0)
XCP0 TPP BP0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP0BP BP0 VSS 3.5f
XMSP0 BP0 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP0 BP0 GA0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP0 BP0 GBI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 1 (comparator 1)
XCP1 TPP BP1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP1BP BP1 VSS 3.5f
XMSP1 BP1 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP1 BP1 GA1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP1 BP1 GBI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 2 (comparator 2)
XCP2 TPP BP2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP2BP BP2 VSS 3.5f
XMSP2 BP2 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP2 BP2 GA2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 BP2 GBI2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 3 (comparator 3)
XCP3 TPP BP3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP3BP BP3 VSS 3.5f
XMSP3 BP3 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP3 BP3 GA3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 BP3 GBI3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 4 (comparator 4)
XCP4 TPP BP4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP4BP BP4 VSS 3.5f
XMSP4 BP4 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP4 BP4 GA4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 BP4 GBI4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 5 (comparator 5)
XCP5 TPP BP5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP5BP BP5 VSS 3.5f
XMSP5 BP5 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP5 BP5 GA5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 BP5 GBI5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cf half 0: flips to the output in PA
XCP6 TPP BP6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP6BP BP6 VSS 3.5f
XMSP6 BP6 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP6 BP6 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cf half 1: flips to the output in PA
XCP7 TPP BP7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CP7BP BP7 VSS 3.5f
XMSP7 BP7 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFP7 BP7 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* N side
* Cs half 0 (comparator 0)
XCN0 TPN BN0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN0BP BN0 VSS 3.5f
XMSN0 BN0 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN0 BN0 GB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN0 BN0 GAI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 1 (comparator 1)
XCN1 TPN BN1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN1BP BN1 VSS 3.5f
XMSN1 BN1 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN1 BN1 GB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN1 BN1 GAI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 2 (comparator 2)
XCN2 TPN BN2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN2BP BN2 VSS 3.5f
XMSN2 BN2 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN2 BN2 GB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN2 BN2 GAI2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 3 (comparator 3)
XCN3 TPN BN3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN3BP BN3 VSS 3.5f
XMSN3 BN3 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN3 BN3 GB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN3 BN3 GAI3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 4 (comparator 4)
XCN4 TPN BN4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN4BP BN4 VSS 3.5f
XMSN4 BN4 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN4 BN4 GB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN4 BN4 GAI4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cs half 5 (comparator 5)
XCN5 TPN BN5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN5BP BN5 VSS 3.5f
XMSN5 BN5 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN5 BN5 GB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN5 BN5 GAI5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cf half 0: flips to the output in PA
XCN6 TPN BN6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN6BP BN6 VSS 3.5f
XMSN6 BN6 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN6 BN6 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cf half 1: flips to the output in PA
XCN7 TPN BN7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CN7BP BN7 VSS 3.5f
XMSN7 BN7 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMFN7 BN7 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- DAC gating, one set per comparator: static CMOS from kit devices ----
* TBk = NOT Tk; GAk = NAND(PA,Rk,Tk); GBk = NAND(PA,Rk,TBk); GAIk = NOT GAk; GBIk = NOT GBk.
* Minimum devices (NAND3 stack nfet W=0.84): each gate drives at most a W=4 pfet (~8 fF) in < 0.2 ns.
* PA low (sampling, power-down) leaves every DAC switch open. Logic PMOS at L = 0.2: an off L = 0.15
* pfet leaks about 40 nA/um at ff 85 C 1.89 V, an L = 0.2 one about 0.04 nA/um (power-down budget).
* comparator 0
XMTBP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP00 GA0 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP01 GA0 R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP02 GA0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN00 GA0 PA GA0x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN01 GA0x R0 GA0y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN02 GA0y T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP0 GAI0 GA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN0 GAI0 GA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP00 GB0 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP01 GB0 R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP02 GB0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN00 GB0 PA GB0x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN01 GB0x R0 GB0y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN02 GB0y TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP0 GBI0 GB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN0 GBI0 GB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator 1
XMTBP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP10 GA1 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP11 GA1 R1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP12 GA1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN10 GA1 PA GA1x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN11 GA1x R1 GA1y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN12 GA1y T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP1 GAI1 GA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN1 GAI1 GA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP10 GB1 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP11 GB1 R1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP12 GB1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN10 GB1 PA GB1x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN11 GB1x R1 GB1y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN12 GB1y TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP1 GBI1 GB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN1 GBI1 GB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator 2
XMTBP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP20 GA2 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP21 GA2 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP22 GA2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN20 GA2 PA GA2x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN21 GA2x R2 GA2y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN22 GA2y T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP2 GAI2 GA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN2 GAI2 GA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP20 GB2 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP21 GB2 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP22 GB2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN20 GB2 PA GB2x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN21 GB2x R2 GB2y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN22 GB2y TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP2 GBI2 GB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN2 GBI2 GB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator 3
XMTBP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP30 GA3 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP31 GA3 R3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP32 GA3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN30 GA3 PA GA3x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN31 GA3x R3 GA3y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN32 GA3y T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP3 GAI3 GA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN3 GAI3 GA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP30 GB3 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP31 GB3 R3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP32 GB3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN30 GB3 PA GB3x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN31 GB3x R3 GB3y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN32 GB3y TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP3 GBI3 GB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN3 GBI3 GB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator 4
XMTBP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP40 GA4 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP41 GA4 R4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP42 GA4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN40 GA4 PA GA4x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN41 GA4x R4 GA4y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN42 GA4y T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP4 GAI4 GA4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN4 GAI4 GA4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP40 GB4 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP41 GB4 R4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP42 GB4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN40 GB4 PA GB4x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN41 GB4x R4 GB4y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN42 GB4y TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP4 GBI4 GB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN4 GBI4 GB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator 5
XMTBP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTBN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP50 GA5 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP51 GA5 R5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP52 GA5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN50 GA5 PA GA5x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN51 GA5x R5 GA5y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAN52 GA5y T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIP5 GAI5 GA5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGAIN5 GAI5 GA5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP50 GB5 PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP51 GB5 R5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP52 GB5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBN50 GB5 PA GB5x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN51 GB5x R5 GB5y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN52 GB5y TB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIP5 GBI5 GB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBIN5 GBI5 GB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends mdac1
