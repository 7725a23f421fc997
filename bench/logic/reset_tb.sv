// Reset testbench: every output of nikso_logic must be 0 or 1 after reset with CK2G stopped.

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

    logic        ckref = 1'b0;
    logic        rst_n;
    logic        host_valid;
    logic        host_write;
    logic [5:0]  host_addr;
    logic [15:0] host_wdata;
    logic        ck2g;

    logic [15:0] host_rdata;
    logic        ck1g;
    logic [15:0] word;
    logic        word_valid;
    logic        slice_rstb, slice_en, slice_half;
    logic [1:0]  hyst;
    logic [7:0]  trimc;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic [3:0]  state;
    logic        cal_fail;
    logic        locked;

    nikso_logic dut (
        .ckref, .rst_n, .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .ck2g, .data_even(4'd0), .data_odd(4'd0), .edge_even(4'd0), .edge_odd(4'd0),
        .ck1g, .word, .word_valid,
        .slice_rstb, .slice_en, .slice_half, .hyst, .trimc, .trim_de, .trim_do, .trim_ee,
        .trim_eo, .piw, .pis, .state, .cal_fail, .locked
    );

    always #0.5 ckref = ~ckref;

    localparam int BITS = 16 + 1 + 16 + 1 + 3 + 2 + 8 + 24 + 32 + 2 + 4 + 1 + 1;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown;

    assign outputs = {host_rdata, ck1g, word, word_valid, slice_rstb, slice_en, slice_half, hyst,
                      trimc, trim_de, trim_do, trim_ee, trim_eo, piw, pis, state, cal_fail,
                      locked};

    task automatic sample();
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    task automatic host(input logic write, input logic [5:0] address, input logic [15:0] value);
        @(negedge ckref);
        host_valid = 1'b1;
        host_write = write;
        host_addr  = address;
        host_wdata = value;
        @(negedge ckref);
        host_valid = 1'b0;
        host_write = 1'b0;
    endtask

    int count;

    initial begin
        // CK2G is held still for the whole run, as before the slice's clocks start
        ck2g = 1'b0;
        host_valid = 1'b0;
        host_write = 1'b0;
        host_addr = 6'd0;
        host_wdata = 16'd0;
        unknown = '0;
        rst_n = 1'b1;
        #2.3 rst_n = 1'b0;
        #10.1 rst_n = 1'b1;
        repeat (8) @(posedge ckref);
        sample();

        // reads, and a start that cannot release the data domain without its clock
        host(1'b0, 6'h01, 16'd0);
        sample();
        host(1'b1, 6'h00, 16'h0001);
        repeat (100) @(posedge ckref);
        sample();
        host(1'b0, 6'h10, 16'd0);
        sample();

        count = 0;
        for (int i = 0; i < BITS; i++) count += unknown[i];
        $display("reset_output_bits = %0d", BITS);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule

`default_nettype wire
