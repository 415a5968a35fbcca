# ARMET datasheet

ARMET is an 8-bit, 20 MS/s pipelined analog-to-digital converter, a hard macro on SKY130 built from 1.8 V
devices only, with a power-down pin. It digitises the receive-power and eye-monitor signals of an
optical-link transceiver. A 2.5-bit first stage and three 1.5-bit stages (flip-around, bottom-plate-sampled
MDACs on MIM capacitors) feed a 3-bit flash, and a correction block (rtl/armet_dec.sv) aligns the stages'
decisions and adds them into an 8-bit code with a VALID flag. The converter runs from one 1.8 V supply,
two references of 1.3 V and 0.5 V, a 20 uA bias current and a 20 MHz clock, and draws 2.4 mW at typical.

## Pins

The analog macro (spice/armet.sp) hands its 19 decision lines T1 to T5 to the correction logic
(rtl/armet_dec.sv) inside ARMET, so they are not pins of the converter. CLK, PD, RST_N, DOUT and VALID are
the logic's clk, pd, rst_n, dout and valid; CLK and PD also reach the analog macro.

| pin | direction | level or range | function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | supply of the analog macro and the logic |
| VSS | ground | 0 V | |
| VINP, VINN | analog input | 0.5 to 1.3 V each, common mode 0.9 V (50 mV higher fails the SNDR row near Nyquist, an unmet row in signoff/pending); full scale 1.6 Vpp differential | converter input. Each side tracks into 0.4 pF of sampling capacitance while CLK is high, beside six comparator inputs and about 30 fF of wiring |
| VREFP | analog input | 1.3 V | top reference. It needs board decoupling (100 nF in every bench) and carries the ladder's 62.5 uA and the DACs' switched charge |
| VREFN | analog input | 0.5 V | bottom reference, decoupled likewise |
| IBIAS | current input | 20 uA into the pin, which sits at 0.75 to 0.83 V (DS10 to DS12) | master bias current of the OTAs and VCMI |
| VCM | analog output | 0.9 V, midway between VREFP and VREFN, 4 kohm source | common-mode reference for the input driver. Each microampere drawn moves it by 4 mV, and in power-down it rises to VREFP |
| CLK | input | CMOS at VDD, 20 MHz, 50 % duty | sample clock |
| PD | input | CMOS at VDD, high for power-down | cuts the bias, opens the ladder and stops the phases and the logic's clock, asynchronously |
| RST_N | input | CMOS at VDD, low for reset | resets the logic (DOUT to 0, VALID low); its release starts the same wake count as a PD release |
| DOUT[7:0] | output | CMOS at VDD | straight binary code, 128 at zero input |
| VALID | output | CMOS at VDD | high while DOUT carries a sample that is good for any input |

Every figure below was taken with the benches' sources of doc/benches.md: the input through 50 ohm per
side, CLK with 0.5 ns edges through 50 ohm, PD through 1 kohm with 1 ns edges, IBIAS from an ideal source
with 10 Mohm and 2 pF, and the references through 10 ohm, the board's 100 nF and the package.

## Operating conditions and transfer function

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| sample rate (CLK) | | 20 | | MS/s |

ARMET was designed and simulated at 20 MS/s only. For a differential input Vd = VINP - VINN between
-0.8 and +0.8 V the ideal code is the integer part of 128 + Vd / 6.25 mV, clipped to 0 and 255
(1 LSB = 6.25 mV). The stages' thermometer words give DOUT = 32 n1 + 16 n2 + 8 n3 + 4 n4 + n5, where n is
the number of ones in each stage's word. Because of the stages' redundancy, a comparator may be off by up
to 100 mV in stage 1 and 200 mV in stages 2 to 4 without an error in the code. The flash has no redundancy
behind it and tolerates 100 mV, half its 200 mV step.

## Timing

