// Termination, comparator and gain stage: two limiting stages with a pole each, hysteresis on the
// comparator, delay and input noise.
`timescale 1ps/1fs

module nikso_frontend
    import nikso_model_pkg::*;
(
    input  real          PADP,
    input  real          PADN,
    input  real          IREF,
    input  real          VDD,
    input  logic         EN,
    input  logic [1:0]   HYST,
    input  logic [7:0]   TRIMC,
    input  logic         CKD,              // wake-up only
    input  logic         CKE,
    output real          history [RING],   // sampler input at pad step n plus the delay, slot n % RING
    output longint       newest,           // last pad step written
    output real          out               // sampler input at the newest step
);

    real comp_gain, comp_limit, comp_tau, amp_gain, amp_limit, amp_tau, delay, offset, noise_rms;
    real window [4];
    real trim_step, trim_widen;
    real step;

    // exact update of each pole over one substep of a piecewise-linear drive
    localparam int SUBSTEPS = 4;
    real comp_decay, comp_new, comp_old, amp_decay, amp_new, amp_old, noise_sample_rms;

    real centre, half_window;
    real comp_state, comp_drive_old, amp_state, amp_drive_old, input_old;
    int  polarity;
    real pad_last, common_last;
    longint next_step;
    bit ready = 0;
    longint unsigned random_state;

    // TRIMS
    function automatic void update_trims();
        int code;
        code = TRIMC[7] ? -int'(TRIMC[6:0]) : int'(TRIMC[6:0]);
        centre = offset + code * trim_step;
        half_window = window[HYST] / 2.0;
        if (HYST != 0) half_window += (code < 0 ? -code : code) * trim_widen / 2.0;
    endfunction

    always @(HYST or TRIMC) if (ready) update_trims();

    // SUPPLY, BIAS AND COMMON MODE
    function automatic void check_operating_point(real common_mode);
        assert (VDD >= 0.665 - 1e-9 && VDD <= 0.735 + 1e-9)
            else $error("front end: VDD %.4f V outside 0.665 to 0.735 V", VDD);
        assert (IREF >= 19.0e-6 && IREF <= 21.0e-6)
            else $error("front end: IREF %.3g A away from 20 uA", IREF);
        assert (common_mode >= 0.40 - 1e-9 && common_mode <= 0.50 + 1e-9)
            else $error("front end: input common mode %.4f V outside 0.40 to 0.50 V", common_mode);
    endfunction

    // a task, since Icarus takes no output argument of a function
    task automatic pole_weights(input real tau, input real span, output real decay, output real new_weight,
                                output real old_weight);
        real ratio;
        decay = $exp(-span / tau);
        ratio = tau / span * (1.0 - decay);
        new_weight = 1.0 - ratio;
        old_weight = ratio - decay;
    endtask

    initial begin
        real variance, tail, decay, new_weight, old_weight;

        newest = -1;
        comp_gain = param("fe_comp_gain");
        comp_limit = param("fe_comp_limit_v");
        comp_tau = param("fe_comp_tau_s") * PS;
        amp_gain = param("fe_gain") / comp_gain;
        amp_limit = param("fe_limit_v");
        amp_tau = param("fe_amp_tau_s") * PS;
        delay = param("fe_delay_s") * PS;
        offset = param("fe_offset_v");
        noise_rms = param("fe_noise_v");
        window[0] = param("fe_window0_v");
        window[1] = param("fe_window1_v");
        window[2] = param("fe_window2_v");
        window[3] = param("fe_window3_v");
        trim_step = param("trimc_step_v");
        trim_widen = param("trimc_widen_v");
        void'(param("fe_noise_bw_hz"));
        if (comp_gain <= 0.0 || comp_limit <= 0.0 || comp_tau <= 0.0 || amp_gain <= 0.0
                || amp_limit <= 0.0 || amp_tau <= 0.0 || delay < 0.0 || noise_rms < 0.0)
            $fatal(1, "front end: gain, pole, limit, delay or noise out of range in the parameter file");
        step = pad_step();
        random_state = seed_stream(1);
        pole_weights(comp_tau, step / SUBSTEPS, comp_decay, comp_new, comp_old);
        pole_weights(amp_tau, step / SUBSTEPS, amp_decay, amp_new, amp_old);

        // Noise is a fresh sample at each pad step, linear between steps, scaled so that the
        // comparator's pole carries fe_noise_v rms referred to the pad, which is what the front
        // end's .noise integrates.
        pole_weights(comp_tau, step, decay, new_weight, old_weight);
        tail = decay * new_weight + old_weight;
        variance = new_weight * new_weight + tail * tail / (1.0 - decay * decay);
        noise_sample_rms = noise_rms / $sqrt(variance);

        for (int i = 0; i < RING; i++) history[i] = 0.0;
        polarity = -1;
        comp_state = 0.0;
        comp_drive_old = 0.0;
        amp_state = 0.0;
        amp_drive_old = 0.0;
        input_old = 0.0;
        next_step = 0;
        pad_last = PADP - PADN;
        common_last = (PADP + PADN) / 2.0;
        update_trims();
        ready = 1;
    end

    // The stages limit between their poles, so a drive linear over a pad step is not linear
    // at their outputs. Substeps keep the sampler input within a fraction of a mV of a
    // pad step half as long, at no cost in simulator time steps.
    function automatic void compute_step(real differential, real common_mode);
        real input_new, u, drive;
        check_operating_point(common_mode);
        input_new = differential - centre + noise_sample_rms * gauss(random_state);
        for (int k = 1; k <= SUBSTEPS; k++) begin
            // comparator
            u = input_old + (input_new - input_old) * k / SUBSTEPS + polarity * half_window;
            drive = comp_limit * $tanh(comp_gain * u / comp_limit);
            comp_state = comp_decay * comp_state + comp_new * drive + comp_old * comp_drive_old;
            comp_drive_old = drive;
            if (comp_state > 0.0) polarity = 1;
            else if (comp_state < 0.0) polarity = -1;

            // gain stage
            drive = amp_limit * $tanh(amp_gain * comp_state / amp_limit);
            amp_state = amp_decay * amp_state + amp_new * drive + amp_old * amp_drive_old;
            amp_drive_old = drive;
        end
        input_old = input_new;
        out = EN ? amp_state : 0.0;
        history[int'(next_step) & (RING - 1)] = out;
        newest = next_step;
        next_step++;
    endfunction

    // A delay shorter than a pad step can leave a sampler waiting for the step after its
    // edge while the pads rest, and the next clock edge comes too late for its decision.
    // Only then does the front end wake again one pad step after each clock edge.
    event catch_up;

    // The trims are checked at the sampler clock edges, not where they change, since a pin
    // left undriven never changes. The clock buffers' start at time 0 is no edge, and the
    // logic's reset reaches the pins only within that time slot.
    always @(CKD or CKE) begin
        if ($realtime > 0.0) begin
            assert (!$isunknown(HYST)) else $error("front end: HYST is unknown (%b)", HYST);
            assert (!$isunknown(TRIMC)) else $error("front end: TRIMC is unknown (%b)", TRIMC);
        end
        if (ready && delay < step) begin
            #(step);
            -> catch_up;
        end
    end

    // The pads are sampled on the grid n * step. The front end wakes when a pad moves, on
    // every sampler clock edge, for the catch-up above and on the time base below. Steps
    // before the present hold the pad as last seen, and a pad that moves on a grid time gives
    // that step its new value.
    always @(PADP or PADN or CKD or CKE or catch_up) begin
        real position, differential, common_mode;
        longint grid;
        bit on_grid;
        if (ready) begin
            // the bench's grid times are rounded to 1 fs
            position = $realtime / step;
            grid = floor_near(position + 1.0e-3, next_step);
            on_grid = position - grid < 1.0e-3;
            while (next_step < grid || (!on_grid && next_step == grid))
                compute_step(pad_last, common_last);
            differential = PADP - PADN;
            common_mode = (PADP + PADN) / 2.0;
            if (on_grid && next_step == grid && (differential != pad_last || common_mode != common_last))
                compute_step(differential, common_mode);
            pad_last = differential;
            common_last = common_mode;
        end
    end

    // TIME BASE
    // On a static line nothing else wakes the front end between sampler edges. At grid time n
    // the timer computes the steps before n only, since the bench may still write the pads for
    // step n in the same time slot, so a step is ready one grid time after its own at the latest.
    initial begin
        longint grid;
        wait (ready);
        grid = longint'($ceil($realtime / step));
        forever begin
            #(grid * step - $realtime);
            while (next_step < grid) compute_step(pad_last, common_last);
            grid++;
        end
    end

endmodule
