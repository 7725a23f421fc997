// Gathers two CK2G cycles of the slice streams into one data word and one edge word on the divided clock.
`default_nettype none

module nikso_des2 (
    input  wire         ck2g,
    input  wire         rst_n,
    input  wire  [3:0]  data_even,
    input  wire  [3:0]  data_odd,
    input  wire  [3:0]  edge_even,
    input  wire  [3:0]  edge_odd,
    output logic        ck1g,
    output logic [15:0] data_word,
    output logic [15:0] edge_word
);

    logic [7:0] data_first;
    logic [7:0] edge_first;
    logic [7:0] data_now;
    logic [7:0] edge_now;

    // BIT ORDER
    // EO_i samples the boundary ahead of DE_i and EE_i the one ahead of DO_i
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            data_now[2 * i]     = data_even[i];
            data_now[2 * i + 1] = data_odd[i];
            edge_now[2 * i]     = edge_odd[i];
            edge_now[2 * i + 1] = edge_even[i];
        end
    end

    // DIVIDER AND WORD REGISTER
    // The word moves on the CK2G edge where CK1G falls, so it is steady for half a CK1G
    // period on either side of the CK1G rising edge that takes it.
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            ck1g       <= 1'b0;
            data_first <= '0;
            edge_first <= '0;
            data_word  <= '0;
            edge_word  <= '0;
        end else begin
            ck1g <= ~ck1g;
            if (!ck1g) begin
                data_first <= data_now;
                edge_first <= edge_now;
            end else begin
                data_word <= {data_now, data_first};
                edge_word <= {edge_now, edge_first};
            end
        end
    end

endmodule

`default_nettype wire