The first stage tracks the input while CLK is high and samples it on CLK's falling edge, when the early
phase P1E opens the switch on the sampling capacitors' top plates. Stages 1 and 3 sample
while CLK is high and amplify while it is low, stages 2 and 4 the reverse, and the flash compares at the
end of CLK high. The logic captures each stage's decisions on the clock edge that follows it:

| decision lines | captured on | sample k arrives at the adder on |
|---|---|---|
| T1 (stage 1) | CLK rising | rising edge k + 1 |
| T2 (stage 2) | CLK falling | falling edge k + 1, retimed to rising edge k + 2 |
| T3 (stage 3) | CLK rising | rising edge k + 2 |
| T4 (stage 4) | CLK falling | falling edge k + 2, retimed to rising edge k + 3 |
| T5 (flash) | CLK rising | rising edge k + 3 |

Sample k is the input at the falling edge of period k, the period that starts with rising edge k. DOUT
carries sample k from rising edge k + 4 on, so the latency is 3.5 clock periods (175 ns) from the sampling
edge. DOUT and VALID change only after CLK's rising edges, apart from VALID's fall on PD. A receiver
clocked by CLK can take them on the falling edge, half a period later. The routed logic meets its
timing with the outputs constrained to be valid 10 ns before the next rising edge (flow/armet_dec.sdc):
15.58 ns of setup slack at the slow corner and 0.20 ns of hold slack at the fast one, with a 5 % derate
(dec_flow).

**Power-down entry.** PD acts at once, in either half of the clock period. The clock generator holds every
phase low from its first gate, the bias, OTAs and ladder turn off, and every comparator strobe is held
high. The logic's power-down flag is set asynchronously, so VALID falls at once; its clock gate stops the
logic's clock before the next rising edge, so no word of a phase that PD cut short is captured. DOUT keeps
its last code. CLK may keep running in power-down, and the power-down current below was measured so. The
logic's bench (rtl/tb/armet_dec_tb.sv, dec_bench) enters PD near each clock edge and in mid-phase with the
model's phases stopping at once, and finds no broken sample marked VALID.

**Release and wake count.** After PD falls, the flag is released through a two-flop synchroniser on CLK's
rising edges, and a wake count of WAKE_CYCLES = 10 rising edges follows before samples are marked good.
VALID rises on rising edge WAKE_CYCLES + 6 = 16 after the release, with the sample of cycle
WAKE_CYCLES + 2 = 12 (cycle 1 starts at the first rising edge after the release). That is 15 to 16 clock
periods after PD falls, 750 to 800 ns at 20 MHz, depending on where in the period the release falls
(799.75 ns in top_wake, whose release falls just after a rising edge).
WAKE_CYCLES is set by a full-scale sine, which is within 1 LSB of its fit from cycle 11. A DC input
settles earlier (DOUT within 1 LSB 550 ns after release at tt), but VALID does not rise before edge 16.
The wake count needs a running clock. Releasing RST_N starts the same sequence.

## Operation

In normal use VDD, the references, IBIAS and CLK are applied, and PD and RST_N are released. ARMET then
samples the input on every falling edge of CLK and delivers one code per period, marked by VALID, 3.5
periods later. The first stage's comparators decide on the input directly while its MDAC samples it. Its
residue, four times the input less the DAC's reference steps, is resolved by the later stages during the
following half periods, and the logic adds the five words once all of them are in.

In power-down the analog macro draws less than 0.4 uA from VDD, and the references only leakage, as the
ladder is open. On release the bias, the ladder and the OTAs' common-mode loops restart from their
discharged state. Each OTA boosts its common-mode refresh for the first 400 to 500 ns after release, and a
DC input is within 1 LSB of its final code after 500 to 550 ns, well before VALID rises.

