* ladder: reference ladder with tap decoupling, VCM filter and the VREFP-VREFN decoupling with its snubber

.subckt ladder VREFP VREFN PDB VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 VCM

* ---- power-down switch at the VREFN end: 78 ohm at ss_cold, so the taps move by at most 4.9 mV
XMPD BOT PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- 16 equal segments of 800 ohm (160 ohm of heads, 640 of body at w = 2): 62.5 uA, 0.05 mW
XR1  BOT   TAP1  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR2  TAP1  TAP2  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR3  TAP2  TAP3  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR4  TAP3  TAP4  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR5  TAP4  TAP5  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR6  TAP5  TAP6  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR7  TAP6  TAP7  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR8  TAP7  TAP8  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR9  TAP8  TAP9  VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR10 TAP9  TAP10 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR11 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR12 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR13 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR14 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR15 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=2 l=3.69
XR16 TAP15 VREFP VSS sky130_fd_pr__res_high_po w=2 l=3.69

* ---- tap decoupling against comparator kick, 0.34 pF each; 0.5 pF slowed the wake to 110 ns at tt
* (ladder_wake), 0.34 pF gives 67 ns
XC1  TAP1  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC2  TAP2  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC3  TAP3  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC4  TAP4  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC5  TAP5  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC6  TAP6  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC7  TAP7  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC8  TAP8  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC9  TAP9  VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC10 TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC11 TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC12 TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC13 TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC14 TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XC15 TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ---- VCM filter: one more segment into 1 pF keeps the CMFB switching off the taps; VCM's source
* resistance is 4 kohm, so every uA drawn from it moves it by 4 mV
XRV  TAP8  VCM   VSS sky130_fd_pr__res_high_po w=2 l=3.69
XCV  VCM   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- VREFP-VREFN decoupling 51 pF (25600 um2)
XCD  VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* bottom-plate (met3) parasitic to substrate, estimated 0.02 fF/um2 over 25600 um2
CBPD VREFN VSS 0.5p

* ---- snubber: 7.5 ohm near sqrt(3 nH/51 pF) of the package loop, 51 pF equal to the direct decoupling
XRS  VREFP SNB   VSS sky130_fd_pr__res_high_po w=100 l=1
XCS  SNB   VREFN sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* bottom-plate parasitic, estimated as above
CBPS VREFN VSS 0.5p

.ends ladder
