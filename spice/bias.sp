* bias: wide-swing cascode NMOS mirror from the 20 uA bench current, four 10 uA OTA sinks and the VCMI replica

.subckt bias VDD VSS IBIAS PDB IB1 IB2 IB3 IB4 VCMI

* ---- power-down inverter (PD = NOT PDB)
XMPI PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- input branch: 20 uA. MN0 W/L = 2 x 2/1: 5 uA/um, gm/ID about 9.5 (nfet L=1.0 tt table: ID/W 4.4 uA/um
* at gm/ID 10); L = 1 for matching and output resistance (gm/gds 128)
* two unit devices (W = 2) each, the outputs' unit: a W = 4 device gave 9.55 uA outputs (4.5 % low, width
* effect; bias_start first run)
XMN0C IBIAS VBC N0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0D IBIAS VBC N0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0  N0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0B N0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- four 10 uA outputs, half width, cascode L = 0.5 (5 uA/um, gm/ID about 13 in the nfet L=0.5 tt table)
XMC1 IB1 VBC N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 N1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 IB2 VBC N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 N2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 IB3 VBC N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 N3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 IB4 VBC N4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 N4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cascode gate VBC: 5 uA sunk from the PMOS diode MPB (W = 1, quarter width, no cascode: its drain sits
* one PMOS VSG below VDD), mirrored 1:1 by MPB2 into MNB. MPB/MPB2 L = 1 (pfet L=1.0 tt table: ID/W 1.2 uA/um
* at gm/ID 10). MNB W/L = 0.42/3: strong inversion at 12 uA/um, VGS about VGS(cascode) + 0.25 V
XMBV NBV IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB NBV NBV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB2 VBC NBV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VBC decoupling against the OTAs' IB pin steps: 8x8 um MIM, 128 fF, bottom plate on VSS
XCVBC VBC VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---- VCMI replica, 10 uA: VCMI = VDD - VHR - VSG(input device), so each OTA tail keeps about VHR of
* headroom at every corner (R1)
* MPSW: supply switch of the replica branch (W = 2, VSG = VDD: about 2 kohm, 20 mV); opens in PD
XMPSW RT PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RHR: 23 kohm = 325 ohm/sq * 25/0.35 (res_high_po); VHR = 0.23 V + 0.02 V (MPSW), the tail headroom at
* 10 uA (28 kohm gave VCMI 0.21 V at ss_cold, bias_start first run)
XRHR RT S VSS sky130_fd_pr__res_high_po w=0.35 l=25
* MPR: replica of the OTA input device at its density, 10 uA / 3.4 um = 2.9 uA/um at L = 0.3
* (gm/ID about 11, pfet L=0.3 tt table: ID/W 3.4 uA/um at gm/ID 10); body on its source as in the OTA
XMPR VCMI VCMI S S sky130_fd_pr__pfet_01v8 w=3.4 l=0.3 nf=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
* MNR: 10 uA sink, no cascode (VCMI is only 0.3 V at ss_cold); half of MN0's width
XMNR VCMI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCMI decoupling: 2 pF (32x32 um MIM) holds the MDACs' top-plate resets; bottom plate on VSS
XCVCMI VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---- power-down pulls: no current in PD but the bench's own IBIAS, which the VBN pull-down carries
XMPDN IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDC VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDV VCMI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDP NBV PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
