// Code bus to the slice that follows the loop's code by at most one code each CK2G cycle.
`default_nettype none

module nikso_slew (
    input  wire         ck2g,
    input  wire         rst_n,        // synchronised to ck2g
    input  wire  [6:0]  target,       // the loop's code, from the CK1G domain
    output logic [6:0]  code,
    output logic [31:0] piw,
    output logic [1:0]  pis
);

    // The slice's code register takes the bus on each CK2G rising edge, and a load that sees
    // two codes of change moves two unit cells at once, or flips a quadrant bit while its pair
    // carries current. So the bus moves on the falling edge, one code a cycle, the shorter way
    // round the 128 codes towards the loop's code. Two cycles a word give two codes a word.
    //
    // target changes with CK1G, which rises with a CK2G rising edge, so the distance and the
    // step choice have half a CK2G cycle. The encodings of the two neighbours come from the
    // bus register alone.
    logic [6:0]  distance;
    logic        step_up;
    logic        step_down;
    logic [6:0]  code_up;
    logic [6:0]  code_down;
    logic [31:0] piw_up;
    logic [31:0] piw_down;
    logic [1:0]  pis_up;
    logic [1:0]  pis_down;

    // STEP CHOICE
    // Half way round, 64 codes, goes down.
    always_comb begin
        distance  = target - code;
        step_up   = distance != 7'd0 && !distance[6];
        step_down = distance[6];
        code_up   = code + 7'd1;
        code_down = code - 7'd1;
    end

    // NEIGHBOUR ENCODINGS
    nikso_encoder encode_up   (.code(code_up),   .piw(piw_up),   .pis(pis_up));
    nikso_encoder encode_down (.code(code_down), .piw(piw_down), .pis(pis_down));

    // BUS REGISTER
    always_ff @(negedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            piw  <= '0;
            pis  <= '0;
        end else if (step_up) begin
            code <= code_up;
            piw  <= piw_up;
            pis  <= pis_up;
        end else if (step_down) begin
            code <= code_down;
            piw  <= piw_down;
            pis  <= pis_down;
        end
    end

endmodule

`default_nettype wire