**Power-up.** No pin may rise above VDD by more than a diode drop while VDD is off. The DAC switches'
PMOS sources on VREFP conduct into their n-wells at VDD, so a 1.3 V reference driven into an unpowered
macro through the bench's 10 ohm holds VREFP at 1.07 V and draws 23 mA, and its decoupling must then
recharge after the supply comes up. The references should therefore rise with VDD or after it. They settle
with the time constant of their source resistance and decoupling (1 us for 10 ohm and 100 nF), and DOUT
follows them: with the references ramping with VDD over 1 us, a DC input reaches its final code within
0.5 LSB 3.9 us after the ramp at every corner. RST_N should be released once the references have settled
(five time constants, 5 us on that board). VALID then rises on the same count as after a PD release,
799.75 ns after RST_N in top_wake_pu, with no VALID sample more than 1 LSB from the settled code at any
corner (top_wake_pu at tt, ss_cold and ff_hot, extracted core, outside CI; doc/design-notes.md, "Wake-up
from power-up").

## Characteristics

Each figure is given over the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). Typical is tt, and min and max
are the lowest and highest of the three, with the corner in brackets. "Extracted" means that the bench holds
the drawn stage-1 core (mdac1 with ota1 and its bootstrap generators) as its C-only extraction and the other
blocks as schematics with estimated wire loads. "Schematic" means that no drawn cell is in the bench. The
run column names the bench and either CI, the run on a clean clone of 2026-12-21 that the README's tables
come from (folders build/signoff/CONFIG/spec/BENCH/CORNER), or one of the runs DS1 to DS12 listed at the
end of this page.

### Converter dynamics from the model

These figures come from the real-number model (model/armet_model.sv driving rtl/armet_dec.sv, built with
Verilator), given each corner's figures from block runs at that corner on the extracted core and the
schematic blocks: the OTAs' gain, GBW and feedback factor, each stage's residue gain, DAC gain and offset,
the comparators' offset and its spread over the kit's mismatch, the MIM mismatch from the kit's matching
coefficient, the input noise from .noise at 85 C (an estimate), and the sub-ADCs' timing (the strobes from
clkgen_phases, the comparator's reading instant, the sampler's tracking). Each corner's converter is drawn
32 times with fixed seeds (capacitor and comparator mismatch, noise). The table is CI's model bench at each
corner and its top_tt.

| figure | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| SNDR | 4096 samples, M = 2039 (9.956 MHz), -0.5 dBFS, worst of 32 seeds | 47.42 (ff_hot) | 47.56 | 47.71 (ss_cold) | dB | model | model, CI |
| SNDR | same, mean of 32 seeds | 48.58 (ff_hot) | 48.74 | 48.83 (ss_cold) | dB | model | model, CI |
| SNDR spread | same, one sigma over 32 seeds | 0.33 (ss_cold) | 0.36 | 0.36 (ff_hot) | dB | model | model, CI |
| SFDR | same, worst of 32 seeds | 60.41 (ff_hot) | 62.64 | 63.99 (ss_cold) | dB | model | model, CI |
| SFDR | same, mean of 32 seeds | 62.88 (ff_hot) | 65.72 | 66.71 (ss_cold) | dB | model | model, CI |
| ENOB | worst seed, (SNDR - 1.76) / 6.02 | 7.58 (ff_hot) | 7.61 | 7.63 (ss_cold) | bit | model | model, CI |
| model against transistors | SNDR gap on top_tt's 100-sample sine at tt | | 0.34 | | dB | model | top_tt, CI |
| model against transistors | RMS code difference, sample by sample, same record | | 0.28 | | LSB | model | top_tt, CI |

