* ladder -- reference ladder, tap decoupling, VCM filter and VREFP-VREFN decoupling with snubber
*
* 16 equal res_high_po segments between VREFP (1.3 V) and VREFN (0.5 V): TAPk = VREFN + k*50 mV.
* Segment 800 ohm: 12.8 kohm, 62.5 uA, 0.05 mW from the references (budget 0.05 mW).
*   res_high_po w = 2: head 345.8/(w+0.156) = 160 ohm, body 325*(l+0.247)/w = 640 ohm -> l = 3.69
*   (kit model, tt). Equal segments keep the taps exact to the segment match (2 %um/sqrt(wl): 0.8 %
*   sigma per segment, under 0.1 mV per tap).
* PD: the NMOS in series at the VREFN end opens the ladder when PDB is low; no current then, every tap
* and VCM rest at VREFP. Gate at VDD, source at 0.5 V: about 1.5 kohm*um at ss_cold (switch table,
* 0.5 V) -> W = 20 um, 78 ohm, 4.9 mV across it: taps k move up by 4.9*(16-k)/16 mV, their common
* mode (TAPk + TAP16-k)/2 by 2.4 mV (ladder_wake, schematic: worst tap 3.6-3.7 mV, VCM +1.9-2.0 mV at
* tt, ss_cold, ff_hot).
* Taps: 0.34 pF MIM each to VSS (13 x 13 um), against comparator kickback. After PD release every tap
* falls from VREFP; the slowest ladder mode, about R*C*(16/pi)^2 with the VCM filter's capacitor on
* TAP8, sets the wake time: with 0.5 pF taps and 2 pF on VCM, TAP8 took 110 ns to 1 mV at tt
* (ladder_wake, schematic, first cut); with 0.34 pF and 1 pF 67 ns (ladder_wake tt, schematic).
* VCM: TAP8 through one more equal segment (800 ohm) into 1 pF (tau 0.8 ns): it filters the switching
* of the OTAs' CMFB and the bootstrap generators off the taps. DC source resistance of VCM is that
* segment plus the ladder's mid-point Thevenin: 0.8 + 3.2 = 4 kohm, so every uA of average current
* drawn from VCM moves it by 4 mV (the loads must keep it to a few uA).
* VREFP-VREFN: 51 pF MIM (160 x 160 um, tiled in layout) and a series-RC snubber 51 pF + 7.5 ohm:
* with the package (1 nH + 0.1 ohm per pin, 0.5 nH in each off-chip capacitor) the loop is 3 nH, its
* characteristic impedance with 51 pF is sqrt(3n/51p) = 7.7 ohm; the snubber's R near it and its C equal
* to the direct decoupling damp the bond-wire resonance (benches/ladder_wake.sp).
* MIM bottom plates (c1) on VREFN or VSS; their parasitic to the substrate is the plain C below.

.subckt ladder VREFP VREFN PDB VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 VCM

* ---- power-down switch at the VREFN end
XMPD BOT PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- 16 equal segments, 800 ohm each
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

* ---- tap decoupling, 0.34 pF each (bottom plate on VSS: its parasitic is shorted)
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

* ---- VCM filter: one equal segment and 1 pF (22 x 22 um)
XRV  TAP8  VCM   VSS sky130_fd_pr__res_high_po w=2 l=3.69
XCV  VCM   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- VREFP-VREFN decoupling 51 pF (25600 um2)
XCD  VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* bottom-plate (met3) parasitic to substrate, estimated 0.02 fF/um2 over 25600 um2
CBPD VREFN VSS 0.5p

* ---- snubber: 7.5 ohm (res_high_po w = 100, l = 1: body 4.1 + head 3.5 ohm) and 51 pF
XRS  VREFP SNB   VSS sky130_fd_pr__res_high_po w=100 l=1
XCS  SNB   VREFN sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* bottom-plate parasitic, estimated as above
CBPS VREFN VSS 0.5p

.ends ladder
