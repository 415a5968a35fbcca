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
| R1 | OTA input common mode too high for a PMOS pair | ota1/2/3_loop at ss_cold (gain, PM); bias_start prints the IBIAS pin voltage | R1_ROW | ota1_loop, ota2_loop, ota3_loop, bias_start at ss_cold | yes |
| R2 | CMFB switches in the mid-rail dead band | cmfb_start: CMFB start-up from zero charge (PD steady state) at ss_cold, bootstrapped CMFB switches | output CM within 10 mV of final 449 ns after PD release, error -0.6 mV (plain, ss_cold); -1.9 mV and 449 ns with the sign-off corner header | benches/cmfb_start.sp, plain, ss_cold | yes |
| R3 | "phase AND decided" could not be built | cmp gives RDY; DAC switches close on PA AND RDY AND Q/QB; mdac1_step has a sample 1 mV from a threshold | R3_ROW | mdac1_step tt | R3_HOLDS |
| R4 | input switch could be a transmission gate | sampler_hd3: S1's bootstrapped sampling network at 9.8 MHz, -0.5 dBFS | R4_ROW | benches/sampler_hd3.sp, plain | R4_HOLDS |
| R5 | settling budgeted as one pole | ota1_loop PM and GBW at every corner; mdac1_step residue error | R5_ROW | ota1_loop tt/ss_cold/ff_hot, mdac1_step tt | R5_HOLDS |
| R6 | ota2/ota3 GBW ignored their own parasitics | ota2/ota3_loop GBW with their own input parasitics; budget lines of S2-S4 | ota2 GBW 248 / 249 / 257 MHz, ota3 213 / 212 / 222 MHz (tt / ss_cold / ff_hot); budget: S2 0.041, S3 0.021, S4 0.010 LSB input-referred | ota2_loop, ota3_loop; `python3 -m armet.budget` (tests/test_budget.py) | yes |
| R7 | CMFB precharge in PD contradicted PD | top_wake from the PD steady state with the clock running; CMFB wake refresh boost in each OTA | R7_ROW | top_wake tt | R7_HOLDS |
| R8 | correction logic kept clocking in PD | armet_dec: PD sets its flag asynchronously, the kit's clock-gate cell stops its clock, VALID held low | covered here only by the replay tests (tests/test_post_top.py) and top_wake's valid_bad; the logic's own bench (PD entry and exit, held output) and the flow's power report are not built yet | tests/test_post_top.py | pending (dec_bench) |
| R9 | differential-difference comparator doubles a common-mode error | cmp_cm at ss_cold: threshold against input common mode +-50 mV | shift 102.3 mV for +-50 mV at the outer-tap setting (2.05x), 0 at the zero setting; matched error 3.4 mV (ss_cold); 102.8 / 102.9 mV at tt / ff_hot; OTA output CM within 3.4 mV of VCM at every corner | benches/cmp_cm.sp, plain, ss_cold, tt, ff_hot; ota1/2/3_loop | yes, with 2.05x in place of 2x: 20 mV of common-mode error costs 41 mV of the flash's 100 mV |

## Cases of the second review (C1-C5)

| # | case, in short | what was done | figure | run | state |
|---|---|---|---|---|---|
| C1 | VALID rose while the analog part was still settling; a PD pulse between two clock edges was never seen | armet_dec: PD sets the power-down flag asynchronously; after release VALID stays low for 40 clock cycles (2 us at 20 MS/s); top_wake counts VALID samples more than 1 LSB from settled | C1_ROW | top_wake tt; tests/test_post_top.py | fixed |
| C2 | the wake bench could pass with the OTAs dead (0 V input gives the settled code anyway) | top_wake's input is +0.27 V differential (ideal code 171.2), so every stage carries a residue; it prints code_err_lsb against that code; the OTAs' CMFB wake refresh lasts about 450 ns, past bias and VCM settling | C2_ROW | top_wake tt | fixed |
| C3 | the residue bench exercised only 75 % of stage 1's output swing | mdac1_step steps between -0.8 and +0.8 V differential, keeping the zero-input and near-threshold samples | C3_ROW | mdac1_step tt | fixed |
| C4 | on entry to PD the logic output and held broken samples as valid | PD clears every in-flight sample's tag at once and stops the logic's clock through the clock-gate cell, whose latch is transparent only while CLK is low, so no word strobed on a phase that PD cut short is captured; DOUT holds the last whole sample | replay tests only; the logic's bench with PD at several clock phases is not built yet | tests/test_post_top.py | not built yet (dec_bench pending) |
| C5 | the power-down row left out the logic, which shares the 10 uA limit | not yet: the logic's synchroniser, clock-gate cell and clock input keep toggling in PD; their current at ff, 85 C, 1.89 V needs the logic's netlist from the flow | analog macro alone: C5_ROW | top_wake | still open (pd_current_dec in signoff/pending) |
