# ARMET design notes

Each design failure met while building ARMET: symptom, cause, fix, and the run that showed it. Figures are
from the schematic (transistor netlists with estimated wire loads) unless a note says otherwise. Runs are
`signoff sim signoff/armet.toml BENCH --corner C` (folders build/signoff/armet.sim.BENCH/spec/BENCH/C) or
plain ngspice decks in a designer's own run folder, as named.

Every SNDR comparison names its record. top_sine's 32 samples show that the converter works at a corner,
but they measure where the few samples fall against the code edges as much as the converter, so a
comparison on them does not judge a design choice. Design choices are judged on top_tt's 100 samples
against the fitted sine's ideal quantiser, or on the model's long record (4096 samples of 2039 cycles at
-0.5 dBFS, 32 seeds). Residue figures are mdac1_step's worst sample.

## Bias and OTAs

- **Loop bench singular matrix.** ota1_loop, first run. The deck probed `v(xota.ib)`, a port and not an
  inner node. Probe the top-level net `v(ib1)`. Run: ota1_loop tt.
- **Loop gain read 20.8 dB at 1 kHz instead of about 53 dB.** ota3_loop tt. The DC servo's 1e9 H inductors
  still loaded the input node in the band. Raised to 1e12 H: 53.2 dB. Run: ota3_loop tt.
- **Operating point did not converge.** ota1_loop tt, after the servo change. `.nodeset` on the outputs and
  a servo gain of 20 instead of 50. Run: ota1_loop tt.
- **Mirror outputs 4.5 % low (9.55 uA).** bias_start tt. A W = 4 reference against W = 2 outputs: the narrow
  width effect. Matched W = 2 unit devices: 10.0 uA. Run: bias_start tt.
- **t_start read 1499 ns.** bias_start ss_cold. The measure caught an artefact at the final time point;
  measuring at 2.9 us gives 145 ns. Run: bias_start ss_cold.
- **VCMI 0.21 V at ss_cold.** bias first cut with 28 kohm in the replica; 23 kohm gives 0.23 V. VCMI tracks the
  PMOS threshold by design: 0.23 / 0.46 / 0.69 V at ss_cold / tt / ff_hot (bias_start). Run: bias_start.
- **ota1 GBW 347 MHz at ss_cold** (limit of the plan 350 MHz) with a 265 fF Miller capacitor; 230 fF gives
  420 MHz with PM 88 deg. Run: ota1_loop ss_cold.
- **CMFB wake preset held the bootstrap generators off.** cmfb_start (plain ngspice, ss_cold): cm_settle_ns
  1980 (never settled), cm_err_mv 22, with and without the preset. The first preset held CK1 and CK2 high
  (PRE ORed into the generator clocks); a generator held high from a cold start never charges its boot
  capacitor, so the CMFB switch gates sat near 0.55 V. Fix: the generators run on the raw phases (they
  recharge whenever their phase is low, in PD too), and while PRE is high an extra capacitor joins each
  refresh capacitor on its low-voltage side, so a refresh leaves 0.18 of the error instead of 2/3. The
  output common mode is within 10 mV 399 / 449 / 399 ns after PD release (tt / ss_cold / ff_hot, plain,
  cmfb_start). A clamp preset was rejected on analysis, without a run: in PD there are no reference levels,
  and after release the outputs' current imbalance would be pulled from VCM's 4 kohm.
- **Output common mode 17 mV (tt) and 22 mV (ss_cold) above VCM.** ota1_loop operating point. Cause: the
  tail at VSD 0.28 V carries about 84 % of its nominal ratio while the CM diode (node X) was sized to the
  nominal ratio. Fix: the X diode sized to the tail's real current; within 3.4 mV at every corner
  (ota1/2/3_loop vop_v, von_v).
- **52.6 uA per OTA in power-down.** Plain transient of ota1 in power-down at ff_hot. With the phases low in
  PD, the CMFB control VC kept its working level and MPI conducted into the X pull-down. Fix: a PMOS (L =
  0.2) pulls VC to VDD in PD: 275 nA for the four OTAs, 28.7 nA for the bias.
- **PRE ended in the middle of a charge transfer.** cmfb_start tt: the output CM jumped from 0.891 to
  0.945 V, cm_settle_ns 649. Fix: PRE passed by an inverter clocked by CK1.
- **PRE left floating at DC in the loop benches.** ota1_loop tt: cm_pm_deg 34.6. PRE is dynamic; the loop
  and noise benches set it low through 1 Mohm.
- **Nulling resistor 1.21 kohm, not the 830 ohm its comment gave, and not drawable at w = 1.** A plain .op of
  sky130_fd_pr__res_high_po w=1 l=2.55 at tt reads 1208 ohm: the model adds about 420 ohm of heads to the body.
  The kit's generator draws this resistor only at fixed widths (0.35, 0.69, 1.41 um ...). Fix: w = 0.69,
  l = 1.45, 1208 ohm at tt, the value every loop figure was made with. Run: plain ngspice, tt.
- **bias_start at ff, 1.89 V, -40 C (res and cap high) read 1399 ns.** The trapezoidal rule made the probe
  currents alternate from one time point to the next, so the last crossing of the 2 % band fell at the end
  of the record. Fix: the bench integrates with Gear; 134.6 ns there (crossings ff_cold), 143.6 ns at
  ss_cold. An own row now holds bias start-up at -40 C on every corner's process and supply.
- **A VBP decoupling capacitor slowed the wake.** cmfb_start ss_cold: VBP 0.738 V (final 0.48 V) 100 ns after
  release with 0.5 pF, 0.497 V without. Removed.

## Switches and MDACs

- **Bootstrap generators leaked 117 nA each in power-down.** Plain transient at ff_hot, CK low: the off
  MPON (Vgs = 0, L = 0.15). About 28 generators: 3.3 uA against the 2 uA budget. Fix: every PMOS in bootsw
  and in the MDAC gating logic at L = 0.2: 0.13 nA each (plain transients of one generator at ff_hot, L = 0.15 against L = 0.2).
- **mdac1_step read 0.484 LSB at tt.** The residue was taken at P2E's 0.9 V crossing and caught a kick of
  8-14 mV at S1's output from S2's comparators, which strobe on the same edge. Fix in the bench: the
  residue is taken 0.3 ns before that edge, and the kick is printed apart (kick_mv 8.7 at tt, 5.7 at
  ss_cold). That reading hid the kick from S2's sample (review D1), and is replaced below.
- **S2's comparators kicked S2's sample (D1).** Their strobe P2EB reached the comparators' threshold about
  30 ps before P2E turned S2's top-plate switch off. Fix: each stage's comparators strobe from one inverter
  driven by that stage's own early phase (S1: 2/4, S2-S4: 1/2, flash: 2.3/4.6), which lands after the
  switch is off and before the phase ends at every corner and crossing (clkgen_phases: 251-412 ps after,
  68-177 ps before); mdac1_step reads the residue when S2's switch turns off, kick included. Schematic,
  no mismatch: 0.212 / 0.186 / 0.251 LSB at tt / ss_cold / ff_hot, kick 12.1 / 10.7 / 9.6 mV. Runs:
  clkgen_phases, mdac1_step at the three corners.
- **mdac1_step's kick read 184 mV** with a 1 ns window after the switch-off instant: P2 falls about 0.35 ns
  after it, and S1 leaves amplify inside the window. Fix: the window ends when P2 starts to fall. Run:
  plain mdac1_step tt.
