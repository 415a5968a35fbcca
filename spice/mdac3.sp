* mdac3: stages 3 and 4, 1.5 bit, gain 2, flip-around and bottom-plate sampled, mdac1's circuit with two comparators
* VOUTP - VOUTN = 2*(VINP - VINN) - sum_k (2*Tk - 1)*Vref/2. TPP, TPN, GSP, GSN, GFP, GFN and the OTA's VC, GOP,
* GON, GCM, PRE are inner nodes brought out for static benches; they are left open in use.
.subckt mdac3 VDD VSS VINP VINN VOUTP VOUTN T0 T1 R0 R1 VREFP VREFN VCMI VCM IB PS PSB PSE PA PAB PDB TPP TPN GSP GSN GFP GFN VC GOP GON GCM PRE

* ---- OTA: two-stage FD Miller with SC CMFB (CK1 = sampling phase, CK2 = amplify phase) ----
XOTA VDD VSS TPN TPP VOUTP VOUTN VCM IB PS PA PDB VC GOP GON GCM PRE ota3

* ---- bootstrap generators: one per side per phase ----
XBSP VDD VSS VINP GSP PS PSB bootsw
XBSN VDD VSS VINN GSN PS PSB bootsw
XBFP VDD VSS VOUTP GFP PA PAB bootsw
XBFN VDD VSS VOUTN GFN PA PAB bootsw
* generator outputs to their unit switches, about 60 um of metal2 each (estimate)
CWGSP GSP VSS 8f
CWGSN GSN VSS 8f
CWGFP GFP VSS 8f
CWGFN GFN VSS 8f

* ---- top-plate reset to VCMI on PSE (Vgs = VDD - 0.3 V, signal independent) ----
* W=0.5: Ron = 1.12k/0.5 = 2244 ohm at ss_cold; with 50 fF + parasitics RC = 0.13 ns << 2.5 ns
XMRP TPP PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN TPN PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* top-plate wire, estimate: 5 fF per side (array to OTA input, shielded route)
CWTPP TPP VSS 5f
CWTPN TPN VSS 5f

* ---- half units: MIM 2.35x2.35 um = 2 fF/um2*(2.35+0.15)^2 = 12.5 fF ----
* bottom plate (metal3, switch side) to substrate ~5 % plus 1 fF of wire: 1.62 fF, estimate
* input switches: bootstrapped nfet W=0.42 (Vgs ~ 0.88*VDD, Ron about 2619 ohm with body effect at
* 1.3 V), Ron*Chalf = 33 ps; its spread over 0.5-1.3 V keeps the tracking-delay spread < 0.1 ns (R4)
* DAC: pfet W=1 to VREFP: 9933 ohm at ss_cold, RC = 0.14 ns; nfet W=0.42 to VREFN: 4331 ohm, RC = 0.06 ns (limit 2.5 ns; small
* against the OTA's settling time constant, so the DAC adds no visible settling term)
* flip switches: bootstrapped nfet W=0.42, in the feedback path: Ron*Chalf about 33 ps
* P side
* Cs half 0 (comparator 0)
XCP0 TPP BP0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CP0BP BP0 VSS 1.62f
XMSP0 BP0 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP0 BP0 GA0 VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP0 BP0 GBI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cs half 1 (comparator 1)
XCP1 TPP BP1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CP1BP BP1 VSS 1.62f
XMSP1 BP1 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP1 BP1 GA1 VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP1 BP1 GBI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cf half 0: flips to the output in PA
XCP2 TPP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CP2BP BP2 VSS 1.62f
XMSP2 BP2 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFP2 BP2 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cf half 1: flips to the output in PA
XCP3 TPP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CP3BP BP3 VSS 1.62f
XMSP3 BP3 GSP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFP3 BP3 GFP VOUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* N side
* Cs half 0 (comparator 0)
XCN0 TPN BN0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CN0BP BN0 VSS 1.62f
XMSN0 BN0 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN0 BN0 GB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN0 BN0 GAI0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cs half 1 (comparator 1)
XCN1 TPN BN1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CN1BP BN1 VSS 1.62f
XMSN1 BN1 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN1 BN1 GB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN1 BN1 GAI1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cf half 0: flips to the output in PA
XCN2 TPN BN2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CN2BP BN2 VSS 1.62f
XMSN2 BN2 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFN2 BN2 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Cf half 1: flips to the output in PA
XCN3 TPN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CN3BP BN3 VSS 1.62f
XMSN3 BN3 GSN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFN3 BN3 GFN VOUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
.ends mdac3
