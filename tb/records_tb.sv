// Consecutive readings of the sequencer around the channel model, for the model records

`timescale 1ns / 1fs

module records_resolution_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd_req = 1'b1;
    logic [1:0] chan = 2'd0;
    logic       scan = 1'b0;
    logic [3:0] gate_log2 = 4'd0;
    logic [7:0] settle = 8'd1;
    logic [1:0] settle_unit = 2'd0;

    `include "harness.svh"

    real clk_ns = 1000.0;
    int  readings = 8;
    longint unsigned cycle_limit = 1_000_000;
    longint unsigned cycle = 0;
    int  taken = 0;

    always #(clk_ns / 2.0) clk = ~clk;

    always @(posedge clk) begin
        cycle++;
        if (cycle > cycle_limit)
            $fatal(1, "records_resolution_tb: %0d readings of %0d after %0d clk cycles",
                   taken, readings, cycle_limit);
    end

    // The double layer starts settled once WE1 joins the readout, so that the short
    // settle time leaves no recharge in the first reading.
    initial begin
        wait (sel == 3'b001);
        @(negedge clk);
        model.settle();
    end

    // A new reading is latched in the cycle the count restarts with valid high. A reading
    // equal to the last one leaves cycles unchanged, so its change alone would miss it.
    always @(negedge clk) begin
        if (valid && dut.armed && dut.count == 0) begin
            if (overrange || timeout)
                $display("flagged = %0d overrange %0b timeout %0b", cycles, overrange, timeout);
            else
                $display("reading = %0d", cycles);
            taken++;
            if (taken == readings) $finish;
        end
    end

    initial begin
        int gate;
        void'($value$plusargs("clk_ns=%f", clk_ns));
        void'($value$plusargs("readings=%d", readings));
        void'($value$plusargs("cycle_limit=%d", cycle_limit));
        if ($value$plusargs("gate_log2=%d", gate)) gate_log2 = gate;

        #1 rst_n = 1'b0;
        #(5 * clk_ns);
        rst_n = 1'b1;
        #(5 * clk_ns);
        pd_req = 1'b0;
    end

endmodule
