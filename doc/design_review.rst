ARMET design review
===================

Each finding of the reviews of the plan (R1-R9, the second review's cases C1-C5) and of the first cut's
netlists and benches (D1-D5, E1-E5) is listed with the case that fails without its fix, how serious it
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
