* bootsw: bootstrap gate generator for NMOS switches, G = VIN + VDD while CK is high
.subckt bootsw VDD VSS VIN G CK CKB
* 400 fF boot capacitor, 10x the largest gate load (8 half-unit switches and wire, about 40 fF)
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- charge, CK low
* RC about 0.4 ns with CB
XMNBB BB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* every PMOS at the boot node sits in one n-well on BT; L = 0.2 holds the PD leakage to 0.13 nA a
* generator at ff_hot (117 nA at L = 0.15)
XMPCHG BT G VDD BT sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- boost, CK high
XMNIN BB G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON G X BT BT sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* X: VDD while CK is low; MNX1 starts the edge on CK, MNX2 then holds X on BB so MPON sees only VDD
XMPXU X CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNX1 X CK BB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX2 X G BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- G pull-down, cascoded so that MNGD never sees more than VDD when G is at VIN + VDD
XMNGC G VDD Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGD Z CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootsw
