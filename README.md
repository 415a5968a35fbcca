# ARMET

ARMET is an 8-bit, 20 MS/s pipelined analog-to-digital converter, a hard macro on SKY130 (1.8 V devices)
with power-down. It digitises the receive-power and eye-monitor signals of an optical-link transceiver:
a 1.6 Vpp differential input about 0.9 V, references of 1.3 V and 0.5 V from the board, a 20 uA bias
current, one clock, and a PD pin that cuts its bias. A 2.5-bit first stage and three 1.5-bit stages
(flip-around, bottom-plate-sampled MDACs on MIM capacitors, two-stage Miller OTAs with switched-capacitor
common-mode feedback, bootstrapped switches) feed a 3-bit flash; StrongARM comparators give thermometer
words, and a SystemVerilog block (rtl/armet_dec.sv) aligns and adds them into DOUT with VALID. Its
limits are in ../shared/specification.md and signoff/armet.limits.toml; the plan is
../shared/architecture.md.

```
 CLK ─► clkgen ─► P1 P1E P2 P2E (+bars), STB1..STB4 STBF   IBIAS ─► bias ─► IB1..IB4, VCMI
 PD  ─┘                                                       VREFP/VREFN ─► ladder ─► TAP1..15, VCM
 VINP/N ─► [S1 mdac1 2.5b, 6 cmp] ─► [S2 mdac2 1.5b, 2 cmp] ─► [S3 mdac3, 2 cmp] ─► [S4 mdac3, 2 cmp] ─► [flash 7 cmp]
               T1[5:0]                   T2[1:0]                 T3[1:0]             T4[1:0]              T5[6:0]
               └────────────────────────────────────► armet_dec ─► DOUT[7:0], VALID
 DOUT = 32 n1 + 16 n2 + 8 n3 + 4 n4 + n5   (n = ones in each stage's word; 0..255, mid-scale 128)
```

The stage-1 core (mdac1 with its OTA ota1, bootstrap generators, switches, DAC gating and a common-centroid
MIM array) is drawn by layout/mdac1.py from the kit's device generators, DRC and LVS clean, and every bench
that holds it simulates its C-only extraction (doc/layout.md). The other blocks are simulated from their
SPICE netlists with estimated wire loads.

## Results

Every figure below is from CI's run on a clean clone (`bash .ci/run` with ../shared beside it and an
empty HOME, 2026-12-21, 54.9 min and 358 processor minutes on 8 cores, at 98db907; folders build/signoff/CONFIG/spec/BENCH/CORNER). Figures are
worst over the three locked corners (tt; ss_cold = ss, 1.71 V, -40 C; ff_hot = ff, 1.89 V, 85 C). "Extracted" means that the
bench holds the drawn core or OTA as extracted, with the other blocks from their schematics.

