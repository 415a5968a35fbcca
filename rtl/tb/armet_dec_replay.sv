// Replay of decision words captured from a transistor-level run into armet_dec.
// Input file (IN): one line per clock period k, "t1 t2 t3 t4 t5 pd" in binary, where t1, t3, t5 and pd
// are the levels at CLK's rising edge of period k and t2, t4 those at its following falling edge.
// Output file (OUT): after each rising edge, "dout valid". rst_n is low for the first period only.
`timescale 1ns/1ps
module armet_dec_replay;
    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
    logic [5:0] t1 = '0;
    logic [1:0] t2 = '0, t3 = '0, t4 = '0;
    logic [6:0] t5 = '0;
    logic [7:0] dout;
    logic valid;
    logic [5:0] w1; logic [1:0] w2, w3, w4; logic [6:0] w5; logic wpd;
    integer fin, fout, n, k;
    string inpath, outpath;

    armet_dec dut (.clk, .rst_n, .pd, .t1, .t2, .t3, .t4, .t5, .dout, .valid);

    initial begin
        if (!$value$plusargs("in=%s", inpath) || !$value$plusargs("out=%s", outpath))
            $fatal(1, "replay: +in=FILE and +out=FILE are required");
        fin = $fopen(inpath, "r");
        if (fin == 0) $fatal(1, "replay: cannot open %s", inpath);
        fout = $fopen(outpath, "w");
        k = 0;
        while (!$feof(fin)) begin
            n = $fscanf(fin, "%b %b %b %b %b %b\n", w1, w2, w3, w4, w5, wpd);
            if (n != 6) $fatal(1, "replay: line %0d of %s is not 't1 t2 t3 t4 t5 pd'", k + 1, inpath);
            t1 = w1; t3 = w3; t5 = w5; pd = wpd;
            #5  clk = 1'b1;
            #1  $fdisplay(fout, "%0d %0d", dout, valid);
            if ((^{dout, valid}) === 1'bx) $fatal(1, "replay: unknown output in period %0d: %b %b", k, dout, valid);
            #19 t2 = w2; t4 = w4;
            #5  clk = 1'b0;
            #20 rst_n = 1'b1;
            k = k + 1;
        end
        $fclose(fout);
        $display("replay: %0d periods", k);
        $finish;
    end
endmodule
