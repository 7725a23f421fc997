// Closes the loop around a behavioural sampler whose data drifts by a fixed phase each word.
`timescale 1ps / 1ps
`default_nettype none

module cdr_loop_tb;

    // Phases are in interpolator codes, 64 codes a bit. Bit k of the far end spans
    // [k * length, (k + 1) * length) with length = 64 + drift / 16, and data bit j of word n
    // is sampled at (16 n + j) * 64 + start + the code applied, unwrapped. The edge sample is
    // 32 codes earlier. The slice loads the code bus on each CK2G rising edge, and the half
    // word that it moves out on a rising edge was sampled with the code that it loaded
    // pipeline edges before; the lane's latency puts those bits at the samplers 0.12 to
    // 0.56 ns before the edge that moves them out, so one edge is the default. The integral gain steps from acquire_gain to middle_gain to
    // track_gain. From word idle_from the line is idle for idle_words words, and hold rises
    // after the first 8 of them.

    logic        ck2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  data_even = '0;
    logic [3:0]  data_odd = '0;
    logic [3:0]  edge_even = '0;
    logic [3:0]  edge_odd = '0;
    logic        ck1g;
    logic        word_enable;
    logic [7:0]  half_data;
    logic [7:0]  half_edge;
    logic [15:0] loop_data;
    logic [15:0] loop_edge;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    logic        track = 1'b0;
    logic        hold = 1'b0;
    logic [3:0]  integral_gain = '0;
    logic        hold_in = 1'b0;
    logic [3:0]  gain_in = '0;
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic        transitions;

    always #250 ck2g = ~ck2g;

    nikso_des2 des2 (
        .ck2g(ck2g), .rst_n(rst_n),
        .data_even(data_even), .data_odd(data_odd), .edge_even(edge_even), .edge_odd(edge_odd),
        .ck1g(ck1g), .word_enable(word_enable), .half_data(half_data), .half_edge(half_edge),
        .loop_data(loop_data), .loop_edge(loop_edge), .data_word(data_word), .edge_word(edge_word)
    );

    nikso_cdr cdr (
        .ck2g(ck2g), .rst_n(rst_n), .word_enable(word_enable), .half_data(half_data),
        .half_edge(half_edge), .loop_data(loop_data[15:7]), .loop_edge(loop_edge[15:8]),
        .track(track), .hold(hold), .integral_gain(integral_gain),
        .votes_late(votes_late), .votes_early(votes_early), .code(code), .frequency(frequency),
        .piw(piw), .pis(pis), .transitions(transitions)
    );

    // LEVELS INTO THE LOOP
    always @(negedge ck2g)
        if (word_enable) {track, hold, integral_gain} <= {rst_n, hold_in, gain_in};

    real    drift;
    real    start;
    real    length;
    real    position;
    real    unwrapped;
    real    error;
    real    error_last;
    int     words;
    int     pipeline;
    int     acquire_gain;
    int     acquire_words;
    int     middle_gain;
    int     middle_words;
    int     track_gain;
    int     idle_from;
    int     idle_words;
    logic   idle;
    int     step;
    int     loads;
    int     half;
    logic [6:0] loaded [$];
    logic [6:0] applied;
    logic [6:0] applied_last;
    logic [126:0] pattern;
    logic [6:0] lfsr;

    // SLICE LOADS
    function automatic logic [6:0] bus_code(input logic [31:0] weights, input logic [1:0] quadrant);
        int weight;
        logic [6:0] value;
        weight = $countones(weights);
        value[6] = quadrant[1];
        value[5] = quadrant[0] ^ quadrant[1];
        value[4:0] = 5'(value[5] ? 32 - weight : weight);
        return value;
    endfunction

    always @(posedge ck2g) begin
        loaded.push_back(rst_n ? bus_code(piw, pis) : 7'd0);
        if (rst_n && loads) $display("load %08x %0d", piw, pis);
    end

    function automatic logic bit_at(real where);
        longint index;
        index = longint'($floor(where / length));
        return pattern[int'(((index % 127) + 127) % 127)];
    endfunction

    // One half word on the stand-in slice's outputs, sampled with the code loaded pipeline
    // edges before this one. The edge sample of a word's bit 0 is kept against the nearest
    // far-end boundary.
    task automatic drive_half(input int n, input int h);
        logic [7:0] data_bits;
        logic [7:0] edge_bits;
        applied = loaded.size() > pipeline ? loaded[loaded.size() - 1 - pipeline] : 7'd0;
        step = int'(applied) - int'(applied_last);
        if (step > 63)
            step -= 128;
        if (step < -64)
            step += 128;
        // Icarus adds a negative int to a real as unsigned
        unwrapped = unwrapped + real'(step);
        applied_last = applied;
        for (int b = 0; b < 8; b++) begin
            position = (16.0 * n + 8.0 * h + b) * 64.0 + start + unwrapped;
            data_bits[b] = idle ? 1'b0 : bit_at(position);
            edge_bits[b] = idle ? 1'b0 : bit_at(position - 32.0);
        end
        if (h == 0) begin
            position = 16.0 * n * 64.0 + start + unwrapped - 32.0;
            error = position - length * $floor(position / length + 0.5);
        end
        for (int i = 0; i < 4; i++) begin
            data_even[i] = data_bits[2 * i];
            data_odd[i]  = data_bits[2 * i + 1];
            edge_odd[i]  = edge_bits[2 * i];
            edge_even[i] = edge_bits[2 * i + 1];
        end
    endtask

    initial begin
        if (!$value$plusargs("drift=%f", drift)) drift = 0.307;
        if (!$value$plusargs("start=%f", start)) start = 20.0;
        if (!$value$plusargs("words=%d", words)) words = 3000;
        if (!$value$plusargs("pipeline=%d", pipeline)) pipeline = 1;
        if (!$value$plusargs("loads=%d", loads)) loads = 0;
        if (pipeline < 1) $fatal(1, "pipeline below one CK2G edge");
        if (!$value$plusargs("acquire_gain=%d", acquire_gain)) acquire_gain = 8;
        if (!$value$plusargs("acquire_words=%d", acquire_words)) acquire_words = 1000;
        if (!$value$plusargs("middle_gain=%d", middle_gain)) middle_gain = 1;
        if (!$value$plusargs("middle_words=%d", middle_words)) middle_words = 0;
        if (!$value$plusargs("track_gain=%d", track_gain)) track_gain = 1;
        if (!$value$plusargs("idle_from=%d", idle_from)) idle_from = 0;
        if (!$value$plusargs("idle_words=%d", idle_words)) idle_words = 0;
        length = 64.0 + drift / 16.0;

        // PRBS7 far-end pattern
        lfsr = 7'h7f;
        for (int k = 0; k < 127; k++) begin
            pattern[k] = lfsr[6] ^ lfsr[5];
            lfsr = {lfsr[5:0], pattern[k]};
        end

        repeat (3) @(negedge ck2g);
        #1 rst_n = 1'b1;
        unwrapped = 0.0;
        applied_last = 7'd0;
        idle = 1'b0;

        // A word's first half leaves the slice on the CK2G edge where CK1G rises, and its
        // second half on the next. The loop's result for word n is registered on the enabled
        // falling edge after word n + 1 leaves, and printed there.
        for (int n = 0; n < words + 1; n++) begin
            do begin
                @(posedge ck2g);
                #1;
            end while (ck1g !== 1'b1);
            idle = n >= idle_from && n < idle_from + idle_words;
            drive_half(n, 0);
            @(posedge ck2g);
            #1;
            drive_half(n, 1);
            if (n < acquire_words)
                gain_in = 4'(acquire_gain);
            else if (n < acquire_words + middle_words)
                gain_in = 4'(middle_gain);
            else
                gain_in = 4'(track_gain);
            hold_in = n >= idle_from + 8 && n < idle_from + idle_words;
            @(negedge ck2g);
            #1;
            if (n > 0)
                $display("loop %0d %0d %0d %0.3f %0d %0d", n - 1, code, frequency, error_last, votes_late,
                         votes_early);
            error_last = error;
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
