// PRBS7 and PRBS31 pattern generator and self-synchronising checker, sixteen bits a word.
`default_nettype none

module nikso_prbs (
    input  wire         ck1g,
    input  wire         rst_n,
    input  wire         prbs31,
    input  wire  [15:0] data_word,
    input  wire         check,
    input  wire         freeze,
    output logic        synced,
    output logic [15:0] errors,
    output logic [15:0] gen_word
);

    // Both patterns shift through one 31-bit register whose bit 0 holds the newest bit,
    // so x^7 + x^6 + 1 taps bits 6 and 5 and x^31 + x^28 + 1 taps bits 30 and 27.
    localparam int SYNC_WORDS = 64;
    localparam int LOSS_WORDS = 4;
    localparam int LOSS_ERRORS = 4;

    // next sixteen bits of the pattern, word[0] first, and the state after them
    function automatic logic [46:0] advance(input logic [30:0] start, input logic long_pattern);
        logic [30:0] running;
        logic [15:0] bits;
        running = start;
        for (int i = 0; i < 16; i++) begin
            bits[i] = long_pattern ? running[30] ^ running[27] : running[6] ^ running[5];
            running = {running[29:0], bits[i]};
        end
        advance = {running, bits};
    endfunction

    // the state after sixteen received bits
    function automatic logic [30:0] take(input logic [30:0] start, input logic [15:0] received);
        logic [30:0] running;
        running = start;
        for (int i = 0; i < 16; i++)
            running = {running[29:0], received[i]};
        take = running;
    endfunction

    // one sum of sixteen bits, so that synthesis builds a carry-save tree for it
    function automatic logic [4:0] count16(input logic [15:0] bits);
        return 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3]) + 5'(bits[4]) + 5'(bits[5])
               + 5'(bits[6]) + 5'(bits[7]) + 5'(bits[8]) + 5'(bits[9]) + 5'(bits[10])
               + 5'(bits[11]) + 5'(bits[12]) + 5'(bits[13]) + 5'(bits[14]) + 5'(bits[15]);
    endfunction

    // GENERATOR
    // An all-zero window would lock the register, which a switch of pattern can leave.
    logic [30:0] gen_state;
    logic [30:0] gen_start;
    logic [30:0] gen_state_next;
    logic [15:0] gen_word_next;

    always_comb begin
        gen_start = gen_state;
        if (prbs31 ? gen_state == '0 : gen_state[6:0] == '0)
            gen_start = '1;
        {gen_state_next, gen_word_next} = advance(gen_start, prbs31);
    end

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            gen_state <= '1;
            gen_word  <= '0;
        end else begin
            gen_state <= gen_state_next;
            gen_word  <= gen_word_next;
        end
    end

    // CHECKER
    // Until it is synced, and unless frozen, the reference is reloaded from the received
    // bits every word. Once synced it runs on its own, so every received bit error counts
    // once. Errors are counted only while the reference runs on its own. A word's errors
    // are registered before they add up, so the count shows them one word later.
    //
    // A line stuck at 0 matches an all-zero reference for ever, so only words with a
    // transition, taken against a reference that is not all zero, count towards sync. A
    // matching word without one keeps the count, since PRBS31 has runs longer than a word.
    logic [30:0] reference;
    logic [30:0] reference_run;
    logic [15:0] expected;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;
    logic [4:0]  counted_errors;
    logic [16:0] errors_sum;
    logic        running;
    logic        moving;
    logic        seeded;
    logic [6:0]  clean_words;
    logic [2:0]  bad_words;

    always_comb begin
        {reference_run, expected} = advance(reference, prbs31);
        mismatch       = expected ^ data_word;
        mismatch_count = count16(mismatch);
        errors_sum = {1'b0, errors} + {12'b0, counted_errors};
        running    = synced | freeze;
        moving     = data_word != '0 && data_word != '1;
        seeded     = prbs31 ? reference != '0 : reference[6:0] != '0;
    end

    // Only the status that leaves the module is reset; the rest is cleared while check is
    // low, which it is whenever the data domain leaves reset.
    logic sync_now;
    logic lose_now;

    always_comb begin
        sync_now = mismatch == '0 && moving && seeded && clean_words == 7'(SYNC_WORDS - 1);
        lose_now = !freeze && counted_errors >= 5'(LOSS_ERRORS) && bad_words == 3'(LOSS_WORDS - 1);
    end

    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            synced <= 1'b0;
            errors <= '0;
        end else if (!check) begin
            synced <= 1'b0;
            errors <= '0;
        end else begin
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
            if (!running && sync_now)
                synced <= 1'b1;
            else if (running && lose_now)
                synced <= 1'b0;
        end
    end

    always_ff @(posedge ck1g) begin
        if (!check) begin
            reference      <= '0;
            counted_errors <= '0;
            clean_words    <= '0;
            bad_words      <= '0;
        end else if (!running) begin
            reference      <= take(reference, data_word);
            counted_errors <= '0;
            bad_words      <= '0;
            if (mismatch != '0 || sync_now)
                clean_words <= '0;
            else if (moving && seeded)
                clean_words <= clean_words + 7'd1;
        end else begin
            reference      <= reference_run;
            counted_errors <= mismatch_count;

            // loss of sync after a run of badly errored words, judged on the registered
            // counts a word late
            if (freeze || counted_errors < 5'(LOSS_ERRORS) || lose_now)
                bad_words <= '0;
            else
                bad_words <= bad_words + 3'd1;
        end
    end

endmodule

`default_nettype wire
