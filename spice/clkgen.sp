* clkgen -- two-phase non-overlap clock generator with early phases and one comparator strobe per stage
* Every PMOS is L = 0.2: at L = 0.15 an off pfet_01v8 leaks too much for the power-down row at ff_hot.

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

.subckt clkgen VDD VSS CLK PD PDB P1 P1B P1E P2 P2B P2E STB1 STB2 STB3 STB4 STBF

* ---- power-down: PDBI internal, PDB buffered for its 0.5 pF
XIPD0 PD   PDBI VDD VSS clkgen_inv wn=0.42 wp=0.84
XIPD1 PDBI PDX  VDD VSS clkgen_inv wn=1.2  wp=2.4
XIPD2 PDX  PDB  VDD VSS clkgen_inv wn=4    wp=8

* ---- clock gate and the two core NORs
* CLK enters on the NMOS next to VSS, so a running CLK moves no charge from VDD in PD. In PD both A and
* B are held high, so every phase is held low.
XGA  PDBI CLK A  VDD VSS clkgen_nand2 wn=0.84 wp=0.84
XGB  PDBI A   B  VDD VSS clkgen_nand2 wn=0.84 wp=0.84
* The NORs take the loaded P1/P2 back, so the non-overlap holds on the real edges.
XGC1 P2   A   C1 VDD VSS clkgen_nor2  wn=0.84 wp=2.5
XGC2 P1   B   C2 VDD VSS clkgen_nor2  wn=0.84 wp=2.5

* ---- early delay: L = 0.45 keeps PxE >= 0.3 ns ahead of Px at ff_hot (0.23 ns with L = 0.35)
XD1A C1  D1A VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD1B D1A C1D VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD2A C2  D2A VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45
XD2B D2A C2D VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.45 lenp=0.45

* ---- P1 and P1B: rise with C1, fall with C1D
* 1 pF each (estimated). PMOS 3.5x the NMOS so rise and fall match: 8/16 put the bars 0.23 ns off
* their phases at tt and 0.39 ns at ss_cold (clkgen_phases, schematic).
XN1  C1  C1D N1  VDD VSS clkgen_nor2 wn=0.84 wp=3.4
XP1A N1  P1A VDD VSS clkgen_inv wn=0.84 wp=1.68
XP1C P1A P1C VDD VSS clkgen_inv wn=2.5  wp=5
XP1D P1C P1  VDD VSS clkgen_inv wn=8    wp=28
XB1C N1  B1C VDD VSS clkgen_inv wn=1.0  wp=2
XB1D B1C P1B VDD VSS clkgen_inv wn=8    wp=28

* ---- P1E: C1 through four inverters (as many stages as P1), 0.5 pF (estimated)
XE1A C1  E1A VDD VSS clkgen_inv wn=0.42 wp=0.84
XE1B E1A E1B VDD VSS clkgen_inv wn=0.84 wp=1.68
XE1C E1B E1C VDD VSS clkgen_inv wn=1.5  wp=3
XE1D E1C P1E VDD VSS clkgen_inv wn=4    wp=8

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

* ---- comparator strobes: STBk = NOT PkE, one inverter per stage on its sampling phase's early clock
* A strobe rises only once PkE has opened its stage's top-plate switch, so the comparators' kick never
* reaches the stage's sample, and it must still rise before Pk falls. A longer chain, or one inverter
* shared by several stages, lands after Pk at ss_cold. Each inverter drives its own comparators' CK
* (about 6 fF each) and 10 fF of wire. 0.84/1.68 for S2-S4 left S3 28 ps later than S1 at ss_cold
* (clkgen_phases, schematic).
XS1 P1E STB1 VDD VSS clkgen_inv wn=2   wp=4
XS2 P2E STB2 VDD VSS clkgen_inv wn=1   wp=2
XS3 P1E STB3 VDD VSS clkgen_inv wn=1   wp=2
XS4 P2E STB4 VDD VSS clkgen_inv wn=1   wp=2
XSF P1E STBF VDD VSS clkgen_inv wn=2.3 wp=4.6

.ends clkgen
