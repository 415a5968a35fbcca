* bootsw: bootstrap gate generator for NMOS sampling and flip switches (constant Vgs ~ VDD).
* CK low (CKB high): boot capacitor CB is charged to VDD (BT to VDD by MPCHG, BB to VSS by MNBB),
*   G is held at VSS by a cascoded pull-down (MNGC over MNGD).
* CK high: MNIN puts BB on VIN and MPON puts BT on G, so G = VIN + VDD*CB/(CB+Cpar).
* Sized for the largest load: stage-1 input sampling, 8 half-unit switches per side
* (nfet W=1.5 L=0.15, ~2.7 fF of gate each) plus wire: CG about 40 fF, so CB = 400 fF keeps
* the boosted Vgs at about 0.9*VDD.  Every device sees <= VDD across its oxide; the pull-down
* cascode MNGC keeps the VSS-side device inside VDD when G is at VIN+VDD.
* The PMOS at the boot node sit in one floating n-well tied to BT.
* Every PMOS is L = 0.2: at ff 85 C 1.89 V an off L = 0.15 pfet leaks about 40 nA/um (MPON, Vgs = 0 in
* power-down: 117 nA per generator), at L = 0.2 about 0.04 nA/um: 0.13 nA per generator (schematic
* run at ff_hot, CK low, VIN 1.3 V).
* Schematic run at tt with the 8-switch load: Vgs = G - VIN = 1.58 V, G within 10 mV of final 0.8 ns
* after CK starts to rise, back at VSS 0.3 ns after CK falls.
.subckt bootsw VDD VSS VIN G CK CKB
* boot capacitor: 14x14 um MIM = 2 fF/um2*(14.15)^2 = 400 fF (10x the G load)
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* MIM bottom plate (metal3) to substrate, ~8 % of CB: estimate, plain capacitor
CBBP BB VSS 30f
* floating n-well (BT) to substrate, well about 6x8 um: estimate, plain capacitor
CNW BT VSS 12f
* wire loads on G and BT (estimate: ~60 um of metal2 to the unit switches)
CWG G VSS 8f
CWBT BT VSS 3f
* --- charge phase (CK low) ---
* MNBB: BB to VSS; recharges CB in < 1 ns (R ~ 1 kohm * 0.4 pF), Vgs = VDD
XMNBB BB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPCHG: VDD to BT, gate on G (low while CK low, = BT while CK high); floating well on BT
XMPCHG BT G VDD BT sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- boost phase (CK high) ---
* MNIN: BB to VIN, gate on G (Vgs = VDD once boosted); carries CB's charge for the G edge
XMNIN BB G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPON: BT to G; charges CG (40 fF) in a few 100 ps, Vsg = VDD when X = VIN
XMPON G X BT BT sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* X (MPON gate): to VDD while CK low (MPON off, BT = VDD); to BB while CK high.
* MNX1 starts the edge on CK (BB is still at VSS); MNX2 on G then holds X = VIN so MPON sees only VDD.
XMPXU X CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNX1 X CK BB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX2 X G BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- G pull-down (CK low), cascoded: MNGC gate at VDD keeps MNGD's drain below VDD-Vt ---
XMNGC G VDD Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGD Z CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootsw
