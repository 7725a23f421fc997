// Model testbench: the logic closed around the slice model, with far end, clocks and host bus.
`timescale 1ps/1fs

module model_top;
    import nikso_model_pkg::*;

    import "DPI-C" function real nikso_cpu_seconds();

    // RUN OPTIONS
    bit    half, prbs31, fixed, eye_mode, data_after_cal, half_restart;
    int    bits_wanted, fixed_code, seed, steps_per_quarter, idle_after_words, words_after_idle;
    real   ui, period, clock_error, step, quarter_steps, ppm, sj_uipp, sj_hz, rj_ui, vdd, common_mode;
    real   data_start, data_stop, idle_start, idle_end, idle_length, lock_timeout;
    string trace_path, eye_out_path, eye_bits_path, word_trace_path;

    initial begin
        half = $test$plusargs("half");
        prbs31 = $test$plusargs("prbs31");
        fixed = $value$plusargs("code=%d", fixed_code);
        eye_mode = $value$plusargs("eye_out=%s", eye_out_path);
        // A run of the logic starts at full speed and sets the half-speed bit later.
        half_restart = half && !fixed && !eye_mode && !$test$plusargs("piw=");
        period = (half && !half_restart) ? 250.0 : 125.0;
        ui = period / 2.0;
        clock_error = plusarg_real("clock_error", 0.0);
        step = pad_step();
        quarter_steps = 125.0 * (1.0 + clock_error) / 4.0 / step;
        steps_per_quarter = (quarter_steps - $floor(quarter_steps + 0.5) < 1.0e-9
                             && quarter_steps - $floor(quarter_steps + 0.5) > -1.0e-9)
                            ? int'($floor(quarter_steps + 0.5)) : 0;
        seed = plusarg_int("seed", 1);
        bits_wanted = plusarg_int("bits", 100000);
        ppm = plusarg_real("ppm", 0.0);
        sj_uipp = plusarg_real("sj_uipp", 0.0);
        sj_hz = plusarg_real("sj_hz", 4.0e6);
        rj_ui = plusarg_real("rj_ui", 0.0);
        vdd = plusarg_real("vdd", 0.70);
        common_mode = plusarg_real("vcm", 0.45);
        data_start = plusarg_real("data_start", 2000.0) * 1000.0;
        data_after_cal = 0;
        data_stop = 1.0e15;
        clock_half = half && !half_restart;
        idle_length = plusarg_real("idle_ns", 0.0) * 1000.0;
        idle_start = plusarg_real("idle_start", -1.0) * 1000.0;
        idle_end = idle_start + idle_length;
        idle_after_words = plusarg_int("idle_after_words", -1);
        words_after_idle = plusarg_int("words_after_idle", 1200);
        lock_timeout = plusarg_real("lock_timeout", 20000.0) * 1000.0;
        if (!$value$plusargs("word_trace=%s", word_trace_path)) word_trace_path = "";
        if (idle_after_words >= 0 && (idle_start >= 0.0 || idle_length <= 0.0 || fixed || eye_mode || half))
            $fatal(1, "bench: +idle_after_words needs +idle_ns, a run of the logic at full speed and no +idle_start");
        if (eye_mode && !$value$plusargs("eye_bits=%s", eye_bits_path))
            $fatal(1, "bench: +eye_out needs +eye_bits");
        if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";

        // A training run without +data_start keeps the line idle until calibration is done.
        if (!fixed && !eye_mode && !$test$plusargs("data_start=")) begin
            data_after_cal = 1;
            data_start = 1.0e12;
        end
        if (data_start < 0.0 || data_start / ui - $floor(data_start / ui + 0.5) > 1.0e-9
            || data_start / ui - $floor(data_start / ui + 0.5) < -1.0e-9)
            $fatal(1, "bench: +data_start must be a multiple of the UI in ns");
    end

    // BENCH CLOCKS
    logic CK0 = 0, CK90 = 0, CK180 = 0, CK270 = 0, ckref = 0;
    logic slice_half;

    // CK0 rises once a period, the others follow a quarter period apart. When the pad grid
    // holds the quarter points the far end's process moves the clocks too, which saves a
    // process wake-up at each of them. CKREF stays at 1 GHz in both modes.
    longint quarter_index = 0, next_quarter_step = 0;
    real    next_quarter_time = 0.0;
    int     ckref_quarters = 0;
    bit     clock_half = 0;

    function automatic real quarter_length();
        return (clock_half ? 250.0 : 125.0) * (1.0 + clock_error) / 4.0;
    endfunction

    // The clocks follow the HALF pin from the next CK0 rising edge, and the far end with them.
    function automatic void clock_quarter();
        if (quarter_index % 4 == 0 && (slice_half === 1'b1) != clock_half) begin
            clock_half = slice_half === 1'b1;
            far_end_rate(clock_half);
        end
        case (quarter_index % 4)
            0: begin CK0 = 1; CK180 = 0; end
            1: begin CK90 = 1; CK270 = 0; end
            2: begin CK0 = 0; CK180 = 1; end
            default: begin CK90 = 0; CK270 = 1; end
        endcase
        if (ckref_quarters == 0) ckref = ~ckref;
        ckref_quarters++;
        if (ckref_quarters >= (clock_half ? 8 : 16)) ckref_quarters = 0;
        quarter_index++;
        next_quarter_step += steps_per_quarter * (clock_half ? 2 : 1);
        next_quarter_time += quarter_length();
    endfunction

    initial begin
        #0;
        if (steps_per_quarter == 0) forever begin
            clock_quarter();
            #(next_quarter_time - $realtime);
        end
    end

    // LOGIC AND SLICE
    logic        rst_n = 0;
    logic        host_valid = 0, host_write = 0;
    logic [5:0]  host_addr = '0;
    logic [15:0] host_wdata = '0, host_rdata;
    logic        ck2g, ck1g, word_valid;
    logic [15:0] word;
    logic [3:0]  data_even, data_odd, edge_even, edge_odd;
    logic        logic_rstb, logic_en, logic_half;
    logic [1:0]  logic_hyst;
    logic [7:0]  logic_trimc;
    logic [5:0]  logic_trim_de, logic_trim_do, logic_trim_ee, logic_trim_eo;
    logic [31:0] logic_piw;
    logic [1:0]  logic_pis;
    logic [3:0]  state;
    logic        cal_fail, locked;

    nikso_logic logic_top (
        .ckref, .rst_n, .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .ck2g, .data_even, .data_odd, .edge_even, .edge_odd, .ck1g, .word, .word_valid,
        .slice_rstb(logic_rstb), .slice_en(logic_en), .slice_half(logic_half), .hyst(logic_hyst),
        .trimc(logic_trimc), .trim_de(logic_trim_de), .trim_do(logic_trim_do),
        .trim_ee(logic_trim_ee), .trim_eo(logic_trim_eo), .piw(logic_piw), .pis(logic_pis),
        .state, .cal_fail, .locked
    );

    // A fixed code or trim on the command line replaces the logic's output to the slice.
    logic [1:0]  bench_hyst;
    logic [7:0]  bench_trimc;
    logic [5:0]  bench_trim [4];
    logic [31:0] bench_piw;
    logic [1:0]  bench_pis;
    bit          force_hyst, force_trimc, force_trim [4], force_code;

    function automatic logic [7:0] sign_magnitude(int value);
        int magnitude = value < 0 ? -value : value;
        if (magnitude > 127) $fatal(1, "bench: comparator trim %0d out of range", value);
        return {value < 0 ? 1'b1 : 1'b0, 7'(magnitude)};
    endfunction

    function automatic void code_pins(int code, output logic [31:0] weight_bits, output logic [1:0] quadrant_bits);
        int quadrant = code / 32, rest = code % 32, weight;
        weight = (quadrant % 2 == 0) ? rest : 32 - rest;
        weight_bits = (weight == 32) ? '1 : ((32'd1 << weight) - 32'd1);
        case (quadrant)
            0: quadrant_bits = 2'b00;
            1: quadrant_bits = 2'b01;
            2: quadrant_bits = 2'b11;
            default: quadrant_bits = 2'b10;
        endcase
    endfunction

    initial begin
        int value;
        string names [4] = '{"trimde", "trimdo", "trimee", "trimeo"};
        logic [63:0] raw;
        #0;
        // A fixed-code or eye run never starts the logic, so the bench sets every code.
        force_hyst = $value$plusargs("hyst=%d", value) || fixed || eye_mode;
        bench_hyst = $value$plusargs("hyst=%d", value) ? 2'(value) : 2'd2;
        force_trimc = $value$plusargs("trimc=%d", value) || fixed || eye_mode;
        bench_trimc = $value$plusargs("trimc=%d", value) ? sign_magnitude(value) : '0;
        for (int i = 0; i < 4; i++) begin
            force_trim[i] = $value$plusargs({names[i], "=%d"}, value) || fixed || eye_mode;
            if (!$value$plusargs({names[i], "=%d"}, value)) value = 0;
            if (force_trim[i] && (value < -32 || value > 31)) $fatal(1, "bench: sampler trim %0d out of range", value);
            bench_trim[i] = force_trim[i] ? 6'(value) : '0;
        end
        force_code = fixed;
        code_pins(0, bench_piw, bench_pis);
        if (fixed && (fixed_code < 0 || fixed_code > 127)) $fatal(1, "bench: +code must be 0 to 127");
        if ($value$plusargs("piw=%h", raw)) begin
            force_code = 1;
            fixed = 1;
            fixed_code = -1;
            bench_piw = raw[31:0];
            bench_pis = $value$plusargs("pis=%d", value) ? 2'(value) : 2'b00;
        end
    end

    // A fixed code is reached one step a CK2G cycle from code 0, as the logic would move it.
    int bench_code = 0;

    always @(negedge ck2g) begin
        if (force_code && fixed_code >= 0 && bench_code != fixed_code) begin
            bench_code = (bench_code + 1) % 128;
            code_pins(bench_code, bench_piw, bench_pis);
        end
    end

    real         PADP, PADN, IREF, VDD, VSS;
    logic        slice_rstb, slice_en;

    assign slice_rstb = fixed ? rst_n : logic_rstb;
    assign slice_en = fixed ? 1'b1 : logic_en;
    assign slice_half = (fixed || eye_mode) ? half : logic_half;

    nikso_rx_model dut (
        .PADP, .PADN, .CK0, .CK90, .CK180, .CK270, .IREF, .RSTB(slice_rstb), .EN(slice_en),
        .HALF(slice_half), .HYST(force_hyst ? bench_hyst : logic_hyst),
        .TRIMC(force_trimc ? bench_trimc : logic_trimc),
        .TRIMDE(force_trim[0] ? bench_trim[0] : logic_trim_de),
        .TRIMDO(force_trim[1] ? bench_trim[1] : logic_trim_do),
        .TRIMEE(force_trim[2] ? bench_trim[2] : logic_trim_ee),
        .TRIMEO(force_trim[3] ? bench_trim[3] : logic_trim_eo),
        .PIW(force_code ? bench_piw : logic_piw), .PIS(force_code ? bench_pis : logic_pis),
        .DE(data_even), .DO(data_odd), .EE(edge_even), .EO(edge_odd), .CK2G(ck2g),
        .VDD, .VSS
    );

    initial begin
        IREF = plusarg_real("iref_ua", 20.0) * 1.0e-6;
        VDD = vdd;
        VSS = 0.0;
        PADP = common_mode;
        PADN = common_mode;
    end

    // FAR END
    // Bit k leaves the far end at t_k and the pad is pad_v0 plus the pulse response of every
    // bit still ringing. With the driver off the line sits at 0 V differential, the level of
    // a steady run of bits at idle_level = -pad_v0 / (pulse area / UI).
    localparam int LAUNCHES = 512;
    localparam int PULSE_SAMPLES = 16384;

    real    pulse [PULSE_SAMPLES];
    real    pulse_half [PULSE_SAMPLES];
    int     pulse_samples, pulse_half_samples;
    real    pulse_step, pulse_rate, pulse_length, pad_v0, idle_level;
    real    launch_time [LAUNCHES];
    bit     launch_bit [LAUNCHES];
    bit     launch_driven [LAUNCHES];
    int     launch_head, launch_count, idle_count;
    longint next_bit;
    longint unsigned prbs_state, jitter_random;
    bit     eye_bits [$];
    int     eye_file;

    function automatic bit prbs_next();
        bit value;
        if (prbs31) begin
            value = prbs_state[30] ^ prbs_state[27];
            prbs_state = ((prbs_state << 1) | 64'(value)) & 64'h7fffffff;
        end else begin
            value = prbs_state[6] ^ prbs_state[5];
            prbs_state = ((prbs_state << 1) | 64'(value)) & 64'h7f;
        end
        return value;
    endfunction

    function automatic real far_ui();
        return ui * (1.0 - ppm * 1.0e-6);
    endfunction

    function automatic real nominal_launch(longint k);
        return data_start + k * far_ui();
    endfunction

    // The first bit to launch is the one whose pulse still rings at the time given.
    function automatic longint first_launch(real now);
        return -longint'($ceil((data_start - now + pulse_length) / far_ui())) - 2;
    endfunction

    function automatic bit is_idle(real time_ps);
        return time_ps < data_start || time_ps >= data_stop
               || (idle_start >= 0.0 && time_ps >= idle_start && time_ps < idle_end);
    endfunction

    function automatic void launch(longint k);
        real nominal = nominal_launch(k);
        bit data_bit = 0;
        int slot;
        if (k >= 0) begin
            if (eye_mode) data_bit = (k < eye_bits.size()) ? eye_bits[k] : 1'b0;
            else data_bit = prbs_next();
        end
        if (launch_count == LAUNCHES) $fatal(1, "bench: pulse longer than the launch buffer");
        slot = (launch_head + launch_count) & (LAUNCHES - 1);
        launch_time[slot] = nominal + sj_uipp / 2.0 * ui * $sin(6.283185307179586 * sj_hz * nominal * 1.0e-12)
                            + rj_ui * ui * gauss(jitter_random);
        launch_bit[slot] = data_bit;
        launch_driven[slot] = !(is_idle(nominal) || (eye_mode && k >= eye_bits.size()));
        idle_count += !launch_driven[slot];
        launch_count++;
    endfunction

    // Truncation floors the non-negative position without a rounding call.
    function automatic real pulse_at(real offset);
        real position;
        int index;
        if (offset < 0.0) return 0.0;
        position = offset * pulse_rate;
        index = $rtoi(position);
        if (index >= pulse_samples) return 0.0;
        return pulse[index] + (position - index) * (pulse[index + 1] - pulse[index]);
    endfunction

    // With every ringing bit driven only the ones are summed, and with none driven the line
    // is at 0 V. Across a change of the driver the pad is summed against the idle level.
    function automatic real pad_voltage(real now);
        real total;
        int slot;
        while (nominal_launch(next_bit) - ui <= now) begin
            launch(next_bit);
            next_bit++;
        end
        while (launch_count > 0 && now - launch_time[launch_head] >= pulse_length) begin
            idle_count -= !launch_driven[launch_head];
            launch_head = (launch_head + 1) & (LAUNCHES - 1);
            launch_count--;
        end
        if (idle_count == launch_count) return 0.0;
        if (idle_count == 0) begin
            total = pad_v0;
            for (int i = 0; i < launch_count; i++) begin
                slot = (launch_head + i) & (LAUNCHES - 1);
                if (launch_bit[slot]) total += pulse_at(now - launch_time[slot]);
            end
        end else begin
            total = 0.0;
            for (int i = 0; i < launch_count; i++) begin
                slot = (launch_head + i) & (LAUNCHES - 1);
                if (launch_driven[slot])
                    total += ((launch_bit[slot] ? 1.0 : 0.0) - idle_level) * pulse_at(now - launch_time[slot]);
            end
        end
        return total;
    endfunction

    function automatic void read_eye_bits(string path);
        int fd, value;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "bench: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line = strip_comment(line);
            if (blank(line)) continue;
            if ($sscanf(line, "%d", value) != 1 || !(value inside {0, 1}))
                $fatal(1, "bench: %s holds a line that is not 0 or 1", path);
            eye_bits.push_back(value[0]);
        end
        $fclose(fd);
        if (eye_bits.size() == 0) $fatal(1, "bench: %s holds no bits", path);
    endfunction

    function automatic void set_pulse_figures();
        real area = 0.0;
        pulse_length = (pulse_samples - 1) * pulse_step;
        for (int i = 0; i < pulse_samples; i++) area += pulse[i];
        area *= pulse_step / ui;
        if (area <= 0.0) $fatal(1, "bench: pulse response has no positive area");
        idle_level = -pad_v0 / area;
    endfunction

    // The half-speed bit changes the line rate only while the far end is off, and the far end
    // then waits for start_data.
    function automatic void far_end_rate(bit half_rate);
        if (idle_count != launch_count) $fatal(1, "bench: HALF changed while the line carries data");
        if (!half_rate || !half_restart) $fatal(1, "bench: HALF changed in a run that does not restart at half speed");
        ui = 125.0;
        pulse_samples = pulse_half_samples;
        for (int i = 0; i < pulse_samples; i++) pulse[i] = pulse_half[i];
        pulse[pulse_samples] = 0.0;
        set_pulse_figures();
        launch_head = 0;
        launch_count = 0;
        idle_count = 0;
        data_start = 1.0e12;
        data_stop = 1.0e15;
        next_bit = first_launch($realtime);
    endfunction

    initial begin
        real samples [$];
        longint n;
        longint last_written;
        real vpad;
        #0;
        pulse_step = param("pulse_step_s") * PS;
        if (pulse_step <= 0.0) $fatal(1, "bench: pulse_step_s must be positive");
        pulse_rate = 1.0 / pulse_step;
        pad_v0 = param("pad_v0");
        read_column(plusarg_path("pulse"), samples);
        if (samples.size() >= PULSE_SAMPLES) $fatal(1, "bench: pulse longer than %0d samples", PULSE_SAMPLES - 1);
        pulse_samples = samples.size();
        foreach (samples[i]) pulse[i] = samples[i];
        pulse[pulse_samples] = 0.0;
        set_pulse_figures();
        if (half_restart) begin
            read_column(plusarg_path("pulse_8g"), samples);
            if (samples.size() >= PULSE_SAMPLES)
                $fatal(1, "bench: 8 Gb/s pulse longer than %0d samples", PULSE_SAMPLES - 1);
            pulse_half_samples = samples.size();
            foreach (samples[i]) pulse_half[i] = samples[i];
        end
        if (eye_mode) read_eye_bits(eye_bits_path);
        prbs_state = prbs31 ? 64'h7fffffff : 64'h7f;
        jitter_random = seed_stream(100);
        launch_head = 0;
        launch_count = 0;
        idle_count = 0;
        next_bit = first_launch(0.0);
        if (eye_mode) begin
            eye_file = $fopen(eye_out_path, "w");
            if (eye_file == 0) $fatal(1, "bench: cannot write %s", eye_out_path);
            $fdisplay(eye_file, "# time_s sampler_input_v");
        end

        last_written = -1;
        n = 0;
        forever begin
            if (steps_per_quarter > 0 && n == next_quarter_step) clock_quarter();
            vpad = pad_voltage($realtime);
            PADP = common_mode + vpad / 2.0;
            PADN = common_mode - vpad / 2.0;
            while (eye_mode && dut.newest > last_written) begin
                last_written++;
                $fdisplay(eye_file, "%.6e %.6e", (last_written * step + dut.frontend.delay) * 1.0e-12,
                          dut.history[int'(last_written) & (RING - 1)]);
            end
            n++;
            #(n * step - $realtime);
        end
    end

    // Data starts on a UI boundary 20 ns after the call. Launches before it are idle and add
    // nothing to the pad, so the far end only has to be pointed at the new start.
    task automatic start_data();
        data_start = ui * $ceil(($realtime + 20000.0) / ui);
        data_stop = 1.0e15;
        next_bit = first_launch($realtime);
        check_from = data_start + 3000.0;
    endtask

    // BENCH CHECKER
    // DE and DO of each CK2G word against the far end's PRBS. The checker seeds a replica
    // from 64 error-free received bits and then only compares, so an error counts once and a
    // slip after an idle shows as errors rather than a new alignment.
    longint unsigned received, replica;
    int     good_run;
    bit     checker_synced;
    longint bench_errors, bench_bits, errors_after_idle, bits_after_idle, errors_returning;
    real    check_from;

    function automatic bit predicted(longint unsigned history_bits);
        return prbs31 ? (history_bits[30] ^ history_bits[27]) : (history_bits[6] ^ history_bits[5]);
    endfunction

    function automatic bit masked(real now);
        // path delay of the channel and slice, then 64 words after the idle ends
        return now < check_from || (idle_start >= 0.0 && now >= idle_start && now < returned());
    endfunction

    function automatic real returned();
        return idle_end + 3000.0 + 64.0 * 16.0 * ui;
    endfunction

    function automatic void checker_restart();
        good_run = 0;
        checker_synced = 0;
        bench_errors = 0;
        bench_bits = 0;
    endfunction

    initial begin
        received = 0;
        replica = 0;
        good_run = 0;
        checker_synced = 0;
        bench_errors = 0;
        bench_bits = 0;
        errors_after_idle = 0;
        bits_after_idle = 0;
        errors_returning = 0;
        #0;
        check_from = data_start + 3000.0;
    end

    always @(posedge ck2g) begin
        bit value, expected;
        real now;
        now = $realtime;
        if (!eye_mode && now >= check_from) begin
            for (int i = 0; i < 8; i++) begin
                value = (i % 2 == 0) ? data_even[i / 2] : data_odd[i / 2];
                if (!checker_synced) begin
                    good_run = (value == predicted(received)) ? good_run + 1 : 0;
                    received = (received << 1) | 64'(value);
                    if (good_run >= 64 && received[63:0] != 0) begin
                        checker_synced = 1;
                        replica = received;
                    end
                end else begin
                    expected = predicted(replica);
                    replica = (replica << 1) | 64'(expected);
                    if (idle_start >= 0.0 && now >= idle_end + 3000.0 && now < returned()) begin
                        errors_returning += (value != expected);
                    end else if (!masked(now)) begin
                        bench_bits++;
                        bench_errors += (value != expected);
                        if (idle_start >= 0.0 && now >= idle_end) begin
                            bits_after_idle++;
                            errors_after_idle += (value != expected);
                        end
                    end
                end
            end
        end
    end

    // HOST BUS
    // One transfer a CKREF cycle, driven on the falling edge; read data is taken a cycle later.
    localparam logic [5:0] REG_CONTROL = 6'h00;
    localparam logic [5:0] REG_TIMEOUT_CAL = 6'h04;
    localparam logic [5:0] REG_TIMEOUT_ACQUIRE = 6'h05;
    localparam logic [5:0] REG_TIMEOUT_LOCK = 6'h06;
    localparam logic [5:0] REG_CALIBRATION = 6'h07;
    localparam logic [5:0] REG_LOOP_GAIN = 6'h08;
    localparam logic [5:0] REG_FREQUENCY = 6'h14;
    localparam logic [5:0] REG_ERRORS = 6'h15;

    task automatic host_transfer(input bit write, input logic [5:0] address, input logic [15:0] data,
                                 output logic [15:0] result);
        @(negedge ckref);
        host_valid = 1;
        host_write = write;
        host_addr = address;
        host_wdata = data;
        @(negedge ckref);
        host_valid = 0;
        host_write = 0;
        @(negedge ckref);
        result = host_rdata;
    endtask

    task automatic register_write(input logic [5:0] address, input logic [15:0] data);
        logic [15:0] unused;
        host_transfer(1, address, data, unused);
    endtask

    task automatic register_read(input logic [5:0] address, output logic [15:0] data);
        host_transfer(0, address, '0, data);
    endtask

    // TRACE
    int trace_file;
    longint ck2g_count = 0;

    initial begin
        trace_file = 0;
        #0;
        if (trace_path != "") begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "bench: cannot write %s", trace_path);
            $fdisplay(trace_file, "# time_ns state code frequency trimc trim_de trim_do trim_ee trim_eo locked");
        end
    end

    // every 64 words of 16 bits, one word a CKREF cycle; the integrator is read from the
    // loop itself so that the trace never holds the host bus
    initial begin
        #1;
        if (trace_file != 0) forever begin
            repeat (64) @(posedge ckref);
            $fdisplay(trace_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, state, dut.code,
                      logic_top.cdr.frequency, signed_trimc(dut.TRIMC), $signed(dut.TRIMDE), $signed(dut.TRIMDO),
                      $signed(dut.TRIMEE), $signed(dut.TRIMEO), locked);
        end
    end

    function automatic int signed_trimc(logic [7:0] pins);
        return pins[7] ? -int'(pins[6:0]) : int'(pins[6:0]);
    endfunction

    // WORD TRACE
    // One line a CK1G word from word_trace_from on, taken on the falling edge where the word,
    // the loop and the codes are all still.
    int     word_file;
    longint ck1g_count = 0;
    real    word_trace_from = 1.0e15;

    initial begin
        word_file = 0;
        #0;
        if (word_trace_path != "") begin
            word_file = $fopen(word_trace_path, "w");
            if (word_file == 0) $fatal(1, "bench: cannot write %s", word_trace_path);
            $fdisplay(word_file, "# word time_ns state hold code frequency trimc trim_de trim_do trim_ee trim_eo hyst data");
        end
    end

    always @(negedge ck1g) begin
        ck1g_count++;
        if (word_file != 0 && $realtime >= word_trace_from)
            $fdisplay(word_file, "%0d %.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", ck1g_count, $realtime / 1000.0,
                      state, logic_top.hold_1g, dut.code, logic_top.cdr.frequency, signed_trimc(dut.TRIMC),
                      $signed(dut.TRIMDE), $signed(dut.TRIMDO), $signed(dut.TRIMEE), $signed(dut.TRIMEO), dut.HYST,
                      word);
    end

    // LOGIC CHECKER
    // The checker counts in lock and data, and compares against its own sequence in data.
    localparam logic [3:0] STATE_DATA = 4'd5;
    longint logic_words = 0;
    real    cal_done = -1.0, lock_time = -1.0;

    always @(posedge ck1g) if (state == STATE_DATA) logic_words++;

    always @(state) begin
        if (state == 4'd3 && cal_done < 0.0) cal_done = $realtime;
        if (state == STATE_DATA && lock_time < 0.0) lock_time = $realtime;
    end

    // RUN
    real cpu_start, full_speed_lock = -1.0, restart_time = -1.0;
    logic [15:0] logic_errors, logic_frequency;
    localparam real ERRORS_POLL_NS = 100.0;

    // Calibration on the idle line, then data and lock.
    task automatic bring_up();
        real give_up = $realtime + lock_timeout;
        if (data_after_cal) begin
            while (state < 4'd3 && $realtime < give_up) #1000.0;
            start_data();
        end
        give_up = data_start + lock_timeout;
        while (!locked && state != 4'd7 && $realtime < give_up) #1000.0;
    endtask

    // The host stops the sequencer with the far end off, sets the half-speed bit, and starts
    // it again. The clocks and the line follow the HALF pin.
    task automatic restart_at_half_speed();
        full_speed_lock = lock_time;
        data_stop = $realtime;
        register_write(REG_CONTROL, 16'({1'b0, prbs31, 1'b0}));
        repeat (16) @(negedge ckref);
        register_write(REG_CONTROL, 16'({1'b1, prbs31, 1'b0}));
        repeat (16) @(negedge ckref);
        if (!clock_half) $fatal(1, "bench: the clocks did not follow the half-speed bit");
        restart_time = $realtime;
        cal_done = -1.0;
        lock_time = -1.0;
        logic_words = 0;
        data_start = 1.0e12;
        data_after_cal = 1;
        checker_restart();
        register_write(REG_CONTROL, 16'({1'b1, prbs31, 1'b1}));
    endtask

    // The line idles after idle_after_words words of data, on a UI boundary 256 words later,
    // and the word trace starts now, so that it holds the alignment from before the idle.
    task automatic idle_and_return();
        while (logic_words < idle_after_words) @(posedge ck1g);
        word_trace_from = $realtime;
        idle_start = ui * $ceil(($realtime + 256.0 * 16.0 * ui) / ui);
        idle_end = idle_start + idle_length;
        #(returned() + (words_after_idle + 32) * 16.0 * ui - $realtime);
    endtask

    task automatic print_figures();
        real cpu = nikso_cpu_seconds() - cpu_start;
        $display("state = %0d", state);
        $display("cal_fail = %0d", cal_fail);
        $display("locked = %0d", locked);
        $display("code = %0d", dut.code);
        $display("trimc = %0d", signed_trimc(dut.TRIMC));
        $display("trim_de = %0d", $signed(dut.TRIMDE));
        $display("trim_do = %0d", $signed(dut.TRIMDO));
        $display("trim_ee = %0d", $signed(dut.TRIMEE));
        $display("trim_eo = %0d", $signed(dut.TRIMEO));
        $display("hyst = %0d", dut.HYST);
        if (!fixed && !eye_mode) begin
            $display("frequency = %0d", $signed(logic_frequency));
            // 1/1024 code a word is 1/128 of a period in eight periods, at either rate
            $display("frequency_ppm = %.3f", $signed(logic_frequency) / 1024.0 / 128.0 / 8.0 * 1.0e6);
            $display("cal_done_ns = %.3f", cal_done / 1000.0);
            $display("lock_ns = %.3f", lock_time / 1000.0);
            $display("bit_errors = %0d", logic_errors);
            $display("bits_checked = %0d", logic_words * 16);
        end
        if (!eye_mode) begin
            $display("bench_synced = %0d", checker_synced);
            $display("bench_bit_errors = %0d", bench_errors);
            $display("bench_bits_checked = %0d", bench_bits);
            if (idle_start >= 0.0) begin
                $display("idle_start_ns = %.3f", idle_start / 1000.0);
                $display("idle_end_ns = %.3f", idle_end / 1000.0);
                $display("returning_bit_errors = %0d", errors_returning);
                $display("errors_after_idle = %0d", errors_after_idle);
                $display("bits_after_idle = %0d", bits_after_idle);
            end
        end
        if (half_restart) begin
            $display("full_speed_lock_ns = %.3f", full_speed_lock / 1000.0);
            $display("half_restart_ns = %.3f", restart_time / 1000.0);
        end
        $display("half = %0d", clock_half);
        $display("simulated_ns = %.3f", $realtime / 1000.0);
        $display("cpu_seconds = %.3f", cpu);
        $display("data_start_ns = %.3f", data_start / 1000.0);
        $display("bits_per_cpu_second = %.1f", $realtime / ui / (cpu > 1.0e-3 ? cpu : 1.0e-3));
    endtask

    initial begin
        real give_up;
        int value, steps;
        logic [15:0] readback;
        cpu_start = nikso_cpu_seconds();
        #0;
        #(20000.0);
        rst_n = 1;
        if (!fixed && !eye_mode) begin
            repeat (4) @(posedge ckref);
            if ($value$plusargs("words_per_density=%d", value) || $value$plusargs("check_steps=%d", steps)) begin
                if (!$value$plusargs("words_per_density=%d", value)) value = 4;
                if (!$value$plusargs("check_steps=%d", steps)) steps = 3;
                register_write(REG_CALIBRATION, 16'((steps << 8) | value));
            end
            if ($value$plusargs("acquire_gain=%d", value) || $value$plusargs("track_gain=%d", steps)) begin
                if (!$value$plusargs("acquire_gain=%d", value)) value = 8;
                if (!$value$plusargs("track_gain=%d", steps)) steps = 1;
                register_write(REG_LOOP_GAIN, 16'((steps << 4) | value));
            end
            if ($value$plusargs("timeout_cal=%d", value)) register_write(REG_TIMEOUT_CAL, 16'(value));
            if ($value$plusargs("timeout_acquire=%d", value)) register_write(REG_TIMEOUT_ACQUIRE, 16'(value));
            // The lock time-out is written even at its reset value and read back, which checks
            // the bus timing of the reads that give the figures.
            if (!$value$plusargs("timeout_lock=%d", value)) value = 32;
            register_write(REG_TIMEOUT_LOCK, 16'(value));
            register_read(REG_TIMEOUT_LOCK, readback);
            if (readback != 16'(value)) $fatal(1, "bench: lock time-out reads back %0d, written %0d", readback, value);
            register_write(REG_CONTROL, 16'({1'b0, prbs31, 1'b1}));
        end

        if (eye_mode) begin
            #(data_start + (eye_bits.size() + 64) * ui - $realtime);
        end else if (fixed) begin
            // count from a few words after the code register holds the fixed code
            while (fixed_code >= 0 && dut.code != fixed_code) #1000.0;
            if ($realtime + 5000.0 > check_from) check_from = $realtime + 5000.0;
            give_up = data_start + 3000.0 + 2.0 * bits_wanted * ui + 200000.0;
            while (bench_bits < bits_wanted && $realtime < give_up) #1000.0;
        end else begin
            bring_up();
            if (half_restart && locked) begin
                restart_at_half_speed();
                bring_up();
            end
            if (locked && idle_after_words >= 0) begin
                idle_and_return();
            end else if (locked) begin
                // Stop once the logic's error counter has saturated, since no later bit can
                // change what it reads.
                give_up = $realtime + 2.0 * bits_wanted * ui + 200000.0;
                while (logic_words * 16 < bits_wanted && $realtime < give_up) begin
                    #(ERRORS_POLL_NS * 1000.0);
                    register_read(REG_ERRORS, logic_errors);
                    if (logic_errors == 16'hffff) break;
                end
            end
            register_read(REG_ERRORS, logic_errors);
            register_read(REG_FREQUENCY, logic_frequency);
        end

        print_figures();
        if (eye_mode) $fclose(eye_file);
        if (trace_file != 0) $fclose(trace_file);
        if (word_file != 0) $fclose(word_file);
        $finish;
    end

endmodule
