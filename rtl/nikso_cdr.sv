// Bang-bang clock and data recovery loop on the CK2G falling edge that turns each word's edge votes into the interpolator code bus.
`default_nettype none

module nikso_cdr (
    input  wire                ck2g,
    input  wire                rst_n,          // released on a CK2G falling edge
    input  wire                word_enable,
    input  wire         [7:0]  half_data,      // first half of the next loop word
    input  wire         [7:0]  half_edge,
    input  wire         [15:7] loop_data,      // the loop word's second half and the bit before it
    input  wire         [15:8] loop_edge,
    input  wire                track,          // registered on the loop's edge
    input  wire                hold,           // from its CK2G synchroniser
    input  wire         [3:0]  integral_gain,  // registered on the loop's edge
    output logic        [4:0]  votes_late,
    output logic        [4:0]  votes_early,
    output logic        [6:0]  code,
    output logic signed [11:0] frequency,
    output logic        [31:0] piw,
    output logic        [1:0]  pis,
    output logic               transitions
);

    // Phase in codes with 10 fractional bits, frequency in 1/1024 code a word. At 16 UI a
    // word and 64 codes a UI, 1000 ppm is 1048.6 units, so the integrator stops at 1049.
    //
    // integral_gain is the integrator step in 1/1024 code a word, and near lock the
    // integrator settles with a time constant of 1024 / integral_gain words. We acquire with
    // 8 for 512 words, then use 2 for 512 words and 1 from then on, which brings 300 ppm
    // within 10% by word 500 and within 7 steps by word 2048. One code of Kp is large against
    // what the integrator adds over the loop delay, so every gain up to 15 is stable.
    //
    // The limit cycle leaves the integrator up to 3.4 ppm off at any one word, and a held
    // frequency off by more than 2 ppm drifts by more than 0.3 UI over a 10 us idle. So the
    // integrator is averaged over about 64 words of data, and hold loads the average. Over
    // 16 words the model held 2.4 ppm off at ff_cold, where the loop dithers more.
    //
    // LOOP TIMING
    // Every loop register moves on the CK2G falling edge that word_enable marks, once a word,
    // and gets two CK2G cycles (a multicycle path in the constraints) from one to the next.
    // nikso_des2 takes the loop word on such an edge, with its second half straight from the
    // slice; the votes of the first half are counted in the cycle before, from the half-word
    // register. The loop then has two CK2G cycles for the second half's votes, the step, the
    // integrator and the accumulator, and the bus codes of both CK2G cycles of the next word,
    // one and two steps towards the new phase. The bus register moves on every falling edge
    // and only selects: the first code half a word after the loop registers, the second a
    // word after them. The votes and the transition flag of each word leave from loop
    // registers, on the same edge as the code that the word moved, a quarter of a CK1G period
    // before the CK1G edge that takes them.
    //
    // The loop delay, from a word's last bit at the pad to the first bus step that it causes
    // at the slice's code register, is 2.2 words. That bit leaves the slice about 0.22 ns
    // after it reaches the pad (the lane's latency at tt, 1.66 ns for the first bit less 15 UI
    // and a CK2G cycle), the loop word takes it a quarter of a CK2G period later, the loop
    // registers two CK2G periods after that, the bus half a period later, and the slice's code
    // register on the next CK2G rising edge: 0.22 + 0.25 + 1.0 + 0.5 + 0.25 = 2.22 ns at 1 ns
    // a word. The bus's second step for the same word reaches the slice 0.5 ns later.
    localparam int FRACTION = 10;
    localparam int AVERAGE_FRACTION = 8;
    localparam int AVERAGE_SHIFT = 6;
    localparam logic signed [12:0] FREQUENCY_LIMIT = 13'sd1049;

    logic        previous_valid;
    logic [7:0]  half_moved;
    logic [7:0]  half_late;
    logic [7:0]  half_early;
    logic [3:0]  first_late;
    logic [3:0]  first_early;
    logic        first_moved;
    logic [3:0][2:0] first_pairs;
    logic [4:0]  first_threshold;
    logic [7:0]  second_moved;
    logic [7:0]  second_late;
    logic [7:0]  second_early;
    logic [4:0]  second_score;
    logic        moved_any;
    logic        moving;
    logic        step_up;
    logic        step_down;

    logic [FRACTION+6:0] phase;
    logic [6:0][6:0]     code_after;         // the phase's code moved by -3 to +3
    logic signed [11:0]  frequency_up;
    logic signed [11:0]  frequency_down;
    logic signed [11:0]  frequency_next;
    logic signed [19:0]  average;
    logic signed [19:0]  average_next;
    logic signed [11:0]  frequency_held;

    logic [6:0]          bus_code;
    logic [33:0]         bus_first;
    logic [33:0]         bus_second;
    logic [33:0]         bus_up_one;
    logic [33:0]         bus_up_two;
    logic [33:0]         bus_down_one;
    logic [33:0]         bus_down_two;
    logic [6:0]          lead;               // the phase's code less bus_code
    logic [FRACTION:0]   fraction_sum;
    logic [6:0][2:0]     lead_steps;         // for the phase's code moving by -3 to +3
    logic [6:0][6:0]     lead_after;
    logic [88:0]         bus_rest;           // phase code, lead, bus_code, bus_first, bus_second
    logic [88:0]         bus_up;
    logic [88:0]         bus_down;
    logic [88:0]         bus_next;

    // PHASE DETECTOR
    // A transition votes late when the edge sample between its two bits equals the new bit,
    // and early when it equals the bit before.
    function automatic logic [7:0] late_votes(input logic [7:0] moved, input logic [7:0] later,
                                              input logic [7:0] edges);
        return moved & ~(edges ^ later);
    endfunction

    function automatic logic [3:0] count8(input logic [7:0] bits);
        return 4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3]) + 4'(bits[4]) + 4'(bits[5])
               + 4'(bits[6]) + 4'(bits[7]);
    endfunction

    // Eight scores of 0 to 2, one a bit, summed as a balanced tree of adders: a single sum
    // of sixteen terms becomes an adder chain of more than 600 ps at the slow corner.
    function automatic logic [3:0][2:0] pair_scores(input logic [7:0] high, input logic [7:0] low);
        logic [3:0][2:0] pairs;
        for (int i = 0; i < 4; i++)
            pairs[i] = 3'({high[2 * i], low[2 * i]}) + 3'({high[2 * i + 1], low[2 * i + 1]});
        return pairs;
    endfunction

    function automatic logic [4:0] pairs_sum(input logic [3:0][2:0] pairs);
        return 5'(4'(pairs[0]) + 4'(pairs[1])) + 5'(4'(pairs[2]) + 4'(pairs[3]));
    endfunction

    // FIRST HALF, A CYCLE AHEAD
    // Bit 0 pairs with the last bit of the loop word still registered, which is unknown
    // right after reset. The word steps up when its early votes outnumber its late ones,
    // e1 + e2 > l1 + l2, which is e2 + (8 - l2) > (8 - e1) + l1. The right side is the
    // first half's threshold, a sum of 1 + l - e over its bits, so the second half needs
    // only its own sum of 1 + e - l and a compare. Votes are exclusive, so each bit's score
    // is two bits wide. The first half's scores are registered in pairs, which leaves its
    // sum a shallower tree than the second half's.
    always_comb begin
        logic [7:0] preceding;
        preceding  = {half_data[6:0], loop_data[15]};
        half_moved = (preceding ^ half_data) & {7'h7f, previous_valid};
        half_late  = late_votes(half_moved, half_data, half_edge);
        half_early = half_moved & ~half_late;
    end

    // SECOND HALF AND STEP
    always_comb begin
        second_moved = loop_data[15:8] ^ loop_data[14:7];
        second_late  = late_votes(second_moved, loop_data[15:8], loop_edge[15:8]);
        second_early = second_moved & ~second_late;
        second_score = pairs_sum(pair_scores(second_early, ~(second_early | second_late)));
        first_threshold = pairs_sum(first_pairs);
        moved_any    = first_moved || second_moved != 8'd0;
        step_up      = second_score > first_threshold;
        step_down    = second_score < first_threshold;
    end

    // STEP CANDIDATES
    // The integrator, accumulator and bus values for a step up, a step down and no step
    // come from registers alone, so the votes of the word only pick one of them at the end.
    function automatic logic signed [11:0] limited(input logic signed [12:0] sum);
        if (sum > FREQUENCY_LIMIT) return FREQUENCY_LIMIT[11:0];
        if (sum < -FREQUENCY_LIMIT) return -FREQUENCY_LIMIT[11:0];
        return sum[11:0];
    endfunction

    always_comb begin
        moving         = track && !hold;
        frequency_up   = limited({frequency[11], frequency} + $signed({9'b0, integral_gain}));
        frequency_down = limited({frequency[11], frequency} - $signed({9'b0, integral_gain}));
    end

    // INTEGRATOR
    always_comb begin
        if (step_up)
            frequency_next = frequency_up;
        else if (step_down)
            frequency_next = frequency_down;
        else
            frequency_next = frequency;
    end

    // INTEGRATOR AVERAGE
    // First-order average in 1/256 units, frozen on words without transitions and during hold:
    // A + (256 F - A) / 64, rounded down, which is (63 A + 256 F) / 64. The three terms go
    // through one carry-save stage, and the carry-propagate sum is split at bit 13 with its
    // upper part formed for both carries, so that no 20-bit ripple chain follows another.
    always_comb begin
        logic [26:0] scaled;
        logic [26:0] negated;
        logic [26:0] target;
        logic [26:0] sums;
        logic [26:0] carries;
        logic [13:0] low;
        logic [13:0] high;
        logic [13:0] high_carried;
        scaled  = 27'({{7{average[19]}}, average}) << AVERAGE_SHIFT;
        negated = ~27'({{7{average[19]}}, average});
        target  = 27'({{7{frequency[11]}}, frequency, 8'b0});
        sums    = scaled ^ negated ^ target;
        carries = {(scaled[25:0] & negated[25:0]) | (scaled[25:0] & target[25:0])
                   | (negated[25:0] & target[25:0]), 1'b1};
        low          = {1'b0, sums[12:0]} + {1'b0, carries[12:0]};
        high         = sums[26:13] + carries[26:13];
        high_carried = sums[26:13] + carries[26:13] + 14'd1;
        average_next = 20'({low[13] ? high_carried : high, low[12:0]} >> AVERAGE_SHIFT);
        frequency_held = 12'((average + 20'sd128) >>> AVERAGE_FRACTION);
    end

    // PHASE ACCUMULATOR AND PROPORTIONAL PATH
    // The accumulator wraps over the 128 codes of one clock period. Its fraction turns by the
    // frequency's fraction, and its code by the frequency's code bits, the fraction's carry
    // and the step, which the bus candidates below pick with it.
    assign code = phase[FRACTION+6:FRACTION];

    // BUS STEPS
    // The slice's code register takes the bus on each CK2G rising edge, and a load that sees
    // two codes of change moves two unit cells at once, or flips a quadrant bit while its pair
    // carries current. So the bus moves one code a CK2G cycle, the shorter way round the 128
    // codes towards the loop's phase, two codes a word at most. Half way round, 64 codes,
    // goes down. bus_code is the code that the bus reaches with this word's second step.
    //
    // lead, the distance from bus_code to the phase's code, is a register of its own. In a
    // word the phase's code moves by the frequency's code bits, the carry out of the
    // fraction and the step, -3 to +3 codes in all, so the steps and the next lead for every
    // such move come from lead alone, and the carry and the votes only pick one.
    function automatic logic signed [2:0] steps_to(input logic [6:0] distance);
        if (distance == 7'd0) return 3'sd0;
        if (distance == 7'd1) return 3'sd1;
        if (distance == 7'd127) return -3'sd1;
        return distance[6] ? -3'sd2 : 3'sd2;
    endfunction

    always_comb begin
        for (int move = -3; move <= 3; move++) begin
            logic [6:0] distance;
            logic signed [2:0] steps;
            distance = lead + 7'(move);
            steps = steps_to(distance);
            lead_steps[move + 3] = steps;
            lead_after[move + 3] = distance - {{4{steps[2]}}, steps};
            code_after[move + 3] = phase[FRACTION+6:FRACTION] + 7'(move);
        end
        fraction_sum = {1'b0, phase[FRACTION-1:0]} + {1'b0, frequency[FRACTION-1:0]};
    end

    // NEIGHBOUR ENCODINGS
    // The encodings come from bus_code alone, and the bus already holds that of bus_code.
    nikso_encoder encode_up_one (
        .code(bus_code + 7'd1), .piw(bus_up_one[31:0]), .pis(bus_up_one[33:32])
    );
    nikso_encoder encode_up_two (
        .code(bus_code + 7'd2), .piw(bus_up_two[31:0]), .pis(bus_up_two[33:32])
    );
    nikso_encoder encode_down_one (
        .code(bus_code - 7'd1), .piw(bus_down_one[31:0]), .pis(bus_down_one[33:32])
    );
    nikso_encoder encode_down_two (
        .code(bus_code - 7'd2), .piw(bus_down_two[31:0]), .pis(bus_down_two[33:32])
    );

    // The phase's code, lead, bus_code, bus_first and bus_second after the phase's code
    // moves by move - 3
    function automatic logic [88:0] bus_after(input logic [2:0] move, input logic [6:0][6:0] codes,
                                              input logic [6:0][2:0] steps,
                                              input logic [6:0][6:0] after, input logic [6:0] from,
                                              input logic [33:0] up_one, input logic [33:0] up_two,
                                              input logic [33:0] down_one, input logic [33:0] down_two,
                                              input logic [33:0] still);
        case ($signed(steps[move]))
            3'sd2:   return {codes[move], after[move], from + 7'd2, up_one, up_two};
            3'sd1:   return {codes[move], after[move], from + 7'd1, up_one, up_one};
            -3'sd1:  return {codes[move], after[move], from - 7'd1, down_one, down_one};
            -3'sd2:  return {codes[move], after[move], from - 7'd2, down_one, down_two};
            default: return {codes[move], after[move], from, still, still};
        endcase
    endfunction

    // The carry out of the fraction comes late, so the candidates are formed for both of its
    // values and it picks one of each pair.
    always_comb begin
        logic [2:0]  turn;
        logic [88:0] by_move [5];      // code moves by the frequency's code bits + k - 1, or stays
        turn = 3'd3 + {frequency[11], frequency[11:10]};
        for (int k = 0; k < 4; k++)
            by_move[k] = bus_after(turn + 3'(k) - 3'd1, code_after, lead_steps, lead_after, bus_code,
                                   bus_up_one, bus_up_two, bus_down_one, bus_down_two, bus_second);
        by_move[4] = bus_after(3'd3, code_after, lead_steps, lead_after, bus_code, bus_up_one,
                               bus_up_two, bus_down_one, bus_down_two, bus_second);
        bus_up   = fraction_sum[FRACTION] ? by_move[3] : by_move[2];
        bus_down = fraction_sum[FRACTION] ? by_move[1] : by_move[0];
        if (!track)
            bus_rest = by_move[4];
        else
            bus_rest = fraction_sum[FRACTION] ? by_move[2] : by_move[1];
    end

    // The three candidates are picked by one-hot selects, one gate deep.
    always_comb begin
        logic take_up;
        logic take_down;
        logic take_rest;
        take_up   = moving && step_up;
        take_down = moving && step_down;
        take_rest = !take_up && !take_down;
        bus_next  = ({89{take_up}} & bus_up) | ({89{take_down}} & bus_down) | ({89{take_rest}} & bus_rest);
    end

    // LOOP REGISTERS
    // The votes and the transition flag of a word leave the loop from registers, a word
    // after the loop word that held it.
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            previous_valid <= 1'b0;
            phase          <= '0;
            frequency      <= '0;
            average        <= '0;
            lead           <= '0;
            bus_code       <= '0;
            bus_first      <= '0;
            bus_second     <= '0;
            votes_late     <= '0;
            votes_early    <= '0;
            transitions    <= 1'b0;
        end else if (word_enable) begin
            previous_valid <= 1'b1;
            if (track) begin
                phase[FRACTION-1:0] <= fraction_sum[FRACTION-1:0];
                if (hold)
                    frequency <= frequency_held;
                else
                    frequency <= frequency_next;
                if (!hold && moved_any)
                    average <= average_next;
            end
            {phase[FRACTION+6:FRACTION], lead, bus_code, bus_first, bus_second} <= bus_next;
            votes_late  <= 5'(first_late) + 5'(count8(second_late));
            votes_early <= 5'(first_early) + 5'(count8(second_early));
            transitions <= moved_any;
        end
    end

    // FIRST-HALF COUNTS
    // Counts of a half word that the loop uses only while tracking need no reset.
    always_ff @(negedge ck2g) begin
        if (word_enable) begin
            first_late      <= count8(half_late);
            first_early     <= count8(half_early);
            first_moved     <= half_moved != 8'd0;
            first_pairs     <= pair_scores(half_late, ~(half_early | half_late));
        end
    end

    // BUS REGISTER
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n)
            {pis, piw} <= '0;
        else if (word_enable)
            {pis, piw} <= bus_second;
        else
            {pis, piw} <= bus_first;
    end

endmodule

`default_nettype wire