- **mdac1_step at ss_cold printed D = 0 and residue about 0 for every sample.** A 1.7 V timing threshold
  lay inside the ripple of the 1.71 V-high P2E, so edge counts slipped. Fix: the 0.9 V crossing less
  0.3 ns.

## Layout

Runs are `signoff run signoff/mdac1.toml --only drc,lvs` (or ota1.toml), `signoff extract`, and the
extracted benches, each on the cell named.

- **Extracted ota1 drew 0.815 mW against 0.916 mW, GBW 368 MHz.** The fingers had been split at widths of
  the layout's choosing (MP6 as 16 x 7.5 um); the kit's models are binned by finger width. Fix: the
  schematic's finger widths (MP6 8 x 15, MPT 2 x 3 x 14, MN5 2 x 8.5). Run: ota1_loop tt, extracted.
- **ota1's CM phase margin 58.2 deg at tt.** Node X ran from the left edge to the centre and up a 45 um
  column beside VC (22.6 fF, 6.1 fF of it to VC). Fix: MPI beside the pair and MNPX beside MND, X down to
  12.8 fF; 61.2 deg. The rest of the loss against the schematic (68.1 deg) is IB-to-output coupling (about
  3 deg) and output wiring. Run: ota1_loop tt, extracted.
- **ota1's GBW 5 % under the schematic's.** Magic finds about 11 fF of met4-to-met3 capacitance across each
  Miller capacitor, in the generator's own capacitor cell. Not changed: 397 MHz at tt against 350 MHz.
- **DRC psdm.1, via.1a, via.1a_b, met2.2, met4.2.** NMOS cells 0.3 um apart (the generator's implant reaches
  the cell edge: 0.4 um now); via centres on a half grid gave 0.145 um cuts (grid.via snaps them); drops of
  one net closer than a via pitch overlapped their cuts (joined on met2 with one via); a 0.4 um wire leaving a
  0.5 um pad left a notch (0.5 um wires). Run: drc.
- **LVS: a generator's VDD n-well floating.** The CMFB bank's VDD rail got shorter when MPD and MPI moved;
  the rail now reaches the generator's VDD. Run: lvs ota1.
- **mdac1 LVS: T shorted to TB, met2 spacing in a DAC slice.** The NMOS and PMOS rows put drops of different
  nets on the same x in the shared channel. Fix: one 2.6 um column grid, the shorter row half a column
  over, and drops closer than 0.4 um refused by the script. Run: lvs mdac1.
- **mdac1 LVS: VSS rails joined only through the substrate.** Lines at the row ends now join every rail.
- **capm.11 and capm.2b near the MIM array.** Metal3 must stay 1.34 um from a capacitor's bottom plate:
  plates 1.14 um apart where capm edges face, fan-out levels start 1.6 um under the array. Run: drc.
- **mdac1 LVS shorts VINN-PAB and VDD-GSN, VSS-VCMI.** The generators' met2 crossed the row-end lines at
  their via stacks, and a met1 joint to a shield crossed full-width tracks. Fix: the generators got their own
  lines, joined on met4; the reset switches became a mirrored pair of one-switch banks. Run: lvs mdac1.
