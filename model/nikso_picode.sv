// Interpolator code register, loaded on CK2G and held at code 0 while RSTB is low.
`timescale 1ps/1fs

module nikso_picode (
    input  logic         CK2G,
    input  logic         RSTB,
    input  logic [31:0]  PIW,
    input  logic [1:0]   PIS,         // {S1, S0}
    output int           code
);

    // The latches are open for a short pulse after each CK2G rising edge and take the bus as
    // it stands when the pulse closes, so the bus must hold still from the edge until then. The
    // pulse is widest at ss_hot with the wire loads doubled, where it closes 102.9 ps after
    // CK2G (84.0 ps at the nominal load, pi_code deck with the wire loads of CK2G and the code
    // lines), and the check holds the bus to that at every corner.
    localparam real LOAD_PULSE = 103.0;  // ps

    logic [31:0] weight_bits;
    logic [1:0]  quadrant_bits;
    real         load_time, bus_time;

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
        load_time = -1.0e9;
        bus_time = -1.0e9;
    end

    // BUS HELD DURING THE LOAD PULSE
    // A move in the time slot of the edge itself is caught here when the edge ran first and at
    // the edge when the move ran first. Reset closes the pulse.
    always @(PIW or PIS) begin
        bus_time = $realtime;
        assert (bus_time - load_time >= LOAD_PULSE)
            else $error("code register: PIW or PIS moved %.1f ps after CK2G rose, inside the %.0f ps load pulse",
                        bus_time - load_time, LOAD_PULSE);
    end

    // A quadrant bit may flip only where the pair it steers carries no current on one side
    // of the load: S1 steers the w units of pair B, S0 the 32 - w units of pair A.
    always @(posedge CK2G or negedge RSTB) begin
        int weight_old, weight_new;
        if (!RSTB) begin
            weight_bits = '0;
            quadrant_bits = '0;
            code = 0;
            load_time = -1.0e9;
        end else begin
            assert (bus_time != $realtime)
                else $error("code register: PIW or PIS moved at the CK2G rising edge, inside the load pulse");
            load_time = $realtime;

            // An unknown bus leaves the code as it was, and its code checks would only repeat the
            // message. Each bus is tested on its own, since Icarus 13 finds every concatenation
            // unknown.
            if ($isunknown(PIW) || $isunknown(PIS)) begin
                $error("code register: PIW or PIS unknown (%h, %b)", PIW, PIS);
            end else begin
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
    end

endmodule
