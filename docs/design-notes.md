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
- **CMFB wake preset held the bootstrap generators off.** cmfb_start (plain ngspice, ss_cold). The first
  preset held CK1 and CK2 high; a generator held high from a cold start never charges its boot capacitor,
  so the CMFB switch gates sat near 0.55 V and the outputs went to VDD during the preset. Without the
  preset, the SC refresh alone brought the output common mode within 10 mV by about 1.25 us.
- **Output common mode 17 mV (tt) and 22 mV (ss_cold) above VCM.** ota1_loop operating point: mirror error
  between devices at different drain voltages (tail near 0.3 V, reference diode near 1.1 V); over R9's
  20 mV at a comparator input.

## Whole converter

- **Simulation speed.** The whole converter (about 1,500 MOS devices) at tt, one thread, 8 cores loaded by
  other runs: 300 ns in 3 min 21 s (about 10 min per simulated us); with the machine quiet, a 100 ns run
  took 28 s of analysis (439 accepted time points, 5.2 Newton iterations each, 77 % of it in device
  evaluation) after about 90 s of netlist set-up through the kit's `.lib` call: about 3.3 min per simulated
  us against the plan's 3. KLU gave about 10 % (plain ngspice, /work/runs/me/speed*.sp, acct.sp).
  Comparators are 44 % of the devices (19 of 35 MOS each).