- **Cs/Cf 2.970 in the cross-coupled quad, 2.9936 with the top-plate path over some units' own tracks.**
  Extracted mdac1_step at tt read 0.262 LSB against 0.112 on the schematic; a fit showed the DAC weight 0.22 %
  and the gain 0.12 % low. Fix: each side on two rows joined along its own row gap, the path on met4 only
  between facing plates and on met5 over every strip side and channel. Cs/Cf 2.9998 / 3.0001; 0.196 LSB at tt.
  Run: mdac1_step tt, extracted (the deck before it read the residue at the top plate's opening).
- **Wire loads in the extracted core.** GSP/GSN carry about 55 fF against the 40 fF the 400 fF boot capacitor
  was sized for, VOUTN 92 fF and VOUTP 80 fF, PA 172 fF. mdac1_step meets its row at every corner with them;
  watched, not changed.

## Comparator, ladder and clocks

- **PDB stayed at 1.8 V in PD.** clkgen_phases tt, first run: four inverters from PD. Fix: two.
- **Non-overlap 1.36 ns at tt.** Extra delay inverters in the cross-coupled feedback; the NORs now take the
  loaded P1/P2: 0.70-1.16 ns over the corners.
- **Early fall 0.23 ns at ff_hot** with L = 0.35 delay inverters; L = 0.45 gives 0.34 ns.
- **Bars 0.23 ns (tt) and 0.39 ns (ss_cold) off their phases:** weak final PMOS; 8/28 drivers: 0.09-0.13 ns.
- **Ladder wake 111.6 ns at tt** with 0.5 pF a tap and 2 pF on VCM; 0.34 pF and 1 pF: 66.5 ns.
- **pfet_01v8 leaks 47 nA/um at L = 0.15 at ff_hot** but 0.12 nA/um at L = 0.2 (plain .op of one device at ff_hot):
  every PMOS in cmp and clkgen is L = 0.2.
- **Comparator offset at the outer tap settings over the budget.** cmp_offset at tt with 40 fixed-seed
  samples: mean - 3 sigma -83 mV, mean + 3 sigma +69 mV at THP - THN = 0.6 V against the 59 mV that
  armet/budget.py leaves for offset (the flash's 100 mV less 2.05 x 20 mV of common-mode error); the centre
  setting gives -43..+41 mV. At the outer settings one input device a side carries the comparison, so the
  pair's mismatch is not averaged over four devices. Attempts:
  1. Input devices 6/0.3 (three times the area): -49..+32 mV with 16 samples, met; but on top_sine's 32
     samples at tt the SNDR fell from 50.0 dB to 45.7 dB on the extracted core (47.3 dB on the schematic
     against 48.7), SFDR 56.4 to 49.5 dB: the larger devices kick and load every stage's output. Reverted.
  2. Input devices 4/0.3: -53..+42 mV with 16 samples, met with 6 mV to spare; top_sine's 32 samples at tt
     gave 48.0 dB on the extracted core (SFDR 54.9 dB) against 50.0 dB with 2/0.3. Not kept.
  These two were judged on top_sine's 32 samples alone. Such a record measures where its few samples fall
  against the code edges as much as the converter, so it does not judge a design choice; the drop seen
  there (2-4 dB) is not a resolved cost of the larger devices. The loss seemed to grow with the input
  devices' area, although each stage's strobe lands after its top plate opens, so the kick should not
  reach a sample; the mechanism is not found yet (the taps' charge from the larger gates, or the flash's
  systematic offset, 9 mV at ss_cold with 6/0.3 against 3.4 mV, are the next things to look at).
  Runs: cmp_offset tt (16 and 40 samples), top_sine tt, plain copies of the project with the cell changed.
  3. Input devices 4/0.3 only where one device a side carries the comparison (|THP - THN| >= 0.4 V: S1's
     XC1_0 and XC1_5, the flash's XF0, XF1, XF5 and XF6; an instance parameter of cmp), 2/0.3 elsewhere;
     cmp_offset measured the outer setting on a 4/0.3 instance. Outer offset -41.5..+39.9 mV with 16
     samples, met. Since a 32-sample record's SNDR cannot resolve 2 dB (D5), the cost was judged on the
     codes of top_tt's 100 samples against the fitted sine's ideal quantiser: top_tt tt 48.96 dB against
     49.43 dB, SFDR 57.49 against 57.39 dB, and 13 of 100 codes off the ideal quantiser against 7 (0.361
     against 0.265 LSB RMS; an ideal quantiser gives 5 and 0.224 LSB on that record), spread over codes 7
     to 248 rather than at one transition. top_sine's 32 samples at tt read 48.35 dB against 49.98 dB with
     2/0.3 everywhere, two codes one LSB apart, which does not judge the choice. The transistors' own code
     error about doubles (0.28 against 0.14 LSB RMS above the record's floor), so 4/0.3 was not kept.
     Runs: cmp_offset tt (16 samples), top_sine tt and top_tt tt on a copy with the change, top_sine tt on
     an unchanged copy, all with the drawn core extracted.
  After three attempts the row cmp_offset_outer stays in signoff/pending with the 2/0.3 figures.
- **An instance multiplier did not reach the comparators' devices.** One cmp instance at m = 6 put S1's
  strobe 201 ps before P1 instead of 125 ps with six separate cells: the kit's MOS are subcircuits with their
  own mult. Fix: separate instances. Run: plain clkgen_phases tt.
- **S3's strobe landed 28 ps after S1's at ss_cold** with 0.84/1.68 inverters for S2-S4: the fixed 10 fF of
  wire weighs more on a small inverter. Fix: 1/2; the worst strobe_before_px at ss_cold went from 96.8 to
  120.1 ps. Run: clkgen_phases ss_cold.
- **clkgen_phases took 25 min with 19 real comparator cells** at its 5 ps step. Fix: each strobe is loaded by
  copies of its comparators' CK gates (tail NMOS and reset PMOS) and 10 fF of wire; 3 min, edges within 3 ps
  of the real cells'. Run: plain clkgen_phases tt.
- **R9 threshold shift 2.05x, not 2x.** cmp_cm at every corner: at the 0.6 V setting the 0.6 V-gate device
  is off at all corners, so the comparator compares INP against THP alone; 20 mV of common-mode error
  costs 41 mV of the flash's 100 mV.

## Whole converter

- **top_sine at tt gave 45.5 dB with the record starting at the first VALID sample (cycle 8, WAKE_CYCLES
  6).** On top_sine's 32 samples, samples of cycles 6-10 after release were 1.1-1.7 LSB off a sine fitted
  to the later ones; a DC
  input is within 1 LSB from cycle 6, but a full-scale swing settles later. Fix: records start 12 cycles
  after release, and WAKE_CYCLES is 10 (11 less 2, plus 1), so VALID marks only samples good for any input;
  wake_ns is then set by VALID, 799.75 ns. Runs: top_sine tt, top_wake at the three corners (schematic).
- **Noise's sampling term left out the top plates' parasitics (D3).** noise.sp took 2kT/Ctot from the MIM
  values alone. Fix: each stage's top-plate capacitance Ctp comes from the netlist, by a differential AC probe
  at 100 MHz with the top-plate switch open, and vn^2 = 2kT Ctp/Ctot^2. At ff_hot on the schematic (no wire
  estimates inside mdac1): Ctp 385 fF against Ctot 343 fF for S1, 115 against 85 fF for S2, 59 against 41 fF
  for S3 and S4; S1's sampling term 180 uV (170 before), total 364 uVrms (346 before). Run: noise ff_hot.

- **top_sine at ss_cold gave 35.3 dB** (top_sine's 32 samples at ss_cold, first deck, which started from
  the DC operating point with PD low). Cause: in a DC operating point the SC CMFB's control node has no defined level (its
  capacitors are open), and from there the refresh alone needs 18-33 cycles; the first samples of the
  record were taken with S1's output common mode still moving (about 500 ns at ss_cold, seen in
  mdac1_step). Fix: the whole-converter benches start in power-down, release PD after 4 periods and
  record from 12 periods after release, as the converter is used; the OTAs' wake refresh then settles
  the common mode in about 450 ns. Same bench at ss_cold afterwards: 49.9 dB, SFDR 54.8 dB on its 32
  samples (plain run of benches/top_sine.sp with the ss_cold header). At ff_hot the first deck gave 27.4 dB
  on the same 32 samples for the same reason (its record re-measured with the old 6-period warm-up). These
  are failures of 8 to 15 dB, far beyond what the short record blurs.
- **Simulation speed** (plan: <= 3 min per simulated us on one thread). The whole converter is about 1,500
  MOS devices; comparators are 44 % of them (19 of 35 MOS each). Attempts, each a plain run of the 32-sample
  deck over 400 ns at tt on a quiet machine (`.options acct`):
  1. ngspice defaults (reltol 1e-3, abstol 1e-12, vntol 1e-6, trapezoidal): 138.6 s of analysis,
     1,818 accepted time points, 5.2 Newton iterations each: 5.8 min/us.
  2. KLU instead of the sparse solver: about 10 % faster on a 300 ns run (not kept: .noise needs the
     sparse solver, and the gain is small).
  3. abstol 1e-10, vntol 1e-5: 126.4 s, 5.3 min/us. Gear integration on top: 160.0 s, slower.
  4. reltol 2e-3 on top of 3: 97.5 s, 4.1 min/us; not kept, as it doubles the error allowed on a residue
     whose budget is a few mV.
  Netlist set-up through the kit's `.lib` call adds about 75 s a run (signoff's header avoids most of it).
  Whole records: top_sine at ss_cold, 2.6 us: 15.5 min wall (6.0 min/us, plain); top_sine at tt, 2.1 us,
  and top_wake at tt, 3.1 us, with other runs sharing the machine: about 9 and 10.6 min/us. The budget of
  3 min/us is not met; the figures stay recorded here and CI's time with them.
  KLU, measured on the whole-converter transient (top_sine's deck at tt cut to 30 periods, PD released at
  200 ns; three runs side by side on a machine otherwise lightly loaded): default sparse solver 522 s, KLU
  395 s (0.76 of the time, 4.4 min/us), a tight reference (reltol 1e-4, 0.1 ns cap) 1212 s. KLU's decision
  words equal the default's at all 25 clock edges after release, and both equal the reference's at every
  edge from the first sample after the wake on (they differ from it at four edges inside the wake, whose
  samples are never VALID). The transient decks now run on KLU; .noise keeps the sparse solver.
  CI (`bash .ci/run` on a clean clone, 8 cores, 2026-12-20): 63 min wall, 293 CPU-min; top_tt (6 us) took
  56.8 min wall, most of it beside seven other whole-converter runs: 9.5 min/us. The plan's aim of 30 min
  for CI is missed by the same cause.
  CI with the drawn core extracted (2026-12-21, clean clone, 8 cores): 39.9 min wall. signoff runs the
  benches in the order of the locked rows, so top_tt started 8.5 min into armet.toml's run, after the
  eight mismatch samples of mdac1_step and the noise runs, and took 31.2 min (5.2 min/us on KLU, beside
  five other runs). mdac1.toml and ota1.toml ran beside it on two cores and were done after 16 min. The
  levers: KLU (0.76 of the time), top_wake at 36 periods instead of 62, the drawn cells' configurations side
  by side. The plan's 3 min/us is still missed; 30 min for CI would need top_tt to start first or to run
  shorter, which the locked row order and the 100-sample record do not allow.
  CI with the model, the logic's bench, reset test and flow, and the routed logic in top_wake (2026-12-21,
  clean clone, 8 cores, empty HOME): 56.3 min wall (3375 s). armet.toml's rows took 2538 s, top_tt (now
  with the model's block runs beside the transient) again the longest path; the three planted faults
  (792 s) ran beside its last 13 min, the longest of them mdac2_flip_wrong_output, which reruns the model
  bench at three corners (13 min). mdac1.toml and ota1.toml ran beside armet.toml on two cores.
  A second clean-clone run of the same project (documents changed only) took 62.1 min (3727 s): rows 2772 s,
  faults 913 s. signoff runs a fault's rows with -j 2, so the model bench ran two corners and then the
  third, 7.8 min each, its second thread idle after .noise's 3 min while the first ran S1's to S3's residues
  and the 17 comparator runs one after another (the block logs' times). Fix: the block runs go to two
  threads that each take the next run as they come free (armet/model_params.py), so that a corner takes
  about 5.5 min when .noise is short and .noise's own time (11.6 min at tt in CI's rows) when it is long.