| row (locked) | limit | figure (worst, where) | bench, configuration | source |
|---|---|---|---|---|
| function_tt: SNDR, 100-sample sine at 9.8 MHz, tt | >= 43 dB | 49.36 dB (SFDR 56.6 dB, ENOB 7.91) | top_tt, armet | extracted |
| function: SNDR, 32-sample sine at 9.375 MHz | >= 43 dB | 49.91 dB at ss_cold (49.98 tt, 49.99 ff_hot; SFDR 56.7 / 56.4 / 56.0 dB) | top_sine, armet | extracted |
| power at 20 MS/s, VDD and references, tt | <= 12 mW | 2.40 mW | top_tt, armet | extracted |
| wake: PD release to DOUT settled and VALID | <= 2000 ns | 799.75 ns at every corner (VALID sets it; DOUT settled at 550 / 550 / 500 ns) | top_wake, armet | extracted |
| wake_stretch (stretch) | <= 500 ns | 799.75 ns, missed (gates nothing) | top_wake, armet | extracted |
| pd_current: VDD current in PD, clock running | <= 10 uA | 2.61 uA at ss_cold (0.66 tt, 1.30 ff_hot): analog macro 0.014 / 0.020 / 0.338 uA and routed logic as kit cells 2.60 / 0.64 / 0.97 uA (ss_cold / tt / ff_hot) | top_wake, armet | extracted |
| residue_error, 8 mismatch samples at tt | <= 0.5 LSB | 0.296 LSB | mdac1_step, armet | extracted |
| residue_error, every corner, drawn core | <= 0.5 LSB | 0.287 LSB at ff_hot (0.237 tt, 0.208 ss_cold) | mdac1_step, mdac1 | extracted |
| noise at 85 C, .noise estimate | <= 400 uVrms | 359.8 uVrms at ff_hot (334.6 tt, 313.9 ss_cold) | noise, armet | extracted |
| ota1_pm / ota1_cm_pm | >= 60 / >= 45 deg | 81.2 / 58.2 deg at ff_hot | ota1_loop, armet and ota1 | extracted |
| ota2_pm / ota2_cm_pm | >= 60 / >= 45 deg | 77.6 / 65.3 deg at ff_hot | ota2_loop, armet | schematic |
| ota3_pm / ota3_cm_pm | >= 60 / >= 45 deg | 76.1 / 65.9 deg at ff_hot, stage 3's load (with the flash as stage 4's load 79.2 / 68.7 deg) | ota3_loop, armet | schematic |
| bias_startup | <= 1000 ns | 143.6 ns at ss_cold | bias_start, armet | schematic |
| sndr: 4096-sample sine at 9.956 MHz, -0.5 dBFS, worst of 32 seeds | >= 43 dB (stretch 46) | 47.42 dB at ff_hot (47.56 tt, 47.71 ss_cold) | model, armet | model |
| sfdr: same | >= 50 dB | 60.41 dB at ff_hot (62.64 tt, 63.99 ss_cold) | model, armet | model |
| model_agreement: SNDR gap on top_tt's record, tt | <= 2 dB | 0.34 dB (model 49.70 dB) | top_tt, armet | model and extracted |
| dec_bench: failed checks of the logic's bench around the model | 0 | 0 | dec_bench, armet | logic |
| dec_reset: unknown outputs after reset | 0 | 0 | dec_reset, armet | logic |
| dec_route / dec_setup / dec_hold: routed logic, slow and fast, 5 % derate | 0, >= 0, >= 0 ns | 0 violations, 15.58 ns, 0.20 ns | dec_flow, armet | logic |

The project's own rows, from the same run:

| row | limit | figure (worst) | bench |
|---|---|---|---|
| sampler_hd3, sampler_track (R4) | >= 60 dB, <= 0.1 ns | 103.0 dB, 0.0049 ns at ss_cold | sampler_hd3 |
| strobe_after_off, strobe_before_px (D1, E5) | >= 0 ps | 292.5 ps at ff_hot, 120.1 ps at ss_cold | clkgen_phases |
| residue_error_s2, residue_error_s3: stages 2 and 3 at the converter input | <= 0.5 LSB | 0.048 LSB, 0.085 LSB at ff_hot | mdac2_step, mdac3_step |
| wake_valid, wake_code (C1, C2) | 0, <= 4 LSB | 0 and 0.2 LSB at every corner | top_wake |
| bias_startup_cold (a crossing) | <= 1000 ns | 143.6 ns at ss_cold, -40 C | bias_start |
| poly_noise (E1) | 0.9 to 1.1 | 1.00 at every corner | poly_noise |
| cmp_offset, centre taps, 3 sigma of 16 samples | +-59 mV | -41.5 to +44.1 mV | cmp_offset |
| cmp_offset_outer, outer taps | +-59 mV | -69.9 to +64.9 mV: unmet, in signoff/pending | cmp_offset |
| model_codes (D5): RMS code difference, model against transistors, top_tt's record | <= 0.5 LSB | 0.28 LSB, 8 of 100 codes differ by 1 | top_tt |
| dec_electrical, dec_reset_routed: routed logic's slew, capacitance and fanout; reset test on the routed netlist | 0, 0 | 0, 0 | dec_flow |

The drawn cells' own configurations: signoff/mdac1.toml and signoff/ota1.toml both end SIGNOFF PASS (DRC,
LVS, extraction and their locked rows; mdac1's planted layout fault is caught by LVS). Areas: mdac1
24,279 um2, ota1 7,127 um2, bootsw 518 um2. armet.toml ends SIGNOFF OPEN: everything that fails there is
on signoff/pending.

![top_tt spectrum](doc/top_tt_spectrum.png)

