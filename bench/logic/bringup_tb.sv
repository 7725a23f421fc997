// Bring-up testbench: nikso_logic on a behavioural slice, from reset to data and through idle.

`timescale 1ps / 1ps
`default_nettype none

module bringup_tb;

    // SLICE STAND-IN (mV)
    localparam real GAIN         = 20.0;
    localparam real COMP_STEP    = 0.2;
    localparam real SAMP_STEP    = 2.25;
    localparam real LIMIT        = 150.0;
    localparam real WINDOW       = 18.0;
    localparam real CENTRE_MOVE  = 1.0;
    localparam real PAD_NOISE    = 0.02;
    localparam real SAMP_NOISE   = 0.2;
    localparam real DATA_SWING   = 100.0;
    localparam real PPM          = 300.0;

    real samp_offset [4] = '{3.0, -5.0, 1.0, 6.0};    // DE, DO, EE, EO
    real front_offset = -4.2;
    string name;

    logic        ckref = 1'b0;
    logic        ck2g = 1'b0;
    logic        rst_n;
    logic        host_valid;
    logic        host_write;
    logic [5:0]  host_addr;
    logic [15:0] host_wdata;
    logic [15:0] host_rdata;
    logic [3:0]  data_even, data_odd, edge_even, edge_odd;
    logic        ck1g;
    logic [15:0] word;
    logic        word_valid;
    logic        slice_rstb, slice_en, slice_half;
    logic [1:0]  hyst;
    logic [7:0]  trimc;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic [3:0]  state;
    logic        cal_fail;
    logic        locked;

    nikso_logic dut (
        .ckref, .rst_n, .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .ck2g, .data_even, .data_odd, .edge_even, .edge_odd, .ck1g, .word, .word_valid,
        .slice_rstb, .slice_en, .slice_half, .hyst, .trimc, .trim_de, .trim_do, .trim_ee,
        .trim_eo, .piw, .pis, .state, .cal_fail, .locked
    );

    // CLOCKS
    // CKREF at 1 GHz, the recovered CK2G 300 ppm faster and running only while the divider
    // is out of reset
    always #500 ckref = ~ckref;

    initial begin
        forever begin
            #(250.0 / (1.0 + PPM * 1e-6));
            ck2g = slice_rstb ? ~ck2g : 1'b0;
        end
    end

    // FAR END AND FRONT END
    integer seed = 11;
    bit     sending;
    bit     latch_state;
    logic [6:0] prbs;
    logic [1:0] hyst_last;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    function automatic real limited(input real x);
        real e;
        e = $exp(2.0 * x / LIMIT);
        return LIMIT * (e - 1.0) / (e + 1.0);
    endfunction

    function automatic int comparator_signed(input logic [7:0] code);
        return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
    endfunction

    function automatic int sampler_signed(input logic [5:0] code);
        return code[5] ? int'(code) - 64 : int'(code);
    endfunction

    // one sampler decision on a pad level
    function automatic bit sample(input int s, input real pad);
        real trip, centre, x;
        logic [5:0] trims [4];
        trims[0] = trim_de;
        trims[1] = trim_do;
        trims[2] = trim_ee;
        trims[3] = trim_eo;
        trip   = front_offset + comparator_signed(trimc) * COMP_STEP;
        centre = trip + CENTRE_MOVE;
        pad    = pad + PAD_NOISE * gauss();
        if (hyst == 2'd0) begin
            x = limited(GAIN * (pad - trip));
        end else begin
            if (pad > centre + WINDOW / 2) latch_state = 1'b1;
            if (pad < centre - WINDOW / 2) latch_state = 1'b0;
            x = latch_state ? LIMIT : -LIMIT;
        end
        return x + SAMP_NOISE * gauss() > samp_offset[s] - sampler_signed(trims[s]) * SAMP_STEP;
    endfunction

    function automatic bit prbs_bit();
        bit next;
        next = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], next};
        return next;
    endfunction

    bit last_bit;
    bit bits [8];

    always @(posedge ck2g or negedge slice_rstb) begin
        if (!slice_rstb) begin
            data_even <= 4'd0;
            data_odd  <= 4'd0;
            edge_even <= 4'd0;
            edge_odd  <= 4'd0;
        end else begin
            if (hyst != 2'd0 && hyst_last == 2'd0)
                latch_state = CENTRE_MOVE + front_offset + comparator_signed(trimc) * COMP_STEP < 0.0;
            hyst_last <= hyst;
            for (int i = 0; i < 8; i++) bits[i] = sending ? prbs_bit() : 1'b0;
            for (int i = 0; i < 4; i++) begin
                bit previous, early, late;
                previous = i == 0 ? last_bit : bits[2*i-1];
                early    = bits[2*i];
                late     = bits[2*i+1];
                if (sending) begin
                    // the edge samplers see a crossing as a coin flip
                    edge_odd[i]  <= previous == early ? early : $random(seed) & 1;
                    data_even[i] <= sample(0, early ? DATA_SWING : -DATA_SWING);
                    edge_even[i] <= early == late ? early : $random(seed) & 1;
                    data_odd[i]  <= sample(1, late ? DATA_SWING : -DATA_SWING);
                end else begin
                    edge_odd[i]  <= sample(3, 0.0);
                    data_even[i] <= sample(0, 0.0);
                    edge_even[i] <= sample(2, 0.0);
                    data_odd[i]  <= sample(1, 0.0);
                end
            end
            last_bit = bits[7];
        end
    end

    // CODE BUS TIMING
    // The slice's code register latches for a short pulse after each CK2G rising edge.
    realtime last_rise = 0;
    int      code_moves = 0;
    int      code_moves_after_rise = 0;

    always @(posedge ck2g) last_rise = $realtime;

    // CODE BUS LOADS
    // Each CK2G load of the slice moves at most one unit cell, holds a thermometer weight,
    // and flips S0 only at weight 32 and S1 only at weight 0, where their pairs carry nothing.
    int          bus_loads = 0;
    int          bus_load_moves = 0;
    int          bus_load_max_cells = 0;
    int          bus_load_bad_flips = 0;
    int          bus_load_bad_weights = 0;
    int          bus_quadrant_flips = 0;
    logic [31:0] loaded_piw = '0;
    logic [1:0]  loaded_pis = '0;

    always @(posedge ck2g) begin
        if (slice_rstb) begin
            int cells, weight, weight_last;
            cells       = $countones(piw ^ loaded_piw);
            weight      = $countones(piw);
            weight_last = $countones(loaded_piw);
            bus_loads++;
            if (cells > 0) bus_load_moves++;
            if (cells > bus_load_max_cells) bus_load_max_cells = cells;
            if (piw != 32'((64'd1 << weight) - 64'd1)) bus_load_bad_weights++;
            if (pis != loaded_pis) bus_quadrant_flips++;
            if ((pis[0] ^ loaded_pis[0]) && weight != 32 && weight_last != 32) bus_load_bad_flips++;
            if ((pis[1] ^ loaded_pis[1]) && weight != 0 && weight_last != 0) bus_load_bad_flips++;
            loaded_piw = piw;
            loaded_pis = pis;
        end
    end

    always @({pis, piw}) begin
        if (slice_rstb) begin
            code_moves++;
            if ($realtime - last_rise < 100.0) code_moves_after_rise++;
        end
    end

    // GAIN SCHEDULE
    // gains taken by the loop in order, as decimal digits, and the voted words at each change
    int gain_schedule = 0;
    int gain_changes = 0;
    int gain_change_words [2];
    logic [3:0] gain_last = 4'd0;

    always @(posedge ck1g) begin
        if (dut.track_loop && dut.integral_gain != gain_last) begin
            gain_schedule = 10 * gain_schedule + int'(dut.integral_gain);
            if (gain_changes > 0 && gain_changes <= 2)
                gain_change_words[gain_changes - 1] = int'(dut.voted_words);
            gain_changes++;
            gain_last = dut.integral_gain;
        end
    end

    // HOST
    task automatic host(input logic write, input logic [5:0] address, input logic [15:0] value,
                        output logic [15:0] result);
        @(negedge ckref);
        host_valid = 1'b1;
        host_write = write;
        host_addr  = address;
        host_wdata = value;
        @(negedge ckref);
        host_valid = 1'b0;
        host_write = 1'b0;
        result = host_rdata;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit_ns, output int waited_ns);
        waited_ns = 0;
        while (state != wanted && waited_ns < limit_ns) begin
            @(posedge ckref);
            waited_ns++;
        end
    endtask

    logic [15:0] value;
    logic [15:0] comparator_read;
    logic [15:0] data_trims_read;
    logic [15:0] edge_trims_read;
    int          waited;
    int          calibrated_ns;
    int          visited [16];

    always @(posedge ckref) visited[state]++;

    initial begin
        rst_n = 1'b0;
        host_valid = 1'b0;
        host_write = 1'b0;
        host_addr = 6'd0;
        host_wdata = 16'd0;
        sending = 1'b0;
        prbs = 7'h5a;
        hyst_last = 2'd2;
        latch_state = 1'b0;
        for (int i = 0; i < 16; i++) visited[i] = 0;
        #2300 rst_n = 1'b1;
        #10000;

        // FAILING CALIBRATIONS
        // an offset beyond the comparator range, or data from the far end during calibration
        if (!$value$plusargs("case=%s", name)) name = "nominal";
        if (name != "nominal") begin
            if (name == "offset") front_offset = 40.0;
            host(1'b1, 6'h00, 16'h0001, value);
            wait_state(4'd2, 40000, waited);
            if (name == "data") sending = 1'b1;
            wait_state(4'd7, 40000, waited);
            host(1'b0, 6'h01, 16'd0, value);
            $display("case = %s", name);
            $display("final_state = %0d", state);
            $display("final_cal_fail = %0d", cal_fail);
            $display("status_cal_fail = %0d", value[4]);
            $display("status_fault_state = %0d", value[11:8]);
            $display("locked = %0d", locked);
            $finish;
        end

        // BRING-UP ON AN IDLE LINE
        host(1'b1, 6'h00, 16'h0001, value);
        wait_state(4'd3, 40000, waited);
        calibrated_ns = waited;
        $display("calibrated_ns = %0d", calibrated_ns);
        $display("calibrated_state = %0d", state);
        $display("cal_fail = %0d", cal_fail);

        // DATA FROM THE FAR END
        repeat (500) @(posedge ckref);
        $display("acquire_waits = %0d", state == 4'd3);
        sending = 1'b1;
        wait_state(4'd5, 40000, waited);
        $display("locked_ns = %0d", waited);
        $display("locked = %0d", locked);
        repeat (2000) @(posedge ckref);
        $display("word_valid = %0d", word_valid);

        // READBACK AND A WRITE THAT CROSSES AT 300 PPM
        host(1'b0, 6'h10, 16'd0, comparator_read);
        host(1'b0, 6'h11, 16'd0, data_trims_read);
        host(1'b0, 6'h12, 16'd0, edge_trims_read);
        $display("readback_matches = %0d",
                 comparator_read[7:0] == trimc && data_trims_read == {2'd0, trim_do, 2'd0, trim_de}
                 && edge_trims_read == {2'd0, trim_eo, 2'd0, trim_ee});
        $display("trimc_cal = %0d", comparator_signed(comparator_read[15:8]));
        $display("trimc = %0d", comparator_signed(trimc));
        $display("tracking_gain = %0d", dut.integral_gain);
        $display("gain_schedule = %0d", gain_schedule);
        $display("middle_from_words = %0d", gain_change_words[0]);
        $display("track_from_words = %0d", gain_change_words[1]);
        host(1'b1, 6'h08, 16'h0027, value);
        repeat (50) @(posedge ckref);
        $display("integral_gain_arrived = %0d",
                 dut.acquire_gain_2g == 4'd7 && dut.track_gain_2g == 4'd2 && dut.integral_gain == 4'd2);
        host(1'b0, 6'h15, 16'd0, value);
        $display("errors_before_idle = %0d", value);

        // IDLE AND RETURN
        sending = 1'b0;
        wait_state(4'd6, 1000, waited);
        $display("idle_entered_ns = %0d", waited);
        @(posedge ckref);
        host(1'b0, 6'h01, 16'd0, value);
        $display("idle_status = %0d", value[6]);
        repeat (3000) @(posedge ckref);
        sending = 1'b1;
        wait_state(4'd5, 40000, waited);
        $display("relocked_ns = %0d", waited);
        $display("final_state = %0d", state);
        $display("final_cal_fail = %0d", cal_fail);
        $display("visited_error = %0d", visited[7]);
        $display("visited_idle = %0d", visited[6] > 0);
        $display("code_moves = %0d", code_moves);
        $display("code_moves_after_rise = %0d", code_moves_after_rise);
        $display("bus_loads = %0d", bus_loads);
        $display("bus_load_moves = %0d", bus_load_moves);
        $display("bus_load_max_cells = %0d", bus_load_max_cells);
        $display("bus_load_bad_flips = %0d", bus_load_bad_flips);
        $display("bus_load_bad_weights = %0d", bus_load_bad_weights);
        $display("bus_quadrant_flips = %0d", bus_quadrant_flips);
        $finish;
    end

endmodule

`default_nettype wire
