// Register testbench: host writes and reads, and a write crossing into a clock 300 ppm away.

`timescale 1ns / 1ps
`default_nettype none

module regs_tb;

    logic        ckref = 1'b0;
    logic        ck1g = 1'b0;
    logic        rst_n;
    logic        host_valid;
    logic        host_write;
    logic [5:0]  host_addr;
    logic [15:0] host_wdata;
    logic [15:0] host_rdata;

    logic        start, prbs31, half, hyst_override;
    logic [1:0]  hyst_code;
    logic [7:0]  timeout_reset, timeout_idle, timeout_cal, timeout_acquire, timeout_lock;
    logic [7:0]  words_per_density;
    logic [3:0]  check_steps;
    logic [3:0]  acquire_gain;
    logic [3:0]  middle_gain;
    logic [3:0]  track_gain;
    logic [11:0] calibration_1g;

    nikso_regs dut (
        .ckref, .rst_n, .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .start, .prbs31, .half, .hyst_override, .hyst_code,
        .timeout_reset, .timeout_idle, .timeout_cal, .timeout_acquire, .timeout_lock,
        .words_per_density, .check_steps, .acquire_gain, .middle_gain, .track_gain,
        .state(4'd5), .fault_state(4'd2), .cal_fail(1'b1), .locked(1'b0), .idle(1'b1),
        .trimc(8'h93), .trimc_cal(8'h12), .trim_de(6'h3f), .trim_do(6'h01), .trim_ee(6'h20),
        .trim_eo(6'h1f), .code(7'h55), .frequency(12'hf9c), .errors(16'hbeef)
    );

    nikso_xfer #(.WIDTH(12), .RESET_VALUE({4'd3, 8'd4})) crossing (
        .src_clk(ckref), .src_rst_n(rst_n), .src_data({check_steps, words_per_density}),
        .dst_clk(ck1g), .dst_rst_n(rst_n), .dst_data(calibration_1g)
    );

    // CKREF at 1 GHz, the recovered word clock 300 ppm slower
    always #0.5 ckref = ~ckref;
    always #0.50015 ck1g = ~ck1g;

    int failures = 0;

    task automatic expect_value(input string what, input int got, input int want);
        if (got != want) begin
            $display("check %s bad (got %h, want %h)", what, got, want);
            failures++;
        end
    endtask

    task automatic write(input logic [5:0] address, input logic [15:0] value);
        @(negedge ckref);
        host_valid = 1'b1;
        host_write = 1'b1;
        host_addr  = address;
        host_wdata = value;
        @(negedge ckref);
        host_valid = 1'b0;
        host_write = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [15:0] value);
        @(negedge ckref);
        host_valid = 1'b1;
        host_write = 1'b0;
        host_addr  = address;
        @(negedge ckref);
        host_valid = 1'b0;
        value = host_rdata;
    endtask

    // RECEIVING SIDE
    // Every value written has its check steps equal to the inverted low bits of its words, so
    // a torn transfer breaks the pattern.
    int torn = 0;
    int changes = 0;
    logic [11:0] last_seen;
    always @(posedge ck1g) begin
        if (rst_n && calibration_1g != 12'h304 && calibration_1g != 12'h6a5
            && calibration_1g[11:8] != ~calibration_1g[3:0])
            torn++;
        if (calibration_1g != last_seen) changes++;
        last_seen <= calibration_1g;
    end

    logic [15:0] value;
    logic [7:0]  pattern;

    initial begin
        rst_n = 1'b0;
        host_valid = 1'b0;
        host_write = 1'b0;
        host_addr = 6'd0;
        host_wdata = 16'd0;
        #3.3 rst_n = 1'b1;
        repeat (3) @(posedge ckref);

        // RESET VALUES
        read(6'h00, value); expect_value("control_reset", value, 16'h0020);
        read(6'h02, value); expect_value("timeout_reset_reset", value, 16'h0002);
        read(6'h03, value); expect_value("timeout_idle_reset", value, 16'h0010);
        read(6'h04, value); expect_value("timeout_cal_reset", value, 16'h0020);
        read(6'h05, value); expect_value("timeout_acquire_reset", value, 16'h0020);
        read(6'h06, value); expect_value("timeout_lock_reset", value, 16'h0020);
        read(6'h07, value); expect_value("calibration_reset", value, 16'h0304);
        read(6'h08, value); expect_value("loop_reset", value, 16'h0218);

        // WRITE AND READ BACK
        write(6'h00, 16'hffff);
        read(6'h00, value); expect_value("control", value, 16'h003f);
        expect_value("control_fields", {start, prbs31, half, hyst_override, hyst_code}, 6'b111111);
        write(6'h00, 16'h0012);
        read(6'h00, value); expect_value("control_again", value, 16'h0012);
        for (int a = 2; a <= 6; a++) begin
            write(6'(a), 16'h5a00 | 16'(a));
            read(6'(a), value);
            expect_value($sformatf("timeout_%0d", a), value, 16'h0000 | 16'(a));
        end
        write(6'h07, 16'hf6a5);
        read(6'h07, value); expect_value("calibration", value, 16'h06a5);
        expect_value("calibration_fields", {check_steps, words_per_density}, 12'h6a5);
        write(6'h08, 16'h37f9);
        read(6'h08, value); expect_value("loop", value, 16'h07f9);
        expect_value("loop_gains", {middle_gain, track_gain, acquire_gain}, 12'h7f9);

        // READ-ONLY FIELDS
        read(6'h01, value); expect_value("status", value, 16'h0255);
        write(6'h01, 16'hffff);
        read(6'h01, value); expect_value("status_after_write", value, 16'h0255);
        read(6'h10, value); expect_value("trim_comp", value, 16'h1293);
        read(6'h11, value); expect_value("trim_data", value, 16'h013f);
        read(6'h12, value); expect_value("trim_edge", value, 16'h1f20);
        read(6'h13, value); expect_value("pi_code", value, 16'h0055);
        read(6'h14, value); expect_value("frequency", value, 16'hff9c);
        read(6'h15, value); expect_value("errors", value, 16'hbeef);
        read(6'h3f, value); expect_value("unmapped", value, 16'h0000);

        // WRITES AT 300 PPM
        // 400 writes spaced 23 to 53 CKREF cycles apart take about 15 us, over which the two
        // clocks slip by more than four cycles, so every phase of the crossing is met.
        pattern = 8'd0;
        for (int i = 0; i < 400; i++) begin
            pattern = 8'(pattern * 8'd37 + 8'd11);
            write(6'h07, {4'd0, ~pattern[3:0], pattern});
            repeat (23 + (i * 7) % 31) @(posedge ckref);
        end
        repeat (20) @(posedge ck1g);
        expect_value("crossing_final", calibration_1g, {~pattern[3:0], pattern});
        $display("crossing_writes = 400");
        $display("crossing_changes = %0d", changes);
        $display("crossing_torn = %0d", torn);
        $display("regs_failures = %0d", failures + (torn != 0));
        $finish;
    end

endmodule

`default_nettype wire