The budget's one-sigma figures (armet/budget.py) are SNDR 49.3 dB and SFDR 67.9 dB. The model's SFDR lies
lower because it also holds the comparators' offsets and the DAC's gain error, which the budget's
third-harmonic term leaves out. T1 is `signoff sim signoff/armet.toml top_tt --corner tt`, which runs the
transistors and, beside them, the model's block runs at tt; the model converts the input that S1 sampled
with one aperture delay aligned (0.45 ns before P1E's fall), 13 of the 100 codes differ by 1 LSB, and the
model's SNDR on that record moves between 49.0 and 49.9 dB as the input moves over +-0.5 LSB.

The table's figures come from CI's run, with the model's sub-ADC timing (in top_tt, 8 of the 100 codes
differ by 1 LSB). The earlier runs M1 (`signoff sim -j 3 --out build/signoff/model3 signoff/armet.toml model --corner
tt,ss_cold,ff_hot`) and T1 (top_tt at tt) were made before the model had that timing, and gave SNDR 47.33 dB
at ff_hot, SFDR 60.39 dB at ff_hot and a gap of 0.49 dB. It now takes S1's sample through a one-pole
track of the sampler's tracking delay (369.3 ps at tt, sampler_hd3's ramps), lets S1's comparators read the
input at their strobe plus their own reading instant after the top plates open (333.0 ps and 108.4 ps at
tt, clkgen_phases and cmp_aperture), and lets the later stages' comparators read the stage before them that
much later. Run M2, `signoff sim signoff/armet.toml model --corner tt --out build/run_a/model_tt`, gives at
tt on the same record SNDR 47.55 dB worst and 48.73 dB mean, SFDR 62.54 dB worst and 65.59 dB mean. Run
T2, top_tt at tt with the timing terms (`--out build/run_a/top_tt`), gives an SNDR gap of 0.27 dB (model
49.70 dB, transistors 49.43 dB) and 7 of the 100 codes 1 LSB apart (0.265 LSB RMS); the model's sample then
holds the input of 0.47 ns before P1E's fall.

![model against input frequency at tt](model_sndr_frequency_tt.png)

