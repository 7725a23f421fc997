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

    logic [7:0] data_now;
    logic [7:0] edge_now;
    logic [7:0] data_early;
    logic [7:0] edge_early;
    logic [7:0] data_late;
    logic [7:0] edge_late;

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

    // DIVIDER
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n)
            ck1g <= 1'b0;
        else
            ck1g <= ~ck1g;
    end

    // HALF WORDS ON THE FALLING EDGE
    // The slice moves its outputs on the CK2G rising edge, so they are taken a quarter of a
    // CK2G period later, on the falling edge. Registers that move only on falling edges can
    // feed the CK1G register below without a race against the edge that makes CK1G.
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            data_early <= '0;
            edge_early <= '0;
            data_late  <= '0;
            edge_late  <= '0;
        end else begin
            data_early <= data_late;
            edge_early <= edge_late;
            data_late  <= data_now;
            edge_late  <= edge_now;
        end
    end

    // WORD REGISTER
    // The word moves with CK1G and holds for a whole CK1G period. Its two halves left the
    // slice on the last two CK2G rising edges before it.
    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            data_word <= {data_late, data_early};
            edge_word <= {edge_late, edge_early};
        end
    end

endmodule

`default_nettype wire
