# ARMET benches

Every bench is a plain ngspice deck in benches/ with a title line; signoff supplies the models, temperature,
supply and mismatch seed, and the cells listed in signoff/*.toml. Bench sources follow the plan: the input
through 50 ohm per side, CLK a 1.8 V square with 0.5 ns edges through 50 ohm, IBIAS an ideal 20 uA with
10 Mohm and 2 pF, PD through 1 kohm with 1 ns edges, the references through 10 ohm with 100 nF off chip
(20 mohm, 0.5 nH) and 1 nH + 0.1 ohm of package per pin (benches/lib/armet_bench.sp). This page says what
each bench does and what its printed names mean; the figures and the runs that made them are in the README
and doc/design-notes.md.

## Static benches and forced nodes

ngspice has no periodic analyses, so the loop and noise benches hold the switched circuit in one phase with
static phase levels. A few nodes have no DC path in such a phase: the OTA inputs (floating top plates in
amplify), the CMFB control VC, and the gates that the bootstrap generators boost. The benches set them from
noiseless behavioural sources through 1e12 H inductors, which are short at DC and open above 1 kHz where the
analyses start. These nodes are ports of mdac1-3 and ota1-3 (TPP, TPN, GSP, GSN, GFP, GFN, VC, GOP, GON, GCM,
PRE), so a bench never reaches into a cell by a hierarchical name: after extraction the inner names change,
and ngspice would silently make a new, unconnected node for a name that no longer exists.

Each bench checks the operating point it forced before it prints a figure: the top-plate servo must bring
the output to its target (within 10 mV), the output common mode must sit within 30 mV of VCM, VC must lie
inside the rails, every boosted gate must sit at least 0.8 VDD above its source and PRE must be low. It prints
`forced_op_bad` (the number of failed checks); with any failure its figures stay unprinted and its rows fail.

- Top plates in amplify: VCMI plus 20 times the error of the output from its target.
- VC: VBP + (output common mode - VCM), the steady state of the switched-capacitor CMFB.
- Boosted gates: source + 0.88 VDD (the generator's boosted level with its load), or + VDD in the loop benches.
- PRE: 0 V through 1 Mohm (held low by its clocked inverter after the wake).

## ota1_loop, ota2_loop, ota3_loop

The OTA in its amplify-phase feedback network with the next stage's sampling input as load: Cf from each
output to the opposite input through the closed flip-around switch, Cs with its bottom plates on the
references through the DAC switches, the open reset and sampling switches as off devices, and the next
stage's bootstrapped input switch closed into its half units with their top plates on VCMI, its two
comparators (real cmp cells, in reset) and a wire estimate. The bias is the real bias cell on the 20 uA
bench current. The outputs are servoed to +0.8 V differential (full swing).

- DM loop: Middlebrook's double injection at the OTA outputs (run 1 voltage, run 2 current),
  T = (Tv Ti - 1)/(Tv + Ti + 2); pm_deg is 180 deg plus its phase where |T| = 1, wrapped into (-180, 180].
- CM loop: the only CM loop runs inside the OTA (outputs to CC to VC), so it is taken as forward gain (VC
  driven through 1 F) times feedback factor (outputs driven): cm_pm_deg.
- gain_db is |A| = (OUTP-OUTN)/(INP-INN) at 1 kHz with the real load, gbw_mhz is |A| f at 10 MHz, beta the
  feedback factor at 10 MHz; vop_v, von_v the outputs, ota_power_mw the OTA's supply power with its
  reference diode.

ota3 serves S3 and S4, whose loads differ: S3 drives stage 4's sampling input and two comparators, S4 drives
the seven flash comparators (in reset, as through S4's amplify phase until STBF) and 20 fF of wire a side.
ota3_loop holds both cases, each with its own OTA, bias output (IB3, IB4) and feedback network, and runs the
four analyses on each in turn. Figures of the S4 case carry the suffix _s4; pm_deg_s3, pm_deg_s4 and their
CM pair are printed, and pm_deg and cm_pm_deg, which the rows judge, are the worse of the two cases.

## noise

The converter's input-referred thermal noise at 85 C, an estimate from .noise and kT/C (ngspice has no
periodic noise analysis, and its devices are silent in transient). Each stage is a static circuit in each
of its phases, and the parts are referred to the converter's differential input:

- Sampling (kT/C). When a stage's top plates open, the charge frozen on each top plate has a variance of
  kT Ctp, where Ctp is everything on that node: the half units, the OTA's input, the reset switch's
  junction and the wiring. Referred through the signal capacitance Ctot (the stage's half units from the
  kit's MIM model at the corner), vn^2 = 2 kT Ctp / Ctot^2 for the two sides. Ctp is measured on the netlist:
  with the top-plate switch open and the sampling switches closed, a differential 1 A probe at 100 MHz on
  TPP/TPN gives Ctp = Im(Y)/omega, so an extracted core moves the figure by its real top-plate capacitance.
  ctot1_ff, ctp1_ff (and ctp2-4) are printed.
- Amplify (.noise). The stage in its amplify phase, loaded by the next stage sampling and by its comparators:
  the output noise of VOUTP-VOUTN integrated from 1 kHz to 10 GHz, over the stage gain.
- Later stages are divided by the gains in front: S2 by 4, S3 by 8, S4 by 16. The flash comparators' noise is
  not in .noise (dynamic circuits).

Printed: vn_s1_samp_uv, vn_s1_amp_uv, vn_s2_uv, vn_back_uv (S3 and S4) and vn_in_uv, their root-sum-square.
The bench sources (input, references, bias currents) are noiseless, so the figure is the converter's own.
.noise runs on the default sparse solver (KLU breaks it).

## poly_noise

A res_high_po of the OTAs' nulling resistor's size with a noiseless test current: its noise density at 1 kHz
over sqrt(4kTR), with R from the operating point (poly_noise_ratio, 1 when the model's noise is on). It stands
apart from the noise bench because extraction renumbers the OTA's own resistors, so a read by name would void
the extracted run.

## bias_start

The bias cell with an OTA-like PMOS reference diode (W/L = 6/0.5, as in ota1-3) on each IB output through a
0 V probe. VDD ramps from 0 to its corner value in 1 us with PD asserted, and the bench current ramps with it;
PD is released at 1.5 us.

| name | meaning |
|---|---|
| t_start_ns | PD release until every IB current stays within 2 % of its value at 2.9 us |
| ibias_v | the IBIAS pin at 2.9 us: the compliance left to the bench current source |
| vcmi_v | VCMI at 2.9 us |
| ivdd_ua | the bias cell's own VDD current at 2.9 us, without the OTA loads |
| i_pd_na | the bias cell's VDD current in power-down at 1.4 us |

The last crossing of a band is taken on a transient integrated with Gear: the trapezoidal rule can make a
probe's current alternate from one step to the next with no physical cause (../shared/tool-notes.md).

## cmp_cm

One comparator. Its threshold is the INP-INN that flips it, found by bisection over single strobes from reset
(14 steps, 25 uV), at THP-THN = +0.6 V (TAP14/TAP2) and 0 V (TAP8/TAP8), with the input common mode equal to
the taps' 0.9 V and 50 mV above and below it (review R9). The signal input has 50 ohm per side, since S1's
comparators sit on the driven input.

| name | meaning |
|---|---|
| thr_shift_mv | worst threshold shift for +-50 mV of common-mode difference, over both settings |
| thr_err_mv | worst threshold minus (THP-THN) with matched common mode (systematic offset) |
| t_dec_ns | CK rise to RDY rise (50 %) at 1 mV overdrive either side, 20 MHz clock |
| power_uw | VDD power at 20 MHz with the decision toggling each cycle at 1 mV overdrive |
| pd_leak_na | VDD current with CK held high after a decision (the power-down state) |

## ladder_wake

The ladder on the reference model of the bench sources, with the 19 comparators on their taps (CK high as in
power-down, inputs at 0.9 V). Run 1 starts in power-down (ladder open, every tap at VREFP) and releases PD at
20 ns. Run 2 holds PD low and switches 1 pF per reference at 20 MHz from 45 ns, about three times what S1's
half units draw.

| name | meaning |
|---|---|
| t_wake_ns | PD release to every tap and VCM within 1 mV of final |
| i_ladder_ua, p_ladder_uw | the ladder's current from VREFP and its power |
| tap_err_mv | worst tap error against the ideal division of the pins' voltages |
| vcm_err_mv | VCM against the mid-point of the pins |
| drop_mv, ring_mv | the drop of VREFP-VREFN at the end of a 24 ns amplify phase, and its worst dip |

## cmfb_start

ota1 in S1's network (Cf 100 fF, Cs 300 fF per side with bottom plates on the references, top plates reset to
VCMI in CK1) with the next stage's load, waking from the power-down steady state (started with uic, every
capacitor discharged, every phase low). PD is released at 100 ns and CK1/CK2 clock from then on; the bias cell
and the ladder start as they do on the chip. The output common mode is sampled 0.5 ns before each CK2 fall.
cm_settle_ns is PD release to the end of the first amplify phase after which every sample stays within 10 mV
of the last; cm_err_mv is the last sample minus VCM; preset_ns is PD release to the fall of PRE (end of the
wake refresh boost). It runs outside CI, at ss_cold where a transmission gate's dead band is widest.

## Whole converter: top_tt, top_sine, top_wake, top_wake_pu

The analog macro (spice/armet.sp) with every block on transistors and the drawn cells extracted, with the
bench sources of benches/lib/armet_bench.sp. Each deck starts in power-down, as the converter is used, and
writes the clock, PD, supply current, reference pins and the 19 decision outputs to top.dat.
armet/post_top.py takes t1, t3, t5 and PD at each rising edge of CLK and t2, t4 at the following falling
edge (armet_dec's capture edges), replays them into rtl/armet_dec.sv under Icarus, and judges DOUT and
VALID. The transients run on KLU with a 0.25 ns step cap.

- top_tt and top_sine: coherent sines at -0.5 dBFS (100 samples, M = 49; 32 samples, M = 15). PD falls
  after 4 periods; the record starts 12 periods after release, where VALID has risen, and every recorded
  sample must be VALID. sndr_db and sfdr_db come from armet/spectrum.py; power_mw is the mean power from VDD
  and the references over the record. ideal_codes_differ and ideal_rms_lsb compare the codes with the
  ideal 8-bit quantiser of a four-parameter sine fitted to them (IEEE Std 1241): the transistors' own
  error, which such a short record's SNDR hides (review finding D5). On 32 samples the fit itself moves
  codes: ideal stages give 3 codes one LSB off (0.306 LSB RMS, tests/test_post_top.py), so top_sine's
  figure is read against that floor. On top_tt's 100 samples (M = 49) the ideal quantiser of
  armet/spectrum.py gives 5 codes off, 0.224 LSB RMS.
- top_tt runs as a command (armet/top_cmd.py): the deck on transistors and, on a second thread, the
  model's block runs at tt (below). The model, given tt's figures with no mismatch or noise (the transient
  has neither), converts the input that S1 sampled (the differential input pins at P1E's fall, moved by one
  aperture delay that is found on a 50 ps grid over +-2 ns as the one with the smallest RMS code
  difference). Printed: model_sndr_db, model_gap_db (|model - transistors|), model_code_rms_lsb and
  model_codes_differ (sample by sample), aperture_delay_ns, the model's SNDR over a +-0.5 LSB input offset
  (the record's own resolution).
- top_wake: 10 periods in power-down with the clock running (the latches are set and the idle current is
  taken from the transient: i_pd_ua), then PD release with a DC input of +0.27 V (ideal code 171.2), so
  that a stage that is not yet working shows in the code. wake_ns is the later of DOUT within 1 LSB of its
  settled code (and staying there) and the first VALID sample; first_good_cycle, valid_bad (VALID samples
  more than 1 LSB off) and code_err_lsb are printed too.
- top_wake_pu (outside CI): the same input with VDD ramping from 0 in 1 us, PD low and the clock running
  from the start; the logic is held as by a power-on reset until VDD reaches 99 %, from when wake_ns counts.

## mdac1_step

S1 (mdac1 with its six comparators, clkgen, bias and ladder) loaded by the real S2 (mdac2 with its two
comparators), with steps of the differential input between -0.8 and +0.8 V and back, a zero-input sample
for the offset, and a sample 1 mV from the +0.3 V threshold (R3). The residue is read when S2's top-plate
switch turns off on P2E, so the comparators' kick is included as S2 holds it. The switch-off instant is
where P2E falls through the gate voltage at which a copy of S2's reset switch, with its source on this
corner's VCMI, carries 1/100 of its on current. The error of each sample is the residue minus
4 VIN - 0.4 D (D from the comparators' actual decisions), less the zero-input offset, divided by 4 and
given in LSB (residue_err_lsb, the worst sample). kick_mv is S1's largest move from that instant until P2
starts to fall. The deck also writes S1's outputs, the input and the phases to mdac1_step.dat, from which
armet/plot_residue.py draws the datasheet's settling plot.

## mdac2_step, mdac3_step

The method of mdac1_step for S2 (mdac2, loaded by S3 with its comparators) and S3 (mdac3, loaded by S4
with its comparators). The stage input is driven directly, standing in for the previous stage's residue,
with the same ten samples: zero, the full-scale steps of +-0.8 V, and a sample 1 mV outside the +0.2 V
threshold. The residue is read when the next stage's top-plate switch turns off, and the error of each
sample is the residue minus 2 VIN - 0.4 D, less the zero-input offset, referred to the converter input
through the gain in front of the stage's output (8 for S2, 16 for S3) and given in LSB (residue_err_lsb).

mdac3_step also loads S4 with the flash (its seven comparators on their taps, strobed by STBF) and follows
each sample into S4's amplify phase. S4's output is read as STBF starts to rise (0.1 VDD), before the
flash's tails conduct, and compared with 2 times S3's measured residue less S4's own DAC step, referred
through 32 (s4_err_lsb): what is left there of the flash's reset kick, which lands at the start of S4's
amplify phase, and of S4's settling. flash_dip_mv is S4's largest differential move from that instant
until P1 starts to fall, while the flash decides, and flash_dip_side_mv the largest fall of either side.

## clkgen_phases

clkgen with estimated phase loads; each strobe carries its comparators' CK gates (a copy of each cmp's tail
NMOS and reset PMOS) plus 10 fF of wire. Over four cycles it prints strobe_after_off_ps (a strobe at VDD/2
minus its stage's PxE through the reset switch's off level, defined as in mdac1_step, for S1-S4) and
strobe_before_px_ps (Px at VDD/2 minus the strobe at VDD/2, S1-S4 and the flash), with the non-overlap,
early-phase, skew, power-down and power figures. The model bench runs it with whole = 0: one cycle, the
reset switches' gate ramp 80 ns earlier at the same slope, and no power-down (40 s at tt against 3.6 min).

## sampler_hd3

S1's sampling network per side: the bootstrap generator and the eight half units with their switches.
Ten ramps at 20 mV/ns through 0.5-1.3 V, rising and falling, give the tracking delay (rise minus fall
error over twice the slope) and its spread (track_spread_ns). A 100-sample record at 9.8 MHz gives HD3 from
a DFT of the sampled charge, folded to bin 47 (hd3_below_db). The model bench runs the ramps alone
(whole = 0, 10 s at tt) for the tracking delay.

## cmp_aperture

One comparator with the ladder's tap impedance, strobed once from reset, while its input ramps at 46 mV/ns
differential (the -0.5 dBFS sine at 9.956 MHz near zero) through the threshold. Ten halvings of the
crossing instant find where the decision flips, for a rising and a falling ramp; the mean of the two is
the instant at which the comparator reads its input (aperture_ps, after the strobe's mid-point), with the
offset taken out. It is run at THP - THN = 0, 0.3 and 0.6 V and the latest is printed. decide_ps is CK to
RDY with the input 1 mV past the threshold at that instant. Only the model bench runs it (28 s at tt).

## cmp_offset

One comparator with the ladder's tap impedance. Twelve halvings of +-100 mV over single strobes from reset
find the differential input at which the decision flips, at THP - THN = 0 (offset_mv) and 0.6 V
(offset_outer_mv). The rows take 16 fixed-seed mismatch samples at tt and judge mean +- 3 sigma.

## model

A command bench (armet/model_bench.py) at each corner. It runs, with the corner's header and cells:
ota1_loop, ota2_loop and ota3_loop (gain_db, gbw_mhz and beta of each OTA with its real load); mdac1_step,
mdac2_step and mdac3_step, whose residues are fitted to G vin - G (1 + dac_error) step D + offset; cmp_offset at the nominal corner
and with 16 fixed-seed mismatch headers (the kit's own draws, MC_MM_SWITCH on) for the comparators'
systematic offset and sigma at the centre and outer settings; noise (vn_in_uv at 85 C, an estimate);
the MIM half unit's sigma from the kit's matching coefficient (sw_mm_cmim) and the drawn size; and the
sub-ADCs' timing from clkgen_phases, cmp_aperture and sampler_hd3's ramps. The
residue runs are the benches' decks as they stand. gain_other is the measured gain over what finite gain and
18 ns of linear settling explain. The model (model/armet_model.sv into rtl/armet_dec.sv, built by
Verilator) then converts a 4096-sample sine of 2039 cycles at -0.5 dBFS on 32 seeds. S1 takes the input
through a one-pole track of the sampler's tracking delay, and its comparators read the input at their
strobe plus the comparator's reading instant after the top plates open; the later stages' comparators read
the stage before them settled that much longer.

| name | meaning |
|---|---|
| sndr_db, sfdr_db | the worst of the 32 seeds (the rows) |
| sndr_mean_db, sndr_sigma_db, sfdr_mean_db, sfdr_sigma_db | the spread of the 32 seeds |
| budget_sndr_db, budget_sfdr_db | armet/budget.py's one-sigma figures, for the spread beside them |
| sN_gain_err, sN_dac_error, sN_offset_mv, sN_misfit_mv | the residue fit of S1-S3 |
| cmp_sigma_mv, cmp_sigma_outer_mv, noise_in_uv | the comparator and noise figures the model takes |
| sN_strobe_after_off_ps, flash_strobe_after_off_ps | each sub-ADC's strobe after its top-plate switch is off (the flash's after S3's) |
| cmp_aperture_ps, cmp_decide_ps, track_tau_ps | the comparator's reading instant and decision after its strobe; S1's tracking delay |
| s1_skew_ps | the tracking delay plus S1's strobe and reading instant: how much later S1's comparators read the input than its sample holds |

The parameter file goes to params_CORNER.txt in the run folder; `python3 -m armet.plot_model FILE PNG`
sweeps the model's SNDR and SFDR over input frequency and amplitude from it, and `python3 -m
armet.plot_model frequency PNG CORNER=FILE ...` over input frequency alone on 32 seeds.
