// Closes the loop around a behavioural sampler whose data drifts by a fixed phase each word.
`timescale 1ps / 1ps
`default_nettype none

module cdr_loop_tb;

    // Phases are in interpolator codes, 64 codes a bit. Bit k of the far end spans
    // [k * length, (k + 1) * length) with length = 64 + drift / 16, and data bit j of word n
    // is sampled at (16 n + j) * 64 + start + the code applied, unwrapped. The edge sample is
    // 32 codes earlier. The code bus follows the loop's code through nikso_slew, and the
    // slice loads it on each CK2G rising edge. Bits 0 to 7 of word n take the load half a
    // word after the loop register of word n - delay, bits 8 to 15 the load a word after it,
    // so with no slewing the code is the loop's code from delay words before. The integral
    // gain steps from acquire_gain to middle_gain to track_gain. From word idle_from the line
    // is idle for idle_words words, and hold rises after the first 8 of them.

    logic        ck1g = 1'b0;
    logic        ck2g = 1'b1;
    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic        hold = 1'b0;
    logic [3:0]  integral_gain = '0;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic        transitions;
    logic [6:0]  bus_code;
    logic [31:0] bus_piw;
    logic [1:0]  bus_pis;

    // CK1G rises with every other CK2G rising edge
    always #500 ck1g = ~ck1g;
    always #250 ck2g = ~ck2g;

    nikso_cdr cdr (
        .ck1g(ck1g), .rst_n(rst_n), .data_word(data_word), .edge_word(edge_word),
        .track(track), .hold(hold), .integral_gain(integral_gain),
        .votes_late(votes_late), .votes_early(votes_early), .code(code), .frequency(frequency),
        .piw(piw), .pis(pis), .transitions(transitions)
    );

    nikso_slew slew (
        .ck2g(ck2g), .rst_n(rst_n), .target(code), .code(bus_code), .piw(bus_piw), .pis(bus_pis)
    );

    real    drift;
    real    start;
    real    length;
    real    position;
    real    unwrapped [2];
    real    error;
    int     words;
    int     delay;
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
    logic [6:0] first_half [$];
    logic [6:0] second_half [$];
    logic [6:0] applied [2];
    logic [6:0] applied_last [2];
    logic [126:0] pattern;
    logic [6:0] lfsr;

    // SLICE LOADS
    always @(posedge ck2g)
        if (rst_n && loads) $display("load %08x %0d", bus_piw, bus_pis);

    function automatic logic bit_at(real where);
        longint index;
        index = longint'($floor(where / length));
        return pattern[int'(((index % 127) + 127) % 127)];
    endfunction

    initial begin
        if (!$value$plusargs("drift=%f", drift)) drift = 0.307;
        if (!$value$plusargs("start=%f", start)) start = 20.0;
        if (!$value$plusargs("words=%d", words)) words = 3000;
        if (!$value$plusargs("delay=%d", delay)) delay = 3;
        if (!$value$plusargs("loads=%d", loads)) loads = 0;
        if (delay < 2) $fatal(1, "delay below two words");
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

        repeat (2) @(negedge ck1g);
        rst_n = 1'b1;
        unwrapped = '{0.0, 0.0};
        applied_last = '{7'd0, 7'd0};
        for (int n = 0; n < words; n++) begin
            @(negedge ck1g);
            first_half.push_back(bus_code);

            // first_half[k] is the load half a word after the loop register of word k - 1, and
            // second_half[k] the load with that register
            // codes of both halves, unwrapped across the 128-code period
            for (int h = 0; h < 2; h++) begin
                if (n < delay)
                    applied[h] = 7'd0;
                else
                    applied[h] = h == 0 ? first_half[n - delay + 1] : second_half[n - delay + 1];
                step = int'(applied[h]) - int'(applied_last[h]);
                if (step > 63)
                    step -= 128;
                if (step < -64)
                    step += 128;
                // Icarus adds a negative int to a real array element as unsigned
                unwrapped[h] = unwrapped[h] + real'(step);
                applied_last[h] = applied[h];
            end

            track = 1'b1;
            if (n < acquire_words)
                integral_gain = 4'(acquire_gain);
            else if (n < acquire_words + middle_words)
                integral_gain = 4'(middle_gain);
            else
                integral_gain = 4'(track_gain);
            idle = n >= idle_from && n < idle_from + idle_words;
            hold = n >= idle_from + 8 && n < idle_from + idle_words;
            for (int j = 0; j < 16; j++) begin
                position = (16.0 * n + j) * 64.0 + start + unwrapped[j / 8];
                data_word[j] = idle ? 1'b0 : bit_at(position);
                edge_word[j] = idle ? 1'b0 : bit_at(position - 32.0);
            end
            // edge sample of bit 0 against the nearest far-end boundary
            position = 16.0 * n * 64.0 + start + unwrapped[0] - 32.0;
            error = position - length * $floor(position / length + 0.5);

            @(posedge ck1g);
            #1;
            second_half.push_back(bus_code);
            $display("loop %0d %0d %0d %0.3f %0d %0d", n, code, frequency, error, votes_late, votes_early);
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
