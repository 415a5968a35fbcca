// Reset test of armet_dec, for the RTL and for the flow's gate netlists
`timescale 1ns/1ps
module armet_dec_reset_tb;
    localparam realtime PERIOD = 50.0;
    localparam int RUN_CYCLES = 40;

    logic clk = 1'b1, rst_n = 1'bx, pd = 1'b0, clock_on = 1'b0;
    logic [5:0] t1 = 'x;
    logic [1:0] t2 = 'x, t3 = 'x, t4 = 'x;
    logic [6:0] t5 = 'x;
    logic [7:0] dout;
    logic valid;
    integer seed = 3;

    armet_dec dut (.clk, .rst_n, .pd, .t1, .t2, .t3, .t4, .t5, .dout, .valid);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // words from comparators that toggle at random, once reset is released
    always @(posedge clk or negedge clk) if (rst_n) begin
        #2;
        {t1, t2, t3, t4, t5} = {$random(seed)};
    end

    // outputs on a 5 ns grid clear of the clock edges, from the first reset on
    int unknown = 0, looks = 0;
    bit watching = 1'b0;
    initial begin
        #2.5;
        forever begin
            if (watching) begin
                looks++;
                for (int i = 0; i < 8; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown++;
                if (valid !== 1'b0 && valid !== 1'b1) unknown++;
                if (^{dout, valid} === 1'bx && unknown <= 9 * 5)
                    $display("unknown output at %.1f ns: DOUT %b VALID %b", $realtime, dout, valid);
            end
            #5;
        end
    end

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    initial begin
        // power-up: reset with the clock stopped high and the words unknown
        // The outputs are judged from 10 ns after the reset, which reaches VALID through the
        // synchroniser's asynchronous set.
        #0.5 rst_n = 1'b0;
        #10 watching = 1'b1;
        #100 clock_on = 1'b1;
        cycles(3);
        #12 rst_n = 1'b1;
        cycles(RUN_CYCLES);

        // reset with the clock stopped low, then running again
        @(negedge clk) clock_on = 1'b0;
        #10 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100 clock_on = 1'b1;
        cycles(RUN_CYCLES);

        // reset during power-down, PD released later in P2
        #5 pd = 1'b1;
        cycles(2);
        #10 rst_n = 1'b0;
        cycles(3);
        #30 rst_n = 1'b1;
        cycles(3);
        #35 pd = 1'b0;
        cycles(RUN_CYCLES);

        // reset pulse shorter than a period while running
        #20 rst_n = 1'b0;
        #8 rst_n = 1'b1;
        cycles(RUN_CYCLES);

        if (looks < 1000) begin
            $display("reset test: only %0d looks at the outputs", looks);
            $fatal(1, "reset test too short");
        end
        $display("reset test: %0d looks at 9 output bits", looks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
