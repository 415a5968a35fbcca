dec_pd: armet_dec (the routed netlist as kit cells) in power-down with CLK running, VDD current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/armet_dec.sp
.param vdd=1.8
VDD vdd 0 {vdd}

* CLK as the macro gets it (1.8 V square, 0.5 ns edges, 50 ohm); PD high through 1 kohm from the start,
* reset released at 60 ns as a power-on reset would
VCLK clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
RCLK clks clk 50
VPD pds 0 {vdd}
RPD pds pd 1k
VRST rst_n 0 pwl(0 0 60n 0 61n {vdd})

* the stages' words hold in power-down (their SR latches are set): static levels, mid-scale
XDEC clk rst_n pd vdd vdd vdd 0 0 0 vdd 0 vdd 0 vdd 0 vdd vdd vdd vdd 0 0 0
+ dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 valid vdd 0 armet_dec
CD0 dout_0 0 5f
CD1 dout_1 0 5f
CD2 dout_2 0 5f
CD3 dout_3 0 5f
CD4 dout_4 0 5f
CD5 dout_5 0 5f
CD6 dout_6 0 5f
CD7 dout_7 0 5f
CV valid 0 5f

.options klu
.tran 0.1n 400n
.control
set num_threads=1
run
* four whole periods after the reset, the synchroniser and the gate's latch have settled
meas tran ivdd avg i(vdd) from=200n to=400n
let i_pd_dec_ua = -ivdd * 1e6
echo "i_pd_dec_ua = $&i_pd_dec_ua"
.endc
.end