## Crossings

Each block's shortest bench at the specification's crossings, once, outside CI, on the netlists of this
commit (the drawn cells extracted): `signoff sim signoff/crossings/armet.toml BENCH --corner X`, where
ss_cold_rclow is ss, 1.71 V, -40 C with res and cap low (passives against transistors), ff_hot_lowv is ff,
1.71 V, 85 C, ss_hot is ss, 1.71 V, 85 C and ff_cold is ff, 1.89 V, -40 C, the last two with res and cap
high. The noise bench runs each at 85 C, as its row does. Every row held; bias_start needed its bench
mended (Gear, under Bias and OTAs above), and that case is now an own row.

| bench (block) | ss_cold_rclow | ff_hot_lowv | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_start t_start_ns (bias) | 140.0 | 136.5 | 150.5 | 134.6 |
| ota1_loop pm / cm_pm deg (ota1, extracted) | 83.3 / 58.8 | 81.2 / 57.7 | 84.7 / 61.8 | 87.8 / 66.4 |
| ota1_loop gbw_mhz, gain_db | 508, 64.7 | 403, 60.6 | 315, 60.7 | 412, 65.0 |
| ota2_loop pm / cm_pm deg (ota2) | 80.2 / 65.9 | 78.7 / 65.7 | 82.9 / 70.2 | 87.8 / 75.9 |
| ota3_loop pm / cm_pm deg (ota3) | 78.9 / 67.4 | 77.4 / 66.8 | 81.1 / 71.2 | 85.5 / 76.7 |
| cmfb_start cm_settle_ns, cm_err_mv (ota1 wake) | 399, 2.1 | 349, -1.8 | 449, -1.4 | 399, -0.9 |
| cmp_cm thr_shift_mv, t_dec_ns (cmp) | 102.3, 1.46 | 103.1, 0.87 | 102.6, 1.28 | 102.9, 0.76 |
| ladder_wake t_wake_ns, tap_err_mv (ladder) | 49.2, 4.2 | 52.1, 4.4 | 87.0, 4.1 | 83.2, 1.8 |
| clkgen_phases strobe after off / before px ps (clkgen) | 412 / 120 | 320 / 150 | 394 / 177 | 251 / 68 |
| clkgen_phases nonoverlap_ns, early_ns | 1.11, 0.47 | 0.79, 0.39 | 1.02, 0.49 | 0.67, 0.28 |
| sampler_hd3 hd3_below_db, track_spread_ns (bootsw, switches) | 111.6, 0.0044 | 115.8, 0.0027 | 99.9, 0.0065 | 111.0, 0.0013 |
| mdac1_step residue_err_lsb, kick_mv (mdac1, extracted) | 0.243, 9.7 | 0.277, 14.5 | 0.215, 6.3 | 0.197, 9.5 |
| noise vn_in_uv at 85 C (extracted core) | 361.3 | 360.7 | 314.1 | 313.1 |

The early phase leads by 0.28 ns at ff_cold, under the plan's 0.3 ns; the strobe margins, which are what
it serves, hold there. cmp_cm, ladder_wake, cmfb_start and the OTA loops of ota2 and ota3 are not in CI;
the rest are.

## Wake-up from power-up

top_wake_pu (outside CI) ramps VDD from 0 in 1 us with PD low, the clock running and a DC input of
+0.27 V. Runs: `signoff sim signoff/crossings/armet.toml top_wake_pu --corner C --out build/run/PU_C`
(extracted core), one corner a run; each took about 55 CPU minutes for its 8.8 us.

- **The code drifted by 3 to 5 LSB for about 1 us after the ramp and was still moving when the record
  ended** (first version of the deck, 46 periods, logic released at 99 % of VDD; tt: 176 at cycle 2, 172 at
  cycle 22). Cause: the deck's references were live from t = 0 while VDD was still 0. The DAC switches'
  PMOS sources on VREFP (W = 4 in mdac1) then conduct into their n-wells at VDD, so the operating
  point holds the board's node at 1.070 V with 23 mA flowing from the 1.3 V source through its 10 ohm into
  the macro and out of VDD. Once VDD passes about 0.7 V the clamp lets go, and the 100 nF recharges through
  10 ohm with a 1 us time constant. A 140-period run with probes (run pu_tt, tt) shows VREFP at 1.210 V at
  the ramp's end, 1.266 V at 2 us and 1.297 V at 4.5 us, and the code following it down from 176 to 171 by
  3.25 us. VCMI, VCM, the ladder's middle tap, the CMFB nodes and the bias had settled by 1.5 us. Fix: the
  slow node is on the board, so it cannot be mended inside the macro. A reference driven while VDD is off
  is a sequencing fault (the datasheet now forbids it), and the references then still need five time
  constants of their source resistance and decoupling to settle after they rise. The deck now ramps the
  references and the input with VDD (refpkg's rise), and the system's reset (rstn) is released 5 us after
  the ramp, so VALID waits for the references through RST_N. post_top judges DOUT against the code that
  it settles to (mean of the last 20 cycles, moving by less than 0.5 LSB from the 20 before) and fails if
  it has not settled.

| corner | wake_ns from reset | first_good_cycle | valid_bad | code_err_lsb | vref_err_mv at reset | DOUT within 0.5 LSB after the ramp |
|---|---|---|---|---|---|---|
| tt | 799.75 | 2 | 0 | 0.2 | 3.22 | 3.86 us |
| ss_cold | 799.75 | 2 | 0 | 0.2 | 3.22 | 3.86 us |
| ff_hot | 799.75 | 2 | 0 | 0.2 | 3.21 | 3.91 us |

Runs pu2_tt, pu2_ss_cold and pu2_ff_hot. The last column replays the same decisions with the logic released
at the ramp's end instead of at rstn; with the references ramping with VDD, the codes read up to 194 while
the references lag and reach 171 within 0.5 LSB 3.9 us after the ramp at every corner, which is the
board's time constant and not the macro's. The own rows wake_pu_valid (valid_bad = 0) and wake_pu_code
(within 4 LSB) are met at every corner.


## Logic

- **A clock tree on CLK drew 11.1 uA in power-down** (benches/dec_pd.sp at ff_hot on the routed netlist
  as kit cells, CLK running, PD high), against the 10 uA that the whole macro may draw. Cause: the stock
  flow's CTS took the clock gate for a macro and balanced the synchroniser's branch against it with a
  chain of clkbuf_8 that keeps switching in power-down. Fix: the tree is built on the gated clock alone
  (flow/config.mk, CTS_ARGS), so CLK reaches the gate and the two synchroniser flops unbuffered: 0.97 uA
  (dec_pd ff_hot, 370 s), and inside top_wake at ff_hot 0.966 uA beside the analog macro's 0.338 uA,
  i_pd_ua 1.304 uA (top_wake ff_hot, extracted core). Hold slack stays 0.20 ns at the fast corner
  (dec_flow).
- **The logic draws most in power-down at ss_cold, not at ff_hot:** 2.60 uA against 0.97 uA (ff_hot) and
  0.64 uA (tt), CI's top_wake. Most of it is static: the operating point of benches/dec_pd.sp at ss_cold
  draws 2.04 uA (2.9 nA at tt, 27.6 nA at ff_hot), and `show m : id` on it puts 52 nA in each of the 39
  hold buffers (sky130_fd_sc_hd__dlygate4sd3_1) that the flow inserted, against a few pA in any other
  device. Their high-threshold PMOS bin at ss fails BSIM4's parameter check (Dsub and Pclm negative) unless
  ngspice runs in its hsa compatibility mode, as signoff's runs do; a static current that rises at -40 C
  points to that bin rather than to a path in the netlist. Not pursued: i_pd_ua stays 2.61 uA against
  10 uA at ss_cold. Runs: CI's top_wake at the three corners; an operating point of the composed dec_pd
  deck at ss_cold.

## Model

The model bench (armet/model_bench.py) runs ota1-3_loop, mdac1_step, mdac2_step and mdac3_step
(before them, the two residue decks of model/blocks), cmp_offset with 16 fixed-seed mismatch headers, and noise at the corner, then the Verilator
model on 32 seeds. Figures below are from `signoff sim -j 3 --out build/signoff/model3 signoff/armet.toml
model --corner tt,ss_cold,ff_hot` (extracted core, other blocks schematic).

- **The block runs took longer than the long records.** mdac1_step on the extracted core took 18 min at tt
  with the machine loaded, and noise 10 min; the model itself takes 2 s for 32 seeds. Fix: the residue
  runs use KLU with a 0.25 ns step cap, and noise runs on a second thread. The residues of the fast runs
  against the bench's 0.1 ns cap and sparse solver at tt: within 0.02 mV for S1 (nine samples, plain runs
  of the composed decks side by side, 253 s against about 18 min), 8 uV for S2 and 4 uV for S3.
