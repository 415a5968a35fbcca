// Self-checking bench of armet_dec driven by the real-number model (model/armet_model.sv)
`timescale 1ns/1ps
module armet_dec_tb;
    localparam realtime PERIOD = 50.0;
    localparam realtime DECIDE = 1.5;
    localparam real LSB = 0.8 / 128;
    localparam int LATENCY = 4;
    localparam int SHOWN = 10;
    localparam int CYCLES = 4096;

    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
    logic [63:0] vin_bits = '0;
    logic [5:0] t1_model, t1;
    logic [1:0] t2_model, t3_model, t4_model, t2, t3, t4;
    logic [6:0] t5_model, t5;
    logic [7:0] dout;
    logic valid;

    // a held input: S1's comparators read what S1 samples
    armet_model model (.clk, .pd, .vin(vin_bits), .vin_cmp(vin_bits), .t1(t1_model), .t2(t2_model),
                       .t3(t3_model), .t4(t4_model), .t5(t5_model));
    armet_dec dut (.clk, .rst_n, .pd, .t1, .t2, .t3, .t4, .t5, .dout, .valid);

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- results
    typedef enum int {CODE, ALIGNMENT, BROKEN_VALID, VALID_TIMING, VALID_IN_PD, DOUT_IN_PD, UNKNOWN,
                      COVERAGE, KINDS} kind_t;
    string kind_name [KINDS] = '{"code", "alignment", "broken_valid", "valid_timing", "valid_in_pd",
                                 "dout_in_pd", "unknown", "coverage"};
    int kind_count [KINDS];
    int failures = 0;
    int checked = 0, bubble_words = 0, valid_low_checked = 0;
    bit code_seen [256];

    function automatic void fail(kind_t kind, string what);
        failures++;
        kind_count[kind]++;
        if (kind_count[kind] <= SHOWN) $display("FAIL %s at %.1f ns: %s", kind_name[kind], $realtime, what);
    endfunction

    // ---------------------------------------------------------------- bubbles
    // With scrambling on, every decided word reaches the logic with its bits shuffled, so that ones
    // stand above zeros as a comparator out of order would leave them; the count stays the same.
    bit scramble = 1'b0;
    integer bubble_seed = 17;

    function automatic logic [6:0] shuffle(input logic [6:0] w, input int n);
        int j;
        for (int i = n - 1; i > 0; i--) begin
            j = $unsigned($random(bubble_seed)) % (i + 1);
            {w[i], w[j]} = {w[j], w[i]};
        end
        return w;
    endfunction

    function automatic bit thermometer(input logic [6:0] w);
        return ((w + 7'd1) & w) == 7'd0;
    endfunction

    function automatic logic [6:0] feed(input logic [6:0] w, input int n);
        logic [6:0] out;
        out = scramble ? shuffle(w, n) : w;
        if (!thermometer(out)) bubble_words++;
        return out;
    endfunction

    initial begin
        t1 = t1_model; t2 = t2_model; t3 = t3_model; t4 = t4_model; t5 = t5_model;
    end
    // The words reach the logic DECIDE after the model's decision, as the comparators and their SR
    // latches take that long, so that a capture on the deciding edge takes the old word.
    always @(t1_model) t1 <= #(DECIDE) 6'(feed(7'(t1_model), 6));
    always @(t2_model) t2 <= #(DECIDE) 2'(feed(7'(t2_model), 2));
    always @(t3_model) t3 <= #(DECIDE) 2'(feed(7'(t3_model), 2));
    always @(t4_model) t4 <= #(DECIDE) 2'(feed(7'(t4_model), 2));
    always @(t5_model) t5 <= #(DECIDE) 7'(feed(t5_model, 7));

    // ---------------------------------------------------------------- model parameters
    int wake_good_cycle = -1;
    initial begin
        string path, line, key;
        integer fd, n;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "bench: +params=FILE is required");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "bench: cannot open %s", path);
        while ($fgets(line, fd) > 0) begin
            n = $sscanf(line, "%s %f", key, value);
            if (n == 2 && key == "wake_good_cycle") wake_good_cycle = $rtoi(value);
        end
        $fclose(fd);
        if (wake_good_cycle < 1) $fatal(1, "bench: %s gives no wake_good_cycle", path);
    end

    // ---------------------------------------------------------------- stimulus
    // Inputs sit at code centres, within a quarter LSB, so that the ideal code is never in doubt.
    integer input_seed = 5;
    real codes_queue [$];

    function automatic real code_centre(input int code);
        real jitter;
        jitter = (($unsigned($random(input_seed)) % 1001) / 1000.0 - 0.5) * 0.5;
        return (code - 128 + 0.5 + jitter) * LSB;
    endfunction

    function automatic real next_input();
        if (codes_queue.size() > 0) return codes_queue.pop_front();
        return code_centre($unsigned($random(input_seed)) % 256);
    endfunction

    function automatic int ideal_code(input real v);
        real x;
        x = v / LSB + 128.0;
        if (x < 0.0) return 0;
        if (x >= 255.0) return 255;
        return $rtoi($floor(x));
    endfunction

    // ---------------------------------------------------------------- edge bookkeeping
    // Rising edge r opens cycle r; its sample is the input at the end of P1. A sample needs whole
    // phases from its own P1 to the flash decision at the end of P1 of cycle r + 2.
    int rise = 0;
    int release_rise = 1 << 30;        // cycle 1 after the last PD release
    bit pd_touch = 1'b1;
    bit half_pd [2 * CYCLES];          // PD high at some time in a half period: 2r is P1, 2r + 1 is P2
    int release_of [CYCLES];
    real vin_of [CYCLES];
    int n1_of [CYCLES], n2_of [CYCLES], n3_of [CYCLES], n4_of [CYCLES], n5_of [CYCLES];

    initial begin
        foreach (half_pd[h]) half_pd[h] = 1'b1;
        foreach (release_of[k]) begin
            release_of[k] = -1;
            vin_of[k] = 0.0;
            n1_of[k] = -1; n2_of[k] = -1; n3_of[k] = -1; n4_of[k] = -1; n5_of[k] = -1;
        end
    end

    always @(posedge pd) pd_touch = 1'b1;
    always @(negedge pd) release_rise = rise + 1;

    function automatic int ones(input logic [6:0] w);
        int n = 0;
        for (int i = 0; i < 7; i++) n += w[i];
        return n;
    endfunction

    function automatic bit sample_good(input int s);
        if (s < 1 || release_of[s] < 0) return 1'b0;
        for (int h = 2 * s; h <= 2 * s + 4; h++)
            if (half_pd[h]) return 1'b0;
        return s - release_of[s] + 1 >= wake_good_cycle;
    endfunction

    // DOUT from the model's own words, with one stage's word optionally taken from another sample
    function automatic int word_sum(input int s, input int stage, input int shift);
        int k [5];
        for (int i = 0; i < 5; i++) k[i] = (i == stage) ? s + shift : s;
        if (n1_of[k[0]] < 0 || n2_of[k[1]] < 0 || n3_of[k[2]] < 0 || n4_of[k[3]] < 0 || n5_of[k[4]] < 0)
            return -1;
        return 32 * n1_of[k[0]] + 16 * n2_of[k[1]] + 8 * n3_of[k[2]] + 4 * n4_of[k[3]] + n5_of[k[4]];
    endfunction

    always @(negedge clk) begin
        half_pd[2 * rise] = pd_touch | pd;
        pd_touch = pd;
    end

    always @(posedge clk) begin
        int r;
        rise++;
        r = rise;
        if (r >= CYCLES - 2) $fatal(1, "bench: more than %0d cycles", CYCLES - 2);
        half_pd[2 * r - 1] = pd_touch | pd;
        pd_touch = pd;
        release_of[r] = release_rise;
        vin_of[r] = next_input();
        vin_bits = $realtobits(vin_of[r]);

        #10;
        record_words(r);
        check_outputs(r);
    end

    // The model's words as decided: t1 at fall k, t2 at rise k + 1, t3 at fall k + 1, t4 at
    // rise k + 2 and t5 at fall k + 2, each held until the stage's next decision.
    task automatic record_words(input int r);
        n1_of[r - 1] = ones(7'(t1_model));
        n2_of[r - 1] = ones(7'(t2_model));
        n3_of[r - 2] = ones(7'(t3_model));
        n4_of[r - 2] = ones(7'(t4_model));
        n5_of[r - 3] = ones(t5_model);
    endtask

    task automatic check_outputs(input int r);
        int s, edges, sum, ideal;
        bit expect_valid;
        string where;
        if (pd) begin
            if (valid !== 1'b0) fail(VALID_IN_PD, $sformatf("VALID %b while PD is high", valid));
            return;
        end
        if (^{dout, valid} === 1'bx) begin
            fail(UNKNOWN, $sformatf("DOUT %b VALID %b", dout, valid));
            return;
        end

        edges = r - release_rise + 1;
        expect_valid = edges >= dut.WAKE_CYCLES + 6;
        if (valid !== expect_valid)
            fail(VALID_TIMING, $sformatf("VALID %b on edge %0d after release, expected %b (WAKE_CYCLES %0d)",
                                           valid, edges, expect_valid, dut.WAKE_CYCLES));
        if (!valid) begin
            valid_low_checked++;
            return;
        end

        s = r - LATENCY;
        where = $sformatf("sample of cycle %0d (%0d after release, input %.5f V)", s, s - release_of[s] + 1,
                          vin_of[s]);
        if (!sample_good(s)) begin
            fail(BROKEN_VALID, {"VALID marks the broken ", where});
            return;
        end
        checked++;
        ideal = ideal_code(vin_of[s]);
        code_seen[dout] = 1'b1;
        if (dout !== ideal) fail(CODE, $sformatf("DOUT %0d, ideal %0d, %s", dout, ideal, where));

        sum = word_sum(s, -1, 0);
        if (dout !== sum) begin
            string hint = "no single word shifted by one cycle explains it";
            for (int i = 0; i < 5; i++)
                for (int d = -1; d <= 1; d += 2)
                    if (word_sum(s, i, d) == dout) hint = $sformatf("t%0d taken from sample %+0d", i + 1, d);
            fail(ALIGNMENT, $sformatf("DOUT %0d, stage words give %0d (%s), %s", dout, sum, hint, where));
        end
    endtask

    // ---------------------------------------------------------------- DOUT held in PD
    always @(dout) if (pd && rise > 4) fail(DOUT_IN_PD, $sformatf("DOUT moved to %0d while PD is high", dout));

    // ---------------------------------------------------------------- sequence
    task automatic wait_rises(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic at_phase(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic settle_after_release();
        wait_rises(dut.WAKE_CYCLES + 6 + 24);
    endtask

    // PD entry and release, in ns after a rising edge: just after it, mid P1, just before and just after the
    // fall, mid P2 and just before the next rise
    realtime entry [6] = '{1.0, 12.5, 24.0, 26.0, 37.5, 49.0};
    realtime exit_at [6] = '{37.5, 1.0, 26.0, 12.5, 49.0, 24.0};
    int hold_periods [6] = '{20, 3, 1, 6, 2, 12};
    real over_range [12] = '{0.8001, 0.81, 0.9, 1.0, 1.3, 1.6, -0.8001, -0.81, -0.9, -1.0, -1.3, -1.6};
    int order [256];

    initial begin
        int missing, j;
        // power-up in PD with reset
        wait_rises(2);
        #5 rst_n = 1'b1;
        at_phase(20.0); pd = 1'b0;
        settle_after_release();

        // every code once, over-range inputs on both sides, then random codes
        foreach (order[i]) order[i] = i;
        for (int i = 255; i > 0; i--) begin
            j = $unsigned($random(input_seed)) % (i + 1);
            {order[i], order[j]} = {order[j], order[i]};
        end
        foreach (order[i]) begin
            codes_queue.push_back(code_centre(order[i]));
            if (i % 16 == 0) codes_queue.push_back(over_range[i / 16 % $size(over_range)]);
        end
        repeat (64) codes_queue.push_back(next_input());
        while (codes_queue.size() > 0) @(posedge clk);
        wait_rises(LATENCY + 2);

        // bubbles
        scramble = 1'b1;
        wait_rises(300);
        scramble = 1'b0;

        // PD entry and release at several phases
        foreach (entry[i]) begin
            at_phase(entry[i]); pd = 1'b1;
            wait_rises(hold_periods[i] - 1);
            at_phase(exit_at[i]); pd = 1'b0;
            settle_after_release();
        end

        // PD pulses shorter than a half period: in P1, in P2 and across a rising edge
        at_phase(5.0); pd = 1'b1;
        #10 pd = 1'b0;
        settle_after_release();
        at_phase(30.0); pd = 1'b1;
        #10 pd = 1'b0;
        settle_after_release();
        at_phase(45.0); pd = 1'b1;
        #10 pd = 1'b0;
        settle_after_release();

        // PD again while the wake count runs, and again on the edge before VALID would rise
        at_phase(12.5); pd = 1'b1;
        wait_rises(4);
        at_phase(37.5); pd = 1'b0;
        wait_rises(dut.WAKE_CYCLES / 2);
        at_phase(20.0); pd = 1'b1;
        wait_rises(2);
        at_phase(30.0); pd = 1'b0;
        wait_rises(dut.WAKE_CYCLES + 4);
        at_phase(30.0); pd = 1'b1;
        wait_rises(2);
        at_phase(30.0); pd = 1'b0;
        settle_after_release();

        // coverage
        missing = 0;
        foreach (code_seen[c]) if (!code_seen[c]) missing++;
        if (missing > 0) fail(COVERAGE, $sformatf("%0d codes never checked", missing));
        if (bubble_words < 100) fail(COVERAGE, $sformatf("only %0d words with bubbles", bubble_words));
        if (checked < 800) fail(COVERAGE, $sformatf("only %0d VALID samples checked", checked));

        foreach (kind_count[k])
            if (kind_count[k] > 0) $display("dec_bench: %0d failed %s checks", kind_count[k], kind_name[k]);
        $display("dec_bench: %0d VALID codes checked, %0d edges with VALID low, %0d words with bubbles",
                 checked, valid_low_checked, bubble_words);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
