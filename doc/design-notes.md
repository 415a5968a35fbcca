# ARMET design notes

Each design failure met while building ARMET: symptom, cause, fix, and the run that showed it. Figures are
from the schematic (transistor netlists with estimated wire loads) unless a note says otherwise. Runs are
`signoff sim signoff/armet.toml BENCH --corner C` (folders build/signoff/armet.sim.BENCH/spec/BENCH/C) or
plain ngspice decks in a designer's own run folder, as named.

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
  1. Input devices 6/0.3 (three times the area): -49..+32 mV with 16 samples, met; but top_sine at tt fell
     from 50.0 dB to 45.7 dB on the extracted core (47.3 dB on the schematic against 48.7), SFDR 56.4 to
     49.5 dB: the larger devices kick and load every stage's output. Reverted.
  2. Input devices 4/0.3: -53..+42 mV with 16 samples, met with 6 mV to spare; top_sine at tt 48.0 dB on
     the extracted core (SFDR 54.9 dB) against 50.0 dB with 2/0.3. Not kept.
  The loss grows with the input devices' area, although each stage's strobe lands after its top plate
  opens, so the kick should not reach a sample; the mechanism is not found yet (the taps' charge from the
  larger gates, or the flash's systematic offset, 9 mV at ss_cold with 6/0.3 against 3.4 mV, are the next
  things to look at).
  Runs: cmp_offset tt (16 and 40 samples), top_sine tt, plain copies of the project with the cell changed.
  3. Input devices 4/0.3 only where one device a side carries the comparison (|THP - THN| >= 0.4 V: S1's
     XC1_0 and XC1_5, the flash's XF0, XF1, XF5 and XF6; an instance parameter of cmp), 2/0.3 elsewhere;
     cmp_offset measured the outer setting on a 4/0.3 instance. Outer offset -41.5..+39.9 mV with 16
     samples, met. Since a 32-sample record's SNDR cannot resolve 2 dB (D5), the cost was judged on the
     codes: top_sine tt 48.35 dB against 49.98 dB with 2/0.3 everywhere, two codes one LSB apart; top_tt
     tt 48.96 dB against 49.43 dB, SFDR 57.49 against 57.39 dB, and 13 of 100 codes off the fitted sine's
     ideal quantiser against 7 (0.361 against 0.265 LSB RMS; an ideal quantiser gives 5 and 0.224 LSB on
     that record), spread over codes 7 to 248 rather than at one transition. The transistors' own code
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
  6).** Samples of cycles 6-10 after release were 1.1-1.7 LSB off a sine fitted to the later ones; a DC
  input is within 1 LSB from cycle 6, but a full-scale swing settles later. Fix: records start 12 cycles
  after release, and WAKE_CYCLES is 10 (11 less 2, plus 1), so VALID marks only samples good for any input;
  wake_ns is then set by VALID, 799.75 ns. Runs: top_sine tt, top_wake at the three corners (schematic).
- **Noise's sampling term left out the top plates' parasitics (D3).** noise.sp took 2kT/Ctot from the MIM
  values alone. Fix: each stage's top-plate capacitance Ctp comes from the netlist, by a differential AC probe
  at 100 MHz with the top-plate switch open, and vn^2 = 2kT Ctp/Ctot^2. At ff_hot on the schematic (no wire
  estimates inside mdac1): Ctp 385 fF against Ctot 343 fF for S1, 115 against 85 fF for S2, 59 against 41 fF
  for S3 and S4; S1's sampling term 180 uV (170 before), total 364 uVrms (346 before). Run: noise ff_hot.

- **top_sine at ss_cold gave 35.3 dB** (top_sine ss_cold, first deck, which started from the DC operating
  point with PD low). Cause: in a DC operating point the SC CMFB's control node has no defined level (its
  capacitors are open), and from there the refresh alone needs 18-33 cycles; the first samples of the
  record were taken with S1's output common mode still moving (about 500 ns at ss_cold, seen in
  mdac1_step). Fix: the whole-converter benches start in power-down, release PD after 4 periods and
  record from 12 periods after release, as the converter is used; the OTAs' wake refresh then settles
  the common mode in about 450 ns. Same bench at ss_cold afterwards: 49.9 dB, SFDR 54.8 dB (plain run of
  benches/top_sine.sp with the ss_cold header). At ff_hot the first deck gave 27.4 dB
  for the same reason (its record re-measured with the old 6-period warm-up).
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

