// Offset calibration of the comparator and the four samplers on an idle line.

`default_nettype none

module nikso_cal #(
    // Words dropped after every trim change. A word taken on a CK1G edge holds bits sampled
    // about 0.6 to 1.6 ns before it and passes two registers before it is counted, and TRIMC
    // follows its value a cycle late, so five words leave the comparator at least 1.3 ns to
    // settle.
    parameter int SETTLE_WORDS = 5        // at least 1
) (
    input  wire         ck1g,
    input  wire         rst_n,
    input  wire         start,             // runs once while high, low returns to rest
    input  wire  [7:0]  words_per_density,
    input  wire  [3:0]  check_steps,
    input  wire         hyst_override,
    input  wire  [1:0]  hyst_code,
    input  wire  [15:0] data_word,
    input  wire  [15:0] edge_word,
    output logic [1:0]  hyst,
    output logic [7:0]  trimc,             // operating trim once done
    output logic [7:0]  trimc_cal,         // code-0 result, the calibration condition
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic        done,
    output logic        fail
);

    typedef enum logic [3:0] {
        REST,
        COMP_SIGN,
        COMP_BITS,
        COMP_CHECK,
        COMP_BELOW,
        COMP_ABOVE,
        SAMP_BITS,
        SAMP_BELOW,
        SAMP_ABOVE,
        CENTRE_START,
        CENTRE_OUT,
        CENTRE_BACK,
        FINISHED,
        FAILED
    } phase_t;

    localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);
    localparam logic signed [7:0] TOP = 8'sd127;
    localparam logic signed [7:0] BOTTOM = -8'sd127;

    // DE, DO, EE, EO
    localparam int DE = 0;
    localparam int DO = 1;
    localparam int EE = 2;
    localparam int EO = 3;

    phase_t phase;

    // MEASUREMENT STATE
    logic                   measuring;
    logic                   counted;
    logic                   measured;
    logic [SETTLE_BITS-1:0] settle;
    logic [7:0]             words_left;
    logic [3:0][10:0]       ones;

    // SEARCH STATE
    // Trims are kept as values that the density rises with: the comparator value is the
    // negated signed TRIMC code, a sampler word is its two's complement trim with T5 inverted.
    logic signed [7:0] comp_value;
    logic signed [7:0] comp_result;
    logic signed [7:0] first_flip;
    logic              comp_negative;
    logic [6:0]        comp_magnitude;
    logic [2:0]        bit_index;
    logic [3:0][5:0]   samp_word;
    logic [1:0]        attempts;
    logic              comp_below_ok;
    logic              comp_checked;
    logic [3:0]        samp_below_ok;
    logic              centre_state;

    // DENSITY DECISIONS
    function automatic logic [3:0] ones8(input logic [7:0] bits);
        logic [3:0] count;
        count = 4'd0;
        for (int i = 0; i < 8; i++) count = count + {3'd0, bits[i]};
        return count;
    endfunction

    logic [3:0][7:0] stream;
    logic [12:0] ones_sum;              // all four samplers, counted alongside
    logic [12:0] sum_threshold;
    logic [10:0] samp_threshold;
    logic        below;
    logic        sum_decision_now;
    logic [3:0]  samp_decision_now;
    logic        sum_decision;          // registered, with measured one cycle after the count
    logic [3:0]  samp_decision;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            stream[DE][i] = data_word[2*i];
            stream[DO][i] = data_word[2*i+1];
            stream[EO][i] = edge_word[2*i];
            stream[EE][i] = edge_word[2*i+1];
        end
    end


    // The words pass a register of their own, and their counts another, before they add
    // up. The settling time after a trim change counts on both.
    logic [3:0][7:0] stream_held;
    logic [3:0][3:0] word_pop;
    logic [5:0]      word_ones;

    always_ff @(posedge ck1g) begin
        stream_held <= stream;
        for (int s = 0; s < 4; s++) word_pop[s] <= ones8(stream_held[s]);
    end

    assign word_ones = {2'd0, word_pop[DE]} + {2'd0, word_pop[DO]} + {2'd0, word_pop[EE]}
                       + {2'd0, word_pop[EO]};

    // One comparison each, against 50%, 25% or 75% as the phase needs it. The sum counts
    // 32 decisions a word and each sampler 8.
    always_comb begin
        below = phase == COMP_BELOW || phase == SAMP_BELOW;
        if (below) begin
            sum_threshold  = {2'd0, words_per_density, 3'd0};
            samp_threshold = {2'd0, words_per_density, 1'd0};
        end else if (phase == COMP_ABOVE || phase == SAMP_ABOVE) begin
            sum_threshold  = {1'b0, words_per_density, 4'd0} + {2'd0, words_per_density, 3'd0};
            samp_threshold = {1'b0, words_per_density, 2'd0} + {2'd0, words_per_density, 1'd0};
        end else begin
            sum_threshold  = {1'b0, words_per_density, 4'd0};
            samp_threshold = {1'b0, words_per_density, 2'd0};
        end
        sum_decision_now = below ? ones_sum < sum_threshold : ones_sum > sum_threshold;
        for (int s = 0; s < 4; s++)
            samp_decision_now[s] = below ? ones[s] < samp_threshold : ones[s] > samp_threshold;
    end

    // TRIM ARITHMETIC
    // A positive TRIMC code raises the trip point and lowers the density, so the code
    // carries the value with its sign inverted.
    function automatic logic [7:0] comparator_code(input logic signed [7:0] value);
        logic [6:0] magnitude;
        magnitude = value[7] ? 7'(-value) : value[6:0];
        return {~value[7] & (|value), magnitude};
    endfunction

    function automatic logic signed [7:0] offset_by(input logic signed [7:0] value,
                                                    input logic [3:0] steps,
                                                    input logic down);
        logic signed [8:0] sum;
        sum = down ? {value[7], value} - {5'd0, steps} : {value[7], value} + {5'd0, steps};
        if (sum > 9'sd127) return TOP;
        if (sum < -9'sd127) return BOTTOM;
        return sum[7:0];
    endfunction

    function automatic logic signed [7:0] signed_magnitude(input logic negative,
                                                           input logic [6:0] magnitude);
        return negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
    endfunction

    function automatic logic [5:0] two_complement(input logic [5:0] value);
        return {~value[5], value[4:0]};
    endfunction

    // MAIN SEQUENCE
    // The next values are chosen in one combinational block, so the comparator code and
    // the sampler trims each have one encoder and one load path.
    phase_t            phase_next;
    logic              begin_density;
    logic              comp_load;
    logic signed [7:0] comp_next;
    logic              samp_load;
    logic [3:0][5:0]   samp_apply;
    logic [3:0][5:0]   samp_word_next;
    logic signed [7:0] comp_result_next;
    logic              comp_negative_next;
    logic [6:0]        comp_magnitude_next;
    logic [2:0]        bit_index_next;
    logic [1:0]        attempts_next;
    logic              comp_below_ok_next;
    logic              comp_checked_next;
    logic [3:0]        samp_below_ok_next;
    logic              centre_state_next;
    logic signed [7:0] first_flip_next;
    logic [1:0]        hyst_next;

    // candidates
    logic [6:0]        kept_magnitude;
    logic signed [7:0] kept_value;
    logic [6:0]        next_bit;
    logic [3:0][5:0]   kept_word;
    logic              samp_at_limit;
    logic              samp_checks_ok;
    logic signed [7:0] below_value;
    logic signed [7:0] above_value;
    logic              walk_down;
    logic              walk_blocked;
    logic signed [7:0] walk_value;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [8:0] flip_sum;          // bit 0 drops in the midpoint
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb begin
        kept_magnitude = (sum_decision == comp_negative)
                         ? comp_magnitude | (7'd1 << bit_index) : comp_magnitude;
        kept_value     = signed_magnitude(comp_negative, kept_magnitude);
        next_bit       = 7'd1 << (bit_index - 3'd1);
        samp_at_limit  = 1'b0;
        for (int s = 0; s < 4; s++) begin
            kept_word[s]  = samp_decision[s] ? samp_word[s] : samp_word[s] | (6'd1 << bit_index);
            samp_at_limit = samp_at_limit | (kept_word[s] == 6'd0) | (kept_word[s] == 6'd63);
        end
        samp_checks_ok = &(samp_below_ok & samp_decision);
        below_value    = offset_by(comp_result, check_steps, 1'b1);
        above_value    = offset_by(comp_result, check_steps, 1'b0);

        // a state above 50% walks the value down (TRIMC up) until it flips, then back
        if (phase == CENTRE_START) walk_down = sum_decision;
        else if (phase == CENTRE_OUT && sum_decision == centre_state) walk_down = centre_state;
        else walk_down = ~centre_state;
        walk_blocked = walk_down ? comp_value == BOTTOM : comp_value == TOP;
        walk_value   = walk_down ? comp_value - 8'sd1 : comp_value + 8'sd1;
        flip_sum     = {first_flip[7], first_flip} + {comp_value[7], comp_value};
    end

    always_comb begin
        phase_next          = phase;
        begin_density       = 1'b0;
        comp_load           = 1'b0;
        comp_next           = comp_result;
        samp_load           = 1'b0;
        samp_apply          = samp_word;
        samp_word_next      = samp_word;
        comp_result_next    = comp_result;
        comp_negative_next  = comp_negative;
        comp_magnitude_next = comp_magnitude;
        bit_index_next      = bit_index;
        attempts_next       = attempts;
        comp_below_ok_next  = comp_below_ok;
        comp_checked_next   = comp_checked;
        samp_below_ok_next  = samp_below_ok;
        centre_state_next   = centre_state;
        first_flip_next     = first_flip;
        hyst_next           = hyst;

        if (!start) begin
            phase_next = REST;
            hyst_next  = hyst_override ? hyst_code : 2'd2;
        end else begin
            case (phase)
                // STEP 1, COMPARATOR SEARCH AT CODE 0
                REST: begin
                    hyst_next         = 2'd0;
                    attempts_next     = 2'd0;
                    comp_checked_next = 1'b0;
                    comp_load      = 1'b1;
                    comp_next      = 8'sd0;
                    samp_load      = 1'b1;
                    for (int s = 0; s < 4; s++) begin
                        samp_apply[s]     = 6'd32;
                        samp_word_next[s] = 6'd0;
                    end
                    begin_density  = 1'b1;
                    phase_next     = COMP_SIGN;
                end

                COMP_SIGN: if (measured) begin
                    comp_negative_next  = sum_decision;
                    comp_magnitude_next = 7'd0;
                    bit_index_next      = 3'd6;
                    comp_load           = 1'b1;
                    comp_next           = sum_decision ? -8'sd64 : 8'sd64;
                    begin_density       = 1'b1;
                    phase_next          = COMP_BITS;
                end

                COMP_BITS: if (measured) begin
                    comp_magnitude_next = kept_magnitude;
                    if (bit_index != 3'd0) begin
                        bit_index_next = bit_index - 3'd1;
                        comp_load      = 1'b1;
                        comp_next      = signed_magnitude(comp_negative, kept_magnitude | next_bit);
                        begin_density  = 1'b1;
                    end else begin
                        comp_result_next = kept_value;
                        if (kept_magnitude == 7'd127) begin
                            phase_next = FAILED;
                        end else begin
                            comp_load      = 1'b1;
                            comp_next      = kept_value;
                            bit_index_next = 3'd5;
                            samp_load      = 1'b1;
                            for (int s = 0; s < 4; s++) samp_apply[s] = 6'd32;
                            begin_density  = 1'b1;
                            phase_next     = SAMP_BITS;
                        end
                    end
                end

                // STEP 1, SAMPLER SEARCHES SIDE BY SIDE
                SAMP_BITS: if (measured) begin
                    samp_word_next = kept_word;
                    samp_load      = 1'b1;
                    if (bit_index != 3'd0) begin
                        bit_index_next = bit_index - 3'd1;
                        for (int s = 0; s < 4; s++) samp_apply[s] = kept_word[s] | next_bit[5:0];
                        begin_density  = 1'b1;
                    end else begin
                        samp_apply = kept_word;
                        if (samp_at_limit) begin
                            phase_next = FAILED;
                        end else if (!comp_checked) begin
                            phase_next = COMP_CHECK;
                        end else begin
                            comp_load     = 1'b1;
                            comp_next     = below_value;
                            begin_density = 1'b1;
                            phase_next    = SAMP_BELOW;
                        end
                    end
                end

                // STEP 3, CHECK OF THE COMPARATOR RESULT
                // It runs with the sampler trims at their results, since untrimmed samplers
                // can spread wider than the check's m steps. One cycle here takes the check
                // values from the stored result.
                COMP_CHECK: begin
                    comp_load     = 1'b1;
                    comp_next     = below_value;
                    begin_density = 1'b1;
                    phase_next    = COMP_BELOW;
                end

                COMP_BELOW: if (measured) begin
                    comp_below_ok_next = sum_decision;
                    comp_load          = 1'b1;
                    comp_next          = above_value;
                    begin_density      = 1'b1;
                    phase_next         = COMP_ABOVE;
                end

                COMP_ABOVE: if (measured) begin
                    comp_load = 1'b1;
                    if (comp_below_ok && sum_decision) begin
                        attempts_next     = 2'd0;
                        comp_checked_next = 1'b1;
                        comp_next         = below_value;
                        begin_density     = 1'b1;
                        phase_next        = SAMP_BELOW;
                    end else if (attempts == 2'd2) begin
                        phase_next = FAILED;
                    end else begin
                        // the comparator search runs again on untrimmed samplers
                        attempts_next = attempts + 2'd1;
                        comp_next     = 8'sd0;
                        samp_load     = 1'b1;
                        for (int s = 0; s < 4; s++) begin
                            samp_apply[s]     = 6'd32;
                            samp_word_next[s] = 6'd0;
                        end
                        begin_density = 1'b1;
                        phase_next    = COMP_SIGN;
                    end
                end

                // STEP 3, SAMPLER CHECKS ON THE COMPARATOR TRIM
                SAMP_BELOW: if (measured) begin
                    samp_below_ok_next = samp_decision;
                    comp_load          = 1'b1;
                    comp_next          = above_value;
                    begin_density      = 1'b1;
                    phase_next         = SAMP_ABOVE;
                end

                SAMP_ABOVE: if (measured) begin
                    comp_load = 1'b1;
                    if (samp_checks_ok) begin
                        attempts_next = 2'd0;
                        hyst_next     = 2'd2;
                        begin_density = 1'b1;
                        phase_next    = CENTRE_START;
                    end else if (attempts == 2'd2) begin
                        phase_next = FAILED;
                    end else begin
                        attempts_next  = attempts + 2'd1;
                        bit_index_next = 3'd5;
                        samp_load      = 1'b1;
                        for (int s = 0; s < 4; s++) begin
                            samp_apply[s]     = 6'd32;
                            samp_word_next[s] = 6'd0;
                        end
                        begin_density  = 1'b1;
                        phase_next     = SAMP_BITS;
                    end
                end

                // STEP 2, CENTRING WALK AT CODE 2
                CENTRE_START: if (measured) begin
                    centre_state_next = sum_decision;
                    if (walk_blocked) begin
                        phase_next = FAILED;
                    end else begin
                        comp_load     = 1'b1;
                        comp_next     = walk_value;
                        begin_density = 1'b1;
                        phase_next    = CENTRE_OUT;
                    end
                end

                CENTRE_OUT, CENTRE_BACK: if (measured) begin
                    if (phase == CENTRE_BACK && sum_decision == centre_state) begin
                        comp_load  = 1'b1;
                        comp_next  = flip_sum[8:1];     // arithmetic, so rounded down
                        phase_next = FINISHED;
                    end else if (walk_blocked) begin
                        phase_next = FAILED;
                    end else begin
                        if (phase == CENTRE_OUT && sum_decision != centre_state) begin
                            first_flip_next = comp_value;
                            phase_next      = CENTRE_BACK;
                        end
                        comp_load     = 1'b1;
                        comp_next     = walk_value;
                        begin_density = 1'b1;
                    end
                end

                FINISHED, FAILED: hyst_next = hyst_override ? hyst_code : 2'd2;

                default: phase_next = FAILED;
            endcase
        end
    end

    // REGISTERS
    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= REST;
            measuring      <= 1'b0;
            counted        <= 1'b0;
            measured       <= 1'b0;
            for (int s = 0; s < 4; s++) samp_word[s] <= 6'd0;
            comp_value     <= 8'sd0;
            comp_result    <= 8'sd0;
            first_flip     <= 8'sd0;
            comp_negative  <= 1'b0;
            comp_magnitude <= 7'd0;
            bit_index      <= 3'd0;
            attempts       <= 2'd0;
            comp_below_ok  <= 1'b0;
            comp_checked   <= 1'b0;
            samp_below_ok  <= 4'd0;
            centre_state   <= 1'b0;
            hyst           <= 2'd2;
            trimc          <= 8'd0;
            trimc_cal      <= 8'd0;
            trim_de        <= 6'd0;
            trim_do        <= 6'd0;
            trim_ee        <= 6'd0;
            trim_eo        <= 6'd0;
            done           <= 1'b0;
            fail           <= 1'b0;
        end else begin
            phase          <= phase_next;
            samp_word      <= samp_word_next;
            comp_result    <= comp_result_next;
            first_flip     <= first_flip_next;
            comp_negative  <= comp_negative_next;
            comp_magnitude <= comp_magnitude_next;
            bit_index      <= bit_index_next;
            attempts       <= attempts_next;
            comp_below_ok  <= comp_below_ok_next;
            comp_checked   <= comp_checked_next;
            samp_below_ok  <= samp_below_ok_next;
            centre_state   <= centre_state_next;
            hyst           <= hyst_next;
            done           <= start && phase == FINISHED;
            fail           <= start && phase == FAILED;

            if (comp_load) comp_value <= comp_next;

            // The codes follow their values one cycle later, which keeps the sign and
            // magnitude conversion out of the search's path.
            trimc     <= comparator_code(comp_value);
            trimc_cal <= comparator_code(comp_result);

            if (samp_load) begin
                trim_de <= two_complement(samp_apply[DE]);
                trim_do <= two_complement(samp_apply[DO]);
                trim_ee <= two_complement(samp_apply[EE]);
                trim_eo <= two_complement(samp_apply[EO]);
            end

            // DENSITY OVER WORDS
            counted  <= 1'b0;
            measured <= counted;
            if (measuring && settle == '0 && words_left == 8'd0) begin
                measuring <= 1'b0;
                counted   <= 1'b1;
            end
            if (!start)
                measuring <= 1'b0;
            else if (begin_density)
                measuring <= 1'b1;
        end
    end

    // DENSITY COUNTS
    // The counts clear while the trims settle, so a new density only sets the settle
    // counter and the search logic stays off the count flops. The search begins a density
    // only while none is being taken. None of these needs a reset, because every density
    // starts with the settle count, which clears the rest.
    always_ff @(posedge ck1g) begin
        sum_decision  <= sum_decision_now;
        samp_decision <= samp_decision_now;

        if (measuring) begin
            if (settle != '0) begin
                settle     <= settle - 1'b1;
                words_left <= words_per_density;
                for (int s = 0; s < 4; s++) ones[s] <= 11'd0;
                ones_sum   <= 13'd0;
            end else if (words_left != 8'd0) begin
                words_left <= words_left - 8'd1;
                for (int s = 0; s < 4; s++) ones[s] <= ones[s] + {7'd0, word_pop[s]};
                ones_sum   <= ones_sum + {7'd0, word_ones};
            end
        end

        if (start && begin_density) settle <= SETTLE_BITS'(SETTLE_WORDS);
    end

endmodule

`default_nettype wire
