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
     - top_wake's valid_bad; the logic's own bench and the flow's power report are still open (dec_bench,
       pd_current_dec in signoff/pending)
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
     - replay tests only; the logic's bench with PD at several clock phases is open (dec_bench in
       signoff/pending)
   * - C5
     - the power-down row leaves out the logic, which shares the 10 uA limit
     - serious
     - the logic's power-down current from the flow's netlist is to be added to i_pd_ua
     - open (pd_current_dec in signoff/pending); the analog macro alone draws 0.34 uA at ff_hot (top_wake)