top_wake_pu (outside CI): VDD ramps from 0 in 1 us with PD low and the clock running, DC input +0.27 V, the
logic held as by a power-on reset until VDD reaches 99 %. `signoff sim signoff/crossings/armet.toml
top_wake_pu --corner tt,ss_cold,ff_hot`, extracted core:

| corner | wake_ns | first_good_cycle | valid_bad | settled code |
|---|---|---|---|---|
| tt | 760.25 | 9 | 0 | 173 |
| ss_cold | 760.25 | 8 | 0 | 172 |
| ff_hot | 760.25 | 12 | 0 | 173 |

VALID sets the figure at every corner. At ff_hot the first good cycle equals the first VALID one (12), so
WAKE_CYCLES has no margin left from power-up. After the ramp the code drifts down by 3 to 5 LSB over about
1 us (tt: 176 at cycle 2 to 172 at cycle 22) and is still moving when the record ends; the wake from the PD
steady state shows no such drift. The slow node is not found yet.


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

The model bench (armet/model_bench.py) runs ota1-3_loop, mdac1_step and the two residue decks of
model/blocks, cmp_offset with 16 fixed-seed mismatch headers, and noise at the corner, then the Verilator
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
- **The model's codes at first lay 2.5 LSB RMS off the transistors'** (top_tt at tt, 91 of 100 codes
  differing), alternating in sign from sample to sample with an envelope that vanishes where the sine's
  slope does: a timing error. The input taken at P1E's fall is not the one S1 holds. The best agreement
  is with the input 0.45 ns before that edge (the error is a constant delay of the sampling network, and
  the crossing level of P1E from 0.9 to 1.3 V moved it by less than 0.1 ns). Fix: top_tt finds that one
  delay on a 50 ps grid and prints it as aperture_delay_ns; with it 13 codes differ, by 1 LSB, RMS
  0.36 LSB, and the SNDR gap is 0.49 dB (model 49.92 dB, transistors 49.43 dB). The record's own
  resolution, the model's SNDR over a +-0.5 LSB input offset, is 49.0-49.9 dB. Run: the transistor part
  of `signoff sim signoff/armet.toml top_tt --corner tt` with the model given tt's parameters from the
  model bench above (armet/top_cmd.py's steps run by hand on that run's top.dat, since its block thread
  had stopped on a false error match in a deck title, mended since).

| corner | S1 gain err | S1 dac_error | cmp sigma, centre / outer | noise | SNDR worst / mean / sigma | SFDR worst / mean |
|---|---|---|---|---|---|---|
| tt | -0.42 % | -0.16 % | 14.3 / 22.5 mV | 334.8 uV | 47.48 / 48.71 / 0.35 dB | 62.44 / 65.50 dB |
| ss_cold | -0.34 % | -0.15 % | 13.8 / 21.7 mV | 314.1 uV | 47.59 / 48.78 / 0.33 dB | 63.45 / 66.55 dB |
| ff_hot | -0.76 % | -0.13 % | 14.5 / 23.1 mV | 360.1 uV | 47.33 / 48.57 / 0.37 dB | 60.39 / 62.66 dB |

The budget's one-sigma figures are SFDR 67.9 dB and SNDR 49.3 dB; the model's mean SFDR lies 1.3-5.2 dB
under the first, since the budget's a3 term counts capacitor mismatch and gain error alone while the model
also holds the comparators' offsets (the flash's, with no redundancy behind it, cost about 1 dB of SNDR on
the worst seeds) and the DAC's gain. noise runs at 85 C, the noise row's condition, at every corner, so
the model's noise is pessimistic at tt and ss_cold. The model has no input-frequency term (the sampler's
HD3 is 100 dB under the carrier in sampler_hd3), so its figures are flat with frequency.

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
