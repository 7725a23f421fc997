// Interpolator code register, loaded on CK2G and held at code 0 while RSTB is low.
`timescale 1ps/1fs

module nikso_picode (
    input  logic         CK2G,
    input  logic         RSTB,
    input  logic [31:0]  PIW,
    input  logic [1:0]   PIS,         // {S1, S0}
    output int           code
);

    logic [31:0] weight_bits;
    logic [1:0]  quadrant_bits;

    function automatic int decode(int weight, logic [1:0] select);
        int quadrant;
        case (select)
            2'b00: quadrant = 0;
            2'b01: quadrant = 1;
            2'b11: quadrant = 2;
            default: quadrant = 3;
        endcase
        return (quadrant * 32 + ((quadrant % 2 == 0) ? weight : 32 - weight)) % 128;
    endfunction

    initial begin
        weight_bits = '0;
        quadrant_bits = '0;
        code = 0;
    end

    // A quadrant bit may flip only where the pair it steers carries no current on one side
    // of the load: S1 steers the w units of pair B, S0 the 32 - w units of pair A.
    always @(posedge CK2G or negedge RSTB) begin
        int weight_old, weight_new;
        if (!RSTB) begin
            weight_bits = '0;
            quadrant_bits = '0;
            code = 0;
        end else begin
            assert (!$isunknown({PIW, PIS})) else $error("code register: PIW or PIS unknown (%h, %b)", PIW, PIS);
            assert (((33'(PIW) + 33'd1) & 33'(PIW)) == 33'd0)
                else $error("code register: weight %h is not a thermometer code", PIW);
            weight_old = $countones(weight_bits);
            weight_new = $countones(PIW);
            assert (PIS != ~quadrant_bits)
                else $error("code register: both quadrant bits flip at once (%b to %b)", quadrant_bits, PIS);
            if (PIS[1] != quadrant_bits[1])
                assert (weight_old == 0 || weight_new == 0)
                    else $error("code register: S1 flips at weight %0d to %0d", weight_old, weight_new);
            if (PIS[0] != quadrant_bits[0])
                assert (weight_old == 32 || weight_new == 32)
                    else $error("code register: S0 flips at weight %0d to %0d", weight_old, weight_new);
            weight_bits = PIW;
            quadrant_bits = PIS;
            code = decode(weight_new, PIS);
        end
    end

endmodule
