// Interpolator code to the slice's unit-cell and quadrant pins.
`default_nettype none

module nikso_encoder (
    input  wire  [6:0]  code,
    output logic [31:0] piw,
    output logic [1:0]  pis
);

    // Reflected thermometer weight and Gray quadrant bits: each step moves one unit cell,
    // and a quadrant bit flips only while the pair that it steers carries no unit.
    logic [5:0] weight;

    always_comb begin
        weight = code[5] ? 6'd32 - {1'b0, code[4:0]} : {1'b0, code[4:0]};
        for (int i = 0; i < 32; i++)
            piw[i] = 6'(i) < weight;
        pis[0] = code[6] ^ code[5];
        pis[1] = code[6];
    end

endmodule

`default_nettype wire
