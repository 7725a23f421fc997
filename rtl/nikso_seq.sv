// Bring-up sequencer of the slice with a time-out on each step.

`default_nettype none

module nikso_seq (
    input  wire         ckref,
    input  wire         rst_n,
    input  wire         start,            // control bit, low returns to reset
    input  wire  [7:0]  timeout_reset,    // time-outs in units of 1024 CKREF cycles
    input  wire  [7:0]  timeout_idle,
    input  wire  [7:0]  timeout_cal,
    input  wire  [7:0]  timeout_acquire,
    input  wire  [7:0]  timeout_lock,
    input  wire         running,          // data domain out of reset, synchronised
    input  wire         line_idle,        // 8 words without transitions, synchronised
    input  wire         cal_done,         // synchronised
    input  wire         cal_failed,       // synchronised
    input  wire         synced,           // PRBS checker, synchronised
    input  wire         lock_lost,        // line monitor's vote window, synchronised
    input  wire         alive,            // line monitor's clock toggle, synchronised
    output logic [3:0]  state,
    output logic [3:0]  fault_state,      // step that ended in the error state
    output logic        slice_rstb,
    output logic        cal_start,
    output logic        track,
    output logic        hold,
    output logic        check,
    output logic        freeze,
    output logic        valid,
    output logic        cal_fail,
    output logic        locked,
    output logic        idle
);

    localparam logic [3:0] RESET     = 4'd0;
    localparam logic [3:0] WAIT_IDLE = 4'd1;
    localparam logic [3:0] CALIBRATE = 4'd2;
    localparam logic [3:0] ACQUIRE   = 4'd3;
    localparam logic [3:0] LOCK      = 4'd4;
    localparam logic [3:0] DATA      = 4'd5;
    localparam logic [3:0] IDLE      = 4'd6;
    localparam logic [3:0] ERROR     = 4'd7;

    // TIME-OUT
    logic [9:0] prescale;
    logic [7:0] elapsed;
    logic [7:0] limit;
    logic       timed;
    logic       timed_out;                // a cycle after the count is reached
    logic [3:0] next_state;
    logic       released;                 // copy of slice_rstb, which also resets the data domain
    logic [5:0] still;                    // CKREF cycles since alive last moved
    logic       alive_before;
    logic       stopped;                  // recovered clock seen still
    logic       fresh;                    // checker seen out of sync since lock was entered

    always_comb begin
        case (state)
            RESET:     begin limit = timeout_reset;   timed = start; end
            WAIT_IDLE: begin limit = timeout_idle;    timed = 1'b1;  end
            CALIBRATE: begin limit = timeout_cal;     timed = 1'b1;  end
            ACQUIRE:   begin limit = timeout_acquire; timed = 1'b1;  end
            LOCK:      begin limit = timeout_lock;    timed = 1'b1;  end
            default:   begin limit = 8'd0;            timed = 1'b0;  end
        endcase
    end

    // LOSS OF LOCK
    // alive moves every 8 CK1G cycles, 16 CKREF cycles at half speed, so 63 cycles without a
    // move mean that the recovered clock has stopped and every level from the data domain
    // is stale. The count is cleared while the data domain is in reset.
    always_ff @(posedge ckref) begin
        alive_before <= alive;
        if (alive != alive_before || !running)
            still <= '0;
        else if (!stopped)
            still <= still + 6'd1;
    end

    assign stopped = &still;

    // NEXT STEP
    // An idle line wins over a loss of lock, because the votes stop with the transitions
    // and the monitor holds its last window. A stopped clock holds every level from the
    // data domain, so it keeps the sequencer in lock until the lock time-out ends it.
    always_comb begin
        next_state = state;
        if (!start) begin
            next_state = RESET;
        end else begin
            case (state)
                RESET:     if (running && released) next_state = WAIT_IDLE;
                WAIT_IDLE: if (line_idle) next_state = CALIBRATE;
                CALIBRATE: if (cal_failed) next_state = ERROR;
                           else if (cal_done) next_state = ACQUIRE;
                ACQUIRE:   if (!line_idle) next_state = LOCK;
                LOCK:      if (stopped) next_state = LOCK;
                           else if (line_idle) next_state = IDLE;
                           else if (synced && fresh && !lock_lost) next_state = DATA;
                DATA:      if (stopped) next_state = LOCK;
                           else if (line_idle) next_state = IDLE;
                           else if (lock_lost) next_state = LOCK;
                IDLE:      if (stopped || !line_idle) next_state = LOCK;
                ERROR:     next_state = ERROR;
                default:   next_state = ERROR;
            endcase
            if (timed_out && next_state == state) next_state = ERROR;
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= RESET;
            fault_state <= RESET;
            timed_out   <= 1'b0;
            cal_fail    <= 1'b0;
            fresh       <= 1'b0;
        end else begin
            state     <= next_state;
            timed_out <= timed && next_state == state && elapsed >= limit;

            // The checker restarts whenever lock is entered from another step than data, and
            // its synced level takes a few cycles to fall, so data waits until it has.
            if (next_state == LOCK && state != LOCK)
                fresh <= state == DATA || !synced;
            else if (!synced)
                fresh <= 1'b1;

            if (next_state == ERROR && state != ERROR) begin
                fault_state <= state;
                cal_fail    <= state == CALIBRATE && cal_failed;
            end else if (state == RESET && start) begin
                fault_state <= RESET;
                cal_fail    <= 1'b0;
            end
        end
    end

    // The count needs no reset: the sequencer stays in reset, where it is cleared, until the
    // host starts it.
    always_ff @(posedge ckref) begin
        if (next_state != state || !timed) begin
            prescale <= 10'd0;
            elapsed  <= 8'd0;
        end else begin
            prescale <= prescale + 10'd1;
            if (prescale == 10'd1023) elapsed <= elapsed + 8'd1;
        end
    end

    // STEP OUTPUTS
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            released   <= 1'b0;
            slice_rstb <= 1'b0;
            cal_start  <= 1'b0;
            track      <= 1'b0;
            hold       <= 1'b0;
            check      <= 1'b0;
            freeze     <= 1'b0;
            valid      <= 1'b0;
            locked     <= 1'b0;
            idle       <= 1'b0;
        end else begin
            // the divider leaves reset only once the data domain is seen in reset, so a quick
            // restart never meets the status of the previous run
            released   <= start && (released || !running);
            slice_rstb <= start && (released || !running);
            cal_start  <= next_state == CALIBRATE;
            track      <= next_state == ACQUIRE || next_state == LOCK || next_state == DATA
                          || next_state == IDLE;
            hold       <= next_state == IDLE;
            check      <= next_state == LOCK || next_state == DATA;
            freeze     <= next_state == DATA;
            valid      <= next_state == DATA;
            locked     <= next_state == DATA;
            idle       <= line_idle;
        end
    end

endmodule

`default_nettype wire
