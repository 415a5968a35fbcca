* ota2: stage-2 OTA, two-stage fully differential Miller with switched-capacitor CMFB, ota1's topology
* OUTP - OUTN = +A*(INP - INN). VC, GOP, GON, GCM and PRE are inner nodes brought out so that static
* benches can set them; they are left open in use.
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IB CK1 CK2 PDB VC GOP GON GCM PRE

* ================= bias reference
* MPD: 10 uA IB reference diode, W/L = 6/0.5: 1.67 uA/um, gm/ID about 11 (pfet L=0.5 tt table: ID/W 2.15 at
* gm/ID 10, 1.25 at 12); every PMOS current source below is a multiple of this density at L = 0.5
XMPD IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* No VBP decoupling capacitor: the gates of the PMOS sources hold VBP to VDD, and VBP slews down from
* VDD on the 10 uA reference at each wake (a 0.5 pF MIM here kept VBP 250 mV off at 100 ns after
* release, cmfb_start ss_cold)

* ================= first stage
* MPT: tail 70 uA = 7 x MPD; VSD about 0.28 V (VCMI replica), VDSAT about 0.18 V at gm/ID 11
XMPT T IB VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3
* MP1A/B: 35 uA each, W/L = 12/0.3: 2.9 uA/um, gm/ID about 11 (pfet L=0.3 tt table: ID/W 3.4 at gm/ID 10,
* 2.0 at 12): gm1 about 0.39 mS; Cgg about 22 fF (fT 2.8 GHz) keeps beta near 0.4. Body on T (own n-well)
* lowers VSG by the body effect at ss_cold.
XMP1A V1P INP T T sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMP1B V1N INN T T sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* MN3A/B: first-stage loads 35 uA, W/L = 3/0.5: 11.7 uA/um, gm/ID about 9 (nfet L=0.5 tt table: ID/W 13.5 at
* gm/ID 8, 8.7 at 10); gm/gds about 100
XMN3A V1P X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3B V1N X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MND: X diode, 10 uA from MPI at VC = VBP; W set to the tail's real current (about 84 % of its ratio, VSD
* 0.28 V) at MN3's density, not to the nominal 3.5:1, which left +12 to +21 mV of output CM error
XMND X X VSS VSS sky130_fd_pr__nfet_01v8 w=1.07 l=0.5 nf=1 ad=0.31 as=0.31 pd=2.72 ps=2.72
* MPI: CMFB control, 10 uA = 1 x MPD at VC = VBP
XMPI X VC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* CM loop attenuation: VC to VDD, 10x10 um MIM 0.2 pF. The CM forward transconductance into each V1 is
* 2.8*gm(MPI) = 0.39 mS, about gm1; with CC + CS = 45 fF per side the CM feedback factor is about 0.3,
* so the CM loop crosses near the DM loop and keeps its phase margin
XCVC VC VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* first-stage output wiring (estimate, plain capacitors)
CW1P V1P VSS 5f
CW1N V1N VSS 5f

* ================= second stage
* MN5A/B: 100 uA, at MN3's density (W = 8.6 = 3 x 100/35): VGS equal to MN3's, gm5 about 0.9 mS
XMN5A OUTP V1P VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=0.5 nf=2 ad=1.25 as=2.49 pd=9.18 ps=18.4
XMN5B OUTN V1N VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=0.5 nf=2 ad=1.25 as=2.49 pd=9.18 ps=18.4
* MP6A/B: 100 uA = 10 x MPD (W = 60); VSD 0.41 V at 1.3 V out at ss_cold, VDSAT about 0.18 V
XMP6A OUTP IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13 pd=61.2 ps=91.7
XMP6B OUTN IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13 pd=61.2 ps=91.7
* Miller: CM = 10x10 um MIM, 200 fF: GBW = gm1/(2 pi CM) about 300 MHz. Bottom plate (metal3) on the V1
* side, estimate 8 % to substrate.
XCMA OUTP MA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCMB OUTN MB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CMAP MA VSS 16f
CMBP MB VSS 16f
* RZ: 1.66 kohm (325 ohm/sq * 5.1 squares at w = 1) about 1.5/gm5: moves the Miller zero into the left
* half plane near the output pole
XRZA V1P MA VSS sky130_fd_pr__res_high_po w=1 l=5.1
XRZB V1N MB VSS sky130_fd_pr__res_high_po w=1 l=5.1
* output wiring (estimate)
CWOP OUTP VSS 10f
CWON OUTN VSS 10f

