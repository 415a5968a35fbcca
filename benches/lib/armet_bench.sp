* Bench sources and loads around the armet macro (architecture.md, "Bench sources").
* refpkg: one reference pin: an ideal source with 10 ohm, the board's 100 nF decoupling (20 mohm,
* 0.5 nH), and the package (0.1 ohm + 1 nH) up to the pin. With rise > 0 the source ramps from 0 over
* rise, as a reference driver on the macro's own supply does at power-up.
.subckt refpkg PIN v=1.3 rise=0
VS src 0 pwl(0 {rise > 0 ? 0 : v} {max(rise, 1n)} {v})
RS src brd 10
RESR brd esr 0.02
LESL esr cdec 0.5n
CDEC cdec 0 100n
RPKG brd pk 0.1
LPKG pk PIN2 1n
* ammeter at the pin: the current into the macro, for the reference power
VMP PIN2 PIN 0
.ends refpkg

* armet_tb: the macro with every bench source but the input: VDD ideal at the pin, CLK a 1.8 V square
* with 0.5 ns edges through 50 ohm (high first, period 1/fs), IBIAS 20 uA into the pin with 10 Mohm and
* 2 pF, PD through 1 kohm from the node pds (the deck drives it, 1 ns edges), references through refpkg
* (ramping over vref_rise when it is above 0), and each decision output loaded by the logic's input flop
* (3 fF). VINP/VINN come from the deck.
.subckt armet_tb VDDS VINP VINN PDS CLK VCM
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T2_0 T2_1 T3_0 T3_1 T4_0 T4_1 T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 T5_6
+ fs=20e6 vref_rise=0
XREFP VREFP refpkg v=1.3 rise={vref_rise}
XREFN VREFN refpkg v=0.5 rise={vref_rise}
IBB 0 IBIAS 20u
RBB IBIAS 0 10meg
CBB IBIAS 0 2p
VCLK CLKS 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fs-0.5n} {1/fs})
RCLK CLKS CLK 50
RPD PDS PD 1k
XDUT VDDS 0 VINP VINN VREFP VREFN IBIAS CLK PD VCM
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T2_0 T2_1 T3_0 T3_1 T4_0 T4_1 T5_0 T5_1 T5_2 T5_3 T5_4 T5_5 T5_6 armet
CL1_0 T1_0 0 3f
CL1_1 T1_1 0 3f
CL1_2 T1_2 0 3f
CL1_3 T1_3 0 3f
CL1_4 T1_4 0 3f
CL1_5 T1_5 0 3f
CL2_0 T2_0 0 3f
CL2_1 T2_1 0 3f
CL3_0 T3_0 0 3f
CL3_1 T3_1 0 3f
CL4_0 T4_0 0 3f
CL4_1 T4_1 0 3f
CL5_0 T5_0 0 3f
CL5_1 T5_1 0 3f
CL5_2 T5_2 0 3f
CL5_3 T5_3 0 3f
CL5_4 T5_4 0 3f
CL5_5 T5_5 0 3f
CL5_6 T5_6 0 3f
.ends armet_tb
