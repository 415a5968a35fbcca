# ARMET review table

The project's own record of the plan's review findings (R1-R9 of ../shared/design-review.md) and of the
cases of a second review of the plan (C1-C5, entered below in the project's words). For each: the test or
run that shows the fix holds, its figure, and the run that made it. All figures are from the schematic
(transistor netlists with estimated wire loads), none yet from an extracted layout. Runs named
`BENCH CORNER` are `signoff sim signoff/armet.toml BENCH --corner CORNER`; runs named "plain" are ngspice
decks of benches/ run in a designer's own folder with the corner's models.

## Findings of the plan's review

| # | finding | test or run | figure | run | holds |
|---|---|---|---|---|---|
| R1 | OTA input common mode too high for a PMOS pair | ota1/2/3_loop at ss_cold (gain, PM); bias_start prints the IBIAS pin voltage | ss_cold: ota1 gain 64.4 dB, PM 88.0 deg; ota2 64.8 dB, 84.5 deg; ota3 64.8 dB, 81.8 deg; IBIAS pin at 0.83 V (0.88 V left to VDD at 1.71 V); VCMI 0.229 V | ota1_loop, ota2_loop, ota3_loop, bias_start at ss_cold | yes |
| R2 | CMFB switches in the mid-rail dead band | cmfb_start: CMFB start-up from zero charge (PD steady state) at ss_cold, bootstrapped CMFB switches | output CM within 10 mV of final 449 ns after PD release, error -0.6 mV (plain, ss_cold); -1.9 mV and 449 ns with the sign-off corner header | benches/cmfb_start.sp, plain, ss_cold | yes |
| R3 | "phase AND decided" could not be built | cmp gives RDY; DAC switches close on PA AND RDY AND Q/QB; mdac1_step has a sample 1 mV from a threshold | the sample 1 mV above the +0.3 V threshold gives a residue of -0.393 V: in range, no DAC reversal | mdac1_step tt | yes |
| R4 | input switch could be a transmission gate | sampler_hd3: S1's bootstrapped sampling network at 9.8 MHz, -0.5 dBFS | HD3 112.0 dB below the carrier, tracking-delay spread 0.0038 ns at tt; 105.0 dB, 0.0062 ns at ss_cold and 124.0 dB, 0.0022 ns at ff_hot (plain, before the generators' PMOS went to L = 0.2) | benches/sampler_hd3.sp, plain | yes (own rows sampler_hd3, sampler_track) |
| R5 | settling budgeted as one pole | ota1_loop PM and GBW at every corner; mdac1_step residue error | ota1 PM 83.5 / 88.0 / 80.6 deg, GBW 417 / 420 / 430 MHz (tt / ss_cold / ff_hot); residue error 0.228 LSB worst of 8 mismatch samples at tt, 0.198 LSB at ss_cold (nominal, plain) | ota1_loop tt/ss_cold/ff_hot, mdac1_step tt | yes at tt (8 mismatch samples, also in CI) and ss_cold (nominal, plain); mdac1_step not run at ff_hot |
| R6 | ota2/ota3 GBW ignored their own parasitics | ota2/ota3_loop GBW with their own input parasitics; budget lines of S2-S4 | ota2 GBW 248 / 249 / 257 MHz, ota3 213 / 212 / 222 MHz (tt / ss_cold / ff_hot); budget: S2 0.041, S3 0.021, S4 0.010 LSB input-referred | ota2_loop, ota3_loop; `python3 -m armet.budget` (tests/test_budget.py) | yes |
| R7 | CMFB precharge in PD contradicted PD | top_wake from the PD steady state with the clock running; CMFB wake refresh boost in each OTA | from the PD steady state with the clock running: DOUT within 1 LSB of settled 499.8 ns after release at tt, ss_cold and ff_hot; the OTAs' output CM within 10 mV 399 / 449 / 399 ns after release (cmfb_start); from power-up: not run yet (wake_from_power_up pending) | top_wake tt (signoff sim), ss_cold and ff_hot (plain) | yes from PD; from power-up pending |
| R8 | correction logic kept clocking in PD | armet_dec: PD sets its flag asynchronously, the kit's clock-gate cell stops its clock, VALID held low | covered here only by the replay tests (tests/test_post_top.py) and top_wake's valid_bad; the logic's own bench (PD entry and exit, held output) and the flow's power report are not built yet | tests/test_post_top.py | pending (dec_bench) |
| R9 | differential-difference comparator doubles a common-mode error | cmp_cm at ss_cold: threshold against input common mode +-50 mV | shift 102.3 mV for +-50 mV at the outer-tap setting (2.05x), 0 at the zero setting; matched error 3.4 mV (ss_cold); 102.8 / 102.9 mV at tt / ff_hot; OTA output CM within 3.4 mV of VCM at every corner | benches/cmp_cm.sp, plain, ss_cold, tt, ff_hot; ota1/2/3_loop | yes, with 2.05x in place of 2x: 20 mV of common-mode error costs 41 mV of the flash's 100 mV |

## Cases of the second review (C1-C5)

| # | case, in short | what was done | figure | run | state |
|---|---|---|---|---|---|
| C1 | VALID rose while the analog part was still settling; a PD pulse between two clock edges was never seen | armet_dec: PD sets the power-down flag asynchronously; after release VALID stays low for 40 clock cycles (2 us at 20 MS/s); top_wake counts VALID samples more than 1 LSB from settled | valid_bad 0 at tt, ss_cold, ff_hot; VALID 2300 ns after release | top_wake tt (signoff sim), ss_cold and ff_hot (plain); tests/test_post_top.py | fixed |
| C2 | the wake bench could pass with the OTAs dead (0 V input gives the settled code anyway) | top_wake's input is +0.27 V differential (ideal code 171.2), so every stage carries a residue; it prints code_err_lsb against that code; the OTAs' CMFB wake refresh lasts about 450 ns, past bias and VCM settling | settled code 171 against the ideal 171.2 (code_err_lsb 0.2) at tt, ss_cold and ff_hot; dead OTAs would give about 160 | top_wake tt (signoff sim), ss_cold and ff_hot (plain) | fixed |
| C3 | the residue bench exercised only 75 % of stage 1's output swing | mdac1_step steps between -0.8 and +0.8 V differential, keeping the zero-input and near-threshold samples | residue error 0.228 LSB worst of 8 mismatch samples at tt (outputs reach -0.83 and +0.82 V) | mdac1_step tt | fixed |
| C4 | on entry to PD the logic output and held broken samples as valid | PD clears every in-flight sample's tag at once and stops the logic's clock through the clock-gate cell, whose latch is transparent only while CLK is low, so no word strobed on a phase that PD cut short is captured; DOUT holds the last whole sample | replay tests only; the logic's bench with PD at several clock phases is not built yet | tests/test_post_top.py | not built yet (dec_bench pending) |
| C5 | the power-down row left out the logic, which shares the 10 uA limit | not yet: the logic's synchroniser, clock-gate cell and clock input keep toggling in PD; their current at ff, 85 C, 1.89 V needs the logic's netlist from the flow | analog macro alone: 0.021 / 0.014 / 0.339 uA at tt / ss_cold / ff_hot | top_wake | still open (pd_current_dec in signoff/pending) |