SNDR and SFDR against input frequency at -0.5 dBFS and tt, mean and worst of 32 seeds, with the timing
terms and, for comparison, the same converter without them (`python3 -m armet.plot_model frequency
doc/model_sndr_frequency_tt.png tt=build/run_a/model_tt/spec/model/tt/params_tt.txt --untimed`, from run
M2's parameter file). Both curves stay within 0.1 dB of 47.5 dB (worst) and 48.7 dB (mean) from 1 to
9.956 MHz. S1's comparators read the input 810.7 ps after the instant that S1's sample holds, which at
9.956 MHz is 38 mV at S1's thresholds, and with the comparators' measured offsets that stays within S1's
100 mV of redundancy. Raising that delay on M2's parameter file leaves the SNDR within 0.1 dB up to 1.6 ns
and costs 1.3 dB of the worst seed at 2.0 ns and 5.1 dB at 2.4 ns, at 9.956 MHz.

![model against input frequency and amplitude](model_sndr_tt.png)

SNDR and SFDR against input frequency (-0.5 dBFS) and against amplitude (9.956 MHz) at tt, mean and worst
of 8 seeds (`python3 -m armet.plot_model build/run_a/model_tt/spec/model/tt/params_tt.txt
doc/model_sndr_tt.png --seeds 8`, from run M2's parameter file). The SNDR at small amplitude follows the
quantisation and noise floor, 6 dB per 6 dB.

### Converter dynamics on transistors

| figure | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| SNDR | 100 samples, M = 49 (9.8 MHz), -0.5 dBFS | | 49.36 | | dB | extracted | top_tt, CI (tt only) |
| SFDR | same | | 56.6 | | dB | extracted | top_tt, CI |
| ENOB | same, (SNDR - 1.76) / 6.02 | | 7.91 | | bit | extracted | top_tt, CI |
| SNDR | 32 samples, M = 15 (9.375 MHz), -0.5 dBFS | 49.91 (ss_cold) | 49.98 | 49.99 (ff_hot) | dB | extracted | top_sine, CI and DS7 to DS9 |
| SFDR | same | 56.0 (ff_hot) | 56.4 | 56.7 (ss_cold) | dB | extracted | top_sine, CI and DS7 to DS9 |
| ENOB | same | 8.00 (ss_cold) | 8.01 | 8.01 (ff_hot) | bit | extracted | top_sine, CI and DS7 to DS9 |
| codes off the fitted sine's ideal quantiser | 100 samples, as above (an ideal quantiser: 5, 0.224 LSB RMS) | | 6, 0.245 | | codes, LSB RMS | extracted | top_tt, CI |
| codes off the fitted sine's ideal quantiser | 32 samples, as above (an ideal quantiser: 2 to 3, 0.25 to 0.31 LSB RMS) | 3, 0.306 (tt, ss_cold) | 3, 0.306 | 4, 0.354 (ff_hot) | codes, LSB RMS | extracted | top_sine, CI |

These records are short. They show that the whole converter works on transistors at every corner, but
they do not resolve its accuracy: an ideal 8-bit quantiser on top_tt's sine gives 48.5 to 50.4 dB as its
offset moves over +-0.5 LSB, so a record of 32 or 100 samples can read above the ideal converter's 49.4 dB
at -0.5 dBFS, as top_sine's ENOB of 8.0 does. The resolved figures are the model's, above. The codes'
distance from the ideal quantiser of a four-parameter sine fitted to them (IEEE Std 1241) shows the
transistors' own error: the fit itself leaves a few codes one LSB off even for an ideal quantiser (in
brackets), and the transistors lie just above that floor. Every sample of both records is VALID.

![top_tt spectrum](top_tt_spectrum.png)

top_tt's record from `make top` at 4fec205 (tt, extracted core; SNDR 49.36 dB, SFDR 56.6 dB), drawn by
armet/plot_spectrum.py from that run's codes.txt.

### Power

| figure | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| active power, VDD and references | 20 MS/s, 100-sample sine | | 2.40 | | mW | extracted | top_tt, CI (tt only) |
| active power, VDD and references | 20 MS/s, 32-sample sine | 2.22 (ss_cold) | 2.40 | 2.60 (ff_hot) | mW | extracted | top_sine, DS7 to DS9 |
| VDD current in power-down | clock running, bench bias current excluded, analog macro and logic | 0.66 (tt) | 0.66 | 2.61 (ss_cold) | uA | extracted core, routed logic as kit cells | top_wake, CI |
| of which the analog macro | same | 0.0141 (ss_cold) | 0.0196 | 0.337 (ff_hot) | uA | extracted | top_wake, CI |
| of which the logic | same, benches/dec_pd.sp on spice/armet_dec.sp | 0.64 (tt) | 0.64 | 2.60 (ss_cold) | uA | routed logic as kit cells | top_wake, CI |

Active power is the mean over the record from VDD and both reference pins. The power-down current is the
mean over the last six periods before release. Over the same window the reference pins drew about 10 pA
each at tt and ss_cold and at most 0.3 nA at ff_hot (read from top.dat of DS1 to DS3). The logic's share
is its routed netlist as kit cells (spice/armet_dec.sp, from the flow) in power-down with CLK running
(benches/dec_pd.sp, the mean over four periods), simulated beside top_wake at the same corner: its
synchroniser, clock gate and clock input keep toggling. At ss_cold 2.04 uA of it is static, in the flow's
39 hold buffers, likely an artefact of the kit's high-threshold PMOS model at that corner
(doc/design-notes.md, Logic).

### Wake-up

| figure | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| wake-up: PD release to DOUT within 1 LSB of settled and VALID | DC input +0.27 V, from the PD steady state | 799.75 | 799.75 | 799.75 | ns | extracted | top_wake, CI and DS1 to DS3 |
| PD release to DOUT within 1 LSB of settled | same | 499.8 (ff_hot) | 549.8 | 549.8 (tt, ss_cold) | ns | extracted | top_wake, CI and DS1 to DS3 |
| first cycle within 1 LSB | same | 6 (ff_hot) | 7 | 7 (tt, ss_cold) | cycle | extracted | top_wake, DS1 to DS3 |
| VALID samples more than 1 LSB off | same | 0 | 0 | 0 | | extracted | top_wake, CI and DS1 to DS3 |

VALID sets the wake-up figure at every corner, and the 500 ns stretch goal is missed.

![wake-up at tt](top_wake_tt.png)

DOUT and VALID after each rising edge of CLK from PD release, in top_wake at tt (DS1, extracted), drawn by
armet/plot_wake.py from the run's top.dat and the codes.txt that armet/post_top.py wrote. DOUT reads 0 at
first because the bench starts in power-down from reset, and it carries the stages' first words from the
fourth edge on.

### Noise, residue error and offsets

| figure | condition | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|---|
| input-referred thermal noise | 85 C at each corner's process and supply, an estimate from .noise and kT/C | 313.9 (ss_cold) | 334.6 | 359.8 (ff_hot) | uVrms | extracted | noise, CI |
| stage-1 residue error at the end of amplify, input-referred | steps between -0.8 and +0.8 V, offset removed, nominal devices, worst sample | 0.208 (ss_cold) | 0.237 | 0.287 (ff_hot) | LSB | extracted | mdac1_step (mdac1.toml), CI |
| stage-1 residue error, same | worst of 8 mismatch samples at tt | | 0.296 | | LSB | extracted | mdac1_step (armet.toml), CI |
| stage-1 offset, input-referred | zero input, nominal devices | 0.051 (ss_cold) | 0.062 | 0.062 (tt) | mV | extracted | mdac1_step (mdac1.toml), DS4 to DS6 |
| converter code error at +0.27 V | settled code 171 against the ideal 171.2, nominal devices | 0.2 | 0.2 | 0.2 | LSB | extracted | top_wake, CI and DS1 to DS3 |
| comparator offset, centre tap setting | mean - 3 sigma to mean + 3 sigma, 16 mismatch samples at tt | -41.5 | | +44.1 | mV | schematic | cmp_offset, CI |
| comparator offset, outer tap setting (THP - THN = 0.6 V) | same | -69.9 | | +64.9 | mV | schematic | cmp_offset, CI |

The design has no trim, so every offset is untrimmed. The noise is far under the quantisation noise of an
8-bit converter with this full scale (1.80 mVrms), and the benches' sources are noiseless, so it is the
converter's own. The converter's offset was measured with nominal devices only: the settled code of
top_wake's DC input lies within the code's own resolution of its ideal value at every corner. Its spread
over mismatch is a figure of the model. A comparator's offset does not reach the code while it stays within
the tolerances given under the transfer function. Of the flash's 100 mV the budget leaves 59 mV to offset,
and the outer tap setting exceeds it (an unmet row in signoff/pending, with the attempts in
doc/design-notes.md). S1's comparators read the input 810.7 ps after the instant that S1's sample holds
(tt, run M2), which costs 38 mV of S1's 100 mV for a -0.5 dBFS input at 9.956 MHz; with the common-mode
share that leaves S1 21 mV for offset, less than the 59 mV that its row allows (doc/design-notes.md, Sub-ADC
timing).

![stage-1 residue settling at tt](mdac1_step_tt.png)

Stage 1's differential output through a sampling phase (grey) and the amplify phase that follows, for
mdac1_step's step from -0.8 V to +0.8 V, with its error against the ideal residue referred to the input and
the 0.5 LSB limit. The red line is the read instant, when stage 2's top-plate switch opens; after it, stage
2's comparators kick and the phase ends. From mdac1_step at tt on the drawn core (DS4, extracted), drawn by
armet/plot_residue.py from the run's mdac1_step.dat and run.log.

### Area

| part | area | unit | how |
|---|---|---|---|
| stage-1 core mdac1 (ota1, four bootstrap generators, switches, DAC gating, MIM array) | 24,279 | um2 | drawn, 199.3 x 121.8 um (signoff's DRC of mdac1.toml) |
| of which ota1 | 7,127 | um2 | drawn, 63.7 x 111.9 um (ota1.toml) |
| stages 2 to 4 (mdac2, two mdac3) | 34,000 to 47,000 | um2 | estimated from the drawn core, see below |
| 19 comparators, clock generator, bias | 35,000 to 70,000 | um2 | estimated from the drawn core, see below |
| ladder with its decoupling and snubber | 55,000 | um2 | estimated: the netlist's 54,219 um2 of MIM capacitors, 51,200 um2 of them the VREFP-VREFN decoupling and its snubber |
| correction logic | 4,000 | um2 | estimated: 44 flip-flops at 25 um2, a clock gate and as much again in adders, at 60 % utilisation |
| ARMET | 0.15 to 0.20 | mm2 | the sum, before the wiring between blocks |

Only the stage-1 core is drawn. The other analog blocks are estimated at the drawn core's own density: its
24,279 um2 hold 267 transistors with 749 um of total gate width, that is 91 um2 per transistor or 32 um2 per
micrometre of gate width. Stages 2 to 4 hold 513 transistors with 1,040 um of gate width, and the
comparators, clock generator and bias 774 transistors with 1,081 um; the two densities give the low and high
ends of each range. The comparators' and the clock drivers' devices are small, so their real area is likely
nearer the low end. The estimate places the decoupling capacitors beside the other blocks, not over them.

## Runs

CI's run made every figure marked CI. The runs DS1 to DS12 were made for this page on the commit that adds
it, one bench at one corner at a time on one core, after `make layout`, each with `signoff sim CONFIG BENCH --corner CORNER`.
signoff empties a bench's folder build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER on its next run, so each
run's folder was copied to build/datasheet/CONFIG.BENCH/CORNER, where the plot scripts read it. Every figure
that CI also made came out the same to its printed digits.

| run | configuration, bench, corner | figures | time |
|---|---|---|---|
| DS1 | armet, top_wake, tt | i_pd_ua (analog macro alone at the time) 0.0204, wake_ns 799.75, first_good_cycle 7, valid_bad 0, code_err_lsb 0.2, DOUT within 1 LSB 549.8 ns after release | 9.0 min |
| DS2 | armet, top_wake, ss_cold | i_pd_ua (analog) 0.0141, wake_ns 799.75, first_good_cycle 7, valid_bad 0, code_err_lsb 0.2, DOUT within 1 LSB 549.8 ns after release | 10.6 min |
| DS3 | armet, top_wake, ff_hot | i_pd_ua (analog) 0.338, wake_ns 799.75, first_good_cycle 6, valid_bad 0, code_err_lsb 0.2, DOUT within 1 LSB 499.8 ns after release | 8.7 min |
| DS4 | mdac1, mdac1_step, tt | residue_err_lsb 0.2214, offset_mv 0.0625, kick_mv 7.99 | 10.6 min |
| DS5 | mdac1, mdac1_step, ss_cold | residue_err_lsb 0.1964, offset_mv 0.0515, kick_mv 9.34 | 6.6 min |
| DS6 | mdac1, mdac1_step, ff_hot | residue_err_lsb 0.2695, offset_mv 0.0527, kick_mv 11.44 | 7.9 min |
| DS7 | armet, top_sine, tt | sndr_db 49.978, sfdr_db 56.425, power_mw 2.402, ENOB 8.01 | 17.2 min |
| DS8 | armet, top_sine, ss_cold | sndr_db 49.905, sfdr_db 56.745, power_mw 2.216, ENOB 8.00 | 15.5 min |
| DS9 | armet, top_sine, ff_hot | sndr_db 49.989, sfdr_db 55.998, power_mw 2.605, ENOB 8.01 | 16.1 min |
| DS10 | armet, bias_start, tt | ibias_v 0.791, vcmi_v 0.459, t_start_ns 141.0 (schematic) | 3 s |
| DS11 | armet, bias_start, ss_cold | ibias_v 0.834, vcmi_v 0.229, t_start_ns 143.6 (schematic) | 2 s |
| DS12 | armet, bias_start, ff_hot | ibias_v 0.754, vcmi_v 0.691, t_start_ns 136.1 (schematic) | 3 s |

The plots are redrawn from those folders with

    python3 -m armet.plot_wake build/datasheet/armet.top_wake/tt doc/top_wake_tt.png
    python3 -m armet.plot_residue build/datasheet/mdac1.mdac1_step/tt doc/mdac1_step_tt.png
