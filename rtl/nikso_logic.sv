// Receive logic of the slice: word path, loop, calibration, sequencer and host registers.

`default_nettype none

module nikso_logic (
    // CONTROL DOMAIN
    input  wire         ckref,
    input  wire         rst_n,
    input  wire         host_valid,
    input  wire         host_write,
    input  wire  [5:0]  host_addr,
    input  wire  [15:0] host_wdata,
    output logic [15:0] host_rdata,
    // DATA DOMAIN
    input  wire         ck2g,
    input  wire  [3:0]  data_even,
    input  wire  [3:0]  data_odd,
    input  wire  [3:0]  edge_even,
    input  wire  [3:0]  edge_odd,
    output logic        ck1g,
    output logic [15:0] word,
    output logic        word_valid,
    // TO THE SLICE
    output logic        slice_rstb,
    output logic        slice_en,
    output logic        slice_half,
    output logic [1:0]  hyst,
    output logic [7:0]  trimc,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [31:0] piw,
    output logic [1:0]  pis,
    // STATUS
    output logic [3:0]  state,
    output logic        cal_fail,
    output logic        locked
);

    // CONTROL DOMAIN SIGNALS
    logic        rst_ref_n;
    logic        start;
    logic        prbs31;
    logic        hyst_override;
    logic [1:0]  hyst_code;
    logic [7:0]  timeout_reset;
    logic [7:0]  timeout_idle;
    logic [7:0]  timeout_cal;
    logic [7:0]  timeout_acquire;
    logic [7:0]  timeout_lock;
    logic [7:0]  words_per_density;
    logic [3:0]  check_steps;
    logic [3:0]  acquire_gain;
    logic [3:0]  middle_gain;
    logic [3:0]  track_gain;
    logic [3:0]  fault_state;
    logic        idle;
    logic        cal_start;
    logic        track;
    logic        hold;
    logic        check;
    logic        freeze;
    logic        valid;
    logic        running_ref;
    logic        line_idle_ref;
    logic        cal_done_ref;
    logic        cal_failed_ref;
    logic        synced_ref;
    logic        lock_lost_ref;
    logic        alive_ref;
    logic [74:0] readback_ref;
    logic [74:0] readback;

    // DATA DOMAIN SIGNALS
    logic        rst_ck2g_n;
    logic        rst_ck1g_n;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    logic        prbs31_1g;
    logic        hyst_override_1g;
    logic [1:0]  hyst_code_1g;
    logic [7:0]  words_per_density_1g;
    logic [3:0]  check_steps_1g;
    logic        word_enable;
    logic [7:0]  half_data;
    logic [7:0]  half_edge;
    logic        track_2g;
    logic        hold_2g;
    logic [3:0]  acquire_gain_2g;
    logic [3:0]  middle_gain_2g;
    logic [3:0]  track_gain_2g;
    logic        track_loop;
    logic [3:0]  integral_gain;
    logic [10:0] voted_words;
    logic        cal_start_1g;
    logic        check_1g;
    logic        freeze_1g;
    logic        valid_1g;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic        transitions;
    logic        synced;
    logic [15:0] errors;
    logic [7:0]  trimc_cal;
    logic        cal_done;
    logic        cal_failed;
    logic        line_idle;
    logic        lock_lost;
    logic        alive;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [15:0] gen_word;
    logic        track_1g;
    logic        hold_1g;
    logic [15:0] loop_data;
    logic [15:0] loop_edge;
    /* verilator lint_on UNUSEDSIGNAL */

    // RESETS
    // The data domain is reset with the divider: slice_rstb comes from a CKREF flop that the
    // chip reset clears asynchronously, and the recovered clocks stop while it is low. The
    // CK2G reset is released on a falling edge, so the loop's falling-edge registers get a
    // whole CK2G cycle of recovery and the rising-edge ones half a cycle.
    nikso_sync reset_ref  (.clk(ckref), .rst_n(rst_n),      .d(1'b1), .q(rst_ref_n));
    nikso_sync reset_ck2g (.clk(~ck2g), .rst_n(slice_rstb), .d(1'b1), .q(rst_ck2g_n));
    nikso_sync reset_ck1g (.clk(ck1g),  .rst_n(rst_ck2g_n), .d(1'b1), .q(rst_ck1g_n));

    // CONTROL DOMAIN
    nikso_regs regs (
        .ckref, .rst_n(rst_ref_n),
        .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .start, .prbs31, .half(slice_half), .hyst_override, .hyst_code,
        .timeout_reset, .timeout_idle, .timeout_cal, .timeout_acquire, .timeout_lock,
        .words_per_density, .check_steps, .acquire_gain, .middle_gain, .track_gain,
        .state, .fault_state, .cal_fail, .locked, .idle,
        .trimc(readback[74:67]), .trimc_cal(readback[66:59]),
        .trim_de(readback[58:53]), .trim_do(readback[52:47]),
        .trim_ee(readback[46:41]), .trim_eo(readback[40:35]),
        .code(readback[34:28]), .frequency(readback[27:16]),
        .errors(readback[15:0])
    );

    nikso_seq seq (
        .ckref, .rst_n(rst_ref_n), .start,
        .timeout_reset, .timeout_idle, .timeout_cal, .timeout_acquire, .timeout_lock,
        .running(running_ref), .line_idle(line_idle_ref), .cal_done(cal_done_ref),
        .cal_failed(cal_failed_ref), .synced(synced_ref), .lock_lost(lock_lost_ref),
        .alive(alive_ref),
        .state, .fault_state, .slice_rstb, .cal_start, .track, .hold, .check, .freeze, .valid,
        .cal_fail, .locked, .idle
    );

    assign slice_en = 1'b1;

    // CROSSINGS
    nikso_xfer #(
        .WIDTH(16), .RESET_VALUE({1'b0, 1'b0, 2'd2, 8'd4, 4'd3})
    ) config_to_1g (
        .src_clk(ckref), .src_rst_n(rst_ref_n),
        .src_data({prbs31, hyst_override, hyst_code, words_per_density, check_steps}),
        .dst_clk(ck1g), .dst_rst_n(rst_ck1g_n),
        .dst_data({prbs31_1g, hyst_override_1g, hyst_code_1g, words_per_density_1g,
                   check_steps_1g})
    );

    // The loop's gains and levels cross straight into CK2G, because no path into the loop
    // may come from CK1G. They land on the falling edge like the loop, so that the CK2G reset,
    // released on a falling edge, leaves half a cycle of recovery to the divider alone.
    nikso_xfer #(.WIDTH(12), .RESET_VALUE({4'd8, 4'd2, 4'd1})) gains_to_loop (
        .src_clk(ckref), .src_rst_n(rst_ref_n),
        .src_data({acquire_gain, middle_gain, track_gain}),
        .dst_clk(~ck2g), .dst_rst_n(rst_ck2g_n),
        .dst_data({acquire_gain_2g, middle_gain_2g, track_gain_2g})
    );

    nikso_sync #(.WIDTH(2)) levels_to_loop (
        .clk(~ck2g), .rst_n(rst_ck2g_n), .d({track, hold}), .q({track_2g, hold_2g})
    );

    nikso_sync #(.WIDTH(6)) levels_to_1g (
        .clk(ck1g), .rst_n(rst_ck1g_n),
        .d({cal_start, track, hold, check, freeze, valid}),
        .q({cal_start_1g, track_1g, hold_1g, check_1g, freeze_1g, valid_1g})
    );

    nikso_xfer #(.WIDTH(75)) readback_to_ref (
        .src_clk(ck1g), .src_rst_n(rst_ck1g_n),
        .src_data({trimc, trimc_cal, trim_de, trim_do, trim_ee, trim_eo, code, frequency, errors}),
        .dst_clk(ckref), .dst_rst_n(rst_ref_n),
        .dst_data(readback_ref)
    );

    // The snapshot stops with the recovered clock, so a data domain in reset reads as its
    // reset values rather than as the last run.
    assign readback = running_ref ? readback_ref : '0;

    nikso_sync #(.WIDTH(7)) levels_to_ref (
        .clk(ckref), .rst_n(rst_ref_n),
        .d({rst_ck1g_n, line_idle, cal_done, cal_failed, synced, lock_lost, alive}),
        .q({running_ref, line_idle_ref, cal_done_ref, cal_failed_ref, synced_ref, lock_lost_ref,
            alive_ref})
    );

    // DATA DOMAIN
    nikso_des2 des2 (
        .ck2g, .rst_n(rst_ck2g_n), .data_even, .data_odd, .edge_even, .edge_odd,
        .ck1g, .word_enable, .half_data, .half_edge, .loop_data, .loop_edge, .data_word, .edge_word
    );

    // LOOP AND INTERPOLATOR CODE BUS
    // nikso_picode opens its latches for a short pulse after each CK2G rising edge, so the
    // loop moves the bus on the CK2G falling edge, one code a cycle. The other slice controls
    // are levels that the slice never samples on CK2G.
    nikso_cdr cdr (
        .ck2g, .rst_n(rst_ck2g_n), .word_enable, .half_data, .half_edge,
        .loop_data(loop_data[15:7]), .loop_edge(loop_edge[15:8]),
        .track(track_loop), .hold(hold_2g), .integral_gain,
        .votes_late, .votes_early, .code, .frequency, .piw, .pis, .transitions
    );

    // LEVELS INTO THE LOOP AND GAIN SCHEDULE
    // The loop takes acquire_gain for its first 512 words with transitions, middle_gain for
    // the next 512 and track_gain from then on. Only words that vote count, so a far end
    // that starts late still meets the acquisition gain, and an idle keeps the finer gain.
    // A restart resets the data domain and with it the schedule. Everything here moves on the
    // loop's own edge, so the loop sees it still for its two cycles. Hold goes to the loop
    // straight from its synchroniser, within one CK2G cycle: a word later, the integrator would
    // load the held average a word after hold_1g shows the hold, and the model bench counts
    // that load as a change of the held codes.
    always_ff @(negedge ck2g or negedge rst_ck2g_n) begin
        if (!rst_ck2g_n) begin
            track_loop    <= 1'b0;
            integral_gain <= '0;
            voted_words   <= '0;
        end else if (word_enable) begin
            track_loop <= track_2g;
            if (voted_words[10])
                integral_gain <= track_gain_2g;
            else if (voted_words[9])
                integral_gain <= middle_gain_2g;
            else
                integral_gain <= acquire_gain_2g;
            if (track_loop && !hold_2g && transitions && !voted_words[10])
                voted_words <= voted_words + 11'd1;
        end
    end

    nikso_prbs prbs (
        .ck1g, .rst_n(rst_ck1g_n), .prbs31(prbs31_1g), .data_word,
        .check(check_1g), .freeze(freeze_1g), .synced, .errors, .gen_word
    );

    nikso_cal cal (
        .ck1g, .rst_n(rst_ck1g_n), .start(cal_start_1g),
        .words_per_density(words_per_density_1g), .check_steps(check_steps_1g),
        .hyst_override(hyst_override_1g), .hyst_code(hyst_code_1g),
        .data_word, .edge_word,
        .hyst, .trimc, .trimc_cal, .trim_de, .trim_do, .trim_ee, .trim_eo,
        .done(cal_done), .fail(cal_failed)
    );

    // IDLE LINE AND LOSS OF LOCK
    // Calibration toggles the samplers itself, so the line counts as idle while it runs and
    // acquisition waits for transitions that come after it. The monitor takes the words
    // that the loop takes, with a detector of its own, so the loop stays untouched.
    nikso_line line (
        .ck1g, .rst_n(rst_ck1g_n), .data_word, .edge_word, .calibrating(cal_start_1g),
        .armed(check_1g), .line_idle, .lock_lost, .alive
    );

    // WORD OUTPUT
    assign word       = data_word;
    assign word_valid = valid_1g;

endmodule

`default_nettype wire
