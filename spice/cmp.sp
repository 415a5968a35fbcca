* cmp: StrongARM comparator with an NMOS differential-difference input, SR latch and RDY
* Q = 1 when INP - INN > THP - THN; CK high evaluates, CK low resets.

.subckt cmp VDD VSS INP INN THP THN CK Q QB RDY

* ---- tail: CK switch. W = 2: about 60 uA peak at the start of evaluation at ss_cold (nfet L=0.15,
* ss_cold table: ID/W 30 uA/um at gm/ID 10), drains XL/XR in about 0.2 ns
XMT   S   CK  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- differential-difference input, four equal devices; when the low-side input of a branch is nearly off
* (outer taps at ss_cold) a common-mode difference delta moves the threshold by up to 2*delta (R9).
* W/L = 2/0.3: area 0.6 um2 for about 6 mV sigma(Vt) each. It meets the 59 mV offset budget at the centre
* setting but not at the outer ones (cmp_offset, tt); 4/0.3 and 6/0.3 met it there but cost top_sine 2 and
* 4 dB at tt, and 4/0.3 at the outer settings alone doubled top_tt's code error (doc/design-notes.md).
* L = 0.3 for the lower threshold (0.74 V at ss_cold against 0.82 V at L = 0.15): the taps reach 0.55 V.
XM1   XL  INP S   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   XL  THN S   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   XR  INN S   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   XR  THP S   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cross-coupled latch: W = 1 NMOS / 1 PMOS, minimum-length NMOS for the regeneration time
* constant (C about 6 fF, gm about 0.3 mS at the crossing -> 20 ps at tt)
XM5   OL  OR  XL  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6   OR  OL  XR  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7   OL  OR  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   OR  OL  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reset to VDD while CK is low: minimum width, 12 ns of reset leaves ample time (RC < 50 ps); L = 0.2,
* since CK stays high through power-down and an off L = 0.15 PMOS leaks 47 nA/um at ff_hot
XM9   OL  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10  OR  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11  XL  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12  XR  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverters: the only load of OL/OR (about 1.5 fF each, equal on both sides), minimum size
XM13  SP  OL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14  SP  OL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM15  SN  OR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16  SN  OR  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- NOR SR latch: QB = NOR(SP, Q), Q = NOR(SN, QB). Series PMOS 1.68 um to drive Q/QB loads
* (DAC switch logic of the MDAC and the decoder's input flop, about 5-10 fF) in about 0.2 ns
XM17  QB  SP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM19  NQB SP  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM20  QB  Q   NQB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM21  Q   SN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM23  NQ  SN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM24  Q   QB  NQ  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ---- RDY = SP*Q + SN*QB: it rises once the StrongARM has decided and the latch agrees, so the MDAC's
* gating never sees the last cycle's Q; metastable (SP and SN both high) gives Q = QB = 0 and RDY = 0.
* Minimum devices (RDYB drives one inverter), series pairs doubled
XM25  RB  SP  N1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM26  N1  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM27  RB  SN  N2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM28  N2  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM29  N3  SP  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM30  N3  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM31  RB  SN  N3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM32  RB  QB  N3  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* RDY drives the DAC gating of one half unit per side (about 5-10 fF)
XM33  RDY RB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM34  RDY RB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends cmp
