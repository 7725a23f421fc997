// Both interpolator slices as the measured phase table of the four sampler clocks.
`timescale 1ps/1fs

module nikso_pi
    import nikso_model_pkg::*;
(
    input  logic         CK0,
    input  logic         HALF,
    input  int           code,
    output real          fire [4],      // DE, DO, EE, EO firing after the CK0 edge (ps)
    output real          reference,     // last CK0 rising edge (ps)
    output real          period         // measured CK0 period (ps)
);

    real table_times [CODES][4];
    real half_times [CODES][4];
    bit  half_table = 0;
    bit  loaded = 0;
    real previous;
    bit  period_half;

    // In half-speed mode the table measured with HALF high is used when +pi_table_half names
    // one. Without it the 8 GHz table is read as phase and scaled to the 250 ps period.
    function automatic void update_fire();
        real scale = HALF ? 2.0 : 1.0;
        for (int i = 0; i < 4; i++)
            fire[i] = (HALF && half_table) ? half_times[code][i] : table_times[code][i] * scale;
    endfunction

    initial begin
        string path;
        read_pi_table(plusarg_path("pi_table"), table_times);
        if ($value$plusargs("pi_table_half=%s", path)) begin
            read_pi_table(path, half_times);
            half_table = 1;
        end
        loaded = 1;
        reference = -1.0;
        previous = -1.0;
        period = 125.0;
        update_fire();
    end

    always @(code or HALF) if (loaded) update_fire();

    // A period is checked against the mode that HALF held at the edge where it began, so a
    // change of HALF within a period takes effect from the next one.
    always @(posedge CK0) begin
        real nominal;
        nominal = period_half ? 250.0 : 125.0;
        if (previous >= 0.0) begin
            period = $realtime - previous;
            assert (period >= 0.98 * nominal && period <= 1.02 * nominal)
                else $error("interpolator: CK0 period %.3f ps, expected %.1f ps within 2%%", period, nominal);
        end
        previous = $realtime;
        reference = $realtime;
        period_half = HALF;
    end

endmodule
