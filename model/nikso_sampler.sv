// StrongARM sampler: offset, trim, noise and aperture, deciding after the falling clock edge.
`timescale 1ps/1fs

module nikso_sampler
    import nikso_model_pkg::*;
#(
    parameter string NAME = "de",
    parameter int    STREAM = 0
) (
    input  logic         CLK,
    input  logic [5:0]   T,          // two's complement, raising it lowers the trip point
    input  real          history [RING],
    input  longint       newest,
    output logic         Q
);

    real offset, trim_step, noise_rms, aperture, instant, decision, delay, step;
    longint unsigned random_state;

    initial begin
        Q = 1'b0;
        offset = param({"samp_offset_", NAME, "_v"});
        trim_step = param("samp_trim_step_v");
        noise_rms = param("samp_noise_v");
        aperture = param("samp_aperture_s") * PS;
        instant = param("samp_instant_s") * PS;
        decision = param("samp_decision_s") * PS;
        delay = param("fe_delay_s") * PS;
        step = pad_step();
        if (aperture < 0.0 || decision <= 0.0 || noise_rms < 0.0)
            $fatal(1, "sampler %s: aperture, decision time or noise out of range", NAME);
        // DO is taken 62.5 ps after it fires, so a slower decision would need a latency of its own.
        if (decision >= 62.5) $fatal(1, "sampler %s: decision time %.1f ps reaches the next CKD edge", NAME, decision);
        if ((delay + aperture) / step + 3.0 > RING)
            $fatal(1, "sampler %s: aperture and delay reach past the front-end history", NAME);
        // The front end has the window's end at most two and a quarter pad steps later.
        if (instant + aperture / 2.0 - delay + 2.25 * step >= decision)
            $fatal(1, "sampler %s: window at %.1f ps after the edge ends too late for the decision", NAME,
                   instant);
        random_state = seed_stream(10 + STREAM);
    end

    // Front-end output between pad steps is linear.
    function automatic real value_at(longint index, real fraction);
        real left = history[int'(index) & (RING - 1)];
        real right = history[int'(index + 1) & (RING - 1)];
        return left + fraction * (right - left);
    endfunction

    // Mean of the front-end output over [first, last], both in pad steps.
    function automatic real window_mean(real first, real last);
        longint index, stop;
        real area, from, to;
        if (last - first < 1.0e-9) begin
            index = floor_near(last, newest);
            return value_at(index, last - index);
        end
        index = floor_near(first, newest);
        stop = floor_near(last, newest);
        area = 0.0;
        for (longint i = index; i <= stop; i++) begin
            from = (first > i) ? first : real'(i);
            to = (last < i + 1) ? last : real'(i + 1);
            if (to > from)
                area += (to - from) * (value_at(i, from - i) + value_at(i, to - i)) / 2.0;
        end
        return area / (last - first);
    endfunction

    // The aperture window is centred on the decision instant, which the instant deck places a
    // few ps after the clock edge, so a decision waits for the front end to reach the window's
    // end. It then stands well within the decision time.
    real    pending_last, pending_first, pending_fired;
    int     pending_code;
    longint needed;
    event   late;

    task automatic decide();
        real level, trip;
        assert (pending_last <= newest && pending_first >= newest - longint'(RING) + 2)
            else $error("sampler %s: window at %.3f ps outside the front-end history", NAME, pending_fired);
        level = window_mean(pending_first, pending_last) + noise_rms * gauss(random_state);
        trip = offset - pending_code * trim_step;
        Q <= level > trip;
    endtask

    // The clock buffer's start at time 0 is no edge, and the logic's reset reaches T only
    // within that time slot.
    always @(negedge CLK) begin
        if ($realtime > 0.0)
            assert (!$isunknown(T)) else $error("sampler %s: trim is unknown (%b)", NAME, T);
        pending_fired = $realtime;
        pending_code = int'(signed'(T));
        pending_last = (pending_fired + instant + aperture / 2.0 - delay) / step;
        pending_first = pending_last - aperture / step;
        if (pending_first >= 0.0) begin
            needed = floor_near(pending_last, newest) + 1;
            if (newest >= needed) decide();
            else -> late;
        end
    end

    // A late front end is polled by a process of its own, because a process sensitive to
    // newest would add an evaluation to every pad step. The wait may last as long as the
    // sampler takes to decide.
    initial forever begin
        @(late);
        while (newest < needed) begin
            assert ($realtime - pending_fired < decision)
                else $error("sampler %s: front end not ready %.1f ps after the edge, use a finer pad step", NAME,
                            $realtime - pending_fired);
            #(step / 4.0);
        end
        decide();
    end

endmodule
