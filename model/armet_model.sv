// armet_model: real-number model of ARMET's analog macro, from the input pins to the comparator words.
// Each stage samples when its sampling phase ends and its comparators read their input a measured delay
// later; the residue it amplifies in the next phase is what the following stage samples, and the flash
// reads S4's output at the end of P1. S1 takes two inputs a cycle from its harness, which holds the input
// waveform: its sample through the sampler's tracking (vin) and the input at its comparators' reading
// instant (vin_cmp).
// The residue is the charge equation of the flip-around MDAC with its drawn half units, scaled by the
// OTA's finite gain, incomplete settling and other gain error ("Systematic Design for Optimization of
// High-Resolution Pipelined ADCs", sections 2-4); mismatch and offsets are drawn once from +seed.
`timescale 1ns/1ps
module armet_model (
    input  logic        clk,
    input  logic        pd,
    input  logic [63:0] vin,
    input  logic [63:0] vin_cmp,
    output logic [5:0]  t1,
    output logic [1:0]  t2,
    output logic [1:0]  t3,
    output logic [1:0]  t4,
    output logic [6:0]  t5
);
    localparam int STAGES = 4;
    localparam int FLASH = 5;
    localparam real PI = 3.14159265358979323846;

    // ---------------------------------------------------------------- parameter file
    localparam int STAGE_TERMS = 11;
    localparam int NAMES = 2 + STAGES * STAGE_TERMS + 6;
    string     param_name[NAMES];
    real       param_value[NAMES];
    bit        param_seen[NAMES];

    real fs_hz, vref_v, noise_in_vrms, wake_good_cycle;
    real ota_gain_db[1:STAGES], gbw_hz[1:STAGES], beta[1:STAGES], settle_s[1:STAGES];
    real gain_other[1:STAGES], dac_error[1:STAGES], offset_v[1:STAGES], cap_sigma[1:STAGES];
    real cmp_offset_v[1:FLASH], cmp_sigma_v[1:FLASH], cmp_delay_s[1:FLASH];
    real track_tau_s;

    function automatic string stage_term(input int k);
        case (k)
            0: return "ota_gain_db";
            1: return "gbw_hz";
            2: return "beta";
            3: return "settle_s";
            4: return "gain_other";
            5: return "offset_v";
            6: return "cmp_offset_v";
            7: return "cmp_sigma_v";
            8: return "dac_error";
            9: return "cap_sigma";
            default: return "cmp_delay_s";
        endcase
    endfunction

    function automatic int name_index(input string name);
        for (int k = 0; k < NAMES; k++)
            if (param_name[k] == name) return k;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return param_value[name_index(name)];
    endfunction

    // blank, tab, line feed, carriage return (numbers: not every simulator reads "\r")
    function automatic bit space(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    // word n (from 0) of a line, or "" past its last word; a word past the second makes a line garbled
    function automatic string nth_word(input string line, input int n);
        int count, start;
        count = 0;
        start = -1;
        for (int k = 0; k <= line.len(); k++) begin
            if (k < line.len() && !space(line[k])) begin
                if (start < 0) start = k;
            end else if (start >= 0) begin
                if (count == n) return line.substr(start, k - 1);
                count++;
                start = -1;
            end
        end
        return "";
    endfunction

    // a decimal number as C writes it: [+-]digits[.digits][(e|E)[+-]digits]
    function automatic bit is_number(input string s);
        int k, mantissa, exponent;
        k = 0;
        mantissa = 0;
        exponent = 0;
        if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
        while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; mantissa++; end
        if (k < s.len() && s[k] == ".") begin
            k++;
            while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; mantissa++; end
        end
        if (mantissa == 0) return 1'b0;
        if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
            k++;
            if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
            while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; exponent++; end
            if (exponent == 0) return 1'b0;
        end
        return k == s.len();
    endfunction

    task automatic read_params(input string path);
        int    fd, lineno, k;
        string line, name, text;
        real   value;

        param_name[0] = "fs_hz";
        param_name[1] = "vref_v";
        for (int i = 1; i <= STAGES; i++)
            for (int j = 0; j < STAGE_TERMS; j++)
                param_name[2 + (i - 1) * STAGE_TERMS + j] = $sformatf("s%0d_%s", i, stage_term(j));
        param_name[NAMES - 6] = "flash_cmp_offset_v";
        param_name[NAMES - 5] = "flash_cmp_sigma_v";
        param_name[NAMES - 4] = "flash_cmp_delay_s";
        param_name[NAMES - 3] = "s1_track_tau_s";
        param_name[NAMES - 2] = "noise_in_vrms";
        param_name[NAMES - 1] = "wake_good_cycle";
        for (int n = 0; n < NAMES; n++) param_seen[n] = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "armet_model: cannot open parameter file %s", path);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            for (int c = 0; c < line.len(); c++)
                if (line[c] == "#") begin
                    line = line.substr(0, c - 1);
                    break;
                end
            name = nth_word(line, 0);
            text = nth_word(line, 1);
            if (name == "") continue;
            if (text == "" || nth_word(line, 2) != "" || !is_number(text))
                $fatal(1, "armet_model: %s line %0d is not 'name value': %s", path, lineno, line);
            void'($sscanf(text, "%f", value));
            if (value > 1e300 || value < -1e300)
                $fatal(1, "armet_model: %s line %0d: %s is out of range", path, lineno, name);
            k = name_index(name);
            if (k < 0) $fatal(1, "armet_model: %s line %0d: unknown name %s", path, lineno, name);
            if (param_seen[k]) $fatal(1, "armet_model: %s line %0d: %s given twice", path, lineno, name);
            param_value[k] = value;
            param_seen[k] = 1'b1;
        end
        $fclose(fd);
        for (int n = 0; n < NAMES; n++)
            if (!param_seen[n]) $fatal(1, "armet_model: %s lacks %s", path, param_name[n]);

        fs_hz = value_of("fs_hz");
        vref_v = value_of("vref_v");
        noise_in_vrms = value_of("noise_in_vrms");
        wake_good_cycle = value_of("wake_good_cycle");
        for (int i = 1; i <= STAGES; i++) begin
            ota_gain_db[i]  = value_of($sformatf("s%0d_ota_gain_db", i));
            gbw_hz[i]       = value_of($sformatf("s%0d_gbw_hz", i));
            beta[i]         = value_of($sformatf("s%0d_beta", i));
            settle_s[i]     = value_of($sformatf("s%0d_settle_s", i));
            gain_other[i]   = value_of($sformatf("s%0d_gain_other", i));
            dac_error[i]    = value_of($sformatf("s%0d_dac_error", i));
            offset_v[i]     = value_of($sformatf("s%0d_offset_v", i));
            cmp_offset_v[i] = value_of($sformatf("s%0d_cmp_offset_v", i));
            cmp_sigma_v[i]  = value_of($sformatf("s%0d_cmp_sigma_v", i));
            cap_sigma[i]    = value_of($sformatf("s%0d_cap_sigma", i));
            cmp_delay_s[i]  = value_of($sformatf("s%0d_cmp_delay_s", i));
        end
        cmp_offset_v[FLASH] = value_of("flash_cmp_offset_v");
        cmp_sigma_v[FLASH] = value_of("flash_cmp_sigma_v");
        cmp_delay_s[FLASH] = value_of("flash_cmp_delay_s");
        track_tau_s = value_of("s1_track_tau_s");

        // values no circuit can have
        if (fs_hz <= 0 || vref_v <= 0) $fatal(1, "armet_model: %s: fs_hz and vref_v must be positive", path);
        if (noise_in_vrms < 0) $fatal(1, "armet_model: %s: noise_in_vrms is negative", path);
        if (wake_good_cycle < 0 || wake_good_cycle != $floor(wake_good_cycle))
            $fatal(1, "armet_model: %s: wake_good_cycle must be a whole number >= 0", path);
        for (int i = 1; i <= STAGES; i++) begin
            if (ota_gain_db[i] <= 0 || gbw_hz[i] <= 0 || settle_s[i] < 0)
                $fatal(1, "armet_model: %s: stage %0d needs ota_gain_db > 0, gbw_hz > 0, settle_s >= 0", path, i);
            if (beta[i] <= 0 || beta[i] > 1)
                $fatal(1, "armet_model: %s: s%0d_beta must lie in (0, 1]", path, i);
            if (cap_sigma[i] < 0 || cap_sigma[i] > 0.1)
                $fatal(1, "armet_model: %s: s%0d_cap_sigma must lie in [0, 0.1]", path, i);
        end
        for (int i = 1; i <= FLASH; i++) begin
            if (cmp_sigma_v[i] < 0) $fatal(1, "armet_model: comparator sigma of stage %0d is negative", i);
            if (cmp_delay_s[i] < 0 || cmp_delay_s[i] > 1.0 / (4.0 * fs_hz))
                $fatal(1, "armet_model: %s: comparator delay of stage %0d must lie within a quarter period", path, i);
        end
        if (track_tau_s < 0 || track_tau_s > 1.0 / (4.0 * fs_hz))
            $fatal(1, "armet_model: %s: s1_track_tau_s must lie within a quarter period", path);
    endtask

    // ---------------------------------------------------------------- random draws
    // splitmix64 on a counter: draw k of a stream is a pure function of (seed, stream, k), so both
    // simulators give the same converter whatever order their schedulers run other processes in.
    localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;
    logic [63:0] seed;
    logic [63:0] mismatch_draws, noise_draws;

    function automatic logic [63:0] splitmix(input logic [63:0] x);
        logic [63:0] z;
        z = x + GOLDEN;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // uniform in (0, 1]
    function automatic real uniform(input logic [63:0] stream, input logic [63:0] k);
        logic [63:0] z;
        z = splitmix(splitmix(seed ^ stream) + k * GOLDEN);
        return (real'(longint'({11'b0, z[63:11]})) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller, cosine branch: one Gaussian from two uniforms
    function automatic real gaussian(input logic [63:0] stream, input logic [63:0] k);
        real u1, u2;
        u1 = uniform(stream, 2 * k);
        u2 = uniform(stream, 2 * k + 1);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    localparam logic [63:0] MISMATCH = 64'h6D69736D61746368;
    localparam logic [63:0] NOISE = 64'h000000006E6F6973;

    function automatic real next_mismatch();
        next_mismatch = gaussian(MISMATCH, mismatch_draws);
        mismatch_draws = mismatch_draws + 1;
    endfunction

    function automatic real next_noise();
        next_noise = gaussian(NOISE, noise_draws);
        noise_draws = noise_draws + 1;
    endfunction

    // ---------------------------------------------------------------- the drawn converter
    // C_j per side, Cs half units first (half unit j driven by comparator j), then the Cf half units
    real c_half[1:STAGES][0:1][0:7];
    real cmp_drawn_v[1:FLASH][0:6];

    function automatic int cs_halves(input int i);
        return (i == 1) ? 6 : 2;
    endfunction

    function automatic int comparators(input int i);
        return (i == 1) ? 6 : (i == FLASH) ? 7 : 2;
    endfunction

    task automatic draw_converter();
        mismatch_draws = 0;
        for (int i = 1; i <= STAGES; i++)
            for (int side = 0; side < 2; side++)
                for (int j = 0; j < cs_halves(i) + 2; j++)
                    c_half[i][side][j] = 1.0 + cap_sigma[i] * next_mismatch();
        for (int i = 1; i <= FLASH; i++)
            for (int j = 0; j < comparators(i); j++)
                cmp_drawn_v[i][j] = cmp_offset_v[i] + cmp_sigma_v[i] * next_mismatch();
    endtask

    // ---------------------------------------------------------------- comparators
    // ladder taps, bit 0 the lowest threshold
    function automatic real threshold(input int i, input int j);
        if (i == 1) return (2 * j - 5) * vref_v / 8.0;
        if (i == FLASH) return (j - 3) * vref_v / 4.0;
        return (2 * j - 1) * vref_v / 4.0;
    endfunction

    function automatic logic [6:0] decide(input int i, input real v);
        logic [6:0] word;
        word = '0;
        for (int j = 0; j < comparators(i); j++)
            word[j] = (v + cmp_drawn_v[i][j] > threshold(i, j));
        return word;
    endfunction

    // ---------------------------------------------------------------- residue of stage i
    // Each side samples its half of v_in on every half unit C_j and drives Cs half unit j to d_j Vref/2
    // (d_j = +1 or -1 from comparator j) in the amplify phase; the differential residue is the difference
    // of the two sides' outputs, the value that the output settles towards.
    function automatic real mdac_residue(input int i, input real v_in, input logic [6:0] word);
        real C_j, d_j, c_all, c_f, charge_dac, polarity, side_out[0:1];

        for (int side = 0; side < 2; side++) begin
            polarity = (side == 0) ? 1.0 : -1.0;
            c_all = 0.0;
            c_f = 0.0;
            charge_dac = 0.0;
            for (int j = 0; j < cs_halves(i) + 2; j++) begin
                C_j = c_half[i][side][j];
                c_all += C_j;
                if (j >= cs_halves(i)) begin
                    c_f += C_j;
                end else begin
                    d_j = word[j] ? 1.0 : -1.0;
                    charge_dac += C_j * d_j;
                end
            end
            side_out[side] = polarity * (c_all * v_in / 2.0 - charge_dac * vref_v * (1.0 + dac_error[i]) / 2.0)
                             / c_f;
        end
        return side_out[0] - side_out[1];
    endfunction

    // stage i's output t seconds into its linear settling towards vres
    function automatic real settled(input int i, input real vres, input real t);
        real A;
        A = 10.0 ** (ota_gain_db[i] / 20.0);
        return vres * (1.0 - 1.0 / (A * beta[i])) * (1.0 - $exp(-2.0 * PI * gbw_hz[i] * beta[i] * t))
               * (1.0 + gain_other[i]) + offset_v[i];
    endfunction

    // what the next stage samples, at the end of stage i's settling, and what its comparators read later
    function automatic real held(input int i, input real vres);
        return settled(i, vres, settle_s[i]);
    endfunction

    function automatic real read_late(input int i, input real vres);
        return settled(i, vres, settle_s[i] + cmp_delay_s[i + 1]);
    endfunction

    // ---------------------------------------------------------------- wake-up
    // Before wake_good_cycle the stages' outputs are still rising from 0: a residue amplified in cycle c
    // reaches only c / wake_good_cycle of its value.
    function automatic real wake(input int c);
        if (c >= wake_good_cycle) return 1.0;
        return c / wake_good_cycle;
    endfunction

    // ---------------------------------------------------------------- phases
    // P1 = CLK high and P2 = CLK low while PD is low. A phase that PD starts or ends is not whole: the
    // residue amplified in it is broken to 0, and an input sampled in it is lost. The comparators still
    // decide when PD ends their phase, because their strobes follow the phases down.
    logic pd_q = 1'b1, p1_q = 1'b0, p2_q = 1'b0;
    bit   p1_whole = 1'b0, p2_whole = 1'b0;
    int   cycle = 0;
    // each stage's residue before settling
    real  vres1 = 0.0, vres2 = 0.0, vres3 = 0.0, vres4 = 0.0;
    logic [6:0] word;

    // An unknown PD at time 0 counts as powered down, so time 0 acts as a release either way.
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "armet_model: +params=FILE is required");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_params(path);
        draw_converter();
        noise_draws = 0;
        if ($value$plusargs("draws=%s", path)) write_draws(path);
        t1 = '0; t2 = '0; t3 = '0; t4 = '0; t5 = '0;
        pd_q = (pd !== 1'b0);
        p1_q = (clk === 1'b1) && !pd_q;
        p2_q = (clk !== 1'b1) && !pd_q;
    end

    task automatic end_of_p1(input bit whole);
        real amp, v1;
        amp = whole ? wake(cycle) : 0.0;

        // S3 and the flash take the residues amplified in this P1
        word = decide(3, amp * read_late(2, vres2));
        t3 <= word[1:0];
        vres3 = mdac_residue(3, amp * held(2, vres2), word);
        word = decide(FLASH, amp * read_late(4, vres4));
        t5 <= word;

        // S1 samples the input, one noise draw a sample
        v1 = $bitstoreal(vin) + noise_in_vrms * next_noise();
        word = decide(1, $bitstoreal(vin_cmp));
        t1 <= word[5:0];
        vres1 = mdac_residue(1, whole ? v1 : 0.0, word);
    endtask

    task automatic end_of_p2(input bit whole);
        real amp;
        amp = whole ? wake(cycle) : 0.0;

        // S2 and S4 take the residues amplified in this P2
        word = decide(2, amp * read_late(1, vres1));
        t2 <= word[1:0];
        vres2 = mdac_residue(2, amp * held(1, vres1), word);
        word = decide(4, amp * read_late(3, vres3));
        t4 <= word[1:0];
        vres4 = mdac_residue(4, amp * held(3, vres3), word);
    endtask

    always @(posedge clk or negedge clk or posedge pd or negedge pd) begin
        logic pd_now, p1, p2;
        bit   by_clock;
        pd_now = (pd !== 1'b0);
        p1 = (clk === 1'b1) && !pd_now;
        p2 = (clk !== 1'b1) && !pd_now;
        by_clock = (pd_now == pd_q);

        if (p2_q && !p2) end_of_p2(p2_whole && by_clock);
        if (p1_q && !p1) end_of_p1(p1_whole && by_clock);
        if (pd_now && !pd_q) cycle = 0;
        if (!p1_q && p1) begin
            p1_whole = by_clock;
            if (by_clock) cycle = cycle + 1;
        end
        if (!p2_q && p2) p2_whole = by_clock;

        pd_q = pd_now;
        p1_q = p1;
        p2_q = p2;
    end

    // ---------------------------------------------------------------- draws for inspection
    task automatic write_draws(input string path);
        int fd;
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "armet_model: cannot write %s", path);
        for (int i = 1; i <= STAGES; i++)
            for (int side = 0; side < 2; side++)
                for (int j = 0; j < cs_halves(i) + 2; j++)
                    $fdisplay(fd, "c s%0d %s %0d %.17g", i, (side == 1) ? "n" : "p", j, c_half[i][side][j]);
        for (int i = 1; i <= FLASH; i++)
            for (int j = 0; j < comparators(i); j++)
                $fdisplay(fd, "cmp %0d %0d %.17g", i, j, cmp_drawn_v[i][j]);
        $fclose(fd);
    endtask
endmodule
