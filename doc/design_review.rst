ARMET design review
===================

Each finding of the reviews of the plan (R1-R9, the second review's cases C1-C5) and of the first cut's
netlists and benches (D1-D5, E1-E5), of the built converter (F1-F6 and its lesser points) and of the
plan beyond the specification (G1-G5) is listed with the case that fails without its fix, how serious it
is, the fix or the reason there is none, and the test or run that covers it. The findings themselves are
in ../shared/design-review.md. "Schematic" figures come from the transistor netlists; "extracted" ones from
the drawn stage-1 core (mdac1) and OTA (ota1), C-only. A run named ``BENCH CORNER`` is
``signoff sim signoff/CONFIG.toml BENCH --corner CORNER``; "CI" is ``make test`` on a clean clone.

Severity: *serious* breaks a row of the specification or the function at some corner; *minor* costs margin.

.. list-table:: Review of the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ss_cold: a PMOS pair at VCMI = 0.6 V needs its source above VDD; the tail and the gain collapse
     - serious
     - VCMI from a PMOS-threshold replica in bias (0.23 / 0.46 / 0.69 V at ss_cold / tt / ff_hot); gm/ID tables
       at three corners; wide-swing cascode bias
     - ota1/2/3_loop at every corner (gain, phase margin); bias_start prints the IBIAS pin's compliance
   * - R2
     - ss_cold: CMFB transmission gates at VCM or an output sit in the dead band; the common mode is never
       refreshed
     - serious
     - output-side CMFB switches from the amplify phase's generators, VCM side from a generator on VCM
     - cmfb_start from zero charge at ss_cold (outside CI) and at the four crossings; function at ss_cold
   * - R3
     - an input within mV of a threshold: the DAC closes on the SR latch's old code, then reverses
     - serious
     - cmp gives RDY before its SR latch; a DAC switch closes on PA AND RDY AND Q (or QB)
     - mdac1_step's sample 1 mV from the +0.3 V threshold: residue in range, no reversal
   * - R4
     - a transmission-gate input switch: HD3 about -34 dBc at 9.8 MHz
     - serious
     - every input switch bootstrapped, tracking-delay spread at most 0.1 ns
     - sampler_hd3 at every corner (own rows sampler_hd3, sampler_track)
   * - R5
     - settling budgeted as one pole: 15 mV at the end of amplify against 12.5 mV
     - serious
     - phase margin at least 65 deg by design and beta GBW at least 75 MHz (ota1 GBW at least 350 MHz)
     - ota1_loop at every corner on the extracted OTA (ota1.toml); mdac1_step at every corner on the extracted
       core (mdac1.toml)
   * - R6
     - ota2/ota3 GBW without their own input parasitics: 0.3 LSB at the input carried by no budget
     - minor
     - each stage's beta from its own parasitics; S2-S4 residue lines in the budget
     - ota2/ota3_loop gbw_mhz; tests/test_budget.py
   * - R7
     - a real power-down discharges the CMFB capacitors; re-acquiring takes 0.9-1.7 us
     - serious
     - wake budgeted from the long power-down; CMFB wake refresh boost in each OTA
     - top_wake at every corner from the PD steady state; the power-up run at every corner (outside CI)
   * - R8
     - the correction logic keeps clocking in PD (about 24 uA at ff_hot) and mixes samples when PD cuts a
       phase short
     - serious
     - armet_dec gates its clock with the kit's clock-gate cell, holds DOUT, drops VALID until refilled
     - top_wake's valid_bad; the logic's bench (dec_bench, PD entry at several clock phases) and the
       routed logic's power-down current in top_wake's i_pd_ua (C5)
   * - R9
     - the differential-difference comparator doubles a common-mode error at the outer taps
     - minor
     - common-mode error at every comparator input held to 20 mV, budgeted as a 2x threshold shift
     - cmp_cm at every corner and crossing: 102.3-103.2 mV shift for +-50 mV (2.05x)

.. list-table:: Cases of the plan's second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - VALID rose while the analog part was still settling; a PD pulse between two clock edges was missed
     - serious
     - PD sets armet_dec's power-down flag at once; VALID stays low for WAKE_CYCLES after release (now 10,
       from the measured wake of a full-scale sine)
     - top_wake's valid_bad (own row wake_valid) at every corner; tests/test_post_top.py
   * - C2
     - the wake bench could pass with the OTAs dead, since a 0 V input gives the settled code anyway
     - serious
     - top_wake's input is +0.27 V (ideal code 171.2), so every stage carries a residue
     - top_wake's code_err_lsb (own row wake_code) at every corner
   * - C3
     - the residue bench exercised 75 % of stage 1's output swing
     - minor
     - mdac1_step steps between -0.8 and +0.8 V
     - mdac1_step (locked rows of armet.toml and mdac1.toml)
   * - C4
     - on entry to PD the logic marked broken samples valid
     - serious
     - PD clears every sample's tag at once and stops the logic's clock through the kit's clock-gate cell
     - dec_bench (rtl/tb/armet_dec_tb.sv around the model): PD entry and release 1 ns from each edge and in
       mid-phase, short PD pulses and PD during the wake count, with the model's phases stopping at once; no
       broken sample is marked VALID (failures 0); the planted fault dec_s4_early is caught by it
   * - C5
     - the power-down row leaves out the logic, which shares the 10 uA limit
     - serious
     - the flow's routed netlist as kit cells (spice/armet_dec.sp) in power-down with CLK running
       (benches/dec_pd.sp) runs beside top_wake, and its VDD current is added to i_pd_ua; the flow's clock
       tree is built on the gated clock alone, since a tree on CLK kept 11.1 uA switching in power-down
     - top_wake at every corner in CI (pd_current): i_pd_ua 0.66 / 2.61 / 1.30 uA at tt / ss_cold /
       ff_hot, of which the logic 0.64 / 2.60 / 0.97 uA (extracted core, routed logic as kit cells)

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - tt: S2's comparators strobed about 30 ps before S2's top-plate switch opened, and mdac1_step read the
       residue 0.3 ns before that edge, so their 8.7 mV kick on S2's sample was never judged
     - serious
     - one strobe inverter per stage on its own early phase, after the top plate opens and before the phase
       ends; mdac1_step reads S1's output when S2's switch turns off, kick included (kick_mv printed)
     - clkgen_phases at every corner and crossing (own rows strobe_after_off, strobe_before_px: 251-412 ps and
       68-177 ps); mdac1_step at every corner on the extracted core (mdac1.toml)
   * - D2
     - VALID rose 46 periods after release while wake_ns was read from DOUT alone
     - serious
     - wake_ns is the later of DOUT settled and the first VALID sample; WAKE_CYCLES from the measured wake
       (see E4); top_wake 36 periods instead of 62
     - top_wake at every corner (wake, wake_valid, wake_code); tests/test_post_top.py
   * - D3
     - ff_hot: the sampling noise from the MIM values alone left out the OTA's gate, the wiring and the
       switch junction
     - serious
     - each stage's top-plate capacitance from the netlist by an AC probe with the top plate open;
       vn^2 = 2 kT Ctp / Ctot^2
     - noise at 85 C, every corner, on the extracted core: Ctp 428.5 fF against Ctot 342.6 fF for S1, total
       360.1 uVrms at ff_hot (364.0 on the schematic)
   * - D4
     - mdac1 was no listed cell, so no layout key could reach it; benches set inner nodes by hierarchical
       name, which ngspice silently detaches after extraction
     - serious
     - mdac1 listed with its layout key; every node a bench sets is a port of mdac1-3 and ota1-3; the loop and
       noise benches check the operating point they forced and print no figure when it is off
     - every signoff run (mdac1, ota1 extracted in armet.toml); forced_op_bad printed by ota1/2/3_loop and noise
   * - D5
     - the 100-sample record cannot resolve 2 dB by itself
     - serious
     - the model takes each stage's gain, DAC gain and offset from residue runs at the corner; top_tt
       compares the model's codes with the transistors' sample by sample and prints the model's SNDR over a
       +-0.5 LSB input offset
     - top_tt tt (model_agreement, own row model_codes): SNDR gap 0.49 dB, RMS code difference 0.36 LSB,
       13 of 100 codes differ by 1 LSB; the model's SNDR on that record spans 49.0-49.9 dB over +-0.5 LSB
   * - E1
     - noise read the nulling resistor's noise by its schematic name, which extraction renumbers
     - serious
     - the resistor check moved to its own bench on the kit's device
     - poly_noise at every corner (own row poly_noise: ratio 1.00)
   * - E2
     - the drawn OTA's stability would never be checked, hidden in mdac1's flat extraction
     - serious
     - ota1 drawn as its own cell inside mdac1, with its layout key and signoff/ota1.toml
     - ota1_loop on the extracted OTA at every corner (ota1.toml): 81.2-87.9 deg
   * - E3
     - CI took 63 min, top_tt alone 57 min, with the drawn core still to come
     - serious
     - the whole-converter transients on KLU (0.76 of the time, the same decision words as the sparse
       solver and, after the wake, as a tight reference); top_wake shortened; the drawn cells' configurations
       run beside armet.toml on a share of the cores
     - CI's wall time: 39.9 min on 8 cores with the drawn core extracted (README, doc/design-notes.md)
   * - E4
     - the wake count formula counted the logic's latency twice
     - serious
     - WAKE_CYCLES = first good cycle - 2 + margin, with the first good cycle of a full-scale sine (11 at tt,
       top_sine) rather than of the DC input (6 at every corner, printed by top_wake): WAKE_CYCLES = 10; the
       records hold VALID samples only
     - top_wake's first_good_cycle; top_tt and top_sine fail if a recorded sample is not VALID
   * - E5
     - two inverters from PxEB, or one bank for three stages, strobe after Px falls at ss_cold
     - serious
     - one inverter per stage on PxE, sized for its own comparators
     - clkgen_phases at every corner and crossing (own rows)


