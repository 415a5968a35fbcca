ARMET whole converter on transistors: 100-sample coherent sine (M = 49, 9.8 MHz) at -0.5 dBFS
* Starts in power-down, as in use; armet/top_cmd.py runs it, replays the decisions into rtl/armet_dec.sv
* and compares the model on the input sampled at each P1E fall.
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
* periods: 4 in PD, 12 after the release (a full-scale sine is within 1 LSB of its fit from cycle 11
* at tt, top_sine), 100 recorded, 4 of latency
.param fs=20e6 trel=200n nrec=100 mcyc=49 periods=120
* -0.5 dBFS: 0.8 V * 10^(-0.5/20) = 0.7552 V differential peak, half on each side
.param ain={0.8*10**(-0.5/20)/2} fin={mcyc/nrec*fs}
VDD vdd 0 {vdd}
VPD pds 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
VINP inps 0 sin(0.9 {ain} {fin} 0 0 0)
VINN inns 0 sin(0.9 {-ain} {fin} 0 0 0)
RINP inps vinp 50
RINN inns vinn 50
XTB vdd vinp vinn pds clk vcm
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t3_0 t3_1 t4_0 t4_1 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ armet_tb fs={fs}
* KLU: 0.76 of the sparse solver's time, the same decision words (doc/design-notes.md)
.options interp klu
.tran 0.25n {periods/fs}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pds) v(vinp) v(vinn) v(xtb.xdut.p1e) i(vdd) v(xtb.vrefp) v(xtb.vrefn) i(v.xtb.xrefp.vmp) i(v.xtb.xrefn.vmp)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t2_0) v(t2_1) v(t3_0) v(t3_1) v(t4_0) v(t4_1)
+ v(t5_0) v(t5_1) v(t5_2) v(t5_3) v(t5_4) v(t5_5) v(t5_6)
run
wrdata top.dat v(clk) v(pds) v(vinp) v(vinn) v(xtb.xdut.p1e) i(vdd) v(xtb.vrefp) v(xtb.vrefn) i(v.xtb.xrefp.vmp) i(v.xtb.xrefn.vmp)
+ v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t2_0) v(t2_1) v(t3_0) v(t3_1) v(t4_0) v(t4_1)
+ v(t5_0) v(t5_1) v(t5_2) v(t5_3) v(t5_4) v(t5_5) v(t5_6)
.endc
.end
