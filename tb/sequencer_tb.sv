// Self-checking bench of the sequencer around the channel model

`timescale 1ns / 1fs

module sequencer_tb;

    // controls
    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd_req = 1'b1;
    logic [1:0] chan = 2'd0;
    logic       scan = 1'b0;
    logic [3:0] gate_log2 = 4'd4;
    logic [7:0] settle = 8'd3;
    logic [1:0] settle_unit = 2'd1;

    `include "harness.svh"

    // clock, 1 MHz unless a case sets another period
    real clk_ns = 1000.0;
    always #(clk_ns / 2.0) clk = ~clk;

    // every bound is a count of clk cycles, never a time
    localparam longint unsigned CYCLE_LIMIT = 40_000_000;
    longint unsigned cycle = 0;
    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT) $fatal(1, "sequencer_tb: over %0d clk cycles", CYCLE_LIMIT);
    end

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    function automatic longint unsigned settle_cycles();
        return longint'(settle) << (6 + 4 * settle_unit);
    endfunction

    // ---------------------------------------------------------------------------------
    // rules, checked half a cycle after any output they read has moved

    logic [2:0] sel_was = '0, hold_was = '0;
    logic       park_was = 1'b0, on_was = 1'b0, valid_was = 1'b0;
    logic [1:0] chan_was = '0;
    longint unsigned last_switch = 0;

    always @(sel or hold or park or on or run or valid or result_chan) begin
        @(negedge clk);
        if (rst_n) rules();
    end

    task automatic rules();
        // no electrode on both buses
        if ((sel & hold) != 0) check(0, $sformatf("electrode on both buses, sel %b hold %b", sel, hold));

        // the sense bus reaches an electrode or the park switch whenever one is connected
        if ((sel != 0 || hold != 0) && sel == 0 && !park)
            check(0, $sformatf("sense bus open with hold %b", hold));

        for (int j = 0; j < 3; j++) begin
            if (sel[j] && !sel_was[j] && hold_was[j])
                check(0, $sformatf("force %0d closed in the cycle its hold opened", j + 1));
            if (hold[j] && !hold_was[j] && sel_was[j])
                check(0, $sformatf("hold %0d closed in the cycle its force opened", j + 1));
            if (!sel[j] && sel_was[j] && (sel_was & ~(3'b001 << j)) == 0 && !park_was && hold != 0)
                check(0, $sformatf("force %0d opened before another electrode joined the readout", j + 1));
        end

        // power-down: switches and park open a cycle before bias goes, and stay open
        if (!on && on_was && (sel_was != 0 || hold_was != 0 || park_was))
            check(0, "bias removed while a switch was closed");
        if (!on && (sel != 0 || hold != 0 || park || run))
            check(0, $sformatf("switch closed in power-down, sel %b hold %b park %b run %b",
                               sel, hold, park, run));
        if (!on && valid) check(0, "valid in power-down");

        // no result before the settle time after the last switch move
        if (sel != sel_was || hold != hold_was) last_switch = cycle;
        if (valid && (!valid_was || (scan && result_chan != chan_was))
                && cycle - last_switch < settle_cycles())
            check(0, $sformatf("result %0d cycles after a switch move, settle is %0d",
                               cycle - last_switch, settle_cycles()));

        sel_was = sel;
        hold_was = hold;
        park_was = park;
        on_was = on;
        valid_was = valid;
        chan_was = result_chan;
    endtask

    // ---------------------------------------------------------------------------------
    // helpers

    // Waits are counts of clk cycles, passed as one delay so that the bench does not wake
    // at every cycle; clk_ns never changes inside a wait.
    task automatic cycles_pass(input longint unsigned count);
        longint unsigned target;
        target = cycle + count;
        if (count > 2) #((count - 2) * clk_ns);
        wait (cycle >= target);
    endtask

    // waits for valid at a falling edge; false if the limit passed first
    task automatic wait_valid(input longint unsigned limit, output bit seen);
        fork
            begin
                @(negedge clk);
                while (!valid) begin
                    @(posedge valid);
                    @(negedge clk);
                end
            end
            cycles_pass(limit);
        join_any
        disable fork;
        @(negedge clk);
        seen = valid;
    endtask

    // the model's frequency for an electrode on the readout, from its own equations
    function automatic real model_hz(input int electrode);
        real r, current;
        r = model.r_sol + model.n_ut / (model.a0 * model.v_cell / model.rw[electrode]);
        current = model.k * (model.v_cell + model.os_read) / (r + model.rw[electrode])
                  + model.i_leak;
        return 1.0 / (model.cint * model.vth / current + model.td);
    endfunction

    function automatic real expected_cycles(input int electrode);
        return 1.0e9 / clk_ns * real'(longint'(1) << gate_log2) / model_hz(electrode);
    endfunction

    // The reading in force must name the electrode and count its periods to within a
    // cycle of quantisation and one of the synchroniser.
    task automatic check_reading(input int electrode, input string what);
        real expected;
        expected = expected_cycles(electrode);
        check(valid, {what, ": valid low"});
        check(result_chan == electrode - 1,
              $sformatf("%s: result_chan %0d, expected %0d", what, result_chan, electrode - 1));
        check(!overrange, {what, ": overrange"});
        check(!timeout, {what, ": timeout"});
        check(real'(cycles) > expected - 2.0 && real'(cycles) < expected + 2.0,
              $sformatf("%s: cycles %0d, expected %.1f", what, cycles, expected));
    endtask

    // a request takes effect from MEASURE or SETTLE; wait out settle and two gates
    task automatic select(input int electrode, input string what);
        bit seen;
        chan = electrode - 1;
        cycles_pass(2);
        @(negedge clk);
        check(!valid, {what, ": valid stays high after the request"});
        wait_valid(settle_cycles() + 10 * longint'(expected_cycles(electrode)) + 100, seen);
        check(seen, {what, ": no result"});
        cycles_pass(longint'(expected_cycles(electrode)) + 10);
        check_reading(electrode, what);
    endtask

    task automatic power_down(input longint unsigned count);
        pd_req = 1'b1;
        cycles_pass(4);
        check(!on && sel == 0 && hold == 0 && !park, "power-down incomplete");
        cycles_pass(count);
    endtask

    // ---------------------------------------------------------------------------------
    // cases

    // wake after reset: bias, park, switches, settle with valid low, first reading
    task automatic case_wake();
        bit seen;
        longint unsigned woke, closed, parked, first;
        pd_req = 1'b0;
        @(negedge clk);
        while (!on) @(negedge clk);
        woke = cycle;
        check(park && sel == 0 && hold == 0, "wake: park before the switches");
        while (sel == 0 && cycle - woke < 100) @(negedge clk);
        closed = cycle;
        check(sel == 3'b001 && hold == 3'b110, $sformatf("wake: sel %b hold %b", sel, hold));
        check(closed - woke >= 16, $sformatf("wake: switches after %0d cycles", closed - woke));
        while (park && cycle - closed < 10) @(negedge clk);
        parked = cycle;
        check(!park && parked > closed, "wake: park opens after the switches close");
        check(sink, "wake: sink enabled while settling");
        wait_valid(settle_cycles() + 100000, seen);
        first = cycle;
        check(seen, "wake: no result");
        check(first - parked >= settle_cycles(),
              $sformatf("wake: valid %0d cycles after the switches, settle %0d",
                        first - parked, settle_cycles()));
        check(!sink && run, "wake: sink off and converter running while counting");
        cycles_pass(longint'(expected_cycles(1)) + 10);
        check_reading(1, "wake");
    endtask

    // every change in both directions
    task automatic case_changes();
        select(2, "change 1 to 2");
        select(1, "change 2 to 1");
        select(3, "change 1 to 3");
        select(2, "change 3 to 2");
        select(3, "change 2 to 3");
        select(1, "change 3 to 1");
    endtask

    // a request during settle goes straight on to the new electrode
    task automatic case_request_in_settle();
        bit seen;
        settle = 8'd4;
        chan = 2'd1;
        cycles_pass(20);
        check(!valid && sel == 3'b010, "request in settle: WE2 selected and settling");
        chan = 2'd2;
        wait_valid(settle_cycles() + 20 * longint'(expected_cycles(3)), seen);
        check(seen, "request in settle: no result");
        check(result_chan == 2'd2, $sformatf("request in settle: first result from %0d", result_chan));
        cycles_pass(longint'(expected_cycles(3)) + 10);
        check_reading(3, "request in settle");
        settle = 8'd3;
    endtask

    // power-down for 10 ms at 1 MHz, then a wake with a settle that covers the recharge
    task automatic case_power_down();
        bit seen;
        chan = 2'd0;
        power_down(10_000);
        pd_req = 1'b0;
        wait_valid(settle_cycles() + 10000, seen);
        check(seen, "wake after power-down: no result");
        cycles_pass(longint'(expected_cycles(1)) + 10);
        check_reading(1, "wake after power-down");
    endtask

    // scan: each result held with valid high and its electrode until the next
    task automatic case_scan();
        bit seen;
        int results, order [0:5];
        logic [1:0] last;
        scan = 1'b1;
        results = 0;
        last = result_chan;
        repeat (20 * longint'(expected_cycles(3)) + 6 * settle_cycles()) begin
            @(negedge clk);
            if (results > 0) check(valid, "scan: valid fell between results");
            if (valid && result_chan != last) begin
                // check the reading a few cycles into its hold
                last = result_chan;
                order[results] = result_chan;
                cycles_pass(3);
                check_reading(int'(result_chan) + 1, $sformatf("scan result %0d", results));
                results++;
                if (results == 6) break;
            end
        end
        check(results == 6, $sformatf("scan: %0d results", results));
        for (int i = 1; i < results; i++)
            check(order[i] == (order[i - 1] + 1) % 3,
                  $sformatf("scan: electrode %0d after %0d", order[i], order[i - 1]));
        scan = 1'b0;
        chan = 2'd1;
        cycles_pass(settle_cycles() + 3 * longint'(expected_cycles(3)));
    endtask

    // A short settle after 20 ms of power-down: the 48 uA recharge runs the converter
    // past three periods a clk cycle, which flags those readings alone.
    task automatic case_overrange();
        bit seen, flagged, clean;
        chan = 2'd0;
        settle = 8'd0;
        settle_unit = 2'd0;
        gate_log2 = 4'd2;
        power_down(20_000);
        pd_req = 1'b0;
        wait_valid(1000, seen);
        check(seen, "overrange: no result");
        flagged = 0;
        repeat (200) begin
            @(negedge clk);
            flagged |= overrange;
        end
        check(flagged, "overrange: no reading flagged during the recharge");

        // once the recharge is gone every reading is clean again
        cycles_pass(3000);
        clean = 1;
        repeat (200) begin
            @(negedge clk);
            clean &= !overrange;
        end
        check(clean, "overrange: still set after the recharge");
        check_reading(1, "overrange, after the recharge");
        gate_log2 = 4'd4;
        settle = 8'd3;
        settle_unit = 2'd1;
    endtask

    // 110 MOhm with gate_log2 14 at 1 MHz: the count saturates and the reading is flagged
    task automatic case_saturation();
        bit seen;
        model.set_rw(1, 110.0e6);
        gate_log2 = 4'd14;
        chan = 2'd1;
        cycles_pass(10);
        chan = 2'd0;
        cycles_pass(10);
        wait_valid(settle_cycles() + 20_000_000, seen);
        check(seen, "saturation: no result");
        check(cycles == 24'hffffff, $sformatf("saturation: cycles %0d", cycles));
        check(overrange, "saturation: not flagged");
        model.set_rw(1, 1.0e6);
        gate_log2 = 4'd4;
    endtask

    // The converter stops when WE2 opens: timeout after 2^24 cycles without a period, and
    // the next result clears it.
    longint unsigned last_period = 0;
    always @(posedge fout) last_period = cycle;

    task automatic case_timeout();
        longint unsigned stopped;
        chan = 2'd1;
        cycles_pass(settle_cycles() + 100 * longint'(expected_cycles(2)));
        check_reading(2, "before the converter stops");
        model.set_rw(2, 1.0e18);
        stopped = last_period;
        fork
            wait (timeout);
            cycles_pass(17_000_000);
        join_any
        disable fork;
        @(negedge clk);
        check(timeout, "timeout: not raised");
        check(cycle - stopped >= 24'hffffff && cycle - stopped < 24'hffffff + 8,
              $sformatf("timeout %0d cycles after the last period", cycle - stopped));
        model.set_rw(2, 2.0e6);
        cycles_pass(10 * longint'(expected_cycles(2)));
        check(!timeout, "timeout: not cleared by the next result");
        check_reading(2, "after the converter restarts");
    endtask

    // Reset test: every output known from the end of reset through wake and two readings,
    // each unknown bit counted once
    int unknown = 0;

    task automatic case_reset();
        logic [40:0] seen;
        logic valid_before;
        int readings;
        seen = '0;
        readings = 0;
        valid_before = 1'b0;
        cycles_pass(5);
        @(negedge clk);
        check_known(seen);
        rst_n = 1'b1;
        pd_req = 1'b0;
        repeat (settle_cycles() + 1000) begin
            @(negedge clk);
            check_known(seen);
            if (valid && !valid_before) readings++;
            valid_before = valid;
        end
        if (readings == 0) $fatal(1, "reset test: no reading after reset");
    endtask

    task automatic check_known(inout logic [40:0] seen);
        logic [40:0] outputs;
        outputs = {sel, hold, park, on, run, sink, cycles, result_chan, valid, busy, timeout, overrange};
        for (int i = 0; i < 41; i++) begin
            if ($isunknown(outputs[i]) && !seen[i]) begin
                seen[i] = 1'b1;
                unknown++;
                $display("unknown output bit %0d at cycle %0d", i, cycle);
            end
        end
    endtask

    // a reading at the fastest clk
    task automatic case_fast_clock();
        clk_ns = 100.0;
        cycles_pass(10 * longint'(expected_cycles(2)));
        check_reading(2, "10 MHz clk");
        clk_ns = 1000.0;
        cycles_pass(3 * longint'(expected_cycles(2)));
    endtask

    initial begin
        string only;
        if (!$value$plusargs("case=%s", only)) only = "all";
        model.set_rw(1, 1.0e6);
        model.set_rw(2, 2.0e6);
        model.set_rw(3, 10.0e6);

        // from unknown to low at power-up, which the converter's counter needs as an edge
        #1 rst_n = 1'b0;
        if (only == "reset") begin
            case_reset();
            $display("unknown_outputs = %0d", unknown);
            $finish;
        end
        cycles_pass(5);
        rst_n = 1'b1;
        cycles_pass(5);
        case_wake();
        if (only == "all" || only == "logic") begin
            case_changes();
            case_request_in_settle();
            case_power_down();
            case_scan();
            case_fast_clock();
            case_overrange();
        end
        if (only == "all" || only == "saturation") case_saturation();
        if (only == "all" || only == "timeout") case_timeout();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
