* armet -- the analog macro of ARMET: 2.5-bit S1, three 1.5-bit stages and a 3-bit flash
.subckt armet VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD VCM
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T2_0 T2_1 T3_0 T3_1 T4_0 T4_1
+ T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 T5_6

* ---- clocks, bias, references
XCLK VDD VSS CLK PD PDB P1 P1B P1E P2 P2B P2E STB1 STB2 STB3 STB4 STBF clkgen
XBIAS VDD VSS IBIAS PDB IB1 IB2 IB3 IB4 VCMI bias
XLAD VREFP VREFN PDB VSS TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 VCM ladder

* ---- stage 1: mdac1 (gain 4) and six comparators on the input
XS1 VDD VSS VINP VINN S1P S1N T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 R1_0 R1_1 R1_2 R1_3 R1_4 R1_5
+ VREFP VREFN VCMI VCM IB1 P1 P1B P1E P2 P2B PDB
+ S1_TPP S1_TPN S1_GSP S1_GSN S1_GFP S1_GFN S1_VC S1_GOP S1_GON S1_GCM S1_PRE mdac1
XC1_0 VDD VSS VINP VINN TAP3 TAP13 STB1 T1_0 T1B_0 R1_0 cmp
XC1_1 VDD VSS VINP VINN TAP5 TAP11 STB1 T1_1 T1B_1 R1_1 cmp
XC1_2 VDD VSS VINP VINN TAP7 TAP9 STB1 T1_2 T1B_2 R1_2 cmp
XC1_3 VDD VSS VINP VINN TAP9 TAP7 STB1 T1_3 T1B_3 R1_3 cmp
XC1_4 VDD VSS VINP VINN TAP11 TAP5 STB1 T1_4 T1B_4 R1_4 cmp
XC1_5 VDD VSS VINP VINN TAP13 TAP3 STB1 T1_5 T1B_5 R1_5 cmp

* ---- stage 2: mdac2 (gain 2), samples S1's residue in P2
XS2 VDD VSS S1P S1N S2P S2N T2_0 T2_1 R2_0 R2_1 VREFP VREFN VCMI VCM IB2 P2 P2B P2E P1 P1B PDB
+ S2_TPP S2_TPN S2_GSP S2_GSN S2_GFP S2_GFN S2_VC S2_GOP S2_GON S2_GCM S2_PRE mdac2
XC2_0 VDD VSS S1P S1N TAP6 TAP10 STB2 T2_0 T2B_0 R2_0 cmp
XC2_1 VDD VSS S1P S1N TAP10 TAP6 STB2 T2_1 T2B_1 R2_1 cmp

* ---- stage 3: mdac3, samples in P1
XS3 VDD VSS S2P S2N S3P S3N T3_0 T3_1 R3_0 R3_1 VREFP VREFN VCMI VCM IB3 P1 P1B P1E P2 P2B PDB
+ S3_TPP S3_TPN S3_GSP S3_GSN S3_GFP S3_GFN S3_VC S3_GOP S3_GON S3_GCM S3_PRE mdac3
XC3_0 VDD VSS S2P S2N TAP6 TAP10 STB3 T3_0 T3B_0 R3_0 cmp
XC3_1 VDD VSS S2P S2N TAP10 TAP6 STB3 T3_1 T3B_1 R3_1 cmp

* ---- stage 4: mdac3, samples in P2
XS4 VDD VSS S3P S3N S4P S4N T4_0 T4_1 R4_0 R4_1 VREFP VREFN VCMI VCM IB4 P2 P2B P2E P1 P1B PDB
+ S4_TPP S4_TPN S4_GSP S4_GSN S4_GFP S4_GFN S4_VC S4_GOP S4_GON S4_GCM S4_PRE mdac3
XC4_0 VDD VSS S3P S3N TAP6 TAP10 STB4 T4_0 T4B_0 R4_0 cmp
XC4_1 VDD VSS S3P S3N TAP10 TAP6 STB4 T4_1 T4B_1 R4_1 cmp

* ---- 3-bit flash on S4's residue, strobed at the end of P1 (S4's amplify phase)
XF0 VDD VSS S4P S4N TAP2 TAP14 STBF T5_0 T5B_0 RF_0 cmp
XF1 VDD VSS S4P S4N TAP4 TAP12 STBF T5_1 T5B_1 RF_1 cmp
XF2 VDD VSS S4P S4N TAP6 TAP10 STBF T5_2 T5B_2 RF_2 cmp
XF3 VDD VSS S4P S4N TAP8 TAP8 STBF T5_3 T5B_3 RF_3 cmp
XF4 VDD VSS S4P S4N TAP10 TAP6 STBF T5_4 T5B_4 RF_4 cmp
XF5 VDD VSS S4P S4N TAP12 TAP4 STBF T5_5 T5B_5 RF_5 cmp
XF6 VDD VSS S4P S4N TAP14 TAP2 STBF T5_6 T5B_6 RF_6 cmp

* ---- wire loads between blocks (estimates: metal2/3 at about 0.2 fF/um over the floorplan's runs)
* input pins to S1's samplers and six comparators: ~150 um
CWINP VINP VSS 30f
CWINN VINN VSS 30f
* stage outputs to the next stage and its comparators: ~100 um each
CWS1P S1P VSS 20f
CWS1N S1N VSS 20f
CWS2P S2P VSS 15f
CWS2N S2N VSS 15f
CWS3P S3P VSS 15f
CWS3N S3N VSS 15f
CWS4P S4P VSS 20f
CWS4N S4N VSS 20f
* tap lines run along the comparator column: ~200 um each, shielded
CWT2 TAP2 VSS 40f
CWT3 TAP3 VSS 40f
CWT4 TAP4 VSS 40f
CWT5 TAP5 VSS 40f
CWT6 TAP6 VSS 40f
CWT7 TAP7 VSS 40f
CWT8 TAP8 VSS 40f
CWT9 TAP9 VSS 40f
CWT10 TAP10 VSS 40f
CWT11 TAP11 VSS 40f
CWT12 TAP12 VSS 40f
CWT13 TAP13 VSS 40f
CWT14 TAP14 VSS 40f
* each strobe along its stage's comparator column: ~50 um
CWSTB1 STB1 VSS 10f
CWSTB2 STB2 VSS 10f
CWSTB3 STB3 VSS 10f
CWSTB4 STB4 VSS 10f
CWSTBF STBF VSS 10f
* VCM and VCMI run to all four stages: ~400 um
CWVCM VCM VSS 80f
CWVCMI VCMI VSS 80f
.ends armet
