// Front-end model on slow pad ramps: trip points and the static gain.
`timescale 1ps/1fs

module frontend_tb;
    import nikso_model_pkg::*;

    real    PADP = 0.45, PADN = 0.45, IREF = 20.0e-6, VDD = 0.70;
    logic   EN = 1, CKD = 0, CKE = 0;
    logic [1:0] HYST;
    logic [7:0] TRIMC;
    real    history [RING];
    longint newest;
    real    out;

    nikso_frontend frontend (.*);

    real step, pad, trip_up, trip_down, previous;
    int  code, hyst;

    // wake-ups as the clock buffers would give them
    always #31.25 CKD = ~CKD;

    task automatic ramp(real from, real to, real duration);
        longint steps = longint'(duration / step);
        longint first = longint'($realtime / step) + 1;
        for (longint n = first; n < first + steps; n++) begin
            #(n * step - $realtime);
            pad = from + (to - from) * (n - first + 1) / steps;
            PADP = 0.45 + pad / 2.0;
            PADN = 0.45 - pad / 2.0;
            #1;
            if (previous <= 0.0 && out > 0.0 && from < to) trip_up = pad;
            if (previous >= 0.0 && out < 0.0 && from > to) trip_down = pad;
            previous = out;
        end
    endtask

    initial begin
        step = pad_step();
        code = plusarg_int("trimc", 0);
        hyst = plusarg_int("hyst", 2);
        HYST = 2'(hyst);
        TRIMC = {code < 0 ? 1'b1 : 1'b0, 7'(code < 0 ? -code : code)};
        previous = 0.0;
        trip_up = 1.0;
        trip_down = 1.0;
        ramp(0.0, -0.03, 10000.0);
        ramp(-0.03, 0.03, 600000.0);
        ramp(0.03, -0.03, 600000.0);
        $display("trip_up_mv = %.4f", trip_up * 1.0e3);
        $display("trip_down_mv = %.4f", trip_down * 1.0e3);
        ramp(-0.03, 0.002, 10000.0);
        #100000;
        $display("out_at_2mv = %.6f", out);
        ramp(0.002, 0.03, 10000.0);
        #100000;
        $display("out_at_30mv = %.6f", out);
        $finish;
    end

endmodule
