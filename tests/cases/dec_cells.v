module armet_dec (clk,
    pd,
    dout,
    t1);
 input clk;
 input pd;
 output [7:0] dout;
 input [5:0] t1;

 wire \n1_r[0] ;
 wire net;

 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 sky130_fd_sc_hd__conb_1 \pd_meta$_DFF_PP1__1  (.LO(net));
 sky130_fd_sc_hd__inv_1 _079_ (.A(t1[0]),
    .Y(\n1_r[0] ));
 sky130_fd_sc_hd__dfrtp_1 \dout[3]$_DFF_PN0_  (.D(\n1_r[0] ),
    .Q(dout[3]),
    .RESET_B(net),
    .CLK(clk));
endmodule