* ================= SC CMFB
* CC: sense, 3.9x3.9 um MIM 30 fF; CS: refresh, 2.74x2.74 um MIM 15 fF (each refresh moves 1/3 of an error)
XCCP VC OUTP sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCCN VC OUTN sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCSP BP AP sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XCSN BN AN sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
* bottom plates (metal3) to substrate, estimate 8 %
CAPP AP VSS 2f
CANP AN VSS 2f
* output-side switches (CK2), NMOS W = 0.84 at VGS = VDD: about 1 kohm, 20 ps with CS
XSOP AP GOP OUTP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSON AN GON OUTN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* VCM-side switches (CK1)
XSCP AP GCM VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSCN AN GCM VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* B side: transmission gates to VC (CK2) and to VBP (CK1); both levels are one PMOS VSG below VDD (0.45 V
* at ss_cold, 0.9 V at ff_hot), outside the dead band of the mid-rail rule
XTVPN BP CK2 VC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVPP BP C2B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVNN BN CK2 VC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTVNP BN C2B VC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBPN BP CK1 IB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBPP BP C1B IB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBNN BN CK1 IB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTBNP BN C1B IB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* bootstrap generators, clocked by the phases themselves (output side in CK2 with VIN = that output, VCM
* side in CK1): each recharges its boot capacitor whenever its phase is low, in PD as well, where clkgen
* holds every phase low, and from the first cycle after a power-up with PDB high
XBOP VDD VSS OUTP GOP CK2 C2B bootsw
XBON VDD VSS OUTN GON CK2 C2B bootsw
XBCM VDD VSS VCM GCM CK1 C1B bootsw
* generator outputs to their switches (estimate)
CWGOP GOP VSS 3f
CWGON GON VSS 3f
CWGCM GCM VSS 3f
* phase complements for the generators and the PMOS of the transmission gates
XI1P C1B CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI1N C1B CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2P C2B CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI2N C2B CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ================= wake refresh boost (design-review R7)
* While PRE is high CP joins each CS through a transmission gate on the B side (header: Wake). CP: 120 fF
* per side for CC/(CC+CS+CP) = 0.18 per refresh (a larger CP did not settle faster: the OTA rails
* differentially in every sampling phase and VC moves with it); bottom plate on the gate side D
XCPP AP DP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCPN AN DN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
CDPP DP VSS 10f
CDNP DN VSS 10f
XTPPN DP PRE BP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPPP DP PREN BP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPNN DN PRE BN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTPNP DN PREN BN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ================= wake timer and power-down
* PD = NOT PDB
XIP1 PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIP2 PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* timer: MPTM 0.35 uA (W/L = 0.84/2 against MPD's 6/0.5), CT 7.5x7.5 um MIM 112 fF, MNTR clears it in PD
XMPTM T1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCT T1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XMNTR T1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first inverter long (L = 1) so the slow ramp on T1 draws little crowbar current
XIT1 T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3 PREB T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT4 PREB T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PRE: NOT PREB through an inverter clocked by CK1 (it holds PRE through CK2 on its gate capacitance),
* so CP leaves the refresh only while CK1 is high, with its B plate on VBP, never in the middle of a CK2
* charge transfer (an unsynchronised end moved the output CM by up to 50 mV, cmfb_start tt);
* MPRS sets PRE in PD (every phase low there); L = 0.2 keeps its leakage off the held low level
XCI1 NC1 PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCI2 PRE C1B NC1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCI3 PRE CK1 NC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCI4 NC2 PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPRS PRE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PREN = NOT PRE for the PMOS of the CP transmission gates
XIT5 PREN PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT6 PREN PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down pulls: VBP and VC to VDD (VC floats in PD, where every phase is low: left at its
* working level it would keep MPI on into the X pull-down; L = 0.2: off, an L = 0.15 pfet would leak
* about 30 nA into VC at ff_hot, which the refresh (CS x 20 MHz) would meet with an 80 mV CM error), X to VSS
XMPPD IB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPPC VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNPX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota2
