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
    // integrator is averaged over about 64 words of data, and hold loads the average. Over
    // 16 words the model held 2.4 ppm off at ff_cold, where the loop dithers more.
    //
    // A word's last bit is sampled about 0.6 ns before the CK1G edge that registers the
    // word. The next CK1G edge registers the code, and the logic top moves the code bus a
    // quarter of a CK1G period later, so the slice's code register takes it 2.1 ns after the
    // word's last bit and 3.1 ns after its first. The bus moves one code a CK2G cycle, so a
    // second code in the same word reaches the slice half a CK1G period later.
    localparam int FRACTION = 10;
    localparam int AVERAGE_FRACTION = 8;
    localparam int AVERAGE_SHIFT = 6;
    localparam logic signed [12:0] FREQUENCY_LIMIT = 13'sd1049;

    logic        previous_bit;
    logic        previous_valid;
    logic [15:0] preceding;
    logic [15:0] moved;
    logic [15:0] late;
    logic [15:0] early;
    logic [4:0]  moved_count;
    logic [4:0]  late_count;
    logic        step_up;
    logic        step_down;

    logic [FRACTION+6:0] phase;
    logic [FRACTION+6:0] phase_next;
    logic [FRACTION+6:0] phase_turn;
    logic [FRACTION+6:0] phase_up;
    logic [FRACTION+6:0] phase_down;
    logic signed [11:0]  frequency_up;
    logic signed [11:0]  frequency_down;
    logic signed [11:0]  frequency_next;
    logic signed [19:0]  average;
    logic signed [19:0]  average_error;
    logic signed [19:0]  average_next;
    logic signed [11:0]  frequency_held;
    logic [33:0]         bus_turn;
    logic [33:0]         bus_up;
    logic [33:0]         bus_down;
    logic [33:0]         bus_code;
    logic [33:0]         bus_rest;
    logic [33:0]         bus_next;

    // VOTE COUNTS
    // The step compares the transitions with twice the late votes, each count written as
    // one sum of sixteen bits so that synthesis builds a carry-save tree for it.
    function automatic logic [4:0] count16(input logic [15:0] bits);
        return 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3]) + 5'(bits[4]) + 5'(bits[5])
               + 5'(bits[6]) + 5'(bits[7]) + 5'(bits[8]) + 5'(bits[9]) + 5'(bits[10])
               + 5'(bits[11]) + 5'(bits[12]) + 5'(bits[13]) + 5'(bits[14]) + 5'(bits[15]);
    endfunction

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
        moved_count = count16(moved);
        late_count  = count16(late);
        step_up     = moved_count > {late_count[3:0], 1'b0} && !late_count[4];
        step_down   = moved_count < {late_count[3:0], 1'b0} || late_count[4];
    end

    // STEP CANDIDATES
    // The integrator and accumulator values for a step up, a step down and no step come
    // from registers alone, so the votes of the word only pick one of them at the end of
    // the cycle.
    function automatic logic signed [11:0] limited(input logic signed [12:0] sum);
        if (sum > FREQUENCY_LIMIT) return FREQUENCY_LIMIT[11:0];
        if (sum < -FREQUENCY_LIMIT) return -FREQUENCY_LIMIT[11:0];
        return sum[11:0];
    endfunction

    always_comb begin
        frequency_up   = limited({frequency[11], frequency} + $signed({9'b0, integral_gain}));
        frequency_down = limited({frequency[11], frequency} - $signed({9'b0, integral_gain}));
        phase_turn     = phase + {{(FRACTION - 5){frequency[11]}}, frequency};
        phase_up       = phase_turn + (1 << FRACTION);
        phase_down     = phase_turn - (1 << FRACTION);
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
    // First-order average in 1/256 units, frozen on words without transitions and during hold.
    always_comb begin
        average_error  = (20'(frequency) <<< AVERAGE_FRACTION) - average;
        average_next   = average + (average_error >>> AVERAGE_SHIFT);
        frequency_held = 12'((average + 20'sd128) >>> AVERAGE_FRACTION);
    end

    // PHASE ACCUMULATOR AND PROPORTIONAL PATH
    // The accumulator wraps over the 128 codes of one clock period.
    always_comb begin
        if (!hold && step_up)
            phase_next = phase_up;
        else if (!hold && step_down)
            phase_next = phase_down;
        else
            phase_next = phase_turn;
    end

    assign code = phase[FRACTION+6:FRACTION];

    // CODE ENCODER
    nikso_encoder encode_turn (
        .code(phase_turn[FRACTION+6:FRACTION]), .piw(bus_turn[31:0]), .pis(bus_turn[33:32])
    );
    nikso_encoder encode_up (
        .code(phase_up[FRACTION+6:FRACTION]), .piw(bus_up[31:0]), .pis(bus_up[33:32])
    );
    nikso_encoder encode_down (
        .code(phase_down[FRACTION+6:FRACTION]), .piw(bus_down[31:0]), .pis(bus_down[33:32])
    );
    nikso_encoder encode_code (
        .code(code), .piw(bus_code[31:0]), .pis(bus_code[33:32])
    );

    always_comb begin
        bus_rest = track ? bus_turn : bus_code;
        if (track && !hold && step_up)
            bus_next = bus_up;
        else if (track && !hold && step_down)
            bus_next = bus_down;
        else
            bus_next = bus_rest;
    end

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
            {pis, piw} <= bus_next;
        end
    end

endmodule

`default_nettype wire
