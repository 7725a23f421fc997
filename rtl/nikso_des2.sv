// Gathers two CK2G cycles of the slice streams into the loop word on the CK2G falling edge and the data and edge words on the divided clock.
`default_nettype none

module nikso_des2 (
    input  wire         ck2g,
    input  wire         rst_n,        // released on a CK2G falling edge
    input  wire  [3:0]  data_even,
    input  wire  [3:0]  data_odd,
    input  wire  [3:0]  edge_even,
    input  wire  [3:0]  edge_odd,
    output logic        ck1g,
    output logic        word_enable,  // high for the CK2G cycle that ends on the loop's edge
    output logic [7:0]  half_data,
    output logic [7:0]  half_edge,
    output logic [15:0] loop_data,
    output logic [15:0] loop_edge,
    output logic [15:0] data_word,
    output logic [15:0] edge_word
);

    logic [7:0] data_now;
    logic [7:0] edge_now;
    logic       divider;
    logic       divider_n;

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
    // CK1G leaves the divider through a gate that is drawn here as a kit cell, so that the
    // constraints can put the generated clock on it by name. The word enable is a second load
    // of the divider beside the gate.
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n)
            divider <= 1'b0;
        else
            divider <= ~divider;
    end

    assign divider_n = ~divider;

`ifdef SYNTHESIS
    (* keep *) INVx4_ASAP7_75t_L ck1g_gate (.A(divider_n), .Y(ck1g));
`else
    assign ck1g = ~divider_n;
`endif

    // WORD ENABLE
    // The divider is high for the CK2G cycle that carries a word's first half, so the falling
    // edge in it sets the enable for the next falling edge, which takes the second half.
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n)
            word_enable <= 1'b0;
        else
            word_enable <= divider;
    end

    // HALF WORD
    // The slice moves its outputs on the CK2G rising edge, so they are taken a quarter of a
    // CK2G period later, on the falling edge.
    always_ff @(negedge ck2g) begin
        half_data <= data_now;
        half_edge <= edge_now;
    end

    // LOOP WORD
    // The second half comes straight from the slice on the enabled edge, the first half from
    // the half-word register that took it a cycle earlier. CK1G takes this register once
    // before its first enabled edge, so it is reset and the half word is not.
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            loop_data <= '0;
            loop_edge <= '0;
        end else if (word_enable) begin
            loop_data <= {data_now, half_data};
            loop_edge <= {edge_now, half_edge};
        end
    end

    // WORD REGISTER
    // The word moves with CK1G, a quarter of a CK1G period after the loop word, and holds for a
    // whole CK1G period. Its two halves left the slice on the last two CK2G rising edges before it.
    always_ff @(posedge ck1g or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            data_word <= loop_data;
            edge_word <= loop_edge;
        end
    end

endmodule

`default_nettype wire