doc/top_tt_spectrum.png is drawn by armet/plot_spectrum.py from the codes of `make top` at 4fec205
(extracted core, SNDR 49.36 dB),
doc/mdac1_layout.png by `make layout-png`, doc/gmid.png by `python3 -m armet.gmid --plot doc/gmid.png`,
and the datasheet's doc/top_wake_tt.png and doc/mdac1_step_tt.png by armet/plot_wake.py and
armet/plot_residue.py from the runs that doc/datasheet.md names.
Outside CI, each block's shortest bench was run at the specification's crossings and the wake-up from
power-up at every corner (doc/design-notes.md, "Crossings" and "Wake-up from power-up"). Every design
failure met on the way, with the run that showed it, is in doc/design-notes.md; the datasheet is
doc/datasheet.md, the review table doc/design_review.rst, the benches' methods doc/benches.md, the blocks'
workings doc/circuits.md; the budget (armet/budget.py) prints its lines with `make budget`.

## Tools

The project needs, on PATH: ngspice (45), Icarus Verilog (iverilog, vvp), Verilator (5.046 here: it must
read the kit's UDP tables, which Debian's 5.032 refuses), Magic, netgen and KLayout,
Python 3.11 with the packages of requirements.txt (gdstk among them), the SKY130 kit under $PDK_ROOT
(sky130A), and `signoff`, the sign-off command of
this machine, which judges every figure against the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Two commands on a fresh machine

    bash .ci/run  # the tests: installs what is missing (apt: ngspice, iverilog, make, netgen-lvs, klayout; pip: requirements.txt), then `make test`
    make top      # the main job: the whole converter on transistors at typical, prints SNDR, writes build/top_tt_spectrum.png

Run the first one first on a fresh machine: it installs what the second needs. While `make top` runs, it
prints the simulated time of its 6 us transient from ngspice's log once a minute (`top_tt: 2.143 us
simulated (12 min)`). The Makefile holds the kit's default install folder and refuses a
PDK_ROOT that holds no sky130A before anything runs; the scripts read PDK_ROOT, which the Makefile exports. `make test` (build,
pytest, `signoff run` on every configuration in signoff/, then the pending list) is the test command that
CI runs through .ci/run, which prints its wall and processor time at the end. From six cores up armet.toml
runs on all cores but two and the drawn cells' configurations beside it on those two; below six every
configuration takes all the cores in turn, armet.toml first. Other targets: `make gmid` (gm/ID tables in build/gmid), `make budget`, `make rtl`,
`make layout` (the drawn cells in build/layout), `make model` (the real-number model, verilated into
build/model), `make pytest`, and for the logic `make dec-bench` (the bench around the model;
ARMET_MODEL=FILE names another model file), `make dec-reset` and `make dec-flow` (about 4 minutes on 2
cores; `python3 flow/run.py --update` also rewrites spice/armet_dec.sp from the routed netlist). The whole CI run took 38.4 minutes and 257 processor
minutes on this machine's 8 cores at 9ace560 (54.9 and 358 for the same work at 98db907, with its host
busier), top_tt's 6 us transient being the longest path (doc/design-notes.md,
CI time). `signoff sim signoff/crossings/armet.toml BENCH --corner X` runs a bench at the crossings.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: bias, ota1-3, bootsw, mdac1-3, cmp, ladder, clkgen, the top cell armet, and armet_dec (the routed logic as kit cells, generated) |
| benches/ | plain ngspice decks, one a bench; benches/lib holds the bench sources around the macro |
| rtl/ | armet_dec.sv (correction, alignment, power-down), its replay bench, its self-checking bench around the model and its reset test |
| model/ | armet_model.sv (real-number model of the analog macro), armet_model_top.sv (its long-record harness with armet_dec) |
| flow/ | the logic through ORFS (sky130hd): configuration, SDC, run script with its own slow and fast timing, reset test runner, SPICE view writer |
| armet/ | Python: gm/ID tables, the budget, the spectrum measurement, the benches' post script, the model's driver, block runs and sine fit, the plots |
| layout/ | gdstk scripts of the drawn cells (grid, bootsw, ota1, mdac1) and the layout picture's script |
| signoff/ | armet.toml (cells, benches), mdac1.toml and ota1.toml (the drawn cells), the locked limits, pending; crossings/ (outside CI) |
| tests/ | pytest; own inputs in tests/cases, planted faults in tests/faults |
| doc/ | design notes, review table, benches, circuits, layout, plots |
