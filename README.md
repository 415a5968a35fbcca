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

Every locked row of signoff/armet.limits.toml. "Source" says whether a figure comes from the schematic
(transistor netlists with estimated wire loads), the model or an extracted layout; "run" names the
bench and corner that made it (`signoff sim signoff/armet.toml BENCH --corner C`, folders
build/signoff/armet.sim.BENCH/). Rows not met or not built stand in signoff/pending with their reason.

RESULTS_TABLE

The figures' runs and what each measures are in docs/design-notes.md; the review findings with their
runs are in docs/design-review.md; the budget (armet/budget.py) prints its lines with `make budget`.

## Tools

The project needs, on PATH: ngspice (45), Icarus Verilog (iverilog, vvp), Python 3.11 with the packages
of requirements.txt, the SKY130 kit under $PDK_ROOT (sky130A), and `signoff`, the sign-off command of
this machine, which judges every figure against the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Two commands on a fresh machine

    make top      # the main job: the whole converter on transistors at typical, prints SNDR, writes build/top_tt_spectrum.png
    bash .ci/run  # the tests: installs what is missing, then `make test` (build, pytest, signoff run on every configuration, the pending list)

`make test` is the test command that CI runs. Other targets: `make gmid` (gm/ID tables in build/gmid),
`make budget`, `make rtl`, `make pytest`.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: bias, ota1-3, bootsw, mdac1-3, cmp, ladder, clkgen, and the top cell armet |
| benches/ | plain ngspice decks, one a bench; benches/lib holds the bench sources around the macro |
| rtl/ | armet_dec.sv (correction, alignment, power-down) and its replay bench |
| armet/ | Python: gm/ID tables, the budget, the spectrum measurement, the benches' post script |
| signoff/ | armet.toml (cells, benches), the locked limits, pending |
| tests/ | pytest; own inputs in tests/cases |
| docs/ | design notes, the review table, plots |