.. list-table:: Review of the built converter
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - cmp_offset drives one comparator from made-up sources (400 ohm and 0.5 pF taps, ideal 50 ohm
       inputs), where the ladder presents 1.4-3.2 kohm and 0.38 pF shared by two to eight comparators and
       the flash reads ota3's output
     - serious
     - open: offsets measured in place (S1's on the ladder and pins, the flash's on stage 4's output), a row
       for each outer setting, a search edge reported as a failure; comes with the drawn comparator
     - signoff/pending (F1, armet:spec:cmp_offset_outer)
   * - F2
     - ota3 was judged on stage 3's load only, while stage 4 drives the seven flash comparators and their
       wire at the node the flash reads while it kicks
     - serious
     - ota3_loop holds both loads, each with its own OTA and network, prints _s4 figures, and its rows take
       the worse case; mdac3_step loads S4 with the flash and prints S4's error at the strobe and the dip
     - ota3_loop tt / ss_cold / ff_hot (schematic): phase margin with S3's load 78.9 / 83.1 / 76.1 deg,
       with the flash 82.3 / 86.7 / 79.2 deg, CM 65.9-76.6 deg, S3's load the heavier; mdac3_step tt: S4
       within 0.007 LSB of its ideal at STBF (the reset kick recovered), but the strobe moves S4's output
       by 64 mV at 0.8 V and S4 leaves amplify 0.3 ns later while the slower flash decisions take 0.65-0.9
       ns, which F4 takes up
   * - F3
     - the model's comparators decided at the sampling instant, and the budget's comparator allowance left
       out the time between a stage's sample and its comparators' reading
     - serious
     - the model takes S1's sample through a one-pole track of the sampler's tracking delay, and every
       sub-ADC's comparators read their input at their strobe plus the comparator's reading instant
       (clkgen_phases one cycle, cmp_aperture and sampler_hd3's ramps at the bench's corner); the budget
       carries each sub-ADC's skew times the input's slope at its thresholds and prints the shortfall
     - model tt: S1 skew 810.7 ps, SNDR 47.55 dB worst (48.73 mean), SFDR 62.54 dB, within 0.1 dB from
       1 to 9.956 MHz (doc/model_sndr_frequency_tt.png); top_tt tt: model gap 0.27 dB, 0.265 LSB RMS against
       the ideal quantiser; budget: S1 short by 37.96 mV, a listed expected failure in tests/test_budget.py
       and in signoff/pending (budget_s1_allowance)
   * - F4
     - the flash decides on stage 4's live output, seven comparators at once with nothing behind them;
       larger input devices everywhere cost SNDR
     - serious
     - open: confirm the kick in place, then keep it off S4's output before the decision (sampled input or
       pre-amplifier); F2's mdac3_step run shows the strobe's 64 mV step on S4's output
     - signoff/pending (F4)
   * - F5
     - the design notes judged the 6/0.3 and 4/0.3 input devices on top_sine's 32 samples, a record that
       measures where its samples fall
     - serious
     - every comparison in doc/design-notes.md names its record; those on top_sine's 32 samples say that
       they do not judge a design choice; choices are judged on top_tt's 100 samples against the fitted
       ideal quantiser or on the model's long record
     - doc/design-notes.md (its opening, Comparator, ladder and clocks, Whole converter, Model)
   * - F6
     - a full-scale 9.4 MHz sine 50 mV above VCM converted at 36.5 dB SINAD at typical (50 mV below VCM
       gave the centred codes), mechanism unknown
     - serious
     - open: mechanism first, then SNDR within 1 dB for +-50 mV at every corner
     - signoff/pending (F6)
   * - F-a
     - ota1's input pair is one diffusion AABBBBAA without dummies, so the A half holds both ends (LOD,
       well proximity)
     - minor
     - a dummy finger at each end (DAABBBBAAD), gate, source and drain on T; LVS drops them as shorted
     - DRC and LVS of ota1 and mdac1 (ota1.toml and mdac1.toml SIGNOFF PASS); ota1_loop extracted, DM / CM
       phase margin 83.8 / 61.2 deg at tt, 87.9 / 64.8 at ss_cold, 81.2 / 58.2 at ff_hot
   * - F-b
     - the thermometer units sat in columns 0, 0, 1, 2, 3, 3, which bows the DAC under a horizontal gradient
     - minor
     - units in columns 1, 3, 0, 3, 0, 2, units k and 5 - k point-symmetric: every DAC level at most one
       column step off under a horizontal gradient (3.5 before), the least single units allow; the slices
       follow the columns (doc/layout.md)
     - DRC and LVS of mdac1; mdac1_step extracted 0.237 / 0.208 / 0.287 LSB (tt / ss_cold / ff_hot), two
       mismatch samples at tt 0.129 and 0.296 LSB
   * - F-c
     - post_top knows bench names and record lengths by a table
     - minor
     - kept, as the one place that pairs each sine deck with its N and M: a record shorter than its N
       fails, and so does an unknown bench name
     - tests/test_post_top.py
   * - F-u1
     - make top ran 29 min with no sign of progress
     - minor
     - armet/progress.py prints ngspice's simulated time from top_tt.log once a minute; top_tt's transistor
       run gets signoff's ngspice init less its set norefvalue, which only switches that print
     - tests/test_top_progress.py; make top printed 0.167 us after its first minute
   * - F-u2
     - the spectrum PNG was 490 x 245 px with stems down from 0 dB and bins off the axis; bad codes gave a
       traceback, as did bad budget inputs
     - minor
     - 1200 x 600 px, bins from the floor, titled by bench and corner; codes outside 0..255 or not whole
       refused in one line; armet.budget refuses zero or negative fs_hz, gm_id, mim_density_ff_um2, vdd
       and m, a non-integer bits and a temperature under absolute zero in one line
     - tests/test_spectrum.py, tests/test_budget.py
   * - F-u3
     - iverilog crashed without the kit, and five files named the kit's install path
     - minor
     - the Makefile holds the one default and stops up front with a message naming PDK_ROOT; scripts and
       dec_pd.sp read PDK_ROOT
     - tests/test_makefile.py
   * - F-d
     - after a supply ramp the code drifted by 3-5 LSB for about 1 us and top_wake_pu judged VALID against
       a code that was still moving
     - serious
     - the slow node is the board's reference decoupling, clamped to 1.07 V by the unpowered macro's DAC
       switches while the reference was live at VDD = 0 and recharging through 10 ohm (1 us); the datasheet
       gives the power-up sequence (references with or after VDD, RST_N once they have settled), the deck
       follows it, and post_top judges VALID against the code that DOUT settles to (20 cycles within 0.5
       LSB) and fails without one
     - top_wake_pu tt / ss_cold / ff_hot (extracted core, outside CI): valid_bad 0, code_err_lsb 0.2,
       VALID 799.75 ns after RST_N; own rows wake_pu_valid and wake_pu_code; tests/test_post_top.py

