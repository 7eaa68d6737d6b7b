// Reset test of the sequencer: every output known after reset and through a first reading

`timescale 1ns / 1fs

module sequencer_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd_req = 1'b0;
    logic [1:0]  chan = 2'd0;
    logic        scan = 1'b0;
    logic [3:0]  gate_log2 = 4'd2;
    logic [7:0]  settle = 8'd1;
    logic [1:0]  settle_unit = 2'd0;

    wire  [2:0]  sel, hold;
    wire         park, on, run, sink;
    logic [23:0] cycles;
    logic [1:0]  result_chan;
    logic        valid, busy, timeout, overrange;
    wire         fout;

    sequencer dut (
        .clk, .rst_n, .pd_req, .chan, .scan, .gate_log2, .settle, .settle_unit,
        .fpulse(fout), .sel, .hold, .park, .on, .run, .sink,
        .cycles, .result_chan, .valid, .busy, .timeout, .overrange
    );

    channel_model model (.sel, .hold, .park, .on, .run, .sink, .fout);

    always #500 clk = ~clk;

    int unknown = 0;
    int readings = 0;

    // unknown output bits, counted once for each bit at the first cycle it shows
    logic [40:0] seen_unknown = '0;

    task automatic sample();
        logic [40:0] outputs;
        outputs = {sel, hold, park, on, run, sink, cycles, result_chan, valid, busy, timeout, overrange};
        for (int i = 0; i < 41; i++) begin
            if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                unknown++;
                $display("unknown output bit %0d at %0t", i, $realtime);
            end
        end
    endtask

    initial begin
        // power-up: reset asserted from the start, released after five cycles
        #1 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        @(negedge clk) sample();
        rst_n = 1'b1;

        // wake, settle and two readings at 550 nA
        repeat (3000) begin
            @(negedge clk);
            sample();
            if (valid && cycles != 0) readings++;
        end
        if (readings == 0) $fatal(1, "reset test: no reading after reset");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
