// Calibration testbench: nikso_cal against a behavioural front end and four samplers.

`timescale 1ns / 1ps
`default_nettype none

module cal_tb;

    // MODEL PARAMETERS (mV)
    localparam real COMP_STEP   = 0.2;    // comparator trim at the pad, per code
    localparam real SAMP_STEP   = 2.25;   // sampler trim at its input, per code
    localparam real LIMIT       = 150.0;  // sampler input swing where the front end limits
    localparam real WINDOW      = 18.0;   // code-2 window at the pad
    localparam real PAD_NOISE   = 0.02;
    localparam real SAMP_NOISE  = 0.2;
    localparam real DATA_SWING  = 100.0;  // pad level of a data bit
    localparam int  MAX_WORDS   = 100000;

    real    gain;                         // pad to sampler input at code 0
    int     check_steps;
    real    front_offset;
    real    centre_move;                  // code-2 window centre against the code-0 trip point
    real    samp_offset [4];
    bit     data_mode;
    string  name;
    integer seed;

    logic        ck1g;
    logic        rst_n;
    logic        start;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    logic [1:0]  hyst;
    logic [7:0]  trimc;
    logic [7:0]  trimc_cal;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
    logic        done;
    logic        fail;

    nikso_cal dut (
        .ck1g, .rst_n, .start, .words_per_density(8'd4), .check_steps(4'(check_steps)),
        .hyst_override(1'b0), .hyst_code(2'd2), .data_word, .edge_word,
        .hyst, .trimc, .trimc_cal, .trim_de, .trim_do, .trim_ee, .trim_eo, .done, .fail
    );

    // TRIM DECODING
    function automatic int comparator_signed(input logic [7:0] code);
        return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
    endfunction

    function automatic int sampler_signed(input logic [5:0] code);
        return code[5] ? int'(code) - 64 : int'(code);
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    function automatic real limited(input real x);
        real e;
        e = $exp(2.0 * x / LIMIT);
        return LIMIT * (e - 1.0) / (e + 1.0);
    endfunction

    // FRONT END AND SAMPLERS
    // The word that the logic sees at an edge was sampled with the trims of two words before.
    logic [7:0]  trimc_seen;
    logic [5:0]  trim_seen [4];
    logic [1:0]  hyst_seen;
    bit          latch_state;
    logic [1:0]  hyst_last;

    function automatic bit decide(input int s, input real input_mv, input logic [5:0] trim);
        return input_mv + SAMP_NOISE * gauss() > samp_offset[s] - sampler_signed(trim) * SAMP_STEP;
    endfunction

    always @(posedge ck1g or negedge rst_n) begin
        real pad, trip, sampler_input, centre;
        logic [15:0] data_next, edge_next;
        if (!rst_n) begin
            data_word  <= 16'd0;
            edge_word  <= 16'd0;
            trimc_seen <= 8'd0;
            for (int s = 0; s < 4; s++) trim_seen[s] <= 6'd0;
            hyst_seen  <= 2'd2;
            hyst_last  <= 2'd2;
            latch_state = 1'b0;
        end else begin
            trip   = front_offset + comparator_signed(trimc_seen) * COMP_STEP;
            centre = trip + centre_move;
            if (hyst_seen != 2'd0 && hyst_last == 2'd0) latch_state = centre < 0.0;
            for (int j = 0; j < 16; j++) begin
                // order of firing in a bit pair: EO (edge ahead), DE, EE, DO
                for (int k = 0; k < 2; k++) begin
                    pad = data_mode ? (($random(seed) & 1) ? DATA_SWING : -DATA_SWING) : 0.0;
                    pad = pad + PAD_NOISE * gauss();
                    if (hyst_seen == 2'd0) begin
                        sampler_input = limited(gain * (pad - trip));
                    end else begin
                        if (pad > centre + WINDOW / 2) latch_state = 1'b1;
                        if (pad < centre - WINDOW / 2) latch_state = 1'b0;
                        sampler_input = latch_state ? LIMIT : -LIMIT;
                    end
                    if (k == 0) edge_next[j] = decide(j % 2 ? 2 : 3, sampler_input, trim_seen[j % 2 ? 2 : 3]);
                    else        data_next[j] = decide(j % 2, sampler_input, trim_seen[j % 2]);
                end
            end
            data_word  <= data_next;
            edge_word  <= edge_next;
            trimc_seen <= trimc;
            trim_seen[0] <= trim_de;
            trim_seen[1] <= trim_do;
            trim_seen[2] <= trim_ee;
            trim_seen[3] <= trim_eo;
            hyst_seen  <= hyst;
            hyst_last  <= hyst_seen;
        end
    end

    // NOISELESS REFERENCE
    function automatic real noiseless_input(input int value);
        return limited(gain * (0.0 - (front_offset - value * COMP_STEP)));
    endfunction

    // value at which the summed density of the untrimmed samplers first exceeds 50%
    function automatic int comparator_crossing();
        int ones;
        for (int v = -127; v <= 127; v++) begin
            ones = 0;
            for (int s = 0; s < 4; s++) ones += noiseless_input(v) > samp_offset[s];
            if (ones > 2) return v;
        end
        return 128;
    endfunction

    // trip point of a trimmed sampler against its idle input
    function automatic real sampler_residual(input int s, input int value, input logic [5:0] trim);
        return samp_offset[s] - sampler_signed(trim) * SAMP_STEP - noiseless_input(value);
    endfunction

    // PHASE BEFORE THE END
    logic [3:0] phase_before;
    always @(posedge ck1g)
        if (dut.phase != dut.phase_next) phase_before <= dut.phase;

    // CASES
    int words;
    int checks_failed;
    int value;
    int ideal;
    real centre;
    real residual;
    logic [5:0] trims [4];

    task automatic check(input string what, input bit ok);
        $display("check %s %s", what, ok ? "ok" : "bad");
        if (!ok) checks_failed++;
    endtask

    initial begin
        seed = 7;
        gain = 20.0;
        check_steps = 3;
        centre_move = 1.0;
        data_mode = 1'b0;
        front_offset = 3.6;
        samp_offset[0] = -6.0;
        samp_offset[1] = -2.0;
        samp_offset[2] = 3.0;
        samp_offset[3] = 9.0;
        if (!$value$plusargs("case=%s", name)) name = "nominal";
        if (name == "negative") begin
            front_offset = -11.3;
            samp_offset[0] = 4.0;
            samp_offset[1] = -7.0;
            samp_offset[2] = 2.0;
            samp_offset[3] = -1.0;
        end else if (name == "comparator_range") begin
            front_offset = 30.0;
        end else if (name == "sampler_range") begin
            // a wider check, so that the comparator check passes with one sampler far out
            gain = 40.0;
            check_steps = 15;
            samp_offset[0] = 80.0;
        end else if (name == "walk_range") begin
            centre_move = 40.0;
        end else if (name == "spread") begin
            // untrimmed samplers spread far wider than the check's m steps
            samp_offset[0] = -31.0;
            samp_offset[1] = -12.0;
            samp_offset[2] = 14.0;
            samp_offset[3] = 36.0;
        end else if (name == "weak_gain") begin
            // m steps move the sampler inputs by less than a sampler trim step
            gain = 1.0;
        end else if (name == "data") begin
            data_mode = 1'b1;
        end else if (name != "nominal") begin
            $display("unknown case %s", name);
            $finish;
        end

        ck1g = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        checks_failed = 0;
        #5 rst_n = 1'b1;
        #10 start = 1'b1;
        words = 0;
        while (!done && !fail && words < MAX_WORDS) begin
            @(posedge ck1g);
            words++;
        end
        $display("case = %s", name);
        $display("words = %0d", words);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $display("last_phase = %0d", phase_before);
        $display("trimc_cal = %0d", comparator_signed(trimc_cal));
        $display("trimc = %0d", comparator_signed(trimc));
        $display("trim_de = %0d", sampler_signed(trim_de));
        $display("trim_do = %0d", sampler_signed(trim_do));
        $display("trim_ee = %0d", sampler_signed(trim_ee));
        $display("trim_eo = %0d", sampler_signed(trim_eo));
        if (done) begin
            trims[0] = trim_de;
            trims[1] = trim_do;
            trims[2] = trim_ee;
            trims[3] = trim_eo;
            // the search value is the TRIMC code negated
            value = -comparator_signed(trimc_cal);
            ideal = comparator_crossing();
            $display("comparator_ideal = %0d", -ideal);
            check("comparator", value - ideal <= 1 && ideal - value <= 1);
            for (int s = 0; s < 4; s++) begin
                residual = sampler_residual(s, value, trims[s]);
                $display("sampler%0d_residual_mv = %.3f", s, residual);
                check($sformatf("sampler%0d", s), residual <= SAMP_STEP && residual >= -SAMP_STEP);
            end
            centre = front_offset + centre_move + comparator_signed(trimc) * COMP_STEP;
            $display("window_centre_mv = %.3f", centre);
            check("centre", centre <= COMP_STEP && centre >= -COMP_STEP);
            check("hysteresis", hyst == 2'd2);
        end
        $display("checks_failed = %0d", checks_failed);
        start = 1'b0;
        repeat (3) @(posedge ck1g);
        $display("after_start_low = %0d%0d", done, fail);
        $finish;
    end

    always #0.5 ck1g = ~ck1g;

endmodule

`default_nettype wire
