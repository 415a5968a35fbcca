// Long-record harness: armet_model into armet_dec at 20 MHz, one input line a cycle from +vin (S1's sample
// and the input at S1's comparators), the codes of the VALID samples to +out with line i the code of input
// line i.
`timescale 1ns/1ps
module armet_model_top;
    localparam real PERIOD_NS = 50.0;
    localparam int  LATENCY = 4;            // DOUT carries sample k from rising edge k + 4

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic rst_n = 1'b0;
    logic [63:0] vin = '0, vin_cmp = '0;
    logic [5:0] t1;
    logic [1:0] t2, t3, t4;
    logic [6:0] t5;
    logic [7:0] dout;
    logic valid;

    armet_model analog (.clk, .pd, .vin, .vin_cmp, .t1, .t2, .t3, .t4, .t5);
    armet_dec dec (.clk, .rst_n, .pd, .t1, .t2, .t3, .t4, .t5, .dout, .valid);

    real   record[$], record_cmp[$];
    int    first_cycle, cycle, written, fout;
    string in_path, out_path;

    function automatic real volts(input string path, input int lineno, input string line, input string text);
        real value;
        if (!analog.is_number(text))
            $fatal(1, "armet_model_top: %s line %0d is not two values in volts: %s", path, lineno, line);
        void'($sscanf(text, "%f", value));
        if (value > 10.0 || value < -10.0)
            $fatal(1, "armet_model_top: %s line %0d: %s V is no input of this converter", path, lineno, text);
        return value;
    endfunction

    task automatic read_record(input string path);
        int    fd, lineno;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "armet_model_top: cannot open %s", path);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            if (analog.nth_word(line, 2) != "")
                $fatal(1, "armet_model_top: %s line %0d is not two values in volts: %s", path, lineno, line);
            record.push_back(volts(path, lineno, line, analog.nth_word(line, 0)));
            record_cmp.push_back(volts(path, lineno, line, analog.nth_word(line, 1)));
        end
        $fclose(fd);
        if (record.size() == 0) $fatal(1, "armet_model_top: %s holds no samples", path);
    endtask

    // cycle c carries record sample (c - first_cycle) mod N, so the first VALID sample is sample 0
    function automatic int record_index(input int c);
        int n;
        n = record.size();
        return ((c - first_cycle) % n + n) % n;
    endfunction

    initial begin
        if (!$value$plusargs("vin=%s", in_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "armet_model_top: +vin=FILE and +out=FILE are required");
        read_record(in_path);
        fout = $fopen(out_path, "w");
        if (fout == 0) $fatal(1, "armet_model_top: cannot write %s", out_path);
        first_cycle = dec.WAKE_CYCLES + 2;
        cycle = 0;
        written = 0;

        // PD and reset held for the first period, released with CLK low so that the next rise is cycle 1
        #(PERIOD_NS * 0.8);
        pd = 1'b0;
        rst_n = 1'b1;
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) begin
        if (rst_n) begin
            cycle = cycle + 1;
            vin = $realtobits(record[record_index(cycle)]);
            vin_cmp = $realtobits(record_cmp[record_index(cycle)]);
        end
    end

    // DOUT and VALID of rising edge c are read in the middle of the period
    always @(negedge clk) begin
        if (rst_n && valid === 1'b1) begin
            if (cycle - LATENCY != first_cycle + written)
                $fatal(1, "armet_model_top: VALID sample of cycle %0d, expected cycle %0d", cycle - LATENCY,
                       first_cycle + written);
            if ((^dout) === 1'bx) $fatal(1, "armet_model_top: unknown DOUT in cycle %0d", cycle);
            $fdisplay(fout, "%0d", dout);
            written++;
            if (written == record.size()) begin
                $fclose(fout);
                $finish;
            end
        end else if (written > 0) begin
            $fatal(1, "armet_model_top: VALID fell in cycle %0d", cycle);
        end else if (cycle > first_cycle + LATENCY + 4) begin
            $fatal(1, "armet_model_top: no VALID sample by cycle %0d", cycle);
        end
    end
endmodule
