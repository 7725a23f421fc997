// Sequencer testbench: steps, time-outs, the calibration failure, idle and loss of lock.

`timescale 1ns / 1ps
`default_nettype none

module seq_tb;

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] WAIT_IDLE = 4'd1;
    localparam logic [3:0] CALIBRATE = 4'd2;
    localparam logic [3:0] ACQUIRE   = 4'd3;
    localparam logic [3:0] LOCK      = 4'd4;
    localparam logic [3:0] DATA      = 4'd5;
    localparam logic [3:0] IDLE      = 4'd6;
    localparam logic [3:0] ERROR     = 4'd7;

    logic       ckref = 1'b0;
    logic       rst_n;
    logic       start;
    logic [7:0] timeout_idle;
    logic       running;
    logic       line_idle;
    logic       cal_done;
    logic       cal_failed;
    logic       synced;
    logic       lock_lost;
    logic       alive;
    logic [3:0] state;
    logic [3:0] fault_state;
    logic       slice_rstb, cal_start, track, hold, check, freeze, valid, cal_fail, locked, idle;

    nikso_seq dut (
        .ckref, .rst_n, .start,
        .timeout_reset(8'd2), .timeout_idle, .timeout_cal(8'd4), .timeout_acquire(8'd4),
        .timeout_lock(8'd4),
        .running, .line_idle, .cal_done, .cal_failed, .synced, .lock_lost, .alive,
        .state, .fault_state, .slice_rstb, .cal_start, .track, .hold, .check, .freeze, .valid,
        .cal_fail, .locked, .idle
    );

    always #0.5 ckref = ~ckref;

    // DATA DOMAIN STAND-IN
    // running follows slice_rstb a few cycles late, as the reset synchronisers would, and
    // alive moves every 8 cycles while the recovered clock runs
    logic [3:0] rstb_delay;
    bit         clock_stopped;
    bit         clock_frozen;
    int         alive_count = 0;
    always @(posedge ckref) begin
        rstb_delay <= {rstb_delay[2:0], slice_rstb && !clock_stopped};
        running    <= rstb_delay[3] && slice_rstb;
        if (running && !clock_frozen) begin
            alive_count <= alive_count + 1;
            if (alive_count % 8 == 7) alive <= ~alive;
        end
    end

    int failures = 0;

    task automatic expect_value(input string what, input int got, input int want);
        $display("check %s %s (got %0d, want %0d)", what, got == want ? "ok" : "bad", got, want);
        if (got != want) failures++;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (state != wanted && cycles < limit) begin
            @(posedge ckref);
            cycles++;
        end
    endtask

    task automatic restart();
        start = 1'b0;
        repeat (10) @(posedge ckref);
        line_idle  = 1'b0;
        cal_done   = 1'b0;
        cal_failed = 1'b0;
        synced     = 1'b0;
        start = 1'b1;
    endtask

    int cycles;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        timeout_idle = 8'd3;
        line_idle = 1'b0;
        cal_done = 1'b0;
        cal_failed = 1'b0;
        synced = 1'b0;
        lock_lost = 1'b0;
        alive = 1'b0;
        clock_frozen = 1'b0;
        clock_stopped = 1'b0;
        rstb_delay = 4'd0;
        running = 1'b0;
        #3.2 rst_n = 1'b1;
        repeat (4) @(posedge ckref);
        expect_value("reset_state", state, RESET);
        expect_value("reset_rstb", slice_rstb, 0);

        // TIME-OUT OF THE WAIT FOR IDLE
        start = 1'b1;
        wait_state(WAIT_IDLE, 100, cycles);
        expect_value("wait_idle_reached", state, WAIT_IDLE);
        wait_state(ERROR, 5000, cycles);
        $display("idle_timeout_cycles = %0d", cycles);
        expect_value("idle_timeout_state", state, ERROR);
        expect_value("idle_timeout_fault", fault_state, WAIT_IDLE);
        expect_value("idle_timeout_length", cycles >= 3 * 1024 && cycles <= 3 * 1024 + 4, 1);
        expect_value("idle_timeout_cal_fail", cal_fail, 0);

        // CALIBRATION FAILURE
        restart();
        wait_state(WAIT_IDLE, 100, cycles);
        line_idle = 1'b1;
        wait_state(CALIBRATE, 100, cycles);
        expect_value("calibrate_reached", state, CALIBRATE);
        @(posedge ckref);
        expect_value("calibrate_start", cal_start, 1);
        cal_failed = 1'b1;
        wait_state(ERROR, 100, cycles);
        expect_value("cal_failure_state", state, ERROR);
        expect_value("cal_failure_fault", fault_state, CALIBRATE);
        expect_value("cal_failure_bit", cal_fail, 1);
        @(posedge ckref);
        expect_value("cal_failure_start_low", cal_start, 0);

        // WHOLE SEQUENCE AND A RETURN FROM IDLE
        restart();
        wait_state(WAIT_IDLE, 100, cycles);
        expect_value("restart_cal_fail", cal_fail, 0);
        line_idle = 1'b1;
        wait_state(CALIBRATE, 100, cycles);
        repeat (20) @(posedge ckref);
        cal_done = 1'b1;
        wait_state(ACQUIRE, 100, cycles);
        expect_value("acquire_reached", state, ACQUIRE);
        @(posedge ckref);
        expect_value("acquire_track", track, 1);
        expect_value("acquire_cal_start", cal_start, 0);
        line_idle = 1'b0;
        wait_state(LOCK, 100, cycles);
        expect_value("lock_reached", state, LOCK);
        synced = 1'b1;
        wait_state(DATA, 100, cycles);
        @(posedge ckref);
        expect_value("data_locked", locked, 1);
        expect_value("data_freeze", freeze, 1);
        expect_value("data_valid", valid, 1);
        line_idle = 1'b1;
        wait_state(IDLE, 100, cycles);
        @(posedge ckref);
        expect_value("idle_hold", hold, 1);
        expect_value("idle_track", track, 1);
        expect_value("idle_locked", locked, 0);
        synced = 1'b0;
        repeat (5000) @(posedge ckref);
        expect_value("idle_stays", state, IDLE);
        line_idle = 1'b0;
        wait_state(LOCK, 100, cycles);
        expect_value("idle_to_lock", state, LOCK);
        synced = 1'b1;
        wait_state(DATA, 100, cycles);
        expect_value("idle_return", state, DATA);
        expect_value("idle_return_rstb", slice_rstb, 1);

        // LOSS OF LOCK
        lock_lost = 1'b1;
        wait_state(LOCK, 100, cycles);
        expect_value("lost_lock_state", state, LOCK);
        @(posedge ckref);
        expect_value("lost_lock_locked", locked, 0);
        expect_value("lost_lock_check", check, 1);
        repeat (500) @(posedge ckref);
        expect_value("lost_lock_held", state, LOCK);
        lock_lost = 1'b0;
        wait_state(DATA, 100, cycles);
        expect_value("lost_lock_return", state, DATA);

        // an idle line wins over a loss of lock
        lock_lost = 1'b1;
        line_idle = 1'b1;
        @(posedge ckref);
        @(posedge ckref);
        expect_value("idle_wins", state, IDLE);
        repeat (20) @(posedge ckref);
        expect_value("idle_wins_held", state, IDLE);
        lock_lost = 1'b0;

        // a return to lock from idle waits for the checker to fall out of sync first, here
        // held in sync from data
        line_idle = 1'b0;
        wait_state(LOCK, 100, cycles);
        repeat (50) @(posedge ckref);
        expect_value("stale_sync_waits", state, LOCK);
        synced = 1'b0;
        repeat (2) @(posedge ckref);
        synced = 1'b1;
        wait_state(DATA, 100, cycles);
        expect_value("fresh_sync_data", state, DATA);

        // lock and an idle line
        lock_lost = 1'b1;
        wait_state(LOCK, 100, cycles);
        line_idle = 1'b1;
        wait_state(IDLE, 100, cycles);
        expect_value("lock_to_idle", state, IDLE);
        lock_lost = 1'b0;
        line_idle = 1'b0;
        synced = 1'b0;
        wait_state(LOCK, 100, cycles);
        synced = 1'b1;
        wait_state(DATA, 100, cycles);
        expect_value("lock_to_idle_return", state, DATA);

        // a recovered clock that stops in data ends at the lock time-out
        clock_frozen = 1'b1;
        wait_state(LOCK, 200, cycles);
        $display("stopped_clock_cycles = %0d", cycles);
        expect_value("stopped_clock_lock", state, LOCK);
        expect_value("stopped_clock_detected", cycles >= 55 && cycles <= 70, 1);
        wait_state(ERROR, 5000, cycles);
        expect_value("stopped_clock_error", state, ERROR);
        expect_value("stopped_clock_fault", fault_state, LOCK);
        expect_value("stopped_clock_length", cycles >= 4 * 1024 - 80 && cycles <= 4 * 1024 + 4, 1);
        clock_frozen = 1'b0;

        // a time-out written below the count already elapsed
        timeout_idle = 8'd40;
        restart();
        wait_state(WAIT_IDLE, 100, cycles);
        wait_state(ERROR, 6 * 1024, cycles);
        expect_value("long_timeout_running", state, WAIT_IDLE);
        timeout_idle = 8'd2;
        wait_state(ERROR, 100, cycles);
        $display("lowered_timeout_cycles = %0d", cycles);
        expect_value("lowered_timeout_state", state, ERROR);
        expect_value("lowered_timeout_fault", fault_state, WAIT_IDLE);
        expect_value("lowered_timeout_length", cycles <= 3, 1);

        // RECOVERED CLOCK THAT NEVER STARTS
        clock_stopped = 1'b1;
        restart();
        wait_state(ERROR, 5000, cycles);
        $display("reset_timeout_cycles = %0d", cycles);
        expect_value("reset_timeout_fault", fault_state, RESET);
        expect_value("reset_timeout_length", cycles >= 2 * 1024 && cycles <= 2 * 1024 + 4, 1);

        $display("seq_failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
