// Bang-bang clock and data recovery loop that turns each word's edge votes into the interpolator code.
`default_nettype none

module nikso_cdr (
    input  wire                ck1g,
    input  wire                rst_n,
    input  wire         [15:0] data_word,
    input  wire         [15:0] edge_word,
    input  wire                track,
    input  wire                hold,
    input  wire         [3:0]  integral_gain,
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
    // what the integrator adds over a three-word delay, so every gain up to 15 is stable.
    //
    // The limit cycle leaves the integrator up to 3.4 ppm off at any one word, and a held
    // frequency off by more than 2 ppm drifts by more than 0.3 UI over a 10 us idle. So the
    // integrator is averaged over about 16 words of data, and hold loads the average.
    localparam int FRACTION = 10;
    localparam int AVERAGE_FRACTION = 8;
    localparam int AVERAGE_SHIFT = 4;
    localparam logic signed [12:0] FREQUENCY_LIMIT = 13'sd1049;

    logic        previous_bit;
    logic        previous_valid;
    logic [15:0] preceding;
    logic [15:0] moved;
    logic [15:0] late;
    logic [15:0] early;
    logic        step_up;
    logic        step_down;

    logic [FRACTION+6:0] phase;
    logic [FRACTION+6:0] phase_next;
    logic signed [12:0]  frequency_sum;
    logic signed [11:0]  frequency_next;
    logic signed [19:0]  average;
    logic signed [19:0]  average_error;
    logic signed [19:0]  average_next;
    logic signed [11:0]  frequency_held;
    logic [6:0]          code_next;

    // PHASE DETECTOR
    // Bit 0 pairs with the last bit of the previous word, which is unknown right after reset.
    always_comb begin
        preceding   = {data_word[14:0], previous_bit};
        moved       = (preceding ^ data_word) & {15'h7fff, previous_valid};
        late        = moved & ~(edge_word ^ data_word);
        early       = moved & ~(edge_word ^ preceding);
        votes_late  = 5'($countones(late));
        votes_early = 5'($countones(early));
        transitions = |moved;
        step_up     = votes_early > votes_late;
        step_down   = votes_late > votes_early;
    end

    // INTEGRATOR
    always_comb begin
        frequency_sum = {frequency[11], frequency};
        if (step_up)
            frequency_sum = frequency_sum + $signed({9'b0, integral_gain});
        else if (step_down)
            frequency_sum = frequency_sum - $signed({9'b0, integral_gain});

        if (frequency_sum > FREQUENCY_LIMIT)
            frequency_next = FREQUENCY_LIMIT[11:0];
        else if (frequency_sum < -FREQUENCY_LIMIT)
            frequency_next = -FREQUENCY_LIMIT[11:0];
        else
            frequency_next = frequency_sum[11:0];
    end

    // INTEGRATOR AVERAGE
    // First-order average in 1/256 units, frozen on words without transitions and during hold.
    always_comb begin
        average_error  = (20'(frequency) <<< AVERAGE_FRACTION) - average;
        average_next   = average + (average_error >>> AVERAGE_SHIFT);
        frequency_held = 12'((average + 20'sd128) >>> AVERAGE_FRACTION);
    end

    // PHASE ACCUMULATOR AND PROPORTIONAL PATH
    // The accumulator wraps over the 128 codes of one clock period.
    always_comb begin
        phase_next = phase + {{(FRACTION - 5){frequency[11]}}, frequency};
        if (!hold) begin
            if (step_up)
                phase_next = phase_next + (1 << FRACTION);
            else if (step_down)
                phase_next = phase_next - (1 << FRACTION);
        end
        code_next = track ? phase_next[FRACTION+6:FRACTION] : phase[FRACTION+6:FRACTION];
    end

    assign code = phase[FRACTION+6:FRACTION];

    // CODE ENCODER
    // Reflected thermometer weight and Gray quadrant bits: each step moves one unit cell,
    // and a quadrant bit flips only while the pair that it steers carries no unit.
    function automatic logic [33:0] encode(input logic [6:0] value);
        logic [5:0] weight;
        weight = value[5] ? 6'd32 - {1'b0, value[4:0]} : {1'b0, value[4:0]};
        for (int i = 0; i < 32; i++)
            encode[i] = 6'(i) < weight;
        encode[32] = value[6] ^ value[5];
        encode[33] = value[6];
    endfunction

    // LOOP REGISTERS
    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            previous_bit   <= 1'b0;
            previous_valid <= 1'b0;
            phase          <= '0;
            frequency      <= '0;
            average        <= '0;
            piw            <= '0;
            pis            <= '0;
        end else begin
            previous_bit   <= data_word[15];
            previous_valid <= 1'b1;
            if (track) begin
                phase <= phase_next;
                if (hold)
                    frequency <= frequency_held;
                else
                    frequency <= frequency_next;
                if (!hold && transitions)
                    average <= average_next;
            end
            {pis, piw} <= encode(code_next);
        end
    end

endmodule

`default_nettype wire
