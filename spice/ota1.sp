* ota1: stage-1 OTA, two-stage fully differential Miller with switched-capacitor CMFB
* OUTP - OUTN = +A*(INP - INN); the MDAC feeds OUTP back to INN. VC, GOP, GON, GCM and PRE are inner nodes
* brought out so that static benches can set them; they are left open in use.
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IB CK1 CK2 PDB VC GOP GON GCM PRE

* ---- bias reference
* 10 uA diode, 1.67 uA/um at L = 0.5 (gm/ID about 11); every PMOS source below is a multiple of it.
* VBP has no decoupling: a 0.5 pF MIM held it 250 mV off 100 ns after PD release (cmfb_start ss_cold).
XMPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ---- first stage
* tail 140 uA = 14 x MPD; VSD about 0.28 V at VCMI
XMPT T IB VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=6 ad=12.2 as=16.2 pd=85.7 ps=114
* input pair 70 uA each, gm/ID about 11, gm1 0.77 mS; Cgg 45 fF keeps beta near 0.22; body on T
XMP1A V1P INP T T sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XMP1B V1N INN T T sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
* loads 70 uA, gm/ID about 9, gm/gds about 100
XMN3A V1P X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XMN3B V1N X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
* X diode at the tail's real current (84 % of its ratio at VSD 0.28 V): the nominal 3.5:1 left the output
* common mode 12-21 mV high
XMND X X VSS VSS sky130_fd_pr__nfet_01v8 w=2.06 l=0.5 nf=1 ad=0.597 as=0.597 pd=4.7 ps=4.7
* CMFB control, 20 uA = 2 x MPD at VC = VBP
XMPI X VC VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* 0.5 pF on VC sets the CM loop's feedback factor near the DM loop's beta, so both cross together
XCVC VC VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- second stage
* 200 uA at MN3's density, gm5 about 1.8 mS
XMN5A OUTP V1P VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=2 ad=2.46 as=4.93 pd=17.6 ps=35.2
XMN5B OUTN V1N VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=2 ad=2.46 as=4.93 pd=17.6 ps=35.2
* 200 uA = 20 x MPD; VSD 0.41 V at 1.3 V out at ss_cold
XMP6A OUTP IB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=8 ad=17.4 as=21.8 pd=122 ps=153
XMP6B OUTN IB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=8 ad=17.4 as=21.8 pd=122 ps=153
* Miller 230 fF: GBW about 400 MHz with the real load (265 fF gave 347 MHz at ss_cold); bottom plate on V1
XCMA OUTP MA sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
XCMB OUTN MB sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
* nulling resistor 1.2 kohm (0.69 um kit width) puts the Miller zero in the left half plane
XRZA V1P MA VSS sky130_fd_pr__res_high_po w=0.69 l=1.45
XRZB V1N MB VSS sky130_fd_pr__res_high_po w=0.69 l=1.45

* ---- SC CMFB: CC senses the outputs on VC, CS refreshes (1/3 of an error a cycle)
XCCP VC OUTP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCCN VC OUTN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCSP BP AP sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCSN BN AN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* A side to the output in CK2, to VCM in CK1: bootstrapped NMOS, about 1 kohm
XSOP AP GOP OUTP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSON AN GON OUTN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSCP AP GCM VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSCN AN GCM VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* B side to VC in CK2, to VBP in CK1: transmission gates; both levels sit one VSG below VDD, outside the
* mid-rail dead band
XTVPN BP CK2 VC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVPP BP C2B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVNN BN CK2 VC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVNP BN C2B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBPN BP CK1 IB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBPP BP C1B IB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBNN BN CK1 IB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBNP BN C1B IB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The generators run on the raw phases, so they recharge whenever their phase is low, in PD as well
XBOP VDD VSS OUTP GOP CK2 C2B bootsw
XBON VDD VSS OUTN GON CK2 C2B bootsw
XBCM VDD VSS VCM GCM CK1 C1B bootsw
* phase complements
XI1P C1B CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI1N C1B CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2P C2B CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI2N C2B CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- wake refresh boost
* While PRE is high CP joins each CS on the B side, so a refresh leaves CC/(CC+CS+CP) = 0.18 of the error
* instead of 2/3. A larger CP did not settle faster: the outputs rail in every sampling phase and VC
* moves with them.
XCPP AP DP sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCPN AN DN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XTPPN DP PRE BP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPPP DP PREN BP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPNN DN PRE BN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPNP DN PREN BN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- wake timer
XIP1 PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIP2 PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.35 uA into 112 fF: PRE ends 410-450 ns after release (cmfb_start, three corners)
XMPTM T1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCT T1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XMNTR T1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L = 1 so the slow ramp on T1 draws little crowbar current
XIT1 T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3 PREB T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT4 PREB T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PRE passes through an inverter clocked by CK1, so CP leaves only while its B plate sits on VBP; an
* unsynchronised end moved the output common mode by up to 50 mV (cmfb_start tt)
XCI1 NC1 PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCI2 PRE C1B NC1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCI3 PRE CK1 NC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCI4 NC2 PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sets PRE in PD; L = 0.2 keeps its leakage off the held low level
XMPRS PRE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT5 PREN PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT6 PREN PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- power-down
* VBP and VC to VDD, X to VSS. VC floats in PD and would keep MPI on into X; its pull-up is L = 0.2,
* since an L = 0.15 device leaks about 30 nA into VC at ff_hot, an 80 mV CM error against the refresh.
XMPPD IB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPPC VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNPX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota1
