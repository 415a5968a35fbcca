# Inputs of ARMET's noise, mismatch and power budget (armet/budget.py).
# Values come from the specification, the plan (architecture.md) and the kit; each says where from.

[converter]
bits = 8                      # N, specification
fs_hz = 20e6                  # sample rate, specification
temp_c = 85                   # noise row is judged at 85 C
c_quant_db = 4                # c of eq. (2): quantisation harmonics 9N - c below the carrier; 0..8, mid value
sndr_target_db = 46           # design target: the stretch row, above the 43 dB limit
noise_target_uv = 290         # design target for the summed input noise: the plan's root-sum-square (limit 400 uVrms)

[stages]
# effective resolution m of each residue stage (2.5-bit S1: m = 2, gain 4; 1.5-bit S2-S4: m = 1, gain 2)
m = [2, 1, 1, 1]
flash_bits = 3
# half units per side: Cs halves, Cf halves (architecture: S1 6 + 2, S2-S4 2 + 2)
cs_halves = [6, 2, 2, 2]
cf_halves = [2, 2, 2, 2]
half_unit_floor_ff = 12.5     # smallest half unit: parasitics and layout set it
half_unit_step_ff = 12.5      # S1 half unit is picked on this grid
# each stage's total sampling capacitance is the previous one's divided by this stage's predecessor gain
parasitic_in_ff = [50, 20, 12, 12]   # OTA input and top-plate wiring per side, estimate (R6)
comparators = [6, 2, 2, 2]
flash_comparators = 7
cmp_input_ff = 5              # one comparator's input load per side, estimate
wire_out_ff = [40, 25, 20, 20] # output wiring per side, estimate

[kit]
mim_density_ff_um2 = 2.0      # cap_mim_m3_1, about 2 fF/um2
mim_match_pct_um = 0.47       # sigma(dC/C) = 0.47 %um / sqrt(area)

[ota]
# amplifier: gain and speed from the plan's first cut; F, gamma of eq. (9)
dc_gain_db = [60, 60, 60, 60]
gbw_mhz = [350, 170, 180, 180]
noise_excess_f = 2.0          # F: OTA output noise over kT/C_load, two-stage Miller with a PMOS pair
gamma = 1.0                   # gamma of eq. (9): the amplify-phase share
gm_id = 12                    # input-pair gm/ID, 1/V (tt table, L = 0.5)
second_stage_ratio = 2.5      # second-stage over first-stage current (Miller, non-dominant pole)
nonoverlap_ns = 2.0           # non-overlap and comparator decision within a 25 ns phase
slew_share = 0.15             # share of the phase given to slewing
vdd = 1.8

[comparator]
energy_pj = 0.2               # StrongARM with SR latch, per decision, estimate
redundancy_mv = [100, 200, 200, 200]   # comparator error each stage's redundancy absorbs (plan)
flash_tolerance_mv = 100      # half the flash's 200 mV step; no redundancy behind it
offset_3sigma_mv = 59         # the comparator offset row: 3 sigma of 16 mismatch samples
cm_error_mv = 20              # common-mode error allowed at every comparator input (R9)
cm_shift_gain = 2.05          # threshold shift per common-mode error, cmp_cm at every corner (schematic)

[timing]
# A stage's comparators read their input later than the stage samples it. The delays are the model bench's
# block runs at tt (drawn cells extracted, clkgen and cmp schematic); the bench prints every corner's own.
record_n = 4096               # the model's record: 2039 cycles in 4096 samples, 9.956 MHz at 20 MS/s
record_m = 2039
input_dbfs = -0.5
s1_thresholds_v = [0.1, 0.3, 0.5]   # S1's thresholds, differential magnitudes
track_delay_ps = 369.3        # S1's sampler behind the source, sampler_hd3 tau_p, mean of its levels
strobe_after_off_ps = [333.0, 332.3, 338.1, 332.9, 334.4]   # S1-S4 and the flash, clkgen_phases
aperture_ps = 108.4           # the comparator reads a moving input this long after its strobe, cmp_aperture
