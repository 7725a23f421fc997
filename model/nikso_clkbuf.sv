// Clock buffer: CK rises at one firing time of the table and falls at the other.
`timescale 1ps/1fs

module nikso_clkbuf (
    input  logic         CK0,
    input  real          rise_phase,    // after the CK0 edge (ps)
    input  real          fall_phase,
    input  real          reference,
    input  real          period,
    output logic         CK,
    output logic         CKB
);

    assign CKB = ~CK;

    // Edges are placed on the time nearest to the previous edge plus a period, so a code
    // step across the 127 to 0 wrap moves the clock by one code and never drops a pulse.
    function automatic real nearest(real guess, real phase);
        real base = reference + phase;
        return base + $floor((guess - base) / period + 0.5) * period;
    endfunction

    initial begin
        real rise, fall, now;
        CK = 1'b0;
        @(posedge CK0);
        rise = nearest($realtime + period, rise_phase);
        forever begin
            now = $realtime;
            if (now - reference > 2.5 * period) begin
                // bench clocks stopped
                CK = 1'b0;
                @(posedge CK0);
                rise = nearest($realtime + period, rise_phase);
                continue;
            end
            while (rise <= now) rise += period;
            #(rise - now);
            CK = 1'b1;
            fall = nearest(rise + period / 2.0, fall_phase);
            while (fall <= rise) fall += period;
            #(fall - $realtime);
            CK = 1'b0;
            rise = nearest(rise + period, rise_phase);
        end
    end

endmodule
