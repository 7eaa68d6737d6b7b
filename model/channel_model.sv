// Real-number model of the channel's signal path. Each working electrode is its double
// layer c_dl behind r_sol, discharged by its working resistance; the readout or hold
// loop pulls the pad to v_cell through the loop's output resistance. The mirror copies
// the readout current into cint as k I + i_leak, and each ramp to vth ends in a dead
// time td with fout high, so a steady current gives f = 1 / (cint vth / (k I + i_leak) + td).

`timescale 1ns / 1fs

module channel_model (
    input  logic [2:0] sel,
    input  logic [2:0] hold,
    input  logic       park,
    input  logic       on,
    input  logic       run,
    input  logic       sink,
    output logic       fout
);

    // converter, from the mirror and ifc block benches
    real k      = 1.0;
    real i_leak = 0.0;
    real cint   = 6.875e-12;
    real vth    = 0.8;
    real td     = 46e-9;

    // electrodes and loops
    real v_cell  = 0.55;
    real c_dl    = 1.2e-6;
    real r_sol   = 190.0;
    real r_hold  = 60.0;
    real a0      = 31623.0;
    real n_ut    = 0.0786;
    real os_read = 0.0;
    real os_hold = 0.0;
    real rw [1:3];

    // double-layer voltages and the charge on cint, at time t_then
    real vdl [1:3];
    real q;
    real t_then;
    real reset_until;

    localparam real NEVER = 1.0e30;
    localparam real HORIZON = 1.0;
    localparam real T_RESOLUTION = 2.0e-15;
    localparam real V_TOLERANCE = 1.0e-9;
    localparam real Q_TOLERANCE = 1.0e-9;

    // electrode modes
    localparam int OPEN    = 0;
    localparam int READ    = 1;
    localparam int DRAIN   = 2;
    localparam int HELD    = 3;

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // Loop resistance seen by the double layer: solution, switch where the loop does not
    // sense the pad, and 1 / (A0 gm) of the pass device at the electrode's own current.
    function automatic real r_loop(input int j, input int mode);
        if (mode == HELD) return r_sol + r_hold;
        return r_sol + n_ut / (a0 * v_cell / rw[j]);
    endfunction

    function automatic real target(input int mode);
        return (mode == HELD) ? v_cell + os_hold : v_cell + os_read;
    endfunction

    // The pass device only pushes. An electrode above the readout's target drains by its
    // own current unless the class-B sink is enabled.
    function automatic int mode_of(input int j);
        if (!on) return OPEN;
        if (sel[j-1]) return (!sink && vdl[j] > target(READ) + V_TOLERANCE) ? DRAIN : READ;
        if (hold[j-1]) return HELD;
        return OPEN;
    endfunction

    // first-order settling of each double layer: time constant and final value
    function automatic real tau_of(input int j, input int mode);
        real r;
        if (mode == OPEN || mode == DRAIN) return rw[j] * c_dl;
        r = r_loop(j, mode);
        return c_dl * r * rw[j] / (r + rw[j]);
    endfunction

    function automatic real final_of(input int j, input int mode);
        real r;
        if (mode == OPEN || mode == DRAIN) return 0.0;
        r = r_loop(j, mode);
        return target(mode) * rw[j] / (r + rw[j]);
    endfunction

    function automatic real vdl_after(input int j, input int mode, input real t);
        real v_final;
        v_final = final_of(j, mode);
        return v_final + (vdl[j] - v_final) * $exp(-t / tau_of(j, mode));
    endfunction

    // x - (1 - exp(-x)), by its series where the difference would cancel
    function automatic real excess(input real x);
        if (x < 1.0e-3) return x * x * (0.5 - x / 6.0 + x * x / 24.0);
        return x - 1.0 + $exp(-x);
    endfunction

    // Charge that a readout electrode pushes into the mirror input over t, while its pad
    // current (target - vdl) / r_loop keeps one sign: the current at the start, less what
    // the double layer's approach to its final value takes back.
    function automatic real charge_of(input int j, input int mode, input real t);
        real tau;
        if (mode != READ || vdl[j] > target(READ) + V_TOLERANCE) return 0.0;
        tau = tau_of(j, mode);
        return ((target(READ) - vdl[j]) * t
                + (vdl[j] - final_of(j, mode)) * tau * excess(t / tau)) / r_loop(j, mode);
    endfunction

    // time until a readout pad current changes sign or a draining electrode rejoins
    function automatic real turn_of(input int j, input int mode);
        real v_final, v_goal;
        v_goal = target(READ);
        if (vdl[j] <= v_goal + V_TOLERANCE) return NEVER;
        if (mode == DRAIN) return rw[j] * c_dl * $ln(vdl[j] / v_goal);
        if (mode != READ) return NEVER;
        v_final = final_of(j, mode);
        return tau_of(j, mode) * $ln((vdl[j] - v_final) / (v_goal - v_final));
    endfunction

    // a bench changes an electrode or settles the double layers through these tasks,
    // which wake the event loop
    int unsigned edits = 0;

    // a bench may start each double layer settled in its present connection
    task automatic settle();
        for (int j = 1; j <= 3; j++)
            if (mode_of(j) != OPEN) vdl[j] = final_of(j, mode_of(j));
        t_then = now_s();
        edits++;
    endtask

    task automatic set_rw(input int j, input real resistance);
        rw[j] = resistance;
        edits++;
    endtask

    // modes and converter state of the segment that started at t_then
    int  modes [1:3];
    bit  ramping;

    function automatic real cint_charge(input real t);
        real total;
        total = i_leak * t;
        for (int j = 1; j <= 3; j++) total += k * charge_of(j, modes[j], t);
        return total;
    endfunction

    // current into cint at t into the segment
    function automatic real cint_current(input real t);
        real total, v_final;
        total = i_leak;
        for (int j = 1; j <= 3; j++) begin
            if (modes[j] == READ && vdl[j] <= target(READ) + V_TOLERANCE) begin
                v_final = final_of(j, modes[j]);
                total += k * (target(READ) - v_final
                              - (vdl[j] - v_final) * $exp(-t / tau_of(j, modes[j])))
                         / r_loop(j, modes[j]);
            end
        end
        return total;
    endfunction

    // Time at which cint reaches vth, or the horizon. Newton's method on the rising
    // charge, kept inside a shrinking bracket; a constant current needs one step.
    function automatic real crossing(input real horizon);
        real low, high, t, miss, needed, current;
        needed = cint * vth - q;
        if (needed <= 0.0) return 0.0;
        if (cint_charge(horizon) < needed) return horizon;
        low = 0.0;
        high = horizon;
        t = needed / cint_current(0.0);
        if (!(t > low && t < high)) t = 0.5 * (low + high);
        repeat (60) begin
            miss = cint_charge(t) - needed;
            if ((miss < 0.0 ? -miss : miss) < 1.0e-3 * Q_TOLERANCE * needed) return t;
            if (miss < 0.0) low = t;
            else high = t;
            if (high - low < T_RESOLUTION) return high;
            current = cint_current(t);
            t = (current > 0.0) ? t - miss / current : 0.5 * (low + high);
            if (!(t > low && t < high)) t = 0.5 * (low + high);
        end
        return high;
    endfunction

    initial begin
        real rw_arg;
        void'($value$plusargs("k=%f", k));
        void'($value$plusargs("i_leak=%f", i_leak));
        void'($value$plusargs("cint=%f", cint));
        void'($value$plusargs("vth=%f", vth));
        void'($value$plusargs("td=%f", td));
        void'($value$plusargs("os_read=%f", os_read));
        void'($value$plusargs("os_hold=%f", os_hold));
        rw[1] = 1.0e6;
        rw[2] = 1.0e6;
        rw[3] = 1.0e6;
        if ($value$plusargs("rw1=%f", rw_arg)) rw[1] = rw_arg;
        if ($value$plusargs("rw2=%f", rw_arg)) rw[2] = rw_arg;
        if ($value$plusargs("rw3=%f", rw_arg)) rw[3] = rw_arg;

        // double layers start polarised, as after a long measurement
        for (int j = 1; j <= 3; j++) vdl[j] = v_cell;
        q = 0.0;
        t_then = 0.0;
        reset_until = 0.0;
        fout = 1'b0;
    end

    // Event loop. Each segment runs until a control changes, cint reaches vth, a reset
    // ends, a pad current changes sign, or a second has passed.
    initial begin : events
        logic [8:0] seen;
        int unsigned edits_seen;
        real wait_s, t_step;
        bit resetting;
        #0;
        forever begin
            // a level wait on this copy misses no change, even one in the same time step
            seen = {sel, hold, on, run, sink};
            edits_seen = edits;
            for (int j = 1; j <= 3; j++) modes[j] = mode_of(j);
            resetting = on && run && now_s() < reset_until - T_RESOLUTION;
            ramping = on && run && !resetting;

            wait_s = HORIZON;
            for (int j = 1; j <= 3; j++) begin
                t_step = turn_of(j, modes[j]);
                if (t_step < wait_s) wait_s = t_step;
            end
            if (resetting && reset_until - now_s() < wait_s) wait_s = reset_until - now_s();
            if (ramping) wait_s = crossing(wait_s);

            // time moves on by the resolution at least, so that rounding never stalls it
            if (wait_s < T_RESOLUTION) wait_s = T_RESOLUTION;
            fork
                #(wait_s * 1.0e9);
                wait ({sel, hold, on, run, sink} !== seen || edits != edits_seen);
            join_any
            disable fork;

            // advance every state to now with the segment's modes
            t_step = now_s() - t_then;
            if (ramping) q += cint_charge(t_step);
            for (int j = 1; j <= 3; j++) vdl[j] = vdl_after(j, modes[j], t_step);
            t_then = now_s();

            if (!(on && run)) begin
                q = 0.0;
                reset_until = 0.0;
            end
            if (ramping && (q >= cint * vth * (1.0 - Q_TOLERANCE)
                            || cint * vth - q < cint_current(0.0) * T_RESOLUTION)) begin
                q = 0.0;
                reset_until = now_s() + td;
            end
            fout = on && run && now_s() < reset_until - T_RESOLUTION;
        end
    end

endmodule
