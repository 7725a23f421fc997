// Bus crossing by request and acknowledge, refreshed from the source domain without pause.

`default_nettype none

module nikso_xfer #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  wire              src_clk,
    input  wire              src_rst_n,
    input  wire  [WIDTH-1:0] src_data,
    input  wire              dst_clk,
    input  wire              dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] held;

    // SOURCE SIDE
    // The held word changes only with the request toggle, so it is stable for the two
    // synchroniser stages and the load on the destination side.
    nikso_sync acknowledge_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    // The held word needs no reset: the first request after reset loads it, and the
    // destination takes it only once that request has arrived.
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n)
            request <= 1'b0;
        else if (acknowledge_seen == request)
            request <= ~request;
    end

    always_ff @(posedge src_clk) begin
        if (acknowledge_seen == request)
            held <= src_data;
    end

    // DESTINATION SIDE
    nikso_sync request_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge <= 1'b0;
            dst_data    <= RESET_VALUE;
        end else if (request_seen != acknowledge) begin
            acknowledge <= request_seen;
            dst_data    <= held;
        end
    end

endmodule

`default_nettype wire
