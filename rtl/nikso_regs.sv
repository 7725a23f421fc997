// Register map on the synchronous 16-bit host bus.

`default_nettype none

module nikso_regs (
    input  wire         ckref,
    input  wire         rst_n,
    input  wire         host_valid,
    input  wire         host_write,
    input  wire  [5:0]  host_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire  [15:0] host_wdata,       // bits 15..12 are not used
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] host_rdata,
    // CONTROL
    output logic        start,
    output logic        prbs31,
    output logic        half,
    output logic        hyst_override,
    output logic [1:0]  hyst_code,
    output logic [7:0]  timeout_reset,
    output logic [7:0]  timeout_idle,
    output logic [7:0]  timeout_cal,
    output logic [7:0]  timeout_acquire,
    output logic [7:0]  timeout_lock,
    output logic [7:0]  words_per_density,
    output logic [3:0]  check_steps,
    output logic [3:0]  acquire_gain,
    output logic [3:0]  middle_gain,
    output logic [3:0]  track_gain,
    // STATUS
    input  wire  [3:0]  state,
    input  wire  [3:0]  fault_state,
    input  wire         cal_fail,
    input  wire         locked,
    input  wire         idle,
    // READBACK, ALREADY IN THIS DOMAIN
    input  wire  [7:0]  trimc,
    input  wire  [7:0]  trimc_cal,
    input  wire  [5:0]  trim_de,
    input  wire  [5:0]  trim_do,
    input  wire  [5:0]  trim_ee,
    input  wire  [5:0]  trim_eo,
    input  wire  [6:0]  code,
    input  wire  [11:0] frequency,
    input  wire  [15:0] errors
);

    localparam logic [5:0] CONTROL         = 6'h00;
    localparam logic [5:0] STATUS          = 6'h01;
    localparam logic [5:0] TIMEOUT_RESET   = 6'h02;
    localparam logic [5:0] TIMEOUT_IDLE    = 6'h03;
    localparam logic [5:0] TIMEOUT_CAL     = 6'h04;
    localparam logic [5:0] TIMEOUT_ACQUIRE = 6'h05;
    localparam logic [5:0] TIMEOUT_LOCK    = 6'h06;
    localparam logic [5:0] CALIBRATION     = 6'h07;
    localparam logic [5:0] LOOP            = 6'h08;
    localparam logic [5:0] TRIM_COMP       = 6'h10;
    localparam logic [5:0] TRIM_DATA       = 6'h11;
    localparam logic [5:0] TRIM_EDGE       = 6'h12;
    localparam logic [5:0] PI_CODE         = 6'h13;
    localparam logic [5:0] FREQUENCY       = 6'h14;
    localparam logic [5:0] ERRORS          = 6'h15;

    // WRITES
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            start             <= 1'b0;
            prbs31            <= 1'b0;
            half              <= 1'b0;
            hyst_override     <= 1'b0;
            hyst_code         <= 2'd2;
            timeout_reset     <= 8'd2;
            timeout_idle      <= 8'd16;
            timeout_cal       <= 8'd32;
            timeout_acquire   <= 8'd32;
            timeout_lock      <= 8'd32;
            words_per_density <= 8'd4;
            check_steps       <= 4'd3;
            acquire_gain      <= 4'd8;
            middle_gain       <= 4'd2;
            track_gain        <= 4'd1;
        end else if (host_valid && host_write) begin
            case (host_addr)
                CONTROL: begin
                    start         <= host_wdata[0];
                    prbs31        <= host_wdata[1];
                    half          <= host_wdata[2];
                    hyst_override <= host_wdata[3];
                    hyst_code     <= host_wdata[5:4];
                end
                TIMEOUT_RESET:   timeout_reset   <= host_wdata[7:0];
                TIMEOUT_IDLE:    timeout_idle    <= host_wdata[7:0];
                TIMEOUT_CAL:     timeout_cal     <= host_wdata[7:0];
                TIMEOUT_ACQUIRE: timeout_acquire <= host_wdata[7:0];
                TIMEOUT_LOCK:    timeout_lock    <= host_wdata[7:0];
                CALIBRATION: begin
                    words_per_density <= host_wdata[7:0];
                    check_steps       <= host_wdata[11:8];
                end
                LOOP: begin
                    acquire_gain <= host_wdata[3:0];
                    track_gain   <= host_wdata[7:4];
                    middle_gain  <= host_wdata[11:8];
                end
                default: ;
            endcase
        end
    end

    // READS
    logic [15:0] read_value;

    always_comb begin
        case (host_addr)
            CONTROL:         read_value = {10'd0, hyst_code, hyst_override, half, prbs31, start};
            STATUS:          read_value = {4'd0, fault_state, 1'b0, idle, locked, cal_fail, state};
            TIMEOUT_RESET:   read_value = {8'd0, timeout_reset};
            TIMEOUT_IDLE:    read_value = {8'd0, timeout_idle};
            TIMEOUT_CAL:     read_value = {8'd0, timeout_cal};
            TIMEOUT_ACQUIRE: read_value = {8'd0, timeout_acquire};
            TIMEOUT_LOCK:    read_value = {8'd0, timeout_lock};
            CALIBRATION:     read_value = {4'd0, check_steps, words_per_density};
            LOOP:            read_value = {4'd0, middle_gain, track_gain, acquire_gain};
            TRIM_COMP:       read_value = {trimc_cal, trimc};
            TRIM_DATA:       read_value = {2'd0, trim_do, 2'd0, trim_de};
            TRIM_EDGE:       read_value = {2'd0, trim_eo, 2'd0, trim_ee};
            PI_CODE:         read_value = {9'd0, code};
            FREQUENCY:       read_value = {{4{frequency[11]}}, frequency};
            ERRORS:          read_value = errors;
            default:         read_value = 16'd0;
        endcase
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) host_rdata <= 16'd0;
        else if (host_valid && !host_write) host_rdata <= read_value;
    end

endmodule

`default_nettype wire