- **S1's residue is not one straight line.** mdac1_step at tt: the samples at full scale (+-0.8 V, D = +-6)
  sit within 0.05 LSB of the ideal line while those near the middle of each segment (D = +-4, +-6 with
  |vin| = 0.3-0.5 V) are 0.14-0.22 LSB off, of opposite signs. A fit of gain and offset alone leaves that
  as misfit. Cause: the DAC's steps come out 0.13-0.17 % short of the input path's (the reference droop and
  the switches' charge), so the residue is G vin - G (1 + dac_error) Vref D / 8 + offset. Fix: the residue
  fit takes the DAC's gain apart (s*_dac_error in the model), which leaves a misfit of 0.59 mV at S1's
  output (0.02 LSB at the input) at tt and 1.9 mV at ff_hot.
- **The model's codes at first lay 2.5 LSB RMS off the transistors'** (top_tt's 100 samples at tt, 91 of
  100 codes differing), alternating in sign from sample to sample with an envelope that vanishes where the
  sine's slope does: a timing error. The input taken at P1E's fall is not the one S1 holds. The best
  agreement is with the input 0.45 ns before that edge (the error is a constant delay of the sampling
  network, and the crossing level of P1E from 0.9 to 1.3 V moved it by less than 0.1 ns). Fix: top_tt
  finds that one delay on a 50 ps grid and prints it as aperture_delay_ns; with it 13 codes differ, by
  1 LSB, RMS 0.36 LSB, and the SNDR gap on those 100 samples is 0.49 dB (model 49.92 dB, transistors
  49.43 dB). The record's own resolution, the model's SNDR on those 100 samples over a +-0.5 LSB input
  offset, is 49.0-49.9 dB. Run: the transistor part
  of `signoff sim signoff/armet.toml top_tt --corner tt` with the model given tt's parameters from the
  model bench above (armet/top_cmd.py's steps run by hand on that run's top.dat, since its block thread
  had stopped on a false error match in a deck title, mended since).

| corner | S1 gain err | S1 dac_error | cmp sigma, centre / outer | noise | SNDR worst / mean / sigma | SFDR worst / mean |
|---|---|---|---|---|---|---|
| tt | -0.42 % | -0.16 % | 14.3 / 22.5 mV | 334.8 uV | 47.48 / 48.71 / 0.35 dB | 62.44 / 65.50 dB |
| ss_cold | -0.34 % | -0.15 % | 13.8 / 21.7 mV | 314.1 uV | 47.59 / 48.78 / 0.33 dB | 63.45 / 66.55 dB |
| ff_hot | -0.76 % | -0.13 % | 14.5 / 23.1 mV | 360.1 uV | 47.33 / 48.57 / 0.37 dB | 60.39 / 62.66 dB |

The table's SNDR and SFDR are the model's long record (4096 samples, 2039 cycles, -0.5 dBFS, 32 seeds).
The budget's one-sigma figures are SFDR 67.9 dB and SNDR 49.3 dB; the model's mean SFDR lies 1.3-5.2 dB
under the first, since the budget's a3 term counts capacitor mismatch and gain error alone while the model
also holds the comparators' offsets (the flash's, with no redundancy behind it, cost about 1 dB of SNDR on
the worst seeds) and the DAC's gain. noise runs at 85 C, the noise row's condition, at every corner, so
the model's noise is pessimistic at tt and ss_cold. Those runs had no input-frequency term in the model
(the sampler's HD3 is 100 dB under the carrier in sampler_hd3), so their figures were flat with frequency;
the timing terms below change that.

## Sub-ADC timing

A stage's comparators read their input later than the stage samples it. The model used to let them
decide at the sampling instant, and the budget's comparator allowance held only offset and common-mode
share. Both now carry that time. In the model, S1's sample is the input through a one-pole track whose
time constant is the sampler's tracking delay, and S1's comparators read the live input at the top
plates' opening plus their strobe's lag behind the top-plate switch plus the comparator's own reading
instant. S2-S4 and the flash read the stage before them settled that much longer than the next stage
samples it. The model bench measures the delays at its corner. At tt (run M2: `signoff sim
signoff/armet.toml model --corner tt --out build/run_a/model_tt`, drawn cells extracted, clkgen and cmp
schematic):

| figure | tt | block run |
|---|---|---|
| strobe after the top-plate switch is off, S1 / S2 / S3 / S4 / flash | 333.0 / 332.3 / 338.1 / 332.9 / 334.4 ps | clkgen_phases |
| comparator's reading instant after its strobe, THP - THN = 0 / 0.3 / 0.6 V | 108.4 / 84.0 / 61.5 ps | cmp_aperture |
| comparator's decision, CK to RDY | 639.0 ps | cmp_aperture |
| S1 sampler's tracking delay, mean of five levels (spread 2.9 ps) | 369.3 ps | sampler_hd3, ramps |
| S1's skew: tracking delay, strobe and reading instant | 810.7 ps | |

The flash has no top-plate switch of its own, so its strobe is taken after S3's, which the same early
phase opens. The skew uses the comparator's reading instant, not its decision: cmp_aperture bisects the
crossing instant of a 46 mV/ns ramp for a rising and a falling input, and the input after that instant no
longer moves the decision, although RDY rises 0.53 ns later. With the decision time S1's skew would read
1.34 ns.

- **S1's comparator allowance overflows its redundancy by 38 mV.** `python3 -m armet.budget` with run M2's
  delays: 59 mV of offset (the cmp_offset row's limit) and 41 mV of common-mode share (2.05 x 20 mV)
  already fill S1's 100 mV, and the skew adds 810.7 ps at 46.8 mV/ns (the -0.5 dBFS sine at 9.956 MHz
  crossing S1's +-0.1 V thresholds), 37.96 mV. The flash is short by 0.02 mV, its skew on S4's settling
  tail. Cause: S1's comparators read the pins, which lead S1's sample by the sampler's tracking delay, and
  strobe after the top plates open so that their kick misses the sample. Not fixed. The candidates are an
  RC in front of S1's comparators matched to the sampler (removes the 369 ps, 17.3 mV), a smaller
  common-mode allowance, or a lower offset than the row's limit (the centre taps' sigma is 14.3 mV at tt,
  run M2). The budget prints the shortfall (cmp_shortfall), and tests/test_budget.py holds the test that the
  allowances add up as an expected failure until one of these lands.
- **The model's SNDR stays where it was.** Run M2 on the model's long record (4096 samples, 2039 cycles,
  -0.5 dBFS, 32 seeds) at tt: SNDR worst / mean / sigma 47.55 / 48.73 / 0.36 dB, SFDR worst / mean 62.54 /
  65.59 dB. The same parameter file with the six timing terms at zero gives 47.48 / 48.71 dB and 62.43 /
  65.50 dB, the figures of the table under Model. The model's comparators carry the measured offsets
  (sigma 14.3 mV at the centre taps) and no common-mode error, so 3 sigma of offset and 38 mV of skew stay
  inside S1's 100 mV. Against input frequency (1 to 9.956 MHz, 32 seeds, `python3 -m armet.plot_model
  frequency ... --untimed` on run M2's parameter file) both converters stay within 0.1 dB of 47.5 dB
  (worst seed) and 48.7 dB (mean). The margin, from the same file with s1_cmp_delay_s raised (model only,
  9.956 MHz, 32 seeds): S1's skew of 0.81 / 1.21 / 1.61 / 2.01 / 2.41 ns gives a worst SNDR of 47.55 /
  47.54 / 47.53 / 46.24 / 42.44 dB, so the model holds its SNDR to about twice the measured skew.
- **The model agrees better with the transistors.** top_tt at tt with the timing terms (run T2: `signoff
  sim signoff/armet.toml top_tt --corner tt --out build/run_a/top_tt`, drawn cells extracted) on its 100
  samples: transistors 49.43 dB, model 49.70 dB, a gap of 0.27 dB against 0.49 dB before; 7 of 100 codes
  differ by 1 LSB (RMS 0.265 LSB) against 13 (0.36 LSB), the same count by which the transistors' codes
  differ from the fitted sine's ideal quantiser. The model's top plates open 0.10 ns before P1E's fall, and
  its sample holds the input of 0.47 ns before it, where the model without a sampler had needed 0.45 ns.
  The model's SNDR on those 100 samples spans 48.82-49.70 dB over a +-0.5 LSB input offset.
- **clkgen_phases took 3.6 min in the model bench.** Run M2's block logs: the whole deck (four cycles and
  power-down, 610 ns), and sampler_hd3 1.5 min for the ramps and its 5 us sine record. Fix: the model bench
  runs clkgen_phases with whole = 0, one cycle with the reset switches' gate ramp 80 ns earlier at the same
  slope (40 s at tt on its own; the same switch-off levels, and strobes within 0.1 ps of the whole deck's
  latest cycle), and sampler_hd3's ramps alone (9.5 s, the same five delays). A first try ramped the gate
  in 40 ns instead of 200 ns: the gate's coupling moved the switch-off levels by 12-13 mV and the strobes
  by 3.6-4.5 ps. cmp_aperture takes 28 s. Runs: the composed decks on run M2's header, plain. The whole
  decks, as their rows run them, print the same figures as before (`signoff sim signoff/armet.toml
  clkgen_phases --corner tt`: strobe_after_off 332.3 ps, strobe_before_px 121.45 ps; sampler_hd3's whole
  deck inside run M2: hd3_below_db 109.0, track_spread_ns 0.0029). The model bench with the short runs
  (run M3, `--out build/run_a/model_tt2`, load average 7.7 on 8 cores) gave the figures of run M2 to their
  printed digits, its delays within 0.08 ps of M2's. Under that load its new runs took 97 s (clkgen_phases),
  45 s (cmp_aperture) and 8 s (sampler_hd3), and the whole bench 17.5 min wall and 31.9 CPU-min, 15 min of
  it noise.

## Stages 2 to 4 and the flash as a load

Runs in this section are `signoff sim signoff/armet.toml BENCH --corner C -j 1` on this commit's netlists
(ota2, ota3, mdac2, mdac3 and the comparators as schematics), or the deck that such a run composed,
changed as named and run as plain ngspice.

- **ota3_loop judged ota3 on stage 3's load only (F2).** ota3 also serves S4, which drives the seven flash
  comparators and 20 fF of wire a side. The bench now holds both cases, each with its own OTA, bias output
  and feedback network, and the rows take the worse. With 2/0.3 flash input devices S4's load is the
  lighter one, so S3's case still sets both rows:

  | corner | pm_deg S3 / S4 | cm_pm_deg S3 / S4 | loop_ugf_mhz S3 / S4 | gbw_mhz S3 / S4 |
  |---|---|---|---|---|
  | tt | 78.9 / 82.3 | 69.1 / 72.1 | 76.2 / 77.7 | 213.2 / 213.4 |
  | ss_cold | 83.1 / 86.7 | 73.3 / 76.6 | 78.5 / 80.1 | 212.6 / 212.8 |
  | ff_hot | 76.1 / 79.2 | 65.9 / 68.7 | 76.6 / 78.2 | 222.4 / 222.6 |

  Runs: ota3_loop at tt, ss_cold and ff_hot (schematic).
- **Residue of S2 and S3.** mdac2_step and mdac3_step take over the model's two residue decks with
  mdac1_step's stimulus (full-scale steps and a sample 1 mV outside a threshold) and print their own rows.
  At tt: residue_err_lsb 0.041 LSB for S2 (kick 15.1 mV at S2's output) and 0.021 LSB for S3 (kick 14.4 mV).
  The planted fault mdac2_flip_wrong_output, applied to a copy of the project, gives 15.3 LSB on
  mdac2_step at tt, so the row catches it in one short bench instead of the model's record at three
  corners. The model fits its stages on these benches' decks now: at tt S2's gain error is -0.21 %, its DAC
  error -0.155 % and its misfit 0.37 mV, S3's -0.24 %, -0.151 % and 0.49 mV (S1's -0.42 %, -0.156 %,
  0.59 mV, as before), and the model's worst SNDR and SFDR of 32 seeds at tt are 47.48 and 62.48 dB
  (47.48 and 62.44 dB with the old decks). Runs: mdac2_step tt, mdac3_step tt, mdac2_step tt in the patched copy, and the
  model's block runs at tt (`signoff sim signoff/armet.toml model --corner tt`).
- **The flash kicks S4's output by 64 mV as it strobes, and S4 leaves amplify before the flash has
  decided.** mdac3_step now loads S4 with the flash and follows each sample into S4's amplify phase. The
  flash's reset kick at the start of that phase is gone by the strobe: S4's output as STBF starts to rise
  lies within 0.007 LSB (input-referred) of twice S3's residue less S4's DAC step, the same as with the
  flash's CK held low (0.007 LSB), so the flash starts from a settled S4. Its own strobe is another
  matter. Within 0.1 ns of STBF's rise S4's differential output moves by 65 mV at -0.8 V (S4N falls 84 mV,
  S4P 20 mV; the taps move 3 mV), and the move grows with the output: 63-64 mV at +-0.8 V, 38 mV at
  +-0.4 V, 0.5 mV at 7 mV, about 8 % of the signal. It does not recover before P1 falls 0.3 ns later,
  and from then S4's outputs leave their held values, while the flash's comparators with small overdrive
  are still deciding: at -0.8 V the ones at -0.6 V and 0 V assert RDY 0.65 ns after the strobe, when the
  output has moved 150 mV; at +6.8 mV the one at 0 V takes 0.9 ns, during which the output crosses
  zero (-9.4 mV) and its common mode falls from 0.92 to 0.55 V. With the strobe held low the window up
  to P1's fall moves by 3.0 mV (20.7 mV a side, from S3's strobe and the phases). The flash thus decides
  partly on a node that is no longer S4's residue, by an amount that grows with the threshold and is
  largest at the outer taps, which is where the unmet offset row sits (F4); the fix belongs to the flash
  (a sampled input, or S4 held until the flash has decided) and is not made here. mdac3_step prints
  flash_dip_mv (64.4 mV at tt, up to P1's fall), flash_dip_side_mv (91.8 mV) and s4_err_lsb (0.0070 LSB).
  Runs: mdac3_step tt; its composed deck with the flash's CK on 0 V; and with the sparse solver and a
  0.1 ns cap, writing S4's outputs, STBF, P1 and the flash's RDY (flash.dat, plain ngspice).

## CI time

The last clean-clone CI before these changes took 72 min wall and 307 processor minutes (user 304.9, system 2.7)
on 8 cores. A two-core machine stops CI at 120 min, so the aim is 200 processor minutes and 60 min wall
on 8 cores. .ci/run now prints its processor time (user plus system of the whole run, children included)
beside its wall time, also when it fails.

Every block transient takes the fastest solver and step cap that a tight reference shows equal to the
bench's figure. The references below are at tt, each a plain ngspice run of the deck that `signoff sim`
composed, beside the fast run on the same machine (loaded by other runs, so the times are processor
seconds of ngspice alone and compare only with each other):

| deck (cells) | reference | fast | figure: reference / fast | largest residue difference | time: reference / fast |
|---|---|---|---|---|---|
| mdac1_step (mdac1, ota1, bootsw extracted) | sparse, 0.1 ns cap | KLU, 0.25 ns cap | 0.22143 / 0.22139 LSB | 17 uV at S1's output | 505 / 169 s |
| mdac2_step (schematic) | sparse, 0.1 ns cap | KLU, 0.25 ns cap | 0.04170 / 0.04138 LSB | 53 uV at S2's output | 265 / about 100 s |
| mdac3_step with the flash (schematic) | sparse, 0.1 ns cap | KLU, 0.25 ns cap | 0.02259 / 0.02146 LSB | 0.30 mV at S3's output | 397 / about 145 s |
| noise at 85 C (mdac1, ota1, bootsw extracted) | .noise at 20 points a decade, 1 kHz-10 GHz | 10 points a decade | 334.84 / 334.58 uVrms | s2a_uv 411.8 / 410.7 | 945 / 553 s |
| clkgen_phases (schematic) | sparse, 5 ps cap | KLU, 10 ps cap | 332.30 / 332.29 ps after off, 121.45 / 121.44 ps before Px | nonoverlap 0.8399 / 0.8401 ns | 398 / 107 s |

kick_mv, which no row judges, moves more with the step (8.0 / 8.6 mV for S1, 15.4 / 14.4 mV for S3), as
does flash_dip_mv (64.7 / 64.4 mV): they are maxima over a window of 0.3 to 0.5 ns. mdac1_step now runs
on KLU with a 0.25 ns cap (mdac2_step and mdac3_step already did), and the model's block runs take the
benches' decks unchanged, so they run what the rows run.

noise now takes 10 points a decade over the same band. At 5 points a decade it read 333.69 uVrms (0.34 %
low) and took no less time on the loaded machine (664 s): every .noise and the probe's AC analysis
start with an operating point that needs true gmin stepping, whose time varies from run to run.

clkgen_phases now runs on KLU with a 10 ps cap. KLU alone with 5 ps gave every printed figure to its last
digit (223 s); a 20 ps cap was no faster (118 s) and moved strobe_before_px by 0.08 ps. At ss_cold, where
the margins are tightest, the same pair read 390.35 / 390.24 ps after off and 120.10 / 120.12 ps before Px
(302 / 190 s). The committed mdac1_step, run by `signoff sim signoff/mdac1.toml mdac1_step --corner tt`,
reads 0.22139 LSB, as its fast run above. The other block
transients are short at tt and were left as they are: sampler_hd3 75 s, a cmp_offset sample about 10 s,
bias_start (Gear, 1 ns cap) seconds, the OTA loops seconds.

Where the processor minutes are expected to go after these changes, from the last CI's figures and the
ratios above (the integrator's CI run gives the measured ones):

| item | runs | before | expected |
|---|---|---|---|
| mdac1_step | 8 mismatch samples at tt (armet.toml), 3 corners (mdac1.toml) | 130 | 44 |
| top_sine | 3 corners | 46 | 46 |
| top_tt, with the model's block runs at tt | 1 | 37 | 38 |
| top_wake | 3 corners | 23 | 23 |
| model, block runs and 32 seeds | 3 corners (tt's share before) | 23 | 19 |
| noise at 85 C | 3 corners | 21 | 12 |
| planted fault mdac2_flip_wrong_output | mdac2_step at 3 corners (was the model at 3 corners) | 22 | 5 |
| mdac2_step, mdac3_step (new rows) | 3 corners each | 0 | 13 |
| clkgen_phases | 3 corners | not listed (6.6 min a run at tt here) | 0.27 of it |
| the rest (OTA loops, cmp_offset, sampler_hd3, bias_start, logic, layout checks) | | 5 | 5 |
| total | | 307 | about 205, less clkgen_phases' saving |

The model's part falls with its noise run (about 4 of its 23 min) and rises by about a minute with the
flash in mdac3_step. A split that gave armet.toml one core of two and the drawn cells'
configurations the other would leave that second core idle for most of the run: the drawn cells' queue
(mdac1.toml's three mdac1_step runs, its layout checks and its fault, ota1.toml) is about 20 processor
minutes, and armet.toml's rows about 180, which one core would take near 180 min, past the 120 min at which
CI stops on two cores. Below six cores the Makefile therefore runs one queue, every configuration with all
the cores in turn, armet.toml first. On eight cores armet.toml has six and the queue two, and signoff
starts armet.toml's rows in the locked order, whole-converter runs first.

Measured on a clean clone at 98db907 (`bash .ci/run` with ../shared beside it and an empty HOME, 8 cores,
nothing else running): 54.9 min wall and 358 processor minutes (user 354.9, system 3.1), against 72 and 307
before. Each run folder's span from its first file to its last, summed by bench (minutes; top_tt and the
model run two threads for part of their span):

| bench | runs | minutes |
|---|---|---|
| top_sine | 3 corners | 69.2 |
| top_tt, with the model's block runs at tt | 1 | 48.0 |
| top_wake, with dec_pd | 3 corners | 42.1 |
| model, block runs and 32 seeds | 3 corners | 36.3 |
| mdac1_step (armet.toml) | 8 mismatch samples at tt | 35.1 |
| mdac1_step (mdac1.toml) | 3 corners | 19.1 |
| noise at 85 C | 3 corners | 13.7 |
| mdac3_step | 3 corners | 10.7 |
| clkgen_phases | 3 corners | 10.4 |
| mdac2_step | 3 corners | 7.6 |
| planted fault mdac2_flip_wrong_output (mdac2_step) | 3 corners | 6.9 |
| sampler_hd3, dec_flow, cmp_offset, the OTA loops, the rest | | 10.1 |
| total | | 314 |

The residue benches fell as planned (mdac1_step 54 against 130, the mdac2 fault 7 against 22, noise 14
against 21), but the whole-converter transients rose: top_sine 69 against 46, top_wake 42 against 23,
top_tt 48 against 37. Their decks did not change in a way that costs time: top_wake's composed deck at tt,
run alone on the idle machine after CI, took 533 s of processor time with the new bench sources and 551 s
with the old ones, where inside CI its run folder spanned about 14 min. With the residue benches shorter,
more of CI's runs overlap, 8 to 11 at once on 8 cores, and each of them runs slower than alone.

A second clean-clone CI at 9ace560, whose changes since 98db907 are documents only, gave every figure to
its printed digits in 38.4 min wall and 256.7 processor minutes (user 254.5, system 2.2). The same spans
summed: top_sine 57.2, top_wake 35.5, top_tt 34.6, the model 23.1, mdac1_step 21.2 (armet.toml) and 18.4
(mdac1.toml), noise 9.6, mdac3_step 6.3, mdac2_step 4.5, clkgen_phases 4.4, the mdac2 fault 3.6, the rest
8.4: 227 in all. The same work thus measured 257 to 358 processor minutes on this machine, so the figure
depends on what else its host runs as much as on the benches. Both runs are above the 200 aimed at, and
the better one is just above the 240 that two cores can give in 120 minutes; this stands in
signoff/pending (ci_time) until a two-core run is measured and the whole-converter transients are cut,
which is where the minutes now are (top_sine, top_wake and top_tt, 127 of the 227).

## Drawn core: pair dummies, DAC unit order, and the main job's output

Runs are `signoff run signoff/ota1.toml --only drc,lvs` (and mdac1.toml) on the drawn cells, and
`signoff sim signoff/ota1.toml ota1_loop` and `signoff sim signoff/mdac1.toml mdac1_step` at each corner
into build/run_c/ (ota1_tt, mdac1_tt and so on), every figure on the extracted cells. After both changes,
`signoff run -j 2 signoff/ota1.toml` and `signoff/mdac1.toml` end SIGNOFF PASS (DRC, LVS, extraction, the
locked rows at the three corners, and mdac1's planted layout fault caught by LVS).

- **ota1's input pair had no dummy fingers.** Drawn as AABBBBAA in one diffusion, the A half held both
  diffusion ends and sat nearest the n-well's edges, so length-of-diffusion stress and well proximity
  shifted A against B. Fix: a dummy finger at each end (DAABBBBAAD), gate, source and drain on T, so it is
  off; netgen drops it as shorted, and the schematic stays without it. The gate pads of the runs between
  other nets' pads now drop below the pads. DRC and LVS clean on ota1 and mdac1, areas unchanged (7,126.7
  and 24,279 um2). ota1_loop, differential and CM phase margin: 83.8 / 61.2 deg at tt, 87.9 / 64.8 deg at
  ss_cold, 81.2 / 58.2 deg at ff_hot, within 0.1 deg of CI's run before them (README).
- **The thermometer units bowed the DAC under a horizontal gradient.** Units 0 to 5 sat in columns 0, 0,
  1, 2, 3, 3, so the levels were off by -1.5, -3, -3.5, -3, -1.5 column steps of one unit. Fix: columns 1,
  3, 0, 3, 0, 2, units k and 5 - k point-symmetric about the side's centre: -0.5, 1, -0.5, 1, -0.5, the least
  that single units in these columns allow (doc/layout.md). The slices were reordered to follow the
  columns, so the drawing is the same and only the plates' and slices' names move: both orders extract to
  the same devices and the same 1,689 wiring capacitances. mdac1_step: 0.237 LSB at tt, 0.208 at ss_cold,
  0.287 at ff_hot (CI's run before: 0.221, 0.196, 0.270); two mismatch samples at tt, 0.129 and 0.296 LSB.
  The old order in the same checkout gave 0.221 LSB at tt (run mdac1_tt_oldorder). The residues at D = +-6,
  where every unit switches alike in both orders, moved by under 0.01 mV; what moved is the zero-input
  residue (D = 0, three units at each reference), which the bench subtracts as the offset: -0.14 mV at
  S1's output now against +0.24 mV before (offset_mv -0.036 and +0.060), because the units at VREFP at
  D = 0 now sit in other places, with other couplings to VOUTP and VOUTN. The worst sample is still the
  DAC's step 0.24 % short at vin = 0.5 V, D = 6, and that offset now adds to it instead of taking from it.
  Kept: 0.016 LSB of a 0.5 LSB row, against a bow under a gradient that is 3.5 times smaller.
- **`make top` printed nothing for half an hour.** signoff sim prints its figures when the run ends, and
  top_tt's transient is 6 us. Fix: armet/progress.py runs the command and prints, once a minute, the
  newest simulated time that ngspice -b writes into top_tt.log ("Reference value", a few times a second,
  also into a file). The first `make top` with it printed "no simulated time yet" for 13 minutes: signoff
  starts ngspice with an init file (SPICE_USERINIT_DIR) that sets norefvalue, which no later `unset`
  clears. top_cmd's transistor run now gets a copy of that init without that one line, which only
  switches the progress print. The second `make top` (4fec205) printed 0.167 us after 1 min and 0.328 us
  after 2, ended its transient after 37 min and gave SNDR 49.36 dB, SFDR 56.6 dB, model gap 0.56 dB and
  0.374 LSB RMS code difference (CI's run before the DAC unit order: 49.43, 57.4, 0.49 and 0.36).
- **iverilog crashed when PDK_ROOT held no kit.** The Makefile now stops before any target with a message
  that names PDK_ROOT, and holds the kit's default folder once; the scripts read PDK_ROOT, and the logic's
  power-down deck includes the cell library through $PDK_ROOT, which ngspice expands.