.. list-table:: Review of the plan beyond the specification
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - 200 processor minutes out of reach with the first levers (307 at the last CI)
     - serious
     - every block transient on the fastest solver and step cap that a recorded tight reference accepts
       (mdac1_step, mdac2_step, mdac3_step on KLU with 0.25 ns, clkgen_phases on KLU with 10 ps, noise at
       10 points a decade); the planted mdac2 fault caught by mdac2_step; the model's block runs short
     - doc/design-notes.md, CI time: the references, and CI bench by bench (38.4 min wall and 257 processor
       minutes at 9ace560, 54.9 and 358 at 98db907 for the same work); the 200-minute aim is not met and
       stands in signoff/pending (ci_time)
   * - G2
     - in-place offsets as whole runs would cost 240-400 processor minutes
     - serious
     - open: one phase a bisection step, a stage's searches in one transient; comes with F1
     - signoff/pending (G2)
   * - G3
     - the drawn cells' configurations queued on a two-core side lane
     - serious
     - the Makefile runs one queue below six cores, armet.toml first, and on eight runs the others beside
       armet.toml, longest first
     - tests/test_ci.py (the split at 2 and 8 cores with a stand-in signoff)
   * - G4
     - clkgen_phases and ladder_wake judge drawn cells' rows on lumped loads
     - serious
     - open: comes with the drawn ladder and macro
     - signoff/pending (G4)
   * - G5
     - the planned work items were overfull
     - serious
     - the work is split into six items: repairs and CI; the comparator and the flash; stages 2-4; the last
       cells and the macro; the views; modes
     - signoff/pending lists what is not built yet
