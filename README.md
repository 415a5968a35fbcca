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
 CLK ─► clkgen ─► P1 P1E P2 P2E (+bars)              IBIAS ─► bias ─► IB1..IB4, VCMI
 PD  ─┘                                                VREFP/VREFN ─► ladder ─► TAP1..15, VCM
 VINP/N ─► [S1 mdac1 2.5b, 6 cmp] ─► [S2 mdac2 1.5b, 2 cmp] ─► [S3 mdac3, 2 cmp] ─► [S4 mdac3, 2 cmp] ─► [flash 7 cmp]
               T1[5:0]                   T2[1:0]                 T3[1:0]             T4[1:0]              T5[6:0]
               └────────────────────────────────────► armet_dec ─► DOUT[7:0], VALID
 DOUT = 32 n1 + 16 n2 + 8 n3 + 4 n4 + n5   (n = ones in each stage's word; 0..255, mid-scale 128)
```

## Results

Every locked row of signoff/armet.limits.toml, with the run that made its figure and whether it comes from
the schematic, the model or an extracted layout. Rows not met or not built stand in signoff/pending with their reason.

Unless a row says otherwise, every figure below is from CI's `signoff run signoff/armet.toml` (`make test`
on a clean clone, 2026-12-20; folders build/signoff/armet/spec/BENCH/CORNER), worst over the three locked
corners (tt; ss_cold = ss, 1.71 V, -40 C; ff_hot = ff, 1.89 V, 85 C), from the schematic.

| row | limit | figure (worst, where) | bench | source |
|---|---|---|---|---|
| function_tt: SNDR, whole converter, 100-sample sine at 9.8 MHz, typical | >= 43 dB | 49.38 dB (SFDR 56.75 dB, ENOB 7.91) | top_tt, tt | schematic |
| function: SNDR, whole converter, 32-sample sine at 9.375 MHz, every corner | >= 43 dB | 48.33 dB at ff_hot (48.65 tt, 49.88 ss_cold; SFDR 51.6 / 53.3 / 54.8) | top_sine | schematic |
| power: active power at 20 MS/s, VDD and references, typical | <= 12 mW | 2.31 mW | top_tt, tt | schematic |
| wake: PD release until DOUT within 1 LSB of settled, DC input | <= 2000 ns | 499.75 ns at every corner | top_wake | schematic |
| wake_stretch (stretch) | <= 500 ns | 499.75 ns (met by one clock edge) | top_wake | schematic |
| pd_current: VDD current in PD, clock running | <= 10 uA | 0.339 uA at ff_hot (analog macro; the logic's share is pending: pd_current_dec) | top_wake | schematic |
| residue_error: stage-1 residue at the end of amplify, input-referred, offset-corrected | <= 0.5 LSB | 0.228 LSB, worst of 8 fixed-seed mismatch samples at tt | mdac1_step | schematic (extracted: pending, stage1_layout) |
| noise: input-referred thermal noise at 85 C, .noise estimate | <= 400 uVrms | 346 uVrms at ff_hot (324 tt, 306 ss_cold) | noise | schematic (extracted: pending) |
| ota1_pm / ota1_cm_pm | >= 60 / >= 45 deg | 80.6 / 63.4 deg at ff_hot | ota1_loop | schematic |
| ota2_pm / ota2_cm_pm | >= 60 / >= 45 deg | 76.4 / 64.5 deg at ff_hot | ota2_loop | schematic |
| ota3_pm / ota3_cm_pm | >= 60 / >= 45 deg | 74.6 / 64.5 deg at ff_hot | ota3_loop | schematic |
| bias_startup: supply ramp and PD release to every bias current within 2 % | <= 1000 ns | 144.6 ns at ss_cold | bias_start | schematic |
| sndr: SNDR near Nyquist, worst corner, 32 mismatch draws | >= 43 dB | pending: the model is not built | - | model |
| sndr_stretch (stretch) | >= 46 dB | pending: the model is not built | - | model |
| sfdr: same condition | >= 50 dB | pending: the model is not built | - | model |
| model_agreement: model against transistors, same 100-sample sine | <= 2 dB | pending: the model is not built | - | model |
| dec_bench, dec_reset | 0 failures, 0 unknown outputs | pending: the logic's bench and reset test are not built | - | logic |
| dec_route, dec_setup, dec_hold | 0 violations, slack >= 0 ns | pending: the logic's flow is not built | - | logic |

The project's own rows (signoff/armet.toml), from the same run: sampler_hd3 (R4) HD3 105.1 dB below the
carrier at ss_cold (limit >= 60 dB); sampler_track (R4) 0.0062 ns tracking-delay spread (<= 0.1 ns);
wake_valid (C1) 0 VALID samples off by more than 1 LSB; wake_code (C2) settled code within 0.2 LSB of the
ideal 171.2 (<= 4 LSB).

![top_tt spectrum](doc/top_tt_spectrum.png)

doc/top_tt_spectrum.png is drawn by armet/plot_spectrum.py from the codes of CI's top_tt run;
doc/gmid.png by `python3 -m armet.gmid --plot doc/gmid.png`.

The figures' runs and what each measures are in doc/design-notes.md; the review findings with their
runs are in doc/design-review.md; the budget (armet/budget.py) prints its lines with `make budget`.

## Tools

The project needs, on PATH: ngspice (45), Icarus Verilog (iverilog, vvp), Python 3.11 with the packages
of requirements.txt, the SKY130 kit under $PDK_ROOT (sky130A), and `signoff`, the sign-off command of
this machine, which judges every figure against the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Two commands on a fresh machine

    bash .ci/run  # the tests: installs what is missing (apt: ngspice, iverilog, make; pip: requirements.txt), then `make test`
    make top      # the main job: the whole converter on transistors at typical, prints SNDR, writes build/top_tt_spectrum.png

Run the first one first on a fresh machine: it installs what the second needs. `make test` (build,
pytest, `signoff run` on every configuration in signoff/, then the pending list) is the test command that
CI runs through .ci/run. Other targets: `make gmid` (gm/ID tables in build/gmid), `make budget`,
`make rtl`, `make pytest`. The whole `make test` took 63 minutes on this machine's 8 cores (the whole
converter's benches dominate it: doc/design-notes.md, simulation speed).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: bias, ota1-3, bootsw, mdac1-3, cmp, ladder, clkgen, and the top cell armet |
| benches/ | plain ngspice decks, one a bench; benches/lib holds the bench sources around the macro |
| rtl/ | armet_dec.sv (correction, alignment, power-down) and its replay bench |
| armet/ | Python: gm/ID tables, the budget, the spectrum measurement, the benches' post script |
| signoff/ | armet.toml (cells, benches), the locked limits, pending |
| tests/ | pytest; own inputs in tests/cases |
| doc/ | design notes, the review table, plots |
