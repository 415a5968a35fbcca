ARMET wake-up from power-up on transistors: VDD ramps from 0 in 1 us with PD low and the clock running, DC input
* The references and the input rise with VDD, never above it. The system's reset (rstn) holds the logic
* until the references have settled on the board's 10 ohm and 100 nF; armet/post_top.py top_wake_pu judges
* DOUT and VALID from its release.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootsw.sp
.include ../spice/bias.sp
.include ../spice/ota1.sp
.include ../spice/ota2.sp
.include ../spice/ota3.sp
.include ../spice/mdac1.sp
.include ../spice/mdac2.sp
.include ../spice/mdac3.sp
.include ../spice/cmp.sp
.include ../spice/ladder.sp
.include ../spice/clkgen.sp
.include ../spice/armet.sp
.include lib/armet_bench.sp
.param vdd=1.8
* trst: the ramp plus 5 us, five time constants of the references' 10 ohm and 100 nF; 4.7 us bring the
* ramp's 0.5 V lag under a quarter LSB at this input
* periods: 120 to the reset's release, then 16 to VALID (WAKE_CYCLES + 6) and 40 for the settling check
.param fs=20e6 tramp=1u trst={tramp+5u} periods=176
* DC input: +0.27 V differential about 0.9 V (about code 171), so a stage that is not yet working shows
.param vdc=0.27
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VPD pds 0 0
VINP inps 0 pwl(0 0 {tramp} {0.9+vdc/2})
VINN inns 0 pwl(0 0 {tramp} {0.9-vdc/2})
VRST rstn 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
RINP inps vinp 50
RINN inns vinn 50
XTB vdd vinp vinn pds clk vcm
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t3_0 t3_1 t4_0 t4_1 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ armet_tb fs={fs} vref_rise={tramp}
* KLU: 0.76 of the sparse solver's time, the same decision words (doc/design-notes.md)
.options interp klu
.tran 0.25n {periods/fs}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rstn) v(clk) v(pds) i(vdd) v(xtb.vrefp) v(xtb.vrefn) i(v.xtb.xrefp.vmp) i(v.xtb.xrefn.vmp)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t2_0) v(t2_1) v(t3_0) v(t3_1) v(t4_0) v(t4_1)
+ v(t5_0) v(t5_1) v(t5_2) v(t5_3) v(t5_4) v(t5_5) v(t5_6)
run
wrdata top.dat v(vdd) v(rstn) v(clk) v(pds) i(vdd) v(xtb.vrefp) v(xtb.vrefn) i(v.xtb.xrefp.vmp) i(v.xtb.xrefn.vmp)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t2_0) v(t2_1) v(t3_0) v(t3_1) v(t4_0) v(t4_1)
+ v(t5_0) v(t5_1) v(t5_2) v(t5_3) v(t5_4) v(t5_5) v(t5_6)
.endc
.end
