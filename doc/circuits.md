# ARMET circuits

How the blocks in spice/ work, for a colleague who is about to change one. The sizes and the reason for each
stand beside the devices in the netlists; this page holds what spans a whole block. Levels, budgets and the
phase plan are in ../shared/architecture.md.

## OTAs (ota1, ota2, ota3)

Each OTA is a two-stage fully differential Miller amplifier: a PMOS input pair on a PMOS tail, NMOS
first-stage loads, an NMOS common-source second stage with a PMOS current source, and a Miller capacitor in
series with a nulling resistor from each first-stage output (V1P, V1N) to its output. OUTP - OUTN is
+A (INP - INN), so the MDAC feeds OUTP back to INN. ota2 and ota3 are ota1 at a half and about a third of
its currents, with their Miller capacitors and resistors scaled to their own loads.

Every PMOS current source is a multiple of the OTA's 10 uA reference diode (MPD) at the same length and
current density. The CMFB control VC drives MPI into the diode MND (node X), which sets both first-stage
loads. VC up gives less current in X, weaker loads, V1 up, a stronger second stage and the outputs down,
so the common-mode loop is negative through both stages. With VC equal to the reference gate VBP every
branch carries its nominal current; the switched-capacitor CMFB settles with its sense capacitors charged
to VCM - VBP, which leaves the output common mode at VCM up to the ratio errors. The tail sits at only
0.28 V of VSD (VCMI from the bias cell's replica) and carries about 84 % of its nominal ratio at every
corner, so MND is sized to that real current.

The switched-capacitor CMFB has, per side, a sense capacitor CC from the output to VC and a refresh
capacitor CS between plates A and B. In the amplify phase (CK2) A goes to the output through an NMOS whose
gate comes from a bootstrap generator with that output as its input, and B goes to VC through a
transmission gate. In the sampling phase (CK1) A goes to VCM (bootstrapped likewise, with VCM as the
input) and B to VBP. VC and VBP sit one PMOS VSG below VDD (0.45 V at ss_cold, 0.9 V at ff_hot), where the
transmission gate conducts; the outputs and VCM lie in the mid-rail dead band, hence the bootstrapped
switches there.

Wake-up. The generators run on the raw phases, so they recharge whenever their phase is low, in power-down
too. After PD release the loop acquires the common mode from the discharged state. While PRE is high (in
PD, and until a timer trips about 400-500 ns after release) a boost capacitor CP joins each CS on its B
side, and a refresh leaves 0.18 of the error instead of 2/3 while the bias and VCM settle. The timer is a
0.35 uA copy of the reference charging 112 fF to an inverter's threshold; PRE passes through an inverter
clocked by CK1, so CP leaves while its B plate sits on VBP and never in the middle of a charge transfer.

In power-down VBP and VC go to VDD (tail, second-stage sources, MPI and timer off) and X to VSS.

## MDACs (mdac1, mdac2, mdac3)

Flip-around, bottom-plate-sampled MDACs with a half-unit thermometer DAC. Per side, S1 has six Cs half
units and two Cf half units of 50 fF (gain 4); S2 to S4 have two and two of 25 fF and 12.5 fF (gain 2).
In the sampling phase every half unit's bottom plate tracks the input through a bootstrapped NMOS, and the
top plates are reset to VCMI by an NMOS on the early phase PSE, which opens first and defines the sample.
In the amplify phase the Cf bottom plates flip to the outputs through bootstrapped NMOS, and Cs half k goes
to VREFP on the P side and VREFN on the N side when comparator k says 1, the reverse when it says 0. A DAC
switch closes only on PA AND RDY AND Q (or QB), where RDY is the comparator's own decided signal: a
comparator that has not decided leaves its half unit floating, and a late decision never reverses the DAC.
Each half unit is its own instance, so that the units mismatch independently.

## Bootstrap generator (bootsw)

While CK is low the boot capacitor CB charges to VDD and the output G is held at VSS by a cascoded
pull-down. When CK rises, MNIN puts CB's bottom plate on VIN and MPON puts its top plate on G, so G rises
to VIN plus about 0.88 VDD with the stage-1 load. Every device sees at most VDD across its oxide. The PMOS
at the boot node sit in one n-well tied to that node. Every PMOS is at L = 0.2 for power-down leakage.

## Bias

A wide-swing cascode NMOS mirror takes the 20 uA bench current and makes four 10 uA sinks, one per OTA,
each its own cascoded copy so that the OTAs mismatch independently. The cascode gate comes from a 5 uA
PMOS mirror into a long diode, about 0.2 V above a cascode's VGS, so the outputs work down to about 0.4 V
(an OTA's IB pin is one PMOS VSG below VDD). VCMI is a PMOS-threshold replica: a resistor drops 0.23 V from
VDD, and a copy of the OTA's input device at its current density hangs below it, so every OTA tail keeps
about 0.23 V of headroom at every corner, most at ss_cold where the PMOS threshold is highest.

## Ladder

Sixteen equal res_high_po segments between VREFP and VREFN give the comparators' taps in 50 mV steps;
equal segments keep the taps exact to the segments' match. An NMOS at the VREFN end opens the ladder in
power-down, when every tap rests at VREFP. After release the slowest ladder mode, with the taps'
decoupling and the VCM filter's capacitor on TAP8, sets the wake time (67 ns at tt, ladder_wake). VREFP to
VREFN carries 51 pF of on-chip decoupling and a 7.5 ohm, 51 pF snubber, which damps the package loop's
bond-wire resonance.

## Comparator (cmp)

A StrongARM latch with a differential-difference NMOS input (INP against INN, THP against THN on one
source node), reset to VDD while CK is low. Each regeneration node drives one small inverter only, so both
carry equal loads. A NOR SR latch holds Q through reset, and RDY rises once the StrongARM has decided and
the latch agrees.

## Clock generator (clkgen)

P1 is CLK high and P2 CLK low, made non-overlapping by two cross-coupled NORs that take the loaded P1 and P2
back, so the non-overlap holds on the real edges. PxE rises with Px and falls about 0.3 ns before it, for
bottom-plate sampling. PD enters at the first gate, a NAND whose CLK device sits next to VSS, so that a
running clock moves no charge from VDD in power-down, when every phase is held low.

Each stage's comparators strobe from their own inverter driven by that stage's early phase (STB1-STB4 for
S1-S4, STBF for the flash, which compares at the end of S4's amplify phase). The strobe therefore rises
after the stage's top-plate switch has opened, so the comparators' kick never reaches the sample, and before
its sampling phase ends (clkgen_phases prints both margins). In power-down every strobe is held high, as the
comparators expect.
