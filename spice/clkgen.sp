* clkgen -- static CMOS two-phase non-overlap generator with early phases and drivers
*
* P1 = CLK high, P2 = CLK low, non-overlapping; P1E/P2E rise with P1/P2 and fall about 0.3 ns before them
* (bottom-plate sampling); xB are the complements. PD high gates CLK at the first gate (one NAND whose
* CLK device sits next to VSS, so a running CLK moves no charge from VDD) and holds every phase low.
*
*   A  = NAND(CLK, PDBI)        = NOT CLK, held 1 in PD        (first gate)
*   B  = NAND(A, PDBI)          = CLK,     held 1 in PD
*   C1 = NOR(A, F2)             phase-1 core, F2 = P2 after the non-overlap delay
*   C2 = NOR(B, F1)             phase-2 core, F1 = P1 after the non-overlap delay
*   Cxd = Cx after the early delay (about 0.3 ns); Px = NOT NOR(Cx, Cxd): rises with Cx, falls with Cxd
*   PxE = Cx through four inverters (same stage count as Px: NOR + 3 inverters)
* The feedback is taken from the loaded P1/P2 outputs, so the non-overlap holds on the real edges.
*
* Every PMOS is L = 0.2: at ff 85 C 1.89 V an off pfet_01v8 leaks 47 nA/um at L = 0.15 but 0.12 nA/um at
* L = 0.2 (runs/h3/scratch/leak.sp); nfet_01v8 at L = 0.15 leaks 0.04 nA/um there.
* Loads (INTERFACES.md, estimated): P1, P2, P1B, P2B 1 pF; P1E, P2E, P1EB, P2EB 0.5 pF; PDB 0.5 pF.
* Driver taper about x3 a stage; last stage Wn/Wp = 8/28 for 1 pF (Ron about 100 ohm, 10-90 % about
* 0.25 ns at tt), 4/8 for 0.5 pF. The 1 pF drivers' PMOS is 3.5x the NMOS so rise and fall match: with
* 8/16 the bars crossed their phases 0.23 ns apart at tt and 0.39 ns at ss_cold (clkgen_phases,
* schematic, runs/h3/scratch/clkgen_phases_*_v1.log), with 8/28 0.12 ns at tt (runs/h3/scratch/skew_tt.sp).

* ---- private gates (junction areas: W*0.29 um2, perimeter 2*(W+0.29) um, one finger)
.subckt clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 lenn=0.15 lenp=0.2
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lenp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* NAND2: input A drives the NMOS next to the output, B the one next to VSS
.subckt clkgen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMN1 Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* NOR2: series PMOS, A next to VDD
.subckt clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 Y B M   VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

.subckt clkgen VDD VSS CLK PD PDB P1 P1B P1E P1EB P2 P2B P2E P2EB

* ---- power-down: PDBI = NOT PD (internal, minimum), PDB = NOT PD buffered for 0.5 pF
XIPD0 PD   PDBI VDD VSS clkgen_inv wn=0.42 wp=0.84
XIPD1 PDBI PDX  VDD VSS clkgen_inv wn=1.2  wp=2.4
XIPD2 PDX  PDB  VDD VSS clkgen_inv wn=4    wp=8

* ---- clock gate and the two core NORs
XGA  PDBI CLK A  VDD VSS clkgen_nand2 wn=0.84 wp=0.84
XGB  PDBI A   B  VDD VSS clkgen_nand2 wn=0.84 wp=0.84
XGC1 P2   A   C1 VDD VSS clkgen_nor2  wn=0.84 wp=2.5
XGC2 P1   B   C2 VDD VSS clkgen_nor2  wn=0.84 wp=2.5

* ---- non-overlap: the core NORs take the loaded P1/P2 themselves (F1 = P1, F2 = P2): Py starts only
* when Px has fallen below the NOR's threshold, plus the NOR and four driver stages

* ---- early delay: two L = 0.45 inverters, >= 0.3 ns at ff_hot (0.23 ns with L = 0.35, run
* runs/h3/benches/clkgen_phases_ff_hot.log)
XD1A C1  D1A VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD1B D1A C1D VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD2A C2  D2A VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD2B D2A C2D VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45

* ---- P1 / P1B: N1 = NOR(C1, C1D); P1 = N1 through 3 inverters, P1B = N1 through 2
XN1  C1  C1D N1  VDD VSS clkgen_nor2 wn=0.84 wp=3.4
XP1A N1  P1A VDD VSS clkgen_inv wn=0.84 wp=1.68
XP1C P1A P1C VDD VSS clkgen_inv wn=2.5  wp=5
XP1D P1C P1  VDD VSS clkgen_inv wn=8    wp=28
XB1C N1  B1C VDD VSS clkgen_inv wn=1.0  wp=2
XB1D B1C P1B VDD VSS clkgen_inv wn=8    wp=28

* ---- P1E / P1EB: C1 through 4 / 3 inverters
XE1A C1  E1A VDD VSS clkgen_inv wn=0.42 wp=0.84
XE1B E1A E1B VDD VSS clkgen_inv wn=0.84 wp=1.68
XE1C E1B E1C VDD VSS clkgen_inv wn=1.5  wp=3
XE1D E1C P1E VDD VSS clkgen_inv wn=4    wp=8
XG1B C1  G1B VDD VSS clkgen_inv wn=0.84 wp=1.68
XG1C G1B G1C VDD VSS clkgen_inv wn=1.5  wp=3
XG1D G1C P1EB VDD VSS clkgen_inv wn=4   wp=8

* ---- P2 side, the same
XN2  C2  C2D N2  VDD VSS clkgen_nor2 wn=0.84 wp=3.4
XP2A N2  P2A VDD VSS clkgen_inv wn=0.84 wp=1.68
XP2C P2A P2C VDD VSS clkgen_inv wn=2.5  wp=5
XP2D P2C P2  VDD VSS clkgen_inv wn=8    wp=28
XB2C N2  B2C VDD VSS clkgen_inv wn=1.0  wp=2
XB2D B2C P2B VDD VSS clkgen_inv wn=8    wp=28
XE2A C2  E2A VDD VSS clkgen_inv wn=0.42 wp=0.84
XE2B E2A E2B VDD VSS clkgen_inv wn=0.84 wp=1.68
XE2C E2B E2C VDD VSS clkgen_inv wn=1.5  wp=3
XE2D E2C P2E VDD VSS clkgen_inv wn=4    wp=8
XG2B C2  G2B VDD VSS clkgen_inv wn=0.84 wp=1.68
XG2C G2B G2C VDD VSS clkgen_inv wn=1.5  wp=3
XG2D G2C P2EB VDD VSS clkgen_inv wn=4   wp=8

.ends clkgen
