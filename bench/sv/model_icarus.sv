// Slice model and logic from reset in Icarus, where unknown values on the slice's pins show.
`timescale 1ps/1fs

// MODEL PACKAGE FOR ICARUS
// Icarus takes no associative array and no reference argument, so this package stands in for
// model/nikso_model_pkg.sv with the same names: parameters in two queues, and one random
// stream for every block, which moves the noise samples but no parameter.
package nikso_model_pkg;

    localparam real PS = 1.0e12;
    localparam int RING = 64;
    localparam int CODES = 128;

    string param_names [$];
    real   param_values [$];
    bit    params_loaded = 0;
    longint unsigned random_state = 64'd0;

    function automatic string plusarg_path(string name);
        string path;
        if (!$value$plusargs({name, "=%s"}, path))
            $fatal(1, "model: no +%s= file given", name);
        return path;
    endfunction

    function automatic void load_params();
        string path, line, name;
        real value;
        int fd, count;
        if (params_loaded) return;
        path = plusarg_path("params");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count < 1 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2) $fatal(1, "model: %s holds a line that is not 'name value': %s", path, line);
            param_names.push_back(name);
            param_values.push_back(value);
        end
        $fclose(fd);
        params_loaded = 1;
    endfunction

    function automatic real param(string name);
        load_params();
        foreach (param_names[i])
            if (param_names[i] == name) return param_values[i];
        $fatal(1, "model: parameter %s missing from +params file", name);
        return 0.0;
    endfunction

    function automatic real plusarg_real(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic int plusarg_int(string name, int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    function automatic real pad_step();
        real step = plusarg_real("pad_step_ps", 7.8125);
        if (step <= 0.0) $fatal(1, "model: pad step must be positive");
        return step;
    endfunction

    function automatic longint floor_near(real x, longint reference);
        return reference - 64 + longint'($rtoi(x - real'(reference) + 64.0));
    endfunction

    // splitmix64
    function automatic real uniform();
        longint unsigned z;
        random_state = random_state + 64'h9e3779b97f4a7c15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // The state argument names the block's stream in the model and is not used here.
    function automatic real gauss(input longint unsigned state);
        real u1 = uniform();
        real u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic longint unsigned seed_stream(int index);
        if (random_state == 0) random_state = 64'(plusarg_int("seed", 1)) * 64'd1000003;
        return 64'(index);
    endfunction

endpackage

// INTERPOLATOR FOR ICARUS
// model/nikso_pi.sv reads its table through an array reference, which Icarus does not take,
// so this module reads the same table into its own arrays. It runs at full speed only.
module nikso_pi
    import nikso_model_pkg::*;
(
    input  logic         CK0,
    input  logic         HALF,
    input  int           code,
    output real          fire [4],
    output real          reference,
    output real          period
);

    real table_times [CODES][4];
    bit  loaded = 0;
    real previous;

    initial begin
        string path, line;
        int fd, row, count, seen;
        real de, do_, ee, eo;
        path = plusarg_path("pi_table");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open interpolator table %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%d %f %f %f %f", row, de, do_, ee, eo);
            if (count != 5 || row < 0 || row >= CODES)
                $fatal(1, "model: %s holds a line that is not 'code t_de t_do t_ee t_eo': %s", path, line);
            table_times[row][0] = de * PS;
            table_times[row][1] = do_ * PS;
            table_times[row][2] = ee * PS;
            table_times[row][3] = eo * PS;
            seen++;
        end
        $fclose(fd);
        if (seen != CODES) $fatal(1, "model: %s holds %0d codes, not %0d", path, seen, CODES);
        reference = -1.0;
        previous = -1.0;
        period = 125.0;
        loaded = 1;
        update_fire();
    end

    function automatic void update_fire();
        for (int i = 0; i < 4; i++) fire[i] = table_times[code][i];
    endfunction

    always @(code) if (loaded) update_fire();

    always @(posedge CK0) begin
        if (previous >= 0.0) period = $realtime - previous;
        previous = $realtime;
        reference = $realtime;
    end

    always @(HALF) if (HALF === 1'b1) $fatal(1, "model: the Icarus interpolator runs at full speed only");

endmodule

// BENCH
module model_icarus;
    import nikso_model_pkg::*;

    // BENCH CLOCKS
    // CK0 to CK270 at 8 GHz a quarter period apart, CKREF at 1 GHz
    logic CK0 = 0, CK90 = 0, CK180 = 0, CK270 = 0, ckref = 0;

    initial forever begin
        CK0 = 1; CK180 = 0;
        #31.25 CK90 = 1; CK270 = 0;
        #31.25 CK0 = 0; CK180 = 1;
        #31.25 CK90 = 0; CK270 = 1;
        #31.25;
    end

    always #500 ckref = ~ckref;

    // LOGIC AND SLICE
    // rst_n falls from unknown at time 0, which resets the logic's registers at once.
    logic        rst_n;
    logic        host_valid = 0, host_write = 0;
    logic [5:0]  host_addr = '0;
    logic [15:0] host_wdata = '0, host_rdata;
    logic        ck2g, ck1g, word_valid;
    logic [15:0] word;
    logic [3:0]  data_even, data_odd, edge_even, edge_odd;
    logic        slice_rstb, slice_en, slice_half;
    logic [1:0]  hyst;
    logic [7:0]  trimc;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic [3:0]  state;
    logic        cal_fail, locked;
    real         PADP, PADN, IREF, VDD, VSS;

    initial rst_n = 1'b0;

    nikso_logic logic_top (
        .ckref, .rst_n, .host_valid, .host_write, .host_addr, .host_wdata, .host_rdata,
        .ck2g, .data_even, .data_odd, .edge_even, .edge_odd, .ck1g, .word, .word_valid,
        .slice_rstb, .slice_en, .slice_half, .hyst, .trimc, .trim_de, .trim_do, .trim_ee, .trim_eo,
        .piw, .pis, .state, .cal_fail, .locked
    );

    nikso_rx_model slice (
        .PADP, .PADN, .CK0, .CK90, .CK180, .CK270, .IREF, .RSTB(slice_rstb), .EN(slice_en),
        .HALF(slice_half), .HYST(hyst), .TRIMC(trimc), .TRIMDE(trim_de), .TRIMDO(trim_do),
        .TRIMEE(trim_ee), .TRIMEO(trim_eo), .PIW(piw), .PIS(pis),
        .DE(data_even), .DO(data_odd), .EE(edge_even), .EO(edge_odd), .CK2G(ck2g),
        .VDD, .VSS
    );

    // FAR END
    // The line idles at the common mode, as the sequencer wants it for calibration, and then
    // carries PRBS7 as ideal steps of 100 mV differential on the UI grid, with no channel.
    localparam real UI = 62.5;
    bit         far_end_on = 0;
    logic [6:0] prbs = 7'h7f;

    initial begin
        IREF = 20.0e-6;
        VDD = 0.70;
        VSS = 0.0;
        PADP = 0.45;
        PADN = 0.45;
        wait (far_end_on);
        #(UI * $ceil($realtime / UI) - $realtime);
        forever begin
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
            PADP = prbs[0] ? 0.50 : 0.40;
            PADN = prbs[0] ? 0.40 : 0.50;
            #(UI);
        end
    end

    // HOST BUS
    localparam logic [5:0] REG_CONTROL = 6'h00;

    task automatic register_write(input logic [5:0] address, input logic [15:0] data);
        @(negedge ckref);
        host_valid = 1;
        host_write = 1;
        host_addr = address;
        host_wdata = data;
        @(negedge ckref);
        host_valid = 0;
        host_write = 0;
    endtask

    // RUN
    // From reset through a number of CK1G words, with the sequencer started as a host would
    // and the far end started once calibration is done.
    int  words_wanted, words, cal_words, data_words;
    int  hyst_moves, trim_moves, code_moves, code_loads, sampler_edges;

    initial begin
        words_wanted = plusarg_int("words", 2700);
        if (words_wanted < 1) $fatal(1, "bench: +words must be positive");
        words = 0;
        cal_words = -1;
        data_words = -1;
        #20000.0;
        rst_n = 1;
        repeat (4) @(posedge ckref);
        register_write(REG_CONTROL, 16'h0001);
        while (words < words_wanted && state < 4'd3) @(posedge ck1g);
        if (state >= 4'd3) begin
            cal_words = words;
            far_end_on = 1;
        end
        while (words < words_wanted) @(posedge ck1g);
        $display("words = %0d", words);
        $display("state = %0d", state);
        $display("cal_words = %0d", cal_words);
        $display("data_words = %0d", data_words);
        $display("slice_rstb = %b", slice_rstb);
        $display("hyst_moves = %0d", hyst_moves);
        $display("trim_moves = %0d", trim_moves);
        $display("code_moves = %0d", code_moves);
        $display("code_loads = %0d", code_loads);
        $display("sampler_edges = %0d", sampler_edges);
        $display("simulated_ns = %.3f", $realtime / 1000.0);
        $finish;
    end

    // ACTIVITY
    // The counts show that each check had pins to look at while the run lasted.
    initial begin
        hyst_moves = 0;
        trim_moves = 0;
        code_moves = 0;
        code_loads = 0;
        sampler_edges = 0;
    end

    always @(posedge ck1g) if (rst_n) words++;
    always @(state) if (state == 4'd5 && data_words < 0) data_words = words;
    always @(hyst) if (rst_n) hyst_moves++;
    always @(trimc or trim_de or trim_do or trim_ee or trim_eo) if (rst_n) trim_moves++;
    always @(piw or pis) if (rst_n) code_moves++;
    always @(posedge ck2g) if (slice_rstb === 1'b1) code_loads++;
    always @(negedge slice.CKD) sampler_edges++;

endmodule
