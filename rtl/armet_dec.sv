// armet_dec: digital error correction and stage alignment of ARMET.
// The stages' thermometer words are counted, captured on their own clock edges, aligned and added into
// DOUT, which carries sample k from rising edge k + 4. PD sets a power-down flag at once and releases it
// through a two-flop synchroniser; the flag gates the logic's clock, holds DOUT and drops VALID. After
// the release the wake count, the synchroniser and the pipeline hold VALID low until rising edge
// WAKE_CYCLES + 6, which carries the sample of cycle WAKE_CYCLES + 2.
module armet_dec #(
    // A full-scale sine is within 1 LSB of its fit from cycle 11 after release (top_sine tt, schematic); a
    // DC input from cycle 6 at tt, ss_cold and ff_hot (top_wake). 11 less 2, plus 1 of margin, so that
    // VALID marks only samples good for any input; the sine records start at cycle 12, the first VALID one.
    parameter int WAKE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] t1,
    input  logic [1:0] t2,
    input  logic [1:0] t3,
    input  logic [1:0] t4,
    input  logic [6:0] t5,
    output logic [7:0] dout,
    output logic       valid
);
    // ---------------------------------------------------------------- power-down flag
    logic pd_meta, pd_sync;
    wire  pd_or_rst = pd | ~rst_n;
    always_ff @(posedge clk or posedge pd_or_rst) begin
        if (pd_or_rst) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end
    // the flag: asynchronous on entry, synchronous on release
    wire pd_flag = pd_sync | pd;

    // ---------------------------------------------------------------- gated clock
    // The gate's latch is transparent only while clk is low, so PD rising in either half of the period
    // stops the clock before the next rising edge and no word of a cut-short phase is captured.
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_cg (.GCLK(gclk), .GATE(~pd_sync), .CLK(clk));

    // ---------------------------------------------------------------- capture
    function automatic logic [2:0] ones6(input logic [5:0] w);
        ones6 = 3'(w[0]) + 3'(w[1]) + 3'(w[2]) + 3'(w[3]) + 3'(w[4]) + 3'(w[5]);
    endfunction
    function automatic logic [2:0] ones7(input logic [6:0] w);
        ones7 = 3'(w[0]) + 3'(w[1]) + 3'(w[2]) + 3'(w[3]) + 3'(w[4]) + 3'(w[5]) + 3'(w[6]);
    endfunction
    function automatic logic [1:0] ones2(input logic [1:0] w);
        ones2 = 2'(w[0]) + 2'(w[1]);
    endfunction

    logic [2:0] n1_r;
    logic [1:0] n2_f, n4_f;            // falling-edge captures
    logic [1:0] n2_q, n3_r, n4_q;      // retimed to the rising edge
    logic [2:0] n5_r;
    logic [2:0] n1_a, n1_b;
    logic [1:0] n2_a, n3_a;
    logic       tag1, tag2, tag3;      // a sample whose parts are all captured since release

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            n2_f <= '0;
            n4_f <= '0;
        end else begin
            n2_f <= ones2(t2);
            n4_f <= ones2(t4);
        end
    end

    // ---------------------------------------------------------------- wake-up count
    logic [$clog2(WAKE_CYCLES + 1)-1:0] wake_cnt;
    wire awake = (wake_cnt == WAKE_CYCLES[$bits(wake_cnt)-1:0]);
    always_ff @(posedge gclk or posedge pd_flag) begin
        if (pd_flag) wake_cnt <= '0;
        else if (!awake) wake_cnt <= wake_cnt + 1'b1;
    end

    // ---------------------------------------------------------------- alignment
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            n1_r <= '0; n2_q <= '0; n3_r <= '0; n4_q <= '0; n5_r <= '0;
            n1_a <= '0; n1_b <= '0; n2_a <= '0; n3_a <= '0;
        end else begin
            n1_r <= ones6(t1);                 // sample k at rise k+1
            n2_q <= n2_f;  n3_r <= ones2(t3);  // sample k at rise k+2
            n4_q <= n4_f;  n5_r <= ones7(t5);  // sample k at rise k+3
            n1_a <= n1_r;
            n1_b <= n1_a;
            n2_a <= n2_q;
            n3_a <= n3_r;
        end
    end

    // tags travel with the samples and are cleared at once by the power-down flag
    always_ff @(posedge gclk or posedge pd_flag) begin
        if (pd_flag) begin
            tag1 <= 1'b0; tag2 <= 1'b0; tag3 <= 1'b0;
        end else begin
            tag1 <= awake;
            tag2 <= tag1;
            tag3 <= tag2;
        end
    end

    // ---------------------------------------------------------------- output
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= 8'd0;
        end else begin
            dout <= {n1_b, 5'b0} + {2'b0, n2_a, 4'b0} + {3'b0, n3_a, 3'b0} + {4'b0, n4_q, 2'b0}
                  + {5'b0, n5_r};
        end
    end
    always_ff @(posedge gclk or posedge pd_flag) begin
        if (pd_flag) valid <= 1'b0;
        else valid <= tag3;
    end
endmodule
