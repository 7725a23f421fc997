// Line monitor that finds an idle line and a loop that no longer holds the data, from the words alone.
`default_nettype none

module nikso_line (
    input  wire         ck1g,
    input  wire         rst_n,
    input  wire  [15:0] data_word,
    input  wire  [15:0] edge_word,
    input  wire         calibrating,      // the samplers toggle on their own, so the line counts as idle
    input  wire         armed,            // lock or data, synchronised
    output logic        line_idle,
    output logic        lock_lost,        // verdict of the last vote window
    output logic        alive             // toggles every eight words
);

    // An idle line is 8 words without a transition. It counts as busy again only after
    // BUSY_WORDS words with transitions in a row, because one stray transition or glitch
    // touches at most two words and a line that carries data has a transition in every word.
    //
    // A locked loop keeps its edge samples on the crossings, so over a window of 2048 words
    // with transitions its early and late words nearly cancel, and the crossings' jitter
    // splits the votes inside most words. A loop held by its proportional path alone leans
    // one way. So does a loop whose integrator follows a step of the far end's frequency
    // within range, but only for about one window, so a lean counts when two windows in a
    // row show it. A loop that slips sweeps its edge samples across the whole bit, so its
    // words vote all one way for several words in a row, while at a few thousand ppm the
    // sweep evens out the lean. A window therefore ends in a loss of lock when it and the
    // window before lean by ONE_SIDED_WORDS, or when STEADY_WORDS of its words are the
    // third or later in a row of unanimous words of 4 or more votes the same way. The
    // verdict holds until the next window ends or the monitor is disarmed, and an idle
    // line, which has no votes, never ends a window.
    localparam int QUIET_WORDS = 8;
    localparam int BUSY_WORDS = 8;
    localparam int WINDOW_BITS = 11;
    localparam int ONE_SIDED_WORDS = 384;
    localparam int STEADY_WORDS = 160;
    localparam int RUN_WORDS = 3;

    function automatic logic [4:0] count16(input logic [15:0] bits);
        return 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3]) + 5'(bits[4]) + 5'(bits[5])
               + 5'(bits[6]) + 5'(bits[7]) + 5'(bits[8]) + 5'(bits[9]) + 5'(bits[10])
               + 5'(bits[11]) + 5'(bits[12]) + 5'(bits[13]) + 5'(bits[14]) + 5'(bits[15]);
    endfunction

    // PHASE DETECTOR
    // The same pairing of data and edge bits as the loop's detector. Bit 0 pairs with the
    // last bit of the previous word.
    logic        previous_bit;
    logic [15:0] preceding;
    logic [15:0] moved;
    logic [4:0]  late_count;
    logic [4:0]  early_count;
    logic        transitions;

    always_comb begin
        preceding   = {data_word[14:0], previous_bit};
        moved       = preceding ^ data_word;
        transitions = |moved;
        late_count  = count16(moved & ~(edge_word ^ data_word));
        early_count = count16(moved & ~(edge_word ^ preceding));
    end

    // WORD VOTES
    logic voted;
    logic late;
    logic early;
    logic unanimous;
    logic [5:0] vote_count;
    logic [2:0] run_length;                // unanimous words in a row that vote the same way
    logic       run_late;
    logic       steady;

    assign vote_count = 6'(late_count) + 6'(early_count);

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n)
            previous_bit <= 1'b0;
        else
            previous_bit <= data_word[15];
    end

    always_ff @(posedge ck1g) begin
        voted     <= transitions;
        late      <= late_count > early_count;
        early     <= early_count > late_count;
        unanimous <= vote_count >= 6'd4 && (late_count == '0 || early_count == '0);
    end

    // RUNS OF UNANIMOUS WORDS
    always_ff @(posedge ck1g) begin
        if (!armed) begin
            run_length <= '0;
            run_late   <= 1'b0;
        end else if (voted) begin
            run_late <= late;
            if (!unanimous)
                run_length <= '0;
            else if (late != run_late || run_length == '0)
                run_length <= 3'd1;
            else if (!(&run_length))
                run_length <= run_length + 3'd1;
        end
    end

    assign steady = unanimous && late == run_late && run_length >= 3'(RUN_WORDS - 1);

    // IDLE LINE
    logic [3:0] quiet_words;
    logic [3:0] busy_words;

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            quiet_words <= '0;
            busy_words  <= '0;
            line_idle   <= 1'b0;
        end else if (calibrating) begin
            quiet_words <= 4'(QUIET_WORDS);
            busy_words  <= '0;
            line_idle   <= 1'b1;
        end else if (transitions) begin
            quiet_words <= '0;
            if (busy_words != 4'(BUSY_WORDS)) busy_words <= busy_words + 4'd1;
            if (busy_words == 4'(BUSY_WORDS - 1)) line_idle <= 1'b0;
        end else begin
            busy_words <= '0;
            if (quiet_words != 4'(QUIET_WORDS)) quiet_words <= quiet_words + 4'd1;
            if (quiet_words == 4'(QUIET_WORDS - 1)) line_idle <= 1'b1;
        end
    end

    // VOTE WINDOW
    logic [WINDOW_BITS-1:0]        window_words;
    logic signed [WINDOW_BITS+1:0] balance;
    logic [WINDOW_BITS+1:0]        magnitude;
    logic [WINDOW_BITS-1:0]        steady_words;

    assign magnitude = balance[WINDOW_BITS+1] ? -balance : balance;

    always_ff @(posedge ck1g) begin
        if (!armed) begin
            window_words    <= '0;
            balance         <= '0;
            steady_words    <= '0;
        end else if (voted) begin
            window_words <= window_words + 1'b1;
            if (&window_words) begin
                balance         <= '0;
                steady_words    <= '0;
            end else begin
                if (late)
                    balance <= balance + 1'b1;
                else if (early)
                    balance <= balance - 1'b1;
                if (steady)
                    steady_words <= steady_words + 1'b1;
            end
        end
    end

    logic leans;
    logic leaned;                           // the window before leaned

    assign leans = magnitude >= (WINDOW_BITS + 2)'(ONE_SIDED_WORDS);

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            leaned    <= 1'b0;
            lock_lost <= 1'b0;
        end else if (!armed) begin
            leaned    <= 1'b0;
            lock_lost <= 1'b0;
        end else if (voted && &window_words) begin
            leaned    <= leans;
            lock_lost <= leans && leaned || steady_words >= WINDOW_BITS'(STEADY_WORDS);
        end
    end

    // CLOCK ACTIVITY
    logic [2:0] count;

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            alive <= 1'b0;
        end else begin
            count <= count + 3'd1;
            if (&count) alive <= ~alive;
        end
    end

endmodule

`default_nettype wire
