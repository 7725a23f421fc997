`timescale 1ps/1fs
`default_nettype none

// Self-checking testbench that closes nikso_logic around the slice model from power-up.
module logic_tb;
  import nikso_model_pkg::pad_step;
  import nikso_model_pkg::param;
  import nikso_model_pkg::read_column;
  import nikso_model_pkg::plusarg_path;

  // SEQUENCER STATES AND REGISTERS
  localparam logic [3:0] STATE_RESET     = 4'd0;
  localparam logic [3:0] STATE_WAIT_IDLE = 4'd1;
  localparam logic [3:0] STATE_CAL       = 4'd2;
  localparam logic [3:0] STATE_ACQUIRE   = 4'd3;
  localparam logic [3:0] STATE_LOCK      = 4'd4;
  localparam logic [3:0] STATE_DATA      = 4'd5;
  localparam logic [3:0] STATE_IDLE      = 4'd6;
  localparam logic [3:0] STATE_ERROR     = 4'd7;

  localparam logic [5:0] REG_CONTROL     = 6'h00;
  localparam logic [5:0] REG_STATUS      = 6'h01;
  localparam logic [5:0] REG_TIMEOUT_CAL = 6'h04;
  localparam logic [5:0] REG_LOOP        = 6'h08;
  localparam logic [5:0] REG_TRIM_COMP   = 6'h10;
  localparam logic [5:0] REG_TRIM_DATA   = 6'h11;
  localparam logic [5:0] REG_TRIM_EDGE   = 6'h12;
  localparam logic [5:0] REG_PI_CODE     = 6'h13;
  localparam logic [5:0] REG_FREQUENCY   = 6'h14;
  localparam logic [5:0] REG_ERRORS      = 6'h15;

  localparam int CONTROL_START  = 0;
  localparam int CONTROL_PRBS31 = 1;
  localparam int CONTROL_HALF   = 2;
  localparam int STATUS_CAL_FAIL = 4;
  localparam int STATUS_LOCKED   = 5;

  // CASE SETTINGS
  localparam real CM_V = 0.45;
  localparam real DATA_START_PS = 5500.0;
  localparam int PULSE_MAX = 32768;
  localparam int RING = 256;

  string case_name = "bringup_prbs7";
  int check_words = 4096;
  int limit_us = 200;
  int seed = 1;
  real pad_step_ps;

  int checks_run = 0;
  int checks_failed = 0;

  // BENCH CLOCKS
  real ck_period_ps = 125.0;
  real next_period_ps = 125.0;
  logic ck0 = 1'b0, ck90 = 1'b0, ck180 = 1'b0, ck270 = 1'b0;
  logic ckref = 1'b0;

  initial begin : quadrature
    forever begin
      ck_period_ps = next_period_ps;
      ck0 = 1'b1; ck180 = 1'b0;
      #(ck_period_ps / 4.0);
      ck90 = 1'b1; ck270 = 1'b0;
      #(ck_period_ps / 4.0);
      ck0 = 1'b0; ck180 = 1'b1;
      #(ck_period_ps / 4.0);
      ck90 = 1'b0; ck270 = 1'b1;
      #(ck_period_ps / 4.0);
    end
  end

  initial begin : host_clock
    forever begin
      ckref = 1'b1;
      #500.0;
      ckref = 1'b0;
      #500.0;
    end
  end

  // DEVICES UNDER TEST
  real padp = CM_V, padn = CM_V;
  real iref = 20.0e-6, vdd = 0.7, vss = 0.0;

  logic rst_n = 1'b0;
  logic host_valid = 1'b0, host_write = 1'b0;
  logic [5:0] host_addr = '0;
  logic [15:0] host_wdata = '0;
  wire [15:0] host_rdata;

  wire ck2g, ck1g, word_valid, slice_rstb, slice_en, slice_half, cal_fail, locked;
  wire [3:0] data_even, data_odd, edge_even, edge_odd, state;
  wire [15:0] word;
  wire [1:0] hyst, pis;
  wire [7:0] trimc;
  wire [5:0] trim_de, trim_do, trim_ee, trim_eo;
  wire [31:0] piw;

  nikso_rx_model slice (
    .PADP(padp), .PADN(padn),
    .CK0(ck0), .CK90(ck90), .CK180(ck180), .CK270(ck270),
    .IREF(iref), .RSTB(slice_rstb), .EN(slice_en), .HALF(slice_half),
    .HYST(hyst), .TRIMC(trimc),
    .TRIMDE(trim_de), .TRIMDO(trim_do), .TRIMEE(trim_ee), .TRIMEO(trim_eo),
    .PIW(piw), .PIS(pis),
    .DE(data_even), .DO(data_odd), .EE(edge_even), .EO(edge_odd),
    .CK2G(ck2g), .VDD(vdd), .VSS(vss)
  );

  nikso_logic dut (
    .ckref(ckref), .rst_n(rst_n),
    .host_valid(host_valid), .host_write(host_write), .host_addr(host_addr),
    .host_wdata(host_wdata), .host_rdata(host_rdata),
    .ck2g(ck2g), .data_even(data_even), .data_odd(data_odd),
    .edge_even(edge_even), .edge_odd(edge_odd),
    .ck1g(ck1g), .word(word), .word_valid(word_valid),
    .slice_rstb(slice_rstb), .slice_en(slice_en), .slice_half(slice_half),
    .hyst(hyst), .trimc(trimc),
    .trim_de(trim_de), .trim_do(trim_do), .trim_ee(trim_ee), .trim_eo(trim_eo),
    .piw(piw), .pis(pis),
    .state(state), .cal_fail(cal_fail), .locked(locked)
  );

  // MODEL PARAMETERS
  real fe_gain, fe_limit_v, fe_offset_v, fe_window2_v, trimc_step_v, trimc_widen_v;
  real samp_trim_step_v, pad_v0, pulse_step_s;
  real samp_offset [4];
  real pulse16 [PULSE_MAX];
  real pulse8 [PULSE_MAX];
  int pulse16_length = 0, pulse8_length = 0;
  bit loaded = 1'b0;

  task automatic load_pulse(input string name, output int length, ref real samples [PULSE_MAX]);
    real column [$];
    read_column(plusarg_path(name), column);
    if (column.size() > PULSE_MAX) $fatal(1, "bench: +%s= longer than %0d samples", name, PULSE_MAX);
    length = column.size();
    foreach (column[i]) samples[i] = column[i];
  endtask

  initial begin : load
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("check_words=%d", check_words));
    void'($value$plusargs("limit_us=%d", limit_us));
    void'($value$plusargs("seed=%d", seed));
    pad_step_ps = pad_step();
    fe_gain = param("fe_gain");
    fe_limit_v = param("fe_limit_v");
    fe_offset_v = param("fe_offset_v");
    fe_window2_v = param("fe_window2_v");
    trimc_step_v = param("trimc_step_v");
    trimc_widen_v = param("trimc_widen_v");
    samp_trim_step_v = param("samp_trim_step_v");
    samp_offset[0] = param("samp_offset_de_v");
    samp_offset[1] = param("samp_offset_do_v");
    samp_offset[2] = param("samp_offset_ee_v");
    samp_offset[3] = param("samp_offset_eo_v");
    pad_v0 = param("pad_v0");
    pulse_step_s = param("pulse_step_s");
    load_pulse("pulse", pulse16_length, pulse16);
    load_pulse("pulse_8g", pulse8_length, pulse8);
    loaded = 1'b1;
  end

  // FAR END
  // The driver steers its current one way or the other for each bit and stops it on an idle
  // line. A bit adds the pulse times its level against the idle level, -pad_v0 over the
  // pulse area in UI, so a busy line carries pad_v0 plus the pulses of its ones and an idle
  // line sits at exactly 0 V. The model reads the pads on its own grid of pad steps, half a
  // step after the bench writes them.
  localparam int FAR_FOLLOW = 0;       // idle until calibration is over, then data
  localparam int FAR_IDLE = 1;
  localparam int FAR_DATA = 2;
  localparam int FAR_LEVEL = 3;        // one level, for far_level_bits bits or for ever if negative
  localparam int FAR_RANDOM = 4;       // a payload that is not PRBS
  int far_mode = FAR_FOLLOW;
  bit far_level = 1'b0;
  int far_level_bits = -1;
  logic [31:0] payload = 32'h2545f491;
  bit far_prbs31 = 1'b0;
  bit far_half = 1'b0;
  real ppm = 0.0;
  logic [30:0] far_lfsr = '1;
  real ring_time [RING];
  real ring_amplitude [RING];
  int ring_next = 0;
  real next_bit_ps = DATA_START_PS;
  real pad_diff = 0.0;
  real idle_level [2];
  bit pad_active = 1'b0;

  function automatic bit far_sends_data();
    case (far_mode)
      FAR_IDLE: return 1'b0;
      FAR_DATA: return 1'b1;
      default: return rst_n && !(state inside {STATE_RESET, STATE_WAIT_IDLE, STATE_CAL, STATE_ERROR});
    endcase
  endfunction

  function automatic bit next_prbs_bit();
    bit value;
    value = far_prbs31 ? (far_lfsr[27] ^ far_lfsr[30]) : (far_lfsr[5] ^ far_lfsr[6]);
    far_lfsr = {far_lfsr[29:0], value};
    return value;
  endfunction

  // Each bit's level against the idle level, or 0 for a bit that the driver does not send.
  function automatic real next_amplitude();
    bit value;
    case (far_mode)
      FAR_LEVEL: begin
        if (far_level_bits == 0) return 0.0;
        if (far_level_bits > 0) far_level_bits--;
        return real'(far_level) - idle_level[far_half];
      end
      FAR_RANDOM: begin
        payload ^= payload << 13;
        payload ^= payload >> 17;
        payload ^= payload << 5;
        return real'(payload[0]) - idle_level[far_half];
      end
      default: return far_sends_data() ? real'(next_prbs_bit()) - idle_level[far_half] : 0.0;
    endcase
  endfunction

  function automatic real pulse_area(ref real samples [PULSE_MAX], input int length, input real ui_ps);
    real sum;
    sum = 0.0;
    for (int i = 0; i < length; i++) sum += samples[i];
    return sum * pulse_step_s * 1.0e12 / ui_ps;
  endfunction

  function automatic real pad_sum(input real now_ps);
    real sum, position, horizon, age, scale;
    int slot, index, length;
    sum = 0.0;
    pad_active = 1'b0;
    scale = 1.0 / (pulse_step_s * 1.0e12);
    length = far_half ? pulse8_length : pulse16_length;
    horizon = (length - 1) / scale;
    slot = ring_next;
    for (int k = 1; k < RING; k++) begin
      slot = (slot == 0) ? RING - 1 : slot - 1;
      age = now_ps - ring_time[slot];
      if (age >= horizon) break;
      if (ring_amplitude[slot] != 0.0 && age >= 0.0) begin
        pad_active = 1'b1;
        position = age * scale;
        index = int'($floor(position));
        if (far_half)
          sum += ring_amplitude[slot] * (pulse8[index] + (position - index) * (pulse8[index + 1] - pulse8[index]));
        else
          sum += ring_amplitude[slot] * (pulse16[index] + (position - index) * (pulse16[index + 1] - pulse16[index]));
      end
    end
    return sum;
  endfunction

  initial begin : far_end
    real ui_ps;
    longint n;
    for (int k = 0; k < RING; k++) begin
      ring_time[k] = -1.0e12;
      ring_amplitude[k] = 0.0;
    end
    wait (loaded);
    idle_level[0] = -pad_v0 / pulse_area(pulse16, pulse16_length, 62.5);
    idle_level[1] = -pad_v0 / pulse_area(pulse8, pulse8_length, 125.0);
    n = longint'($ceil($realtime / pad_step_ps));
    forever begin
      #(n * pad_step_ps - $realtime);
      ui_ps = far_half ? 125.0 : 62.5;
      while (next_bit_ps <= $realtime) begin
        ring_time[ring_next] = next_bit_ps;
        ring_amplitude[ring_next] = next_amplitude();
        ring_next = (ring_next + 1) % RING;
        next_bit_ps += ui_ps * (1.0 - ppm * 1.0e-6);
      end
      pad_diff = pad_sum($realtime);
      padp = CM_V + pad_diff / 2.0;
      padn = CM_V - pad_diff / 2.0;
      // An idle line holds 0 V, so the far end skips to the pad step of its next bit.
      n++;
      if (!pad_active && n * pad_step_ps < next_bit_ps)
        n = longint'($floor(next_bit_ps / pad_step_ps));
    end
  end

  // HALF-SPEED CLOCKS AND LINE
  // The bench follows the slice's HALF pin: 4 GHz clocks and an 8 Gb/s line from the next
  // clock period on.
  always @(slice_half) begin
    next_period_ps = slice_half ? 250.0 : 125.0;
    far_half = slice_half;
  end

  // HOST BUS
  task automatic reg_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge ckref);
    host_valid = 1'b1;
    host_write = 1'b1;
    host_addr = address;
    host_wdata = data;
    @(negedge ckref);
    host_valid = 1'b0;
    host_write = 1'b0;
  endtask

  task automatic reg_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge ckref);
    host_valid = 1'b1;
    host_write = 1'b0;
    host_addr = address;
    @(negedge ckref);
    host_valid = 1'b0;
    @(negedge ckref);
    data = host_rdata;
  endtask

  // MONITORS
  int cal_entries = 0;
  bit walk_at_end = 1'b0;

  always @(posedge ckref)
    if (state == STATE_CAL && hyst == 2'd2 && trimc[6:0] == 7'd127) walk_at_end = 1'b1;
  logic [3:0] last_state = STATE_RESET;

  always @(posedge ckref) begin
    if (state != last_state) begin
      $display("t = %0.1f ns state %0d -> %0d", $realtime / 1000.0, last_state, state);
      if (state == STATE_CAL) cal_entries++;
      last_state = state;
    end
  end

  // Steps visited since the last mark, and cycles that read locked or synced while watched
  logic [7:0] visited = '0;
  bit watch_line = 1'b0;
  int locked_cycles = 0;
  int synced_cycles = 0;
  int error_cycles = 0;

  always @(posedge ckref) begin
    visited[state[2:0]] = 1'b1;
    if (watch_line) begin
      if (locked || state == STATE_DATA || word_valid) locked_cycles++;
      if (dut.synced) synced_cycles++;
      if (state == STATE_ERROR) error_cycles++;
    end
  end

  task automatic mark();
    visited = '0;
    visited[state[2:0]] = 1'b1;
  endtask

  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");

  // Largest vote balance and unanimous words of the line monitor's windows, taken at the
  // end of each window
  int window_count = 0;
  int window_largest = 0;
  int window_last = 0;
  int unanimous_largest = 0;
  int unanimous_last = 0;

  always @(posedge ck1g) begin
    int magnitude;
    if (dut.line.armed && dut.line.voted && &dut.line.window_words) begin
      magnitude = int'(dut.line.balance);
      if (magnitude < 0) magnitude = -magnitude;
      window_count++;
      window_last = magnitude;
      unanimous_last = int'(dut.line.steady_words);
      if (magnitude > window_largest) window_largest = magnitude;
      if (unanimous_last > unanimous_largest) unanimous_largest = unanimous_last;
      if (trace)
        $display("t = %0.1f ns vote window balance %0d, steady %0d, frequency %0d, state %0d",
                 $realtime / 1000.0, int'(dut.line.balance), unanimous_last, dut.frequency, state);
    end
  end

  task automatic window_restart();
    window_count = 0;
    window_largest = 0;
    unanimous_largest = 0;
  endtask

  int trim_changes = 0;
  always @(trimc or trim_de or trim_do or trim_ee or trim_eo or hyst) begin
    trim_changes++;
    if (trace)
      $display("t = %0.1f ns hyst %0d trimc %0d trims %0d %0d %0d %0d", $realtime / 1000.0, hyst,
               comparator_value(trimc), $signed(trim_de), $signed(trim_do), $signed(trim_ee), $signed(trim_eo));
  end

  // Interpolator code as the slice decodes it, unwrapped over the run.
  longint words_seen = 0;
  int code_now = 0;
  longint code_unwrapped = 0;
  int bad_codes = 0;
  int quadrant_faults = 0;
  logic [1:0] pis_before = '0;
  int weight_before = 0;
  bit code_reset = 1'b1;
  int recent_codes [64];
  int recent_next = 0;

  always @(negedge slice_rstb) code_reset = 1'b1;

  function automatic int decoded_code(input logic [31:0] weight_bits, input logic [1:0] quadrant_bits);
    int weight, quadrant;
    weight = $countones(weight_bits);
    case (quadrant_bits)   // PIS[1:0] = S1 S0
      2'b00: quadrant = 0;
      2'b01: quadrant = 1;
      2'b11: quadrant = 2;
      default: quadrant = 3;
    endcase
    return quadrant * 32 + ((quadrant % 2 == 0) ? weight : 32 - weight);
  endfunction

  always @(posedge ck1g) words_seen++;

  // The slice's code register loads on the CK2G rising edge, so the code is followed there.
  always @(posedge ck2g) begin
    int code, step, weight;
    if (({1'b0, piw} & ({1'b0, piw} + 33'd1)) != 33'd0) bad_codes++;
    code = decoded_code(piw, pis);
    if (code > 127 || (pis[0] == pis[1] && piw == '1)) bad_codes++;
    step = code - code_now;
    if (step > 63) step -= 128;
    if (step < -64) step += 128;
    code_unwrapped += step;
    // S0 steers the 32 - w units of pair A and S1 the w units of pair B, so a quadrant bit
    // may flip only where its pair is empty on one side of the step.
    weight = $countones(piw);
    if (!code_reset && ((pis[0] != pis_before[0] && weight_before != 32 && weight != 32) ||
                        (pis[1] != pis_before[1] && weight_before != 0 && weight != 0))) quadrant_faults++;
    pis_before = pis;
    weight_before = weight;
    code_reset = !slice_rstb;
    code_now = code;
    recent_codes[recent_next] = code;
    recent_next = (recent_next + 1) % 64;
  end

  // Received words against the PRBS recurrence, so no alignment to the far end is needed.
  bit check_on = 1'b0;
  bit check_prbs31 = 1'b0;
  logic [30:0] received = '0;
  int received_fill = 0;
  longint bits_checked = 0;
  longint bit_errors = 0;

  always @(posedge ck1g) begin
    bit predicted;
    if (check_on && word_valid) begin
      for (int j = 0; j < 16; j++) begin
        predicted = check_prbs31 ? (received[27] ^ received[30]) : (received[5] ^ received[6]);
        if (received_fill >= 31) begin
          bits_checked++;
          if (word[j] != predicted) bit_errors++;
        end
        received = {received[29:0], word[j]};
        received_fill++;
      end
    end
  end

  task automatic start_check(input bit prbs31);
    @(posedge ck1g);
    check_prbs31 = prbs31;
    received_fill = 0;
    bits_checked = 0;
    bit_errors = 0;
    check_on = 1'b1;
  endtask

  task automatic stop_check();
    @(posedge ck1g);
    check_on = 1'b0;
  endtask

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks_run++;
    if (!ok) checks_failed++;
    $display("check %s: %s", ok ? "pass" : "FAIL", what);
  endtask

  task automatic finish_case();
    $display("case_checks = %0d", checks_run);
    $display("case_failures = %0d", checks_failed);
    $display("case_bits_checked = %0d", bits_checked);
    $display("case_sim_us = %0.3f", $realtime / 1.0e6);
    $finish;
  endtask

  initial begin : watchdog
    #1;
    #(limit_us * 1.0e6);
    check(1'b0, $sformatf("case finished within %0d us of simulated time", limit_us));
    finish_case();
  end

  // WAITS
  task automatic wait_words(input int count);
    repeat (count) @(posedge ck1g);
  endtask

  // The error state holds until the host clears START or resets the logic, so a wait for
  // any other step ends there rather than at the bench's limit.
  task automatic wait_state(input logic [3:0] target, input real limit_ns, output bit reached);
    real deadline;
    deadline = $realtime + limit_ns * 1000.0;
    reached = (state == target);
    while (!reached && $realtime < deadline && !(state == STATE_ERROR && target != STATE_ERROR)) begin
      @(posedge ckref);
      reached = (state == target);
    end
  endtask

  function automatic logic [15:0] control_word(input bit start, input bit prbs31, input bit half);
    logic [15:0] value;
    value = '0;
    value[CONTROL_START] = start;
    value[CONTROL_PRBS31] = prbs31;
    value[CONTROL_HALF] = half;
    return value;
  endfunction

  // Chip reset at power-up, then the host starts the bring-up.
  task automatic power_up(input bit prbs31);
    rst_n = 1'b0;
    #20000.0;
    @(negedge ckref);
    rst_n = 1'b1;
    repeat (4) @(negedge ckref);
    reg_write(REG_CONTROL, control_word(1'b1, prbs31, 1'b0));
  endtask

  // Bring-up to data: calibration passes, the loop locks and the checker is in sync.
  task automatic bring_up(input string label);
    bit reached;
    wait_state(STATE_CAL, 40000.0, reached);
    check(reached, {label, ": calibration starts on an idle line"});
    wait_state(STATE_DATA, 120000.0, reached);
    check(reached, {label, ": sequencer reaches data"});
    check(!cal_fail, {label, ": calibration-failure bit low"});
    check(locked, {label, ": locked in data"});
    check(hyst == 2'd2, {label, ": hysteresis back at code 2"});
    // Every later step of a case runs in data, so a bring-up that missed it ends the case.
    if (!reached) finish_case();
  endtask

  task automatic count_errors(input bit prbs31, input int words, input string label);
    logic [15:0] errors_before, errors_after;
    reg_read(REG_ERRORS, errors_before);
    start_check(prbs31);
    wait_words(words);
    stop_check();
    repeat (64) @(posedge ckref);
    reg_read(REG_ERRORS, errors_after);
    check(bits_checked >= longint'(words - 2) * 16, $sformatf("%s: %0d bits checked", label, bits_checked));
    check(bit_errors == 0, $sformatf("%s: %0d bench errors in %0d bits", label, bit_errors, bits_checked));
    check(errors_after == errors_before,
          $sformatf("%s: checker count %0d before, %0d after", label, errors_before, errors_after));
    check(state == STATE_DATA && locked, {label, ": still locked in data"});
    check(quadrant_faults == 0, $sformatf("%s: quadrant bits flip only with their pair empty (%0d did not so far)",
                                          label, quadrant_faults));
  endtask

  task automatic expect_error(input string label, input logic [3:0] step, input bit calibration_failure);
    bit reached;
    logic [15:0] status;
    wait_state(STATE_ERROR, 200000.0, reached);
    check(reached, {label, ": sequencer ends in its error state"});
    check(cal_fail == calibration_failure,
          $sformatf("%s: calibration-failure bit %0d", label, calibration_failure));
    check(!locked, {label, ": not locked"});
    wait_words(2000);
    check(state == STATE_ERROR && cal_fail == calibration_failure, {label, ": error state held"});
    reg_read(REG_STATUS, status);
    check(status[3:0] == STATE_ERROR && status[STATUS_CAL_FAIL] == calibration_failure
          && status[11:8] == step,
          $sformatf("%s: status %h names step %0d", label, status, step));
  endtask

  function automatic int comparator_value(input logic [7:0] code);
    return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
  endfunction

  // Codes a word that the far end's frequency offset asks of the loop: 128 codes a clock
  // period of two bits.
  function automatic real expected_codes_a_word();
    return -ppm * 1.0e-6 * 16.0 * 64.0;
  endfunction

  task automatic read_frequency(input int reads, output real average);
    longint sum;
    logic [15:0] value;
    sum = 0;
    for (int i = 0; i < reads; i++) begin
      reg_read(REG_FREQUENCY, value);
      sum += longint'($signed(value));
      repeat (13) @(negedge ckref);
    end
    average = real'(sum) / reads;
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  // CASES
  task automatic case_bringup(input bit prbs31);
    string label;
    label = prbs31 ? "PRBS31" : "PRBS7";
    far_prbs31 = prbs31;
    power_up(prbs31);
    bring_up(label);
    wait_words(64);
    count_errors(prbs31, check_words, label);
    check(bad_codes == 0, $sformatf("%s: every interpolator code a thermometer code (%0d not)", label, bad_codes));
  endtask

  // Trip points of the model's code-2 window at the pad for a comparator trim
  function automatic real trip_point(input int code, input bit upper);
    real centre, half_width;
    centre = fe_offset_v + code * trimc_step_v;
    half_width = fe_window2_v / 2.0 + (code < 0 ? -code : code) * trimc_widen_v / 2.0;
    return upper ? centre + half_width : centre - half_width;
  endfunction

  // Operating trim that the centring walk must find on the model's window: the midpoint, in
  // the signed value that the density rises with and rounded down, of the code where the
  // lower trip point passes above 0 V and the code where the upper one passes below it.
  function automatic int walk_midpoint();
    int low_flip, high_flip, value;
    low_flip = 127;
    high_flip = -127;
    for (int code = 127; code >= -127; code--)
      if (trip_point(code, 1'b0) > 0.0) low_flip = code;
    for (int code = -127; code <= 127; code++)
      if (trip_point(code, 1'b1) < 0.0) high_flip = code;
    value = -low_flip - high_flip;
    value = (value >= 0) ? value / 2 : -((1 - value) / 2);
    return -value;
  endfunction

  // The operating comparator trim must give the idle margin that the chip needs, both trip
  // points of the code-2 window at least 5 mV from 0 V at the pad, and must be the walk's
  // midpoint on the model's window. Each sampler trim cancels what its sampler sees at the
  // code-0 comparator trim, which the logic keeps and reports.
  task automatic case_cal_offsets();
    int c0, c2, midpoint, sampler_trim [4];
    real ideal, input_v, upper, lower;
    logic [15:0] trims;
    power_up(1'b0);
    bring_up("offsets");
    reg_read(REG_TRIM_COMP, trims);
    c0 = comparator_value(trims[15:8]);
    c2 = comparator_value(trimc);
    check(trims[7:0] == trimc, "offsets: operating comparator trim read back");
    upper = trip_point(c2, 1'b1);
    lower = trip_point(c2, 1'b0);
    check(upper >= 5.0e-3 && lower <= -5.0e-3,
          $sformatf("offsets: comparator trim %0d puts the trip points at %0.2f and %0.2f mV, 5 mV or more from 0",
                    c2, upper * 1.0e3, lower * 1.0e3));
    midpoint = walk_midpoint();
    check(near(c2, midpoint, 1.0),
          $sformatf("offsets: comparator trim %0d within one step of the walk's midpoint %0d", c2, midpoint));
    $display("offsets: code-0 comparator trim %0d against %0.2f, window centre %0.2f mV off 0 at the operating trim",
             c0, -fe_offset_v / trimc_step_v, (fe_offset_v + c2 * trimc_step_v) * 1.0e3);
    sampler_trim[0] = $signed(trim_de);
    sampler_trim[1] = $signed(trim_do);
    sampler_trim[2] = $signed(trim_ee);
    sampler_trim[3] = $signed(trim_eo);
    input_v = -fe_limit_v * $tanh(fe_gain * (fe_offset_v + c0 * trimc_step_v) / fe_limit_v);
    for (int i = 0; i < 4; i++) begin
      ideal = (samp_offset[i] - input_v) / samp_trim_step_v;
      check(near(sampler_trim[i], ideal, 1.0),
            $sformatf("offsets: sampler %0d trim %0d within one step of %0.2f (code-0 comparator trim %0d)",
                      i, sampler_trim[i], ideal, c0));
    end
    wait_words(64);
    count_errors(1'b0, check_words, "offsets");
  endtask

  task automatic case_cal_beyond_range();
    power_up(1'b0);
    expect_error("offset beyond range", STATE_CAL, 1'b1);
  endtask

  // The code-0 search stays in range, but the centring walk reaches the end of the comparator range.
  task automatic case_cal_walk_end();
    power_up(1'b0);
    expect_error("walk beyond range", STATE_CAL, 1'b1);
    check(walk_at_end, "walk beyond range: comparator trim at the end of its range with the hysteresis at code 2");
  endtask

  task automatic case_cal_data();
    bit reached;
    power_up(1'b0);
    wait_state(STATE_CAL, 40000.0, reached);
    check(reached, "data in calibration: calibration starts on an idle line");
    far_mode = FAR_DATA;
    expect_error("data in calibration", STATE_CAL, 1'b1);
  endtask

  task automatic case_timeout_idle();
    far_mode = FAR_DATA;
    power_up(1'b0);
    expect_error("busy line", STATE_WAIT_IDLE, 1'b0);
    check(cal_entries == 0, "busy line: calibration never starts");
  endtask

  task automatic case_timeout_cal();
    power_up(1'b0);
    reg_write(REG_TIMEOUT_CAL, 16'd1);
    expect_error("short calibration time-out", STATE_CAL, 1'b0);
  endtask

  task automatic case_timeout_acquire();
    far_mode = FAR_IDLE;
    power_up(1'b0);
    expect_error("silent far end", STATE_ACQUIRE, 1'b0);
  endtask

  task automatic case_timeout_lock();
    ppm = 5000.0;
    power_up(1'b0);
    expect_error("5000 ppm", STATE_LOCK, 1'b0);
  endtask

  task automatic case_track();
    real frequency, expected, drift;
    longint code_start, words_start;
    ppm = 300.0;
    void'($value$plusargs("ppm=%f", ppm));
    power_up(1'b0);
    bring_up("300 ppm");
    window_restart();
    wait_words(4096);
    expected = expected_codes_a_word() * 1024.0;
    read_frequency(32, frequency);
    check(near(frequency, expected, 0.1 * (expected < 0.0 ? -expected : expected)),
          $sformatf("300 ppm: integrator %0.1f /1024 code a word against %0.1f", frequency, expected));
    code_start = code_unwrapped;
    words_start = words_seen;
    count_errors(1'b0, check_words, "300 ppm");
    drift = real'(code_unwrapped - code_start) / real'(words_seen - words_start);
    check(near(drift, expected / 1024.0, 0.1 * (expected < 0.0 ? -expected : expected) / 1024.0),
          $sformatf("300 ppm: code moves %0.4f a word against %0.4f", drift, expected / 1024.0));
    check(window_count >= 4 && window_largest < 384 && unanimous_largest < 160,
          $sformatf("300 ppm: %0d vote windows in data from its entry, largest balance %0d and most steady words %0d of 2048",
                    window_count, window_largest, unanimous_largest));
  endtask

  task automatic case_idle();
    real frequency, held, held_start, expected_turn;
    longint code_start, words_start;
    logic [7:0] trimc_before;
    int trim_changes_before, cal_entries_before;
    bit reached;
    ppm = 300.0;
    power_up(1'b0);
    bring_up("idle");
    wait_words(4096);
    read_frequency(8, frequency);
    trimc_before = trimc;
    trim_changes_before = trim_changes;
    cal_entries_before = cal_entries;

    far_mode = FAR_IDLE;
    wait_state(STATE_IDLE, 200.0, reached);
    check(reached, "idle: sequencer enters its idle state");
    wait_words(32);
    read_frequency(1, held_start);
    code_start = code_unwrapped;
    words_start = words_seen;
    wait_words(check_words);
    read_frequency(1, held);
    expected_turn = held_start / 1024.0 * real'(words_seen - words_start);
    check(state == STATE_IDLE, "idle: held in idle");
    check(held == held_start && near(held, frequency, 64.0),
          $sformatf("idle: integrator held at %0.1f from %0.1f (%0.1f while tracking)", held, held_start, frequency));
    check(near(real'(code_unwrapped - code_start), expected_turn, 4.0),
          $sformatf("idle: interpolator turned %0d codes against %0.1f",
                    code_unwrapped - code_start, expected_turn));
    check(trimc == trimc_before && trim_changes == trim_changes_before && hyst == 2'd2,
          "idle: offset codes and hysteresis held");

    far_mode = FAR_FOLLOW;
    wait_state(STATE_DATA, 20000.0, reached);
    check(reached, "idle: back to data when transitions return");
    check(cal_entries == cal_entries_before, "idle: no recalibration on return");
    check(trimc == trimc_before && trim_changes == trim_changes_before, "idle: offset codes kept on return");
    wait_words(64);
    count_errors(1'b0, check_words, "after idle");
  endtask

  // Half speed is a restart: the host stops the sequencer, sets the bit and starts again,
  // and the bench follows the HALF pin with its clocks and line rate.
  task automatic case_halfspeed();
    real edge_before, period;
    power_up(1'b0);
    bring_up("full speed");
    reg_write(REG_CONTROL, control_word(1'b0, 1'b0, 1'b0));
    repeat (16) @(negedge ckref);
    reg_write(REG_CONTROL, control_word(1'b0, 1'b0, 1'b1));
    repeat (16) @(negedge ckref);
    check(slice_half && state == STATE_RESET && !slice_rstb, "half speed: HALF pin set, sequencer in reset");
    repeat (16) @(negedge ckref);
    reg_write(REG_CONTROL, control_word(1'b1, 1'b0, 1'b1));
    bring_up("half speed");
    @(posedge ck2g);
    edge_before = $realtime;
    @(posedge ck2g);
    period = $realtime - edge_before;
    check(near(period, 1000.0, 10.0), $sformatf("half speed: CK2G period %0.1f ps", period));
    wait_words(64);
    count_errors(1'b0, check_words, "half speed");
  endtask

  task automatic case_host();
    logic [15:0] value, status, trims, loop_before, loop_after;
    real frequency, expected;
    int code;
    ppm = 300.0;
    power_up(1'b0);
    bring_up("host at 300 ppm");
    wait_words(2048);

    for (int i = 0; i < 3; i++) begin
      logic [15:0] pattern;
      pattern = (i == 0) ? 16'h00a5 : (i == 1) ? 16'h005a : 16'h0020;
      reg_write(REG_TIMEOUT_CAL, pattern);
      reg_read(REG_TIMEOUT_CAL, value);
      check(value == pattern, $sformatf("host: wrote %h, read %h", pattern, value));
    end

    // The loop register reaches the loop's CK2G domain through the request and acknowledge
    // crossing. Its acquisition gain no longer acts once locked, so a new value there leaves
    // the loop alone while the tracking gain is written back unchanged.
    reg_read(REG_LOOP, loop_before);
    value = {loop_before[15:4], 4'd11};
    reg_write(REG_LOOP, value);
    reg_read(REG_LOOP, loop_after);
    wait_words(16);
    check(loop_after == value && dut.acquire_gain_2g == 4'd11 && dut.track_gain_2g == loop_before[7:4],
          $sformatf("host: loop register %h written, read %h, loop domain gains %0d and %0d",
                    value, loop_after, dut.acquire_gain_2g, dut.track_gain_2g));
    reg_write(REG_LOOP, loop_before);
    wait_words(16);
    check(dut.acquire_gain_2g == loop_before[3:0], "host: acquisition gain restored in the loop domain");

    reg_read(REG_STATUS, status);
    check(status[3:0] == STATE_DATA && status[STATUS_LOCKED] && !status[STATUS_CAL_FAIL],
          $sformatf("host: status %h reads data and locked", status));
    reg_read(REG_TRIM_COMP, trims);
    check(trims[7:0] == trimc, $sformatf("host: comparator trim %h reads %h", trimc, trims[7:0]));
    reg_read(REG_TRIM_DATA, value);
    check(value == {2'b0, trim_do, 2'b0, trim_de}, $sformatf("host: data trims read %h", value));
    reg_read(REG_TRIM_EDGE, value);
    check(value == {2'b0, trim_eo, 2'b0, trim_ee}, $sformatf("host: edge trims read %h", value));
    // The code register shows a snapshot a few words old, so it must be one of the codes
    // that the slice loaded over the last 32 words.
    reg_read(REG_PI_CODE, value);
    code = 0;
    foreach (recent_codes[i]) if (recent_codes[i] == int'(value[6:0])) code = 1;
    check(code == 1, $sformatf("host: code reads %0d, one of the last 32 words' codes (now %0d)",
                               value[6:0], code_now));
    expected = expected_codes_a_word() * 1024.0;
    read_frequency(16, frequency);
    check(near(frequency, expected, 0.1 * (expected < 0.0 ? -expected : expected)),
          $sformatf("host: integrator reads %0.1f against %0.1f", frequency, expected));
    wait_words(64);
    count_errors(1'b0, 1024, "host");
  endtask

  task automatic case_reset();
    ppm = 300.0;
    power_up(1'b0);
    bring_up("before reset");
    wait_words(517);
    #137.0;
    rst_n = 1'b0;
    #3000.0;
    check(!locked && !cal_fail && !word_valid, "reset: status and word valid low");
    check(!slice_rstb && slice_en, "reset: divider held, bias on");
    check(hyst == 2'd2 && trimc == 8'd0 && trim_de == 6'd0 && trim_do == 6'd0 &&
          trim_ee == 6'd0 && trim_eo == 6'd0, "reset: hysteresis 2 and trims 0");
    check(piw == 32'd0 && pis == 2'd0, "reset: interpolator code 0");
    check(state == STATE_RESET, "reset: sequencer in reset");
    @(negedge ckref);
    rst_n = 1'b1;
    repeat (4) @(negedge ckref);
    reg_write(REG_CONTROL, control_word(1'b1, 1'b0, 1'b0));
    bring_up("after reset");
    wait_words(64);
    count_errors(1'b0, check_words, "after reset");
  endtask

  // LINE CASES
  // A far end that drives one level for good is a stuck line: the logic must leave data for
  // idle, never read locked or synced on it, never end in the error state, and lock again
  // when data returns.
  task automatic case_stuck(input bit level);
    string label;
    bit reached;
    label = $sformatf("stuck at %0d", level);
    ppm = 300.0;
    power_up(1'b0);
    bring_up(label);
    wait_words(2048);
    mark();
    far_level = level;
    far_level_bits = -1;
    far_mode = FAR_LEVEL;
    wait_state(STATE_IDLE, 200.0, reached);
    check(reached, {label, ": sequencer enters idle"});
    // the checker's synced level falls a few cycles after the step, through two crossings
    repeat (16) @(posedge ckref);
    check(visited == (8'd1 << STATE_DATA | 8'd1 << STATE_IDLE),
          $sformatf("%s: straight from data to idle (steps %b)", label, visited));
    watch_line = 1'b1;
    wait_words(check_words);
    watch_line = 1'b0;
    check(locked_cycles == 0, $sformatf("%s: %0d cycles read locked, data or valid", label, locked_cycles));
    check(synced_cycles == 0, $sformatf("%s: %0d cycles with the checker in sync", label, synced_cycles));
    check(error_cycles == 0 && state == STATE_IDLE,
          $sformatf("%s: held in idle, %0d cycles in the error state", label, error_cycles));
    far_mode = FAR_FOLLOW;
    wait_state(STATE_DATA, 20000.0, reached);
    check(reached, {label, ": back to data when the pattern returns"});
    wait_words(64);
    count_errors(1'b0, 2048, {label, ", after"});
  endtask

  // The far end stops after a run of bits at one level, so the comparator holds that level.
  task automatic case_idle_from(input bit level);
    string label;
    bit reached;
    logic [7:0] trimc_before;
    int trim_changes_before, cal_entries_before;
    label = $sformatf("idle from %0d", level);
    ppm = 300.0;
    power_up(1'b0);
    bring_up(label);
    wait_words(2048);
    trimc_before = trimc;
    trim_changes_before = trim_changes;
    cal_entries_before = cal_entries;
    mark();
    far_level = level;
    far_level_bits = 16;
    far_mode = FAR_LEVEL;
    wait_state(STATE_IDLE, 200.0, reached);
    check(reached, {label, ": sequencer enters idle"});
    // the checker's synced level falls a few cycles after the step, through two crossings
    repeat (16) @(posedge ckref);
    check(visited == (8'd1 << STATE_DATA | 8'd1 << STATE_IDLE),
          $sformatf("%s: straight from data to idle (steps %b)", label, visited));
    watch_line = 1'b1;
    wait_words(8192);
    watch_line = 1'b0;
    check(state == STATE_IDLE && locked_cycles == 0 && synced_cycles == 0 && error_cycles == 0,
          $sformatf("%s: held in idle, %0d cycles locked, %0d synced, %0d in error", label,
                    locked_cycles, synced_cycles, error_cycles));
    far_mode = FAR_FOLLOW;
    wait_state(STATE_DATA, 20000.0, reached);
    check(reached, {label, ": back to data when transitions return"});
    check(cal_entries == cal_entries_before && trimc == trimc_before && trim_changes == trim_changes_before,
          {label, ": no recalibration, offset codes kept"});
    wait_words(64);
    count_errors(1'b0, check_words, {label, ", after"});
  endtask

  // One transition, and later a one-bit glitch, on an idle line
  task automatic case_idle_stray();
    bit reached;
    ppm = 300.0;
    power_up(1'b0);
    bring_up("stray");
    wait_words(2048);
    far_level = 1'b0;
    far_level_bits = 16;
    far_mode = FAR_LEVEL;
    wait_state(STATE_IDLE, 200.0, reached);
    check(reached, "stray: sequencer enters idle");
    wait_words(256);
    mark();
    watch_line = 1'b1;
    far_level = 1'b1;
    far_level_bits = 1;
    wait_words(2048);
    check(visited == 8'd1 << STATE_IDLE && dut.hold,
          $sformatf("stray: one transition leaves idle alone (steps %b, hold %0d)", visited, dut.hold));
    far_level = 1'b0;
    far_level_bits = 1;
    wait_words(2048);
    watch_line = 1'b0;
    check(visited == 8'd1 << STATE_IDLE && dut.hold,
          $sformatf("stray: a one-bit glitch leaves idle alone (steps %b, hold %0d)", visited, dut.hold));
    check(locked_cycles == 0 && synced_cycles == 0 && error_cycles == 0,
          $sformatf("stray: %0d cycles locked, %0d synced, %0d in error", locked_cycles, synced_cycles,
                    error_cycles));
    far_mode = FAR_FOLLOW;
    wait_state(STATE_DATA, 20000.0, reached);
    check(reached, "stray: back to data when transitions return");
    wait_words(64);
    count_errors(1'b0, 2048, "stray, after");
  endtask

  // A payload that is not PRBS keeps data, lock and word valid; only the checker's count rises.
  task automatic case_payload();
    logic [15:0] errors_before, errors_after;
    ppm = 300.0;
    power_up(1'b0);
    bring_up("payload");
    wait_words(2048);
    window_restart();
    reg_read(REG_ERRORS, errors_before);
    mark();
    payload ^= 32'(seed);
    far_mode = FAR_RANDOM;
    wait_words(check_words);
    reg_read(REG_ERRORS, errors_after);
    check(visited == 8'd1 << STATE_DATA && locked && word_valid,
          $sformatf("payload: held in data, locked and valid (steps %b)", visited));
    check(window_count >= check_words / 2048 - 1 && window_largest < 384 && unanimous_largest < 160,
          $sformatf("payload: %0d vote windows, largest balance %0d and most steady words %0d of 2048",
                    window_count, window_largest, unanimous_largest));
    check(errors_after > errors_before,
          $sformatf("payload: checker count %0d before, %0d after", errors_before, errors_after));
  endtask

  // The far end jumps from 300 to 3000 ppm, past what the loop can follow, and later back.
  task automatic case_lost_lock();
    bit reached;
    real jumped, jump_ppm;
    jump_ppm = 3000.0;
    void'($value$plusargs("jump_ppm=%f", jump_ppm));
    ppm = 300.0;
    power_up(1'b0);
    bring_up("lost lock");
    wait_words(4096);
    mark();
    ppm = jump_ppm;
    jumped = $realtime;
    wait_state(STATE_LOCK, 8000.0, reached);
    repeat (4) @(posedge ckref);
    check(reached && visited == (8'd1 << STATE_DATA | 8'd1 << STATE_LOCK),
          $sformatf("lost lock: back to lock %0.2f us after the jump (steps %b, last balance %0d, steady words %0d)",
                    ($realtime - jumped) / 1.0e6, visited, window_last, unanimous_last));
    watch_line = 1'b1;
    wait_words(8192);
    watch_line = 1'b0;
    check(state == STATE_LOCK && locked_cycles == 0,
          $sformatf("lost lock: held in lock while out of range, %0d cycles locked", locked_cycles));
    ppm = 300.0;
    wait_state(STATE_DATA, 20000.0, reached);
    check(reached, "lost lock: data again once the far end is back in range");
    wait_words(64);
    count_errors(1'b0, 2048, "lost lock, after");
  endtask

  // A step of the far end's frequency within the loop's range, 300 to 900 ppm, leans the
  // votes while the integrator follows, which must not count as a loss of lock.
  task automatic case_step_in_range();
    ppm = 300.0;
    power_up(1'b0);
    bring_up("step in range");
    wait_words(4096);
    window_restart();
    mark();
    ppm = 900.0;
    wait_words(8192);
    check(visited == 8'd1 << STATE_DATA && locked && word_valid,
          $sformatf("step in range: held in data, locked and valid (steps %b, largest balance %0d, most steady words %0d)",
                    visited, window_largest, unanimous_largest));
    count_errors(1'b0, check_words, "step in range");
  endtask

  // A time-out written below the count already elapsed ends the step at once.
  task automatic case_timeout_lowered();
    bit reached;
    real written;
    logic [15:0] status;
    far_mode = FAR_DATA;
    power_up(1'b0);
    wait_state(STATE_WAIT_IDLE, 2000.0, reached);
    check(reached, "lowered time-out: waiting for idle");
    #6000000.0;
    check(state == STATE_WAIT_IDLE && dut.seq.elapsed >= 8'd5,
          $sformatf("lowered time-out: %0d of 16 units elapsed", dut.seq.elapsed));
    reg_write(6'h03, 16'd2);
    written = $realtime;
    wait_state(STATE_ERROR, 2000.0, reached);
    check(reached, $sformatf("lowered time-out: error state %0.0f ns after the write",
                             ($realtime - written) / 1000.0));
    reg_read(REG_STATUS, status);
    check(status[11:8] == STATE_WAIT_IDLE && !status[STATUS_CAL_FAIL],
          $sformatf("lowered time-out: status %h names the wait for idle", status));
  endtask

  // The all-low level that the pulse files give must match pad_v0 within 5%, or the far
  // end's idle level is off its half-swing point.
  task automatic check_pulse();
    check(near(idle_level[0], 0.5, 0.025) && near(idle_level[1], 0.5, 0.025),
          $sformatf("idle level %0.3f (16 Gb/s) and %0.3f (8 Gb/s) of a bit from pad_v0 %0.4f V",
                    idle_level[0], idle_level[1], pad_v0));
  endtask

  initial begin : run
    wait (loaded);
    #1;
    $display("case %s seed %0d", case_name, seed);
    check_pulse();
    case (case_name)
      "bringup_prbs7":    case_bringup(1'b0);
      "bringup_prbs31":   case_bringup(1'b1);
      "cal_offsets":      case_cal_offsets();
      "cal_beyond_range": case_cal_beyond_range();
      "cal_walk_end":     case_cal_walk_end();
      "cal_data":         case_cal_data();
      "timeout_idle":     case_timeout_idle();
      "timeout_cal":      case_timeout_cal();
      "timeout_acquire":  case_timeout_acquire();
      "timeout_lock":     case_timeout_lock();
      "idle_return":      case_idle();
      "track_300ppm":     case_track();
      "halfspeed":        case_halfspeed();
      "host_300ppm":      case_host();
      "reset_in_lock":    case_reset();
      "stuck_0":          case_stuck(1'b0);
      "stuck_1":          case_stuck(1'b1);
      "idle_from_0":      case_idle_from(1'b0);
      "idle_from_1":      case_idle_from(1'b1);
      "idle_stray":       case_idle_stray();
      "payload":          case_payload();
      "lost_lock":        case_lost_lock();
      "timeout_lowered":  case_timeout_lowered();
      "step_in_range":    case_step_in_range();
      default: $fatal(1, "unknown case %s", case_name);
    endcase
    finish_case();
  end

endmodule

`default_nettype wire
