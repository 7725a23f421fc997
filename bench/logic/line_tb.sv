// Line monitor testbench: idle entry and exit counts, the vote window's verdict and the clock toggle.

`timescale 1ns / 1ps
`default_nettype none

module line_tb;

    logic        ck1g = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic        calibrating = 1'b0;
    logic        armed = 1'b0;
    logic        line_idle;
    logic        lock_lost;
    logic        alive;

    nikso_line dut (
        .ck1g, .rst_n, .data_word, .edge_word, .calibrating, .armed, .line_idle, .lock_lost, .alive
    );

    always #0.5 ck1g = ~ck1g;

    int failures = 0;
    int words = 0;
    logic last_bit = 1'b0;

    task automatic expect_value(input string what, input int got, input int want);
        $display("check %s %s (got %0d, want %0d)", what, got == want ? "ok" : "bad", got, want);
        if (got != want) failures++;
    endtask

    // WORDS
    // A late word has every edge sample equal to the data bit after it, an early word to the
    // bit before it. The data alternate, so every bit is a transition.
    task automatic send(input logic [15:0] data, input logic [15:0] edges);
        @(negedge ck1g);
        data_word = data;
        edge_word = edges;
        last_bit = data[15];
        @(posedge ck1g);
        words++;
    endtask

    task automatic quiet(input int count);
        repeat (count) send({16{last_bit}}, {16{last_bit}});
    endtask

    task automatic busy(input int count);
        repeat (count) send(16'h5555, 16'h5555);
    endtask

    // An alternating word with late_bits of its 16 edge samples late and the rest early
    task automatic vote_words(input int count, input int late_bits);
        logic [15:0] data, preceding, late_mask;
        late_mask = 16'((32'd1 << late_bits) - 1);
        repeat (count) begin
            data = last_bit ? 16'haaaa : 16'h5555;
            preceding = {data[14:0], last_bit};
            send(data, (data & late_mask) | (preceding & ~late_mask));
        end
    endtask

    // A word with two transitions, both late or both early
    task automatic sparse_words(input int count, input bit late);
        logic [15:0] data, preceding;
        repeat (count) begin
            data = last_bit ? 16'hfff8 : 16'h0007;
            preceding = {data[14:0], last_bit};
            send(data, late ? data : preceding);
        end
    endtask

    int toggles;
    logic alive_before;

    initial begin
        #2.2 rst_n = 1'b1;
        busy(4);
        expect_value("busy_after_reset", line_idle, 0);

        // IDLE ENTRY AND EXIT
        quiet(7);
        #0.1 expect_value("idle_not_at_7", line_idle, 0);
        quiet(1);
        #0.1 expect_value("idle_at_8", line_idle, 1);
        busy(1);
        quiet(20);
        #0.1 expect_value("stray_word_kept_idle", line_idle, 1);
        busy(2);
        quiet(3);
        #0.1 expect_value("glitch_kept_idle", line_idle, 1);
        busy(7);
        #0.1 expect_value("idle_at_7_busy", line_idle, 1);
        quiet(1);
        busy(7);
        #0.1 expect_value("busy_run_restarts", line_idle, 1);
        busy(1);
        #0.1 expect_value("busy_at_8", line_idle, 0);
        quiet(3);
        busy(3);
        #0.1 expect_value("short_gap_stays_busy", line_idle, 0);
        calibrating = 1'b1;
        busy(2);
        #0.1 expect_value("calibration_reads_idle", line_idle, 1);
        calibrating = 1'b0;
        busy(7);
        #0.1 expect_value("after_calibration_7", line_idle, 1);
        busy(1);
        #0.1 expect_value("after_calibration_8", line_idle, 0);

        // VOTE WINDOW
        // The verdict takes the first 2047 voting words of each window of 2048. Words of 10
        // late and 6 early votes lean late without being unanimous, 8 and 8 is a tie, and 16
        // or 0 late votes make a unanimous word.
        armed = 1'b1;
        vote_words(1216, 10);
        quiet(30);
        vote_words(832, 6);
        quiet(2);
        #0.1 expect_value("late_385_once_holds", lock_lost, 0);
        vote_words(1216, 10);
        vote_words(832, 6);
        quiet(2);
        #0.1 expect_value("late_385_twice_fires", lock_lost, 1);
        vote_words(1215, 10);
        vote_words(833, 6);
        quiet(2);
        #0.1 expect_value("late_383_clears", lock_lost, 0);
        vote_words(1216, 6);
        vote_words(832, 10);
        quiet(2);
        #0.1 expect_value("early_385_after_383_holds", lock_lost, 0);
        vote_words(1216, 6);
        vote_words(832, 10);
        quiet(2);
        #0.1 expect_value("early_385_twice_fires", lock_lost, 1);
        armed = 1'b0;
        quiet(2);
        #0.1 expect_value("disarm_clears", lock_lost, 0);
        armed = 1'b1;
        vote_words(1216, 10);
        vote_words(832, 6);
        quiet(2);
        #0.1 expect_value("disarm_forgets_the_lean", lock_lost, 0);
        vote_words(162, 16);
        vote_words(1886, 8);
        quiet(2);
        #0.1 expect_value("steady_160_fires", lock_lost, 1);
        vote_words(161, 0);
        vote_words(1887, 8);
        quiet(2);
        #0.1 expect_value("steady_159_clears", lock_lost, 0);
        for (int i = 0; i < 1024; i++) begin
            vote_words(1, 16);
            vote_words(1, 0);
        end
        quiet(2);
        #0.1 expect_value("alternating_unanimous_clears", lock_lost, 0);
        for (int i = 0; i < 512; i++) begin
            vote_words(2, 16);
            vote_words(2, 0);
        end
        quiet(2);
        #0.1 expect_value("pairs_clear", lock_lost, 0);
        sparse_words(512, 1'b1);
        sparse_words(512, 1'b0);
        vote_words(1024, 8);
        quiet(2);
        #0.1 expect_value("sparse_words_not_unanimous", lock_lost, 0);
        for (int i = 0; i < 1024; i++) begin
            vote_words(1, 10);
            vote_words(1, 6);
        end
        quiet(2);
        #0.1 expect_value("dither_stays_clear", lock_lost, 0);
        vote_words(1500, 0);
        quiet(5000);
        #0.1 expect_value("idle_never_ends_a_window", lock_lost, 0);
        armed = 1'b0;

        // CLOCK TOGGLE
        toggles = 0;
        alive_before = alive;
        for (int i = 0; i < 160; i++) begin
            quiet(1);
            if (alive != alive_before) toggles++;
            alive_before = alive;
        end
        $display("alive_toggles = %0d", toggles);
        expect_value("alive_every_8_words", toggles, 20);

        $display("line_failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
